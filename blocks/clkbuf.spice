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

* 50 uA in, 1:20 to the first stage, 1:100 to the second
XMB   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5   nf=1  m=2
+ ad=0.29   as=0.58   pd=2.29   ps=4.58
XMT1  tail1 ib    vss   vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5   nf=1  m=40
+ ad=0.29   as=0.304  pd=2.29   ps=2.405
XMT2  tail2 ib    vss   vss  sky130_fd_pr__nfet_01v8     w=4      l=0.5   nf=1  m=100
+ ad=0.58   as=0.592  pd=4.29   ps=4.376

* ---- First stage, 1 mA -------------------------------------------------------

XM1P  an    inp   tail1 vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.15  nf=1  m=2
+ ad=0.58   as=1.16   pd=4.29   ps=8.58
XM1N  ap    inn   tail1 vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.15  nf=1  m=2
+ ad=0.58   as=1.16   pd=4.29   ps=8.58
* 500 ohm, the extra swing lets the second stage steer fully
XR1P  vdd   ap    vss   sky130_fd_pr__res_high_po w=2.85 l=3.13
XR1N  vdd   an    vss   sky130_fd_pr__res_high_po w=2.85 l=3.13

* ---- Second stage, 5 mA ------------------------------------------------------

XM2P  outn  ap    tail2 vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  m=8
+ ad=0.87   as=1.087  pd=6.29   ps=7.862
XM2N  outp  an    tail2 vss  sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=1  m=8
+ ad=0.87   as=1.087  pd=6.29   ps=7.862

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
