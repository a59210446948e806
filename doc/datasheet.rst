==============================
etalon-slicer datasheet
==============================

1 Design
========

etalon-slicer is a 3 Gb/s NRZ receiver slice for a backplane lane, built on SKY130 at 1.8 V. It takes
the two pads of a differential lane and delivers a 16-bit word at 187.5 MHz, which the control logic
widens to 32 bits at 93.75 MHz. The slice is half-rate. An even and an odd EQ_Latch sample the output
of the CTLE on the two edges of a 1.5 GHz clock, and each EQ_Latch carries its three-tap
decision-feedback summer at its own output nodes, as in the embedded DFE of Li, Wang and Kwasniewski,
"DFE architectures for high-speed backplane applications" (Electronics Letters, 2005, Fig. 2). Only the
tap-1 loop is timing critical, and it closes within one UI.

Every analog block is CML, built from nfet_01v8_lvt pairs, res_high_po loads and the PDK's capacitors.
Tail and DAC currents are set as V_ref/R through a res_high_po replica of the load, so swings and DAC
steps hold over process and temperature. The CTLE alone runs on a constant-gm current, because its gain
must hold. The control logic calibrates the offset of each latch and trains the taps and the error
level by sign-sign LMS.

1.1 Block diagram
-----------------

The figure shows the data path, the tap wiring, the capture path and the clock path.

.. code-block:: text

   padp/padn - rx_term - ctle -+- eqlatch E - cmllatch L1E - D1E - cmllatch R_E - cml2cmos - deser8 - d[0,2..14]
                               |   taps D1O, D1E, R_O
                               +- eqlatch O - cmllatch L1O - D1O ------------------ cml2cmos - deser8 - d[1,3..15]
                               |   taps D1E, D1O, R_E      +- cmllatch R_O
                               +- eqlatch X - cmllatch L1X - cmllatch R_X --------- cml2cmos - deser8 - e[7:0]
                                   taps as E, level DAC on
   ckinp/ckinn - clkbuf -+- switch-level clock to 3 eqlatch, 6 cmllatch
                         +- data-level clock - cml2cmos - clkdiv - ck2, ck4, wck
   bias - V_ref/R currents, always-on clock-path currents, constant-gm CTLE current, bias_ok
   decap - damped rail capacitance

The even branch decides bit 2k on the rising clock edge and the odd branch bit 2k+1 on the falling edge.
An EQ_Latch tracks while its clock is low and decides on the rising edge. The data, tap, trim and level
currents are cut by that one edge through switch pairs of equal width per mA, whose gates take the clock
through a kit resistor, so the cut comes after regeneration has begun; the regeneration pair takes its
current from a tail of its own. Every latch switch takes its clock at a switch level, 1.34 V high
and 0.74 V low at 1.8 V, so an off switch sits below its threshold when hot. The slave latch L1 holds
each decision for 2 UI and drives tap 1 of the other branch and tap 2 of its own. The retiming latch R
drives tap 3. The error latch X samples with the even branch against the level DAC. R_E, D1O and R_X change together after the falling
edge, so one rising edge of the CMOS clock captures all three. Bit d[0] is the earliest bit of the word.

1.2 Blocks
----------

The slice is made of the leaf blocks below. Each is a hand-written SPICE subcircuit of the PDK's
devices, and the even and odd EQ_Latches form the drawn cell eqlatch_pair.

==========  =====  =================================================================================
Block       Count  Function
==========  =====  =================================================================================
rx_term     1      2 x 50 ohm res_high_po to vcm, ESD diodes, 2/3 vdd divider with MIM decoupling
ctle        1      one-stage CML CTLE, lvt pair, split tails, R parallel C source degeneration
eqlatch     3      CML latch with data pair, three tap pairs, trim and level DACs, all cut by one edge
cmllatch    6      slave latches L1 and retiming latches R
clkbuf      1      100 ohm input termination, data-level stage, followers, switch-level latch clock stage,
                   data-level stage for the clock's cml2cmos
