offbranch bench: off-branch current share and off-switch margin on the buffer clock
* ----------------------------------------------------------------------------
* offbranch.sp  Off-branch share of every clocked tail
* ----------------------------------------------------------------------------

.include board/clock.spice

.option klu

.param vcm = {2*vdd/3}
.param tap = {vdd}

* ---- Supply and bias ---------------------------------------------------------

Vdd   vdd     0     {vdd}
Ven   en_src  0     {vdd}
Ren   en_src  en    1k

Xbias en bias_ok ick_1 ick_0 ib_11 ib_10 ib_9 ib_8 ib_7 ib_6 ib_5 ib_4
+     ib_3 ib_2 ib_1 ib_0 igm vdd 0 bias

* ---- Line --------------------------------------------------------------------

* 0.8 V differential at the source, 60 ps edges, one bit every 333 ps
Vsp   srcp  0  PWL(0p {vcm+0.2} 787p {vcm+0.2} 847p {vcm-0.2} 1120p {vcm-0.2}
+                  1180p {vcm+0.2} 1453p {vcm+0.2} 1513p {vcm-0.2} 2120p {vcm-0.2}
+                  2180p {vcm+0.2} 2453p {vcm+0.2} 2513p {vcm-0.2} 3453p {vcm-0.2}
+                  3513p {vcm+0.2})
Vsn   srcn  0  PWL(0p {vcm-0.2} 787p {vcm-0.2} 847p {vcm+0.2} 1120p {vcm+0.2}
+                  1180p {vcm-0.2} 1453p {vcm-0.2} 1513p {vcm+0.2} 2120p {vcm+0.2}
+                  2180p {vcm-0.2} 2453p {vcm-0.2} 2513p {vcm+0.2} 3453p {vcm+0.2}
+                  3513p {vcm-0.2})
Rsp   srcp  padp  50
Rsn   srcn  padn  50

* ---- Front end ---------------------------------------------------------------

Xterm padp padn vcmt vdd 0 rx_term
Xctle padp padn cp cn igm vdd 0 ctle

* ---- Clock -------------------------------------------------------------------

Xck   ckinp ckinn clk_src delay=50p
Xbuf  ckinp ckinn ckp ckn cvp cvn ick_0 vdd 0 clkbuf
Xc2c  cvp cvn ck ick_1 vdd 0 cml2cmos

* ---- Codes -------------------------------------------------------------------

* tap 1 at full code, level 16 on X, taps 2 and 3 and trims at zero
Vtap  tap1  0     {tap}
Vlvl  lvl4  0     {vdd}

* ---- Even and odd EQ_Latches -------------------------------------------------

* The schematic cell, wired as eqlatch_pair wires it. The drawn pair's
* devices carry extraction names, which the probes below can't address.
Xeven cp cn se_p se_n ckp ckn d1o_p d1o_n d1e_p d1e_n ro_p ro_n
+     tap1 tap1 tap1 tap1 tap1  0 0 0 0 0  0 0 0 0 0
+     0 0 0 0 0 0  0 0 0 0 0  ib_0 vdd 0 eqlatch
Xodd  cp cn so_p so_n ckn ckp d1e_p d1e_n d1o_p d1o_n re_p re_n
+     tap1 tap1 tap1 tap1 tap1  0 0 0 0 0  0 0 0 0 0
+     0 0 0 0 0 0  0 0 0 0 0  ib_1 vdd 0 eqlatch

* ---- Error latch -------------------------------------------------------------

Xerror cp cn sx_p sx_n ckp ckn d1o_p d1o_n d1e_p d1e_n ro_p ro_n
+     tap1 tap1 tap1 tap1 tap1  0 0 0 0 0  0 0 0 0 0
+     0 0 0 0 0 0  lvl4 0 0 0 0  ib_2 vdd 0 eqlatch
Cwerrorp sx_p 0 10f
Cwerrorn sx_n 0 10f
Cwerrorb ib_2 0 5f

* ---- Slave and retiming latches ----------------------------------------------

XL1E  se_p se_n d1e_p d1e_n ckn ckp ib_3 vdd 0 cmllatch
XL1O  so_p so_n d1o_p d1o_n ckp ckn ib_4 vdd 0 cmllatch
XL1X  sx_p sx_n d1x_p d1x_n ckn ckp ib_5 vdd 0 cmllatch
XRE   d1e_p d1e_n re_p re_n ckp ckn ib_6 vdd 0 cmllatch
XRO   d1o_p d1o_n ro_p ro_n ckn ckp ib_7 vdd 0 cmllatch
XRX   d1x_p d1x_n rx_p rx_n ckp ckn ib_8 vdd 0 cmllatch

* ---- Converters --------------------------------------------------------------

Xe2c  re_p re_n de ib_9 vdd 0 cml2cmos
Xo2c  d1o_p d1o_n do ib_10 vdd 0 cml2cmos
Xx2c  rx_p rx_n dx ib_11 vdd 0 cml2cmos

* ---- Differential probes -----------------------------------------------------

Bck   ckd   0     V = v(ckp)-v(ckn)

.control
set num_threads=1
define emax(a, b) (a+b+abs(a-b))/2
define emin(a, b) (a+b-abs(a-b))/2
* ---- Probes ------------------------------------------------------------------

