* ----------------------------------------------------------------------------
* clkbuf.spice  Latch clock buffer, CML input, CMOS phases
* ----------------------------------------------------------------------------

* outp/outn are complementary rail-to-rail phases for every latch switch,
* crossing near mid-rail. cvp/cvn carry the clock at the data level (vdd high, vdd - 0.4 V low) for
* the clock's cml2cmos, so it sees what the data converters see.

.subckt clkbuf inp inn outp outn cvp cvn ib vdd vss

* ---- Input termination -------------------------------------------------------

* four 400 ohm legs in parallel, 100 ohm across the pins
XRT1  inp   inn   vss   sky130_fd_pr__res_high_po w=2.85 l=2.25
XRT2  inp   inn   vss   sky130_fd_pr__res_high_po w=2.85 l=2.25
XRT3  inp   inn   vss   sky130_fd_pr__res_high_po w=2.85 l=2.25
XRT4  inp   inn   vss   sky130_fd_pr__res_high_po w=2.85 l=2.25

* ---- Bias mirror -------------------------------------------------------------

* Fingered devices are one instance with w the total width, so the kit's
* mismatch follows the drawn area. The drain has nf/2 diffusion strips and
* the source nf/2+1 (or (nf+1)/2 each for odd nf), each strip 0.29 um by
* w/nf, and pd and ps are whole strip perimeters.

* 50 uA in, 1:30 to the first stage, 1:10 to each converter, 1:8 to the
* third stage
XMB   ib          ib          vss         vss         sky130_fd_pr__nfet_01v8      w=4     l=0.5   nf=2
+ ad=0.58    as=1.16    pd=4.58    ps=9.16
XMT1  tail1       ib          vss         vss         sky130_fd_pr__nfet_01v8      w=120   l=0.5   nf=60
+ ad=17.4    as=17.98   pd=137.4   ps=142
XMC1  ctp         ib          vss         vss         sky130_fd_pr__nfet_01v8      w=40    l=0.5   nf=20
+ ad=5.8     as=6.38    pd=45.8    ps=50.38
XMC2  ctn         ib          vss         vss         sky130_fd_pr__nfet_01v8      w=40    l=0.5   nf=20
+ ad=5.8     as=6.38    pd=45.8    ps=50.38
XMT3  tail3       ib          vss         vss         sky130_fd_pr__nfet_01v8      w=32    l=0.5   nf=16
+ ad=4.64    as=5.22    pd=36.64   ps=41.22

* ---- First stage, 1.5 mA, data level -----------------------------------------

* 80 um lvt, so the overdrive stays near 0.1 V and the 0.3 V differential
* from the pins steers the pair fully
XM1P  an          inp         tail1       vss         sky130_fd_pr__nfet_01v8_lvt  w=80    l=0.15  nf=16
+ ad=11.6    as=13.05   pd=84.64   ps=95.22
XM1N  ap          inn         tail1       vss         sky130_fd_pr__nfet_01v8_lvt  w=80    l=0.15  nf=16
+ ad=11.6    as=13.05   pd=84.64   ps=95.22
* 400 ohm for 0.6 V
XR1P  vdd   ap    vss   sky130_fd_pr__res_high_po w=2.85 l=2.25
XR1N  vdd   an    vss   sky130_fd_pr__res_high_po w=2.85 l=2.25

* ---- Converters --------------------------------------------------------------

* Two equal converters with their inputs swapped, one a phase. Each is an lvt
* pair into a pfet mirror, 0.5 mA, whose output swings most of the way between
* the rails. 16 um pfets keep the diode near 1 V, so the pair stays out of
* triode and steers its whole tail.
XCP1  cdp         ap          ctp         vss         sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16
XCP2  yp          an          ctp         vss         sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16
XPP1  cdp         cdp         vdd         vdd         sky130_fd_pr__pfet_01v8      w=16    l=0.15  nf=4
+ ad=2.32    as=3.48    pd=17.16   ps=25.74
XPP2  yp          cdp         vdd         vdd         sky130_fd_pr__pfet_01v8      w=16    l=0.15  nf=4
+ ad=2.32    as=3.48    pd=17.16   ps=25.74
XCN1  cdn         an          ctn         vss         sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16
XCN2  yn          ap          ctn         vss         sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16
XPN1  cdn         cdn         vdd         vdd         sky130_fd_pr__pfet_01v8      w=16    l=0.15  nf=4
+ ad=2.32    as=3.48    pd=17.16   ps=25.74
XPN2  yn          cdn         vdd         vdd         sky130_fd_pr__pfet_01v8      w=16    l=0.15  nf=4
+ ad=2.32    as=3.48    pd=17.16   ps=25.74

