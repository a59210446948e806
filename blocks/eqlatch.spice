* ----------------------------------------------------------------------------
* eqlatch.spice  Sampling latch with embedded three-tap DFE
* ----------------------------------------------------------------------------

.subckt eqlatch inp inn outp outn clkp clkn t1p t1n t2p t2n t3p t3n
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3_4 tap3_3 tap3_2 tap3_1 tap3_0 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0
+ lvl_4 lvl_3 lvl_2 lvl_1 lvl_0 ib vdd vss

* ---- Loads -------------------------------------------------------------------

* 230 ohm with the head, wide to keep head mismatch low
XRLP  vdd         outp        vss         sky130_fd_pr__res_high_po   w=5.73 l=3.0
XRLN  vdd         outn        vss         sky130_fd_pr__res_high_po   w=5.73 l=3.0

* ---- Bias mirror -------------------------------------------------------------

* Fingered devices are one instance with w the total width, so the kit's
* mismatch follows the drawn area. The drain has nf/2 diffusion strips and
* the source nf/2+1 (or (nf+1)/2 each for odd nf), each strip 0.29 um by
* w/nf, and pd and ps are whole strip perimeters.

* 50 uA reference, 12.5 uA a 2 um finger
XMB   ib          ib          vss         vss         sky130_fd_pr__nfet_01v8     w=8     l=1     nf=4
+ ad=1.16    as=1.74    pd=9.16    ps=13.74
XCB   ib          vss         sky130_fd_pr__cap_mim_m3_1  w=10 l=10
* 1.8 mA to the data pair while tracking
XMR   tail        ib          vss         vss         sky130_fd_pr__nfet_01v8     w=288   l=1     nf=144
+ ad=41.76   as=42.34   pd=329.76  ps=334.34
* 1.8 mA to the regeneration pair while regenerating
XMRL  rtail       ib          vss         vss         sky130_fd_pr__nfet_01v8     w=288   l=1     nf=144
+ ad=41.76   as=42.34   pd=329.76  ps=334.34

* ---- Clock drivers -----------------------------------------------------------

* clkp and clkn are the clock buffer's rail-to-rail phases, which overlap high
* while they change over. The regeneration pair takes clkp itself, and its
* dump the inverse, one gate later, so regeneration starts sharply on the
* clock's own edge.
XRDP  clkn_r      clkp        vdd         vdd         sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XRDN  clkn_r      clkp        vss         vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58

* The summing switches take each phase two inverters later, so the summing
* currents are cut about 50 to 85 ps after the phase crossing (ff to ss), on
* a sharp edge, once regeneration has begun on its own tail. A later cut
* lets the node follow the next bit while it regenerates: at 220 ps (a first
* stage of 0.8 um nfet) the lane at ss made 20 word errors, at 110 ps the
* model's eye missed the lane's by 25%. The first stage drives the second
* stage's gates (20 um) within about 30 ps.
* 4 um each way, nfet as strong as the pfet for an early cut
XCP1P cut_p       clkp        vdd         vdd         sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XCP1N cut_p       clkp        vss         vss         sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XCP2P clkp_s      cut_p       vdd         vdd         sky130_fd_pr__pfet_01v8      w=12    l=0.15  nf=2
+ ad=1.74    as=3.48    pd=12.58   ps=25.16
XCP2N clkp_s      cut_p       vss         vss         sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=1
+ ad=2.32    as=2.32    pd=16.58   ps=16.58
* pfet 8 um and nfet 2 um: the cut on clkn falling comes through the pfet
XCN1P cut_n       clkn        vdd         vdd         sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16
XCN1N cut_n       clkn        vss         vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58
XCN2P clkn_s      cut_n       vdd         vdd         sky130_fd_pr__pfet_01v8      w=12    l=0.15  nf=2
+ ad=1.74    as=3.48    pd=12.58   ps=25.16
XCN2N clkn_s      cut_n       vss         vss         sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58

* ---- Clock steering ----------------------------------------------------------

* Every summing current (data, taps, trim, level) is steered by a
* standard-Vt pair of equal sides at about 6.7 um a mA of its full current,
* into the summing node while tracking and to vdd while regenerating. The
* gates swing rail to rail, so the off switch is far below threshold.
* 12 um for the 1.8 mA tail
XMCT  track_tail  clkn_s      tail        vss         sky130_fd_pr__nfet_01v8      w=12    l=0.15  nf=3
+ ad=2.32    as=2.32    pd=17.16   ps=17.16
XMCD  vdd         clkp_s      tail        vss         sky130_fd_pr__nfet_01v8      w=12    l=0.15  nf=3
+ ad=2.32    as=2.32    pd=17.16   ps=17.16