save all
save @m.xeven.xmr.msky130_fd_pr__nfet_01v8[id] @m.xeven.xmrl.msky130_fd_pr__nfet_01v8[id]
save @m.xeven.xmct.msky130_fd_pr__nfet_01v8[id] @m.xeven.xmcd.msky130_fd_pr__nfet_01v8[id]
save @m.xeven.xmcr.msky130_fd_pr__nfet_01v8[id] @m.xeven.xmce.msky130_fd_pr__nfet_01v8[id]
save @m.xeven.xmct.msky130_fd_pr__nfet_01v8[vth] @m.xeven.xmct.msky130_fd_pr__nfet_01v8[vgs]
save @m.xeven.xmcd.msky130_fd_pr__nfet_01v8[vth] @m.xeven.xmcd.msky130_fd_pr__nfet_01v8[vgs]
save @m.xeven.xmcr.msky130_fd_pr__nfet_01v8[vth] @m.xeven.xmcr.msky130_fd_pr__nfet_01v8[vgs]
save @m.xeven.xmce.msky130_fd_pr__nfet_01v8[vth] @m.xeven.xmce.msky130_fd_pr__nfet_01v8[vgs]
save @m.xodd.xmr.msky130_fd_pr__nfet_01v8[id] @m.xodd.xmrl.msky130_fd_pr__nfet_01v8[id]
save @m.xodd.xmct.msky130_fd_pr__nfet_01v8[id] @m.xodd.xmcd.msky130_fd_pr__nfet_01v8[id]
save @m.xodd.xmcr.msky130_fd_pr__nfet_01v8[id] @m.xodd.xmce.msky130_fd_pr__nfet_01v8[id]
save @m.xodd.xmct.msky130_fd_pr__nfet_01v8[vth] @m.xodd.xmct.msky130_fd_pr__nfet_01v8[vgs]
save @m.xodd.xmcd.msky130_fd_pr__nfet_01v8[vth] @m.xodd.xmcd.msky130_fd_pr__nfet_01v8[vgs]
save @m.xodd.xmcr.msky130_fd_pr__nfet_01v8[vth] @m.xodd.xmcr.msky130_fd_pr__nfet_01v8[vgs]
save @m.xodd.xmce.msky130_fd_pr__nfet_01v8[vth] @m.xodd.xmce.msky130_fd_pr__nfet_01v8[vgs]
save @m.xerror.xmr.msky130_fd_pr__nfet_01v8[id] @m.xerror.xmrl.msky130_fd_pr__nfet_01v8[id]
save @m.xerror.xmct.msky130_fd_pr__nfet_01v8[id] @m.xerror.xmcd.msky130_fd_pr__nfet_01v8[id]
save @m.xerror.xmcr.msky130_fd_pr__nfet_01v8[id] @m.xerror.xmce.msky130_fd_pr__nfet_01v8[id]
save @m.xerror.xmct.msky130_fd_pr__nfet_01v8[vth] @m.xerror.xmct.msky130_fd_pr__nfet_01v8[vgs]
save @m.xerror.xmcd.msky130_fd_pr__nfet_01v8[vth] @m.xerror.xmcd.msky130_fd_pr__nfet_01v8[vgs]
save @m.xerror.xmcr.msky130_fd_pr__nfet_01v8[vth] @m.xerror.xmcr.msky130_fd_pr__nfet_01v8[vgs]
save @m.xerror.xmce.msky130_fd_pr__nfet_01v8[vth] @m.xerror.xmce.msky130_fd_pr__nfet_01v8[vgs]
save @m.xl1o.xmt.msky130_fd_pr__nfet_01v8[id]
save @m.xeven.xctat.msky130_fd_pr__nfet_01v8[id] @m.xeven.xctad.msky130_fd_pr__nfet_01v8[id]
save @m.xeven.xctat.msky130_fd_pr__nfet_01v8[vth] @m.xeven.xctat.msky130_fd_pr__nfet_01v8[vgs]
save @m.xeven.xctad.msky130_fd_pr__nfet_01v8[vth] @m.xeven.xctad.msky130_fd_pr__nfet_01v8[vgs]
save @m.xerror.xctat.msky130_fd_pr__nfet_01v8[id] @m.xerror.xctad.msky130_fd_pr__nfet_01v8[id]
save @m.xerror.xctat.msky130_fd_pr__nfet_01v8[vth] @m.xerror.xctat.msky130_fd_pr__nfet_01v8[vgs]
save @m.xerror.xctad.msky130_fd_pr__nfet_01v8[vth] @m.xerror.xctad.msky130_fd_pr__nfet_01v8[vgs]
save @m.xerror.xclvt.msky130_fd_pr__nfet_01v8[id] @m.xerror.xclvd.msky130_fd_pr__nfet_01v8[id]
save @m.xerror.xclvt.msky130_fd_pr__nfet_01v8[vth] @m.xerror.xclvt.msky130_fd_pr__nfet_01v8[vgs]
save @m.xerror.xclvd.msky130_fd_pr__nfet_01v8[vth] @m.xerror.xclvd.msky130_fd_pr__nfet_01v8[vgs]
save @m.xl1e.xmch.msky130_fd_pr__nfet_01v8[id] @m.xl1e.xmct.msky130_fd_pr__nfet_01v8[id]
save @m.xl1e.xmch.msky130_fd_pr__nfet_01v8[vth] @m.xl1e.xmch.msky130_fd_pr__nfet_01v8[vgs]
save @m.xl1e.xmct.msky130_fd_pr__nfet_01v8[vth] @m.xl1e.xmct.msky130_fd_pr__nfet_01v8[vgs]
save @m.xl1o.xmct.msky130_fd_pr__nfet_01v8[id] @m.xl1o.xmch.msky130_fd_pr__nfet_01v8[id]
save @m.xl1o.xmct.msky130_fd_pr__nfet_01v8[vth] @m.xl1o.xmct.msky130_fd_pr__nfet_01v8[vgs]
save @m.xl1o.xmch.msky130_fd_pr__nfet_01v8[vth] @m.xl1o.xmch.msky130_fd_pr__nfet_01v8[vgs]
save @m.xl1x.xmch.msky130_fd_pr__nfet_01v8[id] @m.xl1x.xmct.msky130_fd_pr__nfet_01v8[id]
save @m.xl1x.xmch.msky130_fd_pr__nfet_01v8[vth] @m.xl1x.xmch.msky130_fd_pr__nfet_01v8[vgs]
save @m.xl1x.xmct.msky130_fd_pr__nfet_01v8[vth] @m.xl1x.xmct.msky130_fd_pr__nfet_01v8[vgs]
save @m.xre.xmct.msky130_fd_pr__nfet_01v8[id] @m.xre.xmch.msky130_fd_pr__nfet_01v8[id]
save @m.xre.xmct.msky130_fd_pr__nfet_01v8[vth] @m.xre.xmct.msky130_fd_pr__nfet_01v8[vgs]
save @m.xre.xmch.msky130_fd_pr__nfet_01v8[vth] @m.xre.xmch.msky130_fd_pr__nfet_01v8[vgs]
save @m.xro.xmch.msky130_fd_pr__nfet_01v8[id] @m.xro.xmct.msky130_fd_pr__nfet_01v8[id]
save @m.xro.xmch.msky130_fd_pr__nfet_01v8[vth] @m.xro.xmch.msky130_fd_pr__nfet_01v8[vgs]
save @m.xro.xmct.msky130_fd_pr__nfet_01v8[vth] @m.xro.xmct.msky130_fd_pr__nfet_01v8[vgs]
save @m.xrx.xmct.msky130_fd_pr__nfet_01v8[id] @m.xrx.xmch.msky130_fd_pr__nfet_01v8[id]
save @m.xrx.xmct.msky130_fd_pr__nfet_01v8[vth] @m.xrx.xmct.msky130_fd_pr__nfet_01v8[vgs]
save @m.xrx.xmch.msky130_fd_pr__nfet_01v8[vth] @m.xrx.xmch.msky130_fd_pr__nfet_01v8[vgs]
save @m.xbuf.xm1p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbuf.xm1n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xbuf.xm1p.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xbuf.xm1p.msky130_fd_pr__nfet_01v8_lvt[vgs]
save @m.xbuf.xm1n.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xbuf.xm1n.msky130_fd_pr__nfet_01v8_lvt[vgs]
save @m.xbuf.xm2p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbuf.xm2n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xbuf.xm2p.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xbuf.xm2p.msky130_fd_pr__nfet_01v8_lvt[vgs]
save @m.xbuf.xm2n.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xbuf.xm2n.msky130_fd_pr__nfet_01v8_lvt[vgs]
save @m.xbuf.xm3p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbuf.xm3n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xbuf.xm3p.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xbuf.xm3p.msky130_fd_pr__nfet_01v8_lvt[vgs]
save @m.xbuf.xm3n.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xbuf.xm3n.msky130_fd_pr__nfet_01v8_lvt[vgs]

