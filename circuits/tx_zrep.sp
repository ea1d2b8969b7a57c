* ------------------------------------------------------------------------------
* tx_zrep.sp        impedance replica and comparator input select
* ------------------------------------------------------------------------------

.subckt tx_zrep zcode_pu0 zcode_pu1 zcode_pu2 zcode_pu3 zcode_pu4 zcode_pu5
+ zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5 zsel0 zsel1
+ zq vref inp inn vdd vss

* ------------------------------------------------------------------------------
* Select decode
* ------------------------------------------------------------------------------
* zsel 0 puts zq on inp, 1 the inner node, 2 vref (offset trim). vref is on
* inn in all three. zsel 3 parks: the replicas are off, the switches open and
* both inputs held low.
Nd0n   zsel0b zsel0  vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n  $ 1 fin: static decode
Nd0p   zsel0b zsel0  vdd    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Nd1n   zsel1b zsel1  vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Nd1p   zsel1b zsel1  vdd    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n

* s0 = NOR(zsel0, zsel1)
Ns0a   s0     zsel0  vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ns0b   s0     zsel1  vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ns0c   s0t    zsel0  vdd    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ns0d   s0     zsel1  s0t    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n

* s1 = NOR(zsel0b, zsel1)
Ns1a   s1     zsel0b vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ns1b   s1     zsel1  vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ns1c   s1t    zsel0b vdd    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ns1d   s1     zsel1  s1t    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n

* s2 = NOR(zsel0, zsel1b)
Ns2a   s2     zsel0  vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ns2b   s2     zsel1b vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ns2c   s2t    zsel0  vdd    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ns2d   s2     zsel1b s2t    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n

* park = NOR(zsel0b, zsel1b)
Npka   park   zsel0b vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Npkb   park   zsel1b vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Npkc   pkt    zsel0b vdd    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Npkd   park   zsel1b pkt    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n

* complements for the switches
Ni0n   s0b    s0     vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ni0p   s0b    s0     vdd    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ni1n   s1b    s1     vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ni1p   s1b    s1     vdd    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ni2n   s2b    s2     vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Ni2p   s2b    s2     vdd    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Nipn   parkb  park   vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Nipp   parkb  park   vdd    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n

* Replica gates. pu_g is low while the replicas run and high in park, where
* every pull-up switch is off and both replica nodes are pulled to vss.
Ngun   pu_g   parkb  vss    vss  nmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ 4 fins: 928 gate fins, settles in about 1 ns
Ngup   pu_g   parkb  vdd    vdd  pmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n

* ------------------------------------------------------------------------------
* Pull-up enables
* ------------------------------------------------------------------------------
* As in tx_sst, zpub enables the pmos trim legs. Each bit drives 24 units.
Nzn0   zpub0  zcode_pu0 vss  vss  nmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ 4 fins: up to 384 gate fins, static
Nzp0   zpub0  zcode_pu0 vdd  vdd  pmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nzn1   zpub1  zcode_pu1 vss  vss  nmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nzp1   zpub1  zcode_pu1 vdd  vdd  pmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nzn2   zpub2  zcode_pu2 vss  vss  nmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nzp2   zpub2  zcode_pu2 vdd  vdd  pmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nzn3   zpub3  zcode_pu3 vss  vss  nmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nzp3   zpub3  zcode_pu3 vdd  vdd  pmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nzn4   zpub4  zcode_pu4 vss  vss  nmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nzp4   zpub4  zcode_pu4 vdd  vdd  pmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nzn5   zpub5  zcode_pu5 vss  vss  nmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nzp5   zpub5  zcode_pu5 vdd  vdd  pmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n

* ------------------------------------------------------------------------------
* Input select
* ------------------------------------------------------------------------------
* The switches carry no DC current, so 2 fins is enough. SLVT, because both
* sides sit near VDD/2 (0.33 V at ss).
Nan    inp    s0     zq     vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: zq to inp
Nap    inp    s0b    zq     vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nbn    inp    s1     mid    vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: inner node to inp
Nbp    inp    s1b    mid    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Ncn    inp    s2     vref   vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: vref to inp for the trim
Ncp    inp    s2b    vref   vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nrn    inn    parkb  vref   vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: vref to inn
Nrp    inn    park   vref   vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nkp    inp    park   vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n  $ 1 fin RVT: parks inp, low leakage while open
Nkn    inn    park   vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n

* ------------------------------------------------------------------------------
* Replica legs
* ------------------------------------------------------------------------------
* Each copy is eight driver units merged with m, with the legs, fins,
* resistors and series enables of tx_sst. A leg switch gate tied to vdd keeps
* the pull-down half on, as a driver unit pulling low.

