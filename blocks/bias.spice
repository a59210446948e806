* ----------------------------------------------------------------------------
* bias.spice  Replica, constant-gm and clock-path bias currents
* ----------------------------------------------------------------------------

* ---- Output leg --------------------------------------------------------------
* One 50 uA leg. The switch sits at the source, where it sees the full vdd
* gate drive, because the kit's long pfet leaves too little gate overdrive for
* a switch placed at the drain.
.subckt bias_leg gate switch out vdd
* Fingered devices are one instance with w the total width, so the kit's
* mismatch follows the drawn area. The drain has nf/2 diffusion strips and
* the source nf/2+1 (or (nf+1)/2 each for odd nf), each strip 0.29 um by
* w/nf, and pd and ps are whole strip perimeters.

* 10 mV drop at 50 uA, matched by the replica's own switch
XM1  source  switch  vdd     vdd  sky130_fd_pr__pfet_01v8  w=20     l=0.15  nf=2
+ ad=2.9    as=5.8    pd=20.58  ps=41.16
* two replica units, 50 uA
XM2  out     gate    source  vdd  sky130_fd_pr__pfet_01v8  w=80     l=2     nf=8
+ ad=11.6   as=14.5   pd=82.32  ps=102.9
* wire estimate
Cw1  out     vdd     50f
.ends bias_leg

* ---- Bias --------------------------------------------------------------------
.subckt bias en bias_ok ick_1 ick_0 ib_11 ib_10 ib_9 ib_8 ib_7 ib_6 ib_5 ib_4
+ ib_3 ib_2 ib_1 ib_0 igm vdd vss

* ---- Enable inverter ---------------------------------------------------------
XMen1  enb  en  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMen2  enb  en  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5    l=0.15  nf=1  ad=0.15  as=0.15  pd=1.58  ps=1.58

* ---- Soft enable -------------------------------------------------------------
* fast release, slow engage
XMen3  soft  en  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* about 4 uA into 1.5 pF
XMen4  soft  en  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42   l=16    nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XCsoft soft  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=25

* ---- Reference share of vdd --------------------------------------------------
* equal halves, 10 uA, so vref is exactly vdd/2
XRd1   vdd   vref  vss  sky130_fd_pr__res_high_po  w=0.5  l=135
XRd2   vref  vss   vss  sky130_fd_pr__res_high_po  w=0.5  l=135
* 5 pF behind 44 kohm, corner near 0.7 MHz
XCref  vref  vss   sky130_fd_pr__cap_mim_m3_1  w=50  l=50

* ---- Amplifier bias ----------------------------------------------------------
* resistor fed, so no start-up of its own
XRb    vdd   nbias  vss  sky130_fd_pr__res_high_po  w=0.5  l=180
* 10 uA diode, long for matching
XMb    nbias nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=2      l=2     nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- Replica loop ------------------------------------------------------------
* 10 uA tail
XMt    tail  nbias  vss  vss  sky130_fd_pr__nfet_01v8      w=2      l=2     nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
* lvt pair keeps the tail out of triode with vref at 0.86 V (ss)
XMa1   amp   fb     tail vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=1     nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMa2   gate  vref   tail vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=1     nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMa3   amp   amp    vdd  vdd  sky130_fd_pr__pfet_01v8      w=2      l=1     nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMa4   gate  amp    vdd  vdd  sky130_fd_pr__pfet_01v8      w=2      l=1     nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
* dominant pole on the gate line, and the line follows vdd at high frequency
XCc    gate  vdd    sky130_fd_pr__cap_mim_m3_1  w=40  l=40
* replica unit, 25 uA, long and wide for output resistance and headroom
XMrs   rsrc  vss    vdd  vdd  sky130_fd_pr__pfet_01v8      w=10     l=0.15  nf=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
XMr    fb    gate   rsrc vdd  sky130_fd_pr__pfet_01v8      w=40     l=2     nf=4
+ ad=5.8    as=8.7    pd=41.16  ps=61.74
* 36 kohm sets 25 uA at vref = 0.9 V
XRr    fb    vss    vss  sky130_fd_pr__res_high_po  w=1  l=110
* wire estimate
Cw1    gate  vdd    100f

* ---- Clock-path legs, always on ----------------------------------------------
Xick1  gate  vss  ick_1  vdd  bias_leg
Xick0  gate  vss  ick_0  vdd  bias_leg

* ---- Enabled legs ------------------------------------------------------------
* Each leg's source jumps about 1 V when its switch closes, and that channel
* charge lands on the gate line. The legs therefore sit behind 25 kohm on a
* line of their own and their switches close over about 1 us, which holds the
* dip on the clock-path legs near 10% while en rises.
XRiso  gate  gate_ib  vss  sky130_fd_pr__res_high_po  w=0.5  l=38
* wire estimate
Cw5    gate_ib  vdd  100f

