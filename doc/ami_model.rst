=================================
etalon-slicer IBIS-AMI receiver
=================================

The IBIS-AMI view of the slice is a Linux shared object, ``etalon_rx.so``, built with g++ from the same
C++ model that trains the logic. Its CTLE is the model's fitted poles and zeros with the CTLE's own
compression, and its summing node, DAC weights, comparator noise and code ranges are the model's latch.
The three parameter files of the corners (``tests/cases/model_tt.params``, ``model_ss.params`` and ``model_ff.params``, written by the
characterisation) are compiled into the object, and the AMI parameter ``corner`` picks one. The object
follows the AMI function interface of the IBIS specification, version 7.0, section 10, and is held
against the transistor lane under pyibis-ami.

1 Files and build
=================

``make ami`` builds the object and copies it, its parameter file and the IBIS file into ``build/ami/``.
It fails when ``ibis/etalon_rx.ibs`` is missing, because the view can't be shipped without it.
``make build-all`` includes it, so no corner of the lane builds the object. The files are listed below.

================================  ==========================================================
File                              Contents
================================  ==========================================================
``model/ami.cpp``, ``ami.h``      AMI_Init, AMI_GetWave and AMI_Close on the model's classes
``model/ami_corners.py``          writes the parameter files as C++ text into ``build/ami/``
``ami/etalon_rx.ami``             reserved and model-specific parameters
``ibis/etalon_rx.ibs``            IBIS file whose [Algorithmic Model] names the two files above
``build/ami/etalon_rx.so``        the object, ``-fPIC -shared``, libstdc++ linked in statically
``build/ami/flat/etalon_rx.so``   test object on the hand-written flat corner, never shipped
================================  ==========================================================

2 Parameters
============

The parameters of ``etalon_rx.ami`` are listed below. The tap weights and the level are referred to the
summing node, as the DAC tables of the corner give them for the adapted codes.

========================  =====  ===================  ============================================
Parameter                 Usage  Value                Meaning
========================  =====  ===================  ============================================
``Init_Returns_Impulse``  Info   True                 Init returns the impulse after the CTLE
``GetWave_Exists``        Info   True                 GetWave equalises the waveform
``Modulation``            Info   NRZ
``Ignore_Bits``           Info   40000                bits after which the codes are held
``corner``                In     tt, ss or ff         characterised corner, tt by default
``tap1``                  Out    V                    tap 1 weight
``tap2``                  Out    V                    tap 2 weight, signed
``tap3``                  Out    V                    tap 3 weight, signed
``level``                 Out    V                    error latch level
========================  =====  ===================  ============================================

AMI_parameters_out has the form ``(etalon_rx (tap1 0.02007)(tap2 -0.01342)(tap3 -0.01111)(level 0.2096))``.

3 Operation
===========

3.1 AMI_Init
------------
Every row of the impulse matrix, the victim and each aggressor, is passed through the CTLE and multiplied
by the latch gain, and is returned in place. The CTLE is applied exactly for an input that is linear
between its samples. The DFE starts from the victim row. Half of the row summed over one UI is the
symbol at the summing node, because the NRZ stimulus swings +-0.5. Its peak is the main cursor, the
nearest DAC codes to the first three post-cursors set taps 1 to 3, and the nearest level code to the
compressed main cursor sets the level. The main cursor time, modulo one UI, is the first data instant.

3.2 AMI_GetWave
---------------
The waveform is passed through the CTLE sample by sample, with its state kept from call to call. A
bang-bang clock recovery samples the CTLE output at the edge between two bits and moves the data instant
by 1/256 UI for each transition it sees. The summing node is read at each data instant by linear
interpolation, and the decision feeds taps 1 to 3 from the following edge on. Even bits are read by the
even latch and odd bits by the odd one, each with its own offset. The returned waveform is the summing
node in volts, without comparator noise. The clock times are the data instants less half a UI, ended by
-1, and a tick before time zero is left out.

