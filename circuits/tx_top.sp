* ------------------------------------------------------------------------------
* tx_top.sp         kurbel-tx slice, leaf blocks wired
* ------------------------------------------------------------------------------
* Included by the lane decks, never listed as a cell. The pre mux window Wk
* carries lane k+1 and the post mux lane k-1, so their inputs are rotated here.

.subckt tx_top
+ d0 d1 d2 d3 d4 d5 d6 d7
+ ck0 ck90 ck180 ck270 cks0 cks90 cks180 cks270 rst_n
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ drv_en lb_en
+ zcode_pu0 zcode_pu1 zcode_pu2 zcode_pu3 zcode_pu4 zcode_pu5
+ zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ zsel0 zsel1 trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk zq cmp
+ vref padp padn ck2g
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7
+ vdd_cal vdd vss

* ------------------------------------------------------------------------------
* Phase buffers
* ------------------------------------------------------------------------------
Xckbuf ck0 ck90 ck180 ck270 cks0 cks90 cks180 cks270 lb_en
+ ckb0 ckb90 ckb180 ckb270 ckc0 ckc90 ckc180 ckc270 cksb0 cksb90 cksb180 cksb270 vdd vss tx_ckbuf

* ------------------------------------------------------------------------------
* 8:4 serializer and cursor chains
* ------------------------------------------------------------------------------
Xser d0 d1 d2 d3 d4 d5 d6 d7 ckb0 ckb90 ckb180 ckb270 rst_n
+ lane_pre0 lane_pre1 lane_pre2 lane_pre3
+ lane_main0 lane_main1 lane_main2 lane_main3
+ lane_post0 lane_post1 lane_post2 lane_post3
+ ck2g vdd vss tx_ser84

* ------------------------------------------------------------------------------
* 4:1 muxes
* ------------------------------------------------------------------------------
Xmain lane_main0 lane_main1 lane_main2 lane_main3 ckb0 ckb90 ckb180 ckb270 ckc0 ckc90 ckc180 ckc270
+ main mainb vdd vss tx_mux41
Xpre  lane_pre1  lane_pre2  lane_pre3  lane_pre0  ckb0 ckb90 ckb180 ckb270 ckc0 ckc90 ckc180 ckc270
+ pre  preb  vdd vss tx_mux41
Xpost lane_post3 lane_post0 lane_post1 lane_post2 ckb0 ckb90 ckb180 ckb270 ckc0 ckc90 ckc180 ckc270
+ post postb vdd vss tx_mux41

* ------------------------------------------------------------------------------
* Pre-driver and SST driver
* ------------------------------------------------------------------------------
Xpredrv pre preb main mainb post postb
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ drv_en lb_en lb_tap
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11
+ vdd vss tx_predrv

Xsst gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11
+ zcode_pu0 zcode_pu1 zcode_pu2 zcode_pu3 zcode_pu4 zcode_pu5
+ zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5
+ padp padn vdd vss tx_sst

* ------------------------------------------------------------------------------
* Loopback return
* ------------------------------------------------------------------------------
Xlbbuf lb_tap lb_en lb_route vdd vss tx_lbbuf

Xsamp0 lb_route vref cksb0   lb_en q0 ckd0 vdd vss tx_lbsamp
Xsamp1 lb_route vref cksb90  lb_en q1 ckd1 vdd vss tx_lbsamp
Xsamp2 lb_route vref cksb180 lb_en q2 ckd2 vdd vss tx_lbsamp
Xsamp3 lb_route vref cksb270 lb_en q3 ckd3 vdd vss tx_lbsamp

Xlbdes q0 q1 q2 q3 ckd0 ckd1 ckd2 ckd3 rst_n ck2g
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 vdd vss tx_lbdes

* ------------------------------------------------------------------------------
* Impedance replica and calibration comparator
* ------------------------------------------------------------------------------
* Both calibration steps put the replica node on zinp. The two blocks run from
* their own supply pin, so the bench can sense their current apart from the
* rest of the slice.
Xzrep zcode_pu0 zcode_pu1 zcode_pu2 zcode_pu3 zcode_pu4 zcode_pu5
+ zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5 zsel0 zsel1
+ zq vref zinp zinn vdd_cal vss tx_zrep

