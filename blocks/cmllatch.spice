* ----------------------------------------------------------------------------
* cmllatch.spice  CML slave and retiming latch
* ----------------------------------------------------------------------------

.subckt cmllatch dp dn qp qn clkp clkn ib vdd vss

* ---- Bias mirror -------------------------------------------------------------

* Fingered devices are one instance with w the total width, so the kit's
* mismatch follows the drawn area. The drain has nf/2 diffusion strips and
* the source nf/2+1 (or (nf+1)/2 each for odd nf), each strip 0.29 um by
* w/nf, and pd and ps are whole strip perimeters.

* 50 uA in, 1:27.4 into the tail for 410 mV on 300 ohm, which the pairs
* steer to 400 mV. Both devices are twice
* as wide as the ratio needs, so the tail keeps its current with its node near
* 0.3 V under the switch-level clock.
XMB   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8     w=8      l=0.5   nf=4
+ ad=1.16   as=1.74   pd=9.16   ps=13.74
XMT   tail        ib          vss         vss         sky130_fd_pr__nfet_01v8      w=219.2 l=0.5   nf=108
+ ad=31.78   as=32.37   pd=250.5   ps=255.2

* ---- Clock steering ----------------------------------------------------------

* The clock swings rail to rail and its phases overlap high while they
* change over, so the tail always has a path and the off switch is far below
* threshold. 10 um for the 1.35 mA tail.
XMCT  track       clkn        tail        vss         sky130_fd_pr__nfet_01v8      w=10    l=0.15  nf=5
+ ad=1.74    as=1.74    pd=13.74   ps=13.74
XMCH  hold        clkp        tail        vss         sky130_fd_pr__nfet_01v8      w=10    l=0.15  nf=5
+ ad=1.74    as=1.74    pd=13.74   ps=13.74

* ---- Track pair --------------------------------------------------------------

* 16 um, so the 0.4 V input steers the whole tail and the swing holds at ss;
* 8 um swung 23% short there
XMDP  qn          dp          track       vss         sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.15  nf=4
+ ad=2.32    as=3.48    pd=17.16   ps=25.74
XMDN  qp          dn          track       vss         sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.15  nf=4
+ ad=2.32    as=3.48    pd=17.16   ps=25.74

* ---- Hold pair ---------------------------------------------------------------

* wide enough to lift the hold node, so the track switch turns off in hold,
* and scaled with the tail current
XMLP  qn    qp    hold  vss   sky130_fd_pr__nfet_01v8_lvt w=13     l=0.15  nf=2
+ ad=1.885  as=3.77   pd=13.58  ps=27.16
XMLN  qp    qn    hold  vss   sky130_fd_pr__nfet_01v8_lvt w=13     l=0.15  nf=2
+ ad=1.885  as=3.77   pd=13.58  ps=27.16

* ---- Loads -------------------------------------------------------------------

* 300 ohm with both heads, wide for head matching. The lower load speeds up
* D1O against its fixed wire and tap-gate load, which sets tap-1 settling.
XRP   vdd   qp    vss   sky130_fd_pr__res_high_po w=2.85 l=1.39
XRN   vdd   qn    vss   sky130_fd_pr__res_high_po w=2.85 l=1.39

* ---- Wire estimates ----------------------------------------------------------

Cwp   qp    vss   40f
Cwn   qn    vss   40f

.ends cmllatch
