==============================
etalon-slicer design notes
==============================

Each note records a design failure met while building the slice, with its cause and the fix taken.
Figures name the bench and corner that showed them. They are on the schematic, except in section 12,
where each figure says whether it comes from the extracted pair.

1 Bench environment
===================

1.1 Transmitter swing doubled
-----------------------------
The first transmitter generator put the full 0.8 V on each side, twice the intended swing, because the
open-circuit level was taken as the delivered one. Each side now swings 0.4 V open-circuit, which the
50 ohm source halves into the 100 ohm load, so 800 mVppd is delivered. The transmitter tests catch the
factor of two.

1.2 Channel fit ripple
----------------------
Four fitted branches each for skin and dielectric loss left 15 to 20% ripple below 300 MHz. Six branches
each, spaced four times apart in frequency, bring it to about 3% above 20 MHz.

1.3 Compressed ladder
---------------------
The ladder carries all of the loss in 1 ns and leaves the bulk delay to a lossless line, so its impedance
drifts at low frequency (74 - 18j ohm at 10 MHz) and echoes between the connectors arrive earlier than on a
real backplane. This is accepted, because the channel's own return loss stays at 17.8 dB or better.

2 Front end
===========

2.1 Diode series resistance at the pad
--------------------------------------
The tiny internal series resistance of diode_pd2nw_05v5 sits on the pad side of the diode and costs ngspice
its precision at the pad, so node voltages were quantised and vcm read 1.32 V instead of 1.20 V. The two
instances set rs_int=0, which leaves their capacitance unchanged (27.3 fF).

2.2 CTLE peaking too low
------------------------
The first CTLE ran 2 mA a side into 56 ohm and peaked only 5.1 to 6.8 dB, because the output common-mode
window caps I*R_L near 135 mV and left gm*R_L about 1.5. Lower current density (0.73 mA a side into
167 ohm) raised the gain at 1.5 GHz to about +5 dB and the peaking to 8.2 dB at ss.

2.3 CTLE zero too high
----------------------
A zero between 340 and 550 MHz drove the first post-cursor negative. The zero now sits near 100 MHz
(270 ohm with 6 pF).

2.4 Return-loss probe
---------------------
The first term bench took its current across the coupling capacitor and read 26 ohm. The current is now
taken through the 50 ohm source resistor.

3 Latches and clock path
========================

3.1 Shared clocked tail in the EQ_Latch
---------------------------------------
With 400 mV CML clocks and the data common mode near vdd - 0.18 V, a stacked clock pair could not turn its
off side off. About 23% of the tail leaked and regeneration failed at tt. The data and regeneration tails
are now separate, each dumped to vdd in its idle phase.

3.2 Tap current lost to the dump device
---------------------------------------
With narrow tap pairs the DAC current spilled into the dump device while tracking, and tap 1 read 74 mV at
full code at ss. Wider tap pairs and clock pairs brought it to 126.7 mV.

3.3 CML latch would not hold with lvt clock switches
----------------------------------------------------
With the clock common mode at vdd - 0.2 V, body effect pulled the cmllatch tail down to about 0.5 V, so the
off clock switch still saw about 0.9 V of gate drive and the track side took 35% of the current in hold.
The clock switches are now standard-threshold devices with a wider hold pair.

3.4 cml2cmos input pair in triode
---------------------------------
The pfet diode loads need about 0.93 V of source-gate voltage, which left the input pair drains only
0.14 V above the tail. A narrow lvt pair with a larger gate drive pulls the tail down to about 0.54 V and
keeps the pair saturated at every corner.

3.5 cml2cmos duty error
-----------------------
One output path passed through an extra nfet mirror and fell 20 ps late. The first inverter was skewed
(p/n of 2.5) and the pfet mirror copies doubled for more slew current.

3.6 Clock buffer swing short
----------------------------
The clock buffer's second stage did not steer fully and gave 320 to 355 mV. The first-stage loads went to
500 ohm and the second-stage pair from 40 to 48 um.

3.7 Device multiplier ignored
-----------------------------
An outer m on a subcircuit instance scaled the kit's capacitors but not its resistors, so the first decap
came out at 3.7 pF behind 37 ohm. Parallel devices are written as total width with nf, or as separate
instances.

3.8 Bias switch drop
--------------------
pfet_01v8 at L = 2 um has a threshold near 1.05 V at tt. A drain-side enable switch with its source near
1.1 V dropped about 0.3 V, and a narrow 25 uA unit pulled the gate line to 0.39 V and pushed the replica
amplifier's output device into triode. The switches moved to the source side, with matching switches in the
replica and the constant-gm core, and the unit grew to W = 40 um.

3.9 Clock-path kick at enable
-----------------------------
With every bias leg on one gate line, the channel charge of the legs switching on at en kicked the
clock-path current up by about 33% at ss. The ib legs now have their own gate line behind 25 kohm and a slow
enable, which leaves a dip of 9 to 11% for about 0.5 us.

3.10 Fixed offset from an unmatched level switch
------------------------------------------------
In the first EQ_Latch the level DAC's clock switch sat on outp alone, and its clock feedthrough at the
sampling edge moved the summing node by about -3.5 mV at ss. The latch decided low for a +5 mV input,
which looked like hysteresis in the settle bench. A matched dummy switch on outn removed it.

3.11 Slow regeneration from leaking dump switches
-------------------------------------------------
Separate data and regeneration tails dumped to vdd through lvt switches leaked about 20% of each tail, and
regeneration from 5 mV took about 200 ps at ss. One 1.8 mA tail steered by standard-threshold switches
replaced them, and the loads went from 336 to 230 ohm to keep the swing at 400 mV and the summing-node time
constant under 30 ps.

3.12 Regeneration pair on while tracking
----------------------------------------
The regeneration switch leaked 0.1 to 0.2 mA during tracking, which raised the summing-node time constant
to 50 ps and the tap weight by 1.4 times. A clocked pull-up on the regeneration source node now supplies
that leakage.

3.13 Data pair on during regeneration
-------------------------------------
The data pair kept about 10% of the tail after the edge while the tap currents had stopped, so the
decision threshold sat 18% below the tap weight at ss. A clocked pull-up on the data pair's source node and
narrower tap-1 switches brought ss to 2.8%. At ff the error is still 14.3% (open).

3.14 Model bins of multi-finger devices
---------------------------------------
Without HSPICE compatibility, ngspice picks a BSIM4 bin from the total width but evaluates it per finger,
so five multi-finger EQ_Latch devices were extrapolated into negative parameters (a fatal negative Vsat in
one). Every multi-finger EQ_Latch device is now written as single fingers with a multiplier, and each passes
an operating point at ss, tt and ff without the model check switched off.

3.15 L1 kickback
----------------
When L1 goes transparent, charge through its input pair pushes the summing node about 4 mV toward the
previous decision 30 ps after the edge at ss, which slows a flipping decision. The odd edge to D1O crossing
is still 136 ps at ss against 150 ps. A trial with 2 fF cross capacitors in the cmllatch removed the
asymmetry (127 ps) but has not been adopted.

3.16 TSPC capture window
------------------------
The deser8 flop's input nfet is not clocked, so a rising d is still taken about 100 ps after a falling one.
The clock path inside deser8 carries two more inverters than the data path, which moves the capture into
the window that R_E, D1O and R_X share.

3.17 Divided clock racing its data
----------------------------------
A divider toggled on rising ck put the ck2 edges on top of the first stage's data change. Every divider
stage now toggles on the falling edge of the clock above it, so each divided edge falls mid-way in the
previous stage's data window.

3.18 Control-script comparison
------------------------------
In ngspice control lines, ``let d = v > 0`` is read as output redirection to a file named 0. Benches use
``gt`` instead.

3.19 Window ends inside the buffer's edge
-----------------------------------------
The cmllatch bench first read its levels and closed its hold window 40 ps before the clock crossing, as it
had with ideal 50 ps edges. With the clock buffer's own edges the differential clock leaves its plateau
about 100 ps ahead of the crossing at tt, so at 40 ps L1O was already turning and the hold level read
-268 mV against -367 mV held. Each window now ends where the clock differential last stands at 90% of its
peak in that phase, 60 to 95 ps before the crossing over the corners.

3.20 Off-branch reads on the clock edge
---------------------------------------
Read 40 ps before each crossing, the offbranch bench gave the even EQ_Latch tail a 12% off share and the
clock buffer's second pair 28% at tt, because the switches were already handing over. The probe now reads
every clock switch at the same 90% point as the cmllatch bench, which gives 1.6% and 56 mV of margin for
that tail, and takes each clock-buffer pair at its best point in the phase, since those pairs lead the
buffer's output.

4 Lane simulation
=================

4.1 Operating point failed in the lane deck
-------------------------------------------
The first lane deck ran ngspice without HSPICE compatibility, and the operating point failed on the pad
diodes with every node at NaN. The lane's own run folder now sets ngbehavior=hsa, as signoff does for its
decks.

4.2 Lane too slow to run
------------------------
With the default sparse solver and a 2 ps print step, 3 ns of the whole slice took about 200 s, most of it
in matrix factoring and in the operating point's gmin stepping. The KLU solver and a 10 ps print step took
the same run to 21 s, operating point included.

4.3 Bounce under 54 mVpp at ff
------------------------------
The decap was sized against an estimate of 5 pF for the rest of the slice's rail capacitance, so the first
lane runs read the weaker rail at 55.1 mVpp at tt, 57.2 at ss and 52.8 at ff, under the 54 mVpp row at ff.
A decap bench with 20 pF beside the decap reproduces the lane at tt and ff (55.0 and 51.5 mVpp), so the
slice carries about 20 pF of its own. The decap went from ten segments to eight (56 pF behind 6.25 ohm),
and the decap bench with 20 pF beside it reads 62.8, 66.5 and 58.8 mVpp at tt, ss and ff.

5 Model
=======

5.1 Statistical eye too slow for training
-----------------------------------------
The first statistical eye took about 4 s a call on a synthetic 40 ns pulse at 1 ps steps, because every
bin of the ISI density called tanh and erfc for each latch at each of about 575 sampling instants. The
compression is now computed once for E and O, the density holds 1000 bins across the ISI span, and misses
beyond 14 sigma are dropped (each below 1e-44, under the -40 floor of the log10 BER). The same pulse now
takes about 0.4 s for the horizontal eye and 0.7 s for the 19 dB BER, with unchanged results. These
timings come from the model on this machine, not from any circuit run.

6 Logic
=======

6.1 Tap codes left where the dither stopped
-------------------------------------------
With 64 qualifying samples behind each sign-sign update, the vote near the optimum was mostly noise, and
adaptation stopped wherever the last update left each code. On PRBS15 with the provisional ss parameters,
tap 3 ended at +1, the wrong side of its negative cursor, and the model eye with the trained codes read
256.5 mV against 267.2 mV with tap 3 turned (``make logic-bench``, model only). Each update now takes 128
samples, and adaptation ends on the rounded mean of the codes over its last 256 updates. All six bring-up
cases now pass that check.

7 Offset bench
==============

