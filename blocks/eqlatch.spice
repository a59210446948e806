* ----------------------------------------------------------------------------
* eqlatch.spice  Sampling latch with embedded three-tap DFE
* ----------------------------------------------------------------------------

.subckt eqlatch inp inn outp outn clkp clkn t1p t1n t2p t2n t3p t3n
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3_4 tap3_3 tap3_2 tap3_1 tap3_0 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0
+ lvl_4 lvl_3 lvl_2 lvl_1 lvl_0 ib vdd vss

* ---- Loads -------------------------------------------------------------------

* 230 ohm with the head, wide to keep head mismatch low
XRLP  vdd    outp    vss  sky130_fd_pr__res_high_po  w=5.73 l=3.0
XRLN  vdd    outn    vss  sky130_fd_pr__res_high_po  w=5.73 l=3.0

* ---- Bias mirror -------------------------------------------------------------

* 50 uA reference, 12.5 uA a 2 um finger
XMB   ib     ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1     nf=1  m=4
+ ad=0.29    as=0.435   pd=2.29    ps=3.42
XCB   ib     vss     sky130_fd_pr__cap_mim_m3_1  w=10 l=10
* 1.8 mA, shared by the data and regeneration pairs
XMR   tail   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2     l=1     nf=1  m=144
+ ad=0.29    as=0.295   pd=2.29    ps=2.33

* ---- Clock steering ----------------------------------------------------------

* Standard-Vt switches, because lvt switches stay partly on at the 400 mV
* clock swing and let the regeneration pair remember the last decision.
XMCT  strk   clkn    tail   vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1  m=4
+ ad=0.58    as=0.87    pd=4.29    ps=6.45
XMCR  sreg   clkp    tail   vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1  m=6
+ ad=0.435   as=0.58    pd=3.3     ps=4.4

* XMCR still leaks 0.1 to 0.2 mA while tracking at ss. This pull-up supplies
* it, so the regeneration pair stays nearly off and the summing node keeps
* no memory of the last decision.
XMCU  vdd    clkn    sreg   vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1  m=4
+ ad=0.58    as=0.87    pd=4.29    ps=6.45

* XMCT does not turn fully off while regenerating, and the data input would
* then keep acting after the edge while the tap currents have stopped. This
* pull-up lifts strk so the data pair turns off, which keeps the decision
* threshold equal to the tap weight seen at the summing node.
XMCV  vdd    clkp    strk   vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1  m=7
+ ad=0.58    as=0.87    pd=4.29    ps=6.45

* ---- Data pair ---------------------------------------------------------------

* 12 um, gain about 1.3 at ss
XMDP  outn   inp     strk   vss  sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15  nf=1  m=4
+ ad=0.435   as=0.652   pd=3.3     ps=4.92
XMDN  outp   inn     strk   vss  sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15  nf=1  m=4
+ ad=0.435   as=0.652   pd=3.3     ps=4.92

* ---- Regeneration pair -------------------------------------------------------

* 20 um, the widest that keeps the summing node under 30 ps at ss
XMRP  outn   outp    sreg   vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=0.15  nf=1  m=4
+ ad=0.725   as=1.09    pd=5.3     ps=7.92
XMRN  outp   outn    sreg   vss  sky130_fd_pr__nfet_01v8_lvt w=5     l=0.15  nf=1  m=4
+ ad=0.725   as=1.09    pd=5.3     ps=7.92

* ---- Tap 1 -------------------------------------------------------------------

* binary units, 2.9 um fingers
XMTA4 tau4   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.9   l=1     nf=1  m=16
+ ad=0.841   as=0.841   pd=6.38    ps=6.38
XMTA3 tau3   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.9   l=1     nf=1  m=8
+ ad=0.841   as=0.841   pd=6.38    ps=6.38
XMTA2 tau2   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.9   l=1     nf=1  m=4
+ ad=0.841   as=0.841   pd=6.38    ps=6.38
XMTA1 tau1   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.9   l=1     nf=1  m=2
+ ad=0.841   as=0.841   pd=6.38    ps=6.38
XMTA0 tau0   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.9   l=1     nf=1
+ ad=0.841   as=0.841   pd=6.38    ps=6.38
XSTA4 tad    tap1_4  tau4   vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XSTA3 tad    tap1_3  tau3   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58
XSTA2 tad    tap1_2  tau2   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XSTA1 tad    tap1_1  tau1   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XSTA0 tad    tap1_0  tau0   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1
+ ad=0.122   as=0.122   pd=1.42    ps=1.42

