* ----------------------------------------------------------------------------
* deser8.spice  TSPC 1:8 deserialiser with word register
* ----------------------------------------------------------------------------

* ---- Static inverter ---------------------------------------------------------

.subckt deser8_inv a y vdd vss wn=0.42 wp=0.84
XMP   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8     w={wp}   l=0.15  nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMN   y     a     vss   vss  sky130_fd_pr__nfet_01v8     w={wn}   l=0.15  nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends deser8_inv

* ---- TSPC flip-flop, rising edge ---------------------------------------------

.subckt deser8_dff d clk q vdd vss wn=0.84 wp=0.84

* input stage, open while clk is low, pfets doubled for the series pair
XMP1  x1    d     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26
XMP2  x     clk   x1    vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN1  x     d     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  nf=1
+ ad=0.12   as=0.12   pd=1.42   ps=1.42

* precharged stage, stack sized to discharge y well inside the hold time
XMP3  y     clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN2  y     x     y1    vss  sky130_fd_pr__nfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN3  y1    clk   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26

* output stage, open while clk is high
XMP4  qb    y     vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN4  qb    clk   z1    vss  sky130_fd_pr__nfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26
XMN5  z1    y     vss   vss  sky130_fd_pr__nfet_01v8     w=0.84   l=0.15  nf=1
+ ad=0.24   as=0.24   pd=2.26   ps=2.26

* output inverter
* Its switching point sits below mid-rail, so the dip that qb takes at the
* clock edge when y discharges does not reach the next stage.
XMP5  q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8     w={wp}   l=0.15  nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMN6  q     qb    vss   vss  sky130_fd_pr__nfet_01v8     w={wn}   l=0.15  nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}

.ends deser8_dff

* ============================================================================

.subckt deser8 d ck ck2 ck4 wck q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 vdd vss

* ---- Clock and data buffers --------------------------------------------------

* ck takes two stages more than d to move the capture into the middle of
* the data window at the pins. The input nfet of a TSPC stage is not
* clocked, so a rising d is still taken about 100 ps after a falling one.
Xckb1  ck    ckb1  vdd vss deser8_inv wn=0.42 wp=0.84
Xckb2  ckb1  ckb2  vdd vss deser8_inv wn=0.42 wp=0.84
Xckb3  ckb2  ckb3  vdd vss deser8_inv wn=0.42 wp=0.84
Xckb4  ckb3  cki   vdd vss deser8_inv wn=0.84 wp=1.68
Xdb1   d     db1   vdd vss deser8_inv wn=0.42 wp=0.84
Xdb2   db1   di    vdd vss deser8_inv wn=0.42 wp=0.84

* divided clocks, final stages scaled to 4, 8 and 8 flops
Xc2b1  ck2   c2b1  vdd vss deser8_inv wn=0.42 wp=0.84
Xc2b2  c2b1  c2i   vdd vss deser8_inv wn=1.26 wp=2.52
Xc4b1  ck4   c4b1  vdd vss deser8_inv wn=0.84 wp=1.68
Xc4b2  c4b1  c4i   vdd vss deser8_inv wn=2.52 wp=5.04
Xwb1   wck   wb1   vdd vss deser8_inv wn=0.84 wp=1.68
Xwb2   wb1   wi    vdd vss deser8_inv wn=2.52 wp=5.04

* ---- Bit capture on ck -------------------------------------------------------

Xf0    di    cki   a0    vdd vss deser8_dff
Xf1    a0    cki   a1    vdd vss deser8_dff

* ---- 1:2 on ck2 --------------------------------------------------------------

* ck2 moves on falling ck, half a bit after a0 and a1 change
Xb1    a0    c2i   b1    vdd vss deser8_dff
Xb0    a1    c2i   b0    vdd vss deser8_dff
Xb1d   b1    c2i   b1d   vdd vss deser8_dff
Xb0d   b0    c2i   b0d   vdd vss deser8_dff

* ---- 1:4 on ck4 --------------------------------------------------------------

Xc3    b1    c4i   c3    vdd vss deser8_dff
Xc2    b0    c4i   c2    vdd vss deser8_dff
Xc1    b1d   c4i   c1    vdd vss deser8_dff
Xc0    b0d   c4i   c0    vdd vss deser8_dff
Xc3d   c3    c4i   c3d   vdd vss deser8_dff
Xc2d   c2    c4i   c2d   vdd vss deser8_dff
Xc1d   c1    c4i   c1d   vdd vss deser8_dff
Xc0d   c0    c4i   c0d   vdd vss deser8_dff

* ---- Word register on wck ----------------------------------------------------

* wider output inverters for the route to the logic

Xq7    c3    wi    q_7   vdd vss deser8_dff wn=1.26 wp=1.68
Xq6    c2    wi    q_6   vdd vss deser8_dff wn=1.26 wp=1.68
Xq5    c1    wi    q_5   vdd vss deser8_dff wn=1.26 wp=1.68
Xq4    c0    wi    q_4   vdd vss deser8_dff wn=1.26 wp=1.68
Xq3    c3d   wi    q_3   vdd vss deser8_dff wn=1.26 wp=1.68
Xq2    c2d   wi    q_2   vdd vss deser8_dff wn=1.26 wp=1.68
Xq1    c1d   wi    q_1   vdd vss deser8_dff wn=1.26 wp=1.68
Xq0    c0d   wi    q_0   vdd vss deser8_dff wn=1.26 wp=1.68

* ---- Wire estimates ----------------------------------------------------------

Cwck   cki   vss   6f
Cwc2   c2i   vss   10f
Cwc4   c4i   vss   16f
Cwwi   wi    vss   16f
Cwq7   q_7   vss   15f
Cwq6   q_6   vss   15f
Cwq5   q_5   vss   15f
Cwq4   q_4   vss   15f
Cwq3   q_3   vss   15f
Cwq2   q_2   vss   15f
Cwq1   q_1   vss   15f
Cwq0   q_0   vss   15f

.ends deser8
