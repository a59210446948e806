tap1 bench: tap-1 and level weights for every code, and the other DAC steps
* ----------------------------------------------------------------------------
* tap1.sp  DAC weights at the summing node
* ----------------------------------------------------------------------------

.include board/clock.spice
.include benches/read_instant.spice
.include benches/front.spice

.param code = 0
.param lvl  = 0
.param tap2 = 0
.param tap3 = 0
.param trim = 0
.param per  = 666.67p
.param vlo  = {vdd-0.4}

* The buffer's delay moves by about 140 ps over the corners, so the control
* script finds it first and then places the source so that ckp rises through
* ckn at 575 ps and every period after. The tap driver's input edges then
* cross about 60 ps into its hold phase.
.param ck_delay = 100p

.param b4 = {floor(code/16)-2*floor(code/32)}
.param b3 = {floor(code/8)-2*floor(code/16)}
.param b2 = {floor(code/4)-2*floor(code/8)}
.param b1 = {floor(code/2)-2*floor(code/4)}
.param b0 = {code-2*floor(code/2)}
.param l4 = {floor(lvl/16)-2*floor(lvl/32)}
.param l3 = {floor(lvl/8)-2*floor(lvl/16)}
.param l2 = {floor(lvl/4)-2*floor(lvl/8)}
.param l1 = {floor(lvl/2)-2*floor(lvl/4)}
.param l0 = {lvl-2*floor(lvl/2)}

* other codes are 0 or full scale, so one bit each is enough
.param on2  = {vdd*min(tap2,1)}
.param on3  = {vdd*min(tap3,1)}
.param ontr = {vdd*min(trim,1)}

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}

* ---- Bias as the bias block scales it ----------------------------------------

* 16.8 mV across one EQ_Latch load, so each step holds over process
Vprobe  rp    0     1
Xprobe  rp    rps   0     sky130_fd_pr__res_high_po w=5.73 l=4.6
Vsense  rps   0     0
Bib     vdd   ib    I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bibo    vdd   ibo   I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bibx    vdd   ibx   I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bil1    vdd   il1   I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bil1o   vdd   il1o  I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bil1x   vdd   il1x  I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bidrv   vdd   idrv  I = 0.0168*(v(vdd)/1.8)*i(Vsense)

* ---- Sources -----------------------------------------------------------------

* idle line at the termination's own common mode
Xsrc  ckinp ckinn clk_src delay={ck_delay}
Vsp   srcp  0   {2*vdd/3}
Vsn   srcn  0   {2*vdd/3}
Rsp   srcp  padp  50
Rsn   srcn  padn  50

* ---- Termination, CTLE, clock buffer and retiming latches --------------------

Xfront padp padn ckinp ckinn dp dn ckp ckn d1ep d1en d1op d1on d1xp d1xn vdd 0
+      front_drive

* ---- Tap driver --------------------------------------------------------------

* A cmllatch open while ckp is high flips the tap inputs just after each
* sampling edge, so every tracking window sees a settled tap.
Vtp   tp_s  0  PULSE({vlo} {vdd} 950p 40p 40p {per-40p} {2*per})
Vtn   tn_s  0  PULSE({vdd} {vlo} 950p 40p 40p {per-40p} {2*per})
Rtp   tp_s  tdp   400
Rtn   tn_s  tdn   400
Xdrv  tdp tdn t1p t1n ckn ckp idrv vdd 0 cmllatch

* ---- Codes -------------------------------------------------------------------

Vc14  c14   0  {vdd*b4}
Vc13  c13   0  {vdd*b3}
Vc12  c12   0  {vdd*b2}
Vc11  c11   0  {vdd*b1}
Vc10  c10   0  {vdd*b0}
Vcl4  cl4   0  {vdd*l4}
Vcl3  cl3   0  {vdd*l3}
Vcl2  cl2   0  {vdd*l2}
Vcl1  cl1   0  {vdd*l1}
Vcl0  cl0   0  {vdd*l0}
Vc2   c2    0  {on2}
Vc3   c3    0  {on3}
Vctr  ctr   0  {ontr}

* ---- Parked tap levels -------------------------------------------------------