7.1 Trim range short of the latch offset
----------------------------------------
In the 30-sample run at tt (``signoff sim signoff/etalon.toml offset --corner tt --samples 30``,
schematic), X of sample 5 stays one-sided at the last trim code after the trim has moved its summing node
by 77.8 mV, so calibration fails and the offset_residual row is not measured. The offset that the trim
must cancel, referred to the summing node at the decision, is 29.1 mV rms over the 90 latches, while the
tracked summing node at the read instant carries only 13.9 mV rms of it. The rest acts after the read
instant, in the regeneration pair and the L1 kickback of note 3.15. Part of the spread comes from the
kit's mismatch model, which gives an instance with a multiplier the spread of a single finger. Two
nfet_01v8_lvt devices of 5 um with m=4 differ by 8.0 mV rms in Vgs at 800 uA, against 4.0 mV for 20 um
written as one device with nf=4 (40 pairs, outside signoff with the kit's mismatch sections). This is
open. A wider trim alone has little room, because 4 sigma (116 mV) already passes the 110 mV of the
failing case. Writing the data and regeneration pairs with nf lowers their modelled spread, and signoff
and the lane run ngspice with HSPICE compatibility (notes 3.14 and 4.1), where the 20 um nf=4 device
above evaluates without the bin fault. Copies of the first ten sample decks with those two pairs of
eqlatch written as one nf=4 device each (run with ngspice outside signoff, not committed) read 15.5 mV rms
at the decision against 31.0 mV for the same ten seeds as drawn, and X of sample 5 then trims at 52 mV.

7.2 Threshold hysteresis
------------------------
A pad ramp in one direction read the decision threshold 0.7 to 2 mV away from the value found in the
other direction, because L1 kickback pulls the threshold toward the previous decision. The residual is
now read on both halves of a slow triangle and the worse bracket is kept.

7.3 One netlist expansion a sample
----------------------------------
Setting each trial code with alterparam and reset expanded the netlist again at every step, about 1 s
each, and took a sample past 30 s of CPU. The codes are now set with alter on the code sources between
transients, and a sample takes about 20 s of CPU with the machine loaded.

7.4 Time step
-------------
With a 20 ps maximum step the tracked summing node at code 0 read +0.42 mV instead of -0.29 mV at tt
without mismatch, and the search started on the wrong side. A 10 ps step agrees with 5 ps within
0.02 mV.

7.5 Mismatch of multi-finger devices
------------------------------------
Every multi-finger transistor of the blocks was written as single fingers with a multiplier (note 3.14).
The kit draws one mismatch sample for such an instance and scales it by the area of one finger, so a
four-finger pair carried twice the spread of its drawn area, which is the cause found in note 7.1. Every
multi-finger transistor in the blocks is now one instance with nf fingers and w the total width. Junction
areas and perimeters count shared diffusion strips, nf/2 for the drain and nf/2+1 for the source, as stated
in each block file. Under HSPICE compatibility, which signoff and the lane use, ngspice picks the model bin
on the finger width. An operating point of every converted block run outside signoff at tt gives the same
device currents within 0.001%. At ss and ff the kit scales its corner threshold shift with the total width,
which moves the summed supply current of those blocks by 0.4% (ss) and 0.5% (ff).

The offset row now holds. The 30-sample run at tt (``signoff sim signoff/etalon.toml offset --corner tt
--samples 30 -j 2``, schematic) is compared below with the run of note 7.1.

=====================================  ===========  ===========
Figure (offset bench, tt, 30 samples)  Before       After
=====================================  ===========  ===========
Offset at the decision, rms of 90      29.1 mV      13.2 mV
Tracked offset at the read instant     13.9 mV      7.0 mV
Worst residual after trim              not reached  5.96 mV
X of sample 5                          one-sided    code 21
=====================================  ===========  ===========

The shared diffusions also lighten the summing node and the D1O lines. The other benches were rerun on the
schematic with the old and the new blocks (``signoff sim signoff/etalon.toml BENCH --corner CORNER``), with
the results below.

==========================================  ======  ==========  ==========
Figure (bench)                              Corner  Before      After
==========================================  ======  ==========  ==========
Read error at the read instant (readpoint)  tt      1.63%       1.65%
Read error at the read instant (readpoint)  ss      3.92%       3.94%
Read error at the read instant (readpoint)  ff      0.17%       0.18%
Tap-1 settled share (settle)                tt      99.20%      99.32%
Tap-1 settled share (settle)                ss      95.26%      95.65%
Tap-1 settled share (settle)                ff      100.46%     100.36%
Summing-node time constant (settle)         ss      24.49 ps    24.14 ps
Tap-1 full code (tap1)                      ss      137.8 mV    137.7 mV
Tap-1 code 0 (tap1)                         ss      0.47 mV     0.58 mV
Threshold against tap-1 weight (eqlatch)    ss      19.5%       14.9%
Threshold against tap-1 weight (eqlatch)    ff      34.5%       33.2%
Late tap-3 flips of 4 (eqlatch)             ss      2           2
Late tap-3 flips of 4 (eqlatch)             ff      0           1
CTLE peaking (ctle)                         ss      8.24 dB     8.27 dB
Return loss (term)                          ss      18.65 dB    18.64 dB
Supply bounce, peak to peak (decap)         tt      62.77 mV    62.77 mV
Odd edge to D1O, 5 mV input (regen)         ss      146.7 ps    145.3 ps
Clock to output (cmllatch)                  ss      39.17 ps    39.02 ps
Output rise time (clkbuf)                   ss      98.59 ps    98.43 ps
==========================================  ======  ==========  ==========

8 EQ_Latch at the read instant
==============================

8.1 Static input read high near the crossing
--------------------------------------------
With the clock buffer's own edges (92 ps at ss) the regeneration pair starts to conduct well before the
clock crossing. A static input of about 20 mV read 35 ps before the crossing came out 5.8% above its
tracked value at tt and 9.3% above at ss (readpoint bench). The read instant moved to 50 ps before the
crossing, where the error is 3.9% at ss (readpoint bench).

8.2 Level range short of the main cursor
----------------------------------------
The level DAC reached 154 mV at full code at tt, below the tracked main cursor of 189 mV (tt) and
211 mV (ss). Doubling the units alone gave only 211 mV at ss, because the 4 um clock switch pulled the
level DAC node to 0.44 V and the units left saturation. The units, their code switches and the clock
switch with its dummy were doubled, which gives 289 mV at ss at the read instant (tap1 bench).

8.3 Tap-1 full scale at the read instant
----------------------------------------
Read at the read instant and driven by a cmllatch, tap 1 reached 119.1 mV at full code at ss, under the
120 mV row (tap1 bench). The unit fingers went from 2.9 to 3.35 um.

8.4 Data pair on during regeneration (open)
-------------------------------------------
Driven by the clock buffer and read at the read instant, the decision threshold fell 25 to 31% below the
tap-1 weight at ss (eqlatch bench), because the data pair keeps acting after the tap currents have moved
to their dump devices. At ss the track tail rises only from 0.66 to 0.85 V in the first 100 ps of
regeneration, so with the data gates near 1.6 V and the clock low at vdd - 0.4 V neither the track switch
nor the data pair turns off. A narrower tap-1 dump switch (3.2 um instead of 8 um) delays the hand-over
and brings ss to 19.5%, with code 31 within 1.4%, but the hand-over point then moves with the DAC current
and ff stays 34.5% off. A full-code tap-3 flip 26 ps after the edge still changes two of four decisions
at ss. Both stay open.

8.5 Tap-1 settling at ss (open)
-------------------------------
With D1O crossing 150 ps after the odd edge, a half period 20 ps short and the weight read at the read
instant, only 113 ps remain between the D1O crossing and the read. D1O from the cmllatch takes about
85 ps to cross the tap pair's linear range, and the summing node adds 24.5 ps, so tap 1 reaches 95.3% at
ss (99.2% at tt, settle bench). A 16 um tap pair gave 96.9%, a 300 ohm cmllatch 96.5%, and that
cmllatch with a 15 um regeneration pair 97.6%. Clocked pull-ups on the cmllatch tails made it worse. None
of these was adopted, and the row stays open.

8.6 Clock switches of the cmllatch (open)
-----------------------------------------
With the fingered devices of note 7.5, tap 1 reaches 95.65% at ss (settle bench). After its crossing, D1O
approaches its final value with a time constant near 56 ps at ss, about twice the RC of its own node,
and the summing node then adds 24.1 ps. At ss the 400 mV clock swing does not steer the cmllatch tail
fully, and while the latch tracks its hold switch still carries 231 uA of the 1.07 mA tail, which keeps the
cross-coupled pair partly on (operating point at ss outside signoff). A 24 um track switch (nf=6) with a
12 um hold switch (nf=3) cut that current to 154 uA, but tap 1 reached only 95.50% at ss and 99.21% at tt
(``signoff sim signoff/etalon.toml settle --corner ss`` and ``--corner tt``, schematic), so the hold
current is not what limits D1O and the change was not adopted.

8.7 Faster D1O and a wider tap-1 pair (open)
--------------------------------------------
In the pair deck at ss, tap 1 follows D1O almost linearly, so the settled share at the read instant is set
by how far D1O has come and by the summing node behind it. D1O sees its 40 fF wire estimate and the tap-1
gates of two EQ_Latches besides the cmllatch itself, and it reached only 96% of its final value at the
read instant. The cmllatch was therefore scaled to 300 ohm loads with the tail mirror at 1:28.5, 20 um
clock switches, an 8 um track pair and a 13 um hold pair, so its swing is kept. The tap-1 pair went from 8
to 12 um (nf=4). Its narrower linear range lets the tap current run ahead of D1O's slow tail, and D1O now
reaches 97.2% of its final value at the read instant.

The odd decision must still reach D1O within 150 ps at ss (regen bench), and that limits both the tap-1
pair and any cut in summing-node capacitance. A 16 um tap-1 pair took it to 151.8 ps and a 16 um
regeneration pair to 170.2 ps. The trials are listed below. Settled shares are from the pair deck at ss
on the schematic. They were run with ngspice on the deck that ``signoff sim signoff/eqlatch_pair.toml
pair --corner ss --schematic`` writes, with the sizes changed, except for the first and the adopted rows,
which are signoff runs. Regen figures are from ``signoff sim signoff/etalon.toml regen --corner ss``.

==================================================================  ===========  ===========
Change (pair deck, ss)                                              Settled (%)  Regen (ps)
==================================================================  ===========  ===========
None                                                                96.65        145.29
300 ohm and 1:28.5 tail, other cmllatch devices kept                97.56        not run
250 ohm and 1:34.5 tail, other cmllatch devices kept                97.55        not run
Cmllatch scaled to 300 ohm (adopted cmllatch)                       97.68        136.78
Scaled to 300 ohm, 12 um tap-1 pair (adopted)                       98.30        144.50
Scaled to 300 ohm, 14 um tap-1 pair                                 not run      147.78
Scaled to 300 ohm, 16 um tap-1 pair                                 98.39        151.80
Scaled to 300 ohm, 24 um tap-1 pair                                 98.17        not run
Scaled to 300 ohm, 16 um tap-1 and 16 um regeneration pairs         99.12        170.19
Scaled to 300 ohm, 16 um regeneration pair                          not run      151.73
Scaled to 300 ohm with a 6 um track pair, 16 um tap-1 pair          not run      159.81
Scaled to 300 ohm with a 6 um track pair, 12 um tap-1 pair          not run      152.35
Scaled to 300 ohm, 6 um track pair, 24 um switches, 16 um tap-1    not run      160.28
Scaled to 250 ohm and 1:34.5 tail                                   97.97        not run
Scaled to 250 ohm, 16 um tap-1 pair                                 98.56        not run
212 ohm, 1:43 tail, 8 um track pair, 16 um tap-1 pair               98.41        159.60
212 ohm, 1:43 tail, 8 um track pair, 12 um tap-1 pair               98.36        153.59
212 ohm, 1:43 tail, 12 um track pair, 12 um tap-1 pair              98.49        144.55
Old cmllatch, 16 um tap-1 pair                                      not run      161.98
==================================================================  ===========  ===========

Scaled to 300 ohm means 20 um clock switches, an 8 um track pair and a 13 um hold pair, and scaled to 250
ohm means 24 um switches, a 10 um track pair and a 16 um hold pair. The 212 ohm trials had 32 um switches
and a 20 um hold pair. The 250 ohm cmllatch without scaled devices let D1O swing only 323 mV at ss, and the
212 ohm one with a 12 um track pair swings 432 mV at tt, outside the 5% band. Two runs served only to find
the cause and are not designs. Without the 40 fF wire estimates D1O reached 99.2% and tap 1 98.88%, and with
a 2 um hold pair 97.33%. A hold switch narrower than the track switch lost the held state in the cmllatch
bench at ss (hold -62 to -234 mV). In AC at the tracking operating point, the summing-node time constant
falls from 21.0 to 18.6 ps with a 16 um regeneration pair. Narrower level switches, tap-2, tap-3 and trim
pairs, data pair or cmllatch track pair each change it by 1.2 ps or less.

With the adopted sizes the pair deck reads 98.30% at ss, so the 99% target on the schematic is not reached.
The rest of the gap is the summing-node time constant, and cutting it far enough slows regeneration past
150 ps. The figures of the benches before and after the change are given below (``signoff sim
signoff/etalon.toml BENCH --corner CORNER``, and the pair deck as above, schematic). Tap 1 gave 32 codes
with no non-monotonic step at every corner, before and after.

=======================================  =========  ========  =========  ========  =========  ========
Figure (bench)                           ss before  ss after  tt before  tt after  ff before  ff after
=======================================  =========  ========  =========  ========  =========  ========
Tap-1 settled share, pair deck (%)       96.65      98.30     99.69      100.48    100.42     100.53
Tap-1 settled share, settle (%)          95.65      97.39     99.32      100.24    100.36     100.53
Odd decision to D1O, regen (ps)          145.29     144.50    105.37     106.53    82.49      83.97
Tap-1 full code, tap1 (mV)               137.73     144.33    143.52     145.66    145.29     145.28
Tap-1 code 0, tap1 (mV)                  0.58       0.40      0.42       0.47      0.01       0.00
Read error, readpoint (%)                3.94       4.70      1.65       2.05      0.18       0.35
Threshold error, eqlatch (%)             14.89      12.56     22.41      23.33     33.25      35.53
Late tap-3 flips of 4, eqlatch           2          2         0          0         1          0
Swing, cmllatch (mV)                     376.2      374.7     399.6      401.6     414.3      422.0
Hold, cmllatch (mV)                      -312.9     -308.6    -364.7     -364.2    -371.0     -377.1
D to Q, cmllatch (ps)                    30.4       26.3      25.0       21.9      20.7       18.4
Clock to Q, cmllatch (ps)                39.0       34.2      33.9       30.2      27.8       25.0
Supply current, cmllatch (mA)            0.85       1.13      1.05       1.39      1.30       1.73
=======================================  =========  ========  =========  ========  =========  ========

The read error at ss is left with less margin under its 5% row. The six cmllatches draw about 2.1 mA more
at tt, near 1.2 pJ/bit, an estimate from the cmllatch bench because the power bench was not rerun. The
crossed corners and the lane were not run with these sizes.

9 Crossed corners
=================

These failures come from the block benches at ss_cold, ff_hot, ff_rchigh and ss_rclow (``make crossed``).
The crossed-corner document holds their figures. Note 9.6 records a cmllatch fix for note 9.2 that was
not adopted, and every note here is still open.

9.1 Tap weight lost over the clock edge
---------------------------------------
The tap-1 current leaves the summing node ahead of the data pair's current, so the decision weighs tap 1
less than its tracked weight. At ff_rchigh the threshold is 92.9 mV against 125.5 mV tracked, and the
weight read at the crossing is 99.4 mV. Both tap and data currents must stop together, and the weights
must be read ahead of the edge.

9.2 CML latch leaks at 105 C with low resistors
-----------------------------------------------
The low-resistor corners raise every V_ref/R current by about 30%, and at 105 C the 400 mV clock then
leaves the off clock switch carrying 10 to 18% of the cmllatch tail. The swing falls to 345 mV, and at
ss_rclow the latch loses its state during hold. Wider clock switches and a wider hold pair are proposed.

9.3 Clock buffer short of full steering
---------------------------------------
For the same reason neither clkbuf stage steers fully at ff_hot and ss_rclow, and the swing is 314 and
297 mV. A wider second-stage pair and a larger first-stage swing are proposed.

9.4 CTLE bench on a fixed current
---------------------------------
The ctle bench feeds 50 uA, while the constant-gm current runs from 32 to 85 uA at the crossed corners.
On 50 uA the peaking reads 6.9 dB at ff_hot and ss_rclow, and on the bias block's own current it reads 8.2
and 8.5 dB. The bench must take its current from the bias block. It now does, with the EQ_Latches' currents
too (design notes 16.19).

9.5 Slow clock-path start at ss_cold
------------------------------------
The replica amplifier slews the gate line at about 0.65 V/us, and the long pfets need it about 1.2 V below
vdd, so the clock path starts 1.9 us after the supply ramp, after en. A start-up pull-down on the gate
line is proposed.

9.6 CML latch stack at 105 C with low resistors (open)
------------------------------------------------------
The leak of note 9.2 is set by the pairs above the clock switches, not by the clock swing. At ss_rclow the
6 um data pair needs 1.15 V of gate-source voltage at 0.82 mA, so the track node sits at 0.56 V and the on
track switch runs in triode with 0.12 V across it. The tail then sits at 0.44 V, and the off hold switch
sees 0.87 V of gate drive from the low clock level. In hold the 10 um hold pair leaves the hold node at
0.64 V in the same way, and the track switch carries enough current for a new input to overturn the held
state. Wider clock switches raise the tail very little, because the on switch already has little voltage
across it. With both switches at 32 um the output during hold was still only -125 mV at ss_rclow.

The data pair went from 6 to 8 um, the hold pair from 10 to 11 um and the hold switch from 16 to 28 um.
The track switch, the tail mirror and the loads are unchanged. A wider data pair loads the EQ_Latch
summing node and a wider hold pair loads the output, and both slow tap 1 in the settle bench at ss. A
12 um data pair with a 20 um hold pair gave 93.99% there, and a 14 um hold pair alone 94.93%. The hold
switch loads only the tail and the clock, so it carries most of the change. The trials that came closest
are listed below (settle at ss, tap1 at ss_rclow).

==========================  ===========  ==================  =================
Hold pair and hold switch   Settled (%)  Tap 1 at code 31    Tap 1 at code 0
==========================  ===========  ==================  =================
12 um and 20 um             95.64        117.81 mV           1.44 mV
12 um and 32 um             95.52        148.03 mV           0.56 mV
11 um and 28 um (tried)     95.68        124.17 mV           1.27 mV
==========================  ===========  ==================  =================

The cmllatch probe (``signoff sim sweep/probe.toml cmllatch --corner ss_rclow --schematic``, 7 clock
cycles) gives the figures below.

=====================================  ======  =====
cmllatch probe at ss_rclow             Before  After
=====================================  ======  =====
Track node while tracking (V)          0.561   0.623
Tail while tracking (V)                0.442   0.485
Hold switch while tracking (uA)        196     182
Off side of the track pair (uA)        85      44
Hold node while holding (V)            0.638   0.644
Tail while holding (V)                 0.482   0.541
Track switch while holding (uA)        109     41
=====================================  ======  =====

The cmllatch bench (``signoff sim signoff/etalon.toml cmllatch`` at tt, ss and ff, ``sweep/crossed.toml``
at the crossed corners, 7 clock cycles) gives the table below. Swing and hold are in mV and clock to Q
in ps. Hold is the output during hold while the input changes. D to Q moved from 20.7 to 30.4 ps before
to 20.9 to 31.1 ps after.

=========  ============  ===========  ===========  ==========  =================  ================
Corner     Swing before  Swing after  Hold before  Hold after  Clock to Q before  Clock to Q after
=========  ============  ===========  ===========  ==========  =================  ================
tt         399.6         423.1        -365         -374        33.9               40.1
ss         376.2         396.6        -313         -363        39.0               48.5
ff         414.3         444.0        -371         -383        27.8               32.5
ss_cold    400.6         414.4        -366         -336        37.7               42.5
ff_hot     341.2         371.2        -195         -334        20.5               35.5
ff_rchigh  438.7         457.4        -385         -359        34.0               38.6
ss_rclow   345.4         367.6        -23          -284        -13.3              35.2
=========  ============  ===========  ===========  ==========  =================  ================

The latch now tracks and holds at every corner, and its swing at ff_hot and ss_rclow meets the 361 mV
floor at 1.71 V. The tail keeps its 7% allowance for the off side, which now carries little at the cold
corners. The swing therefore reads above the 5% band at ss_cold (414.4 against 399 mV), ff (444.0 against
441 mV) and ff_rchigh (457.4 against 441 mV), and 423.1 mV at tt. A 1:21 tail mirror with the old pairs
lowered tap 1 at ss to 95.49% in the settle bench, so the ratio was kept.

The slice benches were run on the schematic with the new latch (``signoff sim CONFIG BENCH --corner
CORNER``). The Before column holds the figures of the previous blocks.

==========================================  =========  ==============  ==============
Figure (bench)                              Corner     Before          After
==========================================  =========  ==============  ==============
Tap-1 full code (tap1)                      ss         137.7 mV        147.87 mV
Tap-1 code 0 (tap1)                         ss         0.58 mV         0.05 mV
Tap-1 non-monotonic steps of 32 (tap1)      ss         0               0
Tap-1 full code (tap1)                      ff_hot     70.98 mV        130.19 mV
Tap-1 code 0 (tap1)                         ff_hot     not recorded    0.38 mV
Tap-1 non-monotonic steps of 32 (tap1)      ff_hot     not recorded    0
Tap-1 full code (tap1)                      ss_rclow   3.68 mV         124.17 mV
Tap-1 code 0 (tap1)                         ss_rclow   not recorded    1.27 mV
Tap-1 non-monotonic steps of 32 (tap1)      ss_rclow   10              0
Tap-1 settled share (settle)                ss         95.65%          95.68%
Read error at the read instant (readpoint)  ss         3.94%           4.91%
Slice supply current (power)                tt         23.08 mA        23.20 mA
Clock buffer swing (clkbuf)                 tt         412.9 mV        411.4 mV
Clock buffer delay (clkbuf)                 tt         64.8 ps         67.1 ps
==========================================  =========  ==============  ==============

The read error at ss stays within its 5% row with little margin left. The supply current at tt is
13.9 pJ/bit at 1.8 V and 3 Gb/s, as before. At ss_rclow code 0 of tap 1 still reads 1.27 mV against
1 mV. The tap driver of that bench is a cmllatch clocked by the clock buffer, whose swing is 297 mV there
(note 9.3), so its hold is weaker than in the cmllatch bench, and the rest of this miss must be closed in
the clock buffer. The tap1 bench was not run at ss_cold and ff_rchigh, and the eqlatch, regen, offset and
lane benches were not run with the new latch.

The mend was not adopted. With it, the lane at tt (``signoff sim signoff/etalon.toml lane --corner tt``,
320 bits) trained to other codes (tap 1 at 7, phase 125 ps) and its transient stopped at 40.4 ns on a
time step too small at the tap1_4 code pin, and no time was left to find why. The cmllatch stays as it
was, and the hold failure at ss_rclow stays listed.


10 Characterisation
===================

10.1 Bias solve at every sweep point
------------------------------------
Every DC solve of a deck that holds the bias block falls back to gmin stepping, even one step away from a
converged point, so a 121-point transfer sweep of the front end took 47 s at tt. The transfer curve now
comes from a 20 ns ramp in a transient, and the DAC codes from single operating points with KLU, which
brought the latch deck to about 40 s.

10.2 DAC weights read early in a transient
------------------------------------------
Stepping the codes in one transient, 0.8 ns a code, read tap 1 at full code as 128.7 to 132.4 mV
depending on the direction of the steps, against 124.2 mV at the operating point at tt. The DAC mirrors
share one gate line, which settles over tens of nanoseconds after each step. Each code is therefore an
operating point of its own. Rising from code 0, the DAC's common node also slews on one LSB of current for
about 1 ns before the weight appears.

10.3 Level code step stalls the transient
-----------------------------------------
With trapezoidal integration, the latch deck stopped at a level code step (timestep too small at
129.8 ns). The deck uses gear integration.

10.4 Tap-1 settling read through compression
--------------------------------------------
With E's data at 160 mV, tap 1 at full code moved E's summing node by 135.5 mV when it pulled the node
towards zero and by 111 mV when it pushed it outwards, whatever D1O did one bit earlier (settle deck, tt).
A fit on bits n-1 and n-3 alone put this difference into the late weight. The fit now carries E's own data
symbol as a third term, which leaves the late part of tap 1 at -0.13% at tt and 3.0% at ss (make model-params).

10.5 CTLE fit below its band
----------------------------
With the planted CTLE fault at ff, the response is a plain low-pass near 110 MHz, and the fit put a zero
at 144 kHz and a pole at 100 kHz, below the 10 MHz to 10 GHz band it was fitted on. Training on that
file did not finish within the bench's 15 minutes, because the model carried a 1.6 us tail. The fit now
keeps every corner between 3.3 MHz and 1 THz, also starts with the zeros far above the band, and drops
fits with two poles, or a zero and a pole, within 10% of each other. The same response then fits as poles
at 113 MHz and 46 GHz with the zero at 1 THz, and training ends in 31 s.

10.6 Tap drivers of the latch deck
----------------------------------
The latch deck drove the tap inputs from ideal CML levels through 400 ohm, so its tap tables assumed a
full 400 mV drive. The taps now come from the slice's own cmllatch and retiming latches, each loaded as
in the slice, with the slave latches' inputs at the same ideal levels behind 230 ohm. With the clock held
the phases are static, and in the slice L1E and R_O hold while E tracks. A holding latch has no defined
operating point: in a trial at tt, an R_O clocked as in the slice came out at -390 mV with its input
at +395 mV. L1E and R_O therefore take the phases that make them track while E tracks, as L1O and R_E
do, and the characterisation stops when a driver holds less than 200 mV.

The model bench (``ETALON_DECK_JOBS=1 signoff sim signoff/etalon.toml model --schematic``) gave the
figures below before and after. The drive is the differential output of the tap drivers at the deck's
operating point (ideal before), and the weights are at full code. At ss and ss_rclow both runs took the
clock deck one UI longer, because its run ends before the latch clock's last falling crossing there.

==========================  =======  =======  =======  =======  ========  ========
Figure                      tt       tt       ss       ss       ss_rclow  ss_rclow
                            before   after    before   after    before    after
==========================  =======  =======  =======  =======  ========  ========
D1E and D1O drive (mV)      400.0    395.4    400.0    366.2    400.0     354.8
R_E and R_O drive (mV)      400.0    394.9    400.0    360.3    400.0     340.2
Tap 1 weight (mV)           188.53   188.47   179.61   178.55   160.73    158.80
Tap 2 weight (mV)           45.39    45.38    42.80    42.61    41.14     40.71
Tap 3 weight (mV)           29.95    29.95    28.69    28.55    27.69     27.32
Tap-1 in-situ error (%)     0.40     0.40     0.15     0.11     0.27      0.10
Tap-2 in-situ error (%)     0.59     0.61     0.30     0.29     5.91      5.37
Tap-3 in-situ error (%)     0.55     0.56     0.38     0.27     7.98      6.76
Model eye (mV)              305.27   305.19   305.34   305.10   244.54    244.95
==========================  =======  =======  =======  =======  ========  ========

The tables move little because the tap pairs steer almost fully on the tracked swing. In the lane,
however, L1E and R_O hold at E's read instant, and their held level lies below the tracked one. In the
in-situ deck D1E holds 390, 345 and 250 mV at tt, ss and ss_rclow. At ss_rclow that level no longer steers
the tap pairs fully, so taps 2 and 3 still read 5.4% and 6.8% below their block weights in situ. Tables
taken with L1E and R_O holding would need each code as a short transient after a capture, which was not
tried. The latch deck took 38 CPU s at tt against 31 s before.

11 Lane bench
=============

11.1 Code pins tied through 0 V sources
---------------------------------------
When the lane deck became a plain file, each code pin was first tied to its rail through a 0 V source in a
generated include. The operating point of the pulse deck then failed with a singular matrix at vss after
gmin and source stepping, and the transient operating point stopped on a pad diode. The same ties through
1 kohm, about the output resistance of a register, converge as the direct node ties did. In the power
bench, 0 V probe sources in series with each block's supply also stopped the transient at its first step,
so each block is fed through 0.1 ohm and its current is read from the drop.

11.2 Eye read at the latch clock crossing
-----------------------------------------
The lane read the summing node at the ckp - ckn crossing, where the regeneration pair already adds gain,
and reported 415 mV at tt. Read 35 ps earlier, the read instant in force at the time, the same codes and
phase gave 294.0 mV over 272 compared bits (``signoff sim signoff/etalon.toml lane --corner tt``,
schematic, codes of ``make budget``). The pulse bench now places the clock so that the read instant, not
the crossing, falls on the cursor, which moved its clock delay at tt from 120.5 to 155.5 ps.

11.3 L1X overwritten in hold
----------------------------
With the first level DAC, training on the model set the level code to 31 at every corner. X's tracking
output then fell to about -340 mV at ss whenever a 0 followed a 1, and L1X in hold followed it down within
about 250 ps, so R_X passed a 0 for 14 of the 121 compared 1 decisions. The E and O branches never see such
an input, because their level DAC is held at code 0. The wider level DAC of the second EQ_Latch pass
trains to codes 19, 22 and 15 at tt, ss and ff, and e then follows X's resolved output on every compared
bit at every corner.

11.4 X decides above its tracked value
--------------------------------------
With the trained level inside its range, half of the d = 1 samples sit near X's threshold, as intended.
X then resolves to 1 on tracked values down to -46 mV at tt, -57 mV at ss and -50 mV at ff at the read
instant, and the error-path compare fails on 39 of 119, 29 of 123 and 60 of 123 bits (one lane run each,
320 bits sent, schematic). The summing node still rises by 20 to 60 mV between the read instant and the
crossing at the trained phase, and the level current is switched off with the tracking tail at the edge.
The model takes the decision at the read instant, so the same shift is a likely part of the 25.7% model
eye error at ff. This is open.

12 Drawn EQ_Latch pair
======================

12.1 Summing nodes loaded by long straps
----------------------------------------
The first drawing placed the whole latch in one tall core row with its straps running to routing channels.
Each summing node carried 53 fF of extracted capacitance, of which about 6 fF went to ground, 12 fF to the
other summing node and 8 fF each to the track and latch tails, against the 10 fF estimate that the
schematic had carried. The pair row read 93.76, 86.34 and 98.25% at tt, ss and ff on the extracted pair
(``signoff run signoff/eqlatch_pair.toml``, with the earlier cmllatch and an 8 um tap-1 pair). The core
row now holds only the devices with a drain or gate on outp and outn, every diffusion strip ends on one
line, the loads and the bias capacitor sit in a row above the core, and the summing tracks run as outn, vss
and outp with an empty track above them. Each summing node then carried 27.9 fF (outp) and 26.3 fF (outn),
and the row read 96.98, 91.20 and 99.81% (``signoff sim signoff/eqlatch_pair.toml pair``, extracted).

12.2 Capacitance of the device rows
-----------------------------------
Most of what remains lies in the core row itself. A trial cell with only the core row and the loads
extracted to 24 to 28 fF a node, because the metal1 on each strip runs 0.18 um from the next strip and
beside the gate poly. Leaving the strips on local interconnect saved 6.7 fF, but it was not adopted,
because the drain current would then flow through local interconnect whose resistance a capacitance-only
extraction does not show.

12.3 Rule failures while drawing
--------------------------------
The 0.26 um metal2 straps were narrower than the via2 landing and gave 9584 via2.4a errors, so every via2
gets a 0.28 by 0.45 um metal2 pad. Straps of one net landing within 0.6 um of each other broke met2.2 and
via2.2, so such a group shares one via with a metal2 bridge from landing to landing. Straps rising and
falling to shared tracks crossed in the channel between the two halves, so those tracks are ordered, and
where no order exists a net takes a lower and an upper track joined by its metal4 spine. Single-pin metal3
tracks under 0.24 um2 broke met3.6 and are at least 0.8 um long. The bias capacitor's metal3 plate came
within 0.13 um of channel tracks (capm.2b_a, capm.11, m3.3cd in the PDK's KLayout deck, met3.2, met3.3d in
Magic), and it keeps a 1.1 um clearance counted in the row height. LVS matched at the first run.

12.4 Unequal summing nodes
--------------------------
The tap-1 diffusion gave outp 10 drain strips and outn 9, and the regeneration pair gave outp twice as
many gate contacts, so the two sides differed. The tap pairs now share their strips evenly and gate bars
are split into groups of two fingers. Adjacent outp and outn tracks coupled 1.8 fF, and a vss track
between them turns that into capacitance to ground. Each load's strap point moves along its head to sit
over a strip of its own net, so the summing tracks need not split into two.

12.5 Tap-1 pair in a diffusion of its own
-----------------------------------------
After the tap-1 pair went to 12 um with four fingers (note 8.7), LVS reported W=12 in the schematic and
W=8 in the layout. A drawn diffusion has one finger width, so the 3 um fingers could not stay in the 4 um
chain of the tap-2 and trim pairs, and the pair now has a diffusion of its own. Three 4 um fingers in the
shared chain saved nothing in extraction, so the schematic keeps four. Each outp node now carries 29.8 fF
and each outn node 27.4 fF, 8.5% apart against the 5% aimed at, with 2.75 fF between them. This stays
open.

12.6 Pair row held to the schematic
-----------------------------------
The pair's configuration first listed the eqlatch cell, with no layout, so that LVS found the subcircuit
that the pair's schematic instantiates. Because the pair deck also instantiates the error latch, signoff
then held the row to the schematic ("eqlatch has no layout yet"). The pair's schematic now includes the
EQ_Latch file itself, which LVS follows, and the deck includes the error latch's file directly, so the row
is judged on the extracted pair.

12.7 Extracted fingers slow every deck
--------------------------------------
Magic writes each finger as a device of its own, 960 for the pair against about 150 in the schematic, and
the settle bench took 7 min 41 s at tt against 1 min 7 s on the schematic. ``layout/merge_fingers.py``
writes the extraction back with each transistor as one device of nf fingers and its total width, as the
schematic holds it, with every extracted capacitor kept. On the first revised drawing the pair row at ss
read 91.209% from the merged netlist and 91.20% from Magic's own, and the run took 2 min 8 s. The merged
netlist is the one both configurations simulate (``extracted``), and ``layout/extract.toml`` makes
Magic's extraction that it is written from.

12.8 Shared data line in the settle deck of the model
-----------------------------------------------------
The model's tap-1 settling deck fed E a 160 mV line and O a 5 mV line, so that D1O came as late as the
loop allows. In a pair both halves share one input, and E's reset kickback then upset O's 5 mV decision
(D1O crossed 150 to 230 ps late on several edges, and the late weight went from -0.12% to 4.1%). E is now
measured in two pairs on E's line, one with every tap-1 code bit set and one with none, and O decides on
its own line in an EQ_Latch beside them. The late weight read -0.08% at tt (``signoff sim
signoff/etalon.toml model --corner tt``, schematic pair).

12.9 Estimates beside the instances
-----------------------------------
When the wire estimates moved out of the EQ_Latch to the level above, the power bench refused the
capacitors it found in the slice wiring. Capacitors that do not touch vdd now pass through unprobed. The
pair shares its codes between E and O, so the regen bench can no longer give E a full tap-1 code with O
at 0, and E's tap 1 at code 0 loads D1O a little more (odd decision to D1O 112.8 ps against 105.4 ps at
tt, schematic). The ctle bench keeps three single EQ_Latches, because it holds E and O both in tracking as
the worst load, which a pair can't do.

