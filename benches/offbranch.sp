offbranch bench: off-branch current share and off-switch margin on the buffer clock
* ----------------------------------------------------------------------------
* offbranch.sp  Off-branch share of every clocked tail
* ----------------------------------------------------------------------------

.include benches/read_instant.spice
.include board/clock.spice

.option klu

.param vcm = {2*vdd/3}
.param tap = {vdd}

.csparam read_time = {t_read}

* ---- Supply and bias ---------------------------------------------------------

Vdd   vdd     0     {vdd}
Ven   en_src  0     {vdd}
Ren   en_src  en    1k

Xbias en bias_ok ick_1 ick_0 ib_11 ib_10 ib_9 ib_8 ib_7 ib_6 ib_5 ib_4
+     ib_3 ib_2 ib_1 ib_0 igm vdd 0 bias

* ---- Line --------------------------------------------------------------------

* 0.8 V differential at the source, 60 ps edges, one bit every 333 ps. Each
* edge sits 250 ps later than under the switch-level clock, which is the
* growth of the buffer's insertion delay at tt, so every bit keeps its place
* against the latch clock.
Vsp   srcp  0  PWL(0p {vcm+0.2} 1037p {vcm+0.2} 1097p {vcm-0.2} 1370p {vcm-0.2}
+                  1430p {vcm+0.2} 1703p {vcm+0.2} 1763p {vcm-0.2} 2370p {vcm-0.2}
+                  2430p {vcm+0.2} 2703p {vcm+0.2} 2763p {vcm-0.2} 3703p {vcm-0.2}
+                  3763p {vcm+0.2})
Vsn   srcn  0  PWL(0p {vcm-0.2} 1037p {vcm-0.2} 1097p {vcm+0.2} 1370p {vcm+0.2}
+                  1430p {vcm-0.2} 1703p {vcm-0.2} 1763p {vcm+0.2} 2370p {vcm+0.2}
+                  2430p {vcm-0.2} 2703p {vcm-0.2} 2763p {vcm+0.2} 3703p {vcm+0.2}
+                  3763p {vcm-0.2})
Rsp   srcp  padp  50
Rsn   srcn  padn  50

* ---- Front end ---------------------------------------------------------------

Xterm padp padn vcmt vdd 0 rx_term
Xctle padp padn cp cn igm vdd 0 ctle

* ---- Clock -------------------------------------------------------------------

Xck   ckinp ckinn clk_src delay=50p
Xbuf  ckinp ckinn ckp ckn cvp cvn ick_0 vdd 0 clkbuf
Xc2c  cvp cvn ck ick_1 vdd 0 cml2cmos

* ---- Codes -------------------------------------------------------------------

* Every DAC at full code, so each of its clock pairs carries its largest
* current. Level 16 on X only.
Vtap  tap1  0     {tap}
Vlvl  lvl4  0     {vdd}

* ---- Even and odd EQ_Latches -------------------------------------------------

* The schematic cell, wired as eqlatch_pair wires it. The drawn pair's
* devices carry extraction names, which the probes below can't address.
Xeven cp cn se_p se_n ckp ckn d1o_p d1o_n d1e_p d1e_n ro_p ro_n
+     tap1 tap1 tap1 tap1 tap1  0 tap1 tap1 tap1 tap1  0 tap1 tap1 tap1 tap1
+     0 tap1 tap1 tap1 tap1 tap1  0 0 0 0 0  ib_0 vdd 0 eqlatch
Xodd  cp cn so_p so_n ckn ckp d1e_p d1e_n d1o_p d1o_n re_p re_n
+     tap1 tap1 tap1 tap1 tap1  0 tap1 tap1 tap1 tap1  0 tap1 tap1 tap1 tap1
+     0 tap1 tap1 tap1 tap1 tap1  0 0 0 0 0  ib_1 vdd 0 eqlatch

* ---- Error latch -------------------------------------------------------------

Xerror cp cn sx_p sx_n ckp ckn d1o_p d1o_n d1e_p d1e_n ro_p ro_n
+     tap1 tap1 tap1 tap1 tap1  0 tap1 tap1 tap1 tap1  0 tap1 tap1 tap1 tap1
+     0 tap1 tap1 tap1 tap1 tap1  lvl4 0 0 0 0  ib_2 vdd 0 eqlatch
Cwerrorp sx_p 0 10f
Cwerrorn sx_n 0 10f
Cwerrorb ib_2 0 5f

* ---- Slave and retiming latches ----------------------------------------------

