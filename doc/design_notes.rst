==============================
etalon-slicer design notes
==============================

Each note records a design failure met while building the slice, with its cause and the fix taken.
Figures name the bench and corner that showed them, all on the schematic.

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
