tap1 bench: tap-1 weight for every code, and the other DAC steps
* ----------------------------------------------------------------------------
* tap1.sp  DAC weights at the summing node
* ----------------------------------------------------------------------------

.param code = 0
.param tap2 = 0
.param tap3 = 0
.param trim = 0
.param lvl  = 0
.param per  = 666.67p
.param half = {per/2}
.param vlo  = {vdd-0.4}
.param vcmi = {vdd-0.18}

.param b4 = {floor(code/16)-2*floor(code/32)}
.param b3 = {floor(code/8)-2*floor(code/16)}
.param b2 = {floor(code/4)-2*floor(code/8)}
.param b1 = {floor(code/2)-2*floor(code/4)}
.param b0 = {code-2*floor(code/2)}

* other codes are 0 or full scale, so one bit each is enough
.param on2 = {vdd*min(tap2,1)}
.param on3 = {vdd*min(tap3,1)}
.param ontr = {vdd*min(trim,1)}
.param onlv = {vdd*min(lvl,1)}

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}
Vdut  vdut  0   {vdd}

* ---- Bias as the bias block scales it ----------------------------------------

* 16.8 mV across one load resistor, so each step holds over process
Vprobe  rp    0     1
Xprobe  rp    rps   0     sky130_fd_pr__res_high_po w=5.73 l=4.6
Vsense  rps   0     0
Bib     vdd   ib    I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bibl    vdd   ibl   I = 0.0168*(v(vdd)/1.8)*i(Vsense)

* ---- Clock, 1.5 GHz CML ------------------------------------------------------

Vckp  ckp_s 0  PULSE({vlo} {vdd} {half} 60p 60p {half-60p} {per})
Vckn  ckn_s 0  PULSE({vdd} {vlo} {half} 60p 60p {half-60p} {per})
Rckp  ckp_s clkp 50
Rckn  ckn_s clkn 50

* ---- Tap inputs --------------------------------------------------------------

* flip in the middle of regeneration, so every tracking window sees a settled tap
Vt1p  t1p_s 0  PULSE({vlo} {vdd} 500p 40p 40p {per-40p} {2*per})
Vt1n  t1n_s 0  PULSE({vdd} {vlo} 500p 40p 40p {per-40p} {2*per})
Rt1p  t1p_s t1p 336
Rt1n  t1n_s t1n 336
Rt2p  t1p_s t2p 336
Rt2n  t1n_s t2n 336
Rt3p  t1p_s t3p 336
Rt3n  t1n_s t3n 336

* ---- Data input at the CTLE common mode --------------------------------------

Vinp  inp_s 0  {vcmi}
Vinn  inn_s 0  {vcmi}
Rinp  inp_s inp 336
Rinn  inn_s inn 336

* ---- Codes -------------------------------------------------------------------

Vc14  c14   0  {vdd*b4}
Vc13  c13   0  {vdd*b3}
Vc12  c12   0  {vdd*b2}
Vc11  c11   0  {vdd*b1}
Vc10  c10   0  {vdd*b0}

Vc2   c2    0  {on2}
Vc3   c3    0  {on3}
Vctr  ctr   0  {ontr}
Vclv  clv   0  {onlv}

* ---- Device under test -------------------------------------------------------

Xdut  inp inn outp outn clkp clkn t1p t1n t2p t2n t3p t3n
+     c14 c13 c12 c11 c10 0 c2 c2 c2 c2 0 c3 c3 c3 c3
+     0 ctr ctr ctr ctr ctr clv clv clv clv clv ib vdut 0 eqlatch

* ---- L1 load -----------------------------------------------------------------

Xl1   outp outn q1p q1n clkn clkp ibl vdd 0 cmllatch

* ---- Differential probes -----------------------------------------------------

Bck   ckd   0     V = v(clkp)-v(clkn)
Bsum  sumd  0     V = v(outp)-v(outn)

.control
set num_threads=1
let weight = vector(32)
let base = 0
let w2 = 0
let w3 = 0
let wtr = 0
let wlv = 0
let code = 0
while code < 32
  alterparam code = $&code
  reset
  tran 1p 2400p
  meas tran ts3 when v(ckd)=0 rise=3
  meas tran ts4 when v(ckd)=0 rise=4
  meas tran vtn find v(sumd) at=$&ts3
  meas tran vtp find v(sumd) at=$&ts4
  let const.weight[code] = (vtn-vtp)/2
  destroy
  let code = code + 1
end

setplot const
let steps = 0
let code = 1
while code < 32
  if weight[code] <= weight[code-1]
    let steps = steps + 1
  end
  let code = code + 1
end
let max_mv  = 1000*weight[31]
let zero_mv = 1000*abs(weight[0])
let lsb_mv  = 1000*(weight[31]-weight[0])/31
let codes   = length(weight)

* ---- Other weights at full code ----------------------------------------------

* base is the summing node with every code at 0, taken from the last code-0 run
alterparam code = 0
reset
tran 1p 2400p
meas tran ts3 when v(ckd)=0 rise=3
meas tran ts4 when v(ckd)=0 rise=4
meas tran vtn find v(sumd) at=$&ts3
meas tran vtp find v(sumd) at=$&ts4
let const.base = (vtn+vtp)/2
destroy
setplot const

alterparam tap2 = 1
reset
tran 1p 2400p
meas tran ts3 when v(ckd)=0 rise=3
meas tran ts4 when v(ckd)=0 rise=4
meas tran vtn find v(sumd) at=$&ts3
meas tran vtp find v(sumd) at=$&ts4
let const.w2 = (vtn-vtp)/2
destroy
setplot const
alterparam tap2 = 0

alterparam tap3 = 1
reset
tran 1p 2400p
meas tran ts3 when v(ckd)=0 rise=3
meas tran ts4 when v(ckd)=0 rise=4
meas tran vtn find v(sumd) at=$&ts3
meas tran vtp find v(sumd) at=$&ts4
let const.w3 = (vtn-vtp)/2
destroy
setplot const
alterparam tap3 = 0

alterparam trim = 1
reset
tran 1p 2400p
meas tran ts3 when v(ckd)=0 rise=3
meas tran ts4 when v(ckd)=0 rise=4
meas tran vtn find v(sumd) at=$&ts3
meas tran vtp find v(sumd) at=$&ts4
let const.wtr = (vtn+vtp)/2-const.base
destroy
setplot const
alterparam trim = 0

alterparam lvl = 1
reset
tran 1p 2400p
meas tran ts3 when v(ckd)=0 rise=3
meas tran ts4 when v(ckd)=0 rise=4
meas tran vtn find v(sumd) at=$&ts3
meas tran vtp find v(sumd) at=$&ts4
let const.wlv = const.base-(vtn+vtp)/2
destroy
setplot const

let tap2_lsb_mv = 1000*w2/15
let tap3_lsb_mv = 1000*w3/15
let trim_lsb_mv = 1000*wtr/31
let lvl_lsb_mv  = 1000*wlv/31

echo "max_mv = $&max_mv"
echo "zero_mv = $&zero_mv"
echo "codes = $&codes"
echo "nonmonotonic = $&steps"
echo "lsb_mv = $&lsb_mv"
echo "tap2_lsb_mv = $&tap2_lsb_mv"
echo "tap3_lsb_mv = $&tap3_lsb_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "lvl_lsb_mv = $&lvl_lsb_mv"
.endc

.end