Xib11  gate_ib  soft  ib_11  vdd  bias_leg
Xib10  gate_ib  soft  ib_10  vdd  bias_leg
Xib9   gate_ib  soft  ib_9   vdd  bias_leg
Xib8   gate_ib  soft  ib_8   vdd  bias_leg
Xib7   gate_ib  soft  ib_7   vdd  bias_leg
Xib6   gate_ib  soft  ib_6   vdd  bias_leg
Xib5   gate_ib  soft  ib_5   vdd  bias_leg
Xib4   gate_ib  soft  ib_4   vdd  bias_leg
Xib3   gate_ib  soft  ib_3   vdd  bias_leg
Xib2   gate_ib  soft  ib_2   vdd  bias_leg
Xib1   gate_ib  soft  ib_1   vdd  bias_leg
Xib0   gate_ib  soft  ib_0   vdd  bias_leg

* ---- Constant-gm core --------------------------------------------------------
* lvt pair to match the CTLE input devices, ratio 4
XMg1   ngm   ngm   vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=1     nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMg2   pgm   ngm   src   vss  sky130_fd_pr__nfet_01v8_lvt  w=16     l=1     nf=4
+ ad=2.32   as=3.48   pd=17.16  ps=25.74
* sets gm, 25 uA a branch
XRs    src   vss   vss   sky130_fd_pr__res_high_po  w=1  l=11.15
* replica units and switches, same as the loop's
XMg7   gsrc3 vss   vdd   vdd  sky130_fd_pr__pfet_01v8  w=10     l=0.15  nf=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
XMg3   pgm   pgm   gsrc3 vdd  sky130_fd_pr__pfet_01v8  w=40     l=2     nf=4
+ ad=5.8    as=8.7    pd=41.16  ps=61.74
XMg8   gsrc4 vss   vdd   vdd  sky130_fd_pr__pfet_01v8  w=10     l=0.15  nf=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
XMg4   ngm   pgm   gsrc4 vdd  sky130_fd_pr__pfet_01v8  w=40     l=2     nf=4
+ ad=5.8    as=8.7    pd=41.16  ps=61.74
* wire estimate
Cw2    pgm   vdd   50f

* ---- Constant-gm enable ------------------------------------------------------
XMg5   pgm   en    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMg6   ngm   enb   vss   vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- Constant-gm start-up ----------------------------------------------------
* The core has a stable zero-current state. While ngm sits low, kick pulls
* pgm down through the enabled pull-down, and it lets go once ngm rises.
* weak pull-up, about 1 uA
XMs1   kick  vss   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=8     nf=1  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMs2   kick  ngm   vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=2      l=0.5   nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMs3   pgm   kick  pull  vss  sky130_fd_pr__nfet_01v8      w=1      l=0.5   nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMs4   pull  en    vss   vss  sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- Constant-gm leg ---------------------------------------------------------
Xigm   pgm   enb   igm   vdd  bias_leg

* ---- Bias-good sense ---------------------------------------------------------
* Each copy is about twice its resistor-fed threshold, so the flag rises only
* with both loops running.
* replica copy, 10 uA against 5 uA
XMk2   sensed  soft     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4      l=0.15  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMk1   okr     gate_ib  sensed  vdd  sky130_fd_pr__pfet_01v8  w=16     l=2     nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58
XMk3   okr     nbias    vss     vss  sky130_fd_pr__nfet_01v8  w=1      l=2     nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* constant-gm copy, 5 uA against 2.5 uA
XMk4   okg     pgm      vdd     vdd  sky130_fd_pr__pfet_01v8  w=8      l=2     nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
XMk5   okg     nbias    vss     vss  sky130_fd_pr__nfet_01v8  w=0.5    l=2     nf=1  ad=0.15  as=0.15  pd=1.58  ps=1.58

* ---- Bias-good gate ----------------------------------------------------------
XMn1   okn     okr  vdd   vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMn2   okn     okg  vdd   vdd  sky130_fd_pr__pfet_01v8  w=1      l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMn3   okn     okr  stack vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMn4   stack   okg  vss   vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMo1   bias_ok okn  vdd   vdd  sky130_fd_pr__pfet_01v8  w=2      l=0.15  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMo2   bias_ok okn  vss   vss  sky130_fd_pr__nfet_01v8  w=1      l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* wire estimate
Cw3    bias_ok vss  20f

.ends bias