tran 5p 3300p 0 10p

* ---- Off-branch share and margin of each pair --------------------------------

* _lo while ckp is low, _hi while it is high

* even track tail
let et_slo = @m.xeven.xmcd.msky130_fd_pr__nfet_01v8[id]/(@m.xeven.xmcd.msky130_fd_pr__nfet_01v8[id]+@m.xeven.xmct.msky130_fd_pr__nfet_01v8[id])
let et_shi = @m.xeven.xmct.msky130_fd_pr__nfet_01v8[id]/(@m.xeven.xmct.msky130_fd_pr__nfet_01v8[id]+@m.xeven.xmcd.msky130_fd_pr__nfet_01v8[id])
let et_mlo = @m.xeven.xmcd.msky130_fd_pr__nfet_01v8[vth]-@m.xeven.xmcd.msky130_fd_pr__nfet_01v8[vgs]
let et_mhi = @m.xeven.xmct.msky130_fd_pr__nfet_01v8[vth]-@m.xeven.xmct.msky130_fd_pr__nfet_01v8[vgs]

* even regeneration tail
let eg_slo = @m.xeven.xmcr.msky130_fd_pr__nfet_01v8[id]/(@m.xeven.xmcr.msky130_fd_pr__nfet_01v8[id]+@m.xeven.xmce.msky130_fd_pr__nfet_01v8[id])
let eg_shi = @m.xeven.xmce.msky130_fd_pr__nfet_01v8[id]/(@m.xeven.xmce.msky130_fd_pr__nfet_01v8[id]+@m.xeven.xmcr.msky130_fd_pr__nfet_01v8[id])
let eg_mlo = @m.xeven.xmcr.msky130_fd_pr__nfet_01v8[vth]-@m.xeven.xmcr.msky130_fd_pr__nfet_01v8[vgs]
let eg_mhi = @m.xeven.xmce.msky130_fd_pr__nfet_01v8[vth]-@m.xeven.xmce.msky130_fd_pr__nfet_01v8[vgs]

