eqlatch probe: data and tap-1 currents across the sampling edge
* ----------------------------------------------------------------------------
* eqlatch.sp  Data pair and tap-1 currents after the edge
* ----------------------------------------------------------------------------

.param code  = 31
.param vin   = 0
.param t1s   = 1
.param t3c   = 0
.param t3d   = 0
.param flip  = 0
.param per   = 666.67p
.param half  = {per/2}
.param vlo   = {vdd-0.4}
.param vcmi  = {vdd-0.18}

.param b4    = {floor(code/16)-2*floor(code/32)}
.param b3    = {floor(code/8)-2*floor(code/16)}
.param b2    = {floor(code/4)-2*floor(code/8)}
.param b1    = {floor(code/2)-2*floor(code/4)}
.param b0    = {code-2*floor(code/2)}
.param t3pre = {vdd-0.4*t3d}
.param t3pst = {vdd-0.4*(t3d+flip-2*t3d*flip)}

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

Vt1p  t1p_s 0  {vlo+0.4*t1s}
Vt1n  t1n_s 0  {vdd-0.4*t1s}
Rt1p  t1p_s t1p 336
Rt1n  t1n_s t1n 336

Vt2p  t2p_s 0  {vlo}
Vt2n  t2n_s 0  {vdd}
Rt2p  t2p_s t2p 336
Rt2n  t2n_s t2n 336

* tap 3 crosses 30 ps after the second sampling edge (1030 ps)
Vt3p  t3p_s 0  PWL(0 {t3pre} 1043p {t3pre} 1083p {t3pst})
Vt3n  t3n_s 0  PWL(0 {2*vdd-0.4-t3pre} 1043p {2*vdd-0.4-t3pre} 1083p {2*vdd-0.4-t3pst})
Rt3p  t3p_s t3p 336
Rt3n  t3n_s t3n 336

* ---- Data input at the CTLE common mode --------------------------------------

Vinp  inp_s 0  {vcmi+vin/2}
Vinn  inn_s 0  {vcmi-vin/2}
Rinp  inp_s inp 336
Rinn  inn_s inn 336

* ---- Codes -------------------------------------------------------------------

Vc14  c14   0  {vdd*b4}
Vc13  c13   0  {vdd*b3}
Vc12  c12   0  {vdd*b2}
Vc11  c11   0  {vdd*b1}
Vc10  c10   0  {vdd*b0}
Vc3   c3    0  {vdd*min(t3c,1)}

* ---- Device under test -------------------------------------------------------

Xdut  inp inn outp outn clkp clkn t1p t1n t2p t2n t3p t3n
+     c14 c13 c12 c11 c10 0 0 0 0 0 0 c3 c3 c3 c3
+     0 0 0 0 0 0 0 0 0 0 0 ib vdut 0 eqlatch
Cwdutp outp 0 10f
Cwdutn outn 0 10f
Cwdutb ib 0 5f

* ---- L1 load -----------------------------------------------------------------

Xl1   outp outn q1p q1n clkn clkp ibl vdd 0 cmllatch

* ---- Differential probes -----------------------------------------------------

Bck   ckd   0     V = v(clkp)-v(clkn)
Bsum  sumd  0     V = v(outp)-v(outn)

.control
set num_threads=1

* ---- Device currents ---------------------------------------------------------

save all
save @m.xdut.xmdp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmdn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xctat.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmcr.msky130_fd_pr__nfet_01v8[id]
tran 1p 1300p

* ---- Share of each current left after the second sampling edge ----------------

let idp = @m.xdut.xmdp.msky130_fd_pr__nfet_01v8_lvt[id]+@m.xdut.xmdn.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran ts when v(ckd)=0 rise=2
let tb = ts-50p
meas tran idata0 find idp at=$&tb
meas tran itap0 find @m.xdut.xctat.msky130_fd_pr__nfet_01v8[id] at=$&tb
foreach after -20 -10 0 10 20 30 40
  let ta = ts+$after*1e-12
  meas tran idata find idp at=$&ta
  meas tran itap find @m.xdut.xctat.msky130_fd_pr__nfet_01v8[id] at=$&ta
  meas tran ireg find @m.xdut.xmcr.msky130_fd_pr__nfet_01v8[id] at=$&ta
  meas tran vsum find v(sumd) at=$&ta
  let dshare = 100*idata/idata0
  let tshare = 100*itap/itap0
  let rua = 1e6*ireg
  let smv = 1000*vsum
  echo "at $after ps: data $&dshare % tap $&tshare % regeneration $&rua uA sum $&smv mV"
end
let data_track_ua = 1e6*idata0
let tap_track_ua = 1e6*itap0
echo "data_track_ua = $&data_track_ua"
echo "tap_track_ua = $&tap_track_ua"
.endc

.end
