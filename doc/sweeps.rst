==============================
etalon-slicer sweeps
==============================

Long runs that CI does not make are recorded here with the command that made them, failures included.
Every figure is from the schematic (pre-layout).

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
