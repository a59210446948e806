==============================
etalon-slicer sweeps
==============================

Long runs that CI does not make are recorded here with the command that made them, failures included.
Sections 1.1 to 1.3 are from the schematic (pre-layout). Every later run names its netlists, and those
taken by ``make sweep`` name the commit they ran on.

1 Offset drift over temperature
===============================

1.1 Run
-------

The offset bench searches the trim of E, O and X at one end of the temperature range, with the line idle
and every tap and level code at 0. It then moves the circuit to the other end, reads the idle summing node
again with the same codes and finds each latch's decision threshold on a slow pad triangle. The residual
is the larger distance from the idle summing node to the threshold found on the rising and the falling
half of the triangle, as in the offset_residual row. For the drift run the triangle spans 64 mV at the
pads over 40 clock periods each way, which keeps a threshold up to about 30 mV from the idle value in range
at the same resolution as the row's run.

The run takes the first four fixed-seed mismatch samples at the typical corner (tt, 1.8 V) and is made by
``make sweep-offset-drift``, which calls the following two commands and leaves its logs in
``build/sweep/``.

.. code-block:: sh

   signoff sim signoff/etalon.toml offset --corner tt --samples 4 -j 2 \
       --at temp=-40 --at temp_step=145 --at span=0.064 --at steps=40
   signoff sim signoff/etalon.toml offset --corner tt --samples 4 -j 2 \
       --at temp=105 --at temp_step=-145 --at span=0.064 --at steps=40

1.2 Results
-----------

The residual must stay at 12 mV or less in both directions (design review table, section 2, R3). The table below
gives the trim words found (sign in bit 5) and the residual of each latch at the other temperature.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 10 10 10 10 10

   * - Trim found, read
     - Sample
     - trim_e
     - trim_o
     - trim_x
     - E (mV)
     - O (mV)
     - X (mV)
     - Worst (mV)
   * - -40 C, 105 C
     - 1
     - 33
     - 33
     - 33
     - 1.79
     - 1.96
     - 6.05
     - 6.05
   * - -40 C, 105 C
     - 2
     - 6
     - 2
     - 49
     - 6.15
     - 3.34
     - 2.77
     - 6.15
   * - -40 C, 105 C
     - 3
     - 43
     - 6
     - 7
     - 3.32
     - 2.72
     - 11.82
     - 11.82
   * - -40 C, 105 C
     - 4
     - 32
     - 13
     - 34
     - 4.89
     - 7.21
     - 2.20
     - 7.21
   * - 105 C, -40 C
     - 1
     - 32
     - 33
     - 34
     - 7.34
     - 6.42
     - 1.69
     - 7.34
   * - 105 C, -40 C
     - 2
     - 10
     - 2
     - 49
     - 7.07
     - 6.43
     - 5.41
     - 7.07
   * - 105 C, -40 C
     - 3
     - 45
     - 6
     - 1
     - 3.14
     - 4.04
     - 10.05
     - 10.05
   * - 105 C, -40 C
     - 4
     - 0
     - 6
     - 33
     - 2.96
     - 3.88
     - 2.69
     - 3.88

Every sample meets 12 mV in both directions, with 11.82 mV as the worst (X of sample 3, trim found at
-40 C and read at 105 C). The margin is thin, and four samples say little about the tail of the
distribution. Note that sample 5, whose X cannot be trimmed at 27 C, was not in this run. The eye with
codes found at the other temperature has not been run.

1.3 On the fingered devices
---------------------------

The results above were taken on the blocks written with device multipliers, before every multi-finger
device became one device with nf fingers (design notes, section 7.5). The same ``make
sweep-offset-drift`` on the fingered blocks, with the same four samples and settings, reads a worst
residual of 8.31 mV (sample 2) with trims found at -40 C and read at 105 C, and 5.64 mV (sample 4) the
reverse, from 5.53 mV and 4.49 mV at best. Both directions meet 12 mV with more margin than before. The
eye with codes found at the other temperature has still not been run.

1.4 On the drawn pair
---------------------