XL1E  se_p se_n d1e_p d1e_n ckn ckp ib_3 vdd 0 cmllatch
XL1O  so_p so_n d1o_p d1o_n ckp ckn ib_4 vdd 0 cmllatch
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
Bin   ckind 0     V = v(ckinp)-v(ckinn)

.control
set num_threads=1
define emax(a, b) (a+b+abs(a-b))/2
define emin(a, b) (a+b-abs(a-b))/2

* ---- Switch pairs ------------------------------------------------------------

* Each latch pair is listed by its device on a clkp-side gate and its device
* on a clkn-side gate. A latch's clock entry is 0 where its clkp pin takes ckp
* and 1 where it takes ckn. The EQ_Latch groups are 0 for the data tail, 1 for
* the regeneration tail and 2 for the DACs, and the level pair is on X only.
* buf_conv marks the clock buffer's converters.
set std       = msky130_fd_pr__nfet_01v8
set lvt       = msky130_fd_pr__nfet_01v8_lvt
set eq_inst   = ( xeven xerror xodd )
set eq_clock  = ( 0     0      1    )
set eq_pairs  = ( 6     7      6    )
set eq_pos    = ( xmcd  xmcr   xctad  xctbd  xctcd  xctrd  xclvd )
set eq_neg    = ( xmct  xmce   xctat  xctbt  xctct  xctrt  xclvt )
set eq_group  = ( 0     1      2      2      2      2      2     )
set cml_inst  = ( xl1o  xre   xrx   xl1e  xl1x  xro )
set cml_clock = ( 0     0     0     1     1     1   )
set buf_a     = ( xm1p  xcp1  xcn1  xm3p )
set buf_b     = ( xm1n  xcp2  xcn2  xm3n )
set buf_conv  = ( 0     1     1     0    )

* ---- Probes ------------------------------------------------------------------

save v(ckd) v(ckind) v(ckp) v(ckn)
let i = 1
while i <= 3
  set inst = $eq_inst[$&i]
  save v({$inst}.clkp_s) v({$inst}.clkn_s)
  save @m.{$inst}.xmr.{$std}[id] @m.{$inst}.xmrl.{$std}[id]
  let npairs = $eq_pairs[$&i]
  let n = 1
  while n <= npairs
    foreach dev $eq_pos[$&n] $eq_neg[$&n]
      save @m.{$inst}.{$dev}.{$std}[id] @m.{$inst}.{$dev}.{$std}[vth] @m.{$inst}.{$dev}.{$std}[vgs]
    end
    let n = n + 1
  end
  let i = i + 1
end
save @m.xl1o.xmt.{$std}[id]
foreach inst $cml_inst
  foreach dev xmch xmct
    save @m.{$inst}.{$dev}.{$std}[id] @m.{$inst}.{$dev}.{$std}[vth] @m.{$inst}.{$dev}.{$std}[vgs]
  end
end
foreach dev $buf_a $buf_b
  save @m.xbuf.{$dev}.{$lvt}[id] @m.xbuf.{$dev}.{$lvt}[vth] @m.xbuf.{$dev}.{$lvt}[vgs]
end

* The first clock crossing comes about 0.4 to 0.5 ns in, and the fifth
* falling one needs 3.5 ns at ss_rclow. The read instants fall on the rising
* phase's edge, where a 10 ps step ceiling moved the shares at ss_rclow by up
* to five times; 2 ps agrees with 1 ps within 0.5 mV of margin.
tran 1p 3900p 0 2p

* ---- Latch clock crossings ---------------------------------------------------

* Cycles 2 to 5. Each read time is a fresh vector, so a crossing that is not
* found stops the bench rather than reusing the last cycle's.
let ncycles = 4
let t_up    = vector(ncycles)*0
let t_dn    = vector(ncycles)*0
let t_inup  = vector(ncycles)*0
let t_indn  = vector(ncycles)*0
let t_inend = vector(ncycles)*0
let c = 0
while c < ncycles
  let k = c + 2
  let j = k + 1
  let found = 0
  meas tran found when v(ckd)=0 rise=$&k
  let t_up[c] = found
  let found = 0
  meas tran found when v(ckd)=0 fall=$&k
  let t_dn[c] = found
  let found = 0
  meas tran found when v(ckind)=0 rise=$&k
  let t_inup[c] = found
  let found = 0
  meas tran found when v(ckind)=0 fall=$&k
  let t_indn[c] = found
  let found = 0
  meas tran found when v(ckind)=0 rise=$&j
  let t_inend[c] = found
  let c = c + 1
