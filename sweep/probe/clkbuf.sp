clkbuf probe: steering of both stages and tail headroom
* ----------------------------------------------------------------------------
* clkbuf.sp  Clock buffer stage swings and tail margins
* ----------------------------------------------------------------------------

.include board/clock.spice

.param vcmi = {vdd-0.18}

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}
Vdut  vdut  0   {vdd}

* ---- Bias as the bias block scales it ----------------------------------------

Vprobe  rp    0     1
Xprobe  rp    rps   0     sky130_fd_pr__res_high_po w=2.85 l=2.25
Vsense  rps   0     0
Bib     vdd   ib    I = 0.02*(v(vdd)/1.8)*i(Vsense)

* ---- Bench clock -------------------------------------------------------------

Xsrc  ckinp ckinn clk_src delay=200p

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
XEQE  di di se_p se_n ckp ckn th tl th tl th tl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 ibe1 vdd 0 eqlatch
CwEQEp se_p 0 10f
CwEQEn se_n 0 10f
CwEQEb ibe1 0 5f
XEQO  di di so_p so_n ckn ckp th tl th tl th tl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 ibe2 vdd 0 eqlatch
CwEQOp so_p 0 10f
CwEQOn so_n 0 10f
CwEQOb ibe2 0 5f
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
XRE   th tl q4p q4n ckp ckn ibl4 vdd 0 cmllatch
XRO   th tl q5p q5n ckn ckp ibl5 vdd 0 cmllatch
XRX   th tl q6p q6n ckp ckn ibl6 vdd 0 cmllatch
XC2C  cvp cvn ck ibc1 vdd 0 cml2cmos

* ---- Differential probes -----------------------------------------------------

Bin   ind   0     V = v(ckinp)-v(ckinn)
Bout  outd  0     V = v(ckp)-v(ckn)

.tran 1p 5600p

.control
set num_threads=1

* ---- Device currents ---------------------------------------------------------

save all
save @m.xdut.xm2p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm2n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xm1p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm1n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 1p 5600p

* ---- Stage swings ------------------------------------------------------------

let first = v(xdut.ap)-v(xdut.an)
meas tran a_hi max first from=3500p to=5500p
meas tran a_lo min first from=3500p to=5500p
meas tran vhi max v(ckp) from=3500p to=5500p
meas tran vlo min v(ckp) from=3500p to=5500p
meas tran apcm avg v(xdut.ap) from=3533p to=5533p
meas tran t1 avg v(xdut.tail1) from=3533p to=5533p
meas tran t2 avg v(xdut.tail2) from=3533p to=5533p

* ---- Second stage at its steady state ----------------------------------------

let i2p = @m.xdut.xm2p.msky130_fd_pr__nfet_01v8_lvt[id]
let i2n = @m.xdut.xm2n.msky130_fd_pr__nfet_01v8_lvt[id]
let i1p = @m.xdut.xm1p.msky130_fd_pr__nfet_01v8_lvt[id]
let i1n = @m.xdut.xm1n.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran ion  max i2p from=3500p to=5500p
meas tran ioff min i2n from=3500p to=5500p
meas tran i1on max i1p from=3500p to=5500p
meas tran i1of min i1n from=3500p to=5500p
let m1 = @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let m2 = @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
let mp = @m.xdut.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xdut.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran m1min min m1 from=3500p to=5500p
meas tran m2min min m2 from=3500p to=5500p
meas tran mpmin min mp from=3500p to=5500p

let swing_mv       = 1000*(vhi-vlo)
let first_mvpp     = 1000*(a_hi-a_lo)
let first_cm_v     = apcm
let tail1_v        = t1
let tail2_v        = t2
let on_ma          = 1000*ion
let off_ma         = 1000*ioff
let first_on_ma    = 1000*i1on
let first_off_ma   = 1000*i1of
let tail1_margin_mv = 1000*m1min
let tail2_margin_mv = 1000*m2min
let pair_margin_mv = 1000*mpmin
echo "swing_mv = $&swing_mv"
echo "first_mvpp = $&first_mvpp"
echo "first_cm_v = $&first_cm_v"
echo "tail1_v = $&tail1_v"
echo "tail2_v = $&tail2_v"
echo "on_ma = $&on_ma"
echo "off_ma = $&off_ma"
echo "first_on_ma = $&first_on_ma"
echo "first_off_ma = $&first_off_ma"
echo "tail1_margin_mv = $&tail1_margin_mv"
echo "tail2_margin_mv = $&tail2_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"
.endc

.end
