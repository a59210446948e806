* ----------------------------------------------------------------------------
* cmllatch.spice  CML slave and retiming latch
* ----------------------------------------------------------------------------

.subckt cmllatch dp dn qp qn clkp clkn ib vdd vss

* ---- Bias mirror -------------------------------------------------------------

* Fingered devices are one instance with w the total width, so the kit's
* mismatch follows the drawn area. The drain has nf/2 diffusion strips and
* the source nf/2+1 (or (nf+1)/2 each for odd nf), each strip 0.29 um by
* w/nf, and pd and ps are whole strip perimeters.

* 50 uA in, 1:21.5 into the tail, the extra 7% covers leakage of the off side
XMB   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=4      l=0.5   nf=2
+ ad=0.58   as=1.16   pd=4.58   ps=9.16
XMT   tail  ib    vss   vss   sky130_fd_pr__nfet_01v8     w=86     l=0.5   nf=43
+ ad=12.76  as=12.76  pd=100.76 ps=100.76

* ---- Clock steering ----------------------------------------------------------

* Standard-Vt switches are used on purpose. With the clock common mode at
* vdd-0.2 V, lvt switches stay half on in their off phase and the latch leaks.
XMCT  track clkn  tail  vss   sky130_fd_pr__nfet_01v8     w=16     l=0.15  nf=4
+ ad=2.32   as=3.48   pd=17.16  ps=25.74
XMCH  hold  clkp  tail  vss   sky130_fd_pr__nfet_01v8     w=16     l=0.15  nf=4
+ ad=2.32   as=3.48   pd=17.16  ps=25.74

* ---- Track pair --------------------------------------------------------------

* kept small, it loads the eqlatch summing node
XMDP  qn    dp    track vss   sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=2
+ ad=0.87   as=1.74   pd=6.58   ps=13.16
XMDN  qp    dn    track vss   sky130_fd_pr__nfet_01v8_lvt w=6      l=0.15  nf=2
+ ad=0.87   as=1.74   pd=6.58   ps=13.16

* ---- Hold pair ---------------------------------------------------------------

* wide enough to lift the hold node, so the track switch turns off in hold
XMLP  qn    qp    hold  vss   sky130_fd_pr__nfet_01v8_lvt w=10     l=0.15  nf=2
+ ad=1.45   as=2.9    pd=10.58  ps=21.16
XMLN  qp    qn    hold  vss   sky130_fd_pr__nfet_01v8_lvt w=10     l=0.15  nf=2
+ ad=1.45   as=2.9    pd=10.58  ps=21.16

* ---- Loads -------------------------------------------------------------------

* 400 ohm with both heads, wide for head matching
XRP   vdd   qp    vss   sky130_fd_pr__res_high_po w=2.85 l=2.25
XRN   vdd   qn    vss   sky130_fd_pr__res_high_po w=2.85 l=2.25

* ---- Wire estimates ----------------------------------------------------------

Cwp   qp    vss   40f
Cwn   qn    vss   40f

.ends cmllatch