end
let crossings_ok = (vecmin(t_up) gt 0) * (vecmin(t_dn) gt 0) * (vecmin(t_inup) gt 0) * (vecmin(t_indn) gt 0) * (vecmin(t_inend) gt 0)
let crossings_ok = crossings_ok * (vecmin(t_dn - t_up) gt 0)

* ---- Clock at the read instants -----------------------------------------------

* the rising phase's highest and the falling phase's lowest level there
let rising_v  = 0
let falling_v = 10
let c = 0
while c < ncycles
  let t_a = t_up[c] - read_time
  let t_b = t_dn[c] - read_time
  meas tran p_a find v(ckp) at=$&t_a
  meas tran n_a find v(ckn) at=$&t_a
  meas tran p_b find v(ckp) at=$&t_b
  meas tran n_b find v(ckn) at=$&t_b
  let rising_v  = emax(rising_v, emax(p_a, n_b))
  let falling_v = emin(falling_v, emin(n_a, p_b))
  let c = c + 1
end

* ---- Off share and margin at the read instants -------------------------------

* At each rising read instant (ckp low) the clkp-side switch of a ckp latch is
* off, and the clkn-side switch of a ckn latch; at each falling one the other
* way round. sp and sn are each side's share of its tail, mp and mn its
* threshold less gate-source voltage.
let eq_track  = 0
let eq_regen  = 0
let eq_dac    = 0
let cml_track = 0
let cml_hold  = 0
let eq_m      = 10
let dac_m     = 10
let cml_m     = 10

* EQ_Latch pairs
let i = 1
while i <= 3
  set inst = $eq_inst[$&i]
  let on_ckn = $eq_clock[$&i]
  let npairs = $eq_pairs[$&i]
  let n = 1
  while n <= npairs
    set dp = $eq_pos[$&n]
    set dn = $eq_neg[$&n]
    let group = $eq_group[$&n]
    let cur_p = @m.{$inst}.{$dp}.{$std}[id]
    let cur_n = @m.{$inst}.{$dn}.{$std}[id]
    let sp = cur_p/(cur_p + cur_n)
    let sn = cur_n/(cur_p + cur_n)
    let mp = @m.{$inst}.{$dp}.{$std}[vth] - @m.{$inst}.{$dp}.{$std}[vgs]
    let mn = @m.{$inst}.{$dn}.{$std}[vth] - @m.{$inst}.{$dn}.{$std}[vgs]
    let worst_s = 0
    let worst_m = 10
    let c = 0
    while c < ncycles
      let t_a = t_up[c] - read_time
      let t_b = t_dn[c] - read_time
      if on_ckn = 0
        meas tran s_a find sp at=$&t_a
        meas tran m_a find mp at=$&t_a
        meas tran s_b find sn at=$&t_b
        meas tran m_b find mn at=$&t_b
      else
        meas tran s_a find sn at=$&t_a
        meas tran m_a find mn at=$&t_a
        meas tran s_b find sp at=$&t_b
        meas tran m_b find mp at=$&t_b
      end
      let worst_s = emax(worst_s, emax(s_a, s_b))
      let worst_m = emin(worst_m, emin(m_a, m_b))
      let c = c + 1
    end
    if group = 0
      let eq_track = emax(eq_track, worst_s)
      let eq_m     = emin(eq_m, worst_m)
    end
    if group = 1
      let eq_regen = emax(eq_regen, worst_s)
      let eq_m     = emin(eq_m, worst_m)
    end
    if group = 2
      let eq_dac = emax(eq_dac, worst_s)
      let dac_m  = emin(dac_m, worst_m)
    end
    let pct = 100*worst_s
    let mv  = 1000*worst_m
    echo "pair $inst $dp/$dn: off share $&pct %, margin $&mv mV"
    let n = n + 1
  end
  let i = i + 1
end

