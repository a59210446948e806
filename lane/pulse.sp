etalon-slicer pulse response at the even summing node, clock held
* ----------------------------------------------------------------------------
* pulse.sp  Even summing node tracking one transmitted pattern
* ----------------------------------------------------------------------------

* written into the run folder by lane/pulse.py
.include lane_models.spice
.include lane_tx.spice
.include lane_codes.spice
.include lane_timing.spice

.include ../slice/rx_slice.spice
.include environment.spice
.option reltol=1e-3 klu

* ---- Clock held ----------------------------------------------------------------

* ckp stays low, so the even EQ_Latch tracks for the whole run
Vckp    ckp_src  0  1.2
Vckn    ckn_src  0  1.8
Rckp    ckp_src  ckinp  50
Rckn    ckn_src  ckinn  50

* ---- Slice -------------------------------------------------------------------

Xslice  padp  padn  ckinp  ckinn  en  bias_ok
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3_4 tap3_3 tap3_2 tap3_1 tap3_0
+ trim_e_5 trim_e_4 trim_e_3 trim_e_2 trim_e_1 trim_e_0
+ trim_o_5 trim_o_4 trim_o_3 trim_o_2 trim_o_1 trim_o_0
+ trim_x_5 trim_x_4 trim_x_3 trim_x_2 trim_x_1 trim_x_0
+ lvl_4 lvl_3 lvl_2 lvl_1 lvl_0
+ wck  d_15 d_14 d_13 d_12 d_11 d_10 d_9 d_8 d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0
+ e_7 e_6 e_5 e_4 e_3 e_2 e_1 e_0  vdd  vss  rx_slice

* ---- Transient ---------------------------------------------------------------

.tran 10p {tstop}
.save v(xslice.se_p) v(xslice.se_n)

.control
set num_threads=1
set filetype=binary
run
write pulse.raw
.endc
.end