12.10 Regeneration before the read instant
------------------------------------------
With the extracted pair the static input read 6.55% above its tracked value at ss, against 5% (readpoint
bench in the clean-clone run of ``make test``), and 4.83% on the schematic. The regeneration pair began
to add gain before the read instant as the clock rose. The pull-up XMCU on the latch tail went from 16 to
48 um, so it holds the tail up until later in the clock edge. On the schematic at ss a 24 um pull-up read
4.23%, 32 um 3.73%, 40 um 3.30% and 48 um 2.96%, and a 40 um pull-up with a 15 um latch switch 2.52%, but
that took the odd decision to 152.5 ps (``signoff sim signoff/etalon.toml readpoint`` and ``regen --corner
ss --schematic``). With 48 um the extracted pair reads 1.52, 3.68 and 0.43% at tt, ss and ff, and the pair
row rose from 93.66 to 94.49% at ss.

12.11 Regeneration slowed by the drawn summing nodes (open)
-----------------------------------------------------------
The odd decision of a 5 mV input reaches D1O 185.3 ps after the odd edge at ss on the extracted pair with
the 16 um pull-up, and 196.2 ps with 48 um, against 144.5 and 149.4 ps on the schematic (regen bench,
``signoff sim signoff/etalon.toml regen --corner ss``). The extracted summing-node capacitance lengthens
the regeneration time constant in the same ratio as the tracking one. The tap-1 settling rows switch D1O
at 150 ps, so at ss the drawn loop has less time than those rows assume. This stays open with the pair
row.

