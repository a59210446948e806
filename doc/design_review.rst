======================================
etalon-slicer design review table
======================================

1 Scope
=======

The plan was reviewed before design work by reading and hand calculation, and the plan was fixed for
every serious finding. A second reading of the plan and the specification raised four more cases (S1 to
S4), taken here with the first-lane work. This table keeps each finding with its failing case, its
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
       lane at tt then compared 352 bits with 0 errors. The lane at ss and ff is recorded in section 5.
   * - R2
     - The tap-1 loop settled to 90%, leaving a weight on bit n-3 that the model lacked.
     - Regeneration and L1 within 150 ps from 5 mV, summing-node time constant of 30 ps or less at ss,
       and a second tap-1 weight in the model.
     - ``make bench BLOCK=settle`` at ss. See section 5 for its figures. The model's second weight is
       pending with the model.
   * - R3
     - A constant-gm reference holds gm*R, not I*R, so swings and DAC steps drift by corner and
       temperature.
     - V_ref/R currents through a res_high_po replica, constant-gm for the CTLE alone.
     - ``make bench BLOCK=bias``: I*R_L of a 400 mV res_high_po load is 410.6, 389.6 and 431.7 mV at tt,
       ss and ff, and 413.6, 410.6 and 406.7 mV at tt for -40, 27 and 105 C, inside 350 to 450 mV. The
       offset drift run (trim found at -40 C, read at 105 C and the reverse) is pending with the offset
       bench and ``make sweep``.
   * - R4
     - Tap 1 at 3.9 mV a step reached only 120.9 mV.
     - 4.2 mV a step, 130 mV full scale, 126 mV or more at every corner.
     - ``make bench BLOCK=tap1`` at ss with the real cmllatch load. See section 5.
   * - R5
     - Transmitter taps (0.801, -0.199) give 4.41 dB of de-emphasis, not 3.5 dB.
     - Taps (0.834, -0.166) in the PWL.
     - ``tests/test_tx.py`` reads 3.50 +- 0.05 dB from the PWL levels, and 4.41 dB for the wrong taps.
       Met.
   * - R6
     - The package and an undamped decap form a tank with a Q of 70 to 700.
     - About 75 pF of rail capacitance behind about 5 ohm.
     - ``make bench BLOCK=decap`` at tt, ss and ff (140 ns, 26 aggressor cycles, 20 pF of slice
       capacitance beside the decap): every rail 62.8, 66.5 and 58.8 mVpp in both windows (20 to 60 ns
       and 100 to 140 ns), 0% apart. Met. The lane's own bounce is in section 5.
   * - R7
     - wck needed the bias and the bias enable came from the sequencer on wck.
     - en from power-on, an always-on self-starting clock-path bias, and bias_ok.
     - ``make bench BLOCK=startup`` at ss and ff, vdd ramped over 1 us, en at 1.5 us: wck gives 94 edges
       in 3.0 to 3.5 us (93.75 expected) at both, ick is 39.6 and 62.5 uA with en low or high, bias_ok
       rises at 2.78 us (ss) and 2.16 us (ff). The logic-bench case with bias_ok held low is pending with
       the logic.
   * - R8
     - Tap, trim and level currents flowing during regeneration count 1.8 times their weight.
     - Every DAC current is switched with the tracking tail and dumped to vdd while regenerating.
     - ``make bench BLOCK=eqlatch`` at ss and ff. See section 5.
   * - R9
     - The clock phase from the model ignored the clock insertion delay and the summing-node lag.
     - The delays are measured per corner and the sampler uses their difference.
     - The lane's phase comes from ``make budget``, which measures the clock insertion delay at the
       latches and the pulse response at the summing node on the transistors of that corner. The phase
       sweep of ``make sweep`` is pending.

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
       Open.
   * - M2
     - A PWL that starts off differential zero leaves up to 320 mV of offset behind 100 nF.
     - ``tests/test_tx.py`` checks that the PWL starts and ends at differential zero. Met.
   * - M3
     - CI came to 35 to 40 minutes.
     - Block benches without rows run only from ``make bench``. The lane's CPU time is printed
       (``lane.cpu_s_per_bit``). The model-row fault is pending with the model.
   * - M4
     - An offset of 100 mV does not test calibration failure.
     - Pending with the logic bench (case above 110 mV, flag on a one-sided output at the last code).
   * - M5
     - Sign-sign LMS never settles, so a time-out on adaptation always fires.
     - Pending with the logic (fixed update count, no timer on ready).
   * - M6
     - An all-zero input satisfies both PRBS polynomials, and a self-synchronising checker counts an
       error three times.
     - The lane's own compare locks only on a window holding a 1 and then runs free
       (``tests/test_measure.py``). The RTL checker is pending with the logic.
   * - M7
     - With taps on, an idle-line DFE alternates and hides the offset.
     - Pending with the offset bench and the logic (taps and level at zero during the search).
   * - M8
     - The EQ_Latch stack at ss needs the CTLE output common mode within 1.53 to 1.62 V.
     - ``make bench BLOCK=ctle`` at ss: 1.5675 V. Met.
   * - M9
     - Minimum-width res_high_po loads reach 3 to 4% sigma.
     - CTLE and latch loads use 5.73 um units. The mismatch run is pending with the offset bench.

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
     - Not built yet. The sequencer must wait on a vcm-good condition, or for at least ten worst-case
       vcm time constants, before offset calibration, and a power-up run with discharged coupling
       capacitors must show it. Pending with the logic.
   * - S2
     - Trims and frozen taps drift with temperature, because the EQ_Latch data pair runs on V_ref/R
       current and its gm falls about 30% from -40 to 105 C.
     - Still open. The data pair's tail is V_ref/R in this cut. The cross-temperature offset and eye runs
       are pending with the offset bench and ``make sweep``.
   * - S3
     - Nothing coordinates the change from idle line to data between offset calibration and adaptation.
     - Not built yet. The sequencer must hold after offset calibration, with readable status, until a
       register write confirms data, and the logic bench must test late and early data. Pending with the
       logic.
   * - S4
     - The word interface has no minimum delay, so the logic can capture the next word.
     - Not built yet for the logic. The capture bench measures the deser8 output delay after wck: 210 to
       230 ps at ff and 339 to 391 ps at ss. The flow must constrain d and e with separate minimum and
       maximum input delays (minimum 0.2 ns at ff). Pending with the flow.

