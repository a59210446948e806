* ----------------------------------------------------------------------------
* rx_slice.spice  Receiver slice, pads to 16-bit word
* ----------------------------------------------------------------------------

.subckt rx_slice padp padn ckinp ckinn en bias_ok
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3_4 tap3_3 tap3_2 tap3_1 tap3_0
+ trim_e_5 trim_e_4 trim_e_3 trim_e_2 trim_e_1 trim_e_0
+ trim_o_5 trim_o_4 trim_o_3 trim_o_2 trim_o_1 trim_o_0
+ trim_x_5 trim_x_4 trim_x_3 trim_x_2 trim_x_1 trim_x_0
+ lvl_4 lvl_3 lvl_2 lvl_1 lvl_0 wck
+ d_15 d_14 d_13 d_12 d_11 d_10 d_9 d_8 d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0
+ e_7 e_6 e_5 e_4 e_3 e_2 e_1 e_0 vdd vss

* ---- Bias and supply ---------------------------------------------------------

Xbias en bias_ok ick_1 ick_0 ib_11 ib_10 ib_9 ib_8 ib_7 ib_6 ib_5 ib_4 ib_3 ib_2 ib_1 ib_0
+ igm vdd vss bias
Xdecap vdd vss decap

* ---- Front end ---------------------------------------------------------------

Xterm padp padn vcm vdd vss rx_term
Xctle padp padn cp cn igm vdd vss ctle

* ---- Clock -------------------------------------------------------------------

Xclkbuf ckinp ckinn ckp ckn cvp cvn ick_0 vdd vss clkbuf
Xck2cmos cvp cvn ck ick_1 vdd vss cml2cmos
Xclkdiv ck ck2 ck4 wck vdd vss clkdiv

* ---- Even and odd EQ_Latches -------------------------------------------------

Xpair cp cn ckp ckn se_p se_n so_p so_n d1e_p d1e_n d1o_p d1o_n re_p re_n ro_p ro_n
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3_4 tap3_3 tap3_2 tap3_1 tap3_0
+ trim_e_5 trim_e_4 trim_e_3 trim_e_2 trim_e_1 trim_e_0
+ trim_o_5 trim_o_4 trim_o_3 trim_o_2 trim_o_1 trim_o_0
+ ib_0 ib_1 vdd vss eqlatch_pair

* ---- Error latch -------------------------------------------------------------

* samples with the even branch and takes its taps
Xerror cp cn sx_p sx_n ckp ckn d1o_p d1o_n d1e_p d1e_n ro_p ro_n
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3_4 tap3_3 tap3_2 tap3_1 tap3_0
+ trim_x_5 trim_x_4 trim_x_3 trim_x_2 trim_x_1 trim_x_0
+ lvl_4 lvl_3 lvl_2 lvl_1 lvl_0 ib_2 vdd vss eqlatch
Cwerrorp sx_p vss 10f
Cwerrorn sx_n vss 10f
Cwerrorb ib_2 vss 5f

* ---- Slave and retiming latches ----------------------------------------------

* L1 is transparent while its own EQ_Latch regenerates
XL1E se_p se_n d1e_p d1e_n ckn ckp ib_3 vdd vss cmllatch
XL1O so_p so_n d1o_p d1o_n ckp ckn ib_4 vdd vss cmllatch
XL1X sx_p sx_n d1x_p d1x_n ckn ckp ib_5 vdd vss cmllatch

* R is transparent while its own EQ_Latch tracks, from the other EQ_Latch's
* summing cut on
Xrke ckp ckn rke_track vdd vss rclock
Xrko ckn ckp rko_track vdd vss rclock
XRE d1e_p d1e_n re_p re_n ckp rke_track ib_6 vdd vss cmllatch
XRO d1o_p d1o_n ro_p ro_n ckn rko_track ib_7 vdd vss cmllatch
XRX d1x_p d1x_n rx_p rx_n ckp rke_track ib_8 vdd vss cmllatch

* ---- Capture -----------------------------------------------------------------

* R_E, D1O and R_X change together after the falling clock edge
Xe2cmos re_p re_n de ib_9 vdd vss cml2cmos
Xo2cmos d1o_p d1o_n do ib_10 vdd vss cml2cmos
Xx2cmos rx_p rx_n dx ib_11 vdd vss cml2cmos

XdesE de ck ck2 ck4 wck d_14 d_12 d_10 d_8 d_6 d_4 d_2 d_0 vdd vss deser8
XdesO do ck ck2 ck4 wck d_15 d_13 d_11 d_9 d_7 d_5 d_3 d_1 vdd vss deser8
XdesX dx ck ck2 ck4 wck e_7 e_6 e_5 e_4 e_3 e_2 e_1 e_0 vdd vss deser8

.ends rx_slice
