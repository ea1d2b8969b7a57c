* ------------------------------------------------------------------------------
* tx_ser84.sp       8:4 serializer, divide-by-2 and cursor chains
* ------------------------------------------------------------------------------

* ==============================================================================
* Master-slave flip-flop, rising edge of ck, ckn its complement
* ==============================================================================
.subckt tx_ser84_dff d q ck ckn vdd vss
* master
Nn1 m ckn d vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n $ 3 fins lvt: 40 ps clock-to-output budget at ss
Np1 m ck d vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n $ 3 fins lvt: matches Nn1
Nn2 mb m vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n $ 3 fins lvt: drives the slave and its wire
Np2 mb m vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n $ 3 fins lvt: drives the slave and its wire
Np3 mfp mb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Np4 m ckn mfp vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Nn3 m ck mfn vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Nn4 mfn mb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only

* slave
Nn5 s ck mb vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n $ 3 fins lvt: clock to output
Np5 s ckn mb vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n $ 3 fins lvt: matches Nn5
Nn6 q s vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n $ 4 fins lvt: next flop, a mux input and wire
Np6 q s vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n $ 4 fins lvt: next flop, a mux input and wire
Np7 sfp q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Np8 s ck sfp vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Nn7 s ckn sfn vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Nn8 sfn q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only

* wire load
* Nodes inside a series stack (mfp, mfn, sfp, sfn) are shared diffusion and carry no wire.
Cm  m  vss {0.15f*wl*cscale}
Cmb mb vss {0.15f*wl*cscale}
Cs  s  vss {0.15f*wl*cscale}
.ends tx_ser84_dff

* ==============================================================================
* Flip-flop with asynchronous set, q high while rstn is low
* ==============================================================================
.subckt tx_ser84_dffset d q ck ckn rstn vdd vss
* master
Nn1 m ckn d vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: same master as tx_ser84_dff
Np1 m ck d vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: same master as tx_ser84_dff
Nn2 mb m vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: drives slave gate
Np2 mb m vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: drives slave gate
Np3 mfp mb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Np4 m ckn mfp vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Nn3 m ck mfn vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Nn4 mfn mb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only

* slave, NAND output stage
Nn5 s ck mb vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: clock to output
Np5 s ckn mb vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: matches Nn5
Nn6 q s nx vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: light load, synchroniser only
Nn9 nx rstn vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: series with Nn6
Np6 q s vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: light load
Np9 q rstn vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: set pull-up
Np7 sfp q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Np8 s ck sfp vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Nn7 s ckn sfn vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Nn8 sfn q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only

* wire load
Cm  m  vss {0.15f*wl*cscale}
Cmb mb vss {0.15f*wl*cscale}
Cs  s  vss {0.15f*wl*cscale}
.ends tx_ser84_dffset

* ==============================================================================
* Flip-flop with asynchronous reset, q low while rst is high
* ==============================================================================
.subckt tx_ser84_dffrst d q ck ckn rst vdd vss
* master
Nn1 m ckn d vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: same master as tx_ser84_dff
Np1 m ck d vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: same master as tx_ser84_dff
Nn2 mb m vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: drives slave gate
Np2 mb m vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins: drives slave gate
Np3 mfp mb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Np4 m ckn mfp vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Nn3 m ck mfn vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Nn4 mfn mb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only

* slave, NOR output stage
Nn5 s ck mb vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins lvt: ck0 to ck2g delay
Np5 s ckn mb vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins lvt: matches Nn5
Nn6 q s vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n $ 3 fins lvt: drives the 6-fin ck2g predriver
Nn9 q rst vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins lvt: reset pull-down
Np6 q s px vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n $ 6 fins lvt: series stack, rise matches fall
Np9 px rst vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n $ 6 fins lvt: series with Np6
Np7 sfp q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Np8 s ck sfp vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Nn7 s ckn sfn vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only
Nn8 sfn q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: keeper only

* wire load
Cm  m  vss {0.15f*wl*cscale}
Cmb mb vss {0.15f*wl*cscale}
Cs  s  vss {0.15f*wl*cscale}
.ends tx_ser84_dffrst

* ==============================================================================
* Phase buffer
* ==============================================================================
.subckt tx_ser84_phase ck y vdd vss
Nn1 mid ck vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n $ 3 fins: light load on the tx_ckbuf phase, which copies it
Np1 mid ck vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=162n pdej=162n $ 3 fins: light load on the tx_ckbuf phase, which copies it
Nn2 y mid vss vss nmos_rvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n $ 10 fins: about ten flop clocks per phase
Np2 y mid vdd vdd pmos_rvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=540n pdej=540n $ 10 fins: about ten flop clocks per phase

