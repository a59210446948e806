clock deck: insertion from the clock source to the EQ_Latch clock pins of the slice
* ----------------------------------------------------------------------------
* clock.sp  Clock insertion through the slice's own clock wiring
* ----------------------------------------------------------------------------

.include setup.spice
.include clock_stimulus.spice
.option klu

* ---- Supply and power-on -----------------------------------------------------

Vdd   vdd   0     {vdd}
Ren   vdd   en    1k

* ---- Idle line ---------------------------------------------------------------

Rsp   0     brdp  50
Rsn   0     brdn  50
Ccp   brdp  padp  100n
Ccn   brdn  padn  100n

* ---- Clock source ------------------------------------------------------------

Xck   ckinp ckinn clk_src delay={clock_delay}

* ---- Slice, every code at 0 --------------------------------------------------

Xslice padp padn ckinp ckinn en bias_ok
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wck d_15 d_14 d_13 d_12 d_11 d_10 d_9 d_8 d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0
+ e_7 e_6 e_5 e_4 e_3 e_2 e_1 e_0 vdd 0 rx_slice

.tran 1p {stop} 0 {max_step}

.control
set num_threads=1
set filetype=binary
run
write clock.raw v(xslice.ckp) v(xslice.ckn)
.endc

.end