* odd track tail
let ot_slo = @m.xodd.xmct.msky130_fd_pr__nfet_01v8[id]/(@m.xodd.xmct.msky130_fd_pr__nfet_01v8[id]+@m.xodd.xmcd.msky130_fd_pr__nfet_01v8[id])
let ot_shi = @m.xodd.xmcd.msky130_fd_pr__nfet_01v8[id]/(@m.xodd.xmcd.msky130_fd_pr__nfet_01v8[id]+@m.xodd.xmct.msky130_fd_pr__nfet_01v8[id])
let ot_mlo = @m.xodd.xmct.msky130_fd_pr__nfet_01v8[vth]-@m.xodd.xmct.msky130_fd_pr__nfet_01v8[vgs]
let ot_mhi = @m.xodd.xmcd.msky130_fd_pr__nfet_01v8[vth]-@m.xodd.xmcd.msky130_fd_pr__nfet_01v8[vgs]

* odd regeneration tail
let og_slo = @m.xodd.xmce.msky130_fd_pr__nfet_01v8[id]/(@m.xodd.xmce.msky130_fd_pr__nfet_01v8[id]+@m.xodd.xmcr.msky130_fd_pr__nfet_01v8[id])
let og_shi = @m.xodd.xmcr.msky130_fd_pr__nfet_01v8[id]/(@m.xodd.xmcr.msky130_fd_pr__nfet_01v8[id]+@m.xodd.xmce.msky130_fd_pr__nfet_01v8[id])
let og_mlo = @m.xodd.xmce.msky130_fd_pr__nfet_01v8[vth]-@m.xodd.xmce.msky130_fd_pr__nfet_01v8[vgs]
let og_mhi = @m.xodd.xmcr.msky130_fd_pr__nfet_01v8[vth]-@m.xodd.xmcr.msky130_fd_pr__nfet_01v8[vgs]

* X track tail
let xt_slo = @m.xerror.xmcd.msky130_fd_pr__nfet_01v8[id]/(@m.xerror.xmcd.msky130_fd_pr__nfet_01v8[id]+@m.xerror.xmct.msky130_fd_pr__nfet_01v8[id])
let xt_shi = @m.xerror.xmct.msky130_fd_pr__nfet_01v8[id]/(@m.xerror.xmct.msky130_fd_pr__nfet_01v8[id]+@m.xerror.xmcd.msky130_fd_pr__nfet_01v8[id])
let xt_mlo = @m.xerror.xmcd.msky130_fd_pr__nfet_01v8[vth]-@m.xerror.xmcd.msky130_fd_pr__nfet_01v8[vgs]
let xt_mhi = @m.xerror.xmct.msky130_fd_pr__nfet_01v8[vth]-@m.xerror.xmct.msky130_fd_pr__nfet_01v8[vgs]

* X regeneration tail
let xg_slo = @m.xerror.xmcr.msky130_fd_pr__nfet_01v8[id]/(@m.xerror.xmcr.msky130_fd_pr__nfet_01v8[id]+@m.xerror.xmce.msky130_fd_pr__nfet_01v8[id])
let xg_shi = @m.xerror.xmce.msky130_fd_pr__nfet_01v8[id]/(@m.xerror.xmce.msky130_fd_pr__nfet_01v8[id]+@m.xerror.xmcr.msky130_fd_pr__nfet_01v8[id])
let xg_mlo = @m.xerror.xmcr.msky130_fd_pr__nfet_01v8[vth]-@m.xerror.xmcr.msky130_fd_pr__nfet_01v8[vgs]
let xg_mhi = @m.xerror.xmce.msky130_fd_pr__nfet_01v8[vth]-@m.xerror.xmce.msky130_fd_pr__nfet_01v8[vgs]

* even tap 1
let ea_slo = @m.xeven.xctad.msky130_fd_pr__nfet_01v8[id]/(@m.xeven.xctat.msky130_fd_pr__nfet_01v8[id]+@m.xeven.xctad.msky130_fd_pr__nfet_01v8[id])
let ea_shi = @m.xeven.xctat.msky130_fd_pr__nfet_01v8[id]/(@m.xeven.xctat.msky130_fd_pr__nfet_01v8[id]+@m.xeven.xctad.msky130_fd_pr__nfet_01v8[id])
let ea_mlo = @m.xeven.xctad.msky130_fd_pr__nfet_01v8[vth]-@m.xeven.xctad.msky130_fd_pr__nfet_01v8[vgs]
let ea_mhi = @m.xeven.xctat.msky130_fd_pr__nfet_01v8[vth]-@m.xeven.xctat.msky130_fd_pr__nfet_01v8[vgs]

