eqlatch bench: decision threshold against tap-1 weight, and late tap-3 flips
* ----------------------------------------------------------------------------
* eqlatch.sp  Tracking-only tap weights
* ----------------------------------------------------------------------------

.include board/clock.spice
.include benches/read_instant.spice
.include benches/front.spice

.param code  = 0
.param vin   = 0
.param t1s   = 1
.param t3c   = 0
.param t3d   = 0
.param flip  = 0
.param t2c   = 0
.param t2sg  = 0
.param pre   = 0
.param vfirst = 0
.param vlo   = {vdd-0.4}

.param b4    = {floor(code/16)-2*floor(code/32)}
.param b3    = {floor(code/8)-2*floor(code/16)}
.param b2    = {floor(code/4)-2*floor(code/8)}
.param b1    = {floor(code/2)-2*floor(code/4)}
.param b0    = {code-2*floor(code/2)}
.param t3pre = {vdd-0.4*t3d}
.param t3pst = {vdd-0.4*(t3d+flip-2*t3d*flip)}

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
Bil1e   vdd   il1e  I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bil1o   vdd   il1o  I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bil1x   vdd   il1x  I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bit3    vdd   it3   I = 0.0168*(v(vdd)/1.8)*i(Vsense)

* ---- Sources -----------------------------------------------------------------

* vin is the differential source voltage ahead of the pads. With pre set,
* vfirst stands before 850 ps, so E's first decision is set by it and the
* second, the one judged, by vin.
Xsrc  ckinp ckinn clk_src delay=200p
Vsp   srcp  0   PWL(0 {2*vdd/3+(pre*vfirst+(1-pre)*vin)/2} 850p {2*vdd/3+(pre*vfirst+(1-pre)*vin)/2} 890p {2*vdd/3+vin/2})
Vsn   srcn  0   PWL(0 {2*vdd/3-(pre*vfirst+(1-pre)*vin)/2} 850p {2*vdd/3-(pre*vfirst+(1-pre)*vin)/2} 890p {2*vdd/3-vin/2})
Rsp   srcp  padp  50
Rsn   srcn  padn  50

* ---- Termination, CTLE, clock buffer and retiming latches --------------------

Xfront padp padn ckinp ckinn dp dn ckp ckn d1ep d1en d1op d1on d1xp d1xn vdd 0
+      front_drive

* ---- Tap 1 from L1O ----------------------------------------------------------

* the odd summing node is a static full-swing level behind its load resistance
Vop   op_s  0  {vlo+0.4*t1s}
Von   on_s  0  {vdd-0.4*t1s}
Rop   op_s  oqp   230
Ron   on_s  oqn   230
Xl1o  oqp oqn d1op d1on ckp ckn il1o vdd 0 cmllatch

* ---- Tap 3 from a retiming latch ---------------------------------------------

* The latch opens at the second sampling edge with its input already changed,
* so tap 3 flips one clock-to-output delay after that edge.
Vt3p  t3p_s 0  PWL(0 {t3pre} 1080p {t3pre} 1120p {t3pst})
Vt3n  t3n_s 0  PWL(0 {2*vdd-0.4-t3pre} 1080p {2*vdd-0.4-t3pre} 1120p {2*vdd-0.4-t3pst})
Rt3p  t3p_s t3dp  230
Rt3n  t3n_s t3dn  230
Xrk   ckn ckp rtrack vdd 0 rclock
Xt3   t3dp t3dn t3p t3n ckn rtrack it3 vdd 0 cmllatch

* ---- Codes -------------------------------------------------------------------

Vc14  c14   0  {vdd*b4}
Vc13  c13   0  {vdd*b3}
Vc12  c12   0  {vdd*b2}
Vc11  c11   0  {vdd*b1}
Vc10  c10   0  {vdd*b0}
Vc3   c3    0  {vdd*min(t3c,1)}
Vc2   c2    0  {vdd*t2c}
Vc2s  c2s   0  {vdd*t2sg}

* ---- Parked tap levels -------------------------------------------------------

Vhi   hi    0  {vdd}
Vlo   lo    0  {vlo}

* ---- Pair under test and L1E -------------------------------------------------

* O shares the codes and reads D1E as tap 1, and only loads the nets here
Xpair dp dn ckp ckn outp outn osp osn d1ep d1en d1op d1on lo hi t3p t3n
+     c14 c13 c12 c11 c10  c2s c2 c2 c2 c2  0 c3 c3 c3 c3
+     0 0 0 0 0 0  0 0 0 0 0 0
+     ib ibo vdd 0 eqlatch_pair
Xl1e  outp outn d1ep d1en ckn ckp il1e vdd 0 cmllatch