* cmllatch pairs, hold switch on clkp and track switches on clkn and its
* delayed copy
let i = 1
while i <= 6
  set inst = $cml_inst[$&i]
  let on_ckn = $cml_clock[$&i]
  let cur_p = @m.{$inst}.xmch.{$std}[id]
  let cur_n = @m.{$inst}.xmct.{$std}[id]
  let sp = cur_p/(cur_p + cur_n)
  let sn = cur_n/(cur_p + cur_n)
  let mp = @m.{$inst}.xmch.{$std}[vth] - @m.{$inst}.xmch.{$std}[vgs]
  let mn = @m.{$inst}.xmct.{$std}[vth] - @m.{$inst}.xmct.{$std}[vgs]
  let worst_track = 0
  let worst_hold  = 0
  let worst_m     = 10
  let c = 0
  while c < ncycles
    let t_a = t_up[c] - read_time
    let t_b = t_dn[c] - read_time
    if on_ckn = 0
      meas tran s_track find sp at=$&t_a
      meas tran m_track find mp at=$&t_a
      meas tran s_hold  find sn at=$&t_b
      meas tran m_hold  find mn at=$&t_b
    else
      meas tran s_track find sp at=$&t_b
      meas tran m_track find mp at=$&t_b
      meas tran s_hold  find sn at=$&t_a
      meas tran m_hold  find mn at=$&t_a
    end
    let worst_track = emax(worst_track, s_track)
    let worst_hold  = emax(worst_hold, s_hold)
    let worst_m     = emin(worst_m, emin(m_track, m_hold))
    let c = c + 1
  end
  let cml_track = emax(cml_track, worst_track)
  let cml_hold  = emax(cml_hold, worst_hold)
  let cml_m     = emin(cml_m, worst_m)
  let pct_track = 100*worst_track
  let pct_hold  = 100*worst_hold
  let mv        = 1000*worst_m
  echo "pair $inst xmch/xmct+xmcs: off share $&pct_track % tracking, $&pct_hold % holding, margin $&mv mV"
  let i = i + 1
end

* ---- Clock buffer pairs ------------------------------------------------------

* These pairs lead the buffer's output by most of its insertion delay, so
* each is taken at its best point in every half period of its own input.
* The converters are printed apart from the CML stages. Their pfet diodes sit
* about 1.2 V below vdd, so both input devices stay on in triode with the
* tail near 0.3 V, and neither side turns off.
let clkbuf    = 0
let clkbuf_m  = 10
let convert   = 0
let convert_m = 10
let i = 1
while i <= 4
  set da = $buf_a[$&i]
  set db = $buf_b[$&i]
  let cur_a = @m.xbuf.{$da}.{$lvt}[id]
  let cur_b = @m.xbuf.{$db}.{$lvt}[id]
  let so = emin(cur_a, cur_b)/(cur_a + cur_b)
  let mo = emax(@m.xbuf.{$da}.{$lvt}[vth] - @m.xbuf.{$da}.{$lvt}[vgs], @m.xbuf.{$db}.{$lvt}[vth] - @m.xbuf.{$db}.{$lvt}[vgs])
  let worst_s = 0
  let worst_m = 10
  let c = 0
  while c < ncycles
    let t_a = t_inup[c]
    let t_b = t_indn[c]
    let t_e = t_inend[c]
    meas tran s_a min so from=$&t_a to=$&t_b
    meas tran s_b min so from=$&t_b to=$&t_e
    meas tran m_a max mo from=$&t_a to=$&t_b
    meas tran m_b max mo from=$&t_b to=$&t_e
    let worst_s = emax(worst_s, emax(s_a, s_b))
    let worst_m = emin(worst_m, emin(m_a, m_b))
    let c = c + 1
  end
  if $buf_conv[$&i] = 0
    let clkbuf   = emax(clkbuf, worst_s)
    let clkbuf_m = emin(clkbuf_m, worst_m)
  else
    let convert   = emax(convert, worst_s)
    let convert_m = emin(convert_m, worst_m)
  end
  let pct = 100*worst_s
  let mv  = 1000*worst_m
  echo "pair xbuf $da/$db: off share $&pct %, margin $&mv mV"
  let i = i + 1
end

* ---- Tails against their mirrors ---------------------------------------------

* At the operating point every clocked tail equals its mirror's current, so
* a probe on the wrong device shows here. Near the edges the mirrors' wide
* drains carry displacement current that [id] leaves out.
let sum_err = 0
foreach inst xeven xodd xerror
  let track_sum = (@m.{$inst}.xmct.{$std}[id] + @m.{$inst}.xmcd.{$std}[id])/@m.{$inst}.xmr.{$std}[id]
  let regen_sum = (@m.{$inst}.xmcr.{$std}[id] + @m.{$inst}.xmce.{$std}[id])/@m.{$inst}.xmrl.{$std}[id]
  let sum_err = emax(sum_err, emax(abs(track_sum[0] - 1), abs(regen_sum[0] - 1)))
