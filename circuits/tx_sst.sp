* ------------------------------------------------------------------------------
* tx_sst.sp         segmented SST driver, 33 units a pad
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Driver unit
* ------------------------------------------------------------------------------
* One unit is a base leg and six binary trim legs, each a pull-up and a
* pull-down switch on a shared resistor to the pad. Fins and ohms below are
* those of a full unit, with targets at tt. The switch and enable together
* are sized for under a third of every leg, to keep the change of Zout between
* VDD/4 and 3VDD/4 under 3%. The share is estimated from the slvt resistance
* per fin at 50 mV (6.73 kohm pmos, 5.08 kohm nmos at tt), and each resistor
* is the leg target less the mean estimate of its pull-up and pull-down path.
*
*   leg      target    pmos sw/en   nmos sw/en   resistor   share
*   base        2538     10/-          8/-           1884    0.26
*   trim5       3438     10/16         8/12          2362    0.31
*   trim4       6875      6/8          4/8           4941    0.28
*   trim3      13750      2/8          2/8          10059    0.27
*   trim2      27500      2/2          2/2          21595    0.21
*   trim1      55000      1/1          1/1          43190    0.21
*   trim0     110000      1/1          1/1          98190    0.11
*
* A group is one instance with units set to its unit count. ngspice drops m on
* a subcircuit instance for OSDI devices, so units is applied as m on every
* device and resistor, and every wire-load capacitor carries units times
* 0.15 fF because it stands for that many nets. A half unit (half=1) has half
* the fins, one fin at least, and a resistor of twice the target less its own
* switch estimate.

.subckt tx_sst_unit g zpub0 zpub1 zpub2 zpub3 zpub4 zpub5
+ zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5 pad vdd vss units=1 half=0

* base leg
* 10 fins, about a quarter of the leg
Npb    xb g vdd vdd pmos_slvt l=20n m={units}
+ nfin={half ? 5 : 10}   asej={half ? 3.64e-15 : 7.29e-15} adej={half ? 3.64e-15 : 7.29e-15}
+ psej={half ? 270n : 540n} pdej={half ? 270n : 540n}
* 8 fins, about the drop of the pull-up
Nnb    xb g vss vss nmos_slvt l=20n m={units}
+ nfin={half ? 4 : 8}    asej={half ? 2.92e-15 : 5.83e-15} adej={half ? 2.92e-15 : 5.83e-15}
+ psej={half ? 216n : 432n} pdej={half ? 216n : 432n}
R_b    xb pad {(half ? 3769 : 1884)*rscale} m={units}
Cxb    xb vss {units*0.15f*wl*cscale}

* trim5
* 16 fins, wider than the switch because an enable loads no bus
Npe5   u5 zpub5 vdd vdd pmos_slvt l=20n m={units}
+ nfin={half ? 8 : 16}   asej={half ? 5.83e-15 : 1.17e-14} adej={half ? 5.83e-15 : 1.17e-14}
+ psej={half ? 432n : 864n} pdej={half ? 432n : 864n}
* 10 fins, as the base switch
Nps5   x5 g u5 vdd pmos_slvt l=20n m={units}
+ nfin={half ? 5 : 10}   asej={half ? 3.64e-15 : 7.29e-15} adej={half ? 3.64e-15 : 7.29e-15}
+ psej={half ? 270n : 540n} pdej={half ? 270n : 540n}
* 8 fins, as the base switch
Nns5   x5 g d5 vss nmos_slvt l=20n m={units}
+ nfin={half ? 4 : 8}    asej={half ? 2.92e-15 : 5.83e-15} adej={half ? 2.92e-15 : 5.83e-15}
+ psej={half ? 216n : 432n} pdej={half ? 216n : 432n}
* 12 fins, with the switch 0.31 of the leg
Nne5   d5 zcode_pd5 vss vss nmos_slvt l=20n m={units}
+ nfin={half ? 6 : 12}   asej={half ? 4.37e-15 : 8.75e-15} adej={half ? 4.37e-15 : 8.75e-15}
+ psej={half ? 324n : 648n} pdej={half ? 324n : 648n}
Cu5    u5 vss {units*0.15f*wl*cscale}
Cd5    d5 vss {units*0.15f*wl*cscale}
R_5    x5 pad {(half ? 4723 : 2362)*rscale} m={units}
Cx5    x5 vss {units*0.15f*wl*cscale}