5 Block bench figures
=====================

The table lists the block bench figures behind the entries above, from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Bench
     - Corner
     - Figures (transient length)
   * - channel
     - all
     - loss_db 16.25 at 1.5 GHz, pads excluded (AC). Row channel_loss is refused by signoff, because the
       passive deck never uses the corner's supply, and stays open with a tool reason.
   * - term
     - tt, ss, ff
     - rl_db 21.9, 18.6, 19.2 (worst from 10 MHz to 1.5 GHz, AC). Row return_loss met. rterm_ohm 99.8,
       116.8, 84.2. cpad_ff 346, 355, 334 with the CTLE's input attached.
   * - ctle
     - tt, ss, ff
     - peaking_db 8.27, 8.18, 8.10, dc_gain_db -3.1, -3.1, -3.3, vocm 1.679, 1.568, 1.789 V (AC, three
       loads of the first EQ_Latch). Row ctle_peaking met at ss (8.17 dB with the final EQ_Latch).
   * - tap1
     - ss, tt, ff
     - max_mv 132.7, 134.3, 123.8, zero_mv 0.10, 0.10, 0.13, 32 codes, 0 non-monotonic steps (32 runs of
       3.6 clock cycles). Steps at tt: tap 2 4.07, tap 3 2.69, trim 3.04, level 5.01 mV. Rows tap1_max,
       tap1_zero, tap1_codes and tap1_monotonic met at ss.
   * - eqlatch
     - ss, ff
     - thr_err_pct 2.8 and 14.3, tap3_late_flips 0 and 0 (about 55 runs of 2 clock cycles). R8 met at ss,
       open at ff.
   * - settle
     - ss, tt, ff
     - t_d1o_ps 136, 101, 78 from a 5 mV input, w1_mv 130, 136, 125, w1_late_mv 2.6, 1.0, 2.2,
       tau_sum_ps 25.2, 19.6, 15.0 (8.7 clock cycles). R2 met at ss.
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