* ---- Error latch on the CTLE and clock ---------------------------------------

Xx    dp dn xsp xsn ckp ckn lo hi lo hi lo hi
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 0 0 ibx vdd 0 eqlatch
Cwxp xsp 0 10f
Cwxn xsn 0 10f
Cwxb ibx 0 5f
Xl1x  xsp xsn d1xp d1xn ckn ckp il1x vdd 0 cmllatch

* ---- Differential probes -----------------------------------------------------

Bck   ckd   0     V = v(ckp)-v(ckn)
Bsum  sumd  0     V = v(outp)-v(outn)
Bt3   t3d   0     V = v(t3p)-v(t3n)
Bd1e  d1ed  0     V = v(d1ep)-v(d1en)
Vtrd  trd   0     {t_read}

.control
set num_threads=1
* Steps are capped at 5 ps rather than 1 ps. Against 1 ps steps that moved
* every weight and threshold by under 0.1% and the tap-3 flip by under 0.1 ps
* at ss and ff.
let vs  = 0
let decision = 0
let t3late = 0
let late_dec = 0
let d1_before = 0
let d1_after = 0

* ---- Offset and gain at code 0 -----------------------------------------------

* vs is the summing node at the read instant before the second sampling edge,
* decision its sign 250 ps after that edge
alterparam code = 0
alterparam vin = 0
reset
tran 5p 1700p 0 5p
meas tran lead find v(trd) at=0
meas tran ts when v(ckd)=0 rise=2
let tr  = ts-lead
let tsd = ts+250p
meas tran vsum find v(sumd) at=$&tr
meas tran vdec find v(sumd) at=$&tsd
let const.vs = vsum
let const.decision = vdec gt 0
destroy
setplot const
let vs0 = vs
alterparam vin = 0.05
reset
tran 5p 1700p 0 5p
meas tran lead find v(trd) at=0
meas tran ts when v(ckd)=0 rise=2
let tr  = ts-lead
let tsd = ts+250p
meas tran vsum find v(sumd) at=$&tr
meas tran vdec find v(sumd) at=$&tsd
let const.vs = vsum
let const.decision = vdec gt 0
destroy
setplot const
let gain = (vs-vs0)/0.05

* ---- Threshold against weight ------------------------------------------------

let errmax = 0
foreach c 8 16 31
  alterparam code = $c
  alterparam vin = 0
  alterparam t1s = 0
  reset
  tran 5p 1700p 0 5p
  meas tran lead find v(trd) at=0
  meas tran ts when v(ckd)=0 rise=2
  let tr  = ts-lead
  let tsd = ts+250p
  meas tran vsum find v(sumd) at=$&tr
  meas tran vdec find v(sumd) at=$&tsd
  let const.vs = vsum
  let const.decision = vdec gt 0
  destroy
  setplot const
  let vsn = vs
  alterparam t1s = 1
  reset
  tran 5p 1700p 0 5p
  meas tran lead find v(trd) at=0
  meas tran ts when v(ckd)=0 rise=2
  let tr  = ts-lead
  let tsd = ts+250p
  meas tran vsum find v(sumd) at=$&tr
  meas tran vdec find v(sumd) at=$&tsd
  let const.vs = vsum
  let const.decision = vdec gt 0
  destroy
  setplot const
  let weight = (vsn-vs)/2

  * The bracket runs from 0 to twice the weight referred to the pad, so a
  * threshold outside it reads about 100% off and still fails.
  let lo = 0
  let hi = 2*weight/gain
  let k = 0
  while k < 9
    let mid = (lo+hi)/2
    alterparam vin = $&mid
    reset
    tran 5p 1700p 0 5p
    meas tran lead find v(trd) at=0
    meas tran ts when v(ckd)=0 rise=2
    let tr  = ts-lead
    let tsd = ts+250p
    meas tran vsum find v(sumd) at=$&tr
    meas tran vdec find v(sumd) at=$&tsd
    let const.vs = vsum
    let const.decision = vdec gt 0
    destroy
    setplot const
    let hi = hi+decision*(mid-hi)
    let lo = lo+(1-decision)*(mid-lo)
    let k = k + 1
  end
  let vthr = (lo+hi)/2

  alterparam code = 0
  alterparam vin = $&vthr
  reset
  tran 5p 1700p 0 5p
  meas tran lead find v(trd) at=0
  meas tran ts when v(ckd)=0 rise=2
  let tr  = ts-lead
  let tsd = ts+250p
  meas tran vsum find v(sumd) at=$&tr
  meas tran vdec find v(sumd) at=$&tsd
  let const.vs = vsum
  let const.decision = vdec gt 0
  destroy
  setplot const
  let thr = vs-vs0
  let err = 100*abs(thr-weight)/weight
  echo code $c weight $&weight threshold $&thr
  if err > errmax
    let errmax = err
  end