* X tap 1
let xa_slo = @m.xerror.xctad.msky130_fd_pr__nfet_01v8[id]/(@m.xerror.xctat.msky130_fd_pr__nfet_01v8[id]+@m.xerror.xctad.msky130_fd_pr__nfet_01v8[id])
let xa_shi = @m.xerror.xctat.msky130_fd_pr__nfet_01v8[id]/(@m.xerror.xctat.msky130_fd_pr__nfet_01v8[id]+@m.xerror.xctad.msky130_fd_pr__nfet_01v8[id])
let xa_mlo = @m.xerror.xctad.msky130_fd_pr__nfet_01v8[vth]-@m.xerror.xctad.msky130_fd_pr__nfet_01v8[vgs]
let xa_mhi = @m.xerror.xctat.msky130_fd_pr__nfet_01v8[vth]-@m.xerror.xctat.msky130_fd_pr__nfet_01v8[vgs]

* X level
let xl_slo = @m.xerror.xclvd.msky130_fd_pr__nfet_01v8[id]/(@m.xerror.xclvt.msky130_fd_pr__nfet_01v8[id]+@m.xerror.xclvd.msky130_fd_pr__nfet_01v8[id])
let xl_shi = @m.xerror.xclvt.msky130_fd_pr__nfet_01v8[id]/(@m.xerror.xclvt.msky130_fd_pr__nfet_01v8[id]+@m.xerror.xclvd.msky130_fd_pr__nfet_01v8[id])
let xl_mlo = @m.xerror.xclvd.msky130_fd_pr__nfet_01v8[vth]-@m.xerror.xclvd.msky130_fd_pr__nfet_01v8[vgs]
let xl_mhi = @m.xerror.xclvt.msky130_fd_pr__nfet_01v8[vth]-@m.xerror.xclvt.msky130_fd_pr__nfet_01v8[vgs]

* L1E
let le_slo = @m.xl1e.xmct.msky130_fd_pr__nfet_01v8[id]/(@m.xl1e.xmch.msky130_fd_pr__nfet_01v8[id]+@m.xl1e.xmct.msky130_fd_pr__nfet_01v8[id])
let le_shi = @m.xl1e.xmch.msky130_fd_pr__nfet_01v8[id]/(@m.xl1e.xmch.msky130_fd_pr__nfet_01v8[id]+@m.xl1e.xmct.msky130_fd_pr__nfet_01v8[id])
let le_mlo = @m.xl1e.xmct.msky130_fd_pr__nfet_01v8[vth]-@m.xl1e.xmct.msky130_fd_pr__nfet_01v8[vgs]
let le_mhi = @m.xl1e.xmch.msky130_fd_pr__nfet_01v8[vth]-@m.xl1e.xmch.msky130_fd_pr__nfet_01v8[vgs]

* L1O
let lo_slo = @m.xl1o.xmch.msky130_fd_pr__nfet_01v8[id]/(@m.xl1o.xmct.msky130_fd_pr__nfet_01v8[id]+@m.xl1o.xmch.msky130_fd_pr__nfet_01v8[id])
let lo_shi = @m.xl1o.xmct.msky130_fd_pr__nfet_01v8[id]/(@m.xl1o.xmct.msky130_fd_pr__nfet_01v8[id]+@m.xl1o.xmch.msky130_fd_pr__nfet_01v8[id])
let lo_mlo = @m.xl1o.xmch.msky130_fd_pr__nfet_01v8[vth]-@m.xl1o.xmch.msky130_fd_pr__nfet_01v8[vgs]
let lo_mhi = @m.xl1o.xmct.msky130_fd_pr__nfet_01v8[vth]-@m.xl1o.xmct.msky130_fd_pr__nfet_01v8[vgs]

* L1X
let lx_slo = @m.xl1x.xmct.msky130_fd_pr__nfet_01v8[id]/(@m.xl1x.xmch.msky130_fd_pr__nfet_01v8[id]+@m.xl1x.xmct.msky130_fd_pr__nfet_01v8[id])
let lx_shi = @m.xl1x.xmch.msky130_fd_pr__nfet_01v8[id]/(@m.xl1x.xmch.msky130_fd_pr__nfet_01v8[id]+@m.xl1x.xmct.msky130_fd_pr__nfet_01v8[id])
let lx_mlo = @m.xl1x.xmct.msky130_fd_pr__nfet_01v8[vth]-@m.xl1x.xmct.msky130_fd_pr__nfet_01v8[vgs]
let lx_mhi = @m.xl1x.xmch.msky130_fd_pr__nfet_01v8[vth]-@m.xl1x.xmch.msky130_fd_pr__nfet_01v8[vgs]

* R_E
let re_slo = @m.xre.xmch.msky130_fd_pr__nfet_01v8[id]/(@m.xre.xmct.msky130_fd_pr__nfet_01v8[id]+@m.xre.xmch.msky130_fd_pr__nfet_01v8[id])
let re_shi = @m.xre.xmct.msky130_fd_pr__nfet_01v8[id]/(@m.xre.xmct.msky130_fd_pr__nfet_01v8[id]+@m.xre.xmch.msky130_fd_pr__nfet_01v8[id])
let re_mlo = @m.xre.xmch.msky130_fd_pr__nfet_01v8[vth]-@m.xre.xmch.msky130_fd_pr__nfet_01v8[vgs]
let re_mhi = @m.xre.xmct.msky130_fd_pr__nfet_01v8[vth]-@m.xre.xmct.msky130_fd_pr__nfet_01v8[vgs]

