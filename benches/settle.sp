settle bench: tap-1 settling of the even latch with D1O from the odd latch's own decision
* ----------------------------------------------------------------------------
* settle.sp  Tap-1 settling on a real odd decision
* ----------------------------------------------------------------------------

.include board/clock.spice
.include benches/read_instant.spice
.include benches/front.spice

.param vlo   = {vdd-0.4}
.param pdc   = 0.46
.param pstep = 0.03
.param tsw   = 1

* The control script finds the buffer's delay first and then places the
* source so that ckp rises through ckn at 573 ps and every period after, as
* in the regeneration bench. The input steps 10 ps after the fifth even edge.
.param ck_delay = 100p
.param tdata    = 3249.67p

* ---- One copy of the bench ---------------------------------------------------

.subckt settle_copy srcp srcn hi lo osp osn l1ip l1in esp esn d1op d1on
+ ckp ckn vdd

* ---- Bias as the bias block scales it ----------------------------------------

* 16.8 mV across one EQ_Latch load and 20 mV across a 400 ohm replica
Vprobe  rp    0     1
Xprobe  rp    rps   0     sky130_fd_pr__res_high_po w=5.73 l=4.6
Vsense  rps   0     0
Vprobc  rc    0     1
Xprobc  rc    rcs   0     sky130_fd_pr__res_high_po w=2.85 l=2.25
Vsensc  rcs   0     0
Bibe    vdd   ibe   I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bibo    vdd   ibo   I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bibx    vdd   ibx   I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bil1e   vdd   il1e  I = 0.02*(v(vdd)/1.8)*i(Vsensc)
Bil1o   vdd   il1o  I = 0.02*(v(vdd)/1.8)*i(Vsensc)
Bil1x   vdd   il1x  I = 0.02*(v(vdd)/1.8)*i(Vsensc)
Bih1e   vdd   ih1e  I = 0.02*(v(vdd)/1.8)*i(Vsensc)
Bih1o   vdd   ih1o  I = 0.02*(v(vdd)/1.8)*i(Vsensc)

* ---- Clock with the low half 20 ps short -------------------------------------

* E tracks while ckp is low, so its window after the odd edge loses the whole
* duty-cycle budget
Xsrc  ckinp ckinn clk_src delay={ck_delay} skew=20p

* ---- Input -------------------------------------------------------------------

Rsp   srcp  padp  50
Rsn   srcn  padn  50

* ---- Termination, CTLE, clock buffer and retiming latches --------------------

Xfront padp padn ckinp ckinn dp dn ckp ckn d1lp d1ln d1op d1on d1xp d1xn vdd 0
+      front_drive

* ---- Earlier decisions held --------------------------------------------------

* D1E and the retimed taps come from latches on fixed levels, so the pair's
* own decisions reach no tap input but D1O and every run sees the same history
Reh   hi    ehp   230
Rel   lo    ehn   230
Xh1e  ehp ehn d1ep d1en ckn ckp ih1e vdd 0 cmllatch
Roh   hi    rhp   230
Rol   lo    rhn   230
Xh3   rhp rhn r3p r3n ckp ckn ih1o vdd 0 cmllatch

* ---- Pair, tap 1 at full code, taps 2 and 3 at 0 -----------------------------

Xpair dp dn ckp ckn esp esn osp osn d1ep d1en d1op d1on r3p r3n r3p r3n
+     vdd vdd vdd vdd vdd  0 0 0 0 0  0 0 0 0 0
+     0 0 0 0 0 0  0 0 0 0 0 0
+     ibe ibo vdd 0 eqlatch_pair

* ---- Next stages of the pair -------------------------------------------------

Xl1e  esp esn d1lp d1ln ckn ckp il1e vdd 0 cmllatch
Xl1o  l1ip l1in d1op d1on ckp ckn il1o vdd 0 cmllatch

* ---- Error latch with tap 1 on D1O -------------------------------------------