``make sweep`` ran the same two commands again after the EQ_Latch and cmllatch changes and with
eqlatch_pair taken from its extracted layout (capacitance only), the other blocks from their schematics.
The samples and settings are those of section 1.1. The table below gives the trim words and residuals of
that run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 10 10 10 10 10

   * - Trim found, read
     - Sample
     - trim_e
     - trim_o
     - trim_x
     - E (mV)
     - O (mV)
     - X (mV)
     - Worst (mV)
   * - -40 C, 105 C
     - 1
     - 32
     - 1
     - 0
     - 9.60
     - 6.09
     - 6.35
     - 9.60
   * - -40 C, 105 C
     - 2
     - 3
     - 1
     - 42
     - 5.83
     - 3.80
     - 3.63
     - 5.83
   * - -40 C, 105 C
     - 3
     - 11
     - 3
     - 3
     - 11.36
     - 8.49
     - 6.31
     - 11.36
   * - -40 C, 105 C
     - 4
     - 35
     - 4
     - 34
     - 6.44
     - 5.88
     - 4.40
     - 6.44
   * - 105 C, -40 C
     - 1
     - 35
     - 33
     - 32
     - 6.54
     - 4.42
     - 2.97
     - 6.54
   * - 105 C, -40 C
     - 2
     - 3
     - 2
     - 41
     - 1.52
     - 5.37
     - 5.54
     - 5.54
   * - 105 C, -40 C
     - 3
     - 7
     - 1
     - 1
     - 7.06
     - 8.52
     - 7.09
     - 8.52
   * - 105 C, -40 C
     - 4
     - 37
     - 2
     - 33
     - 2.86
     - 4.09
     - 2.97
     - 4.09

Every sample meets 12 mV in both directions. The worst is 11.36 mV (E of sample 3) with the trim found at
-40 C and read at 105 C, and 8.52 mV (O of sample 3) the reverse. The margin at 105 C is as thin as in the
first run, now on E where it was on X.

1.5 On the KLU solver
---------------------

The offset bench now runs on KLU with a 40 ps ceiling on its time step, as the lane decks do (design notes,
section 15.3). ``make sweep-offset-drift`` was run again in a fresh clone at commit 5285210 with the samples
and settings of section 1.1, on the extracted pair. Both runs finished in 6.6 min of wall time and 8.4 CPU
minutes. The table below gives the trim words and residuals of that run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 10 10 10 10 10

   * - Trim found, read
     - Sample
     - trim_e
     - trim_o
     - trim_x
     - E (mV)
     - O (mV)
     - X (mV)
     - Worst (mV)
   * - -40 C, 105 C
     - 1
     - 33
     - 33
     - 33
     - 7.07
     - 3.29
     - 2.26
     - 7.07
   * - -40 C, 105 C
     - 2
     - 3
     - 2
     - 41
     - 2.83
     - 3.65
     - 3.19
     - 3.65
   * - -40 C, 105 C
     - 3
     - 11
     - 3
     - 7
     - 10.96
     - 10.61
     - 10.48
     - 10.96
   * - -40 C, 105 C
     - 4
     - 36
     - 3
     - 32
     - 5.40
     - 4.49
     - 5.42
     - 5.42
   * - 105 C, -40 C
     - 1
     - 34
     - 34
     - 32
     - 5.64
     - 7.09
     - 2.90
     - 7.09
   * - 105 C, -40 C
     - 2
     - 3
     - 2
     - 41
     - 1.52
     - 5.93
     - 5.69
     - 5.93
   * - 105 C, -40 C
     - 3
     - 5
     - 1
     - 1
     - 8.96
     - 7.99
     - 7.06
     - 8.96
   * - 105 C, -40 C
     - 4
     - 37
     - 3
     - 32
     - 3.04
     - 4.23
     - 4.82
     - 4.82

Every sample meets 12 mV in both directions. The worst is 10.96 mV (E of sample 3) with the trim found at
-40 C and read at 105 C, and 8.96 mV (E of sample 3) the reverse. Sample 3 holds the worst residual in both
runs, as it did on the sparse solver, and its trims moved by up to four codes with the solver.

1.6 On the walk out and back
----------------------------

