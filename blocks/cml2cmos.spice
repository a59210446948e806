* ----------------------------------------------------------------------------
* cml2cmos.spice  CML to rail-to-rail converter
* ----------------------------------------------------------------------------

.subckt cml2cmos inp inn out ib vdd vss

* ---- Bias mirror -------------------------------------------------------------

* Fingered devices are one instance with w the total width, so the kit's
* mismatch follows the drawn area. The drain has nf/2 diffusion strips and
* the source nf/2+1 (or (nf+1)/2 each for odd nf), each strip 0.29 um by
* w/nf, and pd and ps are whole strip perimeters.

* 50 uA in, 1:3 into the tail
XMB   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=4      l=0.5   nf=2
+ ad=0.58   as=1.16   pd=4.58   ps=9.16
XMT   tail  ib    vss   vss  sky130_fd_pr__nfet_01v8     w=12     l=0.5   nf=6
+ ad=1.74   as=2.32   pd=13.74  ps=18.32

* ---- Input pair --------------------------------------------------------------

* Narrow on purpose. The larger Vgs pulls the tail down, so the pair stays
* saturated under the pfet diodes with the input common mode at vdd-0.2 V.
XM1   da    inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15  nf=1
+ ad=0.435  as=0.435  pd=3.58   ps=3.58
XM2   db    inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15  nf=1
+ ad=0.435  as=0.435  pd=3.58   ps=3.58

* ---- Diode loads and push-pull mirrors ---------------------------------------

XP1   da    da    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.15  nf=2
+ ad=0.58   as=1.16   pd=4.58   ps=9.16
XP2   db    db    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.15  nf=2
+ ad=0.58   as=1.16   pd=4.58   ps=9.16

* 1:2 copies, slew current for y
XP3   y     da    vdd   vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.15  nf=2
+ ad=1.16   as=2.32   pd=8.58   ps=17.16
XP4   z     db    vdd   vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.15  nf=2
+ ad=1.16   as=2.32   pd=8.58   ps=17.16
XN4   z     z     vss   vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15  nf=1
+ ad=0.87   as=0.87   pd=6.58   ps=6.58
XN3   y     z     vss   vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15  nf=1
+ ad=0.87   as=0.87   pd=6.58   ps=6.58

* ---- Output inverters --------------------------------------------------------

* First inverter's trip point set high (p/n 2.5) to offset the slower
* fall of y through the nmos mirror, for duty cycle.
XI1P  yb    y     vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.9    l=0.15  nf=1
+ ad=0.551  as=0.551  pd=4.38   ps=4.38
XI1N  yb    y     vss   vss  sky130_fd_pr__nfet_01v8     w=0.75   l=0.15  nf=1
+ ad=0.217  as=0.217  pd=2.08   ps=2.08
XI2P  out   yb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=6      l=0.15  nf=2
+ ad=0.87   as=1.74   pd=6.58   ps=13.16
XI2N  out   yb    vss   vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15  nf=1
+ ad=0.87   as=0.87   pd=6.58   ps=6.58

* ---- Wire estimates ----------------------------------------------------------

Cwo   out   vss   30f

.ends cml2cmos
