* ------------------------------------------------------------------------------
* tx_lbsamp.sp      StrongARM loopback sampler with tracking clock
* ------------------------------------------------------------------------------

.subckt tx_lbsamp in vref ck en q ckd vdd vss

* ------------------------------------------------------------------------------
* Clock replica of the mux window decode and branch
* ------------------------------------------------------------------------------
* ck takes the place of ck(k) in the window NAND2, whose falling winb opens the
* branch pmos and launches a rising x. en takes the place of ckc(k+1), so the
* clock stops at the first gate while loopback is off. The branch devices keep
* their mux sizes, with both stacks switched by winb so that x returns low.
Nnw1   winb   ck     wn     vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n  $ 6n/6n/2p/12p: mux window NAND2
Nnw2   wn     en     vss    vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n
Npw1   winb   ck     vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npw2   winb   en     vdd    vdd  pmos_slvt  l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=648n pdej=648n
Npwl   vdd    winb   vdd    vdd  pmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ rest of the outb branch gate
Nnt1   x      winb   tn     vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ 4n/8p: mux tristate branch
Nnt2   tn     vdd    vss    vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Npt1   x      winb   tp     vdd  pmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n
Npt2   tp     vss    vdd    vdd  pmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n
Nnd    x      vss    vss    vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n m=3  $ three idle branches
Npd    x      vdd    vdd    vdd  pmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n m=3
Nnm    mo     x      vss    vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ 4n/6p: mux output inverter
Npm    mo     x      vdd    vdd  pmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n

* ------------------------------------------------------------------------------
* Replica of the pre-driver main first stage, its fan-out buffer and tap
* ------------------------------------------------------------------------------
* The first stage drives the main fan-out buffer of tx_predrv, whose output
* swings against its gates, so the buffer is copied with a load on fo that
* gives the edge of main_d with the driver off (10 ps at tt). That load is the
* diffusion of the twelve select trees and the gates behind the trees that
* pass main at the lane codes.
Nnp    pd     mo     vss    vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ 4 fins: pre-driver first stage
Npp    pd     mo     vdd    vdd  pmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nnf    fo     pd     vss    vss  nmos_slvt  l=20n nfin=33 asej=2.406e-14 adej=2.406e-14 psej=1782n pdej=1782n  $ 33n/35p: main fan-out buffer
Npf    fo     pd     vdd    vdd  pmos_slvt  l=20n nfin=35 asej=2.552e-14 adej=2.552e-14 psej=1890n pdej=1890n
Nnfd   fo     vss    vss    vss  nmos_slvt  l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2592n pdej=2592n  $ 48 fins: select-tree diffusion
Npfd   fo     vdd    vdd    vdd  pmos_slvt  l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=2592n pdej=2592n
Nnfg   vss    fo     vss    vss  nmos_slvt  l=20n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=5184n pdej=5184n  $ 96 fins: gates behind the trees
Npfg   vdd    fo     vdd    vdd  pmos_slvt  l=20n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=5184n pdej=5184n
Nnta   tap    pd     tmid   vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2n/6n/2p/2p: tap NAND2
Nntb   tmid   en     vss    vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n
Npta   tap    pd     vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nptb   tap    en     vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n

* ------------------------------------------------------------------------------
* Replica of the route, 70 um of the 100 um
* ------------------------------------------------------------------------------
* The StrongARM decides on the data some picoseconds after ckf falls (its
* aperture offset, 11.7 ps at tt, 18.7 ps at ss with wl 2 and 8.7 ps at ff in
* benches/aperture.py). The replica route is therefore shorter than the data
* route, with 0.7 of its R and C in each section, so that ckf leads by about
* that much. The wire delay left out follows rscale, cscale and the repeater
* speed as the aperture does (13.5, 22 and 8 ps at those corners).
Nnga   a0     tap    gmid   vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n  $ 8n/6p: as the tx_lbbuf enable gate
Nngb   gmid   en     vss    vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n
Npga   a0     tap    vdd    vdd  pmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n
Npgb   a0     en     vdd    vdd  pmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n

* section 1
Cs1a   a0       vss  {1.505f*cscale}
Rs1    a0       w1       {565.6*rscale}
Cs1b   w1       vss  {1.505f*cscale}
Nnr1   a1     w1     vss    vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n  $ 6n/7p: as in tx_lbbuf
Npr1   a1     w1     vdd    vdd  pmos_slvt  l=20n nfin=7  asej=5.103e-15 adej=5.103e-15 psej=378n pdej=378n

* section 2
Cs2a   a1       vss  {1.505f*cscale}
Rs2    a1       w2       {565.6*rscale}
Cs2b   w2       vss  {1.505f*cscale}
Nnr2   a2     w2     vss    vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n
Npr2   a2     w2     vdd    vdd  pmos_slvt  l=20n nfin=7  asej=5.103e-15 adej=5.103e-15 psej=378n pdej=378n

