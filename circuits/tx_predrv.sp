* ------------------------------------------------------------------------------
* tx_predrv.sp      tap select and gate-bus pre-driver
* ------------------------------------------------------------------------------

* Every device has a source and drain of one fin pitch by 27 nm a fin, which is
* 7.29e-16 m2 and 54 nm of perimeter for each fin.

* ==============================================================================
* Input stage, first inverter and fan-out buffer
* ==============================================================================
.subckt tx_predrv_input in mid out vdd vss
Np1 mid in  vdd vdd pmos_slvt l=20n nfin=4  asej={4*7.29e-16}  adej={4*7.29e-16}  psej=216n  pdej=216n  $ 4 fins: the three muxes and both pads see one load
Nn1 mid in  vss vss nmos_slvt l=20n nfin=4  asej={4*7.29e-16}  adej={4*7.29e-16}  psej=216n  pdej=216n  $ 4 fins: as the pmos
Np2 out mid vdd vdd pmos_slvt l=20n nfin=35 asej={35*7.29e-16} adej={35*7.29e-16} psej=1890n pdej=1890n $ 35 fins: twelve select trees and enable gates
Nn2 out mid vss vss nmos_slvt l=20n nfin=33 asej={33*7.29e-16} adej={33*7.29e-16} psej=1782n pdej=1782n $ 33 fins: rise matches fall

Cw_mid mid vss {0.15f*wl*cscale}
Cw_out out vss {0.15f*wl*cscale}
.ends tx_predrv_input

* ==============================================================================
* Group of one pad, idle with the pad high
* ==============================================================================
* The tree passes main for sel1 sel0 = 01, pre for 10 and post for 11, and the
* holder pulls a low for 00. The NAND2 then holds the bus low, which turns the
* pull-ups of the group on, and drv_en low does the same at every setting.
.subckt tx_predrv_high main pre post sel0 s0b sel1 s1b en bus vdd vss
+ tree=0 gatep=0 gaten=0 busp=0 busn=0

* select tree
Ntmn a sel0 main vss nmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree: follows the units
Ntmp a s0b  main vdd pmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Nti  a s0b  vss  vss nmos_slvt l=20n nfin=1      asej=7.29e-16        adej=7.29e-16        psej=54e-9       pdej=54e-9       $ 1 fin: holds the idle level only
Nten b s0b  pre  vss nmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Ntep b sel0 pre  vdd pmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Nton b sel0 post vss nmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Ntop b s0b  post vdd pmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Ntan y s1b  a    vss nmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Ntap y sel1 a    vdd pmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Ntbn y sel1 b    vss nmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Ntbp y s1b  b    vdd pmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree

* enable NAND2
Ngpa z y  vdd vdd pmos_slvt l=20n nfin={gatep} asej={gatep*7.29e-16} adej={gatep*7.29e-16} psej={gatep*54e-9} pdej={gatep*54e-9} $ gatep: drives the bus inverter
Ngpb z en vdd vdd pmos_slvt l=20n nfin={gatep} asej={gatep*7.29e-16} adej={gatep*7.29e-16} psej={gatep*54e-9} pdej={gatep*54e-9} $ gatep
Ngna z y  k   vss nmos_slvt l=20n nfin={gaten} asej={gaten*7.29e-16} adej={gaten*7.29e-16} psej={gaten*54e-9} pdej={gaten*54e-9} $ gaten: stack widened for equal edges
Ngnb k en vss vss nmos_slvt l=20n nfin={gaten} asej={gaten*7.29e-16} adej={gaten*7.29e-16} psej={gaten*54e-9} pdej={gaten*54e-9} $ gaten

* bus inverter
Nbp bus z vdd vdd pmos_slvt l=20n nfin={busp} asej={busp*7.29e-16} adej={busp*7.29e-16} psej={busp*54e-9} pdej={busp*54e-9} $ busp: 1.2 times busn for equal edges
Nbn bus z vss vss nmos_slvt l=20n nfin={busn} asej={busn*7.29e-16} adej={busn*7.29e-16} psej={busn*54e-9} pdej={busn*54e-9} $ busn: follows the units