cml2cmos    4      CML to CMOS for R_E, D1O, R_X and the clock
clkdiv      1      TSPC divide by 2, 4 and 8, wck driver
deser8      3      1:8 TSPC deserialiser with output register on wck
bias        1      V_ref/R replica currents, always-on clock-path branch, constant-gm current, bias_ok
decap       1      56 pF of MOS gate behind 6.25 ohm
==========  =====  =================================================================================

2 Operating conditions
======================

The slice is specified over the conditions below. The figures of section 6 are given at the five
corners tt, ss, ff, ff_hot and ss_rclow. The two hot corners join the supply's low end and 105 C with low
resistors and capacitors.

====================  ==================================================================
Condition             Value
====================  ==================================================================
Supply vdd            1.8 V +- 5%
Temperature           -40 to 105 C
Corner tt             1.8 V, 27 C, typical devices
Corner ss             1.71 V, 105 C, slow devices, resistors and capacitors high
Corner ff             1.89 V, -40 C, fast devices, resistors and capacitors low
Corner ff_hot         1.71 V, 105 C, fast devices, resistors and capacitors low
Corner ss_rclow       1.71 V, 105 C, slow devices, resistors and capacitors low
Data rate             3 Gb/s NRZ
Clock at ckinp/ckinn  1.5 GHz differential into 100 ohm, DC-coupled. The input has no
                      common-mode bias of its own and was driven at a 1.5 V common mode in
                      every run.
Input coupling        AC, off chip (100 nF a side in every run)
====================  ==================================================================

Offset calibration must run with the line idle. The link partner must hold electrical idle from
power-up until the data present bit of the CTRL register is written, because the trim cancels the CTLE
and latch offset together and a data pattern at the pads would bias the search. After power-up the
AC-coupled input common mode takes 2.3 to 3.7 ms to settle through the 4 kohm divider. Calibration starts
after the SETTLE state's 20480 wck cycles (112 us after bias_ok), when the pads are still about 250 mV low,
but the CTLE holds its output common mode within 7.3 mV and its differential output within 0.1 mV of their
settled values, so the trims are not disturbed (sweeps document, section 6, schematic).

Every lane figure was simulated in the bench environment below, which is not part of the IP.

===========  ===========================================================================================
Item         Value
===========  ===========================================================================================
Transmitter  PRBS7 (seed 90), 800 mVppd into 100 ohm, 50 ohm a side, 60 ps edges, taps 0.834 and -0.166
Channel      RLGC ladder with skin and dielectric loss and two connectors, bulk delay in a lossless line
Pads         200 fF at each pad
Package      1 nH and 10 mohm in vdd and in vss
Aggressor    15 mA steps between on-chip vdd and vss with 500 ps edges, on wck
Clock        1.5 GHz, 600 mVppd into 100 ohm at a 1.5 V common mode, DC-coupled, 50 ohm a side,
             80 ps edges, phase trained on the model
===========  ===========================================================================================

The channel is the project's own model, and its loss at 1.5 GHz is the channel_loss row of section 6.
No compliance with a standard is claimed.

3 Pins and ports
================

3.1 Slice
---------

The table lists the ports of the slice (rx_slice). Codes are CMOS levels, most significant bit first,
and a bus x[4:0] is written x_4 to x_0 in the netlists.

==============  =========  ========================================================================
Port            Direction  Function
==============  =========  ========================================================================
padp, padn      in         differential data from the pads, terminated 50 ohm each to vcm
ckinp, ckinn    in         1.5 GHz clock, DC-coupled at 1.5 V common mode, terminated 100 ohm
                           differentially
en              in         bias enable from the chip's power-on, never from the logic
bias_ok         out        asserted when the bias currents are up
tap1[4:0]       in         tap-1 weight, unsigned
tap2[4:0]       in         tap-2 weight, sign in bit 4 and 4 bits of magnitude
tap3[4:0]       in         tap-3 weight, sign in bit 4 and 4 bits of magnitude
trim_e[5:0]     in         offset trim of E, sign in bit 5 and 5 bits of magnitude
trim_o[5:0]     in         offset trim of O, same coding
trim_x[5:0]     in         offset trim of X, same coding
lvl[4:0]        in         error level of X, unsigned
wck             out        187.5 MHz word clock, running whenever the clock input is present
d[15:0]         out        data word on wck, even bits from E, odd bits from O, d[0] earliest
e[7:0]          out        error word on wck, from X
vdd, vss        supply     1.8 V supply and ground
==============  =========  ========================================================================

