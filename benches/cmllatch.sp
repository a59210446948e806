cmllatch bench: d-to-q, clock-to-q and swing with D1 loads
* ----------------------------------------------------------------------------
* cmllatch.sp  CML latch delay and swing bench
* ----------------------------------------------------------------------------

.param per  = 666.67p
.param half = {per/2}
.param vlo  = {vdd-0.4}

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}
Vdut  vdut  0   {vdd}

* ---- Bias as the bias block scales it ----------------------------------------

* ib is 20 mV over one load resistor, so I*R holds over process
Vprobe  rp    0     1
Xprobe  rp    rps   0     sky130_fd_pr__res_high_po w=2.85 l=2.25
Vsense  rps   0     0
Bib     vdd   ib    I = 0.02*(v(vdd)/1.8)*i(Vsense)

* ---- Clock, 1.5 GHz CML ------------------------------------------------------

Vckp  ckp_s 0  PULSE({vlo} {vdd} {half} 50p 50p {half-50p} {per})
Vckn  ckn_s 0  PULSE({vdd} {vlo} {half} 50p 50p {half-50p} {per})
Rckp  ckp_s clkp 50
Rckn  ckn_s clkn 50

* ---- Data --------------------------------------------------------------------

* transparent edges at 2T+120p and 3T+120p, hold-phase edges at 4T+433p and 5T+433p
Vdp   dp_s  0  PWL(0 {vlo} 1453p {vlo} 1493p {vdd} 2120p {vdd} 2160p {vlo}
+                  3100p {vlo} 3140p {vdd} 3767p {vdd} 3807p {vlo})
Vdn   dn_s  0  PWL(0 {vdd} 1453p {vdd} 1493p {vlo} 2120p {vlo} 2160p {vdd}
+                  3100p {vdd} 3140p {vlo} 3767p {vlo} 3807p {vdd})
Rdp   dp_s  dp  50
Rdn   dn_s  dn  50

* ---- Device under test -------------------------------------------------------

Xdut  dp dn qp qn clkp clkn ib vdut 0 cmllatch

* ---- D1 loads ----------------------------------------------------------------

* next latch, a converter and three tap pairs of the eqlatches
Xnext qp qn nq_p nq_n clkn clkp ibl vdd 0 cmllatch
Xconv qp qn nq ibc vdd 0 cml2cmos
Ibl   vdd   ibl   50u
Ibc   vdd   ibc   50u
XT1P  vdd   qp    ts1   0  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1N  vdd   qn    ts1   0  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2P  vdd   qp    ts2   0  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2N  vdd   qn    ts2   0  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3P  vdd   qp    ts3   0  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3N  vdd   qn    ts3   0  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
It1   ts1   0     200u
It2   ts2   0     200u
It3   ts3   0     200u

* ---- Differential probes -----------------------------------------------------

Bck   ckd   0     V = v(clkp)-v(clkn)
Bd    dd    0     V = v(dp)-v(dn)
Bq    qd    0     V = v(qp)-v(qn)

.tran 1p 4667p

.control
set num_threads=1
run

meas tran tdq_r  trig v(dd) val=0 rise=1 td=1400p targ v(qd) val=0 rise=1 td=1400p
meas tran tdq_f  trig v(dd) val=0 fall=1 td=2100p targ v(qd) val=0 fall=1 td=2100p
meas tran tcq_r  trig v(ckd) val=0 fall=1 td=3300p targ v(qd) val=0 rise=1 td=3300p
meas tran tcq_f  trig v(ckd) val=0 fall=1 td=3980p targ v(qd) val=0 fall=1 td=3980p
meas tran qhi    find v(qp) at=3620p
meas tran qlo    find v(qp) at=2633p
meas tran hold   max  v(qd) from=2800p to=3333p
meas tran idut   avg  i(Vdut) from=2000p to=3333p
meas tran vib    find v(ib) at=3000p

let t_dq_ps   = 1e12*max(tdq_r, tdq_f)
let t_clkq_ps = 1e12*max(tcq_r, tcq_f)
let swing_mv  = 1000*(qhi-qlo)
let hold_mv   = 1000*hold
let i_ma      = -1000*idut
let vib_v     = vib
echo "t_dq_ps = $&t_dq_ps"
echo "t_clkq_ps = $&t_clkq_ps"
echo "swing_mv = $&swing_mv"
echo "hold_mv = $&hold_mv"
echo "i_ma = $&i_ma"
echo "vib_v = $&vib_v"
.endc

.end
