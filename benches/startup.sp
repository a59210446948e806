startup: clock path and bias from a vdd ramp

* ----------------------------------------------------------------------------
* startup.sp  Power-up of bias, clock buffer, converter and divider
* ----------------------------------------------------------------------------

.include board/clock.spice

* ---- Supply ramp and power-on enable -----------------------------------------
* 1 us ramp, en 0.5 us after it, 2 us at full supply (5250 ck cycles in all)
Vdd     vdd     0  pwl(0 0 1u {vdd})
Ven     en_src  0  pwl(0 0 1.5u 0 1.51u {vdd})
Ren     en_src  en  1k

* ---- Bias --------------------------------------------------------------------
Xbias   en  bias_ok  ick_1  ick_0  ib_11  ib_10  ib_9  ib_8  ib_7  ib_6  ib_5  ib_4
+       ib_3  ib_2  ib_1  ib_0  igm  vdd  0  bias

* data-path legs land in their blocks' diodes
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
Xrg     igm    0  receiver

* ---- Clock path --------------------------------------------------------------
Xsrc    ckinp  ckinn  clk_src  delay=200p
Vick    ick_0  ick_buf  0
Xbuf    ckinp  ckinn  ckp  ckn  cvp  cvn  ick_buf  vdd  0  clkbuf
Xconv   cvp  cvn  ck  ick_1  vdd  0  cml2cmos
Xdiv    ck  ck2  ck4  wck  vdd  0  clkdiv

* ---- Latch clock inputs ------------------------------------------------------
* Clock gates of three eqlatches (88 um a phase each) and six cmllatches
* (20 um a phase each), channels held at a typical tail voltage.
Vtail   tail  0  0.45
XLeqp   tail  ckp  tail  0  sky130_fd_pr__nfet_01v8  w=264  l=0.15  nf=66
+       ad=38.28  as=39.44  pd=283.1  ps=291.7
XLeqn   tail  ckn  tail  0  sky130_fd_pr__nfet_01v8  w=264  l=0.15  nf=66
+       ad=38.28  as=39.44  pd=283.1  ps=291.7
XLcmp   tail  ckp  tail  0  sky130_fd_pr__nfet_01v8  w=120  l=0.15  nf=30
+       ad=17.4   as=18.56  pd=128.7  ps=137.3
XLcmn   tail  ckn  tail  0  sky130_fd_pr__nfet_01v8  w=120  l=0.15  nf=30
+       ad=17.4   as=18.56  pd=128.7  ps=137.3

* ---- Deserialiser clock loads ------------------------------------------------
* each deser8 takes ck on one minimum inverter
.subckt ckload ck vdd vss
XMP  out  ck  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMN  out  ck  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
Cout out  vss  5f
.ends ckload
XldE    ck  vdd  0  ckload
XldO    ck  vdd  0  ckload
XldX    ck  vdd  0  ckload
* logic clock tree input
Ctree   wck  0  100f

.control
set num_threads=1
save v(vdd) v(bias_ok) v(wck) i(vick)

* The divider has no reset, so the step ceiling can move its phase and the
* edge count. 50 ps keeps the phase of 20 ps steps at tt, 100 ps does not.
tran 100p 3.5u 0 50p

* ---- Bias good ---------------------------------------------------------------
meas tran vfinal find v(vdd) at=3.4u
let half = vfinal/2
meas tran tok when v(bias_ok)=$&half rise=last
let t_bias_ok = 1e6*tok
echo "t_bias_ok_us = $&t_bias_ok"

* ---- wck edges in the last 500 ns -------------------------------------------
* 93.75 expected
let above = v(wck) gt half
let n = length(above)
let m = n - 1
let k = n - 2
let up = (above[1,$&m] - above[0,$&k]) gt 0.5
let late = time ge 3u
let upl = up*late[1,$&m]
let wck_edges = mean(upl)*length(upl)
echo "wck_edges = $&wck_edges"

* ---- Clock-path current ------------------------------------------------------
meas tran ick avg i(vick) from=3u to=3.5u
let ick_ua = 1e6*ick
echo "ick_ua = $&ick_ua"
.endc

.end
