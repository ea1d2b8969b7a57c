* ------------------------------------------------------------------------------
* tx_ckbuf.sp       phase buffers and complements for the muxes and samplers
* ------------------------------------------------------------------------------

* ==============================================================================
* Phase chain, NAND2 of the phase and its enable, then true and complement drivers
* ==============================================================================
* The ck chains tie en high and the cks chains take lb_en, so every chain has
* one topology and one delay. The complement takes one inverter more than the
* true output, and a transmission gate that is always on stands in for it in
* the true path, so that ckc falls with the ckb rise at every corner. Only that
* pair of edges frames the mux windows.
.subckt tx_ckbuf_chain ck en ckb ckc vdd vss
Nna    x      ck     nm     vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ 4n/3p: small gate on the bench phase
Nnb    nm     en     vss    vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Npa    x      ck     vdd    vdd  pmos_slvt  l=20n nfin=3  asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n
Npb    x      en     vdd    vdd  pmos_slvt  l=20n nfin=3  asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n
Nng    x      vdd    xt     vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  $ 2n/2p: delay of the complement's first inverter
Npg    x      vss    xt     vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nno    ckb    xt     vss    vss  nmos_slvt  l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n  $ 10n/12p: 92 load fins, rise matches fall
Npo    ckb    xt     vdd    vdd  pmos_slvt  l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=648n pdej=648n
Nnc1   xc     x      vss    vss  nmos_slvt  l=20n nfin=5  asej=3.645e-15 adej=3.645e-15 psej=270n pdej=270n  $ 5n/6p: half the complement driver
Npc1   xc     x      vdd    vdd  pmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n
Nnc2   ckc    xc     vss    vss  nmos_slvt  l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n  $ 10n/12p: 84 load fins, as the true driver
Npc2   ckc    xc     vdd    vdd  pmos_slvt  l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=648n pdej=648n
Cw_x   x      vss    {0.15f*wl*cscale}
Cw_xt  xt     vss    {0.15f*wl*cscale}
Cw_xc  xc     vss    {0.15f*wl*cscale}
Cw_ckb ckb    vss    {0.15f*wl*cscale}
Cw_ckc ckc    vss    {0.15f*wl*cscale}
.ends tx_ckbuf_chain

* ==============================================================================
* Dummy mux window decode, three muxes merged
* ==============================================================================
* A copy of tx_mux41_window with every device at m=3 and the gates of the six
* tristates that each window drives, so a cks phase and its complement see the
* Miller charge of the decode outputs switching on both of their edges.
.subckt tx_ckbuf_window ck_k ck_k1 ckc_k ckc_k1 vdd vss
Np1    win    ckc_k  p1     vdd  pmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n  m=3 $ sizes of tx_mux41_window, three copies
Np2    p1     ck_k1  vdd    vdd  pmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n  m=3
Nn1    win    ck_k1  vss    vss  nmos_slvt  l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n  m=3
Nn2    win    ckc_k  vss    vss  nmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  m=3
Nn3    winb   ck_k   n3     vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n  m=3
Nn4    n3     ckc_k1 vss    vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n  m=3
Np3    winb   ck_k   vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n  m=3
Np4    winb   ckc_k1 vdd    vdd  pmos_slvt  l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=648n pdej=648n  m=3
Nlw    vss    win    vss    vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  m=6 $ tristate nmos gates, out and outb paths
Nlwb   vdd    winb   vdd    vdd  pmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n  m=6 $ tristate pmos gates, out and outb paths

* wire load of three windows on each merged net
Cw_win  win   vss    {0.45f*wl*cscale}
Cw_winb winb  vss    {0.45f*wl*cscale}
.ends tx_ckbuf_window

* ==============================================================================
* Dummy tx_ser84 phase buffer input
* ==============================================================================
.subckt tx_ckbuf_serin ck vdd vss
Nn1    mid    ck     vss    vss  nmos_rvt   l=20n nfin=3  asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n  $ as tx_ser84_phase
Np1    mid    ck     vdd    vdd  pmos_rvt   l=20n nfin=3  asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n
Nl     vss    mid    vss    vss  nmos_rvt   l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n $ its second stage gates
Npl    vdd    mid    vdd    vdd  pmos_rvt   l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n
Cw_mid mid    vss    {0.15f*wl*cscale}
.ends tx_ckbuf_serin

* ==============================================================================
* Dummy sampler window NAND2
* ==============================================================================
* A copy of the window NAND2 at the head of the tx_lbsamp clock replica, with
* the gates it drives there. Each ck phase carries one, so that the ck and cks
* loads are equal.
.subckt tx_ckbuf_sampin ck vdd vss
Nnw1   winb   ck     wn     vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n  $ as tx_lbsamp
Nnw2   wn     vdd    vss    vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n
Npw1   winb   ck     vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npw2   winb   vdd    vdd    vdd  pmos_slvt  l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=648n pdej=648n
Nln    vss    winb   vss    vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n $ branch nmos gate
Nlp    vdd    winb   vdd    vdd  pmos_slvt  l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=648n pdej=648n $ branch pmos and rest of the branch gate
Cw_winb winb  vss    {0.15f*wl*cscale}
.ends tx_ckbuf_sampin

* ==============================================================================
* tx_ckbuf
* ==============================================================================
.subckt tx_ckbuf ck0 ck90 ck180 ck270 cks0 cks90 cks180 cks270 lb_en
+ ckb0 ckb90 ckb180 ckb270 ckc0 ckc90 ckc180 ckc270 cksb0 cksb90 cksb180 cksb270 vdd vss

* mux and serializer phases
Xc0    ck0    vdd    ckb0    ckc0    vdd vss tx_ckbuf_chain
Xc90   ck90   vdd    ckb90   ckc90   vdd vss tx_ckbuf_chain
Xc180  ck180  vdd    ckb180  ckc180  vdd vss tx_ckbuf_chain
Xc270  ck270  vdd    ckb270  ckc270  vdd vss tx_ckbuf_chain

* sampler phases, stopped while loopback is off
Xs0    cks0   lb_en  cksb0   cksc0   vdd vss tx_ckbuf_chain
Xs90   cks90  lb_en  cksb90  cksc90  vdd vss tx_ckbuf_chain
Xs180  cks180 lb_en  cksb180 cksc180 vdd vss tx_ckbuf_chain
Xs270  cks270 lb_en  cksb270 cksc270 vdd vss tx_ckbuf_chain

* sampler load copied onto the ck phases
Xa0    ckb0   vdd vss tx_ckbuf_sampin
Xa90   ckb90  vdd vss tx_ckbuf_sampin
Xa180  ckb180 vdd vss tx_ckbuf_sampin
Xa270  ckb270 vdd vss tx_ckbuf_sampin

* mux and serializer load copied onto the cks phases
Xw0    cksb0   cksb90  cksc0   cksc90  vdd vss tx_ckbuf_window
Xw1    cksb90  cksb180 cksc90  cksc180 vdd vss tx_ckbuf_window
Xw2    cksb180 cksb270 cksc180 cksc270 vdd vss tx_ckbuf_window
Xw3    cksb270 cksb0   cksc270 cksc0   vdd vss tx_ckbuf_window
Xd0    cksb0   vdd vss tx_ckbuf_serin
Xd90   cksb90  vdd vss tx_ckbuf_serin
Xd180  cksb180 vdd vss tx_ckbuf_serin
Xd270  cksb270 vdd vss tx_ckbuf_serin

.ends tx_ckbuf