* ------------------------------------------------------------------------------
* Copy one, pull-up to the zq pin
* ------------------------------------------------------------------------------
Napb   a_xb  pu_g   vdd    vdd  pmos_slvt  l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n m=8  $ base leg of tx_sst, 10p/8n fins a unit
Nanb   a_xb  pu_g   vss    vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Ra_b   a_xb  zq     {1884*rscale}  m=8
Caxb   a_xb  vss    {0.15f*wl*cscale}  m=8

Nape5  a_u5  zpub5  vdd    vdd  pmos_slvt  l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=864n pdej=864n m=8  $ trim5 leg of tx_sst, enables 16p/12n fins
Naps5  a_x5  pu_g   a_u5  vdd  pmos_slvt  l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n m=8
Nans5  a_x5  pu_g   a_d5  vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Nane5  a_d5  zcode_pd5 vss vss  nmos_slvt  l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=648n pdej=648n m=8
Ra_5   a_x5  zq     {2362*rscale}  m=8
Cau5   a_u5  vss    {0.15f*wl*cscale}  m=8
Cad5   a_d5  vss    {0.15f*wl*cscale}  m=8
Cax5   a_x5  vss    {0.15f*wl*cscale}  m=8

Nape4  a_u4  zpub4  vdd    vdd  pmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Naps4  a_x4  pu_g   a_u4  vdd  pmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n m=8
Nans4  a_x4  pu_g   a_d4  vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n m=8
Nane4  a_d4  zcode_pd4 vss vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Ra_4   a_x4  zq     {4941*rscale}  m=8
Cau4   a_u4  vss    {0.15f*wl*cscale}  m=8
Cad4   a_d4  vss    {0.15f*wl*cscale}  m=8
Cax4   a_x4  vss    {0.15f*wl*cscale}  m=8

Nape3  a_u3  zpub3  vdd    vdd  pmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Naps3  a_x3  pu_g   a_u3  vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Nans3  a_x3  pu_g   a_d3  vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Nane3  a_d3  zcode_pd3 vss vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Ra_3   a_x3  zq     {10059*rscale}  m=8
Cau3   a_u3  vss    {0.15f*wl*cscale}  m=8
Cad3   a_d3  vss    {0.15f*wl*cscale}  m=8
Cax3   a_x3  vss    {0.15f*wl*cscale}  m=8

Nape2  a_u2  zpub2  vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Naps2  a_x2  pu_g   a_u2  vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Nans2  a_x2  pu_g   a_d2  vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Nane2  a_d2  zcode_pd2 vss vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Ra_2   a_x2  zq     {21595*rscale}  m=8
Cau2   a_u2  vss    {0.15f*wl*cscale}  m=8
Cad2   a_d2  vss    {0.15f*wl*cscale}  m=8
Cax2   a_x2  vss    {0.15f*wl*cscale}  m=8

Nape1  a_u1  zpub1  vdd    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Naps1  a_x1  pu_g   a_u1  vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Nans1  a_x1  pu_g   a_d1  vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Nane1  a_d1  zcode_pd1 vss vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Ra_1   a_x1  zq     {43190*rscale}  m=8
Cau1   a_u1  vss    {0.15f*wl*cscale}  m=8
Cad1   a_d1  vss    {0.15f*wl*cscale}  m=8
Cax1   a_x1  vss    {0.15f*wl*cscale}  m=8

Nape0  a_u0  zpub0  vdd    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Naps0  a_x0  pu_g   a_u0  vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Nans0  a_x0  pu_g   a_d0  vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Nane0  a_d0  zcode_pd0 vss vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Ra_0   a_x0  zq     {98190*rscale}  m=8
Cau0   a_u0  vss    {0.15f*wl*cscale}  m=8
Cad0   a_d0  vss    {0.15f*wl*cscale}  m=8
Cax0   a_x0  vss    {0.15f*wl*cscale}  m=8


* ------------------------------------------------------------------------------
* Copy two, pull-up half
* ------------------------------------------------------------------------------
Nbpb   b_xb  pu_g   vdd    vdd  pmos_slvt  l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n m=8  $ base leg of tx_sst, 10p/8n fins a unit
Nbnb   b_xb  pu_g   vss    vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Rb_b   b_xb  mid    {1884*rscale}  m=8
Cbxb   b_xb  vss    {0.15f*wl*cscale}  m=8