3.3 Adaptation
--------------
The codes adapt by the sign-sign LMS of the logic. The error latch X reads the even bits against the level,
and an even bit whose decision is 1 is a qualifying sample. For each of them, tap k collects +1 when the
error sign equals the decision on bit n-k and -1 otherwise, and the level collects the error sign. After
a block of qualifying samples every code steps once in the direction of its sum and stops at the end of its
range. The level adapts alone first, and the taps then adapt with it. The codes that adaptation ends on
are the rounded means over its last updates, and they are held from then on. The blocks are shorter than
in the logic, so that a link simulation adapts in about 37,000 bits of PRBS7, and a code change takes
effect from the next bit on, without the logic's wait. The schedule is given below.

============================  =======  =======
Setting                       Logic    Object
============================  =======  =======
Qualifying samples a block    128      32
Level updates                 64       32
Tap and level updates         1024     256
Updates averaged at the end   256      128
============================  =======  =======

Each decision and each error comparison adds Gaussian noise of the corner's ``noise_mv`` (1.5 mV rms),
drawn from a fixed seed so that every run repeats. Without it, sign-sign LMS settles one or two codes off
its optimum.

4 Input checks
==============

A call that can't be served returns 0 and leaves a message that starts with ``etalon_rx: error:`` in the
string that AMI_Init returned. Every later AMI_GetWave then returns 0. The cases are listed below.

==============================================  =============================================
Input                                           Message names
==============================================  =============================================
a parameter other than ``corner``               the unknown parameter
``corner`` missing, twice or outside the list   the parameter and the corners known
unbalanced parentheses or an open string        the character where reading stopped
a root other than ``etalon_rx``                 the root found
bit time more than 1% from 333.333 ps           the bit time and the characterised UI
bit time not a whole number of samples          the sample interval and the ratio
fewer than 8 or more than 1024 samples a UI     the count
impulse row shorter than 4 UI                   the row size
a sample that is not finite                     the row or sample
a null pointer                                  the argument
==============================================  =============================================

5 Results
=========

The eye is the lowest 1 less the highest 0 of the summing node at the recovered data instants, over four
PRBS7 periods (508 bits) after the 40,000 bits of Ignore_Bits. The channel is the corner's characterised
pad pulse (``pulse_mv``) and the transmitter's taps (0.834, -0.166), with PRBS7 from seed 90 and 32
samples a UI. The figures below come from the model, through the shipped object and ``ibis/etalon_rx.ibs``
under pyibis-ami (``lane.ami_eye.ami_eye`` at each corner), with the committed parameter files.

=========================  ======  ======  ======
Figure                     tt      ss      ff
=========================  ======  ======  ======
Eye (mV)                   302.3   314.6   268.2
Tap 1 (mV)                 19.2    24.2    9.6
Tap 2 (mV)                 -9.6    -6.5    -9.7
Tap 3 (mV)                 -6.4    -11.0   -6.4
Level (mV)                 188.3   199.9   149.7
Bit errors (508 bits)      0       0       0
=========================  ======  ======  ======

The lane bench prints ``ami_eye_mv`` and ``ami_eye_err_pct`` at every corner, running the object on the
pulse that its own characterisation measured and holding it against the lane's eye (specification
limit 20%). ``make ami-check CORNER=tt`` prints the same comparison against the newest lane run at tt
under ``build/``. Its comparison at tt, against the lane run ``signoff sim signoff/etalon.toml lane
--corner tt`` on the extracted pair (272 bits compared), is listed below.

===================================  ========
Figure                               tt
===================================  ========
Object eye, committed pulse (mV)     302.3
Object eye, the lane's pulse (mV)    302.3
Lane eye at the read instant (mV)    280.3
Model eye after training (mV)        308.0
Object against the lane (%)          7.9
===================================  ========

The object's eye follows the model's within 2%. The object adapts tap 1 to 19.2 mV (code 4) at its own
recovered instant, where the logic trained 28.7 mV (code 6) at the phase that the model bench chose.