* The regeneration pair has its own tail, dumped to vdd while tracking, so
* regeneration begins with its whole current while the summing currents still
* flow.
XMCR  latch_tail  clkp        rtail       vss         sky130_fd_pr__nfet_01v8      w=12    l=0.15  nf=3
+ ad=2.32    as=2.32    pd=17.16   ps=17.16
XMCE  vdd         clkn_r      rtail       vss         sky130_fd_pr__nfet_01v8      w=12    l=0.15  nf=3
+ ad=2.32    as=2.32    pd=17.16   ps=17.16

* ---- Data pair ---------------------------------------------------------------

* 12 um, gain about 1.3 at ss
XMDP  outn        inp         track_tail  vss         sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=4
+ ad=1.74    as=2.61    pd=13.16   ps=19.74
XMDN  outp        inn         track_tail  vss         sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=4
+ ad=1.74    as=2.61    pd=13.16   ps=19.74

* ---- Regeneration pair -------------------------------------------------------

* 20 um, the widest that keeps the summing node under 30 ps at ss
XMRP  outn        outp        latch_tail  vss         sky130_fd_pr__nfet_01v8_lvt w=20    l=0.15  nf=4
+ ad=2.9     as=4.35    pd=21.16   ps=31.74
XMRN  outp        outn        latch_tail  vss         sky130_fd_pr__nfet_01v8_lvt w=20    l=0.15  nf=4
+ ad=2.9     as=4.35    pd=21.16   ps=31.74

* ---- Tap 1 -------------------------------------------------------------------

* binary units, 4.5 um fingers for 120 mV or more at full code at ss, where
* the tap-1 pair does not steer the whole current on D1O's swing
XMTA4 tap1_unit4  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=72    l=1     nf=16
+ ad=10.44  as=11.745 pd=76.64  ps=86.22
XMTA3 tap1_unit3  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=36    l=1     nf=8
+ ad=5.22   as=6.525  pd=38.32  ps=47.9
XMTA2 tap1_unit2  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=18    l=1     nf=4
+ ad=2.61   as=3.915  pd=19.16  ps=28.74
XMTA1 tap1_unit1  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=9     l=1     nf=2
+ ad=1.305  as=2.61   pd=9.58   ps=19.16
XMTA0 tap1_unit0  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=4.5   l=1     nf=1
+ ad=1.305  as=1.305  pd=9.58   ps=9.58
XSTA4 tap1_dac    tap1_4      tap1_unit4  vss         sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XSTA3 tap1_dac    tap1_3      tap1_unit3  vss         sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58
XSTA2 tap1_dac    tap1_2      tap1_unit2  vss         sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XSTA1 tap1_dac    tap1_1      tap1_unit1  vss         sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XSTA0 tap1_dac    tap1_0      tap1_unit0  vss         sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1
+ ad=0.122   as=0.122   pd=1.42    ps=1.42

* Tap current flows in tracking only and is dumped to vdd while regenerating,
* so the weight in the decision is the one seen at the summing node. 5 um for
* the 0.78 mA of full code (see XMCT)
XCTAT tap1_source clkn_s      tap1_dac    vss         sky130_fd_pr__nfet_01v8      w=5     l=0.15  nf=1
+ ad=1.45    as=1.45    pd=10.58   ps=10.58
XCTAD vdd         clkp_s      tap1_dac    vss         sky130_fd_pr__nfet_01v8      w=5     l=0.15  nf=1
+ ad=1.45    as=1.45    pd=10.58   ps=10.58

* 16 um, so the pair keeps steering at full code when regeneration pulls the
* summing nodes down before the cut; at 12 um tap 1 weighed 6% more in the
* decision than at the read instant at ss
XT1P  outp        t1p         tap1_source vss         sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.15  nf=4
+ ad=2.32    as=3.48    pd=17.16   ps=25.74
XT1N  outn        t1n         tap1_source vss         sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.15  nf=4
+ ad=2.32    as=3.48    pd=17.16   ps=25.74

* ---- Tap 2 -------------------------------------------------------------------