Nbpe5  b_u5  zpub5  vdd    vdd  pmos_slvt  l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=864n pdej=864n m=8  $ trim5 leg of tx_sst, enables 16p/12n fins
Nbps5  b_x5  pu_g   b_u5  vdd  pmos_slvt  l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n m=8
Nbns5  b_x5  pu_g   b_d5  vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Nbne5  b_d5  zcode_pd5 vss vss  nmos_slvt  l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=648n pdej=648n m=8
Rb_5   b_x5  mid    {2362*rscale}  m=8
Cbu5   b_u5  vss    {0.15f*wl*cscale}  m=8
Cbd5   b_d5  vss    {0.15f*wl*cscale}  m=8
Cbx5   b_x5  vss    {0.15f*wl*cscale}  m=8

Nbpe4  b_u4  zpub4  vdd    vdd  pmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Nbps4  b_x4  pu_g   b_u4  vdd  pmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n m=8
Nbns4  b_x4  pu_g   b_d4  vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n m=8
Nbne4  b_d4  zcode_pd4 vss vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Rb_4   b_x4  mid    {4941*rscale}  m=8
Cbu4   b_u4  vss    {0.15f*wl*cscale}  m=8
Cbd4   b_d4  vss    {0.15f*wl*cscale}  m=8
Cbx4   b_x4  vss    {0.15f*wl*cscale}  m=8

Nbpe3  b_u3  zpub3  vdd    vdd  pmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Nbps3  b_x3  pu_g   b_u3  vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Nbns3  b_x3  pu_g   b_d3  vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Nbne3  b_d3  zcode_pd3 vss vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Rb_3   b_x3  mid    {10059*rscale}  m=8
Cbu3   b_u3  vss    {0.15f*wl*cscale}  m=8
Cbd3   b_d3  vss    {0.15f*wl*cscale}  m=8
Cbx3   b_x3  vss    {0.15f*wl*cscale}  m=8

Nbpe2  b_u2  zpub2  vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Nbps2  b_x2  pu_g   b_u2  vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Nbns2  b_x2  pu_g   b_d2  vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Nbne2  b_d2  zcode_pd2 vss vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Rb_2   b_x2  mid    {21595*rscale}  m=8
Cbu2   b_u2  vss    {0.15f*wl*cscale}  m=8
Cbd2   b_d2  vss    {0.15f*wl*cscale}  m=8
Cbx2   b_x2  vss    {0.15f*wl*cscale}  m=8

Nbpe1  b_u1  zpub1  vdd    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Nbps1  b_x1  pu_g   b_u1  vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Nbns1  b_x1  pu_g   b_d1  vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Nbne1  b_d1  zcode_pd1 vss vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Rb_1   b_x1  mid    {43190*rscale}  m=8
Cbu1   b_u1  vss    {0.15f*wl*cscale}  m=8
Cbd1   b_d1  vss    {0.15f*wl*cscale}  m=8
Cbx1   b_x1  vss    {0.15f*wl*cscale}  m=8

Nbpe0  b_u0  zpub0  vdd    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Nbps0  b_x0  pu_g   b_u0  vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Nbns0  b_x0  pu_g   b_d0  vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Nbne0  b_d0  zcode_pd0 vss vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Rb_0   b_x0  mid    {98190*rscale}  m=8
Cbu0   b_u0  vss    {0.15f*wl*cscale}  m=8
Cbd0   b_d0  vss    {0.15f*wl*cscale}  m=8
Cbx0   b_x0  vss    {0.15f*wl*cscale}  m=8


* ------------------------------------------------------------------------------
* Copy two, pull-down half
* ------------------------------------------------------------------------------
Ncpb   c_xb  vdd    vdd    vdd  pmos_slvt  l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n m=8  $ base leg of tx_sst, 10p/8n fins a unit
Ncnb   c_xb  vdd    vss    vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Rc_b   c_xb  mid    {1884*rscale}  m=8
Ccxb   c_xb  vss    {0.15f*wl*cscale}  m=8

Ncpe5  c_u5  zpub5  vdd    vdd  pmos_slvt  l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=864n pdej=864n m=8  $ trim5 leg of tx_sst, enables 16p/12n fins
Ncps5  c_x5  vdd    c_u5  vdd  pmos_slvt  l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n m=8
Ncns5  c_x5  vdd    c_d5  vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Ncne5  c_d5  zcode_pd5 vss vss  nmos_slvt  l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=648n pdej=648n m=8
Rc_5   c_x5  mid    {2362*rscale}  m=8
Ccu5   c_u5  vss    {0.15f*wl*cscale}  m=8
Ccd5   c_d5  vss    {0.15f*wl*cscale}  m=8
Ccx5   c_x5  vss    {0.15f*wl*cscale}  m=8

