* ----------------------------------------------------------------------------
* clkdiv.spice  TSPC divide by 2, 4 and 8
* ----------------------------------------------------------------------------

* ---- Static inverter ---------------------------------------------------------

.subckt clkdiv_inv a y vdd vss wn=0.42 wp=0.84
XMP   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8     w={wp}   l=0.15  nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMN   y     a     vss   vss  sky130_fd_pr__nfet_01v8     w={wn}   l=0.15  nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clkdiv_inv

* ---- TSPC toggle stage -------------------------------------------------------

* A toggle never leaves qb high across a rising clk, so the output stage
* shows none of the TSPC discharge glitch.
.subckt clkdiv_toggle clk qb vdd vss

* input stage, fed back from qb
XMP1  x1    qb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP2  x     clk   x1    vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN1  x     qb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  nf=1
+ ad=0.12   as=0.12   pd=1.42   ps=1.42

* precharged stage
XMP3  y     clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN2  y     x     y1    vss  sky130_fd_pr__nfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN3  y1    clk   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26

* output stage
XMP4  qb    y     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.26   l=0.15  nf=1
+ ad=0.37   as=0.37   pd=3.1    ps=3.1
XMN4  qb    clk   z1    vss  sky130_fd_pr__nfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN5  z1    y     vss   vss  sky130_fd_pr__nfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26

.ends clkdiv_toggle

* ============================================================================

.subckt clkdiv ck ck2 ck4 wck vdd vss

* There is no reset. The divider starts in an arbitrary phase at power-up,
* and the word alignment search of the logic takes it out.

* ---- Divide by 2 on falling ck -----------------------------------------------

* Every stage toggles on the falling edge of the clock above it, so each
* divided edge lands in the middle of the deserialiser's data window.
Xckb   ck    ckb   vdd vss clkdiv_inv wn=0.42 wp=0.84
Xdiv2  ckb   t2    vdd vss clkdiv_toggle
Xb2a   t2    n2    vdd vss clkdiv_inv wn=0.84 wp=1.68
Xb2b   n2    ck2   vdd vss clkdiv_inv wn=1.68 wp=3.36

* ---- Divide by 4 on falling ck2 ----------------------------------------------

Xdiv4  n2    t4    vdd vss clkdiv_toggle
Xb4a   t4    n4    vdd vss clkdiv_inv wn=0.84 wp=1.68
Xb4b   n4    ck4   vdd vss clkdiv_inv wn=1.68 wp=3.36

* ---- Divide by 8 on falling ck4 ----------------------------------------------

Xdiv8  n4    t8    vdd vss clkdiv_toggle

* ---- wck driver --------------------------------------------------------------

* sized for a 100 fF clock tree input and the aggressor control
Xw1    t8    w1    vdd vss clkdiv_inv wn=0.84 wp=1.68
Xw2    w1    w2    vdd vss clkdiv_inv wn=2.52 wp=5.04
Xw3    w2    wck   vdd vss clkdiv_inv wn=7.56 wp=15.1

* ---- Wire estimates ----------------------------------------------------------

Cwck2  ck2   vss   30f
Cwck4  ck4   vss   30f
Cwwck  wck   vss   40f

.ends clkdiv