end
let hold_sum = (@m.xl1o.xmct.{$std}[id] + @m.xl1o.xmch.{$std}[id])/@m.xl1o.xmt.{$std}[id]
let sum_err = emax(sum_err, abs(hold_sum[0] - 1))

* ---- Summing-switch clocks ---------------------------------------------------

* clkp_s and clkn_s of each EQ_Latch, every edge of cycles 2 to 5. Each
* edge is searched from the latch clock crossing that starts it. The cut is
* clkp_s rising (dump switches on) and clkn_s falling (summing switches off);
* the other two edges resume tracking and are printed apart.
let cut_edge  = 0
let resume_edge = 0
let cut_swing = 10
let cut_delay_e  = 0
let cut_delay_o  = 0
let resume_delay_e = 0
let resume_delay_o = 0
let per = t_up[1] - t_up[0]
foreach inst xeven xodd xerror
  let is_p = 1
  foreach node clkp_s clkn_s
    let node_rise = 0
    let node_fall = 0
    let node_swing = 10
    let c = 0
    while c < ncycles
      let t_a = t_up[c]
      let t_b = t_dn[c]
      let t_e = t_up[c] + per
      meas tran v_hi max v({$inst}.{$node}) from=$&t_a to=$&t_e
      meas tran v_lo min v({$inst}.{$node}) from=$&t_a to=$&t_e
      let swing = v_hi - v_lo
      let l10 = v_lo + 0.1*swing
      let l90 = v_lo + 0.9*swing
      let r10 = 0
      let r90 = 0
      let f90 = 0
      let f10 = 0
      meas tran r10 when v({$inst}.{$node})=$&l10 rise=1 from=$&t_a to=$&t_e
      meas tran r90 when v({$inst}.{$node})=$&l90 rise=1 from=$&r10 to=$&t_e
      meas tran f90 when v({$inst}.{$node})=$&l90 fall=1 from=$&t_a to=$&t_e
      meas tran f10 when v({$inst}.{$node})=$&l10 fall=1 from=$&f90 to=$&t_e
      let crossings_ok = crossings_ok * (r10 gt 0) * (r90 gt 0) * (f90 gt 0) * (f10 gt 0)
      let node_rise  = emax(node_rise, r90 - r10)
      let node_fall  = emax(node_fall, f10 - f90)
      let node_swing = emin(node_swing, swing)
      let c = c + 1
    end
    * is_p is 1 on clkp_s, the first node of the loop, and 0 on clkn_s
    let cut_edge    = emax(cut_edge, is_p*node_rise + (1 - is_p)*node_fall)
    let resume_edge = emax(resume_edge, is_p*node_fall + (1 - is_p)*node_rise)
    let is_p = 0
    let cut_swing = emin(cut_swing, node_swing)
    let rise_ps  = 1e12*node_rise
    let fall_ps  = 1e12*node_fall
    let swing_mv = 1000*node_swing
    echo "node {$inst}.{$node}: rise $&rise_ps ps, fall $&fall_ps ps, swing $&swing_mv mV"
  end
end

* clkp_s against clkn_s, from the crossing that starts regeneration (cut)
* and the one that starts tracking (resume) of each latch
let cut_e = v(xeven.clkp_s) - v(xeven.clkn_s)
let cut_o = v(xodd.clkp_s) - v(xodd.clkn_s)
let c = 0
while c < ncycles
  let t_a = t_up[c]
  let t_b = t_dn[c]
  let t_e = t_up[c] + per
  let x_e = 0
  let x_o = 0
  let y_e = 0
  let y_o = 0
  meas tran x_e when cut_e=0 rise=1 from=$&t_a to=$&t_e
  meas tran y_e when cut_e=0 fall=1 from=$&t_b to=$&t_e
  meas tran x_o when cut_o=0 rise=1 from=$&t_b to=$&t_e
  meas tran y_o when cut_o=0 fall=1 from=$&t_a to=$&t_e
  let crossings_ok = crossings_ok * (x_e gt 0) * (x_o gt 0) * (y_e gt 0) * (y_o gt 0)
  let cut_delay_e    = emax(cut_delay_e, x_e - t_a)
  let cut_delay_o    = emax(cut_delay_o, x_o - t_b)
  let resume_delay_e = emax(resume_delay_e, y_e - t_b)
  let resume_delay_o = emax(resume_delay_o, y_o - t_a)
  let c = c + 1
end

