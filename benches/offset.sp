offset: trim search and residual offset of E, O and X behind the idle front end
* ----------------------------------------------------------------------------
* offset.sp  Offset trim search and residual after trim
* ----------------------------------------------------------------------------

.include benches/read_instant.spice
.include board/clock.spice

* KLU as in the lane decks, and a 40 ps ceiling on the step between edges: the
* pair of changes took a sample from 89 to 35 CPU s.
.option klu

.param per   = 666.67p
.param steps = 20
.param span  = 32m
.param vcm   = {2*vdd/3}

* differential offset at the pads, 0 except in the failure case
.param line_offset = 0

* residual read this much warmer than the search, 0 except in the drift run
.param temp_step = 0

* values the control block needs
.csparam supply    = {vdd}
.csparam read_time = {t_read}
.csparam period     = {per}
.csparam ramp_steps = {steps}
.csparam ramp_span  = {span}
.csparam read_step  = {temp_step}

* ---- Supply and power-on -----------------------------------------------------

Vdd   vdd     0     {vdd}
Ven   en_src  0     {vdd}
Ren   en_src  en    1k

* ---- Bias --------------------------------------------------------------------

Xbias en bias_ok ick_1 ick_0 ib_11 ib_10 ib_9 ib_8 ib_7 ib_6 ib_5 ib_4
+     ib_3 ib_2 ib_1 ib_0 igm vdd 0 bias

* legs of the converters that this bench leaves out
.subckt receiver pin vss
* the cml2cmos mirror diode
XM1  pin  pin  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
.ends receiver
Xr1   ick_1  0  receiver
Xr11  ib_11  0  receiver
Xr10  ib_10  0  receiver
Xr9   ib_9   0  receiver

* ---- Line at the termination common mode ------------------------------------

* The pad differential is span*shape/2 + line_offset, with span set from the
* control block and shape a unit triangle from -1 up to 1 and back over
* 2*steps periods. The triangle starts 400 ps in, 250 ps later than with the
* switch-level clock, because the buffer's insertion delay grew by that much
* at tt and the read instants must keep their places on the triangle.
Vspan span  0  0
Vshp  shape 0  PWL(0 -1 400p -1 {400p+steps*per} 1 {400p+2*steps*per} -1)
Bsp   srcp  0  V = {vcm} + 0.5*v(span)*v(shape) + {line_offset}
Bsn   srcn  0  V = {vcm} - 0.5*v(span)*v(shape) - {line_offset}
Rsp   srcp  padp  50
Rsn   srcn  padn  50

* ---- Front end ---------------------------------------------------------------

Xterm padp padn vcmt vdd 0 rx_term
Xctle padp padn cp cn igm vdd 0 ctle

* ---- Clock -------------------------------------------------------------------

* first crossing at the source 50 ps in, so the first decision comes early
Xck   ckinp ckinn clk_src delay=50p
Xbuf  ckinp ckinn ckp ckn cvp cvn ick_0 vdd 0 clkbuf

* ---- Codes -------------------------------------------------------------------

* Each pin is driven as the register drives it, through 100 ohm into 20 fF
* of wire, and is set from the control block at each hold.
Vte5  te5s  0   0
Rte5  te5s  te5  100
Cte5  te5   0   20f
Vte4  te4s  0   0
Rte4  te4s  te4  100
Cte4  te4   0   20f
Vte3  te3s  0   0
Rte3  te3s  te3  100
Cte3  te3   0   20f
Vte2  te2s  0   0
Rte2  te2s  te2  100
Cte2  te2   0   20f
Vte1  te1s  0   0
Rte1  te1s  te1  100
Cte1  te1   0   20f
Vte0  te0s  0   0
Rte0  te0s  te0  100
Cte0  te0   0   20f
Vto5  to5s  0   0
Rto5  to5s  to5  100
Cto5  to5   0   20f
Vto4  to4s  0   0
Rto4  to4s  to4  100
Cto4  to4   0   20f
Vto3  to3s  0   0
Rto3  to3s  to3  100
Cto3  to3   0   20f
Vto2  to2s  0   0
Rto2  to2s  to2  100
Cto2  to2   0   20f
Vto1  to1s  0   0
Rto1  to1s  to1  100
Cto1  to1   0   20f
Vto0  to0s  0   0
Rto0  to0s  to0  100
Cto0  to0   0   20f
Vtx5  tx5s  0   0
Rtx5  tx5s  tx5  100
Ctx5  tx5   0   20f
Vtx4  tx4s  0   0
Rtx4  tx4s  tx4  100
Ctx4  tx4   0   20f
Vtx3  tx3s  0   0
Rtx3  tx3s  tx3  100
Ctx3  tx3   0   20f
Vtx2  tx2s  0   0
Rtx2  tx2s  tx2  100
Ctx2  tx2   0   20f
Vtx1  tx1s  0   0
Rtx1  tx1s  tx1  100
Ctx1  tx1   0   20f
Vtx0  tx0s  0   0
Rtx0  tx0s  tx0  100
Ctx0  tx0   0   20f