Cmid mid vss {0.15f*wl*cscale}
.ends tx_ser84_phase

* ==============================================================================
* 2:1 lane mux, b while sel is high, a while sel is low
* ==============================================================================
.subckt tx_ser84_mux2 a b sel seln y vdd vss
Np1 pa a vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins lvt: settles well inside the low half
Np2 yb sel pa vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins lvt: settles well inside the low half
Nn2 yb seln na vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins lvt: settles well inside the low half
Nn1 na a vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins lvt: settles well inside the low half

Np3 pb b vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins lvt: same as the a side
Np4 yb seln pb vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins lvt: same as the a side
Nn4 yb sel nb vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins lvt: same as the a side
Nn3 nb b vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins lvt: same as the a side

Nn5 y yb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins lvt: one alignment flop input
Np5 y yb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n $ 2 fins lvt: one alignment flop input

Cyb yb vss {0.15f*wl*cscale}
.ends tx_ser84_mux2

* ==============================================================================
* tx_ser84
* ==============================================================================
.subckt tx_ser84 d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rst_n
+ lane_pre0 lane_pre1 lane_pre2 lane_pre3 lane_main0 lane_main1 lane_main2 lane_main3
+ lane_post0 lane_post1 lane_post2 lane_post3 ck2g vdd vss

* phase buffers
Xph0   ck0   cb0   vdd vss tx_ser84_phase
Xph90  ck90  cb90  vdd vss tx_ser84_phase
Xph180 ck180 cb180 vdd vss tx_ser84_phase
Xph270 ck270 cb270 vdd vss tx_ser84_phase

* reset synchroniser on ck0
Xsync1 vss   sync1  cb0 cb180 rst_n vdd vss tx_ser84_dffset
Xsync2 sync1 rstsync cb0 cb180 rst_n vdd vss tx_ser84_dffset

* divide-by-2 of ck0
Xdiv divqb divq cb0 cb180 rstsync vdd vss tx_ser84_dffrst
Nn1 divqb divq vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n $ 6 fins lvt: drives the ck2g driver
Np1 divqb divq vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n $ 6 fins lvt: drives the ck2g driver
Nn2 ck2g divqb vss vss nmos_lvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1080n pdej=1080n $ 20 fins lvt: 16 logic flops and the capture rank, 15 ps edge target
Np2 ck2g divqb vdd vdd pmos_lvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=1080n pdej=1080n $ 20 fins lvt: 16 logic flops and the capture rank, 15 ps edge target
Nn3 ck2gn ck2g vss vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n $ 6 fins lvt: capture clocks and mux selects
Np3 ck2gn ck2g vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n $ 6 fins lvt: capture clocks and mux selects

* capture rank on the falling edge of ck2g
Xcap0 d0 r0 ck2gn ck2g vdd vss tx_ser84_dff
Xcap1 d1 r1 ck2gn ck2g vdd vss tx_ser84_dff
Xcap2 d2 r2 ck2gn ck2g vdd vss tx_ser84_dff
Xcap3 d3 r3 ck2gn ck2g vdd vss tx_ser84_dff
Xcap4 d4 r4 ck2gn ck2g vdd vss tx_ser84_dff
Xcap5 d5 r5 ck2gn ck2g vdd vss tx_ser84_dff
Xcap6 d6 r6 ck2gn ck2g vdd vss tx_ser84_dff
Xcap7 d7 r7 ck2gn ck2g vdd vss tx_ser84_dff

* 2:1 lane muxes
Xmux0 r0 r4 ck2g ck2gn lane0 vdd vss tx_ser84_mux2
Xmux1 r1 r5 ck2g ck2gn lane1 vdd vss tx_ser84_mux2
Xmux2 r2 r6 ck2g ck2gn lane2 vdd vss tx_ser84_mux2
Xmux3 r3 r7 ck2g ck2gn lane3 vdd vss tx_ser84_mux2

* alignment rank on ck270
Xalign0 lane0 align0 cb270 cb90 vdd vss tx_ser84_dff
Xalign1 lane1 align1 cb270 cb90 vdd vss tx_ser84_dff
Xalign2 lane2 align2 cb270 cb90 vdd vss tx_ser84_dff
Xalign3 lane3 align3 cb270 cb90 vdd vss tx_ser84_dff

