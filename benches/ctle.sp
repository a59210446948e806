ctle bench: CTLE response from the terminated pads into three EQ_Latches
* ----------------------------------------------------------------------------
* ctle.sp  CTLE peaking, gain and output common mode
* ----------------------------------------------------------------------------

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0     {vdd}
Ven   en_src 0    {vdd}
Ren   en_src en   1k

* ---- Bias -------------------------------------------------------------------

* The CTLE and the EQ_Latches take the bias block's own currents, so the
* output common mode follows the constant-gm current at each corner.
Xbias en bias_ok ick_1 ick_0 ib_11 ib_10 ib_9 ib_8 ib_7 ib_6 ib_5 ib_4
+     ib_3 ib_2 ib_1 ib_0 igm vdd 0 bias

* mirror diodes of the blocks this bench leaves out
.subckt receiver pin vss
XM1  pin  pin  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
.ends receiver
Xrk1  ick_1 0 receiver
Xrk0  ick_0 0 receiver
Xr11  ib_11 0 receiver
Xr10  ib_10 0 receiver
Xr9   ib_9  0 receiver
Xr8   ib_8  0 receiver
Xr7   ib_7  0 receiver
Xr6   ib_6  0 receiver
Xr5   ib_5  0 receiver
Xr4   ib_4  0 receiver
Xr3   ib_3  0 receiver

* ---- Source ------------------------------------------------------------------

Vsp   srcp  0     dc 0 ac 0.5
Vsn   srcn  0     dc 0 ac -0.5
Rsp   srcp  brdp  50
Rsn   srcn  brdn  50
Cacp  brdp  padp  100n
Cacn  brdn  padn  100n

* ---- Front end ---------------------------------------------------------------

Xterm padp  padn  vcm   vdd   0     rx_term
Vigm  igm   igmc  0
Xctle padp  padn  outp  outn  igmc  vdd   0     ctle

* ---- EQ_Latch loads ---------------------------------------------------------

* clock held in tracking, every code at 0, tap inputs parked at CML levels
Vckp  ckp   0     {vdd-0.4}
Vckn  ckn   0     {vdd}
Vtp   tp    0     {vdd}
Vtn   tn    0     {vdd-0.4}

XE    outp  outn  qep   qen   ckp   ckn   tp    tn    tp    tn    tp    tn
+ 0 0 0 0 0  0 0 0 0 0  0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0  ib_0  vdd   0     eqlatch
CwEp qep 0 10f
CwEn qen 0 10f
CwEb ib_0 0 5f
XO    outp  outn  qop   qon   ckp   ckn   tp    tn    tp    tn    tp    tn
+ 0 0 0 0 0  0 0 0 0 0  0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0  ib_1  vdd   0     eqlatch
CwOp qop 0 10f
CwOn qon 0 10f
CwOb ib_1 0 5f
XX    outp  outn  qxp   qxn   ckp   ckn   tp    tn    tp    tn    tp    tn
+ 0 0 0 0 0  0 0 0 0 0  0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0  ib_2  vdd   0     eqlatch
CwXp qxp 0 10f
CwXn qxn 0 10f
CwXb ib_2 0 5f

.control
set num_threads=1

op
let common = (v(outp) + v(outn)) / 2
let igm_ua = 1e6*i(Vigm)
echo "vocm = $&common"
echo "igm_ua = $&igm_ua"

ac dec 100 1meg 10g

* ---- Gain and peak -----------------------------------------------------------

* gain from the pads, read at 1 MHz for DC, well above the coupling corner
let gain = db((v(outp) - v(outn)) / (v(padp) - v(padn)))

meas ac dc_gain_db  find gain at=1e6
meas ac gain_hf_db  find gain at=1.5e9
let peaking = gain_hf_db - dc_gain_db
echo "peaking_db = $&peaking"

let points = length(frequency)
let k      = 0
let peak   = 0
while k < points
  if gain[k] > gain[peak]
    let peak = k
  end
  let k = k + 1
end
let f_peak = real(frequency[peak]) / 1e9
echo "f_peak_ghz = $&f_peak"
.endc

.end