Cw_a   a   vss {0.15f*wl*cscale}
Cw_b   b   vss {0.15f*wl*cscale}
Cw_y   y   vss {0.15f*wl*cscale}
Cw_k   k   vss {0.15f*wl*cscale}
Cw_z   z   vss {0.15f*wl*cscale}
Cw_bus bus vss {0.15f*wl*cscale}
.ends tx_predrv_high

* ==============================================================================
* Group of one pad, idle with the pad low
* ==============================================================================
* The mirror of tx_predrv_high. The holder pulls a high for 00, and the NOR2
* holds the bus high while drv_enb is high.
.subckt tx_predrv_low main pre post sel0 s0b sel1 s1b enb bus vdd vss
+ tree=0 gatep=0 gaten=0 busp=0 busn=0

* select tree
Ntmn a sel0 main vss nmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree: follows the units
Ntmp a s0b  main vdd pmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Nti  a sel0 vdd  vdd pmos_slvt l=20n nfin=1      asej=7.29e-16        adej=7.29e-16        psej=54e-9       pdej=54e-9       $ 1 fin: holds the idle level only
Nten b s0b  pre  vss nmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Ntep b sel0 pre  vdd pmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Nton b sel0 post vss nmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Ntop b s0b  post vdd pmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Ntan y s1b  a    vss nmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Ntap y sel1 a    vdd pmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Ntbn y sel1 b    vss nmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree
Ntbp y s1b  b    vdd pmos_slvt l=20n nfin={tree} asej={tree*7.29e-16} adej={tree*7.29e-16} psej={tree*54e-9} pdej={tree*54e-9} $ tree

* enable NOR2
Ngpa z y   k   vdd pmos_slvt l=20n nfin={gatep} asej={gatep*7.29e-16} adej={gatep*7.29e-16} psej={gatep*54e-9} pdej={gatep*54e-9} $ gatep: stack widened for equal edges
Ngpb k enb vdd vdd pmos_slvt l=20n nfin={gatep} asej={gatep*7.29e-16} adej={gatep*7.29e-16} psej={gatep*54e-9} pdej={gatep*54e-9} $ gatep
Ngna z y   vss vss nmos_slvt l=20n nfin={gaten} asej={gaten*7.29e-16} adej={gaten*7.29e-16} psej={gaten*54e-9} pdej={gaten*54e-9} $ gaten: drives the bus inverter
Ngnb z enb vss vss nmos_slvt l=20n nfin={gaten} asej={gaten*7.29e-16} adej={gaten*7.29e-16} psej={gaten*54e-9} pdej={gaten*54e-9} $ gaten

* bus inverter
Nbp bus z vdd vdd pmos_slvt l=20n nfin={busp} asej={busp*7.29e-16} adej={busp*7.29e-16} psej={busp*54e-9} pdej={busp*54e-9} $ busp: 1.2 times busn for equal edges
Nbn bus z vss vss nmos_slvt l=20n nfin={busn} asej={busn*7.29e-16} adej={busn*7.29e-16} psej={busn*54e-9} pdej={busn*54e-9} $ busn: follows the units

Cw_a   a   vss {0.15f*wl*cscale}
Cw_b   b   vss {0.15f*wl*cscale}
Cw_y   y   vss {0.15f*wl*cscale}
Cw_k   k   vss {0.15f*wl*cscale}
Cw_z   z   vss {0.15f*wl*cscale}
Cw_bus bus vss {0.15f*wl*cscale}
.ends tx_predrv_low

