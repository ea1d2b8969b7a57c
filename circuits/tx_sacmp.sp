* ------------------------------------------------------------------------------
* tx_sacmp.sp       StrongARM calibration comparator with offset trim
* ------------------------------------------------------------------------------

.subckt tx_sacmp inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 out vdd vss

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
* Evaluates while clk is high. xm falls when inp is above inn.
Ntail  tail   clk    vss    vss  nmos_slvt  l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=864n pdej=864n  $ 16 fins: clock to out 190 ps at ss
Nin1   dp     inp    tail   vss  nmos_slvt  l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=648n pdej=648n  $ 12 fins SLVT: inputs at VDD/2, 0.33 V at ss
Nin2   dn     inn    tail   vss  nmos_slvt  l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=648n pdej=648n
Nlt1   xm     xp     dp     vss  nmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ 4 fins RVT: a late latch trigger keeps the trim step at ss near 3/4 of tt
Nlt2   xp     xm     dn     vss  nmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nlp1   xm     xp     vdd    vdd  pmos_lvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ 4 fins: latch pmos
Nlp2   xp     xm     vdd    vdd  pmos_lvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Npx1   xm     clk    vdd    vdd  pmos_lvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: output precharge
Npx2   xp     clk    vdd    vdd  pmos_lvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npd1   dp     clk    vdd    vdd  pmos_lvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ 4 fins: recharges dp, dn and the cells within 250 ps at ss
Npd2   dn     clk    vdd    vdd  pmos_lvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n

* Fixed integration capacitance. With about 18 fF a side, a unit cell of
* 0.25 fF moved from dp to dn shifts the threshold by about 2.7 mV at tt and
* 2.2 mV at ss, where the cell switches weaken late in the integration. A
* larger capacitance gave 2 mV steps at tt but only -48 mV of range at ss.
Cdp    dp     vss    {5f*cscale}
Cdn    dn     vss    {5f*cscale}

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------
* Bit k moves 2^k unit cells from dp to dn, so code t puts 64 - t cells on dp
* (one fixed) and t on dn. A unit cell is a switch to each side, a capacitor
* and its own wire, all merged with m, so the parasitics keep the binary
* weights. More cells on dn slow the inn side, so a higher code makes out go
* high more often.
Ntn0   trimb0 trim0  vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: static, holds trimb against the kick of dn
Ntp0   trimb0 trim0  vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Ntn1   trimb1 trim1  vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Ntp1   trimb1 trim1  vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Ntn2   trimb2 trim2  vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Ntp2   trimb2 trim2  vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Ntn3   trimb3 trim3  vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Ntp3   trimb3 trim3  vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Ntn4   trimb4 trim4  vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Ntp4   trimb4 trim4  vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Ntn5   trimb5 trim5  vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Ntp5   trimb5 trim5  vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n

* unit cells, pmos switches because dp and dn start at vdd
Nsp0   c0     trim0  dp     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=1  $ 1 fin: about 7 kohm, 2 ps with the cell
Nsn0   c0     trimb0 dn     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=1
Cu0    c0     vss    {0.05f*cscale}       m=1  $ with wire and junctions a cell is about 0.25 fF
Cw_c0  c0     vss    {0.15f*wl*cscale}     m=1
Nsp1   c1     trim1  dp     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=2
Nsn1   c1     trimb1 dn     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=2
Cu1    c1     vss    {0.05f*cscale}       m=2
Cw_c1  c1     vss    {0.15f*wl*cscale}     m=2
Nsp2   c2     trim2  dp     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=4
Nsn2   c2     trimb2 dn     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=4
Cu2    c2     vss    {0.05f*cscale}       m=4
Cw_c2  c2     vss    {0.15f*wl*cscale}     m=4
Nsp3   c3     trim3  dp     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Nsn3   c3     trimb3 dn     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=8
Cu3    c3     vss    {0.05f*cscale}       m=8
Cw_c3  c3     vss    {0.15f*wl*cscale}     m=8
Nsp4   c4     trim4  dp     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=16
Nsn4   c4     trimb4 dn     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=16
Cu4    c4     vss    {0.05f*cscale}       m=16
Cw_c4  c4     vss    {0.15f*wl*cscale}     m=16
Nsp5   c5     trim5  dp     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=32
Nsn5   c5     trimb5 dn     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m=32
Cu5    c5     vss    {0.05f*cscale}       m=32
Cw_c5  c5     vss    {0.15f*wl*cscale}     m=32
Nspf   cf     vss    dp     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n  $ fixed cell on dp, centres the trim at 32
Nsnf   cf     vdd    dn     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Cuf    cf     vss    {0.05f*cscale}
Cw_cf  cf     vss    {0.15f*wl*cscale}

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* xm and xp are buffered before the latch, because a NAND latch on them loads
* xm and xp by its held state and gave 2 mV of hysteresis. sm rises when
* inp is above inn and sets out.
Nbmn   sm     xm     vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: equal load on xm and xp
Nbmp   sm     xm     vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nbpn   sp     xp     vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nbpp   sp     xp     vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n

* NOR2 pair, q = NOR(sp, qb) and qb = NOR(sm, q)
Nqn1   q      sp     vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2n/4p: NOR2, holds out between decisions
Nqn2   q      qb     vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nqp1   qt     sp     vdd    vdd  pmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nqp2   q      qb     qt     vdd  pmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nrn1   qb     sm     vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nrn2   qb     q      vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nrp1   rt     sm     vdd    vdd  pmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nrp2   qb     q      rt     vdd  pmos_rvt   l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n

* output inverter on qb and a matching dummy on q
Non    out    qb     vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: drives one logic input
Nop    out    qb     vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Ndn    qd     q      vss    vss  nmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Ndp    qd     q      vdd    vdd  pmos_rvt   l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_tail     tail     vss  {0.15f*wl*cscale}
Cw_dp       dp       vss  {0.15f*wl*cscale}
Cw_dn       dn       vss  {0.15f*wl*cscale}
Cw_xm       xm       vss  {0.15f*wl*cscale}
Cw_xp       xp       vss  {0.15f*wl*cscale}
Cw_sm       sm       vss  {0.15f*wl*cscale}
Cw_sp       sp       vss  {0.15f*wl*cscale}
Cw_q        q        vss  {0.15f*wl*cscale}
Cw_qb       qb       vss  {0.15f*wl*cscale}
Cw_qd       qd       vss  {0.15f*wl*cscale}
Cw_trimb0   trimb0   vss  {0.15f*wl*cscale}
Cw_trimb1   trimb1   vss  {0.15f*wl*cscale}
Cw_trimb2   trimb2   vss  {0.15f*wl*cscale}
Cw_trimb3   trimb3   vss  {0.15f*wl*cscale}
Cw_trimb4   trimb4   vss  {0.15f*wl*cscale}
Cw_trimb5   trimb5   vss  {0.15f*wl*cscale}

.ends tx_sacmp
