* ----------------------------------------------------------------------------
* held.spice  Slice front end and latches for characterisation
* ----------------------------------------------------------------------------

* Wired as in rx_slice from the pads to the slave latches. The tap inputs, the
* latch phases and the bias legs that rx_slice gives the retiming latches and
* converters are ports, so a deck can drive the taps from latches of its own.
* The slave latch outputs stay inside.
.subckt held_front padp padn cp cn se_p se_n so_p so_n sx_p sx_n ckinp ckinn
+ d1e_p d1e_n d1o_p d1o_n re_p re_n ro_p ro_n
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3_4 tap3_3 tap3_2 tap3_1 tap3_0
+ trim_e_5 trim_e_4 trim_e_3 trim_e_2 trim_e_1 trim_e_0
+ trim_o_5 trim_o_4 trim_o_3 trim_o_2 trim_o_1 trim_o_0
+ trim_x_5 trim_x_4 trim_x_3 trim_x_2 trim_x_1 trim_x_0
+ lvl_4 lvl_3 lvl_2 lvl_1 lvl_0 ckp ckn ib_11 ib_10 ib_9 ib_8 ib_7 ib_6 vdd vss

* ---- Bias --------------------------------------------------------------------

Xbias vdd bias_ok ick_1 ick_0 ib_11 ib_10 ib_9 ib_8 ib_7 ib_6 ib_5 ib_4 ib_3 ib_2 ib_1 ib_0
+ igm vdd vss bias

* ---- Front end ---------------------------------------------------------------

Xterm padp padn vcm vdd vss rx_term
Xctle padp padn cp cn igm vdd vss ctle

* ---- Clock -------------------------------------------------------------------

Xclkbuf ckinp ckinn ckp ckn cvp cvn ick_0 vdd vss clkbuf
Xck2cmos cvp cvn ck ick_1 vdd vss cml2cmos

* ---- EQ_Latches --------------------------------------------------------------

Xpair cp cn ckp ckn se_p se_n so_p so_n d1e_p d1e_n d1o_p d1o_n re_p re_n ro_p ro_n
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3_4 tap3_3 tap3_2 tap3_1 tap3_0
+ trim_e_5 trim_e_4 trim_e_3 trim_e_2 trim_e_1 trim_e_0
+ trim_o_5 trim_o_4 trim_o_3 trim_o_2 trim_o_1 trim_o_0
+ ib_0 ib_1 vdd vss eqlatch_pair

Xerror cp cn sx_p sx_n ckp ckn d1o_p d1o_n d1e_p d1e_n ro_p ro_n
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3_4 tap3_3 tap3_2 tap3_1 tap3_0
+ trim_x_5 trim_x_4 trim_x_3 trim_x_2 trim_x_1 trim_x_0
+ lvl_4 lvl_3 lvl_2 lvl_1 lvl_0 ib_2 vdd vss eqlatch
Cwerrorp sx_p vss 10f
Cwerrorn sx_n vss 10f
Cwerrorb ib_2 vss 5f

* ---- Slave latches -----------------------------------------------------------

XL1E se_p se_n q1e_p q1e_n ckn ckp ib_3 vdd vss cmllatch
XL1O so_p so_n q1o_p q1o_n ckp ckn ib_4 vdd vss cmllatch
XL1X sx_p sx_n q1x_p q1x_n ckn ckp ib_5 vdd vss cmllatch

.ends held_front