A tap code with sign 0 lowers outp - outn by its weight when the tap's p input is high. The clock path
runs whenever ckin is present, so wck exists before the logic leaves reset.

3.2 Control logic
-----------------

The table lists the ports of the control logic (etalon_ctrl), which runs on wck.

===================  =========  ===================================================================
Port                 Direction  Function
===================  =========  ===================================================================
wck                  in         word clock from the slice
rst_n                in         reset, asserted low asynchronously and released through two flops
bias_ok              in         from the slice, through its own two-flop synchroniser
d[15:0], e[7:0]      in         data and error words from the slice
tap1 to lvl          out        codes to the slice, in the slice's encodings
word[31:0]           out        two data words, the older in the low half, word[0] earliest
word_strobe          out        marks each new 32-bit word, at 93.75 MHz
reg_addr[3:0]        in         register address
reg_write            in         register write strobe, sampled on wck
reg_wdata[15:0]      in         register write data
reg_rdata[15:0]      out        register read data, one cycle after the address
ready                out        asserted in READY
failed               out        asserted in FAILED
===================  =========  ===================================================================

4 Registers
===========

The register block holds 16-bit registers. Writes take effect on the next rising edge of wck, and
read data arrives one cycle after the address. The table gives the map.

=======  ========  ======  ===================================================================================
Address  Name      Access  Contents
=======  ========  ======  ===================================================================================
0x0      CTRL      rw      [0] data present, [1] PRBS15 (0 selects PRBS7), [2] restart, [3] clear errors
0x1      STATUS    ro      [3:0] state, [4] ready, [5] failed, [6] locked, [7] bias_ok
0x2      FLAGS     ro      failure flags, one bit a cause (table below)
0x3      OVERRIDE  rw      [6:0] take tap1, tap2, tap3, trim_e, trim_o, trim_x and lvl from the registers
0x4      TAP1      rw      write sets the override value, read gives the code at the port
0x5      TAP2      rw      as TAP1
0x6      TAP3      rw      as TAP1
0x7      TRIM_E    rw      as TAP1
0x8      TRIM_O    rw      as TAP1
0x9      TRIM_X    rw      as TAP1
0xA      LVL       rw      as TAP1
0xB      ERRORS    ro      bit errors since lock or the last clear, saturating at 0xFFFF
0xC      SETTLE    rw      settle count in wck cycles, 20480 at reset
0xD      UPDATES   ro      LMS updates of the last stage
=======  ========  ======  ===================================================================================

Restart and clear errors return to 0 by themselves, and CTRL reads back bits 0 and 1 only. The table
gives the bits of FLAGS.

===  ==================================================
Bit  Cause
===  ==================================================
0    bias_ok not asserted in time
1    calibration timed out
2    E beyond the trim range
3    O beyond the trim range
4    X beyond the trim range
5    data present not written in time
6    error level not converged in time
7    adaptation not finished in time
8    checker not locked in time
===  ==================================================

5 Bring-up and training
=======================

After reset the sequencer steps through the states below. A state that times out raises its flag and
stops in FAILED, and only a restart or a reset leaves FAILED. The table gives the state codes read in
STATUS and the time-outs.

=====  ======  ====================================================================  ======================
Code   State   Leaves when                                                           Time-out (wck cycles)
=====  ======  ====================================================================  ======================
0      BIAS    bias_ok is asserted                                                   65536
1      SETTLE  the settle count has passed, for the AC-coupled common mode           the count itself
2      CAL     E, O and X are trimmed                                                4096
3      HOLD    data present is written                                               262144
4      LEVEL   64 updates of the error level                                         16384
5      ADAPT   1024 updates of every tap and the level                               131072
6      LOCK    the checker locks                                                     4096
7      READY   never                                                                 none
8      FAILED  restart or reset                                                      none
=====  ======  ====================================================================  ======================