* ---- Even and odd EQ_Latches, taps and level at 0 ----------------------------

Xpair cp cn ckp ckn se_p se_n so_p so_n d1e_p d1e_n d1o_p d1o_n re_p re_n ro_p ro_n
+     0 0 0 0 0  0 0 0 0 0  0 0 0 0 0
+     te5 te4 te3 te2 te1 te0  to5 to4 to3 to2 to1 to0
+     ib_0 ib_1 vdd 0 eqlatch_pair

* ---- Error latch --------------------------------------------------------------

Xerror cp cn sx_p sx_n ckp ckn d1o_p d1o_n d1e_p d1e_n ro_p ro_n
+     0 0 0 0 0  0 0 0 0 0  0 0 0 0 0
+     tx5 tx4 tx3 tx2 tx1 tx0  0 0 0 0 0  ib_2 vdd 0 eqlatch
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

* ---- Differential probes -----------------------------------------------------

Btmp  tempc 0  V = temper
Bck   ckd   0  V = v(ckp)-v(ckn)
Bpad  padd  0  V = v(padp)-v(padn)
Bse   sed   0  V = v(se_p)-v(se_n)
Bso   sod   0  V = v(so_p)-v(so_n)
Bsx   sxd   0  V = v(sx_p)-v(sx_n)
Bde   ded   0  V = v(d1e_p)-v(d1e_n)
Bdo   dod   0  V = v(d1o_p)-v(d1o_n)
Bdx   dxd   0  V = v(d1x_p)-v(d1x_n)

.control
set num_threads=1

* ---- Search state, index 0 E, 1 O, 2 X ---------------------------------------

let side  = vector(3)*0
let dir   = vector(3)*0
let code  = vector(3)*0
let turn  = vector(3)*0
let state = vector(3)*0
let fail  = vector(3)*0
let dec   = vector(3)*0
let idle  = vector(3)*0
let raw   = vector(3)*0
let sgn   = vector(3)*0
let mag   = vector(3)*0
let bound = 0
let holds = 0
let busy  = 1
let search_temp = 0

* ---- Code 0 -------------------------------------------------------------------

* One transient carries the whole walk, stopped at each hold to read the
* decisions and set the next codes, so every decision follows the one before
* it as on the chip. 2.5 ns holds the third falling crossing and its decision
* 250 ps later at ss_rclow, whose insertion delay is about 470 ps.
stop when time = 2500p
tran 10p 140n 0 40p
set walkplot = $curplot

* majority of three decisions, each the L1 output 250 ps after the crossing
let votes = vector(3)*0
let k = 1
while k < 4
  meas tran t_rise when v(ckd)=0 rise=$&k
  meas tran t_fall when v(ckd)=0 fall=$&k
  let t_even = t_rise + 250p
  let t_odd  = t_fall + 250p
  meas tran d_e find v(ded) at=$&t_even
  meas tran d_o find v(dod) at=$&t_odd
  meas tran d_x find v(dxd) at=$&t_even
  let votes[0] = votes[0] + (d_e gt 0)
  let votes[1] = votes[1] + (d_o gt 0)
  let votes[2] = votes[2] + (d_x gt 0)
  let k = k + 1
end

* tracked summing node at the last read instant
let t_even = t_rise - read_time
let t_odd  = t_fall - read_time
meas tran s_e find v(sed) at=$&t_even
meas tran s_o find v(sod) at=$&t_odd
meas tran s_x find v(sxd) at=$&t_even
let const.search_temp = v(tempc)[0]
let const.side   = votes gt 1.5
let const.raw[0] = s_e
let const.raw[1] = s_o
let const.raw[2] = s_x

* Holds start 300 ps after a falling crossing, so each holds two rising and
* two falling crossings whose decisions are read before it ends.
let const.bound = t_fall + 300p
setplot const
while bound < 2501p
  let bound = bound + period
end
let dir = 1 - 2*side
delete all
stop when time = $&bound
resume

* ---- Walk -------------------------------------------------------------------

