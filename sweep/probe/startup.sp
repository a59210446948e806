startup probe: ck and wck edges by window after the vdd ramp

* ----------------------------------------------------------------------------
* startup.sp  Clock-path edges and swing by window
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
Vick    ick_1  ick_buf  0
Xbuf    ckinp  ckinn  ckp  ckn  cvp  cvn  ick_buf  vdd  0  clkbuf
Xconv   cvp  cvn  ck  ick_0  vdd  0  cml2cmos
Xdiv    ck  ck2  ck4  wck  vdd  0  clkdiv

* ---- Latch clock inputs ------------------------------------------------------
* Clock gates of three eqlatches (26 um lvt a phase each) and six cmllatches
* (16 um a phase each), channels held at a typical tail voltage.
Vtail   tail  0  0.35
XLeqp   tail  ckp  tail  0  sky130_fd_pr__nfet_01v8_lvt  w=78  l=0.15  nf=24
+       ad=11.31  as=11.31  pd=90.96  ps=90.96
XLeqn   tail  ckn  tail  0  sky130_fd_pr__nfet_01v8_lvt  w=78  l=0.15  nf=24
+       ad=11.31  as=11.31  pd=90.96  ps=90.96
XLcmp   tail  ckp  tail  0  sky130_fd_pr__nfet_01v8      w=96  l=0.15  nf=24
+       ad=13.92  as=13.92  pd=110.4  ps=110.4
XLcmn   tail  ckn  tail  0  sky130_fd_pr__nfet_01v8      w=96  l=0.15  nf=24
+       ad=13.92  as=13.92  pd=110.4  ps=110.4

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
save v(vdd) v(bias_ok) v(wck) v(ck) v(ckp) v(ckn) i(vick)
save v(xbias.gate) v(xbias.tail) v(xbias.nbias) v(xbias.vref) v(xbias.fb) v(xbias.amp) v(xbias.soft) v(xbias.gate_ib)
tran 100p 3.5u 0 20p

meas tran vfinal find v(vdd) at=3.4u
let half = vfinal/2
meas tran tok when v(bias_ok)=$&half rise=last
meas tran tw1 when v(wck)=$&half rise=1
let t_bias_ok_us = 1e6*tok
let t_first_wck_us = 1e6*tw1
echo "t_bias_ok_us = $&t_bias_ok_us"
echo "t_first_wck_us = $&t_first_wck_us"

* ---- Rising edges by window --------------------------------------------------

let wa = v(wck) gt half
let ca = v(ck) gt half
let n = length(wa)
let m = n - 1
let k = n - 2
let wup = (wa[1,$&m] - wa[0,$&k]) gt 0.5
let cup = (ca[1,$&m] - ca[0,$&k]) gt 0.5
let tt = time[1,$&m]
foreach start 1.0 1.5 2.0 2.5 3.0
  let inside = (tt ge $start*1e-6) * (tt lt ($start+0.5)*1e-6)
  let wn = mean(wup*inside)*length(inside)
  let cn = mean(cup*inside)*length(inside)
  echo "window $start us: wck $&wn ck $&cn"
end
let late = (tt ge 3e-6)
let wck_edges = mean(wup*late)*length(late)
let ck_edges = mean(cup*late)*length(late)
echo "wck_edges = $&wck_edges"
echo "ck_edges = $&ck_edges"

* ---- Replica loop nodes -------------------------------------------------------

foreach at 1.2 2.0 2.8 3.2
  let ta = $at*1e-6
  meas tran ng find v(xbias.gate) at=$&ta
  meas tran nt find v(xbias.tail) at=$&ta
  meas tran nn find v(xbias.nbias) at=$&ta
  meas tran nr find v(xbias.vref) at=$&ta
  meas tran nf find v(xbias.fb) at=$&ta
  meas tran na find v(xbias.amp) at=$&ta
  meas tran ns find v(xbias.soft) at=$&ta
  echo "loop at $at us: gate $&ng tail $&nt nbias $&nn vref $&nr fb $&nf amp $&na soft $&ns"
end

* ---- Clock swing and current -------------------------------------------------

let ckd = v(ckp)-v(ckn)
meas tran ckmax max ckd from=3u to=3.5u
meas tran ckmin min ckd from=3u to=3.5u
meas tran ick avg i(vick) from=3u to=3.5u
meas tran ick15 avg i(vick) from=1.0u to=1.5u
meas tran ick25 avg i(vick) from=2.5u to=3.0u
meas tran tick when i(vick)=20u rise=1
let t_ick_us = 1e6*tick
echo "t_ick_us = $&t_ick_us"
let ckd_mvpp = 1000*(ckmax-ckmin)
let ick_ua = 1e6*ick
let ick_early_ua = 1e6*ick15
let ick_mid_ua = 1e6*ick25
echo "ckd_mvpp = $&ckd_mvpp"
echo "ick_ua = $&ick_ua"
echo "ick_early_ua = $&ick_early_ua"
echo "ick_mid_ua = $&ick_mid_ua"
.endc

.end
