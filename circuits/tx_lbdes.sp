* ------------------------------------------------------------------------------
* tx_lbdes.sp       loopback 4:8 deserializer retimed to ck2g
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Flip-flop with asynchronous clear
* ------------------------------------------------------------------------------
* SLVT throughout, because with RVT the re-latched bit reached the word flops
* after the next ckd1 edge at ss with doubled wire load.

.subckt tx_lbdes_dff d ck ckb rstn rst q vdd vss

* master, open while ck is low
Nn1    m      ckb    d      vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n  $ 1 fin: minimum pass gate
Np1    m      ck     d      vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Nn1a   mb     m      n1     vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n  $ 1 fin: drives the slave pass gate only
Nn1b   n1     rstn   vss    vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Np1a   mb     m      vdd    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Np1b   mb     rstn   vdd    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Nnk1c  m      ck     k1n    vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n  $ 1 fin: keeper
Nnk1d  k1n    mb     vss    vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Npk1c  m      ckb    k1p    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Npk1d  k1p    mb     vdd    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n

* slave, open while ck is high
Nn2    s      ck     mb     vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Np2    s      ckb    mb     vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Nno1   q      s      vss    vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2n/3p: NOR output drives the next stage
Nno2   q      rst    vss    vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npo1   o1     s      vdd    vdd  pmos_slvt  l=20n nfin=3  asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n
Npo2   q      rst    o1     vdd  pmos_slvt  l=20n nfin=3  asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n
Nnk2c  s      ckb    k2n    vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Nnk2d  k2n    q      vss    vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Npk2c  s      ck     k2p    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Npk2d  k2p    q      vdd    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n

* wire load, none inside series stacks
Cw_m        m        vss  {0.15f*wl*cscale}
Cw_mb       mb       vss  {0.15f*wl*cscale}
Cw_s        s        vss  {0.15f*wl*cscale}
Cw_q        q        vss  {0.15f*wl*cscale}

.ends tx_lbdes_dff

* ------------------------------------------------------------------------------
* Load select
* ------------------------------------------------------------------------------

.subckt tx_lbdes_mux new old ld ldb y vdd vss
Nn1    y      ld     new    vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n  $ 1 fin: pass gates into a flop input
Np1    y      ldb    new    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Nn2    y      ldb    old    vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Np2    y      ld     old    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Cw_y        y        vss  {0.15f*wl*cscale}

.ends tx_lbdes_mux

* ------------------------------------------------------------------------------
* Deserializer
* ------------------------------------------------------------------------------

* lb0 is the earliest serial bit of the word and lb7 the latest. lb0 to lb3
* are samplers 0 to 3 of one 4 GHz cycle and lb4 to lb7 those of the next.
* ckd0 and ckd2 are not used.

.subckt tx_lbdes q0 q1 q2 q3 ckd0 ckd1 ckd2 ckd3 rst_n ck2g
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 vdd vss

* reset synchroniser on ckd1
* rst_n clears both flops at once, and its release reaches the other flops two
* ckd1 edges later. The sampler clocks run only while lb_en is high, so after a
* reset with loopback off the deserializer stays cleared until they start.
Nnr0   rsta   rst_n  vss    vss  nmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n  $ 1 fin: two synchroniser flops
Npr0   rsta   rst_n  vdd    vdd  pmos_slvt  l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Xy1 vdd  c1 c1b rst_n rsta sync1 vdd vss tx_lbdes_dff
Xy2 sync1 c1 c1b rst_n rsta sync2 vdd vss tx_lbdes_dff
Nnr1   rst    sync2  vss    vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: fans out to 15 flops
Npr1   rst    sync2  vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nnr2   rstn   rst    vss    vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npr2   rstn   rst    vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n

* clocks
* Both clocks pass two rvt inverters first, so that the buffered ckd3, which
* samples ck2g, rises clear of a ck2g edge at ff, where it came 9 ps after one.
* ckd1 is delayed alike, so the load select keeps its 125 ps.
Nnc3x  c3x    ckd3   vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n  $ 1 fin rvt: delay of both clocks
Npc3x  c3x    ckd3   vdd    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Nnc3y  c3y    c3x    vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n  $ 1 fin rvt: into the 2-fin c3b stage
Npc3y  c3y    c3x    vdd    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Nnc1x  c1x    ckd1   vss    vss  nmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n  $ 1 fin rvt: as on ckd3
Npc1x  c1x    ckd1   vdd    vdd  pmos_rvt   l=20n nfin=1  asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n
Nnc1y  c1y    c1x    vss    vss  nmos_rvt   l=20n nfin=3  asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n  $ 3 fins rvt: into the 6-fin c1b stage, the fan-out of c3y
Npc1y  c1y    c1x    vdd    vdd  pmos_rvt   l=20n nfin=3  asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n
Nnc3a  c3b    c3y    vss    vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: three flops on ckd3
Npc3a  c3b    c3y    vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nnc3b  c3     c3b    vss    vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npc3b  c3     c3b    vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nnc1a  c1b    c1y    vss    vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n  $ 6 fins: fourteen flops on ckd1
Npc1a  c1b    c1y    vdd    vdd  pmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n
Nnc1b  c1     c1b    vss    vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n
Npc1b  c1     c1b    vdd    vdd  pmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n