Xx    dp dn xsp xsn ckp ckn d1op d1on lo hi lo hi
+     vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 0 0 ibx vdd 0 eqlatch
Cwxp  xsp   0     10f
Cwxn  xsn   0     10f
Cwxb  ibx   0     5f
Xl1x  xsp xsn d1xp d1xn ckn ckp il1x vdd 0 cmllatch

.ends settle_copy

* ---- Supplies and levels -----------------------------------------------------

Vdd   vdd   0   {vdd}
Vhi   hi    0   {vdd}
Vlo   lo    0   {vlo}

* ---- Input -------------------------------------------------------------------

* O's tap 1 sits on the held D1E at full code, and the level pdc cancels it
* but for about -15 mV on O's summing node, so O decides low at every odd edge
* up to the fourth. The step pstep, early in O's window before the fifth,
* turns that to +5 mV. With its tap 1 at full code, O's threshold at the read
* instant sits up to about 8 mV below zero (ff_hot), which -5 mV did not clear.
* A step of the whole level left O's summing node still falling by about
* 0.15 mV a picosecond at the read instant, and O decided low from +5 mV.
Vsp   srcp  0   PWL(0 {2*vdd/3+pdc/2} {tdata} {2*vdd/3+pdc/2} {tdata+40p} {2*vdd/3+(pdc+pstep)/2})
Vsn   srcn  0   PWL(0 {2*vdd/3-pdc/2} {tdata} {2*vdd/3-pdc/2} {tdata+40p} {2*vdd/3-(pdc+pstep)/2})

* ---- Real copy: L1O takes O's outputs ----------------------------------------

Xreal srcp srcn hi lo osp osn osp osn esp esn d1op d1on ckp ckn vdd settle_copy

* ---- Held copy: L1O takes a step source --------------------------------------

* The same bench on the same sources gives the two reference levels of tap 1
* as the pair bench does: D1O held low, and D1O flipped as its latch opens.
* A real odd decision cannot flip D1O that early, and one made stronger to try
* would kick the CTLE output differently from the late run's. O decides the
* same input here, into a load latch.
Xheld srcp srcn hi lo hosp hosn hl1p hl1n hesp hesn hd1op hd1on hckp hckn vdd
+     settle_copy

* full-swing step behind the odd latch's load resistance
Vop   op_s  0  PWL(0 {vlo} {tsw} {vlo} {tsw+30p} {vdd})
Von   on_s  0  PWL(0 {vdd} {tsw} {vdd} {tsw+30p} {vlo})
Rop   op_s  hl1p  230
Ron   on_s  hl1n  230

* O's own next stage
Vprobq  rq    0     1
Xprobq  rq    rqs   0     sky130_fd_pr__res_high_po w=2.85 l=2.25
Vsensq  rqs   0     0
Bil1q   vdd   il1q  I = 0.02*(v(vdd)/1.8)*i(Vsensq)
Xl1q  hosp hosn hqp hqn hckp hckn il1q vdd 0 cmllatch

* ---- Differential probes -----------------------------------------------------

Bck   ckd   0     V = v(ckp)-v(ckn)
Bhck  hckd  0     V = v(hckp)-v(hckn)
Bd1o  d1od  0     V = v(d1op)-v(d1on)
Bhd1o hd1od 0     V = v(hd1op)-v(hd1on)
Besum esum  0     V = v(esp)-v(esn)
Bhsum hsum  0     V = v(hesp)-v(hesn)
Bosum osum  0     V = v(osp)-v(osn)
Bhosm hosum 0     V = v(hosp)-v(hosn)
Bin   ind   0     V = v(srcp)-v(srcn)
Vtrd  trd   0     {t_read}

.save v(trd) v(ckd) v(hckd) v(d1od) v(hd1od) v(esum) v(hsum) v(osum) v(hosum)
+     v(ind)

.control
set num_threads=1
let vref   = 0
let vearly = 0
let vlate  = 0
let vsum   = 0
let v4     = 0
let tx     = 0
let te5    = 0
let done   = 0

