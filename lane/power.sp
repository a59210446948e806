etalon-slicer supply current of each block, PRBS7 on the line
* ----------------------------------------------------------------------------
* power.sp  Block supply currents through the slice wiring
* ----------------------------------------------------------------------------

* written into the run folder by lane/power.py, the slice wiring among them
.include lane_models.spice
.include lane_tx.spice
.include lane_codes.spice
.include lane_timing.spice
.include lane_probed.spice

.include environment.spice
.option reltol=1e-3 klu

* ---- Clock -------------------------------------------------------------------

Xck     ckinp  ckinn  clk_src  delay={clock_delay}

* ---- Transient ---------------------------------------------------------------

.tran 10p {tstop}

.control
set num_threads=1
set filetype=binary
run
write power.raw
.endc
.end
