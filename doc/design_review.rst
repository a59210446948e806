======================================
etalon-slicer design review table
======================================

1 Scope
=======

The plan was reviewed before design work by reading and hand calculation, and the plan was fixed for
every serious finding. A second reading of the plan and the specification raised four more cases (S1 to
S4), taken here with the first-lane work. The first transistor lane was then read and rerun (L1 to L8), and
the plan for the remaining work was read against it (P1 to P7). This table keeps each finding with its failing case, its
severity, the fix and the test or run that covers it. Every figure below comes from the schematic
(pre-layout) through ``signoff sim`` at the corner named, unless the entry says otherwise. A run that is
not built yet is stated as pending, and each such item stands in ``signoff/pending``.

2 Serious findings
==================

The table lists the serious findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 28 22 45

   * - No.
     - Failing case
     - Fix
     - Test or run, and result
   * - R1
     - One CMOS clock edge cannot sit 1 UI after both D1E and D1O change, so strong bits were caught one
       slot early and the word slipped with amplitude.
     - R_E, D1O and R_X, which change together after the falling edge and hold 2 UI, are captured on one
       rising edge. R_X was added.
     - ``make bench BLOCK=capture`` at ss and ff: clock cml2cmos, clkdiv, three deser8 and three data
       cml2cmos, PRBS7 launched 40 ps (converter 80 ps early) and 185 ps (80 ps late) after its edge and
       at random in between, 39 words (312 bits) checked a corner, 0 word errors at ss and at ff. The
       lane at tt then compared 352 bits with 0 errors. The lane at ss and ff is recorded in section 7.
   * - R2
     - The tap-1 loop settled to 90%, leaving a weight on bit n-3 that the model lacked.
     - Regeneration and L1 within 150 ps from 5 mV, summing-node time constant of 30 ps or less at ss,
       and a second tap-1 weight in the model.
     - ``make bench BLOCK=regen`` at ss: 145 ps from the odd edge to D1O for about 5 mV. The pair deck
       (pair_tap1_settled row, section 6 P2; the slice's own settle bench repeated it and was removed). The model carries the second weight
       (``tap1_late_mv``, 2.7% of tap 1 at ss from the characterisation). Then eye_sum and model_eye, in
       the README's results.
   * - R3
     - A constant-gm reference holds gm*R, not I*R, so swings and DAC steps drift by corner and
       temperature.
     - V_ref/R currents through a res_high_po replica, constant-gm for the CTLE alone.
     - ``make bench BLOCK=bias``: I*R_L of a 400 mV res_high_po load is 410.6, 389.6 and 431.7 mV at tt,
       ss and ff, and 413.6, 410.6 and 406.7 mV at tt for -40, 27 and 105 C, inside 350 to 450 mV. The
       offset drift run (``make sweep-offset-drift``, 4 mismatch samples, trims of the blocks before the
       finger convention) read 11.82 mV worst at 105 C with trims found at -40 C and 10.05 mV the reverse,
       recorded in the sweeps document. On the fingered blocks the same run reads 8.31 and 5.64 mV, and
       with the drawn pair extracted (``make sweep``) 11.36 and 8.52 mV.
   * - R4
     - Tap 1 at 3.9 mV a step reached only 120.9 mV.
     - 4.2 mV a step, 130 mV full scale, 126 mV or more at every corner.
     - ``make bench BLOCK=tap1`` at tt, ss and ff, driven by a cmllatch and read at the read instant.
       See section 7.
   * - R5
     - Transmitter taps (0.801, -0.199) give 4.41 dB of de-emphasis, not 3.5 dB.
     - Taps (0.834, -0.166) in the PWL.
     - ``tests/test_tx.py`` reads 3.50 +- 0.05 dB from the PWL levels, and 4.41 dB for the wrong taps.
       Met.
   * - R6
     - The package and an undamped decap form a tank with a Q of 70 to 700.
     - A damped decap (56 pF of MOS gate behind 6.25 ohm, with about 20 pF of the slice's own rail
       capacitance beside it).
     - ``make bench BLOCK=decap`` at tt, ss and ff (140 ns, 26 aggressor cycles, 20 pF of slice
       capacitance beside the decap): every rail 62.8, 66.5 and 58.8 mVpp in both windows (20 to 60 ns
       and 100 to 140 ns), 0% apart. Met. The lane's own bounce is in the README results.
   * - R7
     - wck needed the bias and the bias enable came from the sequencer on wck.
     - en from power-on, an always-on self-starting clock-path bias, and bias_ok.
     - ``make bench BLOCK=startup`` at ss and ff, vdd ramped over 1 us, en at 1.5 us: wck gives 94 edges
       in 3.0 to 3.5 us (93.75 expected) at both, ick is 39.6 and 62.5 uA with en low or high, bias_ok
       rises at 2.78 us (ss) and 2.16 us (ff). The logic-bench case bias_low ends in FAILED with the bias
       flag, read back through the registers (``make logic``).
   * - R8
     - Tap, trim and level currents flowing during regeneration count 1.8 times their weight.
     - Every DAC current is switched with the tracking tail and dumped to vdd while regenerating.
     - ``make bench BLOCK=eqlatch`` at ss and ff, driven by the clock buffer and read at the read
       instant: the threshold is 14.9% off the tap-1 weight at ss and 33.2% at ff against 5%, and a
       full-code tap-3 flip 26 ps after the edge moves 2 of 4 decisions at ss and 1 of 4 at ff. Open,
       because the data pair stays on during regeneration (design notes 8.4).
   * - R9
     - The clock phase from the model ignored the clock insertion delay and the summing-node lag.
     - The delays are measured per corner and the sampler uses their difference.
     - The model bench measures the clock insertion to the read instant and the summing-node lag at each
       corner (``sampler_delay_ps`` of -4.8, -0.4 and -9.8 ps at tt, ss and ff), and the lane runs at the
       phase trained on that model. The lane at the model phase and +-1/16 UI (``make sweep``, extracted
       pair, sweeps document section 3) puts the eye's peak -1.96, -0.83 and +0.01 sixteenths of a UI from
       the model phase at tt, ss and ff, so R9 was missed at tt, where the eye still grew 1/16 UI early.
       After the model gained the CTLE's compression the rerun (sweeps document section 3.3) puts the peak
       +0.45, -0.32 and +0.40 sixteenths from the model phase, and R9 is met at every corner.

3 Minor findings
================

The table lists the minor findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - No.
     - Case and fix
     - Test or run, and result
   * - M1
     - h1 can go negative after CTLE and de-emphasis. The CTLE's zero keeps h1 between 0.2 and 0.6 of h0.
     - ``make budget``: h1/h0 at the summing node is 0.10 at tt, 0.14 at ss and 0.07 at ff. h1 stays
       positive, but the 0.2 lower bound is not met, so ``make budget`` reports a failure. A zero high
       enough to raise h1 pushed h2, h3 and the tail negative, and lower peaking misses the CTLE row.
       Open. The logic holds tap 1 at 0 without a flag when h1 is not positive.
   * - M2
     - A PWL that starts off differential zero leaves up to 320 mV of offset behind 100 nF.
     - ``tests/test_tx.py`` checks that the PWL starts and ends at differential zero. Met.
   * - M3
     - CI came to 35 to 40 minutes.
     - Block benches without rows run only from ``make bench``. The lane's CPU time is printed
       (``lane.cpu_s_per_bit``). Offset samples take about 20 s of CPU each. The model-row fault
       (``ctle_cap_outputs``) fails model_eye_mv on the model bench. CI's time is in the README.
   * - M4
     - An offset of 100 mV does not test calibration failure.
     - Logic-bench cases cal_fail_e (+120 mV) and cal_fail_x (-130 mV) end with their latch's flag,
       raised when the output still reads 112 of 128 samples on one side at code 31 (``make logic``).
   * - M5
     - Sign-sign LMS never settles, so a time-out on adaptation always fires.
     - Adaptation ends after 64 level updates and 1024 updates of everything, and READY has no timer
       (``make logic``, every bring-up case).
   * - M6
     - An all-zero input satisfies both PRBS polynomials, and a self-synchronising checker counts an
       error three times.
     - The lane's own compare locks only on a window holding a 1 and then runs free
       (``tests/test_measure.py``). The RTL checker needs a non-zero state to lock (case lock_zero) and
       counts 10 errors for 10 flipped bits (case burst, ``make logic``).
   * - M7
     - With taps on, an idle-line DFE alternates and hides the offset.
     - The offset bench and the logic search with taps and level at 0. A bench assertion checks this
       during calibration (``make logic``).
   * - M8
     - The EQ_Latch stack at ss needs the CTLE output common mode within 1.53 to 1.62 V.
     - ``make bench BLOCK=ctle`` at ss: 1.5675 V. Met.
   * - M9
     - Minimum-width res_high_po loads reach 3 to 4% sigma.
     - CTLE and latch loads use 5.73 um units. The offset bench's 30 mismatch samples at tt read 13.2 mV
       rms at the decision before trim and 5.96 mV worst after (offset_residual met).

4 Second review
===============

The table lists the cases of the second reading of the plan, which was done without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - No.
     - Case
     - Status
   * - S1
     - Offset calibration can start before the AC-coupled input common mode has charged, because
       bias_ok has no vcm input and the vcm divider needs about 200 us.
     - The sequencer waits a settle count (20480 wck cycles, 109 us) after bias_ok before calibration,
       and logic-bench case settle shows calibration starting only after it. The powerup bench
       (``make powerup``, schematic) starts with discharged coupling capacitors: when calibration starts
       the pads' common mode is still 205 to 298 mV low and takes 2.3 to 2.7 ms to come within 10 mV,
       but the CTLE's differential output is within 0.1 mV of its settled value on 12 mismatch samples
       at tt and its output common mode within 7.3 mV at every corner, so the trims are not disturbed.
       Recorded in the sweeps document, section on the input common mode after power-up.
   * - S2
     - Trims and frozen taps drift with temperature, because the EQ_Latch data pair runs on V_ref/R
       current and its gm falls about 30% from -40 to 105 C.
     - Still open. The data pair's tail is V_ref/R in this cut. The offset drift run of R3 stays inside
       12 mV on 4 samples. In the eye run with codes found at the other end (``make sweep-drift-eye``,
       sweeps document section 8) the lane at tt and 105 C keeps a 286.1 mV eye with the -40 C codes but
       gets 11 of 272 word bits wrong, and two of the four runs did not finish. The errors lie after the
       summing node, so the codes are not their cause, and the fault is not found yet.
   * - S3
     - Nothing coordinates the change from idle line to data between offset calibration and adaptation.
     - The sequencer holds in HOLD after calibration until the data present bit is written, with a
       time-out. Logic-bench cases data_early, data_late and data_none pass (``make logic``).
   * - S4
     - The word interface has no minimum delay, so the logic can capture the next word.
     - The flow constrains d and e from the wck port with a 0.20 ns minimum and a 0.40 ns maximum input
       delay. The capture bench measures the deser8 output delay after wck as 209.9 to 230.2 ps at ff and
       339.4 to 390.6 ps at ss on the schematic, and the limits are rounded outward from these. The routed
       logic holds with 0.084 ns to spare at the fast corner (flow bench, clean-clone CI runs at commits
       160c1c2 and 084876e), and its word inputs hold with 0.320 ns (the routed result of commit 438cbd5,
       which has the same worst slacks, timed again at the fast corner).

5 Review of the first lane
==========================

The table lists the findings of the reading and rerunning of the first transistor lane.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 45

   * - No.
     - Severity
     - Case and fix
     - Test or run, and result
   * - L1
     - serious
     - The eye was read at the clock crossing, where regeneration adds gain. Every summing-node figure
       is now read 50 ps before the latch clock's differential crossing, in every deck and at every
       corner.
     - ``make bench BLOCK=readpoint``: a static input of about 20 mV reads 1.65, 3.94 and 0.18% off its
       tracked value at tt, ss and ff (project row read_instant, 5% or less). The eye_sum and tap-1 rows
       are read at that instant (README results).
   * - L2
     - serious
     - The lane could not see a dead, late or wrong-signed tap. Each tap, set near 30 mV through the
       slice's own wiring, must move the even summing node by its block weight within 10%, and the lane
       prints the ISI left after the DFE per tap.
     - Rows tap1_insitu, tap2_insitu and tap3_insitu on the model bench, met at every corner (README).
       A copy with E's tap-2 and tap-3 inputs swapped read 200% at tt. The residual fit is tested on
       synthetic samples (``tests/test_lane.py``). The 19 dB transistor run with taps on and off is
       pending with ``make sweep``.
   * - L3
     - serious
     - The level DAC reached 155 mV against a data level of 189 to 211 mV, so LMS drove it to code 31.
       The level units, their switches and the clock switch were doubled. Tap-1 units went from 2.9 to
       3.35 um.
     - ``make bench BLOCK=tap1``: level full scale 296, 289 and 306 mV at tt, ss and ff, 1.39 to 1.47
       times the largest data level (208 mV at ss). Trained level codes are 19, 22 and 15 (inside the
       range at every corner, checked by every bring-up case of ``make logic``). Settling is P2.
   * - L4
     - serious
     - The error word was saved but never compared. The lane now compares each e bit with the sign of
       X's tracked summing node at the read instant, outside a 10 mV guard band, with at least 64
       compared, and also with X's resolved output.
     - Project rows lane_error_path and lane_error_compared. e follows X's resolved output on every bit
       at every corner, so the capture path works, but X resolves to 1 on tracked values down to about
       -50 mV, so lane_error_path fails at every corner (design notes 11.4, the same fault as R8). Open.
       The fixture with e stuck at 0 fails the compare (``tests/test_lane.py``).
   * - L5
     - minor
     - The channel_loss row carries its reason in the lock now.
     - The row is judged in CI, and its pending entry is gone.
   * - L6
     - minor
     - The latch benches drove data, taps and clocks through ideal levels. They now take the clock from
       clkbuf, the data through rx_term and the CTLE, and the tap inputs from cmllatch, and the ctle
       bench no longer adds 30 fF a side.
     - R8 and the tap-1 rows rerun at ss and ff (R8 above, section 7). The other block benches still use
       ideal edges behind their source resistance.
   * - L7
     - minor
     - The README now gives each command's run time, exit status and results folder, the lane prints its
       progress, and the power table comes from the ``power`` bench's measured block currents.
     - README section 1. A fresh-clone run of every README command is not done.
   * - L8
     - minor
     - The aggressor's slew node has a DC path.
     - The singular-matrix warning is gone from the lane log, but every operating point of the whole slice
       still falls back to gmin stepping in clkdiv and bias. Open.

6 Review of the plan for the remaining work
===========================================

The table lists the cases of the reading of the plan for the logic, model, corners and drawn pair.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 45

   * - No.
     - Severity
     - Case and fix
     - Test or run, and result
   * - P1
     - serious
     - Reading at the end of tracking lowers every DAC weight. Tap 1 keeps 120 mV or more at ss at the
       read instant.
     - ``make bench BLOCK=tap1`` at ss: 137.7 mV at full code (tap1_max met).
   * - P2
     - serious
     - The pair's row must hold the pair's earlier decisions equal in both runs, switch tap 1 150 ps
       after the edge in a half period 20 ps short, and read 99% or more on the schematic before the
       pair is drawn.
     - The pair deck (``benches/pair.sp``) feeds D1E and the retimed taps from latches on fixed levels,
       so both runs see the same history. On the schematic it read 99.69, 96.65 and 100.42% at tt, ss and
       ff, and 100.55, 98.63 and 100.53% after the cmllatch, tap-1 pair and latch-tail changes of design
       notes 8.7 and 12.10 (``signoff sim signoff/eqlatch_pair.toml pair --schematic``). The 99% at ss was
       not reached, the pair was drawn with the shortfall recorded, and the extracted pair reads 99.46,
       94.49 and 100.94% (``signoff run signoff/eqlatch_pair.toml``, row pair_tap1_settled), missed at ss
       and pending. The extracted pair also regenerates more slowly, so at ss D1O comes later than the
       row's 150 ps (design note 12.11).
   * - P3
     - serious
     - The wire estimates inside eqlatch fail LVS of the pair, and the E and O benches must instantiate
       the drawn pair.
     - The estimates stand beside each instance at the level above, and the pair's were removed once it
       was drawn. LVS of the pair matches (``signoff run signoff/eqlatch_pair.toml``). The tap1,
       eqlatch, readpoint, regen, clkbuf, offset and settle benches and the model's latch and settling
       decks instantiate ``eqlatch_pair``, which ``signoff/etalon.toml`` lists with its extracted
       netlist, so codes are trained on the drawn pair. The ctle bench keeps three single EQ_Latches as
       its worst-case load (design note 12.9), and X stays a schematic ``eqlatch``.
   * - P4
     - serious
     - A residual bound alone can't tell a dead tap from a healthy one.
     - As L2.
   * - P5
     - serious
     - CI would reach 31 to 42 minutes. Characterisation takes 100 to 160 CPU seconds a corner from
       operating points with the clock held in tracking, the lane sends 320 bits for 272 compared, and
       the configurations run side by side.
     - CI's wall and CPU time are in the README. The clean-clone run at commit 2b5e426 took 31 min 47 s
       and 194 CPU minutes on 8 cores, with the characterisation decks side by side, the flow on four
       threads and signoff on twelve jobs, so that run missed the 30 minutes. With
       five corners the run at commit 3890e82 took 45 min 11 s and 208 CPU minutes (section 8, V10).
   * - P6
     - minor
     - The logic bench has no corners. Its parameter sets are written by the model bench's
       characterisation and name their run.
     - ``tests/cases/model_tt.params``, ``_ss`` and ``_ff`` (``make model-params``), used by the six
       bring-up cases.
   * - P7
     - minor
     - One read instant for every deck, as L1.
     - As L1.

7 Block bench figures
=====================

The table lists the block bench figures behind the entries above, from the schematic. The rows from
cmllatch on were run on the blocks of the first lane, and the rest on the EQ_Latch of the read instant,
with the finger convention where an entry says so. The crossed corners are recorded in their own
document.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Bench
     - Corner
     - Figures (transient length)
   * - channel
     - all
     - loss_db 16.25 at 1.5 GHz, pads excluded (AC). Row channel_loss, judged in CI.
   * - term
     - tt, ss, ff
     - rl_db 21.9, 18.6, 19.2 (worst from 10 MHz to 1.5 GHz, AC), 18.64 at ss after the finger
       convention. Row return_loss met. rterm_ohm 99.8,
       116.8, 84.2. cpad_ff 346, 355, 334 with the CTLE's input attached.
   * - ctle
     - tt, ss, ff
     - peaking_db 8.34, 8.24, 8.19 without the bench's former 30 fF a side, and 8.27 at ss after the finger
       convention (AC, loaded by the EQ_Latches). vocm 1.679, 1.568, 1.789 V. Row ctle_peaking met.
   * - readpoint
     - tt, ss, ff
     - read_err_pct 1.65, 3.94, 0.18 at 50 ps before the crossing (5.8, 9.3, 1.5 at 35 ps), tracked gain
       1.194, 1.261, 1.120 (two operating points and two runs of 6.6 clock cycles). Row read_instant met.
   * - tap1
     - tt, ss, ff
     - max_mv 143.9, 137.8, 144.6 and zero_mv 0.23, 0.47, 0.01 before the finger convention, 137.7 and 0.58
       at ss after it, 32 codes and 0 non-monotonic steps at each (66 runs of 3.5 clock cycles, read at
       the read instant, tap inputs from a cmllatch). Level full scale 295.8, 289.3, 306.2 mV. Rows
       tap1_max, tap1_zero, tap1_codes and tap1_monotonic met at ss.
   * - eqlatch
     - ss, ff
     - thr_err_pct 14.9 and 33.2, tap3_late_flips 2 and 1 of 4 (about 55 runs of 2 clock cycles, clock from
       clkbuf, read instant). R8 open at both.
   * - settle
     - tt, ss, ff
     - settled_pct 99.32, 95.65, 100.36 with D1O switching 150 ps after the odd edge in a half period 20 ps
       short, tau_sum 24.1 ps at ss (AC and 4 runs of 5.5 cycles). Row tap1_settled open at ss.
   * - regen
     - tt, ss, ff
     - odd edge to D1O from about 5 mV: 106, 145, 83 ps (6.4 cycles; ss after the finger convention). R2
       met.
   * - offset
     - tt, 30 samples
     - residual_mv 5.96 worst (sample 22), offset at the decision 13.2 mV rms before trim, about 20 s of CPU
       a sample. Row offset_residual met.
   * - cmllatch
     - tt, ss, ff
     - t_dq_ps 25.0, 30.4, 20.7, swing_mv 400, 376, 414 (7 clock cycles).
   * - clkbuf
     - tt, ss, ff
     - swing_mv 416, 385, 434, t_delay_ps 59, 69, 50, tr_ps 80, 92, 71, 6.33 mA at tt (8.4 cycles, real
       fan-out). The duty error of 0.06 ps says nothing, because bench and circuit are symmetric.
   * - cml2cmos
     - tt, ss, ff
     - t_delay_ps 213, 266, 175, duty_err_ps -2.1, -5.0, -1.6 (9 cycles).
   * - clkdiv
     - tt, ss, ff
     - f_wck_mhz 187.5 at each, duty_wck_pct 50.6, 50.9, 50.4 (96 ck cycles).
   * - capture
     - ss, ff
     - 39 words checked and 0 word errors at each (90 ns, about 135 bits a stream), t_wck_q 339 to 391 ps
       at ss and 210 to 230 ps at ff. R1 met.
   * - bias
     - tt, ss, ff
     - ir_mv 410.6, 389.6, 431.7, igm_ua 50.4, 50.5, 49.8, ick_ua 49.9, 40.2, 62.5, bias_ok 1 (DC). R3
       met.
   * - decap
     - tt, ss, ff
     - 62.8, 66.5, 58.8 mVpp on each rail in both windows (140 ns). R6 met.
   * - startup
     - ss, ff
     - 94 wck edges in 3.0 to 3.5 us, bias_ok at 2.78 and 2.16 us (3.5 us, 5250 ck cycles). R7 met for
       the circuit.

8 Review of the finished specification
======================================

The finished specification was read and rerun, the README's commands were tried from a fresh clone and
CI was run on a clean clone on a loaded machine, where it ended SIGNOFF FAIL on a time-out. The table
lists the findings taken so far. V3, V5 to V9, A1 and A3 are not taken yet, and each stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 45

   * - No.
     - Severity
     - Case and fix
     - Test or run, and result
   * - V10
     - serious
     - Both configurations ran with twelve jobs each on 8 cores and the lane and model benches ran three
       decks each, so time-outs measured in wall time failed on a loaded machine. Every bench now runs
       one thread at a time, the configurations run one after the other with ``nproc`` jobs, the routed
       logic is built first on every core, and each bench's time-out is three times its CPU time or more.
       The offset samples and the lane deck got cheaper, the CTLE fault runs at one corner, and the
       slice's copy of the pair deck was removed (design notes, section 15).
     - The clean-clone ``.ci/run`` at commit 3890e82 took 45 min 11 s and 208 CPU minutes on 8 cores and
       ended SIGNOFF OPEN on both configurations. The switch-level clock's benches took it to 67 min
       13 s and 330 CPU minutes at commit f9482d3, and step ceilings, a narrower threshold search and
       one characterisation a corner shared by the lane and model benches brought it back to 44 min 34 s
       and 195 CPU minutes at commit 90d523f (design notes 16.18), and the same figures took 53 min 32 s
       and 227 CPU minutes at commit a2ab4c9. The shared characterisation has since been removed, so
       every lane and model run now characterises its own corner (design notes 16.20). Those runs
       missed the 30 minutes on 8 cores and the 180 CPU minutes. The README gives the latest run's CPU
       time by bench and its bound on 2 cores (w6).
   * - V11
     - serious
     - In a fresh clone ``make lane`` stopped after 70 s on the missing pair netlist. Every command now
       builds what it needs, and ``make ami-check`` runs the lane first when no lane eye is there.
     - Every command of README section 1 was run from a fresh clone with an empty HOME at commit
       56701ef or 5285210, and its exit status, wall and CPU time are recorded there. ``make lane``,
       ``make bench``, ``make ami-check`` (which ran the lane first), ``make model-params`` and
       ``make layout`` each built what they needed. ``make lane`` and ``make budget`` exit 2 on the pending
       rows lane_error_path and plan-M1-h1-ratio, and ``make datasheet`` exits 2 before any run with a
       message. ``make sweep`` (about 5 h) and ``make sweep-drift-eye`` (about 50 min) were not run, and
       the runs of ``make crossed`` were made four corners side by side instead of one at a time.
   * - V12
     - minor
     - ``.ci/run`` installed with one apt line that named ``magic``, which Debian 13 does not serve. It
       now installs each missing tool by its own package, refuses an ngspice older than 45 (Debian serves
       44), and stops with a message naming the tool for Magic, signoff, OpenROAD-flow-scripts at
       ``FLOW_HOME`` and the PDK at ``PDK_ROOT``.
     - ``.ci/run`` was read and run on a clean clone at commit 3890e82, where every tool was present. The
       install branch was not run, because no tool was missing on this machine, and Debian 13's packages
       of Netgen, Verilator and Icarus Verilog have not been run with the project.
   * - V13
     - minor
     - ``tool-netlist-label``, ``review-S4-word-delay`` and ``crossed-word-delay`` stood in the pending
       list though none was open, and the crossed-corner rows described blocks that have changed since.
     - The three rows were removed. ``make crossed`` was repeated on the current blocks (crossed corners
       document, section 7), the crossed rows now give those figures, and every other row of the list was
       read against the clean-clone run at commit 3890e82 and holds its figures.
   * - V1
     - serious
     - The latch clock sat at the data's own level, so the off clock switch kept 86 to 175 mV of
       overdrive and carried 10 to 28% of the tail when hot. The clock buffer now drives every latch
       switch at a switch level, 1.34 V high and 0.74 V low at 1.8 V, with 0.6 V a side, and the
       latch-tail and track-tail pull-ups are gone (design notes, section 16).
     - The offbranch bench reads the worst off-branch share of every clocked tail as 0.48, 2.23, 0.45,
       2.24 and 3.66% at tt, ss, ff, ff_hot and ss_rclow, and the smallest off-switch margin as 195.6,
       70.0, 314.8, 137.5 and 24.1 mV (clean-clone make test at commit 90d523f, with the delayed summing cut of design notes 16.15). Rows off_branch_share and off_switch_margin gate the
       corners where they are met; ss_rclow's share and the margin at ss and ss_rclow stand in the
       pending list. The cmllatch holds at every corner (hold -340.4, -245.5, -408.9, -250.5 and
       -217.7 mV, row cmllatch_hold). The lane now locks at ff_hot and ss_rclow and makes no word error
       in 272 bits there (rows lane_errors_hot and lane_bits_hot).
   * - V2
     - serious
     - Data, tap-1 and level currents left the EQ_Latch at different times, and the level DAC steered
       into outp alone. Every summing current is now steered by a standard-Vt pair of equal sides at the
       same width per mA, and the level current goes through a pair with a drain on each summing node,
       held at its positive sign, as the tap pairs are. A DAC that moves both summing nodes by half the
       level each was not built, because its standing current of half the full scale on each side would
       pull the summing nodes' common mode down by about 185 mV. The regeneration pair takes its own
       tail, so the read instant stays clear of regeneration without the pull-ups.
     - Read error 0.94, 0.85, 0.43, 2.49 and 0.71% at the five corners (readpoint bench, clean-clone make test at commit 90d523f, with the delayed summing cut of design notes 16.15).
       Runs of a scratch deck showed why the DAC currents still weigh less in the decision than at the
       read instant: a fully steered DAC current falls with its tail while the switch hands over, the data
       pair's differential current only with the square root of its tail, and regeneration picks up the
       sum while both fall (design notes 16.15). The summing switches now take the clock through a kit
       resistor, so regeneration begins before they cut. The regeneration pair's offset then counts about
       1.8 times at the summing node instead of 3, and the offset bench leaves 6.67 mV at worst on all 30
       samples (locked row offset_residual). The threshold against the tap-1 weight is still 29.3% off at
       ss and 51.1% off at ff (eqlatch bench on the extracted pair), and lane_error_path finds 41, 10 and
       46 mismatches at tt, ss and ff; both stand in the pending list. A tap-3 flip 27.4 ps after the edge
       changes 1 decision at ss (pending row tap3_late_ss), and a flip 24.8 ps after it changes none at ff.
   * - V4
     - serious
     - The cmllatch bench clocked with ideal edges at the data level into light loads, and eleven benches
       never ran in CI. The cmllatch bench and the new offbranch bench take the clock buffer's clock with
       its full fan-out and the bias block's currents, and drive D1O into R_O, a converter and the
       eqlatch pair and X as the slice wires them. The eqlatch, regen, tap1, readpoint, pair and capture
       benches take the clock buffer's clock.
     - Rows in CI: off_branch_share, off_switch_margin, latch_threshold, tap3_late, cmllatch_hold,
       cmllatch_swing, clock_swing, clock_duty, odd_decision, capture_words, capture_checked and
       startup_edges. The eqlatch rows run at ss and ff and start-up at tt only, because each corner
       of those benches costs about three and seven CPU minutes. The other benches still take their bias from
       sources that scale as the bias block does, so their operating point needs no start-up.
   * - A2
     - serious
     - A clock stage driven at the data level into a switch-level output keeps its own off device
       conducting. The buffer's first stage works at the data level from the pins, lvt followers shift
       its output down by about 0.7 V, and the second stage drives the switch level from there.
     - The clock buffer's own pairs carry at most 2.24% in their off side at every corner (offbranch
       bench, clkbuf_pct, clean-clone make test at commit 90d523f, with the delayed
       summing cut of design notes 16.15), and its swing is 555.9, 457.8, 626.1 and 517.2 mV at tt, ss,
       ff and ff_hot, and 463.3 mV at ss_rclow (row clock_swing), with a duty-cycle error under 0.1 ps.
   * - A5
     - minor
     - A clock converter fed at the switch level would add a skew against the data converters. A third
       buffer stage at the data level feeds the clock's cml2cmos.
     - The capture bench, on the buffer's own clock and with launch times from the fastest and slowest
       insertion, latch and converter delays, makes no word error in 18 words at ss (rows capture_words and capture_checked,
       clean-clone make test at commit 90d523f, with the delayed summing cut of design notes 16.15). At ff it gets 10 of 18 words wrong, most likely because its launch times span the
       insertion delay of ff and ss together, while the lane at ff finds no capture mismatch (pending row
       capture_words_ff). The centring of the edge in the window was measured
       only in a slice deck that is not kept (pending row review-A5-capture-centre).
   * - A6
     - minor
     - A constant-gm CTLE current drops more across the CTLE's loads at ss_rclow, and the EQ_Latch stack
       needs the CTLE output common mode within 1.53 to 1.62 V at the low supply. The ctle bench fed the
       CTLE a fixed 50 uA, so it never saw this. It now takes the CTLE's and the EQ_Latches' currents
       from the bias block.
     - Row ctle_common_mode at ss and ss_rclow reads 1.566 and 1.532 V on 50.5 and 84.6 uA (ctle bench,
       clean-clone make test at commit a2ab4c9). The margin at ss_rclow is 2 mV. The
       peaking reads 8.32 dB at ss on the same current (locked row ctle_peaking), and 8.0 to 8.6 dB at
       the crossed corners (crossed corners document, section 8).
   * - A4
     - serious
     - Time-outs set at three times the 8-core wall time fail on 2 cores, where the 30 offset samples take
       15 rounds instead of 4.
     - Each bench's time-out is three times the CPU time of one of its runs or more, and every run is one
       thread, so a run takes the same wall time on 2 cores as on 8. The longest run of the clean-clone
       run at commit 3890e82 was a lane at 18.0 min, against the lane's 60-minute time-out.
   * - V14
     - serious
     - Offset calibration stopped past the near edge of the latch's kickback hysteresis. It now walks
       back and ends mid-band (design notes 18).
     - Offset bench on the logic's rule, tt, 30 samples: 12.08 mV before, 10.54 mV after.
   * - V15
     - minor
     - The datasheet did not say how the clock input is biased. It now gives DC coupling at the 1.5 V
       common mode of every run.
     - Documents only, no run.