* ---- Clock placement ---------------------------------------------------------

* The buffer's first edge is slower than the ones after it, so the source is
* placed from the second rising crossing, found here with the source at 100 ps.
tran 5p 1400p 0 5p
let tcal = -1
meas tran tcal when v(ckd)=0 rise=2
if tcal < 0
  echo "settle: no second clock crossing in the placement run"
  quit 1
end
let delay = 1239.67p-(tcal-100p)
alterparam ck_delay = $&delay
destroy
setplot const

* ---- D1O flipped late by O, and held low -------------------------------------

* Every pass runs the whole transient and moves the level and the step by a
* secant on O's summing node at its fourth and fifth read instants. A secant
* over a small move is left out, because O's summing node keeps a few mV of
* its own last decision. O's input is held to 0.2 mV because at ss the figure
* moves by about 4 points a millivolt of it. O decides close to its threshold
* there, and against 0.5 ps steps a 5 ps ceiling moved settled_pct by 0.8
* points and a 2 ps ceiling by under 0.02. The runs stop at 3.95 ns, just
* after the sixth rising crossing.
let level  = 0.46
let step   = 0.03
let plevel = 0
let pstp   = 0
let pvo4   = 0
let pdiff  = 0
let slope4 = 0.3
let slope5 = 0.6
let pass   = 0
while done = 0
  if pass = 6
    echo "settle: O's summing node at $&v4 V and $&vsum V after six passes"
    quit 1
  end
  alterparam pdc = $&level
  alterparam pstep = $&step
  reset
  tran 1p 3950p 0 2p
  let lead = -1
  let tck2 = -1
  let t4   = -1
  let tre5 = -1
  let t5   = -1
  let t6   = -1
  let th6  = -1
  meas tran lead find v(trd) at=0
  meas tran tck2 when v(ckd)=0 rise=2
  meas tran t4 when v(ckd)=0 fall=4
  meas tran tre5 when v(ckd)=0 rise=5
  meas tran t5 when v(ckd)=0 fall=5
  meas tran t6 when v(ckd)=0 rise=6
  meas tran th6 when v(hckd)=0 rise=6
  if lead < 0 or t4 < 0 or tre5 < 0 or t5 < 0 or t6 < 0
    echo "settle: clock edges missing in the late run"
    quit 1
  end
  if abs(tck2-1239.67p) > 2p
    echo "settle: second clock crossing at $&tck2 s, not at 1239.67 ps"
    quit 1
  end

  * the latches' different states move the held copy's clock by under 1 ps
  if th6 < 0 or abs(th6-t6) > 2p
    echo "settle: held copy's sixth rising crossing at $&th6 s, not $&t6 s"
    quit 1
  end
  let tr4 = t4-lead
  let tr5 = t5-lead
  let tr6 = t6-lead
  meas tran vo4 find v(osum) at=$&tr4
  meas tran vo5 find v(osum) at=$&tr5
  let const.v4   = vo4
  let const.vsum = vo5
  if abs(vo5-5m) < 0.2m and abs(vo4+15m) < 2m
    let const.done = 1
  end

  if done = 1

* ---- Input against the clock -------------------------------------------------

    * the step must start early in O's window before the fifth odd edge
    let tin = -1
    let mid = level+step/2
    meas tran tin when v(ind)=$&mid cross=1
    let tin_late = tin+200p
    meas tran ck_in find v(ckd) at=$&tin
    meas tran ck_late find v(ckd) at=$&tin_late
    if tin < tre5 or ck_in <= 0 or ck_late <= 0
      echo "settle: input step at $&tin s is not early in O's fifth window"
      quit 1
    end