* R_O
let ro_slo = @m.xro.xmct.msky130_fd_pr__nfet_01v8[id]/(@m.xro.xmch.msky130_fd_pr__nfet_01v8[id]+@m.xro.xmct.msky130_fd_pr__nfet_01v8[id])
let ro_shi = @m.xro.xmch.msky130_fd_pr__nfet_01v8[id]/(@m.xro.xmch.msky130_fd_pr__nfet_01v8[id]+@m.xro.xmct.msky130_fd_pr__nfet_01v8[id])
let ro_mlo = @m.xro.xmct.msky130_fd_pr__nfet_01v8[vth]-@m.xro.xmct.msky130_fd_pr__nfet_01v8[vgs]
let ro_mhi = @m.xro.xmch.msky130_fd_pr__nfet_01v8[vth]-@m.xro.xmch.msky130_fd_pr__nfet_01v8[vgs]

* R_X
let rx_slo = @m.xrx.xmch.msky130_fd_pr__nfet_01v8[id]/(@m.xrx.xmct.msky130_fd_pr__nfet_01v8[id]+@m.xrx.xmch.msky130_fd_pr__nfet_01v8[id])
let rx_shi = @m.xrx.xmct.msky130_fd_pr__nfet_01v8[id]/(@m.xrx.xmct.msky130_fd_pr__nfet_01v8[id]+@m.xrx.xmch.msky130_fd_pr__nfet_01v8[id])
let rx_mlo = @m.xrx.xmch.msky130_fd_pr__nfet_01v8[vth]-@m.xrx.xmch.msky130_fd_pr__nfet_01v8[vgs]
let rx_mhi = @m.xrx.xmct.msky130_fd_pr__nfet_01v8[vth]-@m.xrx.xmct.msky130_fd_pr__nfet_01v8[vgs]

* clock buffer s1
let s1_s = emin(@m.xbuf.xm1p.msky130_fd_pr__nfet_01v8_lvt[id], @m.xbuf.xm1n.msky130_fd_pr__nfet_01v8_lvt[id])/(@m.xbuf.xm1p.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xbuf.xm1n.msky130_fd_pr__nfet_01v8_lvt[id])
let s1_m = emax(@m.xbuf.xm1p.msky130_fd_pr__nfet_01v8_lvt[vth]-@m.xbuf.xm1p.msky130_fd_pr__nfet_01v8_lvt[vgs], @m.xbuf.xm1n.msky130_fd_pr__nfet_01v8_lvt[vth]-@m.xbuf.xm1n.msky130_fd_pr__nfet_01v8_lvt[vgs])

* clock buffer s2
let s2_s = emin(@m.xbuf.xm2p.msky130_fd_pr__nfet_01v8_lvt[id], @m.xbuf.xm2n.msky130_fd_pr__nfet_01v8_lvt[id])/(@m.xbuf.xm2p.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xbuf.xm2n.msky130_fd_pr__nfet_01v8_lvt[id])
let s2_m = emax(@m.xbuf.xm2p.msky130_fd_pr__nfet_01v8_lvt[vth]-@m.xbuf.xm2p.msky130_fd_pr__nfet_01v8_lvt[vgs], @m.xbuf.xm2n.msky130_fd_pr__nfet_01v8_lvt[vth]-@m.xbuf.xm2n.msky130_fd_pr__nfet_01v8_lvt[vgs])

* clock buffer s3
let s3_s = emin(@m.xbuf.xm3p.msky130_fd_pr__nfet_01v8_lvt[id], @m.xbuf.xm3n.msky130_fd_pr__nfet_01v8_lvt[id])/(@m.xbuf.xm3p.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xbuf.xm3n.msky130_fd_pr__nfet_01v8_lvt[id])
let s3_m = emax(@m.xbuf.xm3p.msky130_fd_pr__nfet_01v8_lvt[vth]-@m.xbuf.xm3p.msky130_fd_pr__nfet_01v8_lvt[vgs], @m.xbuf.xm3n.msky130_fd_pr__nfet_01v8_lvt[vth]-@m.xbuf.xm3n.msky130_fd_pr__nfet_01v8_lvt[vgs])

* ---- Groups --------------------------------------------------------------------

let eq_track_lo  = emax(emax(et_slo, eg_slo), emax(xt_slo, xg_slo))
let eq_track_hi  = emax(ot_shi, og_shi)
let eq_regen_lo  = emax(ot_slo, og_slo)
let eq_regen_hi  = emax(emax(et_shi, eg_shi), emax(xt_shi, xg_shi))
let eq_dac_lo    = emax(emax(ea_slo, xa_slo), xl_slo)
let eq_dac_hi    = emax(emax(ea_shi, xa_shi), xl_shi)
let cml_track_lo = emax(emax(lo_slo, re_slo), rx_slo)
let cml_track_hi = emax(emax(le_shi, lx_shi), ro_shi)
let cml_hold_lo  = emax(emax(le_slo, lx_slo), ro_slo)
let cml_hold_hi  = emax(emax(lo_shi, re_shi), rx_shi)
let clkbuf_s     = emax(emax(s1_s, s2_s), s3_s)

