latch deck: CTLE response, tracked transfer, DAC weights and offsets, clock held
* ----------------------------------------------------------------------------
* latch.sp  Front end and EQ_Latches with the clock held in tracking
* ----------------------------------------------------------------------------

.include setup.spice
.include latch_stimulus.spice

* The bias block never converges by plain Newton iterations, so every operating
* point goes straight to gmin stepping.
.option klu noopiter

* ---- Supply ------------------------------------------------------------------

Vdd   vdd   0     {vdd}

* ---- Pad source --------------------------------------------------------------

* Vd floats across the two 50 ohm sides, so the termination alone sets the
* pads' common mode.
Rsp   srcp  padp  50
Rsn   srcn  padn  50

* ---- Held clock --------------------------------------------------------------

Rckp  ckp_s ckinp 50
Rckn  ckn_s ckinn 50

* ---- Tap drivers, every previous bit a 1 -------------------------------------

* The taps come from the slice's own latches, loaded as in the slice, so the
* tables carry the swing that the lane's taps see. In the slice L1E and R_O
* hold while E tracks, and a holding latch has no defined operating point: an
* operating point can come out with the latch turned against its input. Here
* they take the phases that make them track with the others, so every driver
* tracks while E tracks and holds its settled level while O tracks.
Vthi  thi   0     {vdd}
Vtlo  tlo   0     {vdd-0.4}

* EQ_Latch loads as the slave latches' source
Rsep  thi   sep   230
Rsen  tlo   sen   230
Rsop  thi   sop   230
Rson  tlo   son   230

* ib_8 and ib_11 feed R_X and its converter in the slice
XL1E  sep   sen   d1e_p d1e_n ckp ckn ib_8 vdd 0 cmllatch
XL1O  sop   son   d1o_p d1o_n ckp ckn ib_11 vdd 0 cmllatch
Xrke  ckp   ckn   rke_track vdd 0 rclock
Xrko  ckp   ckn   rko_track vdd 0 rclock
XRE   d1e_p d1e_n re_p re_n ckp rke_track ib_6 vdd 0 cmllatch
XRO   d1o_p d1o_n ro_p ro_n ckp rko_track ib_7 vdd 0 cmllatch
Xe2cmos re_p re_n de ib_9 vdd 0 cml2cmos
Xo2cmos d1o_p d1o_n do ib_10 vdd 0 cml2cmos

* ---- Codes -------------------------------------------------------------------

Vtap1_4    tap1_4    0  0
Vtap1_3    tap1_3    0  0
Vtap1_2    tap1_2    0  0
Vtap1_1    tap1_1    0  0
Vtap1_0    tap1_0    0  0
Vtap2_4    tap2_4    0  0
Vtap2_3    tap2_3    0  0
Vtap2_2    tap2_2    0  0
Vtap2_1    tap2_1    0  0
Vtap2_0    tap2_0    0  0
Vtap3_4    tap3_4    0  0
Vtap3_3    tap3_3    0  0
Vtap3_2    tap3_2    0  0
Vtap3_1    tap3_1    0  0
Vtap3_0    tap3_0    0  0
Vtrim_e_5  trim_e_5  0  0
Vtrim_e_4  trim_e_4  0  0
Vtrim_e_3  trim_e_3  0  0
Vtrim_e_2  trim_e_2  0  0
Vtrim_e_1  trim_e_1  0  0
Vtrim_e_0  trim_e_0  0  0
Vlvl_4     lvl_4     0  0
Vlvl_3     lvl_3     0  0
Vlvl_2     lvl_2     0  0
Vlvl_1     lvl_1     0  0
Vlvl_0     lvl_0     0  0

* ---- Slice front end ---------------------------------------------------------

Xfront padp padn cp cn se_p se_n so_p so_n sx_p sx_n ckinp ckinn
+ d1e_p d1e_n d1o_p d1o_n re_p re_n ro_p ro_n
+ tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ tap3_4 tap3_3 tap3_2 tap3_1 tap3_0
+ trim_e_5 trim_e_4 trim_e_3 trim_e_2 trim_e_1 trim_e_0
+ 0 0 0 0 0 0  0 0 0 0 0 0
+ lvl_4 lvl_3 lvl_2 lvl_1 lvl_0 ckp ckn ib_11 ib_10 ib_9 ib_8 ib_7 ib_6 vdd 0 held_front

.tran 1p {stop} 0 {max_step}

.control
set num_threads=1
set filetype=binary

* ---- Idle line ---------------------------------------------------------------

let high = 0
let code = 0
op
let const.high = v(vdd)
let ctle_cm = (v(cp) + v(cn))/2
echo "ctle_cm = $&ctle_cm"
let drive_d1e = v(d1e_p) - v(d1e_n)
echo "drive d1e $&drive_d1e"
let drive_d1o = v(d1o_p) - v(d1o_n)
echo "drive d1o $&drive_d1o"
let drive_re = v(re_p) - v(re_n)
echo "drive re $&drive_re"
let drive_ro = v(ro_p) - v(ro_n)
echo "drive ro $&drive_ro"

* ---- CTLE response from the pads ---------------------------------------------

ac dec 40 1meg 20g
write latch_ac.raw v(padp) v(padn) v(cp) v(cn)

* ---- Offsets, small step and transfer sweep ----------------------------------

run
write latch_tran.raw v(padp) v(padn) v(cp) v(cn) v(se_p) v(se_n) v(sx_p) v(sx_n) v(so_p) v(so_n)

