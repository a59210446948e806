powerup bench: front-end common mode after power-up with discharged coupling
* ----------------------------------------------------------------------------
* powerup.sp  Input common mode from power-up to offset calibration
* ----------------------------------------------------------------------------

* Run outside CI (make powerup). The coupling capacitors start discharged and
* the transmitter holds an idle line at its own 0.9 V common mode, so the
* termination's vcm divider has to move both capacitors to vcm - 0.9 V.



* ---- Supply ramp and power-on enable -----------------------------------------

* 1 us ramp, en 0.5 us after it; bias_ok follows the bias block
Vdd     vdd     0  pwl(0 0 1u {vdd})
Ven     en_src  0  pwl(0 0 1.5u 0 1.51u {vdd})
Ren     en_src  en  1k

* ---- Idle transmitter and board coupling --------------------------------------

* 50 ohm a side at the transmitter's 0.9 V common mode, 0.1 V/us ramp on power-up
Vtx     txcm    0  pwl(0 0 9u 0.9)
Rtxp    txcm    brdp  50
Rtxn    txcm    brdn  50
Ccp     brdp    padp  100n
Ccn     brdn    padn  100n

* ---- Slice front end ----------------------------------------------------------

Xbias   en  bias_ok  ick_1  ick_0  ib_11  ib_10  ib_9  ib_8  ib_7  ib_6  ib_5  ib_4
+       ib_3  ib_2  ib_1  ib_0  igm  vdd  0  bias
Xterm   padp  padn  vcm  vdd  0  rx_term
Xctle   padp  padn  cp  cn  igm  vdd  0  ctle

* data-path bias legs land in their blocks' diodes
.subckt receiver pin vss
XM1  pin  pin  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
.ends receiver
Xr11    ib_11  0  receiver
Xr10    ib_10  0  receiver
Xr9     ib_9   0  receiver
Xr8     ib_8   0  receiver
Xr7     ib_7   0  receiver
Xr6     ib_6   0  receiver
Xr5     ib_5   0  receiver
Xr4     ib_4   0  receiver
Xr3     ib_3   0  receiver
Xr2     ib_2   0  receiver
Xr1     ib_1   0  receiver
Xr0     ib_0   0  receiver
Xrk1    ick_1  0  receiver
Xrk0    ick_0  0  receiver

* three eqlatch data inputs and their wire
Cldp    cp  0  90f
Cldn    cn  0  90f

.control
set num_threads=1

tran 20n 4m 0 2u uic

* ---- Common mode and its final value -------------------------------------------

let padcm = (v(padp) + v(padn)) / 2
let outcm = (v(cp) + v(cn)) / 2
let outdiff = v(cp) - v(cn)
meas tran padcm_final_v  avg padcm  from=3.8m to=4m
meas tran outcm_final_v  avg outcm  from=3.8m to=4m
meas tran vcm_final_v    avg v(vcm) from=3.8m to=4m
meas tran outdiff_final_v  avg outdiff  from=3.8m to=4m

* ---- Calibration start ----------------------------------------------------------

* bias_ok, then the sequencer's settle count of 20480 wck cycles at 5.333 ns
meas tran bias_ok_s  when v(bias_ok)={vdd/2} rise=1
let calibrate = bias_ok_s + 20480 * 5.333e-9
meas tran padcm_at_cal_v  find padcm at=$&calibrate
meas tran outcm_at_cal_v  find outcm at=$&calibrate
meas tran outdiff_at_cal_v  find outdiff at=$&calibrate
let pad_error_mv  = 1e3 * (padcm_at_cal_v - padcm_final_v)
let out_error_mv  = 1e3 * (outcm_at_cal_v - outcm_final_v)
let diff_error_mv = 1e3 * (outdiff_at_cal_v - outdiff_final_v)
let outdiff_final_mv = 1e3 * outdiff_final_v
print calibrate pad_error_mv out_error_mv diff_error_mv outdiff_final_mv

* ---- Settling times --------------------------------------------------------------

let pad_dev = abs(padcm - padcm_final_v)
let out_dev = abs(outcm - outcm_final_v)
meas tran pad_within_10mv_s  when pad_dev=10e-3  cross=last
meas tran pad_within_1mv_s   when pad_dev=1e-3   cross=last
meas tran out_within_1mv_s   when out_dev=1e-3   cross=last
.endc

.end