let eq_m_lo      = emin(emin(emin(et_mlo, eg_mlo), emin(ot_mlo, og_mlo)), emin(xt_mlo, xg_mlo))
let eq_m_hi      = emin(emin(emin(et_mhi, eg_mhi), emin(ot_mhi, og_mhi)), emin(xt_mhi, xg_mhi))
let dac_m_lo     = emin(emin(ea_mlo, xa_mlo), xl_mlo)
let dac_m_hi     = emin(emin(ea_mhi, xa_mhi), xl_mhi)
let cml_m_lo     = emin(emin(emin(le_mlo, lo_mlo), emin(lx_mlo, re_mlo)), emin(ro_mlo, rx_mlo))
let cml_m_hi     = emin(emin(emin(le_mhi, lo_mhi), emin(lx_mhi, re_mhi)), emin(ro_mhi, rx_mhi))
let clkbuf_m     = emin(emin(s1_m, s2_m), s3_m)

* A group whose probe names no device is never defined, and probes_read
* then stays 0.
let probes_read = 0
let probes_read = 1 + 0*(length(eq_track_lo) + length(eq_track_hi) + length(eq_regen_lo) + length(eq_regen_hi) + length(eq_dac_lo) + length(eq_dac_hi) + length(cml_track_lo) + length(cml_track_hi) + length(cml_hold_lo) + length(cml_hold_hi) + length(clkbuf_s) + length(eq_m_lo) + length(eq_m_hi) + length(dac_m_lo) + length(dac_m_hi) + length(cml_m_lo) + length(cml_m_hi) + length(clkbuf_m))

* EQ_Latch tails and L1O tail against their mirrors
* A mirror's [id] is its channel current only and leaves out the displacement
* current of its wide drain, so these ratios read several percent high at the
* read points even though they are exactly 1 at the operating point.
let et_sum = (@m.xeven.xmct.msky130_fd_pr__nfet_01v8[id]+@m.xeven.xmcd.msky130_fd_pr__nfet_01v8[id])/@m.xeven.xmr.msky130_fd_pr__nfet_01v8[id]
let eg_sum = (@m.xeven.xmcr.msky130_fd_pr__nfet_01v8[id]+@m.xeven.xmce.msky130_fd_pr__nfet_01v8[id])/@m.xeven.xmrl.msky130_fd_pr__nfet_01v8[id]
let ot_sum = (@m.xodd.xmct.msky130_fd_pr__nfet_01v8[id]+@m.xodd.xmcd.msky130_fd_pr__nfet_01v8[id])/@m.xodd.xmr.msky130_fd_pr__nfet_01v8[id]
let og_sum = (@m.xodd.xmcr.msky130_fd_pr__nfet_01v8[id]+@m.xodd.xmce.msky130_fd_pr__nfet_01v8[id])/@m.xodd.xmrl.msky130_fd_pr__nfet_01v8[id]
let xt_sum = (@m.xerror.xmct.msky130_fd_pr__nfet_01v8[id]+@m.xerror.xmcd.msky130_fd_pr__nfet_01v8[id])/@m.xerror.xmr.msky130_fd_pr__nfet_01v8[id]
let xg_sum = (@m.xerror.xmcr.msky130_fd_pr__nfet_01v8[id]+@m.xerror.xmce.msky130_fd_pr__nfet_01v8[id])/@m.xerror.xmrl.msky130_fd_pr__nfet_01v8[id]
let lo_sum = (@m.xl1o.xmct.msky130_fd_pr__nfet_01v8[id]+@m.xl1o.xmch.msky130_fd_pr__nfet_01v8[id])/@m.xl1o.xmt.msky130_fd_pr__nfet_01v8[id]
let eq_sum_err = emax(emax(emax(abs(et_sum-1), abs(eg_sum-1)), emax(abs(ot_sum-1), abs(og_sum-1))), emax(abs(xt_sum-1), abs(xg_sum-1)))
let sum_err = emax(eq_sum_err, abs(lo_sum-1))

* ---- Worst over four cycles ----------------------------------------------------