12.12 Model eye after extraction
--------------------------------
With the extracted pair and the faster cmllatch, the lane's eye at tt fell from 291.7 to 286.4 mV while
the model's stayed at 346.6 mV, so the model eye error rose from 19.1 to 21.0% against 20% (lane bench,
272 bits compared, in the first clean-clone run with the drawn pair and the 16 um pull-up). The model
takes each latch figure from the drawn pair. The cause was found later in the CTLE (note 14.1).

12.13 Time step on a code pin
-----------------------------
With the 48 um pull-up the ss lane trained to tap-1 code 12, and its transient stopped at 8.4 ns with a
time step too small at the code pin tap1_4 (``make test`` on a clean clone). The pin was tied to vss
through 1 kohm alone and carries the drawn pair's coupling capacitors to ib and to tap1_3. The same deck,
cut to 14 ns, stopped at 8.4 ns with trapezoidal integration and at 11.4 ns with gear integration, and
with a shunt of 1 Gohm on every node it stopped at 4.4 ns on a pad diode. With the wire from the logic
drawn as 20 fF on each code pin beside its 1 kohm tie, it ran through with either method. With gear
integration and the wire, the whole ss lane then stopped at 104.4 ns with a time step too small at the
channel's output node, which the lossless line of the bench channel drives, and with trapezoidal
integration and the wire it stopped at 29.4 ns, again at tap1_4. Each code pin is now driven through
100 ohm, the output resistance of a code buffer, with the 20 fF wire, and the lane deck keeps trapezoidal
integration. The first 40 ns of the ss deck ran through with these ties, as they did with 1 kohm ties
and 200 fF wires. With a tighter truncation-error factor (trtol=1) in place of the new ties the deck
stopped at 4.4 ns.

