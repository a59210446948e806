* ----------------------------------------------------------------------------
* clkbuf.spice  CML clock buffer, switch-level latch clock
* ----------------------------------------------------------------------------

* outp/outn drive every latch switch at the switch level (about 1.34 V high
* and 0.74 V low at 1.8 V, a fixed share of vdd). cvp/cvn carry the same clock at
* the data level (vdd high, vdd - 0.4 V low) for the clock's cml2cmos, so it
* sees what the data converters see. The first stage works at the data level
* from the pins; followers shift its output down before the second stage, so
* no pair is driven from a level above its own output and every pair steers
* fully when hot.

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

* 50 uA in, 1:30 to the first stage, 1:12 to each follower, 1:100 to the
* second stage, 1:8 to the third
XMB   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=4      l=0.5   nf=2
+ ad=0.58   as=1.16   pd=4.58   ps=9.16
XMT1  tail1 ib    vss   vss  sky130_fd_pr__nfet_01v8     w=120    l=0.5   nf=60
+ ad=17.4   as=17.98  pd=137.4  ps=142
XMF1  fp    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=48     l=0.5   nf=24
+ ad=6.96   as=7.54   pd=54.96  ps=59.54
XMF2  fn    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=48     l=0.5   nf=24
+ ad=6.96   as=7.54   pd=54.96  ps=59.54
XMT2  tail2 ib    vss   vss  sky130_fd_pr__nfet_01v8     w=400    l=0.5   nf=100
+ ad=58     as=59.16  pd=429    ps=437.6
XMT3  tail3 ib    vss   vss  sky130_fd_pr__nfet_01v8     w=32     l=0.5   nf=16
+ ad=4.64   as=5.22   pd=36.64  ps=41.22

* ---- First stage, 1.5 mA, data level -----------------------------------------

* 80 um lvt, so the overdrive stays near 0.1 V and the 0.3 V differential
* from the pins steers the pair fully
XM1P  an    inp   tail1 vss  sky130_fd_pr__nfet_01v8_lvt w=80     l=0.15  nf=16
+ ad=11.6   as=13.05  pd=84.64  ps=95.22
XM1N  ap    inn   tail1 vss  sky130_fd_pr__nfet_01v8_lvt w=80     l=0.15  nf=16
+ ad=11.6   as=13.05  pd=84.64  ps=95.22
* 400 ohm for 0.6 V, so the followers pass the second pair enough swing to
* steer fully; the on side stays saturated with the pins about 1.65 V high
XR1P  vdd   ap    vss   sky130_fd_pr__res_high_po w=2.85 l=2.25
XR1N  vdd   an    vss   sky130_fd_pr__res_high_po w=2.85 l=2.25

* ---- Level-shifting followers --------------------------------------------------

* one lvt Vgs with its body effect, about 0.7 V, so the second pair's gates
* sit below its switch-level output; 120 um at 0.6 mA keeps the drop small
* enough to leave the second tail its headroom
XF1P  vdd   ap    fp    vss  sky130_fd_pr__nfet_01v8_lvt w=120    l=0.15  nf=24
+ ad=17.4   as=18.85  pd=127    ps=137.5
XF1N  vdd   an    fn    vss  sky130_fd_pr__nfet_01v8_lvt w=120    l=0.15  nf=24
+ ad=17.4   as=18.85  pd=127    ps=137.5

* ---- Second stage, 5 mA, switch level out ------------------------------------

* 192 um lvt, so the overdrive at 5 mA stays well under the input swing, the
* pair steers fully and its tail keeps its headroom
XM2P  outn  fp    tail2 vss  sky130_fd_pr__nfet_01v8_lvt w=192    l=0.15  nf=24
+ ad=27.84  as=30.16  pd=199    ps=215.5
XM2N  outp  fn    tail2 vss  sky130_fd_pr__nfet_01v8_lvt w=192    l=0.15  nf=24
+ ad=27.84  as=30.16  pd=199    ps=215.5
* 120 ohm a side, two 240 ohm legs, for 0.6 V, the swing that holds every off
* latch switch below threshold when hot. 92 ohm of shift, four 370 ohm legs,
* takes the whole 5 mA, so high sits 0.46 V below vdd and the low level
* stays below the latch tails.
XR2S1 vdd   s2    vss   sky130_fd_pr__res_high_po w=5.73 l=5.23
XR2S2 vdd   s2    vss   sky130_fd_pr__res_high_po w=5.73 l=5.23
XR2S3 vdd   s2    vss   sky130_fd_pr__res_high_po w=5.73 l=5.23
XR2S4 vdd   s2    vss   sky130_fd_pr__res_high_po w=5.73 l=5.23
XR2P1 s2    outp  vss   sky130_fd_pr__res_high_po w=5.73 l=2.95
XR2P2 s2    outp  vss   sky130_fd_pr__res_high_po w=5.73 l=2.95
XR2N1 s2    outn  vss   sky130_fd_pr__res_high_po w=5.73 l=2.95
XR2N2 s2    outn  vss   sky130_fd_pr__res_high_po w=5.73 l=2.95

* ---- Third stage, 0.4 mA, data level out -------------------------------------

* Fed from the first stage at the data level, so the clock converter sees the
* levels and edges that the data converters see; 8 um at 0.2 mA a side
* steers fully
XM3P  cvn   ap    tail3 vss  sky130_fd_pr__nfet_01v8_lvt w=8      l=0.15  nf=2
+ ad=1.16   as=2.32   pd=8.58   ps=17.16
XM3N  cvp   an    tail3 vss  sky130_fd_pr__nfet_01v8_lvt w=8      l=0.15  nf=2
+ ad=1.16   as=2.32   pd=8.58   ps=17.16
* 1 kohm a side for 0.4 V
XR3P  vdd   cvp   vss   sky130_fd_pr__res_high_po w=0.69 l=1.0
XR3N  vdd   cvn   vss   sky130_fd_pr__res_high_po w=0.69 l=1.0

* ---- Wire estimates ----------------------------------------------------------

* about 100 um to each of ten clock loads
Cwp   outp  vss   200f
Cwn   outn  vss   200f
* about 50 um from stage one to the followers and the third stage, and 30 um
* from the followers to the second pair
Cw1p  ap    vss   10f
Cw1n  an    vss   10f
Cwfp  fp    vss   6f
Cwfn  fn    vss   6f
* about 50 um to the clock converter
Cw3p  cvp   vss   10f
Cw3n  cvn   vss   10f

.ends clkbuf