* section 3
Cs3a   a2       vss  {1.505f*cscale}
Rs3    a2       w3       {565.6*rscale}
Cs3b   w3       vss  {1.505f*cscale}
Nnr3   a3     w3     vss    vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n
Npr3   a3     w3     vdd    vdd  pmos_slvt  l=20n nfin=7  asej=5.103e-15 adej=5.103e-15 psej=378n pdej=378n

* section 4
Cs4a   a3       vss  {1.505f*cscale}
Rs4    a3       w4       {565.6*rscale}
Cs4b   w4       vss  {1.505f*cscale}
Nnb1   b4     w4     vss    vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ 4n/5p: as in tx_lbbuf
Npb1   b4     w4     vdd    vdd  pmos_slvt  l=20n nfin=5  asej=3.645e-15 adej=3.645e-15 psej=270n pdej=270n
Nnb2   ckf    b4     vss    vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n  $ 8n/9p: as in tx_lbbuf, comparator clock load is near four input pairs
Npb2   ckf    b4     vdd    vdd  pmos_slvt  l=20n nfin=9  asej=6.561e-15 adej=6.561e-15 psej=486n pdej=486n

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
* The replica has one inversion more than the data path, because of the phase
* buffer, so ckf falls at the sampling instant. The comparator is therefore
* a pmos StrongARM that evaluates while ckf is low.
Nst    tail   ckf    vdd    vdd  pmos_rvt   l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n  $ 6 fins: fast tail at ss
Nsi1   di     in     tail   vdd  pmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ 4 fins: SLVT pair, inputs near VDD/2
Nsi2   dr     vref   tail   vdd  pmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nsx1   om     op     di     vdd  pmos_rvt   l=20n nfin=3  asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n  $ 3 fins: cross-coupled pair
Nsx2   op     om     dr     vdd  pmos_rvt   l=20n nfin=3  asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n
Nnx1   om     op     vss    vss  nmos_rvt   l=20n nfin=3  asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n
Nnx2   op     om     vss    vss  nmos_rvt   l=20n nfin=3  asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n
Nre1   om     ckf    vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: reset in one half period
Nre2   op     ckf    vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nre3   di     ckf    vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Nre4   dr     ckf    vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* op rises when in is above vref, and its inverse sets q.
Nno1   opb    op     vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: equal loads on both sides
Npo1   opb    op     vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nno2   omb    om     vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npo2   omb    om     vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nnl1a  q      opb    l1mid  vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: holds q for one period
Nnl1b  l1mid  qb     vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npl1a  q      opb    vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npl1b  q      qb     vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nnl2a  qb     omb    l2mid  vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nnl2b  l2mid  q      vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npl2a  qb     omb    vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npl2b  qb     q      vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n

* ------------------------------------------------------------------------------
* Delayed clock out
* ------------------------------------------------------------------------------
Nnc1   ckd    ckf    vss    vss  nmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ 4 fins: drives the deserializer clock buffer
Npc1   ckd    ckf    vdd    vdd  pmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
* Nodes inside series stacks are shared diffusion and carry no wire, as in the mux.
Cw_winb     winb     vss  {0.15f*wl*cscale}
Cw_x        x        vss  {0.15f*wl*cscale}
Cw_mo       mo       vss  {0.15f*wl*cscale}
Cw_pd       pd       vss  {0.15f*wl*cscale}
Cw_fo       fo       vss  {0.15f*wl*cscale}
Cw_tap      tap      vss  {0.15f*wl*cscale}
Cw_a0       a0       vss  {0.15f*wl*cscale}
Cw_w1       w1       vss  {0.15f*wl*cscale}
Cw_a1       a1       vss  {0.15f*wl*cscale}
Cw_w2       w2       vss  {0.15f*wl*cscale}
Cw_a2       a2       vss  {0.15f*wl*cscale}
Cw_w3       w3       vss  {0.15f*wl*cscale}
Cw_a3       a3       vss  {0.15f*wl*cscale}
Cw_w4       w4       vss  {0.15f*wl*cscale}
Cw_b4       b4       vss  {0.15f*wl*cscale}
Cw_ckf      ckf      vss  {0.15f*wl*cscale}
Cw_tail     tail     vss  {0.15f*wl*cscale}
Cw_di       di       vss  {0.15f*wl*cscale}
Cw_dr       dr       vss  {0.15f*wl*cscale}
Cw_om       om       vss  {0.15f*wl*cscale}
Cw_op       op       vss  {0.15f*wl*cscale}
Cw_opb      opb      vss  {0.15f*wl*cscale}
Cw_omb      omb      vss  {0.15f*wl*cscale}
Cw_q        q        vss  {0.15f*wl*cscale}
Cw_qb       qb       vss  {0.15f*wl*cscale}
Cw_ckd      ckd      vss  {0.15f*wl*cscale}

.ends tx_lbsamp
