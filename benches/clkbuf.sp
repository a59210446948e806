clkbuf bench: swing, duty cycle, delay and rise time into the slice clock load
* ----------------------------------------------------------------------------
* clkbuf.sp  Clock buffer into its full fan-out
* ----------------------------------------------------------------------------

.include board/clock.spice

.param vcmi    = {vdd-0.18}
.param in_skew = 0

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}
Vdut  vdut  0   {vdd}

* ---- Bias as the bias block scales it ----------------------------------------

Vprobe  rp    0     1
Xprobe  rp    rps   0     sky130_fd_pr__res_high_po w=2.85 l=2.25
Vsense  rps   0     0
Bib     vdd   ib    I = 0.02*(v(vdd)/1.8)*i(Vsense)

* ---- Bench clock -------------------------------------------------------------

Xsrc  ckinp ckinn clk_src delay=200p skew={in_skew}

* ---- Device under test -------------------------------------------------------

Xdut  ckinp ckinn ckp ckn cvp cvn ib vdut 0 clkbuf

* ---- EQ_Latch loads ----------------------------------------------------------

* codes at zero, data at the CTLE common mode, taps parked
Vdi   di    0     {vcmi}
Vth   th    0     {vdd}
Vtl   tl    0     {vdd-0.4}
Ieq1  vdd   ibe1  50u
Ieq2  vdd   ibe2  50u
Ieq3  vdd   ibe3  50u
XPAIR di di ckp ckn se_p se_n so_p so_n th tl th tl th tl th tl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibe1 ibe2 vdd 0 eqlatch_pair
XEQX  di di sx_p sx_n ckp ckn th tl th tl th tl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 ibe3 vdd 0 eqlatch
CwEQXp sx_p 0 10f
CwEQXn sx_n 0 10f
CwEQXb ibe3 0 5f

* ---- Latch and converter loads -----------------------------------------------

Il1   vdd   ibl1  50u
Il2   vdd   ibl2  50u
Il3   vdd   ibl3  50u
Il4   vdd   ibl4  50u
Il5   vdd   ibl5  50u
Il6   vdd   ibl6  50u
Ic1   vdd   ibc1  50u
XL1E  th tl q1p q1n ckn ckp ibl1 vdd 0 cmllatch
XL1O  th tl q2p q2n ckp ckn ibl2 vdd 0 cmllatch
XL1X  th tl q3p q3n ckn ckp ibl3 vdd 0 cmllatch
Xrke  ckp ckn rke_track vdd 0 rclock
Xrko  ckn ckp rko_track vdd 0 rclock
XRE   th tl q4p q4n ckp rke_track ibl4 vdd 0 cmllatch
XRO   th tl q5p q5n ckn rko_track ibl5 vdd 0 cmllatch
XRX   th tl q6p q6n ckp rke_track ibl6 vdd 0 cmllatch
XC2C  cvp cvn ck ibc1 vdd 0 cml2cmos

* ---- Differential probes -----------------------------------------------------

Bin   ind   0     V = v(ckinp)-v(ckinn)
Bout  outd  0     V = v(ckp)-v(ckn)

* A 10 ps step ceiling moves duty_err_ps by under 0.01 ps and every other
* figure by under 0.4% against 1 ps steps at every corner.
.tran 1p 5600p 0 10p

.control
set num_threads=1
run

* sixth cycle, after the bias and the termination have settled
meas tran tin_r   when v(ind)=0  rise=6
meas tran tin_f   when v(ind)=0  fall=6
meas tran tout_r  when v(outd)=0 rise=6
meas tran tout_f  when v(outd)=0 fall=6
meas tran vhi     max  v(ckp) from=3500p to=5500p
meas tran vlo     min  v(ckp) from=3500p to=5500p
meas tran idut    avg  i(Vdut) from=3533p to=5533p

let v20 = vlo+0.2*(vhi-vlo)
let v80 = vlo+0.8*(vhi-vlo)
meas tran trise   trig v(ckp) val=$&v20 rise=6 targ v(ckp) val=$&v80 rise=6

let t_delay_ps  = 1e12*((tout_r-tin_r)+(tout_f-tin_f))/2
let duty_err_ps = 1e12*(tout_f-tout_r-333.333p)
let swing_mv    = 1000*(vhi-vlo)
let tr_ps       = 1e12*trise
let i_ma        = -1000*idut
echo "swing_mv = $&swing_mv"
echo "duty_err_ps = $&duty_err_ps"
echo "t_delay_ps = $&t_delay_ps"
echo "tr_ps = $&tr_ps"
echo "i_ma = $&i_ma"
.endc

.end
