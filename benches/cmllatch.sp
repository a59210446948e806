cmllatch bench: d-to-q, clock-to-q and swing of L1O on the buffer clock into D1O loads
* ----------------------------------------------------------------------------
* cmllatch.sp  L1O delay and swing in the slice clock and loads
* ----------------------------------------------------------------------------

.include board/clock.spice

.option klu

.param per  = 666.67p
.csparam half = {per/2}
.param vlo  = {vdd-0.4}
.param vcm  = {2*vdd/3}

* The buffer's delay moves by about 140 ps over the corners, so the control
* script finds it first and then places the source so that ckp rises through
* ckn at 551 ps and every period after, where the data edges below expect it.
.param ck_delay = 100p

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd     0     {vdd}
Vdut  vdut    0     {vdd}
Ven   en_src  0     {vdd}
Ren   en_src  en    1k

* ---- Bias --------------------------------------------------------------------

Xbias en bias_ok ick_1 ick_0 ib_11 ib_10 ib_9 ib_8 ib_7 ib_6 ib_5 ib_4
+     ib_3 ib_2 ib_1 ib_0 igm vdd 0 bias

* ---- Idle line ---------------------------------------------------------------

Vsp   srcp  0     {vcm}
Vsn   srcn  0     {vcm}
Rsp   srcp  padp  50
Rsn   srcn  padn  50

Xterm padp padn vcmt vdd 0 rx_term
Xctle padp padn cp cn igm vdd 0 ctle

* ---- Clock -------------------------------------------------------------------

Xck   ckinp ckinn clk_src delay={ck_delay}
Xbuf  ckinp ckinn ckp ckn cvp cvn ick_0 vdd 0 clkbuf
Xc2c  cvp cvn ck ick_1 vdd 0 cml2cmos

* ---- Codes -------------------------------------------------------------------

* tap 1 at full code for the heaviest gate load on D1O, the rest at zero
Vtap  tap   0     {vdd}
Vhi   hi    0     {vdd}
Vlo   lo    0     {vlo}

* ---- Even and odd EQ_Latches -------------------------------------------------

* R_E and R_O are parked on the tap-3 inputs, whose code is zero
Xpair cp cn ckp ckn se_p se_n so_p so_n d1e_p d1e_n d1o_p d1o_n hi lo hi lo
+     tap tap tap tap tap  0 0 0 0 0  0 0 0 0 0
+     0 0 0 0 0 0  0 0 0 0 0 0
+     ib_0 ib_1 vdd 0 eqlatch_pair

* ---- Error latch -------------------------------------------------------------

Xerror cp cn sx_p sx_n ckp ckn d1o_p d1o_n d1e_p d1e_n hi lo
+     tap tap tap tap tap  0 0 0 0 0  0 0 0 0 0
+     0 0 0 0 0 0  0 0 0 0 0  ib_2 vdd 0 eqlatch
Cwerrorp sx_p 0 10f
Cwerrorn sx_n 0 10f
Cwerrorb ib_2 0 5f

* ---- Data into L1O -----------------------------------------------------------

* transparent edges at 2T+320p and 3T+320p, hold-phase edges at 4T+633p and 5T+633p
Vdp   dp_s  0  PWL(0 {vlo} 1653p {vlo} 1693p {vdd} 2320p {vdd} 2360p {vlo}
+                  3300p {vlo} 3340p {vdd} 3967p {vdd} 4007p {vlo})
Vdn   dn_s  0  PWL(0 {vdd} 1653p {vdd} 1693p {vlo} 2320p {vlo} 2360p {vdd}
+                  3300p {vdd} 3340p {vlo} 3967p {vlo} 4007p {vdd})
Rdp   dp_s  dp  50
Rdn   dn_s  dn  50

* ---- Device under test -------------------------------------------------------

XL1O  dp dn d1o_p d1o_n ckp ckn ib_4 vdut 0 cmllatch

* ---- Other slave and retiming latches ----------------------------------------

XL1E  se_p se_n d1e_p d1e_n ckn ckp ib_3 vdd 0 cmllatch
XL1X  sx_p sx_n d1x_p d1x_n ckn ckp ib_5 vdd 0 cmllatch
Xrke  ckp ckn rke_track vdd 0 rclock
Xrko  ckn ckp rko_track vdd 0 rclock
XRE   d1e_p d1e_n re_p re_n ckp rke_track ib_6 vdd 0 cmllatch
XRO   d1o_p d1o_n ro_p ro_n ckn rko_track ib_7 vdd 0 cmllatch
XRX   d1x_p d1x_n rx_p rx_n ckp rke_track ib_8 vdd 0 cmllatch

* ---- Converters --------------------------------------------------------------

Xe2c  re_p re_n de ib_9 vdd 0 cml2cmos
Xo2c  d1o_p d1o_n do ib_10 vdd 0 cml2cmos
Xx2c  rx_p rx_n dx ib_11 vdd 0 cml2cmos

* ---- Differential probes -----------------------------------------------------

