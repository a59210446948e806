cmllatch probe: clock switch leakage and tail headroom
* ----------------------------------------------------------------------------
* cmllatch.sp  CML latch switch currents in both phases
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

* ---- Device currents ---------------------------------------------------------

save all
save @m.xdut.xmct.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmch.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmdp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmdn.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmch.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xmct.msky130_fd_pr__nfet_01v8[vgs]
tran 1p 4667p

* ---- Tracking at 3620 ps and hold at 2633 ps, as in the swing reading --------

let ict = @m.xdut.xmct.msky130_fd_pr__nfet_01v8[id]
let ich = @m.xdut.xmch.msky130_fd_pr__nfet_01v8[id]
let idp = @m.xdut.xmdp.msky130_fd_pr__nfet_01v8_lvt[id]
let idn = @m.xdut.xmdn.msky130_fd_pr__nfet_01v8_lvt[id]
let itl = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]
let mt  = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let gch = @m.xdut.xmch.msky130_fd_pr__nfet_01v8[vgs]
let gct = @m.xdut.xmct.msky130_fd_pr__nfet_01v8[vgs]
meas tran qhi  find v(qp) at=3620p
meas tran qnt  find v(qn) at=3620p
meas tran qlo  find v(qp) at=2633p
meas tran qnh  find v(qn) at=2633p
meas tran a1 find ict at=3620p
meas tran a2 find ich at=3620p
meas tran a3 find idp at=3620p
meas tran a4 find idn at=3620p
meas tran a5 find itl at=3620p
meas tran b1 find ict at=2633p
meas tran b2 find ich at=2633p
meas tran c1 find mt at=3620p
meas tran c2 find gch at=3620p
meas tran c3 find gct at=2633p
meas tran vt find v(xdut.tail) at=3620p
meas tran vtk find v(xdut.track) at=3620p
meas tran vth find v(xdut.tail) at=2633p
meas tran vhh find v(xdut.hold) at=2633p
meas tran vsup find v(vdd) at=1n

let swing_mv          = 1000*(qhi-qlo)
let track_high_mv     = 1000*(vsup-qhi)
let track_low_mv      = 1000*(vsup-qnt)
let hold_high_mv      = 1000*(vsup-qnh)
let hold_low_mv       = 1000*(vsup-qlo)
let tail_ua           = 1e6*a5
let track_switch_ua   = 1e6*a1
let hold_leak_ua      = 1e6*a2
let track_on_ua       = 1e6*a3
let track_off_ua      = 1e6*a4
let hold_switch_ua    = 1e6*b2
let track_leak_ua     = 1e6*b1
let tail_margin_mv    = 1000*c1
let hold_vgs_off_v    = c2
let track_vgs_off_v   = c3
let tail_v            = vt
let track_node_v      = vtk
let hold_tail_v       = vth
let hold_node_v       = vhh
echo "swing_mv = $&swing_mv"
echo "track_high_mv = $&track_high_mv"
echo "track_low_mv = $&track_low_mv"
echo "hold_high_mv = $&hold_high_mv"
echo "hold_low_mv = $&hold_low_mv"
echo "tail_ua = $&tail_ua"
echo "track_switch_ua = $&track_switch_ua"
echo "hold_leak_ua = $&hold_leak_ua"
echo "track_on_ua = $&track_on_ua"
echo "track_off_ua = $&track_off_ua"
echo "hold_switch_ua = $&hold_switch_ua"
echo "track_leak_ua = $&track_leak_ua"
echo "tail_margin_mv = $&tail_margin_mv"
echo "hold_vgs_off_v = $&hold_vgs_off_v"
echo "track_vgs_off_v = $&track_vgs_off_v"
echo "tail_v = $&tail_v"
echo "track_node_v = $&track_node_v"
echo "hold_tail_v = $&hold_tail_v"
echo "hold_node_v = $&hold_node_v"
.endc

.end