Offset calibration trims each latch with the taps and level at 0, deciding each code by a majority of
128 samples. The trim walks one code at a time away from the side read at code 0, turns at the first
code whose decision has crossed and walks back until the decision returns. It ends on the middle code of
those two, so the idle summing node sits in the middle of the hysteresis that L1 kickback gives the
latch. A latch that is still one-sided at full code, or does not return before the other end, sets its
flag. After data present is written the
error level is started, and then sign-sign LMS adapts taps 1 to 3 and the level from the even samples
whose decision is 1. Each code ends on the mean of its last 256 updates. Tap 1 has no sign, so it is
held at 0 without a flag when an update would take it below 0. The checker locks on a non-zero PRBS7 or
PRBS15 state and then counts bit errors against a free-running reference.

In every lane run of section 6 the codes and the clock phase were trained by the RTL on the C++ model
of the same corner, and the transistor slice then ran with them. The training trace below comes from
``make logic-trace`` on the tt model parameters.

.. image:: training_trace.png
   :alt: Training trace at tt

6 Performance
=============

6.1 Runs and sources
--------------------

Every figure in this section is written by doc/datasheet.py from the values that signoff recorded in
the runs below, and names its run by the label in the Run column. The transistor figures were
simulated in ngspice with the PDK's models.

.. include:: datasheet_figures.rst
   :start-after: .. begin runs.
   :end-before: .. end runs.

The Source column says what each figure was simulated on, as the table explains.

===========================  ===================================================================================
Source                       Meaning
===========================  ===================================================================================
schematic                    transistors, every block on its schematic with junction areas and wire estimates
extracted pair               transistors, eqlatch_pair from its extracted layout (capacitance only), every other
                             block, the error latch X included, on its schematic
model                        the C++ model, with parameters measured on that corner's extracted-pair runs
model, extracted pair        the model compared with the transistor lane
bench channel                the passive channel model of the bench
RTL                          the logic in Verilator with the model, and the Icarus reset test
routed logic                 the OpenROAD flow on sky130_fd_sc_hd, slow and fast corners
IBIS file, schematic         the IBIS file against the transistors of rx_term
AMI model, extracted pair    the IBIS-AMI object against the transistor lane
===========================  ===================================================================================

The Limit column holds the specification's limit, or the project's own for read_instant,
tap1_insitu to tap3_insitu, lane_error_path and lane_error_compared and their hot-corner rows. A blank cell is a corner at which
the row is not required and was not run. A row marked in the Open column stands in the open items of
section 11, and a row printed as not yet run has no value in the runs above.

6.2 Lane
--------

Each lane run sends 320 bits of PRBS7 through the transistor slice, and the bits are compared at the
16-bit word once the first 15 ns have passed. A run of a few hundred bits proves no low error rate, and
ngspice's devices are silent in transient, so no noise or jitter is in the transistor runs. The eye is
the lowest 1 less the highest 0 of the even and odd summing nodes at the read instant, which lies 50 ps
before the latch clock's differential crossing. The error word is compared outside a 10 mV guard band.

.. include:: datasheet_figures.rst
   :start-after: .. begin rows lane.
   :end-before: .. end rows lane.

.. include:: datasheet_figures.rst
   :start-after: .. begin lane detail.
   :end-before: .. end lane detail.

The ISI left after the DFE is the fit of the tracked samples on the three previous decisions. The
figure below shows the even summing node of an earlier tt lane run, on the schematic pair with the
codes of that time.

.. image:: eye_tt.png
   :alt: Even summing node at tt

6.3 Model
---------

The model's horizontal eye and its BER with the channel raised to 19 dB are estimates from a
statistical method, assuming 1.5 mV rms noise at the summing node and 0.015 UI rms random jitter, with
equiprobable bits and no DFE error propagation. The BER estimate is floored at 1e-40.

.. include:: datasheet_figures.rst
   :start-after: .. begin rows model.
   :end-before: .. end rows model.

6.4 Blocks
----------

The offset residual is the worst of the fixed-seed mismatch samples at tt, referred to the summing
node. The channel's loss is plotted below the table.

.. include:: datasheet_figures.rst
   :start-after: .. begin rows blocks.
   :end-before: .. end rows blocks.

.. image:: channel_loss.png
   :alt: Bench channel insertion loss

6.5 Logic and flow
------------------

