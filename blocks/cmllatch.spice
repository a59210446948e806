* ----------------------------------------------------------------------------
* cmllatch.spice  CML slave and retiming latch
* ----------------------------------------------------------------------------

.subckt cmllatch dp dn qp qn clkp clkn ib vdd vss

* ---- Bias mirror -------------------------------------------------------------

* 50 uA in, 1:21.5 into the tail, the extra 7% covers leakage of the off side
XMB   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5   nf=1  m=2
+ ad=0.29   as=0.58   pd=2.29   ps=4.58
XMT   tail  ib    vss   vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5   nf=1  m=43
+ ad=0.297  as=0.297  pd=2.343  ps=2.343

* ---- Clock steering ----------------------------------------------------------

* Standard-Vt switches are used on purpose. With the clock common mode at
* vdd-0.2 V, lvt switches stay half on in their off phase and the latch leaks.
XMCT  st    clkn  tail  vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15  nf=1  m=4
+ ad=0.58   as=0.87   pd=4.29   ps=6.435
XMCH  sh    clkp  tail  vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15  nf=1  m=4
+ ad=0.58   as=0.87   pd=4.29   ps=6.435

* ---- Track pair --------------------------------------------------------------

* kept small, it loads the eqlatch summing node
XMDP  qn    dp    st    vss  sky130_fd_pr__nfet_01v8_lvt w=3      l=0.15  nf=1  m=2
+ ad=0.435  as=0.87   pd=3.29   ps=6.58
XMDN  qp    dn    st    vss  sky130_fd_pr__nfet_01v8_lvt w=3      l=0.15  nf=1  m=2
+ ad=0.435  as=0.87   pd=3.29   ps=6.58

* ---- Hold pair ---------------------------------------------------------------

* wide enough to lift sh, so the track switch turns off in hold
XMLP  qn    qp    sh    vss  sky130_fd_pr__nfet_01v8_lvt w=5      l=0.15  nf=1  m=2
+ ad=0.725  as=1.45   pd=5.29   ps=10.58
XMLN  qp    qn    sh    vss  sky130_fd_pr__nfet_01v8_lvt w=5      l=0.15  nf=1  m=2
+ ad=0.725  as=1.45   pd=5.29   ps=10.58

* ---- Loads -------------------------------------------------------------------

* 400 ohm with both heads, wide for head matching
XRP   vdd   qp    vss   sky130_fd_pr__res_high_po w=2.85 l=2.25
XRN   vdd   qn    vss   sky130_fd_pr__res_high_po w=2.85 l=2.25

* ---- Wire estimates ----------------------------------------------------------

Cwp   qp    vss   40f
Cwn   qn    vss   40f

.ends cmllatch