end

* ---- Tap 3 flipped after the edge --------------------------------------------

* the input puts the summing node 17.5 mV either side of zero before the flip
alterparam code = 0
alterparam t1s = 1
alterparam t3c = 1
let changed = 0
foreach d 0 1
  alterparam t3d = $d
  alterparam flip = 0
  alterparam vin = 0
  reset
  tran 5p 1700p 0 5p
  meas tran lead find v(trd) at=0
  meas tran ts when v(ckd)=0 rise=2
  let tr  = ts-lead
  let tsd = ts+250p
  meas tran vsum find v(sumd) at=$&tr
  meas tran vdec find v(sumd) at=$&tsd
  let const.vs = vsum
  let const.decision = vdec gt 0
  destroy
  setplot const
  let vs3 = vs
  foreach side 1 -1
    let vdrive = (vs0-vs3+0.0175*$side)/gain
    alterparam vin = $&vdrive
    alterparam flip = 0
    reset
    tran 5p 1700p 0 5p
    meas tran lead find v(trd) at=0
    meas tran ts when v(ckd)=0 rise=2
    let tr  = ts-lead
    let tsd = ts+250p
    meas tran vsum find v(sumd) at=$&tr
    meas tran vdec find v(sumd) at=$&tsd
    let const.vs = vsum
    let const.decision = vdec gt 0
    destroy
    setplot const
    let held = decision
    alterparam flip = 1
    reset
    tran 5p 1700p 0 5p
    meas tran lead find v(trd) at=0
    meas tran ts when v(ckd)=0 rise=2
    meas tran tf when v(t3d)=0 cross=1 td=$&ts
    let tr  = ts-lead
    let tsd = ts+250p
    meas tran vsum find v(sumd) at=$&tr
    meas tran vdec find v(sumd) at=$&tsd
    let const.vs = vsum
    let const.decision = vdec gt 0
    let const.t3late = tf-ts
    destroy
    setplot const
    let changed = changed+abs(decision-held)
  end
end

* ---- E's own decision into its tap 2 -----------------------------------------

* Tap 2 at full code, both signs. E's first decision is set opposite to the
* judged one, so E's new decision reaches D1E, which is E's own tap 2, while
* the judged decision may still be under way. The drive is corrected by
* secant steps until the summing node reads 17.5 mV past zero at the read
* instant, since the CTLE's tail from the first input makes the node answer
* the drive more steeply than the static gain. The decision must agree with
* that node, and a case counts only where D1E turned during it.
alterparam t3c = 0
alterparam t3d = 0
alterparam flip = 0
alterparam t2c = 1
alterparam pre = 1
let t2moved = 0
let t2cases = 0
foreach combo 0 1 2 3
  let sg = floor($combo/2)
  let pol = 1-2*($combo - 2*sg)
  alterparam t2sg = $&sg
  let early = -0.3*pol
  alterparam vfirst = $&early
  let vdrive = 0
  let slope = gain
  let vlast = 0
  let nlast = 0
  foreach pass 1 2 3 4 5
    alterparam vin = $&vdrive
    reset
    tran 5p 1700p 0 5p
    meas tran lead find v(trd) at=0
    meas tran ts when v(ckd)=0 rise=2
    let tr  = ts-lead
    let tb  = ts-10p
    let tsd = ts+250p
    meas tran vsum find v(sumd) at=$&tr
    meas tran vdec find v(sumd) at=$&tsd
    meas tran d1b find v(d1ed) at=$&tb
    meas tran d1a find v(d1ed) at=$&tsd
    let const.vs = vsum
    let const.late_dec = vdec
    let const.d1_before = d1b
    let const.d1_after = d1a
    destroy
    setplot const
    if $pass gt 1
      if abs(vdrive-vlast) gt 1e-6
        let slope = (vs-nlast)/(vdrive-vlast)
      end
    end
    let vlast = vdrive
    let nlast = vs
    let vdrive = vdrive+(vs0+0.0175*pol - vs)/slope
  end
  let decision = late_dec gt 0
  let turned = d1_before*d1_after lt 0
  let past = vs-vs0
  let want = past gt 0
  let t2moved = t2moved+abs(decision-want)
  let t2cases = t2cases+turned
end
alterparam pre = 0
alterparam t2c = 0

let t3_flip_ps = 1e12*t3late
echo "thr_err_pct = $&errmax"
echo "tap3_late_flips = $&changed"
echo "t3_flip_ps = $&t3_flip_ps"
echo "tap2_late_flips = $&t2moved"
echo "tap2_cases = $&t2cases"
.endc

.end