* binary units, 2.27 um fingers
XMTB3 tap2_unit3  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=18.16 l=1     nf=8
+ ad=2.633   as=3.292   pd=20.48   ps=25.6
XMTB2 tap2_unit2  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=9.08  l=1     nf=4
+ ad=1.317   as=1.975   pd=10.24   ps=15.36
XMTB1 tap2_unit1  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=4.54  l=1     nf=2
+ ad=0.658   as=1.317   pd=5.12    ps=10.24
XMTB0 tap2_unit0  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=2.27  l=1     nf=1
+ ad=0.658   as=0.658   pd=5.12    ps=5.12
XSTB3 tap2_dac    tap2_3      tap2_unit3  vss         sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58
XSTB2 tap2_dac    tap2_2      tap2_unit2  vss         sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XSTB1 tap2_dac    tap2_1      tap2_unit1  vss         sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XSTB0 tap2_dac    tap2_0      tap2_unit0  vss         sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1
+ ad=0.122   as=0.122   pd=1.42    ps=1.42

* 1.5 um for the 0.21 mA of full code (see XMCT)
XCTBT tap2_source clkn_s      tap2_dac    vss         sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  nf=1
+ ad=0.435   as=0.435   pd=3.58    ps=3.58
XCTBD vdd         clkp_s      tap2_dac    vss         sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  nf=1
+ ad=0.435   as=0.435   pd=3.58    ps=3.58

* sign swaps the gates so the summing node sees one drain a side
XI2P  tap2_sign_n tap2_4      vdd         vdd         sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XI2N  tap2_sign_n tap2_4      vss         vss         sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XG2A  t2p         tap2_4      tap2_gate_p vdd         sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XG2B  t2n         tap2_4      tap2_gate_n vdd         sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XG2C  t2p         tap2_sign_n tap2_gate_n vdd         sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XG2D  t2n         tap2_sign_n tap2_gate_p vdd         sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XT2P  outp        tap2_gate_p tap2_source vss         sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XT2N  outn        tap2_gate_n tap2_source vss         sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58

* ---- Tap 3 -------------------------------------------------------------------

* binary units, 1.55 um fingers
XMTC3 tap3_unit3  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=12.4  l=1     nf=8
+ ad=1.798   as=2.248   pd=14.72   ps=18.4
XMTC2 tap3_unit2  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=6.2   l=1     nf=4
+ ad=0.899   as=1.348   pd=7.36    ps=11.04
XMTC1 tap3_unit1  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=3.1   l=1     nf=2
+ ad=0.449   as=0.899   pd=3.68    ps=7.36
XMTC0 tap3_unit0  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=1.55  l=1     nf=1
+ ad=0.449   as=0.449   pd=3.68    ps=3.68
XSTC3 tap3_dac    tap3_3      tap3_unit3  vss         sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58
XSTC2 tap3_dac    tap3_2      tap3_unit2  vss         sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XSTC1 tap3_dac    tap3_1      tap3_unit1  vss         sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XSTC0 tap3_dac    tap3_0      tap3_unit0  vss         sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1
+ ad=0.122   as=0.122   pd=1.42    ps=1.42

* 1 um for the 0.15 mA of full code (see XMCT)
XCTCT tap3_source clkn_s      tap3_dac    vss         sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XCTCD vdd         clkp_s      tap3_dac    vss         sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58

* sign swaps the gates so the summing node sees one drain a side
XI3P  tap3_sign_n tap3_4      vdd         vdd         sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XI3N  tap3_sign_n tap3_4      vss         vss         sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XG3A  t3p         tap3_4      tap3_gate_p vdd         sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XG3B  t3n         tap3_4      tap3_gate_n vdd         sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XG3C  t3p         tap3_sign_n tap3_gate_n vdd         sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XG3D  t3n         tap3_sign_n tap3_gate_p vdd         sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XT3P  outp        tap3_gate_p tap3_source vss         sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15  nf=1
+ ad=0.87    as=0.87    pd=6.58    ps=6.58
XT3N  outn        tap3_gate_n tap3_source vss         sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15  nf=1
+ ad=0.87    as=0.87    pd=6.58    ps=6.58

* ---- Offset trim -------------------------------------------------------------

