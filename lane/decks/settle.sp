settle deck: tap-1 weight settled and unsettled at the read instant, clock running
* ----------------------------------------------------------------------------
* settle.sp  Tap-1 settling at the even EQ_Latch
* ----------------------------------------------------------------------------

.include setup.spice
.include settle_stimulus.spice
.option klu

* ---- Supply and bias ---------------------------------------------------------

Vdd   vdd   0     {vdd}
Xbias vdd bias_ok ick_1 ick_0 ib_11 ib_10 ib_9 ib_8 ib_7 ib_6 ib_5 ib_4 ib_3 ib_2 ib_1 ib_0
+ igm vdd 0 bias

* ---- Clock -------------------------------------------------------------------

Xck     ckinp ckinn clk_src delay={clock_delay}
Xclkbuf ckinp ckinn ckp ckn cvp cvn ick_0 vdd 0 clkbuf
Xck2cmos cvp cvn ck ick_1 vdd 0 cml2cmos

* ---- Data at the CTLE output common mode -------------------------------------

* E's data outweighs tap 1 at full code, so both E copies decide alike. O sees
* 5 mV, which makes D1O as late as the loop budget allows.
Rep   ep_s  ep    167
Ren   en_s  en    167
Rop   op_s  op    167
Ron   on_s  on    167

* ---- Even EQ_Latches, tap 1 at full code and at code 0 ------------------------

* E is measured in two pairs, one with every tap-1 code bit set and one with
* none. The odd halves see E's line and only load the clock and taps.
Xpon  ep en ckp ckn se_p se_n qn_p qn_n d1e_p d1e_n d1o_p d1o_n re_p re_n ro_p ro_n
+ vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 ib_0 jb_0 vdd 0 eqlatch_pair
Xpoff ep en ckp ckn sf_p sf_n qf_p qf_n d1e_p d1e_n d1o_p d1o_n re_p re_n ro_p ro_n
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 ib_8 jb_1 vdd 0 eqlatch_pair

* ---- Bias of the odd halves and their slave latches ---------------------------

Xbias2 vdd bias2_ok jck_1 jck_0 jb_11 jb_10 jb_9 jb_8 jb_7 jb_6 jb_5 jb_4 jb_3 jb_2 jb_1 jb_0
+ jgm vdd 0 bias
XL1N  qn_p qn_n d1n_p d1n_n ckp ckn jb_2 vdd 0 cmllatch
XL1G  qf_p qf_n d1g_p d1g_n ckp ckn jb_3 vdd 0 cmllatch

* ---- Odd and error EQ_Latches, every code at 0 -------------------------------

* O decides on its own 5 mV line, so E's kickback on the shared pair input
* cannot reach the decision that sets D1O.

XO    op on so_p so_n ckn ckp d1e_p d1e_n d1o_p d1o_n re_p re_n
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 ib_1 vdd 0 eqlatch
CwOp so_p 0 10f
CwOn so_n 0 10f
CwOb ib_1 0 5f
XX    ep en sx_p sx_n ckp ckn d1o_p d1o_n d1e_p d1e_n ro_p ro_n
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 ib_2 vdd 0 eqlatch
CwXp sx_p 0 10f
CwXn sx_n 0 10f
CwXb ib_2 0 5f

* ---- Slave and retiming latches, D1O fan-out ---------------------------------

XL1E  se_p se_n d1e_p d1e_n ckn ckp ib_3 vdd 0 cmllatch
XL1F  sf_p sf_n d1f_p d1f_n ckn ckp ib_9 vdd 0 cmllatch
XL1O  so_p so_n d1o_p d1o_n ckp ckn ib_4 vdd 0 cmllatch
XL1X  sx_p sx_n d1x_p d1x_n ckn ckp ib_5 vdd 0 cmllatch
Xrke  ckp ckn rke_track vdd 0 rclock
Xrko  ckn ckp rko_track vdd 0 rclock
XRE   d1e_p d1e_n re_p re_n ckp rke_track ib_6 vdd 0 cmllatch
XRO   d1o_p d1o_n ro_p ro_n ckn rko_track ib_7 vdd 0 cmllatch
Xo2cmos d1o_p d1o_n do ib_10 vdd 0 cml2cmos

.tran 1p {stop} 0 {max_step}

.control
set num_threads=1
set filetype=binary
run
write settle.raw v(ckp) v(ckn) v(se_p) v(se_n) v(sf_p) v(sf_n) v(d1o_p) v(d1o_n)
.endc

.end
