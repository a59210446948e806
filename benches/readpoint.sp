readpoint bench: static input read at the end of tracking against its tracked value
* ----------------------------------------------------------------------------
* readpoint.sp  Summing-node read instant check
* ----------------------------------------------------------------------------

.include board/clock.spice
.include benches/read_instant.spice
.include benches/front.spice

* about 20 mV at the CTLE output
.param vpad = 0.056
.param sign = 1
.param vlo  = {vdd-0.4}

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}

* ---- Bias as the bias block scales it ----------------------------------------

* 16.8 mV across one EQ_Latch load and 20 mV across a 400 ohm replica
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

* the clock idles low, so the operating point holds E in tracking
Xsrc  ckinp ckinn clk_src delay=200p
Vsp   srcp  0   {2*vdd/3+sign*vpad/2}
Vsn   srcn  0   {2*vdd/3-sign*vpad/2}
Rsp   srcp  padp  50
Rsn   srcn  padn  50

* ---- Termination, CTLE, clock buffer and retiming latches --------------------

Xfront padp padn ckinp ckinn dp dn ckp ckn d1ep d1en d1op d1on d1xp d1xn vdd 0
+      front_drive

* ---- Parked tap levels -------------------------------------------------------

Vhi   hi    0  {vdd}
Vlo   lo    0  {vlo}

* ---- Pair with E under test, and the L1 latches ------------------------------

Xpair dp dn ckp ckn esp esn osp osn lo hi lo hi lo hi lo hi
+     0 0 0 0 0  0 0 0 0 0  0 0 0 0 0
+     0 0 0 0 0 0  0 0 0 0 0 0
+     ibe ibo vdd 0 eqlatch_pair
Xl1e  esp esn d1ep d1en ckn ckp il1e vdd 0 cmllatch
Xl1o  osp osn d1op d1on ckp ckn il1o vdd 0 cmllatch

* ---- Error latch -------------------------------------------------------------

Xx    dp dn xsp xsn ckp ckn lo hi lo hi lo hi
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 0 0 ibx vdd 0 eqlatch
Cwxp xsp 0 10f
Cwxn xsn 0 10f
Cwxb ibx 0 5f
Xl1x  xsp xsn d1xp d1xn ckn ckp il1x vdd 0 cmllatch

* ---- Differential probes -----------------------------------------------------

Bck   ckd   0     V = v(ckp)-v(ckn)
Bsum  sumd  0     V = v(esp)-v(esn)
Bdat  datd  0     V = v(dp)-v(dn)

* ---- Read instant as a node, for the control script --------------------------

Vtrd  trd   0     {t_read}

.control
set num_threads=1
let tracked = vector(2)
let read    = vector(2)
let input   = vector(2)
let run     = 0

* ---- Each polarity, held and clocked -----------------------------------------

* the sixth rising crossing is well clear of start-up
foreach s 1 -1
  alterparam sign = $s
  reset
  op
  let const.tracked[const.run] = v(sumd)
  let const.input[const.run] = v(datd)
  destroy

  * A 5 ps step ceiling holds read_err_pct within 0.06 points of 1 ps steps
  * at every corner. The run stops at 4.2 ns because the sixth rising crossing
  * comes by 4.01 ns (ss_rclow).
  tran 1p 4200p 0 5p
  meas tran tx when v(ckd)=0 rise=6
  meas tran lead find v(trd) at=0
  let tr = tx-lead
  meas tran vr find v(sumd) at=$&tr
  let const.read[const.run] = vr
  destroy
  setplot const
  let run = run + 1
end

* ---- Gain and error ----------------------------------------------------------

let held   = (tracked[0]-tracked[1])/2
let sample = (read[0]-read[1])/2
let vdata  = (input[0]-input[1])/2
let tracked_gain = held/vdata
let read_gain    = sample/vdata
let read_err_pct = 100*abs(sample/held-1)
let vdata_mv     = 1000*vdata
echo "vdata_mv = $&vdata_mv"
echo "tracked_gain = $&tracked_gain"
echo "read_gain = $&read_gain"
echo "read_err_pct = $&read_err_pct"
.endc

.end