* ==============================================================================
* Group slices, select complements and both pads
* ==============================================================================
.subckt tx_predrv_slice_high mainb pre post main preb postb sel0 sel1 en gp gn vdd vss
+ tree=0 gatep=0 gaten=0 busp=0 busn=0
Ns0p s0b sel0 vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54e-9 pdej=54e-9 $ 1 fin: static
Ns0n s0b sel0 vss vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54e-9 pdej=54e-9 $ 1 fin: static
Ns1p s1b sel1 vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54e-9 pdej=54e-9 $ 1 fin: static
Ns1n s1b sel1 vss vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54e-9 pdej=54e-9 $ 1 fin: static
Cw_s0b s0b vss {0.15f*wl*cscale}
Cw_s1b s1b vss {0.15f*wl*cscale}

Xp mainb pre  post  sel0 s0b sel1 s1b en gp vdd vss tx_predrv_high
+ tree={tree} gatep={gatep} gaten={gaten} busp={busp} busn={busn}
Xn main  preb postb sel0 s0b sel1 s1b en gn vdd vss tx_predrv_high
+ tree={tree} gatep={gatep} gaten={gaten} busp={busp} busn={busn}
.ends tx_predrv_slice_high

.subckt tx_predrv_slice_low mainb pre post main preb postb sel0 sel1 enb gp gn vdd vss
+ tree=0 gatep=0 gaten=0 busp=0 busn=0
Ns0p s0b sel0 vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54e-9 pdej=54e-9 $ 1 fin: static
Ns0n s0b sel0 vss vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54e-9 pdej=54e-9 $ 1 fin: static
Ns1p s1b sel1 vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54e-9 pdej=54e-9 $ 1 fin: static
Ns1n s1b sel1 vss vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54e-9 pdej=54e-9 $ 1 fin: static
Cw_s0b s0b vss {0.15f*wl*cscale}
Cw_s1b s1b vss {0.15f*wl*cscale}

Xp mainb pre  post  sel0 s0b sel1 s1b enb gp vdd vss tx_predrv_low
+ tree={tree} gatep={gatep} gaten={gaten} busp={busp} busn={busn}
Xn main  preb postb sel0 s0b sel1 s1b enb gn vdd vss tx_predrv_low
+ tree={tree} gatep={gatep} gaten={gaten} busp={busp} busn={busn}
.ends tx_predrv_slice_low

* ==============================================================================
* tx_predrv
* ==============================================================================
.subckt tx_predrv pre preb main mainb post postb
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ drv_en lb_en lb_tap gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 vdd vss

* ------------------------------------------------------------------------------
* Input stages
* ------------------------------------------------------------------------------
Xin_pre   pre   pre_i   pre_d   vdd vss tx_predrv_input
Xin_preb  preb  preb_i  preb_d  vdd vss tx_predrv_input
Xin_main  main  main_i  main_d  vdd vss tx_predrv_input
Xin_mainb mainb mainb_i mainb_d vdd vss tx_predrv_input
Xin_post  post  post_i  post_d  vdd vss tx_predrv_input
Xin_postb postb postb_i postb_d vdd vss tx_predrv_input

* ------------------------------------------------------------------------------
* Loopback tap
* ------------------------------------------------------------------------------
* The sampler clock replica in tx_lbsamp copies this NAND2 and the main input
* stage with its load, so a change to either must be made there as well.
Ntap_pa lb_tap  main_i vdd     vdd pmos_slvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej=108n pdej=108n $ 2 fins: light load on main_i
Ntap_pb lb_tap  lb_en  vdd     vdd pmos_slvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej=108n pdej=108n $ 2 fins: as the data pmos
Ntap_na lb_tap  main_i tap_mid vss nmos_slvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej=108n pdej=108n $ 2 fins: light load on main_i
Ntap_nb tap_mid lb_en  vss     vss nmos_slvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej=324n pdej=324n $ 6 fins: the stack falls as fast as the pmos rises, main_i still sees 2 fins
Cw_tap_mid tap_mid vss {0.15f*wl*cscale}
Cw_lb_tap  lb_tap  vss {0.15f*wl*cscale}