* Tap current flows in tracking only and is dumped to vdd while regenerating,
* so the weight in the decision is the one seen at the summing node. These
* switches are standard-Vt for the same reason as XMCT and XMCR, and kept
* narrow so the tap current stops no earlier than the data pair current.
XCTAT tas    clkn    tad    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1  m=2
+ ad=0.58    as=0.87    pd=4.3     ps=6.42
XCTAD vdd    clkp    tad    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1  m=2
+ ad=0.58    as=0.87    pd=4.3     ps=6.42

* 8 um, small to keep the summing node light
XT1P  outp   t1p     tas    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15  nf=1  m=2
+ ad=0.58    as=0.87    pd=4.29    ps=6.45
XT1N  outn   t1n     tas    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15  nf=1  m=2
+ ad=0.58    as=0.87    pd=4.29    ps=6.45

* ---- Tap 2 -------------------------------------------------------------------

* binary units, 2.27 um fingers
XMTB3 tbu3   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.27  l=1     nf=1  m=8
+ ad=0.658   as=0.658   pd=5.12    ps=5.12
XMTB2 tbu2   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.27  l=1     nf=1  m=4
+ ad=0.658   as=0.658   pd=5.12    ps=5.12
XMTB1 tbu1   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.27  l=1     nf=1  m=2
+ ad=0.658   as=0.658   pd=5.12    ps=5.12
XMTB0 tbu0   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.27  l=1     nf=1
+ ad=0.658   as=0.658   pd=5.12    ps=5.12
XSTB3 tbd    tap2_3  tbu3   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58
XSTB2 tbd    tap2_2  tbu2   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XSTB1 tbd    tap2_1  tbu1   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XSTB0 tbd    tap2_0  tbu0   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1
+ ad=0.122   as=0.122   pd=1.42    ps=1.42

XCTBT tbs    clkn    tbd    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1  m=2
+ ad=0.58    as=1.16    pd=4.29    ps=8.6
XCTBD vdd    clkp    tbd    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1  m=2
+ ad=0.58    as=1.16    pd=4.29    ps=8.6

* sign swaps the gates so the summing node sees one drain a side
XI2P  sg2    tap2_4  vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XI2N  sg2    tap2_4  vss    vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XG2A  t2p    tap2_4  g2a    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XG2B  t2n    tap2_4  g2b    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XG2C  t2p    sg2     g2b    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XG2D  t2n    sg2     g2a    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XT2P  outp   g2a     tbs    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XT2N  outn   g2b     tbs    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58

* ---- Tap 3 -------------------------------------------------------------------

* binary units, 1.55 um fingers
XMTC3 tcu3   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=1.55  l=1     nf=1  m=8
+ ad=0.449   as=0.449   pd=3.68    ps=3.68
XMTC2 tcu2   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=1.55  l=1     nf=1  m=4
+ ad=0.449   as=0.449   pd=3.68    ps=3.68
XMTC1 tcu1   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=1.55  l=1     nf=1  m=2
+ ad=0.449   as=0.449   pd=3.68    ps=3.68
XMTC0 tcu0   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=1.55  l=1     nf=1
+ ad=0.449   as=0.449   pd=3.68    ps=3.68
XSTC3 tcd    tap3_3  tcu3   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58
XSTC2 tcd    tap3_2  tcu2   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XSTC1 tcd    tap3_1  tcu1   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XSTC0 tcd    tap3_0  tcu0   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1
+ ad=0.122   as=0.122   pd=1.42    ps=1.42

XCTCT tcs    clkn    tcd    vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1  m=2
+ ad=0.435   as=0.87    pd=3.29    ps=6.6
XCTCD vdd    clkp    tcd    vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1  m=2
+ ad=0.435   as=0.87    pd=3.29    ps=6.6