The offset bench now walks the trim as etalon_ofscal does, out to the first crossed code and back until
the decision returns, ending on the middle code (design notes, section 18). ``make sweep-offset-drift``
was run again in a fresh clone at commit 1050556 with the samples and settings of section 1.1, on the
extracted pair, and took 8.3 min of wall time and 14.4 CPU minutes with the builds. The table below gives
the signed trim codes and the residuals of that run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 10 10 10 10 10 10

   * - Trim found, read
     - Sample
     - trim_e
     - trim_o
     - trim_x
     - E (mV)
     - O (mV)
     - X (mV)
     - Worst (mV)
   * - -40 C, 105 C
     - 1
     - -2
     - -2
     - -2
     - 3.75
     - 3.42
     - 6.08
     - 6.08
   * - -40 C, 105 C
     - 2
     - -1
     - 1
     - 1
     - 2.97
     - 5.33
     - 5.68
     - 5.68
   * - -40 C, 105 C
     - 3
     - 7
     - 1
     - 1
     - 6.87
     - 5.59
     - 9.26
     - 9.26
   * - -40 C, 105 C
     - 4
     - 1
     - 0
     - -1
     - 5.91
     - 4.01
     - 9.39
     - 9.39
   * - 105 C, -40 C
     - 1
     - -2
     - -2
     - -2
     - 7.69
     - 5.32
     - 7.55
     - 7.69
   * - 105 C, -40 C
     - 2
     - -1
     - 2
     - 0
     - 4.30
     - 4.43
     - 7.15
     - 7.15
   * - 105 C, -40 C
     - 3
     - 9
     - 1
     - 1
     - 5.56
     - 7.51
     - 7.87
     - 7.87
   * - 105 C, -40 C
     - 4
     - 2
     - -1
     - -2
     - 6.67
     - 6.58
     - 6.01
     - 6.67

Every sample meets 12 mV in both directions. The worst is 9.39 mV (X of sample 4) with the trim found at
-40 C and read at 105 C, and 7.87 mV (X of sample 3) the reverse.

2 The sweep run
===============

2.1 Parts
---------

``make sweep`` runs four parts in turn and carries on after a part fails. Each part leaves its signoff
log, its run folders and a results file in ``build/sweep/``, and exits non-zero when one of its runs
failed. A results file holds the command, the commit, the corner, the netlists (model, schematic or
extracted) and every figure printed by each run, and the records below are taken from these files.

The parts and their results files are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Target
     - Results file
     - Runs
   * - ``sweep-phase``
     - ``phase-tt.txt``, ``phase-ss.txt``, ``phase-ff.txt``
     - Lane bench at each corner with ``--at phase_sixteenths=1`` (section 3)
   * - ``sweep-channel``
     - ``channel-tt.txt``
     - Lane bench at tt with ``--at channel_db=19 --at dfe_off=1`` (section 4)
   * - ``sweep-bathtub``
     - ``model.txt``, ``bathtub.txt``, ``bathtub-tt.txt``, ``bathtub-ss.txt``, ``bathtub-ff.txt``
     - Model bench at tt, ss and ff, and the bathtub of each corner (section 5)
   * - ``sweep-offset-drift``
     - ``offset-cold.txt``, ``offset-hot.txt``
     - Offset bench of section 1, rerun only when a block, the slice, the drawn pair, the bench or the
       configuration is newer than its last good run

The channel run and the model benches share the machine, one core for the model benches and two for the
channel run's decks, and no part uses more than three cores.

2.2 Lane bench options
----------------------

The lane bench takes the options below through ``--at name=value``. signoff writes each such value into
the header of every deck as a parameter, so every option is a number. Left out, each gives the lane's own
run, which CI makes.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Option
     - Default
     - Effect
   * - ``phase_sixteenths``
     - 0
     - A value k adds decks at k/16 UI before and after the trained phase, run from the same codes
   * - ``dfe_off``
     - 0
     - 1 adds a deck with the tap 1, 2 and 3 codes at zero, trims and level as trained
   * - ``channel_db``
     - unset
     - 19 replaces the bench channel with the raised channel of the characterisation, and trains the
       logic on the model fed with that channel's pulse
   * - ``bits``
     - 320
     - Bits sent by the transmitter

One training serves every deck of a run. The decks run side by side, at most three at a time, each in its
own folder. With more than one deck every figure carries the deck's label (``eye_mv_phase_m1``,
``errors_dfe_off``), and the model eye is printed once.

2.3 The run
-----------

``make sweep`` was run once, on commit 31addb2, with at most three decks at a time. It took 79 min of wall
time. The table below gives each part's time and outcome.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 42

   * - Part
     - Wall (min)
     - CPU (s)
     - Outcome
   * - ``sweep-phase``, tt
     - 16.6
     - 2318
     - Completed (section 3)
   * - ``sweep-phase``, ss
     - 19.9
     - 2517
     - Completed (section 3)
   * - ``sweep-phase``, ff
     - 17.2
     - 2406
     - Completed (section 3)
   * - ``sweep-channel``
     - 13.7
     - 1376
     - Completed (section 4)
   * - ``sweep-bathtub``
     - 19.1
     - not recorded
     - Model benches completed, bathtub failed (below)
   * - ``sweep-offset-drift``
     - 5.9
     - not recorded
     - Both runs completed, results file of the first failed (below)