The logic bench closes its loops around the C++ model and has no transistor corner, so its rows are
given at tt. The flow times its own slow and fast corners of sky130_fd_sc_hd in one run with a 5%
derate.

.. include:: datasheet_figures.rst
   :start-after: .. begin rows logic.
   :end-before: .. end rows logic.

.. include:: datasheet_figures.rst
   :start-after: .. begin rows other.
   :end-before: .. end rows other.

7 Power
=======

The power bench solves one operating point of the whole slice with a probe in each block's supply and
every code at 0. The energy row below is the slice's supply current times the on-chip supply voltage,
taken over the PRBS run of the lane at tt, and includes the clock buffer.

.. include:: datasheet_figures.rst
   :start-after: .. begin power.
   :end-before: .. end power.

.. include:: datasheet_figures.rst
   :start-after: .. begin rows energy.
   :end-before: .. end rows energy.

8 Area
======

Only eqlatch_pair is drawn, and its area is the cell boundary of the extracted layout. Every other
block is estimated from its device area, which doc/area.py sums from the block netlists, times the
factor of 2.5 that the plan allows for wiring and spacing. The device area of a transistor is its gate
plus its drain and source diffusion, of a res_high_po resistor or a MIM capacitor its body, and of a
diode its junction. The eqlatch row is the error latch X, the one EQ_Latch that is not drawn. Note
that the drawn pair covers far more than 2.5 times its device area, so the estimate of the schematic
blocks is likely low. The logic's cell count and area come from the routed flow.

.. include:: datasheet_figures.rst
   :start-after: .. begin area.
   :end-before: .. end area.

8.1 Drawn latch pair
--------------------

The table gives the pair's figures. Area, wiring and summing-node capacitance come from the extracted
layout (``make layout``). The settled share and the time constant come from the pair deck
(``benches/pair.sp``, ``signoff run signoff/eqlatch_pair.toml`` on the extracted pair and ``signoff sim
signoff/eqlatch_pair.toml pair --schematic`` on the schematic). The offset is the offset bench's threshold
distance from the idle value at trim code 0 with nominal devices, which includes the L1 kickback
hysteresis (``signoff sim signoff/etalon.toml offset --samples 0``, with and without ``--schematic``). The
decision time is the regen bench's, a 5 mV input to the odd latch (``signoff sim signoff/etalon.toml regen
--corner ss``, with and without ``--schematic``).

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - tt
     - ss
     - ff
     - Limit or target
   * - Area (um2), 130.14 by 119.25 um
     - 15638
     - 
     - 
     - 10000 (plan)
   * - Extracted wiring capacitance, whole cell (fF)
     - 1800
     - 
     - 
     - 
   * - Summing node, outp and outn of each latch (fF)
     - 29.8, 27.5
     - 
     - 
     - 
   * - Tap 1 settled, pair row, extracted (%)
     - 99.46
     - 94.49
     - 100.94
     - 98 or more
   * - Tap 1 settled, schematic (%)
     - 100.55
     - 98.63
     - 100.53
     - 99 (plan)
   * - Summing-node time constant, extracted (ps)
     - 23.8
     - 30.2
     - 18.4
     - 30 or less (plan)
   * - Summing-node time constant, schematic (ps)
     - 16.7
     - 21.6
     - 12.5
     - 
   * - Odd decision to D1O, regen bench, extracted (ps)
     - 
     - 196.2
     - 
     - 150 (settling rows)
   * - Odd decision to D1O, regen bench, schematic (ps)
     - 
     - 149.4
     - 
     - 
   * - Threshold at trim 0, E and O, extracted (mV)
     - 5.36, 4.29
     - 5.33, 2.68
     - 3.04, 4.72
     - 
   * - Threshold at trim 0, E and O, schematic (mV)
     - 2.68, 3.25
     - 3.05, 3.51
     - 3.23, 4.83
     -  

These figures come from the clean-clone runs that preceded the model's CTLE fix (commit 42b7dc8), and
the pair's circuit and drawing have not changed since. The extracted row of tap 1 settled is
repeated by every later run (section 6).

The drawn pair is shown below. E and O are mirror images about the centre line, and the data and
regeneration pairs are common-centroid.

