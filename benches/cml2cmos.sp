cml2cmos bench: delay, duty cycle and levels at 1.5 GHz
* ----------------------------------------------------------------------------
* cml2cmos.sp  CML to CMOS converter bench
* ----------------------------------------------------------------------------

.param per  = 666.67p
.param half = {per/2}
.param vlo  = {vdd-0.4}

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}
Vdut  vdut  0   {vdd}

* ---- Bias as the bias block scales it ----------------------------------------

Vprobe  rp    0     1
Xprobe  rp    rps   0     sky130_fd_pr__res_high_po w=2.85 l=2.25
Vsense  rps   0     0
Bib     vdd   ib    I = 0.02*(v(vdd)/1.8)*i(Vsense)

* ---- CML clock, 1.5 GHz ------------------------------------------------------

Vinp  inp_s 0  PULSE({vlo} {vdd} {half} 50p 50p {half-50p} {per})
Vinn  inn_s 0  PULSE({vdd} {vlo} {half} 50p 50p {half-50p} {per})
Rinp  inp_s inp 50
Rinn  inn_s inn 50

* ---- Device under test -------------------------------------------------------

Xdut  inp inn out ib vdut 0 cml2cmos

* ---- Clock load --------------------------------------------------------------

* clkdiv first stage and three deser8 clock inputs, six small inverters
XL1P  lo1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XL1N  lo1 out 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XL2P  lo2 out vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XL2N  lo2 out 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XL3P  lo3 out vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XL3N  lo3 out 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XL4P  lo4 out vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XL4N  lo4 out 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XL5P  lo5 out vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XL5N  lo5 out 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XL6P  lo6 out vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XL6N  lo6 out 0   0   sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* ---- Probes ------------------------------------------------------------------

Bin   ind   0     V = v(inp)-v(inn)
Bmid  mid   0     V = v(vdd)/2

.tran 1p 6000p

.control
set num_threads=1
run

* fifth cycle, after the bias has settled
meas tran tin_r   when v(ind)=0      rise=5
meas tran tin_f   when v(ind)=0      fall=5
meas tran tout_r  when v(out)=v(mid) rise=5
meas tran tout_f  when v(out)=v(mid) fall=5
meas tran vlow    min  v(out) from=3000p to=5333p
meas tran vhigh   max  v(out) from=3000p to=5333p
meas tran idut    avg  i(Vdut) from=2667p to=4667p

let t_rise_ps   = 1e12*(tout_r-tin_r)
let t_fall_ps   = 1e12*(tout_f-tin_f)
let t_delay_ps  = (t_rise_ps+t_fall_ps)/2
let duty_err_ps = 1e12*(tout_f-tout_r-333.33p)
let vmin        = vlow
let vmax        = vhigh
let i_ma        = -1000*idut
echo "t_delay_ps = $&t_delay_ps"
echo "t_rise_ps = $&t_rise_ps"
echo "t_fall_ps = $&t_fall_ps"
echo "duty_err_ps = $&duty_err_ps"
echo "vmin = $&vmin"
echo "vmax = $&vmax"
echo "i_ma = $&i_ma"
.endc

.end
