tap1 probe: tap-1 current split and load at full code
* ----------------------------------------------------------------------------
* tap1.sp  Tap-1 current, dump leakage and load resistance
* ----------------------------------------------------------------------------

.param code = 31
.param tap2 = 0
.param tap3 = 0
.param trim = 0
.param lvl  = 0
.param per  = 666.67p
.param half = {per/2}
.param vlo  = {vdd-0.4}
.param vcmi = {vdd-0.18}

.param b4 = {floor(code/16)-2*floor(code/32)}
.param b3 = {floor(code/8)-2*floor(code/16)}
.param b2 = {floor(code/4)-2*floor(code/8)}
.param b1 = {floor(code/2)-2*floor(code/4)}
.param b0 = {code-2*floor(code/2)}

* other codes are 0 or full scale, so one bit each is enough
.param on2 = {vdd*min(tap2,1)}
.param on3 = {vdd*min(tap3,1)}
.param ontr = {vdd*min(trim,1)}
.param onlv = {vdd*min(lvl,1)}

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}
Vdut  vdut  0   {vdd}

* ---- Bias as the bias block scales it ----------------------------------------

* 16.8 mV across one load resistor, so each step holds over process
Vprobe  rp    0     1
Xprobe  rp    rps   0     sky130_fd_pr__res_high_po w=5.73 l=4.6
Vsense  rps   0     0
Bib     vdd   ib    I = 0.0168*(v(vdd)/1.8)*i(Vsense)
Bibl    vdd   ibl   I = 0.0168*(v(vdd)/1.8)*i(Vsense)

* ---- Clock, 1.5 GHz CML ------------------------------------------------------

Vckp  ckp_s 0  PULSE({vlo} {vdd} {half} 60p 60p {half-60p} {per})
Vckn  ckn_s 0  PULSE({vdd} {vlo} {half} 60p 60p {half-60p} {per})
Rckp  ckp_s clkp 50
Rckn  ckn_s clkn 50

* ---- Tap inputs --------------------------------------------------------------

* flip in the middle of regeneration, so every tracking window sees a settled tap
Vt1p  t1p_s 0  PULSE({vlo} {vdd} 500p 40p 40p {per-40p} {2*per})
Vt1n  t1n_s 0  PULSE({vdd} {vlo} 500p 40p 40p {per-40p} {2*per})
Rt1p  t1p_s t1p 336
Rt1n  t1n_s t1n 336
Rt2p  t1p_s t2p 336
Rt2n  t1n_s t2n 336
Rt3p  t1p_s t3p 336
Rt3n  t1n_s t3n 336

* ---- Data input at the CTLE common mode --------------------------------------

Vinp  inp_s 0  {vcmi}
Vinn  inn_s 0  {vcmi}
Rinp  inp_s inp 336
Rinn  inn_s inn 336

* ---- Codes -------------------------------------------------------------------

Vc14  c14   0  {vdd*b4}
Vc13  c13   0  {vdd*b3}
Vc12  c12   0  {vdd*b2}
Vc11  c11   0  {vdd*b1}
Vc10  c10   0  {vdd*b0}

Vc2   c2    0  {on2}
Vc3   c3    0  {on3}
Vctr  ctr   0  {ontr}
Vclv  clv   0  {onlv}

* ---- Device under test -------------------------------------------------------

Xdut  inp inn outp outn clkp clkn t1p t1n t2p t2n t3p t3n
+     c14 c13 c12 c11 c10 0 c2 c2 c2 c2 0 c3 c3 c3 c3
+     0 ctr ctr ctr ctr ctr clv clv clv clv clv ib vdut 0 eqlatch
Cwdutp outp 0 10f
Cwdutn outn 0 10f
Cwdutb ib 0 5f

* ---- L1 load -----------------------------------------------------------------

Xl1   outp outn q1p q1n clkn clkp ibl vdd 0 cmllatch

* ---- Load resistance probe -------------------------------------------------

* same geometry as the eqlatch load, read at 1 V
Vrl   rl    0     1
Xrl   rl    rls   0     sky130_fd_pr__res_high_po w=5.73 l=3.0
Vrls  rls   0     0

* ---- Differential probes -----------------------------------------------------

Bck   ckd   0     V = v(clkp)-v(clkn)
Bsum  sumd  0     V = v(outp)-v(outn)

.control
set num_threads=1

* ---- Device currents ---------------------------------------------------------

save all
save @m.xdut.xt1p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xt1n.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xctat.msky130_fd_pr__nfet_01v8[id] @m.xdut.xctad.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xt1p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xt1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xt1n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xt1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xmta4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmta4.msky130_fd_pr__nfet_01v8[vds]
save @m.xdut.xmta4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xl1.xmct.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmcr.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmct.msky130_fd_pr__nfet_01v8[id]
tran 1p 2400p

* ---- Read instants, devices 50 ps before the crossing ------------------------