* ---- Squaring inverters ------------------------------------------------------

XA1P  sbp         yp          vdd         vdd         sky130_fd_pr__pfet_01v8      w=3     l=0.15  nf=1
+ ad=0.87    as=0.87    pd=6.58    ps=6.58
XA1N  sbp         yp          vss         vss         sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  nf=1
+ ad=0.435   as=0.435   pd=3.58    ps=3.58
XB1P  sbn         yn          vdd         vdd         sky130_fd_pr__pfet_01v8      w=3     l=0.15  nf=1
+ ad=0.87    as=0.87    pd=6.58    ps=6.58
XB1N  sbn         yn          vss         vss         sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  nf=1
+ ad=0.435   as=0.435   pd=3.58    ps=3.58

* ---- Phase alignment ---------------------------------------------------------

* Weak cross-coupled inverters hold the two phases complementary. A NAND latch
* here overlapped them by 60 to 90 ps, so the rising phase already turned the
* next latch's switch on at the read instant.
XA2P  np          sbp         vdd         vdd         sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=1
+ ad=2.32    as=2.32    pd=16.58   ps=16.58
XA2N  np          sbp         vss         vss         sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XB2P  nn          sbn         vdd         vdd         sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=1
+ ad=2.32    as=2.32    pd=16.58   ps=16.58
XB2N  nn          sbn         vss         vss         sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XX2P  nn          np          vdd         vdd         sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XX2N  nn          np          vss         vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58
XY2P  np          nn          vdd         vdd         sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XY2N  np          nn          vss         vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58

* ---- Drivers -----------------------------------------------------------------

* 40 um final nfets and 100 um pfets for about 30 ps edges into ten latches
* and their wiring
XA3P  ap3         np          vdd         vdd         sky130_fd_pr__pfet_01v8      w=24    l=0.15  nf=3
+ ad=4.64    as=4.64    pd=33.16   ps=33.16
XA3N  ap3         np          vss         vss         sky130_fd_pr__nfet_01v8      w=12    l=0.15  nf=2
+ ad=1.74    as=3.48    pd=12.58   ps=25.16
XA4P  outp        ap3         vdd         vdd         sky130_fd_pr__pfet_01v8      w=100   l=0.15  nf=12
+ ad=14.5    as=16.92   pd=103.5   ps=120.7
XA4N  outp        ap3         vss         vss         sky130_fd_pr__nfet_01v8      w=40    l=0.15  nf=5
+ ad=6.96    as=6.96    pd=49.74   ps=49.74
XB3P  an3         nn          vdd         vdd         sky130_fd_pr__pfet_01v8      w=24    l=0.15  nf=3
+ ad=4.64    as=4.64    pd=33.16   ps=33.16
XB3N  an3         nn          vss         vss         sky130_fd_pr__nfet_01v8      w=12    l=0.15  nf=2
+ ad=1.74    as=3.48    pd=12.58   ps=25.16
XB4P  outn        an3         vdd         vdd         sky130_fd_pr__pfet_01v8      w=100   l=0.15  nf=12
+ ad=14.5    as=16.92   pd=103.5   ps=120.7
XB4N  outn        an3         vss         vss         sky130_fd_pr__nfet_01v8      w=40    l=0.15  nf=5
+ ad=6.96    as=6.96    pd=49.74   ps=49.74

* ---- Third stage, 0.4 mA, data level out -------------------------------------

* Fed from the first stage at the data level, so the clock converter sees the
* levels and edges that the data converters see; 8 um at 0.2 mA a side
* steers fully. cvp follows ckinn, so the capture clock rises half a period
* after the latch clock's rising edge and stands near the middle of the
* window in which R_E, D1O and R_X hold, behind the latch phases' longer
* insertion.
XM3P  cvp         ap          tail3       vss         sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16
XM3N  cvn         an          tail3       vss         sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16
* 1 kohm a side for 0.4 V
XR3P  vdd   cvp   vss   sky130_fd_pr__res_high_po w=0.69 l=1.0
XR3N  vdd   cvn   vss   sky130_fd_pr__res_high_po w=0.69 l=1.0

* ---- Wire estimates ----------------------------------------------------------

* about 100 um to each of ten clock loads
Cwp   outp  vss   200f
Cwn   outn  vss   200f
* about 50 um from stage one to the converters and the third stage
Cw1p  ap    vss   10f
Cw1n  an    vss   10f
* about 50 um to the clock converter
Cw3p  cvp   vss   10f
Cw3n  cvn   vss   10f

.ends clkbuf