* ------------------------------------------------------------------------------
* Driver enable
* ------------------------------------------------------------------------------
Nen_p drv_enb drv_en vdd vdd pmos_slvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej=216n pdej=216n $ 4 fins: static, fourteen NOR2 gates
Nen_n drv_enb drv_en vss vss nmos_slvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej=216n pdej=216n $ 4 fins: static, fourteen NOR2 gates
Cw_drv_enb drv_enb vss {0.15f*wl*cscale}

* ------------------------------------------------------------------------------
* Groups
* ------------------------------------------------------------------------------
* Four inversions lie between an input and its bus, so each bus carries the
* complement of its pad. The padp buses take mainb, pre and post, and the padn
* buses main, preb and postb. Groups 0, 2, 4, 6 and 10 (16.5 units) idle with
* the pad high and the other groups (16.5 units) with the pad low, so both pads
* sit at VDD/2 in electrical idle.
*
* Groups 0 to 11 hold 8, 6, 4, 4, 2, 2, 2, 2, 1, 1, 0.5 and 0.5 units, and
* their fins follow the units. Groups of two units and less are sized as 2.5,
* 2 and 1.5 units, because the fixed wire load dominates their buses. The
* enable gates were sized last for equal rise and fall at the bus.

*    padp inputs          padn inputs           selects     enable  buses
Xg0  mainb_d pre_d post_d main_d preb_d postb_d sel0  sel1  drv_en  gp0  gn0  vdd vss tx_predrv_slice_high
+ tree=10 gatep=16 gaten=20 busp=48 busn=40
Xg1  mainb_d pre_d post_d main_d preb_d postb_d sel2  sel3  drv_enb gp1  gn1  vdd vss tx_predrv_slice_low
+ tree=8  gatep=18 gaten=11 busp=36 busn=30
Xg2  mainb_d pre_d post_d main_d preb_d postb_d sel4  sel5  drv_en  gp2  gn2  vdd vss tx_predrv_slice_high
+ tree=5  gatep=8  gaten=10 busp=24 busn=20
Xg3  mainb_d pre_d post_d main_d preb_d postb_d sel6  sel7  drv_enb gp3  gn3  vdd vss tx_predrv_slice_low
+ tree=5  gatep=12 gaten=7  busp=24 busn=20
Xg4  mainb_d pre_d post_d main_d preb_d postb_d sel8  sel9  drv_en  gp4  gn4  vdd vss tx_predrv_slice_high
+ tree=3  gatep=5  gaten=6  busp=15 busn=12
Xg5  mainb_d pre_d post_d main_d preb_d postb_d sel10 sel11 drv_enb gp5  gn5  vdd vss tx_predrv_slice_low
+ tree=3  gatep=8  gaten=5  busp=15 busn=12
Xg6  mainb_d pre_d post_d main_d preb_d postb_d sel12 sel13 drv_en  gp6  gn6  vdd vss tx_predrv_slice_high
+ tree=3  gatep=5  gaten=6  busp=15 busn=12
Xg7  mainb_d pre_d post_d main_d preb_d postb_d sel14 sel15 drv_enb gp7  gn7  vdd vss tx_predrv_slice_low
+ tree=3  gatep=8  gaten=5  busp=15 busn=12
Xg8  mainb_d pre_d post_d main_d preb_d postb_d sel16 sel17 drv_enb gp8  gn8  vdd vss tx_predrv_slice_low
+ tree=2  gatep=7  gaten=4  busp=12 busn=10
Xg9  mainb_d pre_d post_d main_d preb_d postb_d sel18 sel19 drv_enb gp9  gn9  vdd vss tx_predrv_slice_low
+ tree=2  gatep=7  gaten=4  busp=12 busn=10
Xg10 mainb_d pre_d post_d main_d preb_d postb_d sel20 sel21 drv_en  gp10 gn10 vdd vss tx_predrv_slice_high
+ tree=2  gatep=3  gaten=4  busp=9  busn=8
Xg11 mainb_d pre_d post_d main_d preb_d postb_d sel22 sel23 drv_enb gp11 gn11 vdd vss tx_predrv_slice_low
+ tree=2  gatep=5  gaten=3  busp=9  busn=8

.ends tx_predrv
