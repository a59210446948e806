regen bench: odd decision from 5 mV at the summing node to the D1O crossing
* ----------------------------------------------------------------------------
* regen.sp  Regeneration and L1 delay
* ----------------------------------------------------------------------------

.include board/clock.spice
.include benches/read_instant.spice
.include benches/front.spice

.param vpad = 0.0032
.param vlo  = {vdd-0.4}

* The buffer's delay moves by about 140 ps over the corners, so the control
* script finds it first and then places the source so that ckp rises through
* ckn at 573 ps and every period after. Each input edge then starts 10 ps
* after an even edge, early in the odd latch's tracking window.
.param ck_delay = 100p

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}

* ---- Bias as the bias block scales it ----------------------------------------

* 16.8 mV across one EQ_Latch load, so each current holds I*R over process
Vprobe  rp    0     1
Xprobe  rp    rps   0     sky130_fd_pr__res_high_po w=5.73 l=4.6
Vsense  rps   0     0
Bibe    vdd   ibe   I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bibo    vdd   ibo   I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bibx    vdd   ibx   I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bil1e   vdd   il1e  I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bil1o   vdd   il1o  I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bil1x   vdd   il1x  I = 0.0168*(v(vdd)/1.8)*i(Vsense)

* ---- Sources -----------------------------------------------------------------

* The input holds its sign for two odd samples, so D1O flips after every
* second odd edge. vpad puts about 5 mV on the odd summing node.
Xsrc  ckinp ckinn clk_src delay={ck_delay}
Vpat  pat   0  PWL(0 1 1250p 1 1290p -1 2583p -1 2623p 1 3917p 1 3957p -1)
Bsp   srcp  0   V = {2*vdd/3}+{vpad/2}*v(pat)
Bsn   srcn  0   V = {2*vdd/3}-{vpad/2}*v(pat)
Rsp   srcp  padp  50
Rsn   srcn  padn  50

* ---- Termination, CTLE, clock buffer and retiming latches --------------------

Xfront padp padn ckinp ckinn dp dn ckp ckn d1ep d1en d1op d1on d1xp d1xn vdd 0
+      front_drive

* ---- Parked levels -----------------------------------------------------------

Vhi   hi    0  {vdd}
Vlo   lo    0  {vlo}

* ---- Pair with O under test, every code at 0 ---------------------------------

* E shares O's codes, so its tap 1 sits on D1O at code 0. That loads D1O more
* than tap 1 at full code does.
Xpair dp dn ckp ckn esp esn osp osn lo hi d1op d1on lo hi lo hi
+     0 0 0 0 0  0 0 0 0 0  0 0 0 0 0
+     0 0 0 0 0 0  0 0 0 0 0 0
+     ibe ibo vdd 0 eqlatch_pair
Xl1o  osp osn d1op d1on ckp ckn il1o vdd 0 cmllatch
Xl1e  esp esn d1ep d1en ckn ckp il1e vdd 0 cmllatch

* ---- Error latch, tap 1 at full code on D1O ----------------------------------

Xx    dp dn xsp xsn ckp ckn d1op d1on lo hi lo hi
+     vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 0 0 ibx vdd 0 eqlatch
Cwxp xsp 0 10f
Cwxn xsn 0 10f
Cwxb ibx 0 5f
Xl1x  xsp xsn d1xp d1xn ckn ckp il1x vdd 0 cmllatch

* ---- Differential probes -----------------------------------------------------

Bck   ckd   0     V = v(ckp)-v(ckn)
Bd1o  d1od  0     V = v(d1op)-v(d1on)
Bosum osum  0     V = v(osp)-v(osn)
Vtrd  trd   0     {t_read}

.control
set num_threads=1

* ---- Clock placement ---------------------------------------------------------

* The buffer's first edge is slower than the ones after it, so the source is
* placed from the second rising crossing, found here with the source at 100 ps.
tran 5p 1400p 0 5p
meas tran tcal when v(ckd)=0 rise=2
let delay = 1239.67p-(tcal-100p)
alterparam ck_delay = $&delay
destroy
reset

* ---- Transient ---------------------------------------------------------------

* Steps are capped at 5 ps rather than 1 ps. Against 1 ps steps that moves
* t_d1o_ps by under 0.2 ps at ss.
tran 5p 4600p 0 5p
meas tran tck2 when v(ckd)=0 rise=2
if abs(tck2-1239.67p) > 2p
  echo "regen: second clock crossing at $&tck2 s, not at 1239.67 ps"
  quit 1
end

* ---- Odd edges where D1O flips -----------------------------------------------

* the odd summing node is read at the read instant, as a check on the 5 mV
meas tran lead find v(trd) at=0
meas tran to4 when v(ckd)=0 fall=4
meas tran to6 when v(ckd)=0 fall=6
meas tran tx4 when v(d1od)=0 cross=1 td=$&to4
meas tran tx6 when v(d1od)=0 cross=1 td=$&to6
let tr4 = to4-lead
let tr6 = to6-lead
meas tran vo4 find v(osum) at=$&tr4
meas tran vo6 find v(osum) at=$&tr6

* ---- Input and decisions against the clock -----------------------------------

* Each input edge must fall in the odd latch's tracking window at least 200 ps
* before the odd edge, and D1O must change sign within the half period that
* follows each measured odd edge, or tx4 and tx6 are some other crossing.
meas tran tin4 when v(pat)=0 rise=1
meas tran tin6 when v(pat)=0 fall=2
foreach edge $&tin4 $&tin6
  let late = $edge + 200p
  meas tran ck_edge find v(ckd) at=$edge
  meas tran ck_late find v(ckd) at=$&late
  if ck_edge <= 0 or ck_late <= 0
    echo "regen: input edge at $edge s is not early in a tracking window"
    quit 1
  end
end
foreach pass 4 6
  let t_odd  = to$pass
  let t_late = to$pass + 333p
  meas tran d1o_edge find v(d1od) at=$&t_odd
  meas tran d1o_late find v(d1od) at=$&t_late
  if d1o_edge*d1o_late >= 0 or tx$pass > t_late
    echo "regen: D1O does not flip in the half period after odd edge $pass"
    quit 1
  end
end

let t_d1o_ps = 1e12*(tx4-to4)
if tx6-to6 gt tx4-to4
  let t_d1o_ps = 1e12*(tx6-to6)
end
let vsum_mv = 1000*min(abs(vo4),abs(vo6))
echo "t_d1o_ps = $&t_d1o_ps"
echo "vsum_mv = $&vsum_mv"
.endc

.end
