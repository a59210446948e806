ctle bench: CTLE response from the terminated pads into three EQ_Latches
* ----------------------------------------------------------------------------
* ctle.sp  CTLE peaking, gain and output common mode
* ----------------------------------------------------------------------------

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0     {vdd}
Iigm  vdd   igm   dc 50u

* ---- Source ------------------------------------------------------------------

Vsp   srcp  0     dc 0 ac 0.5
Vsn   srcn  0     dc 0 ac -0.5
Rsp   srcp  brdp  50
Rsn   srcn  brdn  50
Cacp  brdp  padp  100n
Cacn  brdn  padn  100n

* ---- Front end ---------------------------------------------------------------

Xterm padp  padn  vcm   vdd   0     rx_term
Xctle padp  padn  outp  outn  igm   vdd   0     ctle

* ---- EQ_Latch loads ---------------------------------------------------------

* clock held in tracking, every code at 0, tap inputs parked at CML levels
Vckp  ckp   0     {vdd-0.4}
Vckn  ckn   0     {vdd}
Vtp   tp    0     {vdd}
Vtn   tn    0     {vdd-0.4}
Iib1  vdd   ib1   dc 50u
Iib2  vdd   ib2   dc 50u
Iib3  vdd   ib3   dc 50u

XE    outp  outn  qep   qen   ckp   ckn   tp    tn    tp    tn    tp    tn
+ 0 0 0 0 0  0 0 0 0 0  0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0  ib1   vdd   0     eqlatch
CwEp qep 0 10f
CwEn qen 0 10f
CwEb ib1 0 5f
XO    outp  outn  qop   qon   ckp   ckn   tp    tn    tp    tn    tp    tn
+ 0 0 0 0 0  0 0 0 0 0  0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0  ib2   vdd   0     eqlatch
CwOp qop 0 10f
CwOn qon 0 10f
CwOb ib2 0 5f
XX    outp  outn  qxp   qxn   ckp   ckn   tp    tn    tp    tn    tp    tn
+ 0 0 0 0 0  0 0 0 0 0  0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0  ib3   vdd   0     eqlatch
CwXp qxp 0 10f
CwXn qxn 0 10f
CwXb ib3 0 5f

.control
set num_threads=1

op
let common = (v(outp) + v(outn)) / 2
echo "vocm = $&common"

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
