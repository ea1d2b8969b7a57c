* ------------------------------------------------------------------------------
* zloop_top_no_comparator.sp   tx_top cut down, the comparator left out
* ------------------------------------------------------------------------------
* A test input: the replica of tx_top without the comparator instance.

.subckt tx_top zcode_pu0 zcode_pu1 zcode_pu2 zcode_pu3 zcode_pu4 zcode_pu5
+ zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5 zsel0 zsel1
+ zq vref vdd_cal vss
Xzrep zcode_pu0 zcode_pu1 zcode_pu2 zcode_pu3 zcode_pu4 zcode_pu5
+ zcode_pd0 zcode_pd1 zcode_pd2 zcode_pd3 zcode_pd4 zcode_pd5 zsel0 zsel1
+ zq vref zinp zinn vdd_cal vss tx_zrep
Cw_vref       vref       vss {0.15f*wl*cscale}
.ends tx_top