Two parts failed in their own scripts, not in a circuit. The bathtub tool was handed tap2, tap3 and the
trims as the signed integers that the training prints, while the model takes the port words with the sign
on top, so the model refused every corner (``tap2 word -4 lies outside 0..31``). The tool is now given
port words. The results reader took signoff's summary of a run with mismatch samples, whose ranges carry
``(sigma ...)``, for a failure, so the offset drift run was marked failed although every sample ran. The
reader now accepts those ranges. After the two fixes (commits 29a259f and 5108ad5, neither of which touches
a circuit or bench) ``make sweep-bathtub`` and ``make sweep-offset-drift`` were run again on their own, and
sections 1.4 and 5 are taken from those runs. During the bathtub run the working tree differed from
5108ad5 only in documents and the pending list. Both reruns gave the same figures as the first run.

3 Lane phase against the model
===============================

3.1 Run
-------

The lane trains the logic on the model once a corner and then runs three transistor decks side by side
from the same codes, with the clock source delay at the trained value and 1/16 UI (20.83 ps) before and
after it. The transistor eye must peak within 1/16 UI of the model phase (design review table, R9). The
three eyes are fitted with a parabola, and the requirement is taken as met when its peak lies within one
step of the trained phase. Each deck sends 320 PRBS7 bits through the bench channel (16.25 dB).

.. code-block:: sh

   signoff sim signoff/etalon.toml lane --corner tt --at phase_sixteenths=1
   signoff sim signoff/etalon.toml lane --corner ss --at phase_sixteenths=1
   signoff sim signoff/etalon.toml lane --corner ff --at phase_sixteenths=1

The runs were made by ``make sweep-phase`` on commit 31addb2, with eqlatch_pair extracted (capacitance
only) and every other block from its schematic. At tt the working tree differed from the commit only in
this document.

3.2 Results
-----------

The table below gives the eye at the summing node, the errors and the bits compared in each deck. The
offset is the clock source delay less the trained one. The eye is the lowest tracked one less the highest
tracked zero at the read instant, and the residual tap 1 is the least-squares weight of the previous bit in
the same samples.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 12 12 12 12

   * - Corner
     - Offset (UI)
     - Clock delay (ps)
     - Eye (mV)
     - Errors
     - Bits compared
     - Residual tap 1 (mV)
     - e bits off (of compared)
   * - tt
     - -1/16
     - 437.5
     - 249.2
     - 0
     - 272
     - 1.1
     - 58 of 121
   * - tt
     - 0
     - 458.3
     - 246.7
     - 0
     - 272
     - -7.6
     - 47 of 113
   * - tt
     - +1/16
     - 479.2
     - 242.4
     - 0
     - 272
     - -14.9
     - 34 of 110
   * - ss
     - -1/16
     - 104.2
     - 237.6
     - 0
     - 272
     - -5.6
     - 26 of 116
   * - ss
     - 0
     - 125.0
     - 236.8
     - 0
     - 272
     - -15.2
     - 21 of 114
   * - ss
     - +1/16
     - 145.8
     - 233.5
     - 0
     - 272
     - -23.4
     - 19 of 115
   * - ff
     - -1/16
     - 437.5
     - 223.0
     - 0
     - 288
     - 4.2
     - 65 of 130
   * - ff
     - 0
     - 458.3
     - 231.6
     - 0
     - 288
     - -2.6
     - 60 of 125
   * - ff
     - +1/16
     - 479.2
     - 223.2
     - 0
     - 288
     - -8.3
     - 53 of 118

The last column is the error-path check of the lane bench (e bits that disagree with the sign of X's
tracked summing node outside the 10 mV guard band), which stays open for the cause recorded in the
pending list.

The peak of the parabola through the three eyes is given in the next table, in sixteenths of a UI from the
trained phase.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 20 28

   * - Corner
     - Trained eye, model (mV)
     - Peak (1/16 UI)
     - R9 (within 1/16 UI)
     - Training CPU (s)
   * - tt
     - 336.7
     - -1.96
     - missed
     - 286
   * - ss
     - 347.8
     - -0.83
     - met
     - 284
   * - ff
     - 293.6
     - +0.01
     - met
     - 339

At tt the eye still grows at -1/16 UI, so its peak lies earlier than the phase allows and R9 is missed
there. The eye is flat near the trained phase at every corner. It moves by 2.5 mV and 4.2 mV over the
two steps at tt, which is 1.7% of the eye, and by 8.6 mV at ff. The residual tap 1 falls by 6 to 10 mV
for every step later at each corner, and at tt it is nearest zero at -1/16 UI, where the eye is largest.
No deck shows an error in its compared bits.