* The buffer's edge takes about 100 ps from its plateau to the crossing, and
* 40 ps before the crossing the differential clock is already at half its
* plateau at tt. Each switch is therefore read where the clock differential
* last stands at 90% of its peak in the phase, which is the end of the phase
* before the edge. The clock buffer's own pairs lead its output, so each is
* taken at its best point in the phase.
let w_eq_track  = 0
let w_eq_regen  = 0
let w_eq_dac    = 0
let w_cml_track = 0
let w_cml_hold  = 0
let w_clkbuf    = 0
let w_eq_m      = 1
let w_dac_m     = 1
let w_cml_m     = 1
let w_clkbuf_m  = 1
let w_sum       = 0
let k = 2
while k < 6
  let j = k-1
  meas tran t_prev when v(ckd)=0 fall=$&j
  meas tran t_up   when v(ckd)=0 rise=$&k
  meas tran t_dn   when v(ckd)=0 fall=$&k
  meas tran p_lo   min v(ckd) from=$&t_prev to=$&t_up
  meas tran p_hi   max v(ckd) from=$&t_up to=$&t_dn
  let l_lo = 0.9*p_lo
  let l_hi = 0.9*p_hi
  meas tran a_lo   when v(ckd)=$&l_lo rise=last from=$&t_prev to=$&t_up
  meas tran a_hi   when v(ckd)=$&l_hi fall=last from=$&t_up to=$&t_dn

  meas tran v1  find eq_track_lo  at=$&a_lo
  meas tran v2  find eq_track_hi  at=$&a_hi
  meas tran v3  find eq_regen_lo  at=$&a_lo
  meas tran v4  find eq_regen_hi  at=$&a_hi
  meas tran v5  find eq_dac_lo    at=$&a_lo
  meas tran v6  find eq_dac_hi    at=$&a_hi
  meas tran v7  find cml_track_lo at=$&a_lo
  meas tran v8  find cml_track_hi at=$&a_hi
  meas tran v9  find cml_hold_lo  at=$&a_lo
  meas tran v10 find cml_hold_hi  at=$&a_hi
  meas tran v11 min  clkbuf_s     from=$&t_prev to=$&t_up
  meas tran v12 min  clkbuf_s     from=$&t_up to=$&t_dn
  let w_eq_track  = emax(w_eq_track, emax(v1, v2))
  let w_eq_regen  = emax(w_eq_regen, emax(v3, v4))
  let w_eq_dac    = emax(w_eq_dac, emax(v5, v6))
  let w_cml_track = emax(w_cml_track, emax(v7, v8))
  let w_cml_hold  = emax(w_cml_hold, emax(v9, v10))
  let w_clkbuf    = emax(w_clkbuf, emax(v11, v12))

  meas tran m1  find eq_m_lo      at=$&a_lo
  meas tran m2  find eq_m_hi      at=$&a_hi
  meas tran m3  find dac_m_lo     at=$&a_lo
  meas tran m4  find dac_m_hi     at=$&a_hi
  meas tran m5  find cml_m_lo     at=$&a_lo
  meas tran m6  find cml_m_hi     at=$&a_hi
  meas tran m7  max  clkbuf_m     from=$&t_prev to=$&t_up
  meas tran m8  max  clkbuf_m     from=$&t_up to=$&t_dn
  let w_eq_m      = emin(w_eq_m, emin(m1, m2))
  let w_dac_m     = emin(w_dac_m, emin(m3, m4))
  let w_cml_m     = emin(w_cml_m, emin(m5, m6))
  let w_clkbuf_m  = emin(w_clkbuf_m, emin(m7, m8))

  meas tran c1  find sum_err at=$&a_lo
  meas tran c2  find sum_err at=$&a_hi
  let w_sum = emax(w_sum, emax(c1, c2))
  let lead_lo = t_up-a_lo
  let lead_hi = t_dn-a_hi
  echo "cycle $&k lead $&lead_lo $&lead_hi"
  let k = k + 1
end

* ---- Figures --------------------------------------------------------------------

let eq_track_pct   = 100*w_eq_track
let eq_regen_pct   = 100*w_eq_regen
let eq_dac_pct     = 100*w_eq_dac
let cml_track_pct  = 100*w_cml_track
let cml_hold_pct   = 100*w_cml_hold
let clkbuf_pct     = 100*w_clkbuf
let share_pct      = emax(emax(emax(eq_track_pct, eq_regen_pct), emax(eq_dac_pct, cml_track_pct)), cml_hold_pct)
let share_pct      = emax(share_pct, clkbuf_pct)
let eq_margin_mv   = 1000*w_eq_m
let dac_margin_mv  = 1000*w_dac_m
let cml_margin_mv  = 1000*w_cml_m
let margin_mv      = emin(emin(eq_margin_mv, dac_margin_mv), cml_margin_mv)
let clkbuf_margin_mv = 1000*w_clkbuf_m
let tail_sum_err_pct = 100*w_sum
* A probe that names no device reads nothing, so every group must be defined
* and the tails must add up.
let probes_ok = probes_read*(w_sum lt 0.2)
if probes_ok gt 0.5
  echo "share_pct = $&share_pct"
  echo "margin_mv = $&margin_mv"
  echo "eq_track_pct = $&eq_track_pct"
  echo "eq_regen_pct = $&eq_regen_pct"
  echo "eq_dac_pct = $&eq_dac_pct"
  echo "cml_track_pct = $&cml_track_pct"
  echo "cml_hold_pct = $&cml_hold_pct"
  echo "clkbuf_pct = $&clkbuf_pct"
  echo "eq_margin_mv = $&eq_margin_mv"
  echo "dac_margin_mv = $&dac_margin_mv"
  echo "cml_margin_mv = $&cml_margin_mv"
  echo "clkbuf_margin_mv = $&clkbuf_margin_mv"
  echo "tail_sum_err_pct = $&tail_sum_err_pct"
else
  echo "offbranch: a probe named no device or the switch currents miss their tails ($&tail_sum_err_pct %)"
end
.endc

.end