* ---- DAC weights at the operating point --------------------------------------

* Each code is an operating point of its own, because the DAC mirrors'
* shared gate settles over tens of nanoseconds after a code step.
setplot const

* tap1 codes

while code < 32
  let b4 = high*(floor(code/16) - 2*floor(code/32))
  let b3 = high*(floor(code/8) - 2*floor(code/16))
  let b2 = high*(floor(code/4) - 2*floor(code/8))
  let b1 = high*(floor(code/2) - 2*floor(code/4))
  let b0 = high*(floor(code/1) - 2*floor(code/2))
  alter vtap1_4 dc = $&b4
  alter vtap1_3 dc = $&b3
  alter vtap1_2 dc = $&b2
  alter vtap1_1 dc = $&b1
  alter vtap1_0 dc = $&b0
  op
  let sum = v(se_p) - v(se_n)
  echo "dac tap1 $&code $&sum"
  destroy
  setplot const
  let code = code + 1
end
alter vtap1_4 dc = 0
alter vtap1_3 dc = 0
alter vtap1_2 dc = 0
alter vtap1_1 dc = 0
alter vtap1_0 dc = 0

* tap2 codes

let code = 0
while code < 16
  let b3 = high*(floor(code/8) - 2*floor(code/16))
  let b2 = high*(floor(code/4) - 2*floor(code/8))
  let b1 = high*(floor(code/2) - 2*floor(code/4))
  let b0 = high*(floor(code/1) - 2*floor(code/2))
  alter vtap2_3 dc = $&b3
  alter vtap2_2 dc = $&b2
  alter vtap2_1 dc = $&b1
  alter vtap2_0 dc = $&b0
  op
  let sum = v(se_p) - v(se_n)
  echo "dac tap2 $&code $&sum"
  destroy
  setplot const
  let code = code + 1
end
alter vtap2_4 dc = $&high
op
let sum = v(se_p) - v(se_n)
echo "dac tap2 -15 $&sum"
destroy
setplot const
alter vtap2_4 dc = 0
alter vtap2_3 dc = 0
alter vtap2_2 dc = 0
alter vtap2_1 dc = 0
alter vtap2_0 dc = 0

* tap3 codes

let code = 0
while code < 16
  let b3 = high*(floor(code/8) - 2*floor(code/16))
  let b2 = high*(floor(code/4) - 2*floor(code/8))
  let b1 = high*(floor(code/2) - 2*floor(code/4))
  let b0 = high*(floor(code/1) - 2*floor(code/2))
  alter vtap3_3 dc = $&b3
  alter vtap3_2 dc = $&b2
  alter vtap3_1 dc = $&b1
  alter vtap3_0 dc = $&b0
  op
  let sum = v(se_p) - v(se_n)
  echo "dac tap3 $&code $&sum"
  destroy
  setplot const
  let code = code + 1
end
alter vtap3_4 dc = $&high
op
let sum = v(se_p) - v(se_n)
echo "dac tap3 -15 $&sum"
destroy
setplot const
alter vtap3_4 dc = 0
alter vtap3_3 dc = 0
alter vtap3_2 dc = 0
alter vtap3_1 dc = 0
alter vtap3_0 dc = 0

* trim codes

let code = 0
while code < 32
  let b4 = high*(floor(code/16) - 2*floor(code/32))
  let b3 = high*(floor(code/8) - 2*floor(code/16))
  let b2 = high*(floor(code/4) - 2*floor(code/8))
  let b1 = high*(floor(code/2) - 2*floor(code/4))
  let b0 = high*(floor(code/1) - 2*floor(code/2))
  alter vtrim_e_4 dc = $&b4
  alter vtrim_e_3 dc = $&b3
  alter vtrim_e_2 dc = $&b2
  alter vtrim_e_1 dc = $&b1
  alter vtrim_e_0 dc = $&b0
  op
  let sum = v(se_p) - v(se_n)
  echo "dac trim_e $&code $&sum"
  destroy
  setplot const
  let code = code + 1
end
alter vtrim_e_5 dc = $&high
op
let sum = v(se_p) - v(se_n)
echo "dac trim_e -31 $&sum"
destroy
setplot const
alter vtrim_e_5 dc = 0
alter vtrim_e_4 dc = 0
alter vtrim_e_3 dc = 0
alter vtrim_e_2 dc = 0
alter vtrim_e_1 dc = 0
alter vtrim_e_0 dc = 0

* level codes

let code = 0
while code < 32
  let b4 = high*(floor(code/16) - 2*floor(code/32))
  let b3 = high*(floor(code/8) - 2*floor(code/16))
  let b2 = high*(floor(code/4) - 2*floor(code/8))
  let b1 = high*(floor(code/2) - 2*floor(code/4))
  let b0 = high*(floor(code/1) - 2*floor(code/2))
  alter vlvl_4 dc = $&b4
  alter vlvl_3 dc = $&b3
  alter vlvl_2 dc = $&b2
  alter vlvl_1 dc = $&b1
  alter vlvl_0 dc = $&b0
  op
  let sum = v(sx_p) - v(sx_n)
  echo "dac lvl $&code $&sum"
  destroy
  setplot const
  let code = code + 1
end
alter vlvl_4 dc = 0
alter vlvl_3 dc = 0
alter vlvl_2 dc = 0
alter vlvl_1 dc = 0
alter vlvl_0 dc = 0
.endc

.end
