* ----------------------------------------------------------------------------
* eqlatch_pair.spice  Even and odd EQ_Latches with tap wiring
* ----------------------------------------------------------------------------

.include ../blocks/eqlatch.spice

.subckt eqlatch_pair inp inn ckp ckn se_p se_n so_p so_n d1e_p d1e_n d1o_p d1o_n
+ re_p re_n ro_p ro_n
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3_4 tap3_3 tap3_2 tap3_1 tap3_0
+ trim_e_5 trim_e_4 trim_e_3 trim_e_2 trim_e_1 trim_e_0
+ trim_o_5 trim_o_4 trim_o_3 trim_o_2 trim_o_1 trim_o_0
+ ib_e ib_o vdd vss

* even: decides on rising ckp, taps D1O, D1E, R_O
Xeven inp inn se_p se_n ckp ckn d1o_p d1o_n d1e_p d1e_n ro_p ro_n
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3_4 tap3_3 tap3_2 tap3_1 tap3_0
+ trim_e_5 trim_e_4 trim_e_3 trim_e_2 trim_e_1 trim_e_0
+ vss vss vss vss vss ib_e vdd vss eqlatch

* odd: decides on falling ckp, taps D1E, D1O, R_E
Xodd inp inn so_p so_n ckn ckp d1e_p d1e_n d1o_p d1o_n re_p re_n
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3_4 tap3_3 tap3_2 tap3_1 tap3_0
+ trim_o_5 trim_o_4 trim_o_3 trim_o_2 trim_o_1 trim_o_0
+ vss vss vss vss vss ib_o vdd vss eqlatch

.ends eqlatch_pair