* etalon_ofscal: a latch reading high walks towards negative codes, one code
* a hold, turns on the first code whose decision has crossed and walks back
* until the decision returns to its first side. It ends on the middle code of
* the two, and of two middle codes on the one nearer the return, because with
* no noise each window counts all of one side and the logic's compare ties.
* state: 0 out, 1 back, 2 done
while busy > 0
  let i = 0
  while i < 3
    if state[i] = 0
      let code[i] = code[i] + dir[i]
    end
    if state[i] = 1
      let code[i] = code[i] - dir[i]
    end
    let i = i + 1
  end

  * codes to the pins
  let sgn = code lt 0
  let mag = abs(code)
  let line_e = supply*sgn[0]
  let line_o = supply*sgn[1]
  let line_x = supply*sgn[2]
  alter vte5 dc = $&line_e
  alter vto5 dc = $&line_o
  alter vtx5 dc = $&line_x
  let b = 0
  while b < 5
    let line_e = supply*(floor(mag[0]/2^b) - 2*floor(mag[0]/2^(b+1)))
    let line_o = supply*(floor(mag[1]/2^b) - 2*floor(mag[1]/2^(b+1)))
    let line_x = supply*(floor(mag[2]/2^b) - 2*floor(mag[2]/2^(b+1)))
    alter vte$&b dc = $&line_e
    alter vto$&b dc = $&line_o
    alter vtx$&b dc = $&line_x
    let b = b + 1
  end

  let bound = bound + 2*period
  let holds = holds + 1
  delete all
  stop when time = $&bound
  resume

  * decisions of the second period of the hold, and the tracked nodes
  setplot $walkplot
  meas tran t_rise when v(ckd)=0 rise=last
  meas tran t_fall when v(ckd)=0 fall=last
  let t_even = t_rise + 250p
  let t_odd  = t_fall + 250p
  meas tran d_e find v(ded) at=$&t_even
  meas tran d_o find v(dod) at=$&t_odd
  meas tran d_x find v(dxd) at=$&t_even
  let t_even = t_rise - read_time
  let t_odd  = t_fall - read_time
  meas tran s_e find v(sed) at=$&t_even
  meas tran s_o find v(sod) at=$&t_odd
  meas tran s_x find v(sxd) at=$&t_even
  let const.dec[0]  = d_e gt 0
  let const.dec[1]  = d_o gt 0
  let const.dec[2]  = d_x gt 0
  let const.idle[0] = s_e
  let const.idle[1] = s_o
  let const.idle[2] = s_x
  setplot const

  * The walk goes on while any latch walks, and the hold after the last
  * step reads the tracked nodes at the final codes. A latch still on its
  * first side at the last code, or not back on it at the other end, has
  * failed its calibration.
  if busy = 2
    let busy = 0
  else
    let i = 0
    while i < 3
      if state[i] = 1
        if (dec[i] eq side[i]) | (code[i] eq -31*dir[i])
          let sum     = turn[i] + code[i]
          let lower   = floor(sum/2)
          let code[i] = lower + (sum - 2*lower)*side[i]
          let state[i] = 2
          if dec[i] ne side[i]
            let fail[i] = 1
          end
        end
      end
      if state[i] = 0
        if dec[i] ne side[i]
          let turn[i]  = code[i]
          let state[i] = 1
        else
          if abs(code[i]) = 31
            let state[i] = 2
            let fail[i]  = 1
          end
        end
      end
      let i = i + 1
    end
    if (state[0] = 2) & (state[1] = 2) & (state[2] = 2)
      let busy = 2
    end
  end
  if holds > 96
    echo "offset: the walk did not end in 96 holds"
    let busy = 0
    let fail = vector(3)*0 + 1
  end
end
delete all
setplot $walkplot
destroy
setplot const

* ---- Calibration failure -----------------------------------------------------

let valid = 1
let i = 0
while i < 3
  if fail[i] = 1
    echo "offset: latch $&i (0 E, 1 O, 2 X) ran out of trim codes"
    let valid = 0
  end
  let i = i + 1
end

* ---- Drift run ---------------------------------------------------------------

* The idle value is read again at the new temperature, with the codes that
* were found at the search temperature.
let held      = idle
let read_temp = search_temp + read_step
if read_step ne 0
  option temp = $&read_temp
  tran 10p 2500p 0 40p
  meas tran t_rise when v(ckd)=0 rise=3
  meas tran t_fall when v(ckd)=0 fall=3
  let t_even = t_rise - read_time
  let t_odd  = t_fall - read_time
  meas tran s_e find v(sed) at=$&t_even
  meas tran s_o find v(sod) at=$&t_odd
  meas tran s_x find v(sxd) at=$&t_even
  let const.held[0] = s_e
  let const.held[1] = s_o
  let const.held[2] = s_x
  destroy
  setplot const
