* ----------------------------------------------------------------------------
* clkbuf.spice  Two-stage CML clock buffer
* ----------------------------------------------------------------------------

.subckt clkbuf inp inn outp outn ib vdd vss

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

* 50 uA in, 1:20 to the first stage, 1:100 to the second
XMB   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=4      l=0.5   nf=2
+ ad=0.58   as=1.16   pd=4.58   ps=9.16
XMT1  tail1 ib    vss   vss  sky130_fd_pr__nfet_01v8     w=80     l=0.5   nf=40
+ ad=11.6   as=12.18  pd=91.6   ps=96.18
XMT2  tail2 ib    vss   vss  sky130_fd_pr__nfet_01v8     w=400    l=0.5   nf=100
+ ad=58     as=59.16  pd=429    ps=437.58

* ---- First stage, 1 mA -------------------------------------------------------

XM1P  an    inp   tail1 vss  sky130_fd_pr__nfet_01v8_lvt w=8      l=0.15  nf=2
+ ad=1.16   as=2.32   pd=8.58   ps=17.16
XM1N  ap    inn   tail1 vss  sky130_fd_pr__nfet_01v8_lvt w=8      l=0.15  nf=2
+ ad=1.16   as=2.32   pd=8.58   ps=17.16
* 500 ohm, the extra swing lets the second stage steer fully
XR1P  vdd   ap    vss   sky130_fd_pr__res_high_po w=2.85 l=3.13
XR1N  vdd   an    vss   sky130_fd_pr__res_high_po w=2.85 l=3.13

* ---- Second stage, 5 mA ------------------------------------------------------

XM2P  outn  ap    tail2 vss  sky130_fd_pr__nfet_01v8_lvt w=48     l=0.15  nf=8
+ ad=6.96   as=8.7    pd=50.32  ps=62.9
XM2N  outp  an    tail2 vss  sky130_fd_pr__nfet_01v8_lvt w=48     l=0.15  nf=8
+ ad=6.96   as=8.7    pd=50.32  ps=62.9

* 80 ohm a side, two 160 ohm legs
XR2P1 vdd   outp  vss   sky130_fd_pr__res_high_po w=5.73 l=1.55
XR2P2 vdd   outp  vss   sky130_fd_pr__res_high_po w=5.73 l=1.55
XR2N1 vdd   outn  vss   sky130_fd_pr__res_high_po w=5.73 l=1.55
XR2N2 vdd   outn  vss   sky130_fd_pr__res_high_po w=5.73 l=1.55

* ---- Wire estimates ----------------------------------------------------------

* about 100 um to each of ten clock loads
Cwp   outp  vss   200f
Cwn   outn  vss   200f

.ends clkbuf