meas tran ts3 when v(ckd)=0 rise=3
meas tran ts4 when v(ckd)=0 rise=4
meas tran vtn find v(sumd) at=$&ts3
meas tran vtp find v(sumd) at=$&ts4
let tr3 = ts3-50p
let tr4 = ts4-50p
meas tran vtn50 find v(sumd) at=$&tr3
meas tran vtp50 find v(sumd) at=$&tr4
meas tran vcm find v(outp) at=$&tr4
meas tran it1p find @m.xdut.xt1p.msky130_fd_pr__nfet_01v8_lvt[id] at=$&tr4
meas tran it1n find @m.xdut.xt1n.msky130_fd_pr__nfet_01v8_lvt[id] at=$&tr4
meas tran itrk find @m.xdut.xctat.msky130_fd_pr__nfet_01v8[id] at=$&tr4
meas tran idmp find @m.xdut.xctad.msky130_fd_pr__nfet_01v8[id] at=$&tr4
meas tran imsb find @m.xdut.xmta4.msky130_fd_pr__nfet_01v8[id] at=$&tr4
meas tran vds1 find @m.xdut.xt1p.msky130_fd_pr__nfet_01v8_lvt[vds] at=$&tr4
meas tran vsat1 find @m.xdut.xt1p.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&tr4
meas tran vds2 find @m.xdut.xt1n.msky130_fd_pr__nfet_01v8_lvt[vds] at=$&tr4
meas tran vsat2 find @m.xdut.xt1n.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=$&tr4
meas tran vdsm find @m.xdut.xmta4.msky130_fd_pr__nfet_01v8[vds] at=$&tr4
meas tran vsatm find @m.xdut.xmta4.msky130_fd_pr__nfet_01v8[vdsat] at=$&tr4
meas tran itrkx find @m.xdut.xctat.msky130_fd_pr__nfet_01v8[id] at=$&ts4
meas tran idmpx find @m.xdut.xctad.msky130_fd_pr__nfet_01v8[id] at=$&ts4
meas tran il1a find @m.xl1.xmct.msky130_fd_pr__nfet_01v8[id] at=$&tr4
meas tran il1b find @m.xl1.xmct.msky130_fd_pr__nfet_01v8[id] at=$&ts4
meas tran iregb find @m.xdut.xmcr.msky130_fd_pr__nfet_01v8[id] at=$&ts4
meas tran idatb find @m.xdut.xmct.msky130_fd_pr__nfet_01v8[id] at=$&ts4
meas tran vtad find v(xdut.tad) at=$&tr4
meas tran vtas find v(xdut.tas) at=$&tr4
meas tran irl find i(vrls) at=$&tr4

* ---- Summing node over the last 50 ps of tracking ----------------------------

foreach back 50 40 30 20 10 0
  let tb = ts4-$back*1e-12
  meas tran vb find v(sumd) at=$&tb
  meas tran cb find v(ckd) at=$&tb
  echo "sum at -$back ps: $&vb V, clock $&cb V"
end

* ---- Split of the tap-1 current ----------------------------------------------

let max_mv      = 1000*(vtn-vtp)/2
let early_mv    = 1000*(vtn50-vtp50)/2
let r_load_ohm  = 1/irl
let i_tap_ua    = 1e6*(itrk+idmp)
let i_track_ua  = 1e6*itrk
let i_dump_ua   = 1e6*idmp
let i_msb_ua    = 1e6*imsb
let i_t1p_ua    = 1e6*it1p
let i_t1n_ua    = 1e6*it1n
let steer_pct   = 100*(it1p-it1n)/(it1p+it1n)
let ideal_mv    = 1000*itrk*r_load_ohm
let sum_cm_v    = vcm
let t1p_margin_mv = 1000*(vds1-vsat1)
let t1n_margin_mv = 1000*(vds2-vsat2)
let msb_margin_mv = 1000*(vdsm-vsatm)
let cross_track_ua = 1e6*itrkx
let cross_dump_ua  = 1e6*idmpx
let l1_early_ua    = 1e6*il1a
let l1_cross_ua    = 1e6*il1b
let regen_cross_ua = 1e6*iregb
let data_cross_ua  = 1e6*idatb
let tad_v       = vtad
let tas_v       = vtas
echo "max_mv = $&max_mv"
echo "early_mv = $&early_mv"
echo "r_load_ohm = $&r_load_ohm"
echo "i_tap_ua = $&i_tap_ua"
echo "i_track_ua = $&i_track_ua"
echo "i_dump_ua = $&i_dump_ua"
echo "i_msb_ua = $&i_msb_ua"
echo "i_t1p_ua = $&i_t1p_ua"
echo "i_t1n_ua = $&i_t1n_ua"
echo "steer_pct = $&steer_pct"
echo "ideal_mv = $&ideal_mv"
echo "sum_cm_v = $&sum_cm_v"
echo "t1p_margin_mv = $&t1p_margin_mv"
echo "t1n_margin_mv = $&t1n_margin_mv"
echo "msb_margin_mv = $&msb_margin_mv"
echo "cross_track_ua = $&cross_track_ua"
echo "cross_dump_ua = $&cross_dump_ua"
echo "l1_early_ua = $&l1_early_ua"
echo "l1_cross_ua = $&l1_cross_ua"
echo "regen_cross_ua = $&regen_cross_ua"
echo "data_cross_ua = $&data_cross_ua"
echo "tad_v = $&tad_v"
echo "tas_v = $&tas_v"
.endc

.end