At ss the trained-phase deck reads 199.7 mVpp of supply bounce against 60.7 mVpp in the other two decks.
The whole excursion is one time point at 80.42 ns, where vdd falls to 1.538 V and returns. It has not
been examined further.

3.3 Rerun with the compressing CTLE in the model
-----------------------------------------------

The model gained the CTLE's compression (design notes, note 14.1), which changed the trained codes, so
``make sweep-phase`` was run again. The runs started on commit 42caa9b, and the results files name
894d2c1, whose later commits touched only the Makefile, documents and the pending list. The same netlists
were used (eqlatch_pair extracted, every other block schematic), 320 bits a deck. The table below gives
each deck as in section 3.2.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 12 12 12 12

   * - Corner
     - Offset (UI)
     - Clock delay (ps)
     - Eye (mV)
     - Errors
     - Bits compared
     - Residual tap 1 (mV)
     - e bits off (of compared)
   * - tt
     - -1/16
     - 437.5
     - 247.3
     - 0
     - 272
     - 11.1
     - 34 of 100
   * - tt
     - 0
     - 458.3
     - 280.3
     - 0
     - 272
     - 2.3
     - 20 of 89
   * - tt
     - +1/16
     - 479.2
     - 278.7
     - 0
     - 272
     - -5.0
     - 17 of 94
   * - ss
     - -1/16
     - 145.8
     - 298.7
     - 0
     - 272
     - 5.7
     - 12 of 103
   * - ss
     - 0
     - 166.7
     - 302.9
     - 0
     - 272
     - -1.3
     - 9 of 105
   * - ss
     - +1/16
     - 187.5
     - 284.5
     - 0
     - 272
     - -7.0
     - 8 of 110
   * - ff
     - -1/16
     - 437.5
     - 219.1
     - 0
     - 272
     - 9.6
     - 27 of 94
   * - ff
     - 0
     - 458.3
     - 242.5
     - 0
     - 272
     - 2.7
     - 15 of 83
   * - ff
     - +1/16
     - 479.2
     - 239.8
     - 0
     - 272
     - -3.1
     - 15 of 89

The trained codes and the peak of the parabola are given in the next table. The codes are tap 1, tap 2,
tap 3 and the level (every trim trained to 0).

.. list-table::
   :header-rows: 1
   :widths: 10 22 18 16 16 18

   * - Corner
     - Codes
     - Trained eye, model (mV)
     - Model against lane
     - Peak (1/16 UI)
     - R9 (within 1/16 UI)
   * - tt
     - 6, -3, -4, 16
     - 308.0
     - 9.9%
     - +0.45
     - met
   * - ss
     - 6, -2, -6, 19
     - 321.9
     - 6.3%
     - -0.32
     - met
   * - ff
     - 4, -3, -3, 13
     - 268.9
     - 10.9%
     - +0.40
     - met

With the new model the transistor eye peaks within half a step of the trained phase at every corner, so
R9 is met, and the trained phase gives the largest eye of the three decks at every corner. The eye at
the trained phase rose by 33.6, 66.1 and 10.9 mV at tt, ss and ff against section 3.2.

4 Decision feedback on the 19 dB channel
========================================

4.1 Run
-------

The bench channel is replaced by the raised channel that the characterisation builds, the same ladder
designed for 19.00 dB of loss at 1.5 GHz. The logic is trained on the model fed with that channel's
pulse, and two decks then run side by side at the trained phase, one with the trained codes and one with
the tap 1, 2 and 3 codes at zero and the trims and level as trained. The run was made at tt by ``make
sweep-channel`` on commit 31addb2, with eqlatch_pair extracted (capacitance only) and the other blocks
from their schematics.

.. code-block:: sh

   signoff sim signoff/etalon.toml lane --corner tt --at channel_db=19 --at dfe_off=1

4.2 Results
-----------

The table below compares the two decks, with the eye and residual taps found as in section 3.2.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Figure
     - DFE on
     - DFE off
   * - Codes tap1, tap2, tap3, lvl
     - 10, -1, -4, 15
     - 0, 0, 0, 15
   * - Errors
     - 0
     - 0
   * - Bits compared
     - 272
     - 272
   * - Eye at the summing node (mV)
     - 226.4
     - 156.7
   * - Residual tap 1, 2, 3 (mV)
     - -6.6, 2.3, 5.3
     - 43.5, 0.0, -4.9
   * - Model eye at the trained codes (mV)
     - 279.0
     - not computed
   * - Energy (pJ/bit)
     - 16.0
     - 15.5

