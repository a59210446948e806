# ----------------------------------------------------------------------------
# etalon_ctrl.sdc  Clock, port budgets and derates of the logic
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

current_design etalon_ctrl

# ---- Clock -------------------------------------------------------------------

set period 5.333

create_clock -name wck -period $period [get_ports wck]
set_clock_uncertainty -setup 0.20 [get_clocks wck]
set_clock_uncertainty -hold  0.05 [get_clocks wck]

# ---- Derates -----------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Drivers and loads -------------------------------------------------------

set word_inputs    [get_ports {d[*] e[*]}]
set async_inputs   [get_ports {rst_n bias_ok}]
set host_inputs    [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set code_outputs   [get_ports {tap1[*] tap2[*] tap3[*] trim_e[*] trim_o[*] trim_x[*] lvl[*]}]
set host_outputs   [get_ports {word[*] word_strobe reg_rdata[*] ready failed}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports wck]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $word_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $async_inputs $host_inputs]
set_load 0.020 $code_outputs
set_load 0.010 $host_outputs

# ---- Word inputs from deser8 -------------------------------------------------

# The deser8 output registers take wck ahead of this block's tree, so d and e
# count from the wck port and hold repair must cover the whole insertion delay.
# The capture bench reads wck to q on the schematic as 209.9 ps at least at ff
# and 390.6 ps at most at ss (signoff sim signoff/etalon.toml capture --corner ff,
# and --corner ss). Both round outward to 10 ps, which also covers 209.4 ps at
# ff_rchigh and 394.0 ps at ss_cold from the crossed corners.
set deser_cq_min 0.20
set deser_cq_max 0.40

set_input_delay -clock wck -min $deser_cq_min $word_inputs
set_input_delay -clock wck -max $deser_cq_max $word_inputs

# ---- Host port ---------------------------------------------------------------

# The register host and the word consumer sit on the same wck tree, so their
# budgets count from this block's mean clock arrival.
set outside [at_mean_arrival wck]

set_input_delay  {*}$outside -min 0.10 $host_inputs
set_input_delay  {*}$outside -max 2.00 $host_inputs
set_output_delay {*}$outside -min 0.00 [concat $code_outputs $host_outputs]
set_output_delay {*}$outside -max 2.00 [concat $code_outputs $host_outputs]

# ---- Asynchronous inputs -----------------------------------------------------

# rst_n and bias_ok each enter a two-register synchroniser, so they keep a
# bound on their wire and no hold check.
set_max_delay 2.00 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