* trim4
* 8 fins, with the switch 0.28 of the leg
Npe4   u4 zpub4 vdd vdd pmos_slvt l=20n m={units}
+ nfin={half ? 4 : 8}    asej={half ? 2.92e-15 : 5.83e-15} adej={half ? 2.92e-15 : 5.83e-15}
+ psej={half ? 216n : 432n} pdej={half ? 216n : 432n}
* 6 fins, with the enable 0.28 of the leg
Nps4   x4 g u4 vdd pmos_slvt l=20n m={units}
+ nfin={half ? 3 : 6}    asej={half ? 2.19e-15 : 4.37e-15} adej={half ? 2.19e-15 : 4.37e-15}
+ psej={half ? 162n : 324n} pdej={half ? 162n : 324n}
* 4 fins, with the enable 0.28 of the leg
Nns4   x4 g d4 vss nmos_slvt l=20n m={units}
+ nfin={half ? 2 : 4}    asej={half ? 1.46e-15 : 2.92e-15} adej={half ? 1.46e-15 : 2.92e-15}
+ psej={half ? 108n : 216n} pdej={half ? 108n : 216n}
* 8 fins, with the switch 0.28 of the leg
Nne4   d4 zcode_pd4 vss vss nmos_slvt l=20n m={units}
+ nfin={half ? 4 : 8}    asej={half ? 2.92e-15 : 5.83e-15} adej={half ? 2.92e-15 : 5.83e-15}
+ psej={half ? 216n : 432n} pdej={half ? 216n : 432n}
Cu4    u4 vss {units*0.15f*wl*cscale}
Cd4    d4 vss {units*0.15f*wl*cscale}
R_4    x4 pad {(half ? 9882 : 4941)*rscale} m={units}
Cx4    x4 vss {units*0.15f*wl*cscale}

* trim3
* 8 fins, a wide enable lets the switch stay at 2
Npe3   u3 zpub3 vdd vdd pmos_slvt l=20n m={units}
+ nfin={half ? 4 : 8}    asej={half ? 2.92e-15 : 5.83e-15} adej={half ? 2.92e-15 : 5.83e-15}
+ psej={half ? 216n : 432n} pdej={half ? 216n : 432n}
* 2 fins, a light bus load
Nps3   x3 g u3 vdd pmos_slvt l=20n m={units}
+ nfin={half ? 1 : 2}    asej={half ? 7.29e-16 : 1.46e-15} adej={half ? 7.29e-16 : 1.46e-15}
+ psej={half ? 54n : 108n} pdej={half ? 54n : 108n}
* 2 fins, a light bus load
Nns3   x3 g d3 vss nmos_slvt l=20n m={units}
+ nfin={half ? 1 : 2}    asej={half ? 7.29e-16 : 1.46e-15} adej={half ? 7.29e-16 : 1.46e-15}
+ psej={half ? 54n : 108n} pdej={half ? 54n : 108n}
* 8 fins, a wide enable lets the switch stay at 2
Nne3   d3 zcode_pd3 vss vss nmos_slvt l=20n m={units}
+ nfin={half ? 4 : 8}    asej={half ? 2.92e-15 : 5.83e-15} adej={half ? 2.92e-15 : 5.83e-15}
+ psej={half ? 216n : 432n} pdej={half ? 216n : 432n}
Cu3    u3 vss {units*0.15f*wl*cscale}
Cd3    d3 vss {units*0.15f*wl*cscale}
R_3    x3 pad {(half ? 20119 : 10059)*rscale} m={units}
Cx3    x3 vss {units*0.15f*wl*cscale}

* trim2
* 2 fins, 0.21 of the leg with the switch
Npe2   u2 zpub2 vdd vdd pmos_slvt l=20n m={units}
+ nfin={half ? 1 : 2}    asej={half ? 7.29e-16 : 1.46e-15} adej={half ? 7.29e-16 : 1.46e-15}
+ psej={half ? 54n : 108n} pdej={half ? 54n : 108n}
* 2 fins, 0.21 of the leg with the enable
Nps2   x2 g u2 vdd pmos_slvt l=20n m={units}
+ nfin={half ? 1 : 2}    asej={half ? 7.29e-16 : 1.46e-15} adej={half ? 7.29e-16 : 1.46e-15}
+ psej={half ? 54n : 108n} pdej={half ? 54n : 108n}
* 2 fins, 0.21 of the leg with the enable
Nns2   x2 g d2 vss nmos_slvt l=20n m={units}
+ nfin={half ? 1 : 2}    asej={half ? 7.29e-16 : 1.46e-15} adej={half ? 7.29e-16 : 1.46e-15}
+ psej={half ? 54n : 108n} pdej={half ? 54n : 108n}
* 2 fins, 0.21 of the leg with the switch
Nne2   d2 zcode_pd2 vss vss nmos_slvt l=20n m={units}
+ nfin={half ? 1 : 2}    asej={half ? 7.29e-16 : 1.46e-15} adej={half ? 7.29e-16 : 1.46e-15}
+ psej={half ? 54n : 108n} pdej={half ? 54n : 108n}
Cu2    u2 vss {units*0.15f*wl*cscale}
Cd2    d2 vss {units*0.15f*wl*cscale}
R_2    x2 pad {(half ? 43190 : 21595)*rscale} m={units}
Cx2    x2 vss {units*0.15f*wl*cscale}

* trim1 and trim0 at one fin, the smallest device
Npe1   u1 zpub1 vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m={units}
Nps1   x1 g u1 vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m={units}
Nns1   x1 g d1 vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m={units}
Nne1   d1 zcode_pd1 vss vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m={units}
Cu1    u1 vss {units*0.15f*wl*cscale}
Cd1    d1 vss {units*0.15f*wl*cscale}
R_1    x1 pad {(half ? 98190 : 43190)*rscale} m={units}
Cx1    x1 vss {units*0.15f*wl*cscale}