* sign swaps the gates so the summing node sees one drain a side
XI3P  sg3    tap3_4  vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XI3N  sg3    tap3_4  vss    vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XG3A  t3p    tap3_4  g3a    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XG3B  t3n    tap3_4  g3b    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XG3C  t3p    sg3     g3b    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XG3D  t3n    sg3     g3a    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XT3P  outp   g3a     tcs    vss  sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15  nf=1
+ ad=0.87    as=0.87    pd=6.58    ps=6.58
XT3N  outn   g3b     tcs    vss  sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15  nf=1
+ ad=0.87    as=0.87    pd=6.58    ps=6.58

* ---- Offset trim -------------------------------------------------------------

* binary units, 1.73 um fingers
XMTR4 tru4   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=1.73  l=1     nf=1  m=16
+ ad=0.502   as=0.502   pd=4.04    ps=4.04
XMTR3 tru3   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=1.73  l=1     nf=1  m=8
+ ad=0.502   as=0.502   pd=4.04    ps=4.04
XMTR2 tru2   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=1.73  l=1     nf=1  m=4
+ ad=0.502   as=0.502   pd=4.04    ps=4.04
XMTR1 tru1   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=1.73  l=1     nf=1  m=2
+ ad=0.502   as=0.502   pd=4.04    ps=4.04
XMTR0 tru0   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=1.73  l=1     nf=1
+ ad=0.502   as=0.502   pd=4.04    ps=4.04
XSTR4 trd    trim_4  tru4   vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XSTR3 trd    trim_3  tru3   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58
XSTR2 trd    trim_2  tru2   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XSTR1 trd    trim_1  tru1   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XSTR0 trd    trim_0  tru0   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1
+ ad=0.122   as=0.122   pd=1.42    ps=1.42

XCTRT trs    clkn    trd    vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1  m=4
+ ad=0.435   as=0.652   pd=3.3     ps=4.92
XCTRD vdd    clkp    trd    vss  sky130_fd_pr__nfet_01v8     w=3     l=0.15  nf=1  m=4
+ ad=0.435   as=0.652   pd=3.3     ps=4.92

XI5P  sg5    trim_5  vdd    vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XI5N  sg5    trim_5  vss    vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XTRP  outn   sg5     trs    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XTRN  outp   trim_5  trs    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58

* ---- Level -------------------------------------------------------------------

* binary units, two 2.1 um fingers each
XMLV4 lvu4   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.1   l=1     nf=1  m=32
+ ad=0.609   as=0.609   pd=4.78    ps=4.78
XMLV3 lvu3   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.1   l=1     nf=1  m=16
+ ad=0.609   as=0.609   pd=4.78    ps=4.78
XMLV2 lvu2   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.1   l=1     nf=1  m=8
+ ad=0.609   as=0.609   pd=4.78    ps=4.78
XMLV1 lvu1   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.1   l=1     nf=1  m=4
+ ad=0.609   as=0.609   pd=4.78    ps=4.78
XMLV0 lvu0   ib      vss    vss  sky130_fd_pr__nfet_01v8     w=2.1   l=1     nf=1  m=2
+ ad=0.609   as=0.609   pd=4.78    ps=4.78
XSLV4 lvd    lvl_4   lvu4   vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XSLV3 lvd    lvl_3   lvu3   vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58
XSLV2 lvd    lvl_2   lvu2   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XSLV1 lvd    lvl_1   lvu1   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1
+ ad=0.145   as=0.145   pd=1.58    ps=1.58
XSLV0 lvd    lvl_0   lvu0   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1
+ ad=0.122   as=0.122   pd=1.42    ps=1.42

XCLVT outp   clkn    lvd    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XCLVD vdd    clkp    lvd    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58

* Dummy switch on outn matching XCLVT, so clock feedthrough at the sampling
* edge lands on both summing nodes. Without it the latch has about -3.5 mV of
* offset at ss with the level code at 0, enough to hold a 5 mV input.
XCLVX outn   clkn    lvx    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XCLVY vdd    clkp    lvx    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58

* ---- Wire estimates ----------------------------------------------------------

Cwop  outp   vss     10f
Cwon  outn   vss     10f
Cwib  ib     vss     5f

.ends eqlatch
