* ------------------------------------------------------------------------------
* tx_mux41.sp       quarter-rate 4:1 mux, windows framed by rising phase edges
* ------------------------------------------------------------------------------

* ==============================================================================
* Window decode, win high and winb low from the ck(k) rise to the ck(k+1) rise
* ==============================================================================
* ckc(k) is the complement of ck(k) from tx_ckbuf and falls with its rise, so
* both paths of Wk open on the ck(k) rise and close on the ck(k+1) rise, and a
* phase duty from 25% to 75% moves no window edge. One edge closes Wk and opens
* Wk+1, so the single device that closes a window is sized to beat the series
* stack that opens the next, and the other parallel device only holds the
* closed level. tx_ckbuf copies this decode as the load of the sampler phases.
.subckt tx_mux41_window ck_k ck_k1 ckc_k ckc_k1 win winb vdd vss
* win = NOR(ckc(k), ck(k+1))
Np1 win ckc_k p1  vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n $ 8 fins: series pull-up opens the window
Np2 p1  ck_k1 vdd vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n $ 8 fins: series pull-up opens the window
Nn1 win ck_k1 vss vss nmos_slvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n $ 10 fins: closes the window ahead of the next window's nmos stack
Nn2 win ckc_k vss vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: holds win low once ck(k+1) has closed the window

* winb = NAND(ck(k), ckc(k+1))
Nn3 winb ck_k   n3  vss nmos_slvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n $ 6 fins: series pull-down opens the window
Nn4 n3   ckc_k1 vss vss nmos_slvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n $ 6 fins: series pull-down opens the window
Np3 winb ck_k   vdd vdd pmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: holds winb high once ckc(k+1) has closed the window
Np4 winb ckc_k1 vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=648n pdej=648n $ 12 fins: closes the window ahead of the next window's pmos stack

* wire load, p1 and n3 are shared diffusion
Cwin  win  vss {0.15f*wl*cscale}
Cwinb winb vss {0.15f*wl*cscale}
.ends tx_mux41_window

* ==============================================================================
* Clocked tristate inverter, drives y only while win is high and winb low
* ==============================================================================
* The loopback replica copies this stage and the output inverter. All devices are
* slvt: tristate nmos 4 fins, tristate pmos 8 fins, output inverter 4 n and 6 p fins.
.subckt tx_mux41_tsinv a win winb y vdd vss
Nn1 y  win  n1  vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n $ 4 fins: two-high stack on the shared node
Nn2 n1 a    vss vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n $ 4 fins: two-high stack on the shared node
Np1 y  winb p1  vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n $ 8 fins: ss pmos is weak, rise matches fall
Np2 p1 a    vdd vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n $ 8 fins: ss pmos is weak, rise matches fall
.ends tx_mux41_tsinv

* ==============================================================================
* tx_mux41
* ==============================================================================
.subckt tx_mux41 q0 q1 q2 q3 ck0 ck90 ck180 ck270 ckc0 ckc90 ckc180 ckc270 out outb vdd vss

* window decode
Xw0 ck0   ck90  ckc0   ckc90  w0 wb0 vdd vss tx_mux41_window
Xw1 ck90  ck180 ckc90  ckc180 w1 wb1 vdd vss tx_mux41_window
Xw2 ck180 ck270 ckc180 ckc270 w2 wb2 vdd vss tx_mux41_window
Xw3 ck270 ck0   ckc270 ckc0   w3 wb3 vdd vss tx_mux41_window

* data inverters for the outb path
Nni0 qb0 q0 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: data settles two UI before its window
Npi0 qb0 q0 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: data settles two UI before its window
Nni1 qb1 q1 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: data settles two UI before its window
Npi1 qb1 q1 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: data settles two UI before its window
Nni2 qb2 q2 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: data settles two UI before its window
Npi2 qb2 q2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: data settles two UI before its window
Nni3 qb3 q3 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: data settles two UI before its window
Npi3 qb3 q3 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: data settles two UI before its window

* out path
Xto0 q0 w0 wb0 x vdd vss tx_mux41_tsinv
Xto1 q1 w1 wb1 x vdd vss tx_mux41_tsinv
Xto2 q2 w2 wb2 x vdd vss tx_mux41_tsinv
Xto3 q3 w3 wb3 x vdd vss tx_mux41_tsinv
Nno out x vss vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n $ 4 fins: pre-driver input stage, 4 + 4 fins
Npo out x vdd vdd pmos_slvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n $ 6 fins: ss pmos is weak, rise matches fall

* outb path, identical to the out path
Xtb0 qb0 w0 wb0 y vdd vss tx_mux41_tsinv
Xtb1 qb1 w1 wb1 y vdd vss tx_mux41_tsinv
Xtb2 qb2 w2 wb2 y vdd vss tx_mux41_tsinv
Xtb3 qb3 w3 wb3 y vdd vss tx_mux41_tsinv
Nnob outb y vss vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n $ 4 fins: pre-driver input stage, 4 + 4 fins
Npob outb y vdd vdd pmos_slvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n $ 6 fins: ss pmos is weak, rise matches fall

* wire load
* Nodes inside the tristate stacks are shared diffusion and carry no wire.
Cqb0  qb0  vss {0.15f*wl*cscale}
Cqb1  qb1  vss {0.15f*wl*cscale}
Cqb2  qb2  vss {0.15f*wl*cscale}
Cqb3  qb3  vss {0.15f*wl*cscale}
Cx    x    vss {0.15f*wl*cscale}
Cy    y    vss {0.15f*wl*cscale}
Cout  out  vss {0.15f*wl*cscale}
Coutb outb vss {0.15f*wl*cscale}
.ends tx_mux41