Ncpe4  c_u4  zpub4  vdd    vdd  pmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Ncps4  c_x4  vdd    c_u4  vdd  pmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n m=8
Ncns4  c_x4  vdd    c_d4  vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n m=8
Ncne4  c_d4  zcode_pd4 vss vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Rc_4   c_x4  mid    {4941*rscale}  m=8
Ccu4   c_u4  vss    {0.15f*wl*cscale}  m=8
Ccd4   c_d4  vss    {0.15f*wl*cscale}  m=8
Ccx4   c_x4  vss    {0.15f*wl*cscale}  m=8

Ncpe3  c_u3  zpub3  vdd    vdd  pmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Ncps3  c_x3  vdd    c_u3  vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Ncns3  c_x3  vdd    c_d3  vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Ncne3  c_d3  zcode_pd3 vss vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=8
Rc_3   c_x3  mid    {10059*rscale}  m=8
Ccu3   c_u3  vss    {0.15f*wl*cscale}  m=8
Ccd3   c_d3  vss    {0.15f*wl*cscale}  m=8
Ccx3   c_x3  vss    {0.15f*wl*cscale}  m=8

Ncpe2  c_u2  zpub2  vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Ncps2  c_x2  vdd    c_u2  vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Ncns2  c_x2  vdd    c_d2  vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Ncne2  c_d2  zcode_pd2 vss vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=8
Rc_2   c_x2  mid    {21595*rscale}  m=8
Ccu2   c_u2  vss    {0.15f*wl*cscale}  m=8
Ccd2   c_d2  vss    {0.15f*wl*cscale}  m=8
Ccx2   c_x2  vss    {0.15f*wl*cscale}  m=8

Ncpe1  c_u1  zpub1  vdd    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Ncps1  c_x1  vdd    c_u1  vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Ncns1  c_x1  vdd    c_d1  vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Ncne1  c_d1  zcode_pd1 vss vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Rc_1   c_x1  mid    {43190*rscale}  m=8
Ccu1   c_u1  vss    {0.15f*wl*cscale}  m=8
Ccd1   c_d1  vss    {0.15f*wl*cscale}  m=8
Ccx1   c_x1  vss    {0.15f*wl*cscale}  m=8

Ncpe0  c_u0  zpub0  vdd    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Ncps0  c_x0  vdd    c_u0  vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Ncns0  c_x0  vdd    c_d0  vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Ncne0  c_d0  zcode_pd0 vss vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Rc_0   c_x0  mid    {98190*rscale}  m=8
Ccu0   c_u0  vss    {0.15f*wl*cscale}  m=8
Ccd0   c_d0  vss    {0.15f*wl*cscale}  m=8
Ccx0   c_x0  vss    {0.15f*wl*cscale}  m=8

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_zsel0b   zsel0b   vss  {0.15f*wl*cscale}
Cw_zsel1b   zsel1b   vss  {0.15f*wl*cscale}
Cw_s0       s0       vss  {0.15f*wl*cscale}
Cw_s1       s1       vss  {0.15f*wl*cscale}
Cw_s2       s2       vss  {0.15f*wl*cscale}
Cw_park     park     vss  {0.15f*wl*cscale}
Cw_s0b      s0b      vss  {0.15f*wl*cscale}
Cw_s1b      s1b      vss  {0.15f*wl*cscale}
Cw_s2b      s2b      vss  {0.15f*wl*cscale}
Cw_parkb    parkb    vss  {0.15f*wl*cscale}
Cw_pu_g     pu_g     vss  {0.15f*wl*cscale}
Cw_zpub0    zpub0    vss  {0.15f*wl*cscale}
Cw_zpub1    zpub1    vss  {0.15f*wl*cscale}
Cw_zpub2    zpub2    vss  {0.15f*wl*cscale}
Cw_zpub3    zpub3    vss  {0.15f*wl*cscale}
Cw_zpub4    zpub4    vss  {0.15f*wl*cscale}
Cw_zpub5    zpub5    vss  {0.15f*wl*cscale}
Cw_mid      mid      vss  {0.15f*wl*cscale}
Cw_zq       zq       vss  {0.15f*wl*cscale}
Cw_inp      inp      vss  {0.15f*wl*cscale}
Cw_inn      inn      vss  {0.15f*wl*cscale}

.ends tx_zrep