The feedback adds 69.8 mV to the eye, which is 31% of the eye with it on, and it takes the residual
tap 1 from 43.5 mV to -6.6 mV. Without it the lane still makes no error in 272 bits, so at tt this
channel does not need the DFE for the bits compared here. The model eye is 23.2% above the transistor eye
with the DFE on.

4.3 Rerun with the compressing CTLE
-----------------------------------

``make sweep-channel`` was run again with the model's CTLE compression, starting on commit 38895ca (the
logic before its timing pipeline). The table below compares the two decks of that run.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Figure
     - DFE on
     - DFE off
   * - Codes tap1, tap2, tap3, lvl
     - 8, -1, -3, 14
     - 0, 0, 0, 14
   * - Errors
     - 0
     - 0
   * - Bits compared
     - 272
     - 272
   * - Eye at the summing node (mV)
     - 242.4
     - 156.7
   * - Residual tap 1, 2, 3 (mV)
     - 3.1, 2.3, 3.1
     - 43.5, 0.0, -4.9
   * - Model eye at the trained codes (mV)
     - 253.6
     - not computed

The feedback now adds 85.7 mV to the eye, 35% of the eye with it on, and leaves every residual tap at
3.1 mV or less. The model eye is 4.6% above the transistor eye with the DFE on, against 23.2% in the first
run.

5 Statistical eye and bathtub
=============================

5.1 Run
-------

The model bench characterises the blocks of each corner, trains the logic on the model and prints the
model's horizontal eye at an error rate of 1e-12 (``model.heye_ui``). The rate is worked out from the
pulse at the trained codes, with equiprobable bits, decisions taken as correct in the feedback, 1.5 mV
rms Gaussian noise at the summing node and 0.015 UI rms Gaussian random jitter on the sampling instant.
The bathtub of each corner is the same rate scanned across the UI. ``build/model/bathtub`` writes it from
the corner's parameter file, trained codes and phase, and ``sweep/bathtub.py`` draws the figure and checks
that the opening of every curve at 1e-12 agrees with the trained ``heye_ui`` within 0.01 UI.

.. code-block:: sh

   signoff sim signoff/etalon.toml model --corner tt,ss,ff -j 1
   python -m sweep.bathtub tt=build/sweep/model/spec/model/tt ss=build/sweep/model/spec/model/ss \
       ff=build/sweep/model/spec/model/ff --curves build/sweep --out doc/bathtub.png

The figures below are from the model, with parameters from the characterisation of each corner
(eqlatch_pair extracted, capacitance only, and the other blocks from their schematics).

5.2 Results
-----------

The specification asks for a horizontal eye of 0.30 UI at 1e-12 and for a rate below 1e-12 on the raised
19 dB channel. The table below gives both, with the model eye at the trained codes.

.. list-table::
   :header-rows: 1
   :widths: 12 18 22 24 24

   * - Corner
     - Trained phase (ps)
     - Model eye (mV)
     - Horizontal eye at 1e-12 (UI)
     - Lowest log10 rate, 19 dB
   * - tt
     - 458.3
     - 336.7
     - 0.660
     - below -40
   * - ss
     - 125.0
     - 347.8
     - 0.597
     - below -40
   * - ff
     - 458.3
     - 293.6
     - 0.704
     - below -40

Every corner meets both. The rate on the 19 dB channel is found at the codes trained on the bench
channel, and it is held at the model's floor of 1e-40.

The bathtub curves are drawn below against the sampling instant, with zero at the trained phase.

.. figure:: bathtub.png
   :width: 70%

   Model bathtub at tt, ss and ff (``make sweep-bathtub``, model).

The opening at 1e-12 is not centred on the trained phase. Its middle lies 0.03 to 0.06 UI later at every
corner, because the training picks the phase of the largest vertical eye and not the middle of the
timing margin.

5.3 Rerun with the compressing CTLE
-----------------------------------

``make sweep-bathtub MODEL_JOBS=2`` was run again after the model gained the CTLE's compression, on
commit 38895ca (the logic before its timing pipeline, which leaves the trained codes unchanged). The
bathtub figure above comes from this run. The table below gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 12 18 22 24 24

   * - Corner
     - Trained phase (ps)
     - Model eye (mV)
     - Horizontal eye at 1e-12 (UI)
     - Lowest log10 rate, 19 dB
   * - tt
     - 458.3
     - 308.0
     - 0.644
     - below -40
   * - ss
     - 166.7
     - 321.9
     - 0.584
     - below -40
   * - ff
     - 458.3
     - 268.9
     - 0.698
     - below -40