.. image:: eqlatch_pair_layout.png
   :alt: Drawn EQ_Latch pair

9 IBIS and IBIS-AMI views
=========================

The slice is delivered with an IBIS file of its receiver pads (ibis/etalon_rx.ibs) and an IBIS-AMI
model built from the C++ model. The IBIS file holds padp and padn as a differential pair with one input
model, whose clamp tables carry the termination and the ESD diodes, and whose C_comp is the pad
capacitance at 1.5 GHz. Its typ, min and max columns are the tt, ss and ff corners, except C_comp,
whose min column holds ff and max column ss, because IBIS orders that column by value. ``make ami`` builds
the AMI object with its parameter file (ami/etalon_rx.ami), whose model-specific parameter corner
selects the latch parameters of tt, ss or ff. ``make ami-check`` runs it under pyibis-ami on the
lane's channel and pattern. Each view is held against the transistors by the rows below.

.. include:: datasheet_figures.rst
   :start-after: .. begin rows views.
   :end-before: .. end rows views.

10 Long sweeps
==============

Runs too long for every change are made by ``make sweep`` and recorded in the sweeps document
(etalon-slicer sweeps), section by section, with the command, the commit and every figure, failures
included. The table below gives the result of each sweep and the section that holds it. The lane runs are
transistor level, with eqlatch_pair extracted (capacitance only) and the other blocks on their schematics,
and send 320 bits of PRBS7 each.

.. list-table::
   :header-rows: 1
   :widths: 30 46 12 12

   * - Sweep
     - Result
     - Source
     - Section
   * - Offset drift, trim found at one end of -40 to 105 C and read at the other, 4 samples
     - worst residual 11.36 mV (-40 C to 105 C) and 8.52 mV (105 C to -40 C) against 12 mV
     - transistor
     - 1.4
   * - Lane at the trained phase and 1/16 UI either side (design review R9)
     - the eye peaks +0.45, -0.32 and +0.40 sixteenths of a UI from the trained phase at tt, ss and ff, 0 errors in 272 bits in each of the nine decks
     - transistor
     - 3.3
   * - 19 dB channel at tt, DFE on and taps at zero
     - eye 242.4 mV with the DFE and 156.7 mV without it, 0 errors in 272 bits in both
     - transistor
     - 4.3
   * - Horizontal eye at 1e-12 with 1.5 mV rms noise and 0.015 UI rms jitter
     - 0.644, 0.584 and 0.698 UI at tt, ss and ff, and the 19 dB rate below 1e-40 (estimates)
     - model
     - 5.3
   * - Input common mode after power-up (design review S1)
     - CTLE differential output within 0.1 mV of its settled value when calibration starts (12 samples)
     - schematic
     - 6
   * - Clock duty cycle at the latches
     - 2.5 ps rms from mismatch (30 samples), and a source error passes through one to one
     - schematic
     - 7
   * - Eye with the codes found at the other temperature end (design review S2)
     - with the -40 C codes at 105 C the eye stays at 286.1 mV but 11 of 272 word bits are wrong, which points past the summing node (open); two of the four runs did not finish
     - transistor
     - 8

The lane over a grid of process, supply and temperature (``make sweep-pvt``, sweeps document, section 9,
transistor level, 320 bits a point, fresh clone at commit 3df053a) is tabulated below. Every point ran
through. Three made word errors with the summing-node eye open: tt, 1.8 V, 105 C (1 of 247 bits), ss,
1.71 V, 27 C (2 of 248) and ss, 1.89 V, 105 C (1 of 248).

.. include:: pvt_table.rst

.. figure:: pvt_eye.png
   :width: 90%
   :alt: Lane eye over process, supply and temperature

The bathtub of each corner is drawn below (``make sweep-bathtub``, model estimate, 1.5 mV rms noise and
0.015 UI rms random jitter).

.. figure:: bathtub.png
   :width: 70%
   :alt: Model bathtub at tt, ss and ff

11 Open items
=============

The items below are open in the pending list of the signoff configurations, each with the first clause
of its reason.

.. include:: datasheet_figures.rst
   :start-after: .. begin pending.
   :end-before: .. end pending.