* re-latch samplers 0 and 1 on ckd3
Xr0 q0 c3 c3b rstn rst q0r vdd vss tx_lbdes_dff
Xr1 q1 c3 c3b rstn rst q1r vdd vss tx_lbdes_dff

* ck2g level sampled on ckd3
* In the lbpath testbench (schematic) the buffered ckd1 came within 38 ps of a
* ck2g edge at ss with wl 2, while the buffered ckd3 rises 20, 43 and 77 ps
* after one at ff, tt and ss. ck2g is therefore sampled on ckd3, and the word
* is loaded on the ckd1 edge that follows a high sample, 125 ps later.
Xph ck2g c3 c3b rstn rst ph vdd vss tx_lbdes_dff
Nnl1   ldb    ph     vss    vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2 fins: eight load selects
Npl1   ldb    ph     vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nnl2   ld     ldb    vss    vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npl2   ld     ldb    vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n

* previous group
Xp0 q0r  c1 c1b rstn rst p0 vdd vss tx_lbdes_dff
Xp1 q1r  c1 c1b rstn rst p1 vdd vss tx_lbdes_dff
Xp2 q2   c1 c1b rstn rst p2 vdd vss tx_lbdes_dff
Xp3 q3   c1 c1b rstn rst p3 vdd vss tx_lbdes_dff

* word
Xm0 p0   lb0 ld ldb d0 vdd vss tx_lbdes_mux
Xw0 d0   c1 c1b rstn rst lb0 vdd vss tx_lbdes_dff
Xm1 p1   lb1 ld ldb d1 vdd vss tx_lbdes_mux
Xw1 d1   c1 c1b rstn rst lb1 vdd vss tx_lbdes_dff
Xm2 p2   lb2 ld ldb d2 vdd vss tx_lbdes_mux
Xw2 d2   c1 c1b rstn rst lb2 vdd vss tx_lbdes_dff
Xm3 p3   lb3 ld ldb d3 vdd vss tx_lbdes_mux
Xw3 d3   c1 c1b rstn rst lb3 vdd vss tx_lbdes_dff
Xm4 q0r  lb4 ld ldb d4 vdd vss tx_lbdes_mux
Xw4 d4   c1 c1b rstn rst lb4 vdd vss tx_lbdes_dff
Xm5 q1r  lb5 ld ldb d5 vdd vss tx_lbdes_mux
Xw5 d5   c1 c1b rstn rst lb5 vdd vss tx_lbdes_dff
Xm6 q2   lb6 ld ldb d6 vdd vss tx_lbdes_mux
Xw6 d6   c1 c1b rstn rst lb6 vdd vss tx_lbdes_dff
Xm7 q3   lb7 ld ldb d7 vdd vss tx_lbdes_mux
Xw7 d7   c1 c1b rstn rst lb7 vdd vss tx_lbdes_dff

* wire load
Cw_rsta     rsta     vss  {0.15f*wl*cscale}
Cw_rst      rst      vss  {0.15f*wl*cscale}
Cw_rstn     rstn     vss  {0.15f*wl*cscale}
Cw_c3x      c3x      vss  {0.15f*wl*cscale}
Cw_c3y      c3y      vss  {0.15f*wl*cscale}
Cw_c1x      c1x      vss  {0.15f*wl*cscale}
Cw_c1y      c1y      vss  {0.15f*wl*cscale}
Cw_c3b      c3b      vss  {0.15f*wl*cscale}
Cw_c3       c3       vss  {0.15f*wl*cscale}
Cw_c1b      c1b      vss  {0.15f*wl*cscale}
Cw_c1       c1       vss  {0.15f*wl*cscale}
Cw_q0r      q0r      vss  {0.15f*wl*cscale}
Cw_q1r      q1r      vss  {0.15f*wl*cscale}
Cw_ph       ph       vss  {0.15f*wl*cscale}
Cw_ld       ld       vss  {0.15f*wl*cscale}
Cw_ldb      ldb      vss  {0.15f*wl*cscale}
Cw_p0       p0       vss  {0.15f*wl*cscale}
Cw_p1       p1       vss  {0.15f*wl*cscale}
Cw_p2       p2       vss  {0.15f*wl*cscale}
Cw_p3       p3       vss  {0.15f*wl*cscale}

.ends tx_lbdes