12.14 Code pin after the new codes (open)
-----------------------------------------
The lane at tt with its temperature at 105 C, on codes trained there (tap-1 code 7), stopped at 35.4 ns with
a time step too small at tap1_4 again (``make sweep-drift-train``). The same deck with 200 fF on every code
pin stopped at 2.4 ns, and with the trapezoidal rule damped (``.option xmu=0.45``) it ran through (160 bits). The
damped rule read the tt lane's eye 1.8% lower (275.2 against 280.3 mV, 0 errors in 272 bits at the same
codes and phase), so it was not adopted for the lane, whose three corners run through without it. The
fragility stays open.

14 Views, model and logic flow
==============================

14.1 CTLE compression missing from the model
--------------------------------------------
The model trained at tt put the summing-node eye at 336.7 mV against the lane's 246.7 mV. The CTLE was
modelled from its small-signal AC response, and the latch deck's slow transfer sweep keeps the
degeneration working, so neither saw the input pair compress above about 100 MHz, where the 6 pF
capacitor shorts the degeneration. On the single-symbol pulse the CTLE output peaks at 188.4 mV where the
linear fit predicts 221.5 mV. A tanh fitted to the front deck's own CTLE output (vsat 309.5, 355.9 and
263.9 mV at tt, ss and ff, 1 mV rms misfit) now follows the fitted CTLE in the model. The trained codes
changed, and the lane's eye at tt rose to 280.3 mV against the model's 308.0 mV. The clock-held DAC
still reads taps 2 and 3 about 13% weaker than the lane, and the settle deck's 5 mV odd input overstates
the late share of tap 1 for the eye at ss.

14.2 Adder map of the flow
--------------------------
The sky130hd platform maps adders onto full- and half-adder cells, whose ripple chains made the sign-sign
LMS path 22.6 ns at the slow corner on the synthesised netlist. With the map dropped, abc builds the adders
from gates and the path fell to 11.2 ns.

14.3 Logic too deep for the word clock
--------------------------------------
The first routed run missed setup by 6.33 ns at the slow corner (ss_100C_1v60, 5% derate). The vote sums,
block-end compare and tap step of the LMS, the counts of the offset search, the checker's error counter
and the sequencer's timer were each one cycle of wck. Futile setup repairs then grew the core from 40% to
61% utilisation, and detailed routing started with about 3200 violations. A repair limit of 5% of the
endpoints kept the layout routable while timing was open. At ss_100C_1v60 a gate costs 0.5 to 0.9 ns and
abc builds every adder and compare as a chain of maj3 cells, so one cycle holds about five gate levels
after clock-to-q. The engines now count half words and words over two register stages, keep split
counters whose carry moves up a cycle later, hold the LMS averages in carry-save form, register every
decision and compare each fixed time-out on its own. Setup then closed with 0.153 ns to spare at the slow
corner. A first pass that only moved the counts beside the input register still missed by 3.9 ns, and
registering the LMS start made the sequencer see the last stage's done and leave ADAPT at once, until done
was cleared on the start pulse.

14.4 Detailed routing held up on met1
-------------------------------------
1101 of the 2363 violations of the first detailed-routing pass were met1 shorts. Halving met1's capacity
in global routing brought the first pass to 1781 and shortened the later passes, and the flow now takes
about 15 minutes of wall time on two threads. Pin access, which runs twice for about 2.5 minutes each,
is the largest part left.

14.5 IBIS platform string
-------------------------
pyibis-ami refuses an [Algorithmic Model] whose platform reads linux_gcc_x86_64, with a misleading
"Missing [Voltage Range]" error. The platform field must end in _32 or _64 (linux_gcc_64).

14.6 IBIS column order
----------------------
IBIS requires C_comp's min and max columns to hold the smallest and largest values, and the ss corner has
the highest pad capacitance. C_comp therefore has ff in min and ss in max, while the I-V tables and ranges
keep ss in min and ff in max. The ibis bench reads each quantity from its own column.

14.7 IBIS termination read against a moving common mode
-------------------------------------------------------
Driving the second pad in antiphase through 1 ohm sources moved vcm by half the source drop, so a pad read
50.4 ohm instead of 49.9 ohm. The generator now forces the pin as a curve tracer does and holds vcm at its
measured rest voltage, which is the differential half circuit.

14.8 AMI clock times under pyibis-ami
-------------------------------------
pyibis-ami ignores the return values of AMI_Init and AMI_GetWave and glues every call's clock array
together, spare slots and the -1 end mark included. The object keeps its message in a fixed buffer that
AMI_Init hands out, and the eye function reads clock times from one call per stretch and stops at the end
mark. Without noise the sign-sign LMS settled one or two codes off on a flat channel, so the corner's
1.5 mV comparator noise is added to the decisions from a fixed seed.

14.9 Characterisation decks in sequence
---------------------------------------
The model bench ran its front, latch, settle, clock and in-situ decks one after another, about 690 s at ss
in CI. Only settle needs the latch deck's common mode and only the in-situ check its DAC tables, so the
decks now run side by side, three at most. With two at a time the model bench at ss went from 7:28 to
4:57 of wall time. The extracted pair costs less than feared: with both runs side by side, a 60-bit lane
deck at tt took 154.4 CPU s on the extracted pair against 139.6 s on the schematic pair, with the same
number of time points, and the pair deck at ss 126.6 against 109.7 s. The 1527 extracted capacitors add
18% to the matrix, and no reduction that kept every figure was found.

14.10 Lane options as numbers
-----------------------------
signoff writes every ``--at`` value into each deck's header as a parameter, so a text value stopped the
characterisation's front deck ("Undefined parameter"). Every lane option is a number.

14.11 Errors after the summing node at tt and 105 C (open)
----------------------------------------------------------
At tt with the temperature at 105 C the lane's summing-node eye stays open (252 to 286 mV), yet the word
bits disagree with the even summing node's decisions: 11 errors in 272 bits with the codes trained at
-40 C, and 3 in 112 bits with those trained at 105 C (the latter with the damped rule of note 12.14). The ss
corner, also at 105 C, makes no error. The fault lies between the EQ_Latch decision and the word, and the
cmllatch, which lost its held state at 105 C with low resistors among the crossed corners (note 9.6), is
the first suspect. It is not found yet.


15 CI on its machine
====================

15.1 More runs than cores
-------------------------
``make signoff`` started both configurations with twelve jobs each, and every lane and model bench ran
three ngspice decks of its own, so about 30 runs shared 8 cores. signoff's time-outs are wall time, and
on a loaded machine the model bench at ff ran past its 15 minutes. Every bench now runs one thread at a
time (``ETALON_DECK_JOBS=1``), the configurations run one after the other with as many jobs as
``nproc`` gives, and each bench's ``minutes`` is at least three times its own CPU time.

15.2 Flow at the tail of the run
--------------------------------
signoff starts benches in the order of their rows, and the flow's rows come after the lane, model and
offset rows, so on one thread the flow started about 30 minutes into the run and ended it alone. The
routed logic is a build product, so ``make test`` builds it first on every core (``make flow-route``),
and the flow bench reads the figures of that run. Make routes again only when the RTL or a flow setting
is newer than the routed result.

15.3 Offset bench on the dense solver
-------------------------------------
The offset bench was the one deck without ``.option klu``, and its transients were held to 10 ps steps by
``tran 10p``. One mismatch sample took 89 CPU s. KLU took it to 68 s, and a 40 ps ceiling on the step to
35 s, both on sample 17, the worst of the 30. The two solvers put that sample's odd and error trims one and
two codes apart (its residual read 7.75 mV before and 5.25 mV after), because the majority decision near
a threshold follows numerical noise. The lane and characterisation decks already ran on KLU.

15.4 Step ceiling of the lane deck
----------------------------------
``.tran 10p`` also held the lane's transient to 10 ps steps, although the truncation error sets the step
at every edge. On 150 bits at tt a 20 ps ceiling cost 26% less CPU and moved the eye from 281.1 to 280.2
mV, and 40 ps 33% less and 279.7 mV, with the same errors, ISI and bounce. At 80 ps the transient stopped
at 29 ns with a time step too small at a pad diode, the failure that the lane meets at ss_rclow with
10 ps. The deck takes 20 ps.

15.5 CTLE fault on one corner
-----------------------------
The CTLE fault reran the model bench at tt, ss and ff, about 22 CPU minutes after every row. It takes the
CTLE's peaking away at every corner, so the fault is now judged by the model bench at tt alone
(``make model-check``), where it must miss model_eye_mv. signoff runs such a fault command twice, on a
clean copy and then on the faulty one. In the clean-clone run at commit 160c1c2 the two took 6.4 and
6.1 min one after the other at the end of the run, on one deck at a time. signoff sets ``OMP_NUM_THREADS=1`` for its
jobs, which ``nproc`` honours, so the check counts the cores without it and runs three decks side by side
on six cores or more.

15.6 Commands from a fresh clone
--------------------------------
In a fresh clone ``make lane`` stopped after 70 s because the drawn pair's netlist was not built, and the
other commands that need the pair, the model or the AMI view failed the same way. Each command now builds
what it needs first (``make build-all``), and ``make ami-check`` runs the lane at its corner when no lane
run there has printed an eye. The lane exited 1 at the hot corners for want of an AMI eye, which the view
does not carry there, and now prints none at a corner outside the view's list.

15.7 Figures voided by one failure
----------------------------------
signoff takes no figure from a command that exits 1. At ff_hot the lane's error-path compare found no
alignment between the even word bits and the even summing node, and the lane exited 1, so its 272 errors,
0 bits compared, 219.6 mV eye and bounce were all reported as missing. At ss_rclow the model bench's
in-situ check found D1E holding no decision and exited 1, which voided a model eye that had been measured
and trained. Both now leave the failed figure out, print why, and exit 0. The rows of a missing figure
still fail for want of a value, and a deck that gives no result at all still exits 1.

15.8 The settle bench twice
---------------------------
The slice's configuration ran the pair deck on the extracted pair as its settle bench, for the project's
99% row, while the pair's own configuration ran the same deck on the same netlist for the locked 98% row.
At five corners the copy cost 8 to 18 CPU minutes of a CI run. The settle bench and its row were removed
from the slice's configuration, and the plan's 99% is read from the pair deck's figures in the pending
list (plan-settle-99).

16 Switch-level latch clock
===========================

The latch switches moved from a clock at the data's own level to a clock below it, the summing currents
of the EQ_Latch were put on one cut, and the latch benches were moved onto the clock buffer's own clock.
The figures below come from single-corner ``signoff sim`` runs on the schematic while the change was
made, unless a note names the drawn pair. 16.15 closes 16.13; 16.8 stays open.

16.1 AC-coupled clock input
---------------------------
The first clock buffer coupled the pins to its first pair through 1 pF and biased the gates at 0.64 of vdd
through 4 kohm. Every bench whose clock starts from rest then began with the coupling capacitors charged
to one static half of the clock, 0.15 V a side off their running level, so the first pair saw no crossing
for several nanoseconds (the eqlatch bench found no second clock edge at tt). A deck that holds the clock
still, as the pulse deck does, can't hold it through capacitors at all. The input is DC coupled, and
followers shift the level inside the buffer.

16.2 Followers at the pins
--------------------------
Followers of 40 um at 0.4 mA straight from the pins dropped 0.73 V with their body effect and left the
first stage's tail at 0.13 to 0.34 V, where its mirror lost current and the stage's swing fell to 0.34 V at
tt and 0.22 V at ss_rclow. The first stage now works at the data level from the pins, and the followers
sit between it and the second stage.

16.3 Second stage short of swing
--------------------------------
With a 1 mA first stage of 0.4 V and 0.3 mA followers, the second pair (192 um) got 0.24 V of differential
drive at ss, steered only 96.5% of its tail and gave 0.38 V of clock. The first stage now runs 1.5 mA for
0.6 V and the followers 0.6 mA. Its off share is then 0.05% or less at every corner (clock buffer probe).

