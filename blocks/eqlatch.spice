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
* 1.8 mA, shared by the data and regeneration pairs
XMR   tail        ib          vss         vss         sky130_fd_pr__nfet_01v8     w=288   l=1     nf=144
+ ad=41.76   as=42.34   pd=329.76  ps=334.34

* ---- Clock steering ----------------------------------------------------------

* Standard-Vt switches, because lvt switches stay partly on at the 400 mV
* clock swing and let the regeneration pair remember the last decision.
XMCT  track_tail  clkn        tail        vss         sky130_fd_pr__nfet_01v8     w=16    l=0.15  nf=4
+ ad=2.32    as=3.48    pd=17.16   ps=25.74
XMCR  latch_tail  clkp        tail        vss         sky130_fd_pr__nfet_01v8     w=18    l=0.15  nf=6
+ ad=2.61    as=3.48    pd=19.74   ps=26.32

* XMCR still leaks 0.1 to 0.2 mA while tracking at ss. This pull-up supplies
* it, so the regeneration pair stays nearly off and the summing node keeps
* no memory of the last decision. At 48 um it also holds the latch tail up
* until late in the clock edge, so the regeneration pair adds no gain before
* the read instant (4.8% at ss with 16 um, extracted 6.6%).
XMCU  vdd         clkn        latch_tail  vss         sky130_fd_pr__nfet_01v8     w=48    l=0.15  nf=12
+ ad=6.96    as=8.12    pd=51.48   ps=60.06

* XMCT does not turn fully off while regenerating, and the data input would
* then keep acting after the edge while the tap currents have stopped. This
* pull-up lifts the track tail so the data pair turns off, which keeps the
* decision threshold equal to the tap weight seen at the summing node.
XMCV  vdd         clkp        track_tail  vss         sky130_fd_pr__nfet_01v8     w=28    l=0.15  nf=7
+ ad=4.64    as=4.64    pd=34.32   ps=34.32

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

* binary units, 3.35 um fingers for 131 mV at full code (ss)
XMTA4 tap1_unit4  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=53.6  l=1     nf=16
+ ad=7.772   as=8.743   pd=58.24   ps=65.52
XMTA3 tap1_unit3  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=26.8  l=1     nf=8
+ ad=3.886   as=4.857   pd=29.12   ps=36.4
XMTA2 tap1_unit2  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=13.4  l=1     nf=4
+ ad=1.943   as=2.914   pd=14.56   ps=21.84
XMTA1 tap1_unit1  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=6.7   l=1     nf=2
+ ad=0.971   as=1.943   pd=7.28    ps=14.56
XMTA0 tap1_unit0  ib          vss         vss         sky130_fd_pr__nfet_01v8     w=3.35  l=1     nf=1
+ ad=0.972   as=0.972   pd=7.28    ps=7.28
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
* so the weight in the decision is the one seen at the summing node. These
* switches are standard-Vt for the same reason as XMCT and XMCR. The dump is
* narrower than the steering switch, which delays the hand-over until the data
* pair current stops under the clock buffer's own edges.
XCTAT tap1_source clkn        tap1_dac    vss         sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16
XCTAD vdd         clkp        tap1_dac    vss         sky130_fd_pr__nfet_01v8     w=3.2   l=0.15  nf=1
+ ad=0.464   as=0.696   pd=3.5     ps=5.22

* 12 um, so the tap current runs ahead of the slow tail of D1O. Wider pairs
* load both summing nodes and delay the odd decision past 150 ps at ss.
XT1P  outp        t1p         tap1_source vss         sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=4
+ ad=1.74    as=2.61    pd=13.16   ps=19.74
XT1N  outn        t1n         tap1_source vss         sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15  nf=4
+ ad=1.74    as=2.61    pd=13.16   ps=19.74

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

XCTBT tap2_source clkn        tap2_dac    vss         sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16
XCTBD vdd         clkp        tap2_dac    vss         sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16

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

XCTCT tap3_source clkn        tap3_dac    vss         sky130_fd_pr__nfet_01v8     w=6     l=0.15  nf=2
+ ad=0.87    as=1.74    pd=6.58    ps=13.16
XCTCD vdd         clkp        tap3_dac    vss         sky130_fd_pr__nfet_01v8     w=6     l=0.15  nf=2
+ ad=0.87    as=1.74    pd=6.58    ps=13.16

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

XCTRT trim_source clkn        trim_dac    vss         sky130_fd_pr__nfet_01v8     w=12    l=0.15  nf=4
+ ad=1.74    as=2.61    pd=13.16   ps=19.74
XCTRD vdd         clkp        trim_dac    vss         sky130_fd_pr__nfet_01v8     w=12    l=0.15  nf=4
+ ad=1.74    as=2.61    pd=13.16   ps=19.74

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

* 8 um carries 0.8 mA at full code and keeps the level units in saturation
XCLVT outp        clkn        level_dac   vss         sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16
XCLVD vdd         clkp        level_dac   vss         sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16

* Dummy switch on outn matching XCLVT, so clock feedthrough at the sampling
* edge lands on both summing nodes. Without it the latch has about -3.5 mV of
* offset at ss with the level code at 0, enough to hold a 5 mV input.
XCLVX outn        clkn        level_dummy vss         sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16
XCLVY vdd         clkp        level_dummy vss         sky130_fd_pr__nfet_01v8     w=8     l=0.15  nf=2
+ ad=1.16    as=2.32    pd=8.58    ps=17.16

.ends eqlatch