Vhi   hi    0  {vdd}
Vlo   lo    0  {vlo}

* ---- Pair under test and its L1 latches --------------------------------------

* Taps 2 and 3 share the tap-1 driver, as the D1 outputs fan out in the slice.
* O takes D1E and D1O as its taps 1 and 2 and shares the codes, so it sees the
* driver too and its decisions follow it.
Xpair dp dn ckp ckn outp outn osp osn t1p t1n t1p t1n lo hi t1p t1n
+     c14 c13 c12 c11 c10  0 c2 c2 c2 c2  0 c3 c3 c3 c3
+     0 ctr ctr ctr ctr ctr  0 0 0 0 0 0
+     ib ibo vdd 0 eqlatch_pair
Xl1   outp outn d1ep d1en ckn ckp il1 vdd 0 cmllatch
Xl1o  osp osn d1op d1on ckp ckn il1o vdd 0 cmllatch

* ---- Error latch with the level codes ----------------------------------------

Xx    dp dn xsp xsn ckp ckn lo hi lo hi lo hi
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     0 0 0 0 0 0 cl4 cl3 cl2 cl1 cl0 ibx vdd 0 eqlatch
Cwxp xsp 0 10f
Cwxn xsn 0 10f
Cwxb ibx 0 5f
Xl1x  xsp xsn d1xp d1xn ckn ckp il1x vdd 0 cmllatch

* ---- Differential probes -----------------------------------------------------

Bck   ckd   0     V = v(ckp)-v(ckn)
Bsum  sumd  0     V = v(outp)-v(outn)
Bxsum xsumd 0     V = v(xsp)-v(xsn)
Bt1   t1d   0     V = v(t1p)-v(t1n)
Vtrd  trd   0     {t_read}

* measured nodes only
.save v(trd) v(ckd) v(sumd) v(xsumd) v(t1d)

.control
set num_threads=1
let weight  = vector(32)
let common  = vector(32)
let xcommon = vector(32)
let level   = vector(32)
let high    = 0

* ---- Clock placement ---------------------------------------------------------

* The buffer's first edge is slower than the ones after it, so the source is
* placed from the second rising crossing, found here with the source at 100 ps.
tran 5p 1400p 0 10p
meas tran tcal when v(ckd)=0 rise=2
let delay = 1241.67p-(tcal-100p)
alterparam ck_delay = $&delay
destroy
setplot const

* ---- Tap 1, every code -------------------------------------------------------

* A 10 ps step ceiling moves the tap-1 weights by under 0.45 mV and the
* levels by under 0.4 mV from 5 ps steps at ss. 20 ps moves max_mv by 0.7 mV.

* the tap input is high in the tracking window before the third crossing
let code = 0
while code < 32
  alterparam code = $&code
  reset
  tran 5p 2750p 0 10p
  meas tran lead find v(trd) at=0
  meas tran tx3 when v(ckd)=0 rise=3
  meas tran tx4 when v(ckd)=0 rise=4
  let tr3 = tx3-lead
  let tr4 = tx4-lead
  meas tran vtop find v(sumd) at=$&tr3
  meas tran vbot find v(sumd) at=$&tr4
  meas tran xtop find v(xsumd) at=$&tr3
  meas tran xbot find v(xsumd) at=$&tr4
  let const.weight[code]  = (vbot-vtop)/2
  let const.common[code]  = (vbot+vtop)/2
  let const.xcommon[code] = (xbot+xtop)/2

  * The clock must sit where the source was placed, and the tap input must be
  * high through the window before tx3 and low before tx4, turning only after
  * each sampling edge. The later runs share this clock and driver.
  meas tran tx2 when v(ckd)=0 rise=2
  meas tran t1_top find v(t1d) at=$&tr3
  meas tran t1_bot find v(t1d) at=$&tr4
  meas tran t1_flip when v(t1d)=0 cross=1 td=$&tr3
  if abs(tx2-1241.67p) > 2p or t1_top <= 0 or t1_bot >= 0 or t1_flip < tx3
    echo "tap1: clock or tap input misplaced at code $&code"
    quit 1
  end
  destroy
  setplot const
  let code = code + 1
end
alterparam code = 0