Xzcmp zinp zinn cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 cmp vdd_cal vss tx_sacmp

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
* A net driven by a leaf carries its wire inside that leaf, so only the inputs
* of the slice carry it here. zq, zinp and zinn are loaded in tx_zrep. cmp is
* loaded here, because tx_sacmp leaves its output to the parent.
Cw_d0         d0         vss {0.15f*wl*cscale}
Cw_d1         d1         vss {0.15f*wl*cscale}
Cw_d2         d2         vss {0.15f*wl*cscale}
Cw_d3         d3         vss {0.15f*wl*cscale}
Cw_d4         d4         vss {0.15f*wl*cscale}
Cw_d5         d5         vss {0.15f*wl*cscale}
Cw_d6         d6         vss {0.15f*wl*cscale}
Cw_d7         d7         vss {0.15f*wl*cscale}
Cw_ck0        ck0        vss {0.15f*wl*cscale}
Cw_ck90       ck90       vss {0.15f*wl*cscale}
Cw_ck180      ck180      vss {0.15f*wl*cscale}
Cw_ck270      ck270      vss {0.15f*wl*cscale}
Cw_cks0       cks0       vss {0.15f*wl*cscale}
Cw_cks90      cks90      vss {0.15f*wl*cscale}
Cw_cks180     cks180     vss {0.15f*wl*cscale}
Cw_cks270     cks270     vss {0.15f*wl*cscale}
Cw_rst_n      rst_n      vss {0.15f*wl*cscale}
Cw_sel0       sel0       vss {0.15f*wl*cscale}
Cw_sel1       sel1       vss {0.15f*wl*cscale}
Cw_sel2       sel2       vss {0.15f*wl*cscale}
Cw_sel3       sel3       vss {0.15f*wl*cscale}
Cw_sel4       sel4       vss {0.15f*wl*cscale}
Cw_sel5       sel5       vss {0.15f*wl*cscale}
Cw_sel6       sel6       vss {0.15f*wl*cscale}
Cw_sel7       sel7       vss {0.15f*wl*cscale}
Cw_sel8       sel8       vss {0.15f*wl*cscale}
Cw_sel9       sel9       vss {0.15f*wl*cscale}
Cw_sel10      sel10      vss {0.15f*wl*cscale}
Cw_sel11      sel11      vss {0.15f*wl*cscale}
Cw_sel12      sel12      vss {0.15f*wl*cscale}
Cw_sel13      sel13      vss {0.15f*wl*cscale}
Cw_sel14      sel14      vss {0.15f*wl*cscale}
Cw_sel15      sel15      vss {0.15f*wl*cscale}
Cw_sel16      sel16      vss {0.15f*wl*cscale}
Cw_sel17      sel17      vss {0.15f*wl*cscale}
Cw_sel18      sel18      vss {0.15f*wl*cscale}
Cw_sel19      sel19      vss {0.15f*wl*cscale}
Cw_sel20      sel20      vss {0.15f*wl*cscale}
Cw_sel21      sel21      vss {0.15f*wl*cscale}
Cw_sel22      sel22      vss {0.15f*wl*cscale}
Cw_sel23      sel23      vss {0.15f*wl*cscale}
Cw_drv_en     drv_en     vss {0.15f*wl*cscale}
Cw_lb_en      lb_en      vss {0.15f*wl*cscale}
Cw_zcode_pu0  zcode_pu0  vss {0.15f*wl*cscale}
Cw_zcode_pu1  zcode_pu1  vss {0.15f*wl*cscale}
Cw_zcode_pu2  zcode_pu2  vss {0.15f*wl*cscale}
Cw_zcode_pu3  zcode_pu3  vss {0.15f*wl*cscale}
Cw_zcode_pu4  zcode_pu4  vss {0.15f*wl*cscale}
Cw_zcode_pu5  zcode_pu5  vss {0.15f*wl*cscale}
Cw_zcode_pd0  zcode_pd0  vss {0.15f*wl*cscale}
Cw_zcode_pd1  zcode_pd1  vss {0.15f*wl*cscale}
Cw_zcode_pd2  zcode_pd2  vss {0.15f*wl*cscale}
Cw_zcode_pd3  zcode_pd3  vss {0.15f*wl*cscale}
Cw_zcode_pd4  zcode_pd4  vss {0.15f*wl*cscale}
Cw_zcode_pd5  zcode_pd5  vss {0.15f*wl*cscale}
Cw_vref       vref       vss {0.15f*wl*cscale}
Cw_zsel0      zsel0      vss {0.15f*wl*cscale}
Cw_zsel1      zsel1      vss {0.15f*wl*cscale}
Cw_trim0      trim0      vss {0.15f*wl*cscale}
Cw_trim1      trim1      vss {0.15f*wl*cscale}
Cw_trim2      trim2      vss {0.15f*wl*cscale}
Cw_trim3      trim3      vss {0.15f*wl*cscale}
Cw_trim4      trim4      vss {0.15f*wl*cscale}
Cw_trim5      trim5      vss {0.15f*wl*cscale}
Cw_cmp_clk    cmp_clk    vss {0.15f*wl*cscale}
Cw_cmp        cmp        vss {0.15f*wl*cscale}

.ends tx_top