* binary units, 1.73 um fingers
XMTR4 trim_unit4  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=27.68 l=1     nf=16
+ ad=4.014   as=4.515   pd=32.32   ps=36.36
XMTR3 trim_unit3  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=13.84 l=1     nf=8
+ ad=2.007   as=2.508   pd=16.16   ps=20.2
XMTR2 trim_unit2  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=6.92  l=1     nf=4
+ ad=1.003   as=1.505   pd=8.08    ps=12.12
XMTR1 trim_unit1  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=3.46  l=1     nf=2
+ ad=0.502   as=1.003   pd=4.04    ps=8.08
XMTR0 trim_unit0  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=1.73  l=1     nf=1
+ ad=0.502   as=0.502   pd=4.04    ps=4.04
XSTR4 trim_dac    trim_4      trim_unit4  vss         sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XSTR3 trim_dac    trim_3      trim_unit3  vss         sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58
XSTR2 trim_dac    trim_2      trim_unit2  vss         sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XSTR1 trim_dac    trim_1      trim_unit1  vss         sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XSTR0 trim_dac    trim_0      trim_unit0  vss         sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1
+ ad=0.122   as=0.122   pd=1.42    ps=1.42

* 2.25 um for the 0.34 mA of full code (see XMCT)
XCTRT trim_source clkn_s      trim_dac    vss         sky130_fd_pr__nfet_01v8      w=2.25  l=0.15  nf=1
+ ad=0.6525  as=0.6525  pd=5.08    ps=5.08
XCTRD vdd         clkp_s      trim_dac    vss         sky130_fd_pr__nfet_01v8      w=2.25  l=0.15  nf=1
+ ad=0.6525  as=0.6525  pd=5.08    ps=5.08

XI5P  trim_sign_n trim_5      vdd         vdd         sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XI5N  trim_sign_n trim_5      vss         vss         sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XTRP  outn        trim_sign_n trim_source vss         sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XTRN  outp        trim_5      trim_source vss         sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58

* ---- Level -------------------------------------------------------------------

* binary units, four 2.1 um fingers each, so full code reaches about 1.4 times
* the largest main cursor at the summing node (ss)
XMLV4 level_unit4 ib          vss         vss         sky130_fd_pr__nfet_01v8     w=134.4 l=1     nf=64
+ ad=19.488  as=20.097  pd=152.96  ps=157.74
XMLV3 level_unit3 ib          vss         vss         sky130_fd_pr__nfet_01v8     w=67.2  l=1     nf=32
+ ad=9.744   as=10.353  pd=76.48   ps=81.26
XMLV2 level_unit2 ib          vss         vss         sky130_fd_pr__nfet_01v8     w=33.6  l=1     nf=16
+ ad=4.872   as=5.481   pd=38.24   ps=43.02
XMLV1 level_unit1 ib          vss         vss         sky130_fd_pr__nfet_01v8     w=16.8  l=1     nf=8
+ ad=2.436   as=3.045   pd=19.12   ps=23.9
XMLV0 level_unit0 ib          vss         vss         sky130_fd_pr__nfet_01v8     w=8.4   l=1     nf=4
+ ad=1.218   as=1.827   pd=9.56    ps=14.34

* code switches doubled with the units, to keep the mirrors in saturation
XSLV4 level_dac   lvl_4       level_unit4 vss         sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16
XSLV3 level_dac   lvl_3       level_unit3 vss         sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=2
+ ad=0.58    as=1.16    pd=4.58    ps=9.16
XSLV2 level_dac   lvl_2       level_unit2 vss         sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=2
+ ad=0.29    as=0.58    pd=2.58    ps=5.16
XSLV1 level_dac   lvl_1       level_unit1 vss         sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=2
+ ad=0.145   as=0.29    pd=1.58    ps=3.16
XSLV0 level_dac   lvl_0       level_unit0 vss         sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  nf=2
+ ad=0.122   as=0.244   pd=1.42    ps=2.84

* The level current is cut like the taps: 10.8 um for the 1.63 mA of full
* code (see XMCT), into a pair whose drains sit on both summing nodes as the
* tap pairs' do
XCLVT level_source clkn_s      level_dac   vss         sky130_fd_pr__nfet_01v8      w=10.8  l=0.15  nf=3
+ ad=2.088   as=2.088   pd=15.56   ps=15.56
XCLVD vdd         clkp_s      level_dac   vss         sky130_fd_pr__nfet_01v8      w=10.8  l=0.15  nf=3
+ ad=2.088   as=2.088   pd=15.56   ps=15.56

* Level pair. Its positive side is held on, so the whole level current pulls
* outp and the threshold rises by the level; the negative side is held off and
* gives outn the same drain as outp. 8 um carries the 1.63 mA of full code and
* adds about as much drain to each summing node as one 8 um switch.
XLVP  outp        vdd         level_source vss        sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16
XLVN  outn        vss         level_source vss        sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16

.ends eqlatch