Every corner still meets both, and the horizontal eye at 1e-12 is 0.01 to 0.02 UI narrower than in the
first run.

6 Input common mode after power-up
===================================

6.1 Run
-------

The powerup bench (``benches/powerup.sp``) ramps vdd in 1 us with both 100 nF coupling capacitors
discharged, while the transmitter holds an idle line at its own 0.9 V common mode through 50 ohm a side.
It holds the bias block, rx_term and the CTLE with its latch load, so the termination's divider must move
both capacitors to vcm - 0.9 V through its 4 kohm source. Offset calibration starts 20480 wck cycles
(112 us) after bias_ok, at the sequencer's default settle count. The bench reports the pad and CTLE
output common mode and the CTLE's differential output at that instant against their values at 4 ms.
``make powerup`` runs it at tt, ss and ff and on 12 fixed-seed mismatch samples at tt (schematic bias,
rx_term and CTLE, 3 CPU s a run, commit 07d3aac).

6.2 Results
-----------

The table gives the errors at the start of calibration and the settling times.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Run
     - Pad common mode (mV)
     - CTLE output common mode (mV)
     - CTLE differential output (mV)
     - Pad within 10 mV (ms)
     - Pad within 1 mV (ms)
     - CTLE output within 1 mV (ms)
   * - tt
     - -253.6
     - 5.18
     - 0
     - 2.56
     - 3.61
     - 1.21
   * - ss
     - -205.1
     - 7.29
     - 0
     - 2.69
     - 3.68
     - 1.54
   * - ff
     - -297.8
     - 4.20
     - 0
     - 2.34
     - 3.46
     - 0.98
   * - tt, 12 samples
     - -255.7 to -252.1
     - 4.65 to 5.77
     - -0.096 to 0.061
     - 2.56 to 2.57
     - 3.61 to 3.62
     - 1.15 to 1.28

The pad common mode is still 205 to 298 mV low when calibration starts, and it takes 2.3 to 2.7 ms to
come within 10 mV. The CTLE's tail holds its current over that range, so its output common mode is
within 7.3 mV and its differential output, which carries the CTLE's own mismatch offset (-1.47 to
2.88 mV on the samples), is within 0.1 mV of its settled value. Offset calibration at the default settle
count is therefore not disturbed by the slow input common mode, and the 112 us count stands.
``make powerup`` was run again from a fresh clone at commit 5285210 and read the same pad errors at the
start of calibration (-253.6, -205.1 and -297.8 mV at tt, ss and ff) in 3.8 min of wall time.

7 Clock duty cycle at the latches
=================================

The settling rows and the pair deck allow the clock's half period at the latches to be 20 ps short. The
clkbuf bench drives the clock buffer from the bench clock through 50 ohm and loads it with the three
EQ_Latches, six cmllatches and the clock converter, and its duty_err_ps is the high time of ckp - ckn
less half the period. ``make sweep-duty`` runs it on 30 fixed-seed mismatch samples at tt and with a
source whose high half is 10 ps long or short at each corner (schematic clkbuf and loads, commit 07d3aac).

The table gives the duty-cycle error at the buffer's output.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - Source exact, nominal devices
     - -0.09
     - not run
     - not run
   * - Source 10 ps short
     - -10.18
     - -10.15
     - -10.14
   * - Source 10 ps long
     - 10.00
     - 10.28
     - 9.93
   * - Source exact, 30 mismatch samples
     - -3.38 to 6.24 (sigma 2.53)
     - not run
     - not run

The buffer passes a source duty-cycle error through unchanged, and its own mismatch adds 2.5 ps rms, so
the 20 ps budget holds for a source error of up to about 12 ps with three sigma of mismatch on top.
``make sweep-duty`` was run again from a fresh clone at commit 5285210 and gave the same figures to the
digits above (25.5 min of wall time, 51.4 CPU minutes).

8 Eye with codes from the other temperature end
================================================

8.1 Run
-------

