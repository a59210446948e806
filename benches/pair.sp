pair bench: tap-1 settling of the even latch in the drawn pair, D1O late in a short half period
* ----------------------------------------------------------------------------
* pair.sp  Tap-1 loop of the EQ_Latch pair
* ----------------------------------------------------------------------------

.include benches/read_instant.spice
.include benches/front.spice
.include blocks/rx_term.spice
.include blocks/ctle.spice
.include blocks/clkbuf.spice
.include blocks/cmllatch.spice
.include blocks/cml2cmos.spice
.include blocks/eqlatch.spice
.include blocks/rclock.spice
.include blocks/bias.spice

.param per   = 666.67p
.param short = 20p
.param edge  = 80p
.param vlo   = {vdd-0.4}
.param tsw   = 1
.param start = 200p

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}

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
Bil1q   vdd   il1q  I = 0.02*(v(vdd)/1.8)*i(Vsensc)

* ---- Clock with the low half 20 ps short -------------------------------------

* E tracks while ckp is low, so its tracking window after the odd edge loses
* the whole duty-cycle budget. Source as the board clock, 600 mVppd behind 50 ohm.
Vckp  ckp_s 0  PULSE(1.2 1.8 {start} {edge} {edge} {per/2-edge+short} {per})
Vckn  ckn_s 0  PULSE(1.8 1.2 {start} {edge} {edge} {per/2-edge+short} {per})
Rckp  ckp_s ckinp 50
Rckn  ckn_s ckinn 50

* ---- Idle line ---------------------------------------------------------------

Vsp   srcp  0   {2*vdd/3}
Vsn   srcn  0   {2*vdd/3}
Rsp   srcp  padp  50
Rsn   srcn  padn  50

* ---- Termination, CTLE, clock buffer and retiming latches --------------------

Xfront padp padn ckinp ckinn dp dn ckp ckn d1lp d1ln d1op d1on d1xp d1xn vdd 0
+      front_drive

* ---- Odd decision into the tap-1 input of E ---------------------------------

* A full-swing step behind the odd latch's load resistance, so the D1O
* crossing can be placed at any time after the odd edge.
Vop   op_s  0  PWL(0 {vlo} {tsw} {vlo} {tsw+30p} {vdd})
Von   on_s  0  PWL(0 {vdd} {tsw} {vdd} {tsw+30p} {vlo})
Rop   op_s  oqp   230
Ron   on_s  oqn   230
Xl1o  oqp oqn d1op d1on ckp ckn il1o vdd 0 cmllatch

* ---- Earlier decisions held ---------------------------------------------------

* D1E and the retimed taps come from latches on fixed levels, so the pair's
* own decisions cannot reach its tap inputs and both runs see the same history.
Vhi   hi    0  {vdd}
Vlo   lo    0  {vlo}
Reh   hi    ehp   230
Rel   lo    ehn   230
Xh1e  ehp ehn d1ep d1en ckn ckp ih1e vdd 0 cmllatch
Roh   hi    rhp   230
Rol   lo    rhn   230
Xh3   rhp rhn r3p r3n ckp ckn ih1o vdd 0 cmllatch

* ---- Pair under test, tap 1 at full code, taps 2 and 3 at 0 -----------------

Xpair dp dn ckp ckn esp esn osp osn d1ep d1en d1op d1on r3p r3n r3p r3n
+     vdd vdd vdd vdd vdd  0 0 0 0 0  0 0 0 0 0
+     0 0 0 0 0 0  0 0 0 0 0 0
+     ibe ibo vdd 0 eqlatch_pair

* ---- Next stages of the pair --------------------------------------------------

Xl1e  esp esn d1lp d1ln ckn ckp il1e vdd 0 cmllatch
Xl1q  osp osn d1qp d1qn ckp ckn il1q vdd 0 cmllatch

* ---- Error latch with tap 1 on D1O -------------------------------------------

Xx    dp dn xsp xsn ckp ckn d1op d1on lo hi lo hi
+     vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 0 0 ibx vdd 0 eqlatch
Cwxp  xsp   0     10f
Cwxn  xsn   0     10f
Cwxb  ibx   0     5f
Xl1x  xsp xsn d1xp d1xn ckn ckp il1x vdd 0 cmllatch