Bck   ckd   0     V = v(ckp)-v(ckn)
Bd    dd    0     V = v(dp)-v(dn)
Bq    qd    0     V = v(d1o_p)-v(d1o_n)

.control
set num_threads=1

* ---- Clock placement ---------------------------------------------------------

* The buffer's first edge is slower than the ones after it, so the source is
* placed from the second rising crossing, found here with the source at 100 ps.
tran 2p 1400p 0 5p
meas tran tcal when v(ckd)=0 rise=2
let delay = 1217.67p-(tcal-100p)
alterparam ck_delay = $&delay
destroy
reset

* ---- Transient ---------------------------------------------------------------

tran 2p 4400p 0 5p
meas tran tck2 when v(ckd)=0 rise=2
if abs(tck2-1217.67p) > 2p
  echo "cmllatch: second clock crossing at $&tck2 s, not at 1217.67 ps"
  quit 1
end

* ---- Clock crossings ---------------------------------------------------------

meas tran tck_lo  when v(ckd)=0 rise=1 td=2500p
meas tran tck_hi  when v(ckd)=0 rise=1 td=3800p
meas tran tck_beg when v(ckd)=0 rise=1 td=3100p
meas tran tck_end when v(ckd)=0 fall=1 td=3300p

* ---- Delays ------------------------------------------------------------------

meas tran tdq_r  trig v(dd) val=0 rise=1 td=1600p targ v(qd) val=0 rise=1 td=1600p
meas tran tdq_f  trig v(dd) val=0 fall=1 td=2300p targ v(qd) val=0 fall=1 td=2300p
meas tran tcq_r  trig v(ckd) val=0 fall=1 td=3500p targ v(qd) val=0 rise=1 td=3500p
meas tran tcq_f  trig v(ckd) val=0 fall=1 td=4180p targ v(qd) val=0 fall=1 td=4180p

* ---- Data edges against the clock --------------------------------------------

* The two transparent edges and the two hold-phase edges must each sit at
* least 50 ps inside their phase, or a delay above is clock to q or the hold
* read starts with the latch still open.
meas tran tin1 when v(dd)=0 rise=1 td=1600p
meas tran tin2 when v(dd)=0 fall=1 td=2300p
meas tran tin3 when v(dd)=0 rise=1 td=3200p
meas tran tin4 when v(dd)=0 fall=1 td=3900p
compose phase values (-1) (-1) 1 1
let k = 0
foreach edge $&tin1 $&tin2 $&tin3 $&tin4
  let early = $edge - 50p
  let late  = $edge + 50p
  meas tran ck_early find v(ckd) at=$&early
  meas tran ck_late  find v(ckd) at=$&late
  if ck_early*phase[k] <= 0 or ck_late*phase[k] <= 0
    echo "cmllatch: data edge at $edge s is within 50 ps of a clock edge"
    quit 1
  end
  let k = k+1
end

* ---- End of each window ------------------------------------------------------

* The buffer's edge leaves its plateau about 65 ps ahead of the crossing
* (tt), so a window is taken to end where the clock differential last stands
* at 90% of its peak in that phase.
let t_lo0 = tck_lo-half
let t_hi0 = tck_hi-half
meas tran p_lo   min v(ckd) from=$&t_lo0 to=$&tck_lo
meas tran p_hi   min v(ckd) from=$&t_hi0 to=$&tck_hi
meas tran p_end  max v(ckd) from=$&tck_beg to=$&tck_end
let l_lo  = 0.9*p_lo
let l_hi  = 0.9*p_hi
let l_end = 0.9*p_end
meas tran t_lo   when v(ckd)=$&l_lo rise=last from=$&t_lo0 to=$&tck_lo
meas tran t_hi   when v(ckd)=$&l_hi rise=last from=$&t_hi0 to=$&tck_hi
meas tran t_open when v(ckd)=$&l_end fall=last from=$&tck_beg to=$&tck_end

* ---- Levels, read while transparent as the tap-1 pairs of E and X see D1O ----

meas tran qlo    find v(d1o_p) at=$&t_lo
meas tran qhi    find v(d1o_p) at=$&t_hi

* ---- Hold with the input already turned --------------------------------------

meas tran t_turn when v(dd)=0 rise=1 td=3200p
meas tran hold   max  v(qd) from=$&t_turn to=$&t_open

meas tran idut   avg  i(Vdut) from=2225p to=3558p

let t_dq_ps       = 1e12*max(tdq_r, tdq_f)
let t_clkq_ps     = 1e12*max(tcq_r, tcq_f)
let swing_mv      = 1000*(qhi-qlo)
let hold_mv       = 1000*hold
let i_ma          = -1000*idut
let swing_err_pct = 100*(swing_mv/(400*@vdd[dc]/1.8)-1)
echo "t_dq_ps = $&t_dq_ps"
echo "t_clkq_ps = $&t_clkq_ps"
echo "swing_mv = $&swing_mv"
echo "swing_err_pct = $&swing_err_pct"
echo "hold_mv = $&hold_mv"
echo "i_ma = $&i_ma"
.endc

.end