* ---- Decisions of O and the flip of D1O --------------------------------------

    * O holds its fourth decision until tre5 and its fifth until t6
    let th4 = tre5-lead
    meas tran od4 find v(osum) at=$&th4
    meas tran od5 find v(osum) at=$&tr6
    meas tran hod4 find v(hosum) at=$&th4
    meas tran hod5 find v(hosum) at=$&tr6
    if od4 > -0.1 or od5 <= 0 or hod4 > -0.1 or hod5 <= 0
      echo "settle: O decides $&od4 V then $&od5 V, not low then high"
      quit 1
    end

    * A decision near O's threshold can leave D1O about zero for a while after
    * it crosses, so D1O need only be high again by E's edge.
    meas tran d1o_hi max v(d1od) from=$&t4 to=$&t5
    if d1o_hi >= 0
      echo "settle: D1O is not low from t4 to t5"
      quit 1
    end
    let tc = -1
    meas tran tc when v(d1od)=0 cross=1 td=$&t5
    meas tran d1o_end find v(d1od) at=$&t6
    if tc < t5 or tc > t6 or d1o_end <= 0
      echo "settle: D1O crosses at $&tc s and is at $&d1o_end V on E's edge"
      quit 1
    end
    meas tran held_hi max v(hd1od) from=$&t4 to=$&th6
    if held_hi >= 0
      echo "settle: held copy's D1O is not low from t4 to E's edge"
      quit 1
    end

* ---- Both copies at E's read instant -----------------------------------------

    meas tran vl find v(esum) at=$&tr6
    let thr6 = th6-lead
    meas tran vr find v(hsum) at=$&thr6
    let const.vlate = vl
    let const.vref  = vr
    let const.tx    = tc-t5
    let const.te5   = tre5
  end

  let diff = vo5-vo4
  if pass > 0
    if abs(level-plevel) > 2m
      let new4 = (vo4-pvo4)/(level-plevel)
      if new4 > 0.1 and new4 < 1
        let const.slope4 = new4
      end
    end
    if abs(step-pstp) > 2m
      let new5 = (diff-pdiff)/(step-pstp)
      if new5 > 0.2 and new5 < 2
        let const.slope5 = new5
      end
    end
  end
  let const.plevel = level
  let const.pstp   = step
  let const.pvo4   = vo4
  let const.pdiff  = diff
  let const.level  = level+(-15m-vo4)/slope4
  let const.step   = step+(20m-diff)/slope5
  destroy
  setplot const
  let pass = pass+1
end

* ---- Held copy's D1O switched as its latch opens -----------------------------

let tearly = te5+100p
alterparam tsw = $&tearly
reset
tran 1p 3950p 0 2p
let lead = -1
let t5   = -1
let t6   = -1
let tce  = -1
meas tran lead find v(trd) at=0
meas tran t5 when v(hckd)=0 fall=5
meas tran t6 when v(hckd)=0 rise=6
if lead < 0 or t5 < 0 or t6 < 0
  echo "settle: held copy's clock edges missing in the early run"
  quit 1
end

* the step must reach D1O as its latch opens on the odd edge, not before
meas tran tce when v(hd1od)=0 cross=1 td=$&tearly
if tce < t5 or tce > t5+100p
  echo "settle: held copy's D1O crosses at $&tce s, not as L1O opens at $&t5 s"
  quit 1
end
let after = tce+5p
meas tran held_lo min v(hd1od) from=$&after to=$&t6
if held_lo <= 0
  echo "settle: held copy's D1O turns back after its crossing at $&tce s"
  quit 1
end
let tr6 = t6-lead
meas tran ve find v(hsum) at=$&tr6
let const.vearly = ve
destroy
setplot const

* ---- Figures -----------------------------------------------------------------

let t_d1o_ps    = 1e12*tx
let vsum_mv     = 1000*vsum
let w1_mv       = 1000*(vref-vearly)/2
let settled_pct = 100*(vlate-vref)/(vearly-vref)
echo "t_d1o_ps = $&t_d1o_ps"
echo "vsum_mv = $&vsum_mv"
echo "w1_mv = $&w1_mv"
echo "settled_pct = $&settled_pct"
.endc

.end
