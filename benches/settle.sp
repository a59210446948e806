settle bench: odd-branch regeneration into L1 and tap-1 settling at the even latch
* ----------------------------------------------------------------------------
* settle.sp  Tap-1 loop timing
* ----------------------------------------------------------------------------

.param per  = 666.67p
.param half = {per/2}
.param vlo  = {vdd-0.4}
.param vcmi = {vdd-0.18}

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}

* ---- Bias as the bias block scales it ----------------------------------------

* 16.8 mV across one load resistor, so each current holds I*R over process
Vprobe  rp    0     1
Xprobe  rp    rps   0     sky130_fd_pr__res_high_po w=5.73 l=4.6
Vsense  rps   0     0
Bibo    vdd   ibo   I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bibe    vdd   ibe   I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bil1o   vdd   il1o  I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bil1e   vdd   il1e  I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Biro    vdd   iro   I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bicv    vdd   icv   I = 0.0168*(v(vdd)/1.8)*i(Vsense)

* ---- Clock, 1.5 GHz CML ------------------------------------------------------

* E samples on the rising edge of ckp, O on the falling edge
Vckp  ckp_s 0  PULSE({vlo} {vdd} {half} 60p 60p {half-60p} {per})
Vckn  ckn_s 0  PULSE({vdd} {vlo} {half} 60p 60p {half-60p} {per})
Rckp  ckp_s ckp 50
Rckn  ckn_s ckn 50

* ---- O data, 5 mV ------------------------------------------------------------

* O decides + + - - + + - -, so D1O flips after every second odd edge
Vpat  pat   0  PWL(0 1 1683p 1 1723p -1 3017p -1 3057p 1 4350p 1 4390p -1
+                  5683p -1 5723p 1)
Bop   op_s  0  V = {vcmi}+0.0025*v(pat)
Bon   on_s  0  V = {vcmi}-0.0025*v(pat)
Rop   op_s  oinp 336
Ron   on_s  oinn 336

* ---- E data at the CTLE common mode ------------------------------------------

Vei   ei_s  0  {vcmi}
Reip  ei_s  einp 336
Rein  ei_s  einn 336

* ---- Static levels -----------------------------------------------------------

Vhi   hi    0  {vdd}
Vlo   lo    0  {vlo}

* ---- O branch ----------------------------------------------------------------

Xo    oinp oinn osp osn ckn ckp lo hi lo hi lo hi
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 0 0 ibo vdd 0 eqlatch
Xl1o  osp osn d1op d1on ckp ckn il1o vdd 0 cmllatch

* ---- E branch, tap 1 at full code --------------------------------------------

Xe    einp einn esp esn ckp ckn d1op d1on lo hi lo hi
+     hi hi hi hi hi 0 0 0 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 0 0 ibe vdd 0 eqlatch
Xl1e  esp esn e1p e1n ckn ckp il1e vdd 0 cmllatch

* ---- Rest of the D1O fan-out -------------------------------------------------

Xro   d1op d1on rop ron ckn ckp iro vdd 0 cmllatch
Xcv   d1op d1on cvout icv vdd 0 cml2cmos
* tap-1 pair of X and tap-2 pair of O
XXP   vdd   d1op  xs    0  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XXN   vdd   d1on  xs    0  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XOP   vdd   d1op  os2   0  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XON   vdd   d1on  os2   0  sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ixs   xs    0     300u
Ios2  os2   0     150u

* ---- Summing-node impedance probe --------------------------------------------

Iac   esn   esp   DC 0 AC 1

* ---- Differential probes -----------------------------------------------------

Bck   ckd   0     V = v(ckp)-v(ckn)
Bd1o  d1od  0     V = v(d1op)-v(d1on)
Besum esum  0     V = v(esp)-v(esn)

.control
set num_threads=1
let tau_ps = 0

* ---- Summing-node time constant ----------------------------------------------

ac dec 50 1e8 1e11
let z = mag(v(esp,esn))
meas ac z0 find z at=1e8
let z3 = z0/sqrt(2)
meas ac f3 when z=z3 fall=1
let const.tau_ps = 1e12/(2*pi*f3)

* ---- Odd edge to D1O, and E sampled one UI later -----------------------------

tran 1p 5800p
meas tran to4 when v(ckd)=0 fall=5
meas tran to6 when v(ckd)=0 fall=7
meas tran tx4 when v(d1od)=0 cross=1 td=$&to4
meas tran tx6 when v(d1od)=0 cross=1 td=$&to6
meas tran te6 when v(ckd)=0 rise=6
meas tran te7 when v(ckd)=0 rise=7
meas tran te8 when v(ckd)=0 rise=8
meas tran te9 when v(ckd)=0 rise=9
meas tran v6 find v(esum) at=$&te6
meas tran v7 find v(esum) at=$&te7
meas tran v8 find v(esum) at=$&te8
meas tran v9 find v(esum) at=$&te9

let t_d1o_ps   = 1e12*(tx4-to4)
if tx6-to6 gt tx4-to4
  let t_d1o_ps = 1e12*(tx6-to6)
end
let w1_mv      = 1000*(v8-v6)/2
let wfull_mv   = 1000*(v9-v7)/2
let w1_late_mv = wfull_mv-w1_mv
echo "t_d1o_ps = $&t_d1o_ps"
echo "w1_mv = $&w1_mv"
echo "w1_late_mv = $&w1_late_mv"
echo "tau_sum_ps = $&const.tau_ps"
.endc

.end
