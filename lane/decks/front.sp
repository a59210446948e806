front deck: one symbol through the bench channel and the raised channel to the pads
* ----------------------------------------------------------------------------
* front.sp  Single-symbol pulse at the pads
* ----------------------------------------------------------------------------

.include setup.spice
.include front_stimulus.spice
.include raised_channel.spice
.option klu

* ---- Supply ------------------------------------------------------------------

Vdd   vdd   0     {vdd}

* ---- Held clock, E tracking --------------------------------------------------

Vckp  ckp_s 0     1.2
Vckn  ckn_s 0     1.8
Rckp  ckp_s ckinp 50
Rckn  ckn_s ckinn 50

* ---- Tap inputs --------------------------------------------------------------

Vthi  thi   0     {vdd}
Vtlo  tlo   0     {vdd-0.4}
Rtp   thi   tp    400
Rtn   tlo   tn    400

* ---- Bench channel -----------------------------------------------------------

Xtx   txp   txn   tx_src
Xch   txp   txn   chp   chn   channel
Ccp   chp   padp  100n
Ccn   chn   padn  100n
Xfront padp padn cp cn se_p se_n so_p so_n sx_p sx_n ckinp ckinn
+ tp tn tp tn tp tn tp tn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ckp ckn ib_11 ib_10 ib_9 ib_8 ib_7 ib_6 vdd 0 held_front

* ---- Raised channel ----------------------------------------------------------

Xtx19 txp19 txn19 tx_src
Xch19 txp19 txn19 chp19 chn19 raised
Ccp19 chp19 padp19 100n
Ccn19 chn19 padn19 100n
Xfront19 padp19 padn19 cp19 cn19 se19_p se19_n so19_p so19_n sx19_p sx19_n ckinp ckinn
+ tp tn tp tn tp tn tp tn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ck19_p ck19_n jb_11 jb_10 jb_9 jb_8 jb_7 jb_6 vdd 0 held_front

.tran 1p {stop} 0 {max_step}

.control
set num_threads=1
set filetype=binary
run
write front.raw v(padp) v(padn) v(padp19) v(padn19) v(cp) v(cn)
.endc

.end