The EQ_Latch data pair runs on a V_ref/R current, so its gain falls with temperature, and trims and taps
found at one end of the range may not suit the other (design review table, section 4, S2). ``make
sweep-drift-eye`` first runs the lane at tt with the temperature at -40 C and at 105 C, each training its
own codes on the model of that temperature. It then runs the transistor deck at each end with the codes
and clock phase trained at the other end, given through ``--at code_<name>=N --at given_phase_ps=P``,
which skips the training. Each deck sends 320 bits (eqlatch_pair extracted, the other blocks schematic).
The runs started on commit 42caa9b, and the cross runs were made by ``make sweep-drift-cross`` after
commit e00dd28 had fixed the folder names it reads. The cross run at -40 C was started by hand with the
codes that the 105 C run printed while training, because that run stopped before printing its figures.

8.2 Results
-----------

The table below gives each run. The codes are tap 1, tap 2, tap 3 and the level, and every trim trained
to 0 at both ends.

.. list-table::
   :header-rows: 1
   :widths: 18 18 14 12 12 26

   * - Deck temperature
     - Codes and phase from
     - Codes, phase (ps)
     - Eye (mV)
     - Errors
     - Outcome
   * - -40 C
     - -40 C
     - 3, -2, -3, 16 at 500.0
     - 270.6
     - 0 of 283
     - completed, model eye 294.4 mV (8.8% above)
   * - 105 C
     - 105 C
     - 7, -3, -6, 17 at 125.0
     - none
     - none
     - time step too small at tap1_4 at 35.4 ns (design notes, note 12.14)
   * - 105 C
     - -40 C
     - 3, -2, -3, 16 at 500.0
     - 286.1
     - 11 of 272
     - completed with errors
   * - -40 C
     - 105 C
     - 7, -3, -6, 17 at 125.0
     - none
     - none
     - stopped after 40 CPU minutes without finishing; the operating point failed gmin and source
       stepping and the transient slowed

With the codes found at -40 C the lane at 105 C keeps a 286.1 mV summing-node eye, yet 11 of its 272
word bits are wrong, and the same deck with its own 105 C codes stopped on a time step. A shorter deck at
105 C with its own codes and the damped trapezoidal rule (160 bits, design notes, note 12.14) gave 3 errors
in 112 bits with a 252.0 mV eye. The errors therefore come from the path between the EQ_Latch decision
and the word at tt and 105 C, not from the codes (design notes, note 14.11), and S2 stays open until that
fault is found.

9 Lane over process, supply and temperature
===========================================

9.1 Run
-------

The transistor lane runs at every point of a grid of process (tt, ss and ff), supply (1.71, 1.8 and 1.89
V) and temperature (-40, 27 and 105 C). ss points keep the slow corner's high resistors and capacitors,
and ff points the fast corner's low ones. Each point characterises its blocks, trains the logic on that
point's model and sends 320 bits of PRBS7 through the slice with the trained codes and phase, as the lane
bench does in CI. ``make sweep-pvt`` runs the 27 points eight at a time, one thread each, with the command
below, and writes ``build/sweep/pvt.txt`` through ``sweep/collect.py``, then the table and the plot
through ``sweep/pvt.py``.

.. code-block:: sh

   signoff sim signoff/etalon.toml lane --corner tt,ss,ff --at vdd=1.71,1.8,1.89 \
       --at temp=-40,27,105 -j 8 --out build/sweep/pvt

9.2 Results
-----------

The table lists every point with its word errors, the summing-node eye, the energy per bit and the
weaker rail's bounce. "none" marks a figure that the run did not print, because its transient stopped.

.. include:: pvt_table.rst

.. image:: pvt_eye.png

The table comes from a run in a fresh clone at commit 3df053a, the latch on CMOS clock phases with the
drawn pair, in which all 27 points ran through; each took 7 to 30 minutes on one thread, eight at a time,
and the run took about 50 minutes. The two points that had stopped on a time step at commit 5f1877b (ss,
1.8 V, -40 C and tt, 1.89 V, -40 C) now run through with no word error. Three points made word errors
with the summing-node eye open: tt, 1.8 V, 105 C (1 of 247 bits), ss, 1.71 V, 27 C (2 of 248) and ss,
1.89 V, 105 C (1 of 248). Eyes run from 223.8 mV (ff, 1.71 V, 105 C) to 305.6 mV (ss, 1.8 V, -40 C). The
ss, 1.71 V, 105 C point is the locked ss corner and repeats CI's figures (224.2 mV, no error). The lane
must make no word error anywhere in the range, so this stays open (pending row review-V5-range-grid);
design notes 17.13 give the decision on the drawn pair that follows a node moving after the read instant,
which is the likely cause, though these three points were not probed.

