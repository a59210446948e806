bias: replica current times load resistance over corner and temperature

* ----------------------------------------------------------------------------
* bias.sp  Bias currents and I*R_L of a 400 mV load
* ----------------------------------------------------------------------------

* ---- Supply and enable -------------------------------------------------------
Vdd     vdd  0  {vdd}
Vload   vload  0  {vdd}
Ven     en_src  0  {vdd}
Ren     en_src  en  1k

Xbias   en  bias_ok  ick_1  ick_0  ib_11  ib_10  ib_9  ib_8  ib_7  ib_6  ib_5  ib_4
+       ib_3  ib_2  ib_1  ib_0  igm  vdd  0  bias

* ---- Receiving diodes --------------------------------------------------------
.subckt receiver pin vss
XM1  pin  pin  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
.ends receiver

Vick1   ick_1  ick_1_in  0
Xrk1    ick_1_in  0  receiver
Xrk0    ick_0  0  receiver
Vigm    igm  igm_in  0
Xrg     igm_in  0  receiver
Vib1    ib_1  ib_1_in  0
Xr1     ib_1_in  0  receiver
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

* ---- 400 mV design load on ib_0 ----------------------------------------------
* A 1 mA CML tail, mirrored 20:1 from the pin, into 400 ohm of res_high_po
* (83 ohm of it poly head).
XMd     ib_0  ib_0  0  0  sky130_fd_pr__nfet_01v8  w=8    l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMt     tail  ib_0  0  0  sky130_fd_pr__nfet_01v8  w=160  l=1  nf=20
+       ad=23.2  as=25.52  pd=172.8  ps=190.08
XRl     vload  tail  0  sky130_fd_pr__res_high_po  w=4  l=3.65

.control
set num_threads=1

* ---- Bench corner ------------------------------------------------------------
op
let ir = 1000*(v(vload) - v(tail))
let igm_ua = 1e6*i(vigm)
let ick_ua = 1e6*i(vick1)
let flag = v(bias_ok) gt v(vdd)/2
let i_bias = -1e6*i(vdd)
let pin = v(ib_1_in)
echo "ir_mv = $&ir"
echo "igm_ua = $&igm_ua"
echo "ick_ua = $&ick_ua"
echo "bias_ok = $&flag"
echo "i_bias_ua = $&i_bias"
echo "pin_v = $&pin"

* ---- Temperature sweep -------------------------------------------------------
dc temp -40 105 72.5
let irt = 1000*(v(vload) - v(tail))
let ir_m40 = irt[0]
let ir_105 = irt[2]
echo "ir_m40_mv = $&ir_m40"
echo "ir_105_mv = $&ir_105"

dc temp 27 27 1
let ir_27 = 1000*(v(vload) - v(tail))
echo "ir_27_mv = $&ir_27"

* ---- Disabled ----------------------------------------------------------------
* The clock-path legs must keep running with en low.
alter ven dc=0
op
let ick_off = 1e6*i(vick1)
let ib_off = 1e6*i(vib1)
let igm_off = 1e6*i(vigm)
let flag_off = v(bias_ok) gt v(vdd)/2
echo "ick_off_ua = $&ick_off"
echo "ib_off_ua = $&ib_off"
echo "igm_off_ua = $&igm_off"
echo "bias_ok_off = $&flag_off"
.endc

.end