16.4 Off switch margin is swing less overdrive
----------------------------------------------
An off clock switch sits below its threshold by the clock swing less the on switch's overdrive. With
0.4 to 0.5 V of swing and 16 um switches carrying the 1.8 mA tail (about 0.4 V of overdrive at ss), the off
tail switch of the EQ_Latch carried 6 to 12% of the tail at ss, ff_hot and ss_rclow, with margins of
-50 to -117 mV (offbranch bench, first clock). The tail switches went to 24 um and every other summing
switch to the same width per mA, the swing went to 0.6 V a side (120 ohm loads at 5 mA), and the shares
fell to 0.5, 2.0, 0.4 and 2.2% at tt, ss, ff and ff_hot and 3.8% at ss_rclow, with margins of 207, 78,
323, 144 and 23 mV.

16.5 Clock common mode
----------------------
The plan puts the clock's common mode near 1.25 V. The data, tap and track pairs run at about 0.9 V of
Vgs with their body effect, so their sources sit near 0.5 to 0.7 V, not 0.6 V below the data. A switch
whose gate is 1.5 V is then in triode, its tail follows its drain, and the off switch's gate at 1.0 V is
near threshold. The clock's high level sits 0.46 V below vdd (1.34 V high and 0.74 V low at 1.8 V, a
common mode of 1.04 V), which moved the ss_rclow share from 4.4 to 3.8%.

16.6 Regeneration before the read instant
-----------------------------------------
The latch-tail pull-up had held the regeneration pair off until late in the clock edge. Without it, on a
shared tail, the regeneration pair took its share of the current as the tracking current left, and the
read error grew to 4.66% at tt and 16.98% at ss (readpoint bench, 5% allowed). The regeneration pair now
has its own 1.8 mA tail, dumped to vdd while tracking. The read error is 1.94% at ss, 1.17% at ss_rclow
and 0.48% at ff_hot. A faster clock alone (8 mA second stage, 10 um cmllatch switches) made it worse, 34%
at ss, and was not kept.

16.7 lvt dump on the regeneration tail
--------------------------------------
To hand the regeneration current over later than the tracking current, its dump was made lvt. While
regenerating, that dump then kept 7.5% of the tail at ss, 9.4% at ff_hot and 11.6% at ss_rclow, with
margins down to -128 mV, and regeneration lost that current. Both sides are standard-Vt and equal.

16.8 Threshold against the tap weight
-------------------------------------
On the one cut the EQ_Latch decides as if the data weighed about twice the tap weight that the summing
node shows at the read instant (threshold 0.040 against a weight of 0.076 V at tt, code 16, eqlatch bench
on the schematic). A likely cause, not yet shown by a run of its own, is the shape of the hand-over. The
tap, trim and level pairs are fully steered, so their differential current falls in step with their tail
while the clock hands over, whereas the data pair works on a small input and its differential current
falls only with the square root of its tail. The clock's differential takes 120 ps at tt and 178 ps at ss
to go from -0.3 to +0.3 V, and over that time the summing node keeps moving toward the data. A trial with
a second clock stage of twice the current and half the load resistance, which shortens that time, moved
the threshold error at ss only from about 45 to 38% (eqlatch bench on the schematic), so the length of
the hand-over alone does not explain it. With the regeneration pair back on the shared tail the error
stayed at 44.8% at ss, so the split tail does not cause it either. The latch-tail and track-tail pull-ups
of the first latch cut the data pair off sharply, and it read 15.4% there on the extracted pair. A pull-
up on the track tail driven from a clock at the data level could do the same, since a switch-level gate
can't lift the data pair's sources far enough. This is open (pending rows latch_threshold and
lane_error_path).

16.9 Lane stopped at its last step
----------------------------------
The first lane on the new latch stopped with a time step too small at the pad diode at exactly its stop
time, 108.667 ns. The stop time was written to 1 fs and fell a fraction of a femtosecond after a clock
breakpoint. It is now rounded up to the next whole picosecond and 1 ps more.

16.10 cmllatch swing while transparent
--------------------------------------
On the clock buffer's own clock the cmllatch bench reads D1O 15 to 29% below 400 mV following vdd while
L1O is transparent (338.8 mV at tt, 271.0 mV at ss_rclow). The 8 um track pair carries 1.35 mA and does not
steer fully on the 0.4 V input, and the tail node sits near 0.25 V at tt. This is open (pending row
cmllatch_swing).

16.11 The lane on the new latch
-------------------------------
On the extracted pair, with its codes trained on the model at each corner, the lane carried 320 bits with
no word error at all five corners (lane bench, single-corner signoff sim runs before the changes of 16.12).
The word now locks at ff_hot and ss_rclow, where it never locked with the clock at the data's level. The
table gives the figures.

========  ========  ==================  ===========  ======================
Corner    Eye (mV)  Model eye error     Energy (pJ)  X against tracked node
========  ========  ==================  ===========  ======================
tt        270.5     11.8%               18.9         49 of 114 disagree
ss        272.5     9.4%                14.5         6 of 106 disagree
ff        241.6     10.8%               24.9         61 of 125 disagree
ff_hot    229.5     4.3%                19.0         22 of 102 disagree
ss_rclow  237.9     2.8%                18.8         6 of 89 disagree
========  ========  ==================  ===========  ======================

16.12 Tap 1 short of range at ss
--------------------------------
On the switch-level clock tap 1 reached 113.2 mV at full code at ss against the 120 mV of its row (tap1
bench, extracted pair). The cmllatch tail had lost about a fifth of its current at ss, with its node near
0.3 V, so D1O's swing no longer steered the 12 um tap-1 pair fully. The cmllatch mirror is now twice as
wide at the same ratio, and the tap-1 unit fingers went from 3.35 to 3.75 um. Tap 1 then reads 122.9 mV
at ss with 0.72 mV at code 0 (tap1 bench, extracted pair, signoff sim on the working tree of commit
4931a17 with those two changes).

16.13 Offset residual on the one cut
------------------------------------
With the one cut the offset bench leaves 4 of its 30 samples at tt without a residual: in three a latch's
trim runs out at its last code, and in one the trimmed latch X changes its decision four times on the pad
triangle (offset bench, extracted pair). The raw offsets referred to the summing node spread much wider
than before, X from -73.7 to 69.2 mV with a standard deviation of 34.4 mV against 13.4 mV on the clock at
the data's level, and the 26 samples that were trimmed leave 8.5 mV at worst. The trim current, like the
taps, may weigh less in the decision than at the read instant (16.8), which would also stretch the raw
offset referred to the summing node. This is open, and it holds the change back from the main line with
the threshold error. Two trials on the schematic pair kept the wide spread: both sides of the level pair
held off (standard deviation 33.1, 33.5 and 33.2 mV for E, O and X) and the regeneration pair back on the
shared tail (27.9, 30.2 and 28.4 mV), so neither the level pair's one-sided drain nor the split tail
causes it.

16.14 Track-tail pull-up on a data-level clock (trial)
-----------------------------------------------------
A trial in a scratch copy added a 28 um pull-up from vdd to the track tail of each EQ_Latch, driven from
the clock buffer's data-level stage, which was raised to 2 mA with 200 ohm loads to carry three latches.
It cuts the data pair off at the edge, as the first latch's pull-up did. The eqlatch bench on the
schematic then read the threshold against the tap-1 weight 14.7% off at ss (14.7% at code 8, 0.5% at code
16, 1.5% at code 31) against 45% without it, while a tap-3 flip still changed 2 decisions. The offset
bench on the same copy still found the decision threshold spread wide, with standard deviations of 31.5,
18.7 and 29.2 mV for E, O and X referred to the summing node, while the tracked offsets at the summing
node spread by 6 to 7 mV only, and 11 of 30 samples gave no residual. The spread therefore comes from the
decision itself, after the read instant, and not from the front end. On the latch without the pull-up,
read at the EQ_Latch's own summing node 300 ps after the edge instead of through L1, the spread stayed
(33.5, 32.7 and 34.8 mV), so it is the EQ_Latch's decision and not L1's. A likely reading at the time, which 16.15 replaces with direct runs, was that the summing-node differential decays with the load's time constant of about
25 ps once the currents are cut, and over a hand-over of 120 to 180 ps the regeneration pair starts from
a fraction of the tracked value, so its own mismatch counts several times over at the read instant. A
diagnostic run supports it: with the latch switches driven from sources with 30 ps edges at the same
levels in place of the buffer, the spread fell to 12.2, 15.9 and 20.1 mV for E, O and X, near the 13 to
15 mV of the first latch, and 2 of 30 samples gave no residual. With 80 ps edges from the same sources
the spread was 24.9, 31.5 and 30.8 mV, so the hand-over must come close to the 30 ps case, about a
quarter of the buffer's, before the decision stops adding to the offset. The clock's hand-over must
therefore become several times shorter at the latches, by less clock load or more drive, or regeneration
must take over while the tracked differential still stands. The pull-up is the lead for 16.8; it needs a
data-level clock port on the EQ_Latch and the drawn pair, and its share of the tracking current must be
held to the off-branch row.

16.15 Decision offset: the trim weighs less than it tracks
-----------------------------------------------------------
Direct runs replaced the reading of 16.14. They used a scratch deck outside the project, not kept: the three
schematic EQ_Latches, the six cmllatches, the clock buffer, the bias block and the CTLE. A slow pad ramp
finds the tracked summing-node value at which E's decision turns (tt, 1.8 V, 27 C).

- A 10 mV source in series with one regeneration gate moved that threshold by 31.3 mV on the buffer's
  clock. With ideal 30 ps clock edges at the same levels it moved 33.4 mV. The regeneration pair's
  offset thus counts about three times, and the edge rate does not change that.
- Twelve fixed-seed mismatch samples of the same deck put the threshold's sample standard deviation at 11.1
  mV on the buffer's clock and 13.9 mV on the ideal edges. The decision itself spreads about as widely as
  on the first latch.
- Trim code 16 moved the tracked summing node by 38.5 mV but the decision threshold, read in input terms,
  by 15.8 mV, so the trim counts 41% of its tracked weight in the decision. With ideal 30 ps and 60 ps
  edges it counted 83% and 63%.
- A current into outp that is never cut (an ideal 0.1 mA in the scratch deck only) counted 100%.

This is the mechanism that 16.8 proposed. The data pair's differential current falls about with the square
root of its tail while the switch hands over, and a fully steered DAC current falls with the current
itself. Regeneration picks up the sum while both are falling, so a DAC current weighs less than data
with the same tracked value. The offset bench reads the raw offset through the trim, so it stretched the
offset by about 1/0.41, to 30 to 35 mV, and the trim ran out (16.13).

The summing switches now take the clock through a kit resistor (XRSP and XRSN), so they cut after the
regeneration pair's edge. Regeneration has begun while the tracked currents still flow. The table comes
from the same scratch deck. The resistor was res_high_po w=0.69 there, at the length in the first
column.

========  ===========  =====================  ==========================
Length    Cut delay    Regeneration offset    Trim weight in decision
========  ===========  =====================  ==========================
none      0            3.04 times             41%
0.5 um    not read     1.83 times             not read
1.0 um    57 ps        1.57 times             52%
2.0 um    78 ps        not read               58%
4.0 um    106 ps       1.23 times             71%
========  ===========  =====================  ==========================