* lane 2 hold delay
* The lane 2 pre flop samples align2 on the same ck270 edge that launches it.
* Two slow inverters add hold margin, because this path has four UI of setup.
Nn4 align2m align2  vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: slow on purpose
Np4 align2m align2  vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: slow on purpose
Nn5 align2d align2m vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: slow on purpose
Np5 align2d align2m vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n $ 1 fin: slow on purpose

* cursor chains
Xpre0  align0     lane_pre0  cb90  cb270 vdd vss tx_ser84_dff
Xmain0 lane_pre0  lane_main0 cb180 cb0   vdd vss tx_ser84_dff
Xpost0 lane_main0 lane_post0 cb270 cb90  vdd vss tx_ser84_dff

Xpre1  align1     lane_pre1  cb180 cb0   vdd vss tx_ser84_dff
Xmain1 lane_pre1  lane_main1 cb270 cb90  vdd vss tx_ser84_dff
Xpost1 lane_main1 lane_post1 cb0   cb180 vdd vss tx_ser84_dff

Xpre2  align2d    lane_pre2  cb270 cb90  vdd vss tx_ser84_dff
Xmain2 lane_pre2  lane_main2 cb0   cb180 vdd vss tx_ser84_dff
Xpost2 lane_main2 lane_post2 cb90  cb270 vdd vss tx_ser84_dff

Xpre3  align3     lane_pre3  cb0   cb180 vdd vss tx_ser84_dff
Xmain3 lane_pre3  lane_main3 cb90  cb270 vdd vss tx_ser84_dff
Xpost3 lane_main3 lane_post3 cb180 cb0   vdd vss tx_ser84_dff

* wire load
Ccb0     cb0        vss {0.15f*wl*cscale}
Ccb90    cb90       vss {0.15f*wl*cscale}
Ccb180   cb180      vss {0.15f*wl*cscale}
Ccb270   cb270      vss {0.15f*wl*cscale}
Csync1   sync1      vss {0.15f*wl*cscale}
Crstsync rstsync    vss {0.15f*wl*cscale}
Cdivq    divq       vss {0.15f*wl*cscale}
Cdivqb   divqb      vss {0.15f*wl*cscale}
Cck2g    ck2g       vss {0.15f*wl*cscale}
Cck2gn   ck2gn      vss {0.15f*wl*cscale}
Cr0      r0         vss {0.15f*wl*cscale}
Cr1      r1         vss {0.15f*wl*cscale}
Cr2      r2         vss {0.15f*wl*cscale}
Cr3      r3         vss {0.15f*wl*cscale}
Cr4      r4         vss {0.15f*wl*cscale}
Cr5      r5         vss {0.15f*wl*cscale}
Cr6      r6         vss {0.15f*wl*cscale}
Cr7      r7         vss {0.15f*wl*cscale}
Clane0   lane0      vss {0.15f*wl*cscale}
Clane1   lane1      vss {0.15f*wl*cscale}
Clane2   lane2      vss {0.15f*wl*cscale}
Clane3   lane3      vss {0.15f*wl*cscale}
Calign0  align0     vss {0.15f*wl*cscale}
Calign1  align1     vss {0.15f*wl*cscale}
Calign2  align2     vss {0.15f*wl*cscale}
Calign3  align3     vss {0.15f*wl*cscale}
Calign2m align2m    vss {0.15f*wl*cscale}
Calign2d align2d    vss {0.15f*wl*cscale}
Cpre0    lane_pre0  vss {0.15f*wl*cscale}
Cpre1    lane_pre1  vss {0.15f*wl*cscale}
Cpre2    lane_pre2  vss {0.15f*wl*cscale}
Cpre3    lane_pre3  vss {0.15f*wl*cscale}
Cmain0   lane_main0 vss {0.15f*wl*cscale}
Cmain1   lane_main1 vss {0.15f*wl*cscale}
Cmain2   lane_main2 vss {0.15f*wl*cscale}
Cmain3   lane_main3 vss {0.15f*wl*cscale}
Cpost0   lane_post0 vss {0.15f*wl*cscale}
Cpost1   lane_post1 vss {0.15f*wl*cscale}
Cpost2   lane_post2 vss {0.15f*wl*cscale}
Cpost3   lane_post3 vss {0.15f*wl*cscale}
.ends tx_ser84