* ---- Summing-node impedance probe --------------------------------------------

Iac   esn   esp   DC 0 AC 1

* ---- Differential probes -----------------------------------------------------

Bck   ckd   0     V = v(ckp)-v(ckn)
Bd1o  d1od  0     V = v(d1op)-v(d1on)
Besum esum  0     V = v(esp)-v(esn)
Vtrd  trd   0     {t_read}

.control
set num_threads=1
let tau_ps  = 0
let target  = 150e-12
let vref    = 0
let vearly  = 0
let vlate   = 0
let todd    = 0
let teven   = 0
let tx      = 0

* ---- Summing-node time constant ----------------------------------------------

* the sources idle with ckp low, so E tracks at the operating point
ac dec 50 1e8 1e11
let z = mag(v(esp,esn))
meas ac z0 find z at=1e8
let z3 = z0/sqrt(2)
meas ac f3 when z=z3 fall=1
let const.tau_ps = 1e12/(2*pi*f3)
destroy
setplot const

* ---- D1O held low ------------------------------------------------------------

* E reads at its sixth edge, and the odd edge before it is the fifth falling one
alterparam tsw = 1
reset
* Each transient steps at most 5 ps, which moves settled_pct by under 0.02 points
* against 1 ps steps. The runs stop at 4.2 ns because the sixth rising crossing
* comes by 4.05 ns (ss_rclow).
tran 1p 4200p 0 5p
meas tran lead find v(trd) at=0
meas tran t5 when v(ckd)=0 fall=5
meas tran t6 when v(ckd)=0 rise=6
meas tran te5 when v(ckd)=0 rise=5
let tr = t6-lead
meas tran vr find v(esum) at=$&tr
let const.vref  = vr
let const.todd  = t5
let const.teven = t6
let const.tx    = te5
destroy
setplot const

* ---- D1O switched as its latch opens -----------------------------------------

let tearly = tx+100p
alterparam tsw = $&tearly
reset
tran 1p 4200p 0 5p
meas tran lead find v(trd) at=0
meas tran t6 when v(ckd)=0 rise=6
let tr = t6-lead
meas tran ve find v(esum) at=$&tr
let const.vearly = ve

* the step must reach D1O as its latch opens on the odd edge, not before
meas tran t5 when v(ckd)=0 fall=5
meas tran tce when v(d1od)=0 cross=1 td=$&tearly
if tce < t5 or tce > t5+100p
  echo "pair: D1O crosses at $&tce s, not as its latch opens at $&t5 s"
  quit 1
end
destroy
setplot const

* ---- D1O switched 150 ps after the odd edge ----------------------------------

* one pass finds the latch's delay, the second places the crossing
let tlate = todd+target-40p
let pass = 0
while pass < 2
  alterparam tsw = $&tlate
  reset
  tran 1p 4200p 0 5p
  meas tran lead find v(trd) at=0
  meas tran t5 when v(ckd)=0 fall=5
  meas tran t6 when v(ckd)=0 rise=6
  meas tran tc when v(d1od)=0 cross=1 td=$&t5
  let tr = t6-lead
  meas tran vl find v(esum) at=$&tr
  let const.vlate = vl
  let const.tx    = tc-t5
  destroy
  setplot const
  let tlate = tlate+target-tx
  let pass = pass + 1
end
if abs(tx-target) > 2p
  echo "pair: D1O crosses $&tx s after the odd edge, not 150 ps"
  quit 1
end

* ---- Figures -----------------------------------------------------------------

let t_d1o_ps     = 1e12*tx
let t_track_ps   = 1e12*(teven-todd)
let w1_mv        = 1000*(vref-vearly)/2
let w1_late_mv   = 1000*(vlate-vearly)/2
let settled_pct  = 100*(vlate-vref)/(vearly-vref)
echo "tau_sum_ps = $&tau_ps"
echo "t_track_ps = $&t_track_ps"
echo "t_d1o_ps = $&t_d1o_ps"
echo "w1_mv = $&w1_mv"
echo "w1_late_mv = $&w1_late_mv"
echo "settled_pct = $&settled_pct"
.endc

.end
