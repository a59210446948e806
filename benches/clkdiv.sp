clkdiv bench: division, ck to wck delay and wck duty with deser8 loads
* ----------------------------------------------------------------------------
* clkdiv.sp  Clock divider bench
* ----------------------------------------------------------------------------

.param per  = 666.67p
.param half = {per/2}

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}
Vdiv  vdiv  0   {vdd}
Vdes  vdes  0   {vdd}

* ---- Clock, CMOS level -------------------------------------------------------

* the inverter stands in for the output stage of the clock cml2cmos
Vck   ck_s  0   PULSE(0 {vdd} {half} 60p 60p {half-60p} {per})
Rck   ck_s  ck_g  50
XPck  ck    ck_g  vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNck  ck    ck_g  0     0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwck  ck    0     30f

* ---- Data, alternating bits ---------------------------------------------------

Vd    d_s   0   PULSE(0 {vdd} 100p 60p 60p {per-60p} {2*per})
Rd    d_s   d     1k

* ---- Device under test --------------------------------------------------------

Xdut  ck ck2 ck4 wck vdiv 0 clkdiv

* ---- Loads -------------------------------------------------------------------

* three deserialisers and the clock tree input of the logic
XdesE d ck ck2 ck4 wck qe_7 qe_6 qe_5 qe_4 qe_3 qe_2 qe_1 qe_0 vdes 0 deser8
XdesO d ck ck2 ck4 wck qo_7 qo_6 qo_5 qo_4 qo_3 qo_2 qo_1 qo_0 vdes 0 deser8
XdesX d ck ck2 ck4 wck qx_7 qx_6 qx_5 qx_4 qx_3 qx_2 qx_1 qx_0 vdes 0 deser8
Ctree wck   0   100f

* 96 ck cycles, 12 wck cycles
.tran 20p 64n

.control
set num_threads=1
run

* ---- Thresholds ---------------------------------------------------------------

meas tran vsup find v(vdd) at=1n
let thr = vsup/2
let per = 666.67e-12

* ---- wck period and duty ------------------------------------------------------

meas tran tw1  when v(wck)=$&thr rise=5
meas tran tw2  when v(wck)=$&thr rise=9
meas tran twf  when v(wck)=$&thr fall=1 td=$&tw1
let f_wck_mhz    = 4/(tw2-tw1)/1e6
let duty_wck_pct = 100*(twf-tw1)/((tw2-tw1)/4)

* ---- ck to wck ----------------------------------------------------------------

* Trace the wck edge back through ck4 and ck2 to the ck edge that started it.
let t_from = tw1-4*per
meas tran t4f  when v(ck4)=$&thr fall=1 td=$&t_from
let t_from = t4f-2*per
meas tran t2f  when v(ck2)=$&thr fall=1 td=$&t_from
let t_from = t2f-per
meas tran tcf  when v(ck)=$&thr fall=1 td=$&t_from
let t_from = tcf-per
meas tran tcr  when v(ck)=$&thr rise=1 td=$&t_from
let t_ck_wck_ps = 1e12*(tw1-tcr)

* ---- Supply current ------------------------------------------------------------

meas tran idiv avg i(Vdiv) from=$&tw1 to=$&tw2
meas tran ides avg i(Vdes) from=$&tw1 to=$&tw2
let i_clkdiv_ma = -1000*idiv
let i_deser8_ma = -1000*ides/3

echo "f_wck_mhz = $&f_wck_mhz"
echo "t_ck_wck_ps = $&t_ck_wck_ps"
echo "duty_wck_pct = $&duty_wck_pct"
echo "i_clkdiv_ma = $&i_clkdiv_ma"
echo "i_deser8_ma = $&i_deser8_ma"
.endc

.end