Npe0   u0 zpub0 vdd vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m={units}
Nps0   x0 g u0 vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m={units}
Nns0   x0 g d0 vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m={units}
Nne0   d0 zcode_pd0 vss vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=54n pdej=54n m={units}
Cu0    u0 vss {units*0.15f*wl*cscale}
Cd0    d0 vss {units*0.15f*wl*cscale}
R_0    x0 pad {(half ? 208190 : 98190)*rscale} m={units}
Cx0    x0 vss {units*0.15f*wl*cscale}
.ends tx_sst_unit


* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------

.subckt tx_sst gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11
+ zcode_pu0 zcode_pu1 zcode_pu2 zcode_pu3 zcode_pu4 zcode_pu5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp padn vdd vss

* pull-up enable inverters
* 8 fins, each bit drives the pmos enables of all 24 groups
Nzp0 zpub0 zcode_pu0 vdd vdd pmos_slvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=432n pdej=432n
Nzn0 zpub0 zcode_pu0 vss vss nmos_slvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=432n pdej=432n
Czw0 zpub0 vss {0.15f*wl*cscale}
Nzp1 zpub1 zcode_pu1 vdd vdd pmos_slvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=432n pdej=432n
Nzn1 zpub1 zcode_pu1 vss vss nmos_slvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=432n pdej=432n
Czw1 zpub1 vss {0.15f*wl*cscale}
Nzp2 zpub2 zcode_pu2 vdd vdd pmos_slvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=432n pdej=432n
Nzn2 zpub2 zcode_pu2 vss vss nmos_slvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=432n pdej=432n
Czw2 zpub2 vss {0.15f*wl*cscale}
Nzp3 zpub3 zcode_pu3 vdd vdd pmos_slvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=432n pdej=432n
Nzn3 zpub3 zcode_pu3 vss vss nmos_slvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=432n pdej=432n
Czw3 zpub3 vss {0.15f*wl*cscale}
Nzp4 zpub4 zcode_pu4 vdd vdd pmos_slvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=432n pdej=432n
Nzn4 zpub4 zcode_pu4 vss vss nmos_slvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=432n pdej=432n
Czw4 zpub4 vss {0.15f*wl*cscale}
Nzp5 zpub5 zcode_pu5 vdd vdd pmos_slvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=432n pdej=432n
Nzn5 zpub5 zcode_pu5 vss vss nmos_slvt l=20n nfin=8 asej=5.83e-15 adej=5.83e-15 psej=432n pdej=432n
Czw5 zpub5 vss {0.15f*wl*cscale}

* padp groups, 8, 6, 4, 4, 2, 2, 2, 2, 1, 1, 1/2 and 1/2 units
Xp0  gp0
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp vdd vss tx_sst_unit units=8
Xp1  gp1
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp vdd vss tx_sst_unit units=6
Xp2  gp2
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp vdd vss tx_sst_unit units=4
Xp3  gp3
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp vdd vss tx_sst_unit units=4
Xp4  gp4
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp vdd vss tx_sst_unit units=2
Xp5  gp5
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp vdd vss tx_sst_unit units=2
Xp6  gp6
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp vdd vss tx_sst_unit units=2
Xp7  gp7
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp vdd vss tx_sst_unit units=2
Xp8  gp8
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp vdd vss tx_sst_unit units=1
Xp9  gp9
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp vdd vss tx_sst_unit units=1
Xp10 gp10
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp vdd vss tx_sst_unit units=1 half=1
Xp11 gp11
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp vdd vss tx_sst_unit units=1 half=1

* padn groups, 8, 6, 4, 4, 2, 2, 2, 2, 1, 1, 1/2 and 1/2 units
Xn0  gn0
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padn vdd vss tx_sst_unit units=8
Xn1  gn1
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padn vdd vss tx_sst_unit units=6
Xn2  gn2
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padn vdd vss tx_sst_unit units=4
Xn3  gn3
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padn vdd vss tx_sst_unit units=4
Xn4  gn4
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padn vdd vss tx_sst_unit units=2
Xn5  gn5
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padn vdd vss tx_sst_unit units=2
Xn6  gn6
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padn vdd vss tx_sst_unit units=2
Xn7  gn7
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padn vdd vss tx_sst_unit units=2
Xn8  gn8
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padn vdd vss tx_sst_unit units=1
Xn9  gn9
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padn vdd vss tx_sst_unit units=1
Xn10 gn10
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padn vdd vss tx_sst_unit units=1 half=1
Xn11 gn11
+ zpub0 zpub1 zpub2 zpub3 zpub4 zpub5 zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padn vdd vss tx_sst_unit units=1 half=1

* pad wire load
Cpadp padp vss {0.15f*wl*cscale}
Cpadn padn vss {0.15f*wl*cscale}
.ends tx_sst