9 Review of the switch-level clock
==================================

The latch family on the switch-level clock was read against its netlists, benches and the raw files of a
clean-clone CI run, and the plan was changed for what it found. A second reading of the changed plan
added C1 to C5. The table lists the findings taken with the sharp, delayed cut. W2 and W3 are taken up
with the weights and the lane that trains itself, C4 and C5 with them, and w4 with the PVT grid; each of
them that is still open stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 45

   * - No.
     - Severity
     - Case and fix
     - Test or run, and result
   * - W1
     - serious
     - The clock buffer could not swing 0.75 to 0.95 pF on 120 ohm, so the summing switches handed over
       in about 200 ps. The buffer now makes rail-to-rail CMOS phases, and each EQ_Latch cuts its summing
       currents through two inverters of its own, so the main phase drives only the regeneration
       switch, its dump inverter and the two first cut inverters. E and O keep their level switch pair,
       which loads only the local drivers (design notes 17.1 to 17.3).
     - Offbranch bench in the clean-clone CI run at commit 977eac4, on the schematic cell, which the bench
       uses because the drawn devices carry extraction names: the cut swings 1829 to 2032 mV at clkp_s and
       clkn_s (cut_swing, met) and its edge takes 44.9 to 67.8 ps against 40 ps (cut_edge, open). On the drawn
       pair the edges come later still (design notes 17.13).
   * - W4
     - serious
     - The latch benches fed the CTLE an ideal 50 uA. Their front and the pair deck now take the CTLE's
       current from the bias block (design notes 17.8).
     - Every latch bench takes the CTLE current from the bias block. In the clean-clone CI run at commit
       977eac4 the CTLE output sits at 1.566 V at ss and 1.532 V at ss_rclow (ctle_common_mode), and the
       hot-corner rows ran on it: read_instant_hot 3.61 and 4.03% at ff_hot and ss_rclow, and the tap moves in
       the slice at most 3.25 and 7.16% there (met).
   * - W5
     - serious
     - Taps 2 and 3 changed while the cut was under way. The retiming latches open late on rclock and
       close on the main phase, so R_O moves after the cut (design notes 17.5). E's own new decision can
       still reach its tap 2 before the cut (17.7).
     - Eqlatch bench, extracted pair, in the clean-clone CI run at commit 977eac4: tap3_late and tap3_late_ss
       read no decision at ff and ss (met); tap2_late reads 2 decisions at ss and 2 at ff (open, design notes
       17.7).
   * - w2
     - minor
     - The tap-1 switches had less width per mA than the other summing switches. Every summing switch
       pair now has 6.4 to 7.1 um a mA of its full current (tap 1 5 um for 0.78 mA, the data tail
       12 um for 1.8 mA).
     - Read from the EQ_Latch netlist. The data tail hands over in 28 ps at ss (offbranch bench,
       changeover_ps, schematic, on the tree of commit 1ab3247).
   * - w3
     - minor
     - The model's tap tables drove D1O, D1E and R_O from ideal levels. The latch deck now drives them
       from the slice's own cmllatch and retiming latches, loaded as in the slice (design notes 10.6).
     - In the clean-clone CI run at commit 977eac4 the model's eye is 8.2, 8.6 and 5.5% off the lane's at tt,
       ff and ff_hot, but 32.7 and 30.3% at ss and ss_rclow on the drawn pair (model_eye, open, design notes
       17.13); on the schematic pair 9.2% at ss (tree of commit 3a9fcfa with the kept cut).
   * - w5
     - minor
     - The off-branch bench read 20 to 50 ps before the read instant, at the buffer's output. It reads
       every clocked pair at the read instant and at the switch gates, and prints the cut's edge, swing
       and delay at clkp_s and clkn_s of E, O and X.
     - In the clean-clone CI run at commit 977eac4: off_switch_margin 1235, 1377 and 1039 mV at tt, ff and
       ff_hot and 786 and 779 mV at ss and ss_rclow (met), off_branch_share 1.26 to 2.63% at four corners
       (met) and 4.11% at ss_rclow in the clock buffer's converter (open), cut_swing and cut_edge as W1.
   * - w6
     - minor
     - The ci-time row was stale.
     - Clean-clone CI runs on 8 cores vary with the machine's speed: 24 min 31 s and 123 CPU
       minutes at commit 977eac4, 22 min 53 s and 114 at c2f7dae, 51 min 18 s and 290 at 1050556 (benches
       2 to 3 times longer), and 23 min 24 s and 119 at f2e871e, whose CPU table bounds 2 cores at
       56.8 min. The latest run is within 30 minutes and about 180 CPU minutes, so the ci-time row is off
       the pending list. The run at commit 977eac4 failed on the rows of design notes 17.13, which stand
       in the pending list.
   * - w7
     - minor
     - The lane and model benches shared a pickled characterisation. The store was removed, and each
       bench characterises its own corner (design notes 16.20).
     - The clean-clone run at commit 977eac4 ran with no store, as has every run since; the README holds
       the latest run's CPU table.
   * - C1
     - serious
     - A retiming latch clocked from the later edge would also close late. The retiming latches close on
       the main phase and open on rclock, a late track clock of their own. The capture clock moved half a
       period later.
     - Capture bench with the earliest clock-to-output in the clean-clone CI run at commit 977eac4: no word of
       18 wrong at ss and 9 of 18 at ff (capture_words_ff, open); in the lane the captured e bits agreed with
       X's resolved decision at tt, ss, ff and ff_hot (error_capture_mismatches, 0 of 126).
   * - C2
     - serious
     - A regeneration pair sharing the tracking tail across two edges splits its current. The
       regeneration pair keeps a tail of its own, dumped to vdd while tracking, so regeneration starts
       with its whole current on the main phase while the summing currents still flow.
     - The odd decision of a 5 mV input reaches D1O 174.5 ps after the odd edge at ss on the drawn pair
       against 150 ps (regen bench, the clean-clone CI run at commit 977eac4; odd_decision, open), and 147.8
       ps on the schematic. On the drawn pair the regeneration tail's dump switch turns off late (design notes
       17.13).
   * - C3
     - serious
     - A later edge made by a converter can't hold its delay over corners. The cut is made by two CMOS
       inverters from the main phase. Local CML stages were tried first and were too slow (design notes
       17.1).
     - The cut follows the phase crossing by 66, 83, 49, 64 and 83 ps at tt, ss, ff, ff_hot and ss_rclow
       (offbranch bench, cut_delay_e_ps, schematic cell, on the tree of commit 3a9fcfa with the kept cut), a
       spread of 34 ps against about 10 ps (pending row review-C3-delay).