* ---- Level on X, every code --------------------------------------------------

* code 0 of the tap-1 sweep is the base of both the level and the trim
let base  = common[0]
let xbase = xcommon[0]
let level[0] = 0
let code = 1
while code < 32
  alterparam lvl = $&code
  reset
  tran 5p 2750p 0 10p
  meas tran lead find v(trd) at=0
  meas tran tx3 when v(ckd)=0 rise=3
  meas tran tx4 when v(ckd)=0 rise=4
  let tr3 = tx3-lead
  let tr4 = tx4-lead
  meas tran xtop find v(xsumd) at=$&tr3
  meas tran xbot find v(xsumd) at=$&tr4
  let const.high = (xbot+xtop)/2
  destroy
  setplot const
  let level[code] = xbase-high
  let code = code + 1
end
alterparam lvl = 0

* ---- Taps 2 and 3 and trim at full code --------------------------------------

alterparam tap2 = 1
reset
tran 5p 2750p 0 10p
meas tran lead find v(trd) at=0
meas tran tx3 when v(ckd)=0 rise=3
meas tran tx4 when v(ckd)=0 rise=4
let tr3 = tx3-lead
let tr4 = tx4-lead
meas tran vtop find v(sumd) at=$&tr3
meas tran vbot find v(sumd) at=$&tr4
let const.high = (vbot-vtop)/2-const.weight[0]
destroy
setplot const
let w2 = high
alterparam tap2 = 0

alterparam tap3 = 1
reset
tran 5p 2750p 0 10p
meas tran lead find v(trd) at=0
meas tran tx3 when v(ckd)=0 rise=3
meas tran tx4 when v(ckd)=0 rise=4
let tr3 = tx3-lead
let tr4 = tx4-lead
meas tran vtop find v(sumd) at=$&tr3
meas tran vbot find v(sumd) at=$&tr4
let const.high = (vbot-vtop)/2-const.weight[0]
destroy
setplot const
let w3 = high
alterparam tap3 = 0

alterparam trim = 1
reset
tran 5p 2750p 0 10p
meas tran lead find v(trd) at=0
meas tran tx3 when v(ckd)=0 rise=3
meas tran tx4 when v(ckd)=0 rise=4
let tr3 = tx3-lead
let tr4 = tx4-lead
meas tran vtop find v(sumd) at=$&tr3
meas tran vbot find v(sumd) at=$&tr4
let const.high = (vbot+vtop)/2
destroy
setplot const
let wtr = high-base
alterparam trim = 0

* ---- Figures -----------------------------------------------------------------

let steps = 0
let lvl_steps = 0
let code = 1
while code < 32
  if weight[code] <= weight[code-1]
    let steps = steps + 1
  end
  if level[code] <= level[code-1]
    let lvl_steps = lvl_steps + 1
  end
  let code = code + 1
end
let max_mv      = 1000*weight[31]
let zero_mv     = 1000*abs(weight[0])
let lsb_mv      = 1000*(weight[31]-weight[0])/31
let codes       = length(weight)
let tap2_lsb_mv = 1000*w2/15
let tap3_lsb_mv = 1000*w3/15
let trim_lsb_mv = 1000*wtr/31
let lvl_max_mv  = 1000*level[31]
let lvl_lsb_mv  = 1000*level[31]/31

echo "max_mv = $&max_mv"
echo "zero_mv = $&zero_mv"
echo "codes = $&codes"
echo "nonmonotonic = $&steps"
echo "lsb_mv = $&lsb_mv"
echo "tap2_lsb_mv = $&tap2_lsb_mv"
echo "tap3_lsb_mv = $&tap3_lsb_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "lvl_max_mv = $&lvl_max_mv"
echo "lvl_lsb_mv = $&lvl_lsb_mv"
echo "lvl_nonmonotonic = $&lvl_steps"

* ---- Per-code tables ---------------------------------------------------------

let code = 0
while code < 32
  let value = 1000*weight[code]
  echo "tap1_mv_$&code = $&value"
  let code = code + 1
end
let code = 0
while code < 32
  let value = 1000*level[code]
  echo "lvl_mv_$&code = $&value"
  let code = code + 1
end
.endc

.end