**1.0 um.** This was tried first (signoff sim on the working tree, the offset bench at tt, the other rows
in a signoff run of the slice's configuration).

- The offset bench gave a residual on all 30 samples: 6.96 mV at worst on the schematic pair and 7.26 mV on
  the extracted pair.
- Tap 1 in the pair deck was 98.45% settled at ss, and at least 98% at all five corners.
- The delayed clock at the summing switches is short of its swing at the end of the phase:
  - tap 1 at full code fell to 99.0 mV at ss, against its row's 120 mV;
  - the read error at ss rose to 5.36%;
  - 4.33% of the data tail flowed in its off branch at ss.

**0.5 um.** It gave 8.01 mV in the offset bench on the schematic, with 2.82% off-branch share at ss, 107.0
mV of tap 1 at ss and 3.05% read error at ss. The pair deck read 97.91% at ss.

**Final choice.** The delay keeps about the 0.5 um length's resistance (0.71 squares against 0.72), drawn
1.41 um wide and 1.0 um long, because a 0.69 um body 0.5 um long breaks the poly resistor width rule in
DRC. The tap-1 unit fingers went from 3.75
to 4.5 um, with a 10 um switch pair for the larger current.

- Tap 1 at full code reads 130.4 mV at ss (tap1 bench, extracted pair). 4.25 um fingers with the 0.69 by
  0.5 um resistor gave 117.4 mV.
- The offset bench at tt leaves 6.67 mV at worst on all 30 samples (extracted pair).
- The pair deck reads 98.77, 96.12, 99.71, 97.74 and 96.91% at tt, ss, ff, ff_hot and ss_rclow. The larger
  tap-1 current settles more slowly than the 3.75 um units did (97.91% at ss).

The DAC weights stay short of the data's, so latch_threshold and lane_error_path stay open.

16.16 Trim range doubled (trial, dropped)
-----------------------------------------
Before 16.15, the trim units, switches and pair were doubled for twice the range (0.68 mA at full code, 8 um
trim pair). The scratch deck read 76.9 mV of tracked shift at code 16, and the decision weight stayed at
43%.

- **Offset bench, extracted pair.** 6 of 30 samples gave no residual. E's and X's searches ended at
  magnitude 0 in 20 and 12 samples.
- **Pair deck.** Tap 1 at ss fell to 93.83%, with 4 of the 5 corners below 98%, because the wider trim
  pair loads the summing node.

The change was reverted.

16.17 Cut at the drain (trial, not taken)
-----------------------------------------
A scratch variant summed every current onto two internal nodes and cut them at the drain. Each node fed the
summing node through a cascode, with a dump to vdd beside it. The cascodes ran on a data-level clock from an
extra buffer stage driven by the switch-level stage. The drain needs a gate near vdd: on the switch-level
clock the cascode's source sits near 0.75 V, and the data pair's tail sits at 0.70 V.

- **Weights.** All currents then weighed alike: trim code 4 moved the tracked node 19.2 mV and the decision
  18.7 mV.
- **Hysteresis.** The threshold moved 14.1 mV up on a rising ramp and 19.4 mV down on a falling one,
  against about 2.5 mV either way on the tail cut.
- **Regeneration offset.** It still counted 3.06 times.
- **Clock port.** The EQ_Latch and the drawn pair would need a data-level clock port.

It was not taken.

16.18 CI over its time budget
-----------------------------
The benches that the switch-level clock put into CI took the clean-clone run to 67 min 13 s and 330 CPU
minutes at commit f9482d3, and by the CPU table a 2-core machine would have needed about 162 min, past
the 120 at which CI is cut. Most decks wrote ``tran 1p STOP`` with no step ceiling, and ngspice then caps
the step at 1 ps. The eqlatch bench searched each threshold in twelve steps from a 0 to 0.8 V bracket,
and the lane and model benches each characterised the same corner.

Each deck now steps up to a ceiling, chosen as the coarsest that kept every printed figure within a small
tolerance of its earlier value at every corner CI runs it (signoff sim on the working tree of commit
1df96d2, against the clean-clone run at f9482d3). The table gives each change, the largest move it
caused there, and the bench's CPU time in the clean-clone run at 90d523f as a share of that at f9482d3
(for the characterisation decks, of runs on the working tree).

=====================  =====================  =====================================  ============
Bench                  Change                 Largest move of a gated figure         CPU after
=====================  =====================  =====================================  ============
eqlatch                1 to 5 ps, 9 steps     thr_err_pct 0.11 points (ff)           20%
regen                  1 to 5 ps              t_d1o_ps 0.05 ps                       25%
readpoint              1 to 5 ps, 3.9 ns      read_err_pct 0.06 points (ff)          19%
clkbuf                 1 to 10 ps             swing_mv 0.32% (ff)                    11%
pair                   1 to 5 ps              settled_pct 0.01 points                20%
tap1                   5 to 10 ps, saves      max_mv 0.14 mV                         51%
capture                saved vectors only     none                                   55%
startup                20 to 50 ps            none (wck_edges 93)                    56%
front, settle, insitu  5 to 7, 10 and 40 ps   model pulse 0.3%                       50 to 70%
=====================  =====================  =====================================  ============

The eqlatch bracket runs from 0 to twice the code's measured weight referred to the pad, so a threshold
outside it reads about 100% off and still fails. A 10 ps ceiling moved its thresholds by up to 0.5%, a
14 ps ceiling moved tap 1's full code by 0.31 mV, and 100 ps moved start-up's edge count from 93 to 94,
so none of these was taken. The clock divider has no reset, so start-up's count depends on the phase
that the supply ramp leaves, and 50 ps keeps the phase of 20 ps steps. The offset bench could not be
made cheaper: a 80 ps ceiling moved a residual by 2 mV, and ``noopiter`` saved about 5%.

In ``make test`` the lane and model benches then shared one characterisation a corner through a store
keyed by the corner's header, the netlist and every characterisation source. The first bench ran the
decks and the other waited on a lock and read its result, and the CPU table took the wait off. The store
also served the CTLE fault's clean copy. It has since been removed (16.20). The clean-clone run at commit
90d523f then took 44 min 34 s and 195 CPU minutes, with every row's figure within the tolerances above
of the earlier run, except the AMI object's eye error at ff. It moved from 15.3 to 17.6%, because the
AMI eye on the pulse of the coarser front deck rose from 255.8 to 261.0 mV while the lane's stayed at
221.95 mV. Why 0.3% of the pulse moves the AMI eye by 2% was not looked into. A second clean-clone run at
commit a2ab4c9, which changed only the ctle bench (16.19), gave the same figures in 53 min 32 s and 227 CPU
minutes, every bench 10 to 45% slower, so the machine's own speed varies by that much between runs. Both
runs missed the 30 minutes on 8 cores and the 180 CPU minutes.

16.19 CTLE common mode on the bias block's current
--------------------------------------------------
The ctle bench now takes the CTLE's constant-gm current and the three EQ_Latches' currents from the bias
block, with a mirror diode on each output it leaves out. The review feared about 1.38 V at the CTLE output
at ss_rclow. The bench reads 1.566 V at ss on 50.5 uA and 1.532 V at ss_rclow on 84.6 uA, inside the 1.53
to 1.62 V that the EQ_Latch stack needs, with 2 mV to spare at ss_rclow (new row ctle_common_mode, signoff
sim on the working tree, and the same in the clean-clone make test at commit a2ab4c9). The peaking rose from 8.29 to 8.32 dB at ss and reads at least 7.98 dB at every
locked and crossed corner. No common-mode loop was added. The margin at ss_rclow is small, so a CTLE load
or current change must be checked against this row.

16.20 Characterisation store removed
------------------------------------
The store of 16.18 was removed because benches share no results and nothing writes a cache, so the lane
and model benches now each characterise their own corner, as does the CTLE fault's clean copy. CI's CPU
time grows by one characterisation a corner, which at tt took 151.7 CPU seconds of decks (``char_cpu_s``)
in one run of ``signoff sim signoff/etalon.toml model --corner tt`` with ``ETALON_DECK_JOBS=1`` on the
tree of commit 2464950, the whole bench taking 225 s user and 6 s system. No clean-clone ``make test``
has been run since.

17 Sharp, delayed cut
=====================

The EQ_Latch summing currents are now cut by a rail-to-rail edge made beside each latch from the clock
buffer's CMOS phases, after regeneration has started on its own edge and its own tail, and the retiming
latches open late through a track clock of their own. The trials below ran as single-corner ``signoff
sim`` runs on the schematic (``--schematic``) on the working tree of the commit named, unless a note says
that a figure came from a diagnostic deck run outside the project, which is not kept.

17.1 Local CML cut stages (trial, not taken)
--------------------------------------------
The plan's first way derives the later edge from the regeneration edge through a local CML stage beside
each latch. In a diagnostic deck on the EQ_Latch, a local stage of 2 to 3 mA driving the summing switches'
gates gave edges of 80 to 143 ps: the stage's load resistor, sized for the swing the switches need, and
the gate load set the edge. In the same deck an ideal cut of 22 to 40 ps, 40 to 90 ps after the regeneration
edge, put the decision threshold at 82 to 106% of the tap-1 weight, so a sharp cut does close W2 when it is
sharp. The plan's second way was taken: one rail-to-rail CMOS chain in the clock buffer drives every latch
edge, the regeneration switch directly and the summing cut through inverters beside each latch.

17.2 Clock phases from an overlap latch (dropped)
-------------------------------------------------
The first CMOS clock buffer (commit e35fc62) made its two phases non-overlapping through a NAND latch. Its
60 to 90 ps of overlap held the rising phase near 1.05 V at the read instant, so the summing switches it
drives were half on there, and the off-branch share and off-switch margin failed (offbranch bench on
that clock). The phases now cross near mid-rail through weak cross-coupled inverters
(commit 7a40bcd), with a duty-cycle error of about 0.5 ps (clkbuf bench at tt).

17.3 Summing cut drivers: edge against delay
--------------------------------------------
The cut is made from the main phase by two inverters beside each latch (XCP1/XCP2 for clkp_s and
XCN1/XCN2 for clkn_s). The first design skewed their first stage weak toward the cut (0.8 um nfet in
XCP1, 1 um pfet in XCN1), so that the cut came late and tracking resumed early. It met latch_threshold
at ss and ff (3.67 and 2.23%), but the cut came 221 ps after the phase crossing at ss, and in the lane at
ss the summing node followed the next bit while it regenerated. E decided against a node of 115 to 196 mV
at the read instant in 9 of 28 cycles and O in 14 (20 word errors, summing-node eye 187 mV, model eye 63%
off the lane's). A faster first stage brings the cut forward. Every row below is at ss unless it names
ff, on the schematic, from ``signoff sim`` on the tree of commit 3a9fcfa with only the first stage
changed; the kept sizing is commit 886303a.

=======================  ===========  =========  ======================  ==============================
First stage (n, p)       Cut delay    Cut edge   Threshold, ss and ff    Lane at ss
=======================  ===========  =========  ======================  ==============================
0.8 and 1 um             221 ps       102 ps     3.67 and 2.23%          20 errors, eye 187 mV, 63%
2 and 4 um               110 ps       75 ps      4.13 and 4.08%          0 errors, eye 242 mV, 25.4%
3 and 6 um               93 ps        70 ps      not run, 6.01%          0 errors, eye 279 mV, 9.7%
4 and 8 um (kept)        83 ps        67 ps      4.57 and 7.94%          0 errors, eye 278 mV, 9.2%
=======================  ===========  =========  ======================  ==============================

The percentage in the last column is the model eye's error against the lane's (row model_eye, 20% at
most). The earlier the cut, the better the lane and the model agree, and the further the threshold at ff
moves. There the decision threshold sits 3 to 5 mV below the tap-1 weight at every code (46.4 against
50.4 mV at code 8, 187.3 against 191.4 mV at code 31), which looks like a fixed shift rather than a weight
ratio. It was not traced further, and latch_threshold at ff stays in the pending list with these three
sizings as its attempts.

Sharper cut edges were tried with four inverters in place of two, on the skewed first design (scratch
generator on the tree of commit 7a40bcd, not kept): a 16 um output stage gave a 54 ps edge with the
threshold 5.44% off at ss, and a 24 um one 42.6 ps with 10 to 17% at code 8. Why the threshold moved
with them was not looked into. The 40 ps set for the cut edge at ss is not met (row cut_edge, pending
with 67 ps as its best); these chains and the kept sizing are its recorded attempts. The data tail's own
hand-over (changeover_ps, 10 to 90% of the tail current) takes 28 ps at ss on the kept sizing.

17.4 Delay between the regeneration edge and the cut
----------------------------------------------------
The cut follows the main phase through two CMOS inverters on the supply, so its delay scales with their
drive. With the kept sizing it is 66, 83, 49, 64 and 83 ps from the clock buffer's phase crossing to the
crossing of clkp_s and clkn_s at tt, ss, ff, ff_hot and ss_rclow (offbranch bench, cut_delay_e_ps; O
within 2 ps of E), a spread of 34 ps. The plan's "about 10 ps over the corners" (design review C3) is not
held. No row reads a spread over corners, so it is listed in the pending list as review-C3-delay.

17.5 Retiming latches open late (C1)
------------------------------------
A retiming latch clocked from the later edge would also close late. The retiming latches keep closing on
the main phase and open only on a track clock of their own, rclock: a NOR of the main phase and a delayed
copy of it (commit a8d6bc6). R_O then changes well after the summing cut, so a full-code tap-3 flip moves
no decision at ss, ff, tt, ff_hot or ss_rclow (eqlatch bench, tap3_late_flips 0; the flip reaches the
summing node 100 to 230 ps after the edge). The capture clock moved half a period later with it (the
clock buffer's capture stage reads the opposite phase), and the capture bench makes no word error at ss.

17.6 cmllatch switches
----------------------
With lvt track and hold switches on the CMOS clock, the cmllatch's off switches missed the off-switch
margin (offbranch bench on the tree of commit e35fc62). The switches are standard-Vt at
10 um (commit a8d6bc6). A second, delayed track switch tried on the tail (commit 7a40bcd) let a turned
input pull the held output, and tap 1 at full code fell to 105 mV at ss (tap1 bench); it was removed
(commit b0c5603). The cmllatch's tail mirror went to 1:27.4 so that its swing centres on 400 mV, and
cmllatch_swing is met at all five corners (+1.3, -3.8, +3.9, -4.2 and -4.3% at tt, ss, ff, ff_hot and
ss_rclow, commit 5f7dd7e).

17.7 E's own decision in its tap 2 (W5)
---------------------------------------
D1E is O's tap 1 and E's own tap 2, and it can't wait for the cut: L1E turns transparent on the edge
that starts E's regeneration, so E's new decision can reach its own tap-2 current before the summing
currents are cut. The eqlatch bench sets E's previous decision opposite to the judged one at full tap-2
code, both signs and both data signs, sets the summing node 17.5 mV past the threshold at the read
instant, and counts the decisions that disagree with it (tap2_late_flips). It also prints the cases in
which D1E turned during the judged decision (tap2_cases). In every run so far the two add up to four:
each wrong decision repeats E's previous one, so D1E does not turn. On the skewed first cut of 17.3 two
decisions disagreed at tt, ss and ff; on the kept cut 1 disagrees at ss and 3 at ff. A likely cause,
not shown by a run of its own, is that the node keeps moving after the read instant until the cut (the
CTLE's tail from the previous input), and the decision follows the node at the cut, as X's does in the
lane (17.11). With the overlap-latch phases of 17.2 it read 0, on a
clock that failed the off-branch rows. Three changes were tried on the eqlatch bench on the skewed cut,
and none brought the count to zero; their figures were not kept:

- **R_E as tap 2.** R_E follows D1E a retiming delay later, but on rclock it settles too late for the
  read instant.
- **An earlier tap-2 cut.** Tap 2 cut ahead of the other summing currents.
- **A holding copy of L1E's output** for tap 2, which holds through E's regeneration.

The row tap2_late stays in the pending list.

17.8 Latch benches on the bias block (W4)
-----------------------------------------
The front of every latch bench (front.spice) now takes the CTLE's current from the bias block with a
mirror diode on each output it leaves out, as the ctle bench does, and the pair deck includes the bias
block too (commit 5f7dd7e). The CTLE output common mode in those benches then follows the lane's.

17.9 Lane stopped a femtosecond short of a corner
-------------------------------------------------
On the new clock the lane at tt stopped on a time step too small, blamed on a pad diode, at 71.6967 ns
(extracted pair) and at 96.3633 ns (schematic pair). Both times the last accepted point lay 3.1 and 1.0 fs
before a transmitter corner: the step chosen by the truncation error ended just short of the corner, and
the next step, a few femtoseconds long, did not converge at any cut down to the smallest step. The same
stop at the pad diode was met in the PVT grid (sweeps document, section 9). The lane deck now merges
breakpoints closer than 1 ps (``.option minbreak=1p``), so such a corner is passed within the step. The
series resistance of the pad diodes to vss was set to zero as for those to vdd (commit 3828c02) before the
cause was found; it did not change the stop.

17.10 Clock deck of the model's characterisation
------------------------------------------------
The model's clock deck ended 2.2 ns into its run, and with the CMOS buffer's insertion of about 365 ps at
ss the latch clock's last falling crossing came after the end, so the characterisation stopped at ss. The
deck now runs one period longer.

17.11 Error path in the lane
----------------------------
On the kept cut the lane's e bits still disagree with the sign of X's summing node at the read instant,
outside the 10 mV guard, on 4 of 100 compared bits at tt, 7 of 110 at ss and 1 of 84 at ff (row
lane_error_path, lane bench on the schematic, on the tree of commit 3a9fcfa with the kept sizing). The
first cut had 3 of 96 at tt and 2 of 86 at ff, and the clean-clone run at commit 90d523f 41 of 120 and
46 of 108. In the tt and ss runs E and O regenerated with the sign of their node at every one of 131 read
instants, while X's decision went against its node at 11 and 14 of 131, where the node read between -25
and +30 mV. X's node sits near zero, because the level subtracts the data, and it is still moving when
the summing currents are cut 66 to 83 ps after the phase crossing, that is 116 to 133 ps after the read
instant. The decision then follows the node at the cut rather than at the read instant. Closing the row
needs the decision instant measured as the latch sees it (its aperture), and it stays in the pending
list.


17.12 Planted fault out of date
-------------------------------
The planted fault that swaps two tap-1 code bits in the EQ_Latch netlist and drawing no longer applied
after the tap-1 switches were halved (commit c9ef623), because its hunks carried the old device line as
context. Its context and line numbers were moved to the current files, and what it changes is unchanged
(commit 067e8a4). ``git apply --check`` passes on a copy of that tree.

17.13 The drawn pair on the CMOS-clock latch
--------------------------------------------
The clean-clone CI run at commit 977eac4 ran the lane and the latch benches on the extracted pair, which
was drawn before the latch clock became CMOS and has since only been resized. At ss and ss_rclow it
missed rows that the same benches meet on the schematic pair: 19 word errors in 226 bits at ss_rclow, the
model's eye 32.7 and 30.3% off the lane's at ss and ss_rclow, the AMI eye 31.4% off at ss, a static input
read 8.39% short at ss (read_instant), and D1O 9.69% short of its swing at ss (cmllatch_swing). On the
schematic pair the lane at ss_rclow made no error in 272 bits with a 231.0 mV eye and the model 5.5% off
(tree of commit 1ab3247), and readpoint reads 1.11% and cmllatch 3.96% short at ss (tree of commit
977eac4, ``--schematic``). On the tree of commit 3a9fcfa, the cut before its resizing with its own
drawing, the lane on the extracted pair made no error at ss and ss_rclow, but its eye was 167.9 and
135.5 mV and the model missed it by 82.3 and 79.6%. The miss on the drawn pair is older than the resizing,
and the runs of section 17 were all on the schematic, so it was not seen until CI.

The model's parameters at ss differ little between the two pairs (latch gain 1.0755 on both, tap-1
weights within 1.3%, the late tap-1 table 6% larger on the drawn pair), while the lane's eye falls from
278.3 to 224.2 mV, so the model does not see what the drawing changes. The causes below come from diagnostic decks outside the project: the CI run's own lane and readpoint
decks with the extracted netlist edited by hand. They are not kept.

- Taking every drawn wire capacitance out of the pair's extracted netlist (1578 capacitors) gives the
  schematic's lane at ss_rclow with the schematic's codes: 231.3 mV and no error. Taking out only those
  on the clock, cut and regeneration-driver nets gives 210.5 mV and no error. Taking out only those on the
  DAC and tail nets gives 200.2 mV and 9 errors.
- The DAC source nodes carry 10 to 25 fF of wire. While a DAC's current is dumped, its steering pair
  charges the source node to about 0.2 V above its tracking level. When tracking resumes, the DAC's own
  small current must pull it back. At code 3 the tap-2 current reaches 1% of its tracked weight by the
  read instant at ss on the drawn pair, against 95% on the schematic (readpoint deck with tap 2 at code 3
  and no input).
- The local drivers are later on the drawn pair. At ss the dump switches' gates rise 85 ps and the track
  switches' gates fall 143 ps after the phase crossing, against 56 and 100 ps on the schematic, and
  tracking resumes about 50 ps later. In the lane at ss_rclow O's regeneration dump stays on until 90 to
  130 ps after the crossing, and its data cut comes about 160 ps after it. The next bit then reaches the
  node before regeneration has grown, and nine odd decisions followed it from nodes of 110 to 135 mV at
  the read instant.

The attempts, each on the extracted netlist edited and run by the lane bench with the codes trained on
its own characterisation. Errors are of the bits compared (no lock: the word found no alignment), and
the model figure is its eye against the lane's:

============================================================  ======================  ======================
Change on the drawn pair                                      ss                      ss_rclow
============================================================  ======================  ======================
none (CI run)                                                 0 of 272, 224 mV, 33%   19 of 226, 188 mV, 30%
first cut pfet 8 um (resume)                                  0 of 272, 228 mV, 30%   no lock, 186 mV, 32%
tap-1, trim and level currents kept on                        10 of 232, 240 mV, 27%  no lock, 204 mV, 21%
every DAC current kept on                                     9 of 232, 244 mV, 25%   no lock, 205 mV, 19%
tap-1, trim and level currents on, stronger cut drivers (a)   9 of 270, 256 mV, 17%   4 of 248, 217 mV, 13%
every DAC current on, stronger cut drivers (b)                9 of 270, 244 mV, 22%   4 of 248, 226 mV, 8%
data switches from the first inverter, tap 1, trim, level on  6 of 260, 220 mV, 35%   6 of 245, 221 mV, 10%
data switches from the first inverter, every DAC on           6 of 258, 198 mV, 50%   3 of 245, 233 mV, 5%
regeneration dump inverter nfet 4 um                          0 of 272, 230 mV, 30%   9 of 247, 194 mV, 26%
the same, with tap 1, trim and level on and drivers (b)       5 of 270, 258 mV, 13%   5 of 272, 204 mV, 20%
============================================================  ======================  ======================

(a) is the first cut stage at 6 um nfet and 12 um pfet, the second at 8 um nfet and 16 um pfet, and the
first cut pfet at 8 um; (b) is the same with the second-stage nfet at 12 um. With the schematic's codes
the cut drivers alone (nfet 8 to 12 um for the track gate, pfet 16 um for the dump gate, first stage 6
and 12 um) left 3 to 11 errors at ss_rclow. The first cut pfet at 8, 12 and 16 um read the static input
4.46, 3.50 and 3.07% short at ss (readpoint). With every DAC kept on, the lane at tt read 292.5 mV with no
error and the model 3.4% off, against 279.5 mV and 8.2% in the CI run. None cleared ss_rclow, because in each the
decision still follows a node that moves after the read instant. The netlist was therefore left as it is,
and the rows stand in ``signoff/pending``. The change left is the pair drawn again on this latch, with
short DAC source and driver nets, and the decision's aperture in the model (design review W2).

18 Offset trim search
=====================

Kickback from L1 gives each EQ_Latch a band of a few millivolts between the threshold seen after a 1 and
the one seen after a 0, one to three trim codes wide. etalon_ofscal walks the trim out from 0 to the
first code whose decision crosses, walks back until the decision returns, and ends on the middle code of
that span (when the span is odd, the one on the side of the window nearer an even split, the later one on
a tie), so the idle summing node sits in the middle of the band. The offset bench follows the same rule.
The worst offset residual of the 30 mismatch samples at tt on the extracted pair (``signoff sim
signoff/etalon.toml offset --corner tt --samples 30``) under each search:

=============================================  ==============  ================
Search                                         Worst residual  Latch and sample
=============================================  ==============  ================
bench's own binary search (commit 72855c1)     10.78 mV        sample 22
walk, stop at the crossing (commit 2cead24)    12.08 mV        E of sample 5
walk out and back (commit 5c35cf0)             10.54 mV        E of sample 20
=============================================  ==============  ================

The walk and the triangle do not always agree on the band. In sample 20 E turned at code -4 and its
decision came back at -3, the next code, yet the triangle puts its falling threshold 10.5 mV below the
idle node at -3. That is the sample's worst figure, and its cause was not looked into.

The Icarus trim search bench (``make logic``) sweeps offsets inside the range around a latch with 0, 8
and 14 mV of band and ends within one trim step of the middle of the band, at most 5.00, 4.00 and 3.00 mV
from it. The walk that stopped at the crossing fails it with 9.00 and 12.00 mV at 8 and 14 mV of band.
The trims trained on the model stay at 0 at every corner. The search takes a few more windows, so the
adaptation that follows it runs on other noise draws of the model. On the committed tt, ss and ff
parameters the trained codes are unchanged (``make logic-train``), but on the ss_rclow parameters of the
clean-clone CI run at commit 1050556 tap 2 trains to -3 where the former search gave -4. With it the
lane's word at ss_rclow never aligns with the PRBS, against 19 of 226 bits wrong before. That row was
already open on the drawn pair (section 17.13). The same CI run read the offset residual at 10.54 mV.