* the data tail's handover between XMCT and XMCD, 10 to 90% of the tail
let changeover = 0
foreach inst xeven xodd xerror
  let dump = @m.{$inst}.xmcd.{$std}[id]/(@m.{$inst}.xmcd.{$std}[id] + @m.{$inst}.xmct.{$std}[id])
  let c = 0
  while c < ncycles
    let t_a = t_up[c]
    let t_e = t_up[c] + per
    let u10 = 0
    let u90 = 0
    let d90 = 0
    let d10 = 0
    meas tran u10 when dump=0.1 rise=1 from=$&t_a to=$&t_e
    meas tran u90 when dump=0.9 rise=1 from=$&u10 to=$&t_e
    meas tran d90 when dump=0.9 fall=1 from=$&t_a to=$&t_e
    meas tran d10 when dump=0.1 fall=1 from=$&d90 to=$&t_e
    let crossings_ok = crossings_ok * (u10 gt 0) * (u90 gt 0) * (d90 gt 0) * (d10 gt 0)
    let changeover = emax(changeover, emax(u90 - u10, d10 - d90))
    let c = c + 1
  end
end

* ---- Figures -----------------------------------------------------------------

let eq_track_pct     = 100*eq_track
let eq_regen_pct     = 100*eq_regen
let eq_dac_pct       = 100*eq_dac
let cml_track_pct    = 100*cml_track
let cml_hold_pct     = 100*cml_hold
let clkbuf_pct       = 100*clkbuf
let converter_pct    = 100*convert
let share_pct        = emax(emax(emax(eq_track_pct, eq_regen_pct), emax(eq_dac_pct, cml_track_pct)), emax(cml_hold_pct, clkbuf_pct))
let share_pct        = emax(share_pct, converter_pct)
let eq_margin_mv     = 1000*eq_m
let dac_margin_mv    = 1000*dac_m
let cml_margin_mv    = 1000*cml_m
let margin_mv        = emin(emin(eq_margin_mv, dac_margin_mv), cml_margin_mv)
let clkbuf_margin_mv = 1000*clkbuf_m
let tail_sum_err_pct = 100*sum_err
let converter_margin_mv = 1000*convert_m
let read_rising_mv   = 1000*rising_v
let read_falling_mv  = 1000*falling_v
let cut_edge_ps      = 1e12*cut_edge
let cut_swing_mv     = 1000*cut_swing
let resume_edge_ps   = 1e12*resume_edge
let cut_delay_e_ps   = 1e12*cut_delay_e
let cut_delay_o_ps   = 1e12*cut_delay_o
let resume_delay_e_ps = 1e12*resume_delay_e
let resume_delay_o_ps = 1e12*resume_delay_o
let changeover_ps    = 1e12*changeover

* A probe that names no device reads nothing, so the tails must add up, and
* every crossing and edge must have been found.
if crossings_ok * (sum_err lt 0.01) gt 0.5
  echo "share_pct = $&share_pct"
  echo "margin_mv = $&margin_mv"
  echo "eq_track_pct = $&eq_track_pct"
  echo "eq_regen_pct = $&eq_regen_pct"
  echo "eq_dac_pct = $&eq_dac_pct"
  echo "cml_track_pct = $&cml_track_pct"
  echo "cml_hold_pct = $&cml_hold_pct"
  echo "clkbuf_pct = $&clkbuf_pct"
  echo "eq_margin_mv = $&eq_margin_mv"
  echo "dac_margin_mv = $&dac_margin_mv"
  echo "cml_margin_mv = $&cml_margin_mv"
  echo "clkbuf_margin_mv = $&clkbuf_margin_mv"
  echo "converter_pct = $&converter_pct"
  echo "converter_margin_mv = $&converter_margin_mv"
  echo "tail_sum_err_pct = $&tail_sum_err_pct"
  echo "read_rising_mv = $&read_rising_mv"
  echo "read_falling_mv = $&read_falling_mv"
  echo "cut_edge_ps = $&cut_edge_ps"
  echo "cut_swing_mv = $&cut_swing_mv"
  echo "resume_edge_ps = $&resume_edge_ps"
  echo "cut_delay_e_ps = $&cut_delay_e_ps"
  echo "cut_delay_o_ps = $&cut_delay_o_ps"
  echo "resume_delay_e_ps = $&resume_delay_e_ps"
  echo "resume_delay_o_ps = $&resume_delay_o_ps"
  echo "changeover_ps = $&changeover_ps"
else
  echo "offbranch: a crossing or edge was not found, or the switch currents miss their tails ($&tail_sum_err_pct %)"
end
.endc

.end