end

* ---- Pad triangle ------------------------------------------------------------

* The residual is the tracked summing node at the final codes with the line
* idle, less the decision threshold at that node, which holds the
* regeneration pair's own offset. A slow pad triangle finds the threshold on
* the way up and on the way down, because L1 kickback moves it toward the
* previous decision. Each crossing is bracketed by the tracked values at the
* two read instants whose decisions differ, and the farthest of the four from
* the idle value is taken. The default span reaches about 15 mV either side
* at the summing node.

alter vspan dc = $&ramp_span

let points  = 2*ramp_steps + 1
* the last decision comes about 1.1 ns after the triangle at ss_rclow
let stop    = 2*ramp_steps*period + 1300p
let pads    = vector(points)*0
let level_e = vector(points)*0
let level_o = vector(points)*0
let level_x = vector(points)*0
let dec_e   = vector(points)*0
let dec_o   = vector(points)*0
let dec_x   = vector(points)*0
tran 10p $&stop 0 40p

let k = 1
while k <= points
  meas tran t_rise when v(ckd)=0 rise=$&k
  meas tran t_fall when v(ckd)=0 fall=$&k
  let t_even = t_rise - read_time
  let t_odd  = t_fall - read_time
  meas tran p_in find v(padd) at=$&t_even
  meas tran s_e find v(sed) at=$&t_even
  meas tran s_o find v(sod) at=$&t_odd
  meas tran s_x find v(sxd) at=$&t_even
  let t_even = t_rise + 250p
  let t_odd  = t_fall + 250p
  meas tran d_e find v(ded) at=$&t_even
  meas tran d_o find v(dod) at=$&t_odd
  meas tran d_x find v(dxd) at=$&t_even
  let const.pads[k-1]    = p_in
  let const.level_e[k-1] = s_e
  let const.level_o[k-1] = s_o
  let const.level_x[k-1] = s_x
  let const.dec_e[k-1]   = d_e gt 0
  let const.dec_o[k-1]   = d_o gt 0
  let const.dec_x[k-1]   = d_x gt 0
  let k = k + 1
end
destroy
setplot const

* ---- Threshold brackets ------------------------------------------------------

* The decisions must start at 0, turn to 1 once on the way up and back to 0
* once on the way down. Anything else means the threshold lies outside the
* triangle or the latch does not decide cleanly, and no residual is printed.
let residual = vector(3)*0
let clean    = vector(3)*0
let i = 0
while i < 3
  if i = 0
    let level    = level_e
    let decision = dec_e
  end
  if i = 1
    let level    = level_o
    let decision = dec_o
  end
  if i = 2
    let level    = level_x
    let decision = dec_x
  end
  let changes = 0
  let worst   = 0
  let k = 1
  while k < points
    if decision[k] ne decision[k-1]
      let changes = changes + 1
      let gap_a   = abs(level[k-1] - held[i])
      let gap_b   = abs(level[k] - held[i])
      let worst   = max(worst, max(gap_a, gap_b))
    end
    let k = k + 1
  end
  if (decision[0] = 0) & (changes = 2)
    let clean[i] = fail[i] eq 0
  else
    echo "offset: latch $&i changes its decision $&changes times along the pad triangle"
    let valid = 0
  end
  let residual[i] = 1000*worst
  let i = i + 1
end

* ---- Figures -----------------------------------------------------------------

* The offset before trim is the summing-node signal that flips the decision
* at code 0. The final code moved the tracked node by that amount to within
* the residual, so the difference of the two tracked values stands for it.
let gain    = (level_e[ramp_steps] - level_e[0])/(pads[ramp_steps] - pads[0])
let tracked = 1000*raw
let before  = 1000*(raw - idle)
let i = 0
foreach latch e o x
  let value = tracked[i]
  echo "tracked_{$latch}_mv = $&value"
  let value = before[i]
  echo "raw_{$latch}_mv = $&value"
  let value = code[i]
  echo "trim_{$latch} = $&value"
  if clean[i] = 1
    let value = residual[i]
    echo "residual_{$latch}_mv = $&value"
  end
  let i = i + 1
end
echo "gain = $&gain"
echo "read_temp = $&read_temp"

let worst = max(residual[0], max(residual[1], residual[2]))
if valid = 1
  echo "residual_mv = $&worst"
else
  echo "offset: no residual, because calibration failed or the threshold left the triangle"
end
.endc

.end
