etalon-slicer lane, PRBS7 through the bench channel into the slice
* ----------------------------------------------------------------------------
* lane.sp  Transistor lane with bounce, clocked at the trained phase
* ----------------------------------------------------------------------------

* written into the run folder by lane/run.py
.include lane_models.spice
.include lane_tx.spice
.include lane_codes.spice
.include lane_timing.spice

.include ../slice/rx_slice.spice
.include environment.spice
.option reltol=1e-3 klu
* A step that ends a few femtoseconds short of a transmitter corner leaves a
* step of that length to the corner, and Newton fails on it down to the
* smallest step (the lane at tt stopped so at 71.7 and 96.4 ns, blamed on a
* pad diode). Breakpoints closer than 1 ps to the time reached, or to one
* another, are merged; the sources keep their corners.
.option minbreak=1p

* ---- Clock and aggressor -----------------------------------------------------

Xck     ckinp  ckinn  clk_src  delay={clock_delay}
Xagg    wck  vdd_chip  vss  aggressor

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

* The 20 ps ceiling leaves the step to the truncation error between edges. It
* cost 26% less CPU than 10 ps and moved the tt eye by 0.3%; at 80 ps the
* transient stopped on a time step at a pad diode.
.tran 10p {tstop} 0 20p
.save v(d_0) v(d_1) v(d_2) v(d_3) v(d_4) v(d_5) v(d_6) v(d_7)
+ v(d_8) v(d_9) v(d_10) v(d_11) v(d_12) v(d_13) v(d_14) v(d_15)
+ v(e_0) v(e_1) v(e_2) v(e_3) v(e_4) v(e_5) v(e_6) v(e_7)
+ v(wck) v(vdd) v(vss) i(vmeas) v(xslice.ckp) v(xslice.ckn)
+ v(xslice.se_p) v(xslice.se_n) v(xslice.so_p) v(xslice.so_n) v(xslice.sx_p) v(xslice.sx_n)

.control
set num_threads=1
set filetype=binary
run
write lane.raw
.endc
.end
