# etalon-slicer

etalon-slicer is a 3 Gb/s NRZ backplane receiver slice on SKY130 at 1.8 V, from the two pads of a
differential lane to a 16-bit word at 187.5 MHz. It is half-rate: an even and an odd EQ_Latch sample on the
two edges of a 1.5 GHz clock, and each EQ_Latch carries its three-tap decision-feedback summer inside the
latch, at its own output nodes, as in the embedded DFE of Li, Wang and Kwasniewski, "DFE architectures for
high-speed backplane applications" (Electronics Letters, 2005, Fig. 2). Only the tap-1 loop is timing
critical, and it closes inside one UI. A CML CTLE with source degeneration takes most of the channel's loss
ahead of the latches, and every swing and DAC step is set by V_ref/R currents through a res_high_po replica
of the loads, so it holds over process and temperature.

## 1 Getting started

The two commands below run the transistor lane at the typical corner and the whole check that CI runs.

    make lane
    make test

They need `signoff` (the project's sign-off command, on PATH), ngspice 45, the SKY130 PDK at `$PDK_ROOT`,
Python 3.11, g++, Verilator 5, Icarus Verilog, Magic, Netgen, KLayout, and OpenROAD-flow-scripts at
`$FLOW_HOME` with its openroad and yosys on PATH. `make` builds its own Python environment in `.venv` from
`requirements.txt`, and `.ci/run` installs the system tools that are missing. Only a run of `signoff run`
whose last line reads `SIGNOFF PASS` is signed off. At present the run ends `SIGNOFF OPEN`, because the rows
and parts listed in `signoff/pending` are still open.

The table lists every make target with its CPU time on this machine, its exit status and where its results
land. `signoff sim` writes `spec/table.md` and `spec/values.csv` and keeps each run's decks and logs under
`build/signoff/`. A `signoff sim` run exits 1 while any row of its bench is missed or unmeasured, pending
or not, so `make lane` exits 1 today (the pending rows model_eye at ff, lane_error_path and ami_eye).

| Command                              | Does                                                          | CPU time        | Exit 0 when                    |
|--------------------------------------|---------------------------------------------------------------|-----------------|--------------------------------|
| `make lane CORNER=ss`                | characterises the corner, trains the logic on the model, runs the transistor lane and compares | 6 to 8 min | every row of the lane is met |
| `make bench BLOCK=eqlatch CORNER=ff` | one bench (`BLOCK` is the bench's name, such as `term` or `model`) | 10 s to 4 min | every row of the bench is met |
| `make logic`                         | Verilator bench with the model and the Icarus reset test, into `build/logic/`, then `make flow` | 2 min with the build, then the flow | no failure and no unknown output, and the flow's figures are read |
| `make flow`                          | the logic through OpenROAD-flow-scripts on sky130hd to routed layout, into `build/flow/` | 25 min on 2 threads (section 5) | the flow finishes and every figure is read |
| `make logic-train CORNER=tt`         | training on one corner's committed model parameters           | 10 s            | training ends in ready         |
| `make logic-trace`                   | the training trace plot, `doc/training_trace.png`             | 10 s            | the plot is written            |
| `make model-test`                    | unit tests of the C++ model                                   | 1 s with the build | every test passes           |
| `make ami`                           | the IBIS-AMI object with its .ami and IBIS files, into `build/ami/` | 30 s with the build | `ibis/etalon_rx.ibs` is there and the object builds |
| `make ami-check CORNER=tt`           | the shipped object under pyibis-ami on the corner's pulse, against the newest lane run at that corner under `build/` | 5 s | both eyes are measured |
| `make model-params`                  | the model bench at tt, ss and ff, copying each parameter file to `tests/cases/` | 12 min | every model row is met |
| `make budget CORNER=tt`              | link and power budget from the pulse, tap1 and power benches  | 2 min           | every plan target holds (exits 1 today on h1/h0) |
| `make crossed`                       | every block bench once at the four crossed corners, outside CI, one at a time, into `build/crossed/` | 13 benches at 4 corners | every bench runs |
| `make sweep`                         | every sweep below and the phase, 19 dB channel and bathtub runs, at most three decks at a time, into `build/sweep/` and `doc/bathtub.png` (sweeps document) | about 5 h | every run finishes and its results file is written |
| `make sweep-offset-drift`            | offset trims found at one temperature end and read at the other, rerun only when the circuit is newer | 11 min | both runs finish |
| `make sweep-drift-eye`               | the lane at tt at -40 C and 105 C on its own codes, then on the other end's codes (design review S2) | about 50 min | every run finishes with its figures |
| `make powerup`                       | the input common mode after power-up against the start of calibration, tt, ss, ff and 12 mismatch samples | 1 min | every run finishes |
| `make sweep-duty`                    | the clock buffer's duty-cycle error on 30 mismatch samples and with a 10 ps source error at each corner | 25 min | every run finishes |
| `make datasheet RUN="..."`           | the datasheet's figure tables, `doc/datasheet_figures.rst`, from `build/signoff/*/spec/values.csv` of a run | 2 s | every row is read |
| `make ibis`                          | ngspice runs of rx_term with the CTLE input at tt, ss and ff, writing `ibis/etalon_rx.ibs` and its stored runs in `tests/cases/` | 5 s | every run succeeds and pyibis-ami reads the file |
| `make layout`                        | draws the pair in Magic, extracts it, merges its fingers and runs `signoff/eqlatch_pair.toml` | 8 min | the verdict is PASS or OPEN (OPEN today, the pair row at ss is pending) |
| `make layout-extract`                | the drawing and the merged extraction alone, into `build/layout/` | 10 s | the drawing matches its schematic |
| `make layout-png`                    | the layout picture, `doc/eqlatch_pair_layout.png` (needs `$PYTHON_EXE` with KLayout) | 20 s | the picture is written |
| `make test`                          | unit tests, the builds, `signoff run` on each configuration, the pending list | see section 9 | the verdict is PASS or OPEN |

## 2 Block diagram

The figure shows the data path, the tap wiring, the capture path and the clock path.

```
 padp/padn - rx_term - ctle -+- eqlatch E - cmllatch L1E - D1E - cmllatch R_E - cml2cmos - deser8 - d[0,2..14]
                             |   taps D1O, D1E, R_O
                             +- eqlatch O - cmllatch L1O - D1O ------------------ cml2cmos - deser8 - d[1,3..15]
                             |   taps D1E, D1O, R_E      +- cmllatch R_O
                             +- eqlatch X - cmllatch L1X - cmllatch R_X --------- cml2cmos - deser8 - e[7:0]
                                 taps as E, level DAC on
 ckinp/ckinn - clkbuf - CML clock to 3 eqlatch, 6 cmllatch - cml2cmos - clkdiv - ck2, ck4, wck
 bias - V_ref/R currents, always-on clock-path currents, constant-gm CTLE current, bias_ok
 decap - damped rail capacitance
```

The even branch decides bit 2k on the rising clock edge and the odd branch bit 2k+1 on the falling edge.
R_E, D1O and R_X change together after the falling edge and hold for 2 UI, so one rising edge of the CMOS
clock captures all three. Bit d[0] is the earliest bit of the word.

## 3 Blocks

Every leaf block is one hand-written SPICE subcircuit in `blocks/`, built from the PDK's devices alone:
nfet_01v8_lvt where CML speed needs it, nfet_01v8 and pfet_01v8, res_high_po, cap_mim_m3_1 and the PDK's
diodes. Each device carries junction areas, and estimated wire loads stand beside each instance at the
level above, except on the drawn pair, whose extracted capacitance replaces them. No behavioural source,
switch, delay or amplifier stands in or between the blocks. `slice/rx_slice.spice` and
`slice/eqlatch_pair.spice` only wire the leaf blocks together. The table lists the blocks of the lane run
with their supply currents at tt, measured by the `power` bench (one operating point of the whole slice
with a probe in each block's supply, codes at 0, extracted pair and schematic blocks, `signoff sim
signoff/etalon.toml power --corner tt`), which `make budget` also prints.

| Block      | Count | Function                                                                        | mA at tt, all instances |
|------------|-------|---------------------------------------------------------------------------------|-------------------------|
| rx_term    | 1     | 2 x 50 ohm to vcm, ESD diodes, 2/3 vdd divider with MIM decoupling              | 0.10                    |
| ctle       | 1     | one-stage CML CTLE, lvt pair, split tails, R parallel C degeneration            | 1.47                    |
| eqlatch    | 3     | CML latch with data, three tap pairs, trim and level DACs on the tracking tail  | 5.25                    |
| cmllatch   | 6     | CML slave and retiming latches L1 and R                                         | 8.30                    |
| clkbuf     | 1     | 100 ohm input termination and two CML stages                                    | 6.31                    |
| cml2cmos   | 4     | CML to CMOS for R_E, D1O, R_X and the clock                                     | 1.73                    |
| clkdiv     | 1     | TSPC divide by 2, 4 and 8, wck driver                                           | 0.23                    |
| deser8     | 3     | 1:8 TSPC tree deserialiser with output register on wck                          | 0.95                    |
| bias       | 1     | V_ref/R replica currents, always-on clock-path branch, constant-gm current, bias_ok | 0.86                |
| decap      | 1     | 56 pF of MOS gate behind 6.25 ohm                                               | 0.02                    |
| total      |       |                                                                                 | 25.22                   |

The port and device conventions below hold for every block.

| Item           | Convention                                                                       |
|----------------|----------------------------------------------------------------------------------|
| CML levels     | high at vdd, low at vdd - 0.4 V, so 400 mV single-ended                          |
| Bias inputs    | 50 uA at tt sourced into the block's own diode-connected nfet (ib, ick, igm)     |
| Codes          | CMOS levels, MSB first; tap2 and tap3 are sign and 4 bits, trim is sign and 5 bits |
| EQ_Latch phase | tracks while clkp is low, decides on the rising edge of clkp                     |
| Read instant   | 50 ps before the latch clock's differential crossing, for every summing-node figure (`benches/read_instant.spice`) |
| Tap polarity   | sign 0 lowers outp - outn by the weight when the tap's p input is high           |
| Bus ports      | x[4:0] is written x_4 .. x_0                                                     |
| Fingers        | a multi-finger transistor is one device with nf fingers and its total width, never a multiplier, so the PDK's mismatch model sees its whole area |

## 4 Drawn latch pair

The even and odd EQ_Latches with their tap inputs form the cell `eqlatch_pair`, the one block that is
drawn. `layout/eqlatch_pair.tcl` draws it in Magic from the PDK's devices, exactly as
`slice/eqlatch_pair.spice` and `blocks/eqlatch.spice` hold them. E and O are mirror images about the
centre line, the data and regeneration pairs are common-centroid, and only the devices with a drain or a
gate on a summing node sit in the core row next to the loads, so the summing nodes stay short. Magic's
extraction (capacitance only) writes every finger as a device of its own, and `layout/merge_fingers.py`
writes it back with each transistor as one device of nf fingers, as the schematic holds it, keeping every
extracted capacitor. Both `signoff/eqlatch_pair.toml` and `signoff/etalon.toml` simulate that netlist, so
every bench that instantiates the pair, the lane included, runs on the drawn latch, and the codes are
trained on it. The error latch X and every other block stay schematic. `make layout` draws, extracts and
runs the pair's configuration (DRC in the PDK's KLayout deck and in Magic's full rules, LVS in Netgen,
extraction and the pair row).

The table gives the pair's figures. Area, wiring and summing-node capacitance come from the extracted
layout (`make layout`). The settled share and the time constant come from the pair deck
(`benches/pair.sp`, `signoff run signoff/eqlatch_pair.toml` on the extracted pair and `signoff sim
signoff/eqlatch_pair.toml pair --schematic` on the schematic). The offset is the offset bench's threshold
distance from the idle value at trim code 0 with nominal devices, which includes the L1 kickback
hysteresis (`signoff sim signoff/etalon.toml offset --samples 0`, with and without `--schematic`). The
decision time is the regen bench's, a 5 mV input to the odd latch (`signoff sim signoff/etalon.toml regen
--corner ss`, with and without `--schematic`).

| Figure                                               | tt            | ss            | ff            | Limit or target     |
|------------------------------------------------------|---------------|---------------|---------------|---------------------|
| Area (um2), 130.14 by 119.25 um                      | 15638         |               |               | 10000 (plan)        |
| Extracted wiring capacitance, whole cell (fF)        | 1800          |               |               |                     |
| Summing node, outp and outn of each latch (fF)       | 29.8, 27.5    |               |               |                     |
| Tap 1 settled, pair row, extracted (%)               | 99.46         | 94.49         | 100.94        | 98 or more          |
| Tap 1 settled, schematic (%)                         | 100.55        | 98.63         | 100.53        | 99 (plan)           |
| Summing-node time constant, extracted (ps)           | 23.8          | 30.2          | 18.4          | 30 or less (plan)   |
| Summing-node time constant, schematic (ps)           | 16.7          | 21.6          | 12.5          |                     |
| Odd decision to D1O, regen bench, extracted (ps)     |               | 196.2         |               | 150 (settling rows) |
| Odd decision to D1O, regen bench, schematic (ps)     |               | 149.4         |               |                     |
| Threshold at trim 0, E and O, extracted (mV)         | 5.36, 4.29    | 5.33, 2.68    | 3.04, 4.72    |                     |
| Threshold at trim 0, E and O, schematic (mV)         | 2.68, 3.25    | 3.05, 3.51    | 3.23, 4.83    |                     |

DRC finds no error in either deck and LVS matches. The extracted pair misses its row at ss, the area
target, the time-constant target at ss and the 150 ps regeneration budget at ss, and each stands in
`signoff/pending`. Extraction slows both the tracking and the regeneration of the summing nodes, so at ss
the drawn tap-1 loop has less time than its row assumes. The outp node of each
latch carries 8.5% more capacitance than outn. Whether that sets the larger extracted thresholds was not
tested. The layout fault `layout_tap_contact` draws the substrate taps without their contact, and LVS
fails on it. The picture below is drawn from the built GDS by `make layout-png`.

![Drawn EQ_Latch pair](doc/eqlatch_pair_layout.png)

## 5 Logic

The logic in `rtl/` is synthesisable SystemVerilog on wck (187.5 MHz). Reset is asserted asynchronously
and released through a two-flop synchroniser, and bias_ok has its own synchroniser. The modules are listed
below.

| Module        | Function                                                                                   |
|---------------|--------------------------------------------------------------------------------------------|
| etalon_ctrl   | top level, code outputs in the slice's encodings, 16-to-32 widening with a 93.75 MHz strobe  |
| etalon_seq    | bring-up sequence, a time-out and a flag on every state before ready                        |
| etalon_ofscal | offset search per latch by a majority of 128 samples, with taps and level at 0              |
| etalon_sslms  | sign-sign LMS on taps 1 to 3 and the error level, from even samples whose decision is 1     |
| etalon_prbs   | PRBS7 and PRBS15 checker, locks on a non-zero state, counts against a free-running reference |
| etalon_regs   | register block with readback and override of every code                                     |

The sequence runs from reset through the states below. A state that times out raises its flag and stops
in FAILED, which the registers can read. READY has no timer.

| State  | Leaves when                                                        | Time-out (wck cycles) |
|--------|--------------------------------------------------------------------|-----------------------|
| BIAS   | bias_ok is asserted                                                | 65536                 |
| SETTLE | the settle count has passed, for the AC-coupled common mode        | the count itself      |
| CAL    | E, O and X are trimmed (a latch still one-sided at code 31 fails)  | 4096                  |
| HOLD   | a register write sets data present                                 | 262144                |
| LEVEL  | 64 updates of the error level                                      | 16384                 |
| ADAPT  | 1024 updates of every tap and the level, ending on their mean over the last 256 | 131072   |
| LOCK   | the checker locks                                                  | 4096                  |
| READY  | never                                                              | none                  |

Tap 1 is held at 0 without a flag when its update would take it below 0, because tap 1 has no sign.
The engines are pipelined for the slow corner. A word's samples reach the LMS and calibration counters two
cycles after d_q, each update or trim step acts three cycles after its window closes, the final LMS mean
takes 16 more cycles, and the error count trails the checked word by four cycles. A bring-up on the tt
model reaches ready 69586 cycles after reset.

The register map is given below. Registers are 16 bits wide. A write is staged for one cycle before it
takes effect, and reads arrive one cycle late.

| Address | Name     | Access | Contents                                                                       |
|---------|----------|--------|--------------------------------------------------------------------------------|
| 0x0     | CTRL     | rw     | [0] data present, [1] PRBS15, [2] restart, [3] clear errors (2 and 3 clear themselves) |
| 0x1     | STATUS   | ro     | [3:0] state (0 BIAS to 7 READY, 8 FAILED), [4] ready, [5] failed, [6] locked, [7] bias_ok |
| 0x2     | FLAGS    | ro     | [0] bias, [1] calibration time-out, [2] E, [3] O, [4] X beyond trim, [5] data, [6] level, [7] adaptation, [8] lock |
| 0x3     | OVERRIDE | rw     | [6:0] tap1, tap2, tap3, trim_e, trim_o, trim_x, lvl taken from the registers    |
| 0x4-0xA | TAP1 to LVL | rw  | a write sets the override value, a read gives the code at the port             |
| 0xB     | ERRORS   | ro     | bit errors since lock or clear, saturating                                     |
| 0xC     | SETTLE   | rw     | settle count, 20480 at reset (ten time constants of the 100 nF coupling)       |
| 0xD     | UPDATES  | ro     | LMS updates of the last stage                                                  |

The testbench in `tb/` links the C++ model through DPI into Verilator. It runs 17 self-checking cases:
bring-up to ready on PRBS7 and PRBS15 with the model of each corner (`tests/cases/model_*.params`, written
by the model bench), calibration that can't succeed (120 mV on E, -130 mV on X), bias_ok held low, the
settle count, data early, data late and data absent, an error burst at the checker, a zero line at the
checker, a dead level and the register override. An Icarus test drives every input unknown through reset
and counts unknown outputs. The training trace below comes from `make logic-trace` on the tt parameters.

![Training trace at tt](doc/training_trace.png)

### Place and route

`make flow` takes the RTL through the stock OpenROAD-flow-scripts in `$FLOW_HOME` on sky130hd, from
synthesis to detailed routing, with every output under `build/flow/`. Each stage times two Liberty corners
in one session, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a 5% early and late derate on
cell and net delays. The slow library is the hot ss view nearest the slice's ss corner (1.71 V, 105 C)
from below, and the fast one lies above the slice's ff corner (1.89 V, -40 C). The clock wck has a period
of 5.333 ns, 0.20 ns setup uncertainty and 0.05 ns hold uncertainty. The port budgets in
`flow/etalon_ctrl.sdc` are listed below.

| Ports                            | Counted from                     | Minimum (ns) | Maximum (ns) |
|----------------------------------|----------------------------------|--------------|--------------|
| d, e                             | wck at the port                  | 0.20         | 0.40         |
| reg_addr, reg_write, reg_wdata   | mean clock arrival at registers  | 0.10         | 2.00         |
| every output                     | mean clock arrival at registers  | 0.00         | 2.00         |
| rst_n, bias_ok                   | the port, without a clock        | no hold check | 2.00        |

The deser8 registers take wck ahead of the logic's clock tree, so d and e count from the port and the flow
must repair hold across the whole insertion delay at the fast corner. Their limits are the capture bench's
wck-to-q figures on the schematic (209.9 ps least at ff, 390.6 ps most at ss), rounded outward to 10 ps.
The host port and the outputs count from the mean clock arrival, because their other ends sit on the same
tree. rst_n and bias_ok each enter a two-register synchroniser.

The flow's own report stage writes the worst setup and hold path of each corner and the constraints in
force, and `flow/report.py` reads the figures from them and from the router's DRC report. The derate is
read back from the constraints that the final timing session held. The table gives the figures of the run
named below it.

| Figure                                   | Slow     | Fast     | Limit      |
|------------------------------------------|----------|----------|------------|
| Worst setup slack (ns)                   | 0.153    | 1.801    | 0 or more  |
| Worst hold slack (ns)                    | 0.261    | 0.084    | 0 or more  |
| Early and late derate applied (%)        | 5        |          | 5 or more  |
| Routing DRC violations                   | 0        |          | 0          |
| Logic cells, without tap and fill cells  | 4656     |          | printed    |
| Logic cell area (um^2)                   | 47280    |          | printed    |

The figures come from `signoff sim signoff/etalon.toml flow --corner tt --out build/rtl-flow`, on the
routed layout with the parasitics that OpenRCX extracted in the flow's last stage. The die is 345 um
square at 35% starting utilisation and 50% placement density, and it ends at 41% with the repair
buffers. Global routing cuts the capacity of met1 by half (`flow/fastroute.tcl`), which sends long wires
to met2 and met3 and leaves the detailed router fewer shorts to clear. That run took 888 s of wall
time and 1522 s of CPU time with two threads on a shared machine. Pin access (2 min before global
routing and 2.7 min again before detailed routing) and seven detailed-routing passes took most of it.

Setup is met at both corners. The slow corner's worst path runs from the PRBS15 bit through the
reference select, the word compare and the clean-word count of etalon_prbs (0.153 ns). The read
multiplexer of etalon_regs follows (0.219 ns), because the host port leaves it 2 ns less than a path
between registers. The engines keep every carry chain to four bits a cycle, and their worst paths are
0.292 ns in etalon_sslms, 0.293 ns in etalon_ofscal and 0.364 ns in etalon_seq. These per-module figures
come from the same run's final layout and SPEF, timed again at the slow corner alone. The word inputs
hold with 0.320 ns to spare at the fast corner.

## 6 Model

The C++17 model in `model/` holds the slice as its designer draws the link. The transmitter sends PRBS7 or
PRBS15 through its FIR (0.834, -0.166). The channel is the pulse response at the pads from one transient
of the bench channel with the corner's rx_term, and the CTLE is the rational transfer function fitted to
its AC response, applied to the pulse exactly for a piecewise-linear input, then compressed by a tanh
fitted to the transistor CTLE output of the same transient. The slow transfer sweep runs with the
degeneration in circuit, so it never sees the input pair compress at high frequency. Each latch is its
tracked gain with tanh compression, its offset, its DAC weights per code (tap 1 also on bit n-3, the part
not settled), Gaussian noise and a comparator fed by its own earlier decisions. The sampler reads the CTLE output at the
clock phase plus the clock insertion to the read instant less the summing-node lag. The noise (1.5 mV rms)
and random jitter (0.015 UI rms) are stated settings. The model bench (`model`) measures every figure from
the corner's own transistor runs (`lane/characterise.py`, 233 CPU seconds at ss with the drawn pair in
`signoff sim signoff/etalon.toml model --corner ss`), writes the parameter file, trains the RTL on it in
Verilator and prints the eye, the horizontal eye at 1e-12 and the 19 dB BER, the last two by a
statistical method (equiprobable bits, no DFE error propagation). The same bench checks each tap in the
slice's own wiring against its block weight (rows tap1_insitu to tap3_insitu). The front, latch and clock
decks run side by side, and the settle and in-situ decks start once the latch deck has given the common
mode and DAC tables. No more than three ngspice runs of one bench are live at once, each on one thread,
and `ETALON_DECK_JOBS=1` or `2` allows fewer. The lane bench repeats the characterisation and training
itself, then runs the transistor slice with the trained codes and phase.

The same CTLE and latch classes, built with g++ as `etalon_rx.so` behind AMI_Init and AMI_GetWave, are the
IBIS-AMI receiver. Init applies the CTLE to the impulse response and sets the DFE codes from its cursors,
and GetWave recovers the clock, runs the three-tap DFE and adapts the codes by the logic's sign-sign LMS.
The corner's parameter file is compiled in and chosen by the AMI parameter `corner`. The lane bench runs
the shipped object under pyibis-ami on the pulse that it characterised and prints `ami_eye_mv` and
`ami_eye_err_pct`. The IBIS-AMI receiver document in `doc/` gives its parameters, its adaptation schedule
and its input checks.

## 7 Operating conditions

The supply is 1.8 V +- 5% and the temperature range -40 to 105 C. The corners are tt (1.8 V, 27 C), ss
(1.71 V, 105 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low).
Offset calibration must run with the line idle, so the far end must hold electrical idle from power-up
until the data present bit is written. The bench environment of every lane run, which is not part of the
IP, is listed below.

| Item        | Value                                                                                  |
|-------------|----------------------------------------------------------------------------------------|
| Transmitter | PRBS7 (seed 90) as PWL from differential zero, 800 mVppd into 100 ohm, 50 ohm a side, 60 ps edges, taps (0.834, -0.166), 200 fF pad |
| Channel     | RLGC ladder with skin and dielectric loss and two connectors, 16.25 dB at 1.5 GHz without pads, bulk delay in a lossless line |
| Coupling    | 100 nF a side on the board                                                             |
| Package     | 1 nH and 10 mohm in vdd and in vss                                                     |
| Aggressor   | 15 mA steps between on-chip vdd and vss with 500 ps edges, on wck                      |
| Clock       | 1.5 GHz, 600 mVppd into 100 ohm, 50 ohm a side, 80 ps edges, phase trained on the model |


## 8 Results

Every transistor figure below was simulated in ngspice with the PDK's models, with the extracted
EQ_Latch pair (its merged netlist) and every other block, the error latch X included, on its schematic.
Figures from the C++ model say so. They come from one run of `make test` (the CI command, `signoff run` on
each configuration) in a clean clone. Each lane run characterised its corner,
trained the RTL on that corner's model in Verilator, and then sent 320 bits of PRBS7 through the
transistor slice with the trained codes and phase, of which 272 were compared at the 16-bit word after the
first 15 ns. A run of a few hundred bits shows no low error rate, and ngspice's devices are silent in
transient, so no noise or jitter is in the transistor runs. The table lists the lane's figures.

| Figure                                            | tt     | ss     | ff     | Limit                 |
|---------------------------------------------------|--------|--------|--------|-----------------------|
| Bits compared at the 16-bit word (320 sent)       | 272    | 272    | 288    | 256 or more           |
| Bit errors                                        | 0      | 0      | 0      | 0                     |
| Summing-node eye at the read instant (mV)         | 246.7  | 236.8  | 231.6  | 35 or more at ss      |
| Model eye with the same codes and phase (mV)      | 336.7  | 347.8  | 293.6  | 35 or more            |
| Model eye against the lane's (%)                  | 36.5   | 46.9   | 26.8   | 20 or less            |
| ISI left after the DFE, taps 1, 2, 3 (mV)         | -7.6, 9.4, 7.5 | -15.2, 4.4, 15.9 | -2.6, 8.0, 4.2 | printed only |
| Error word against X's tracked sign (mismatches)  | 47 of 113 | 21 of 114 | 60 of 125 | 0 of 64 or more |
| Error word against X's resolved output            | 0 of 126 | 17 of 125 | 0 of 131 | printed only    |
| Bounce of the weaker rail (mVpp)                  | 59.9   | 199.7  | 59.3   | 54 or more            |
| Energy per bit, every block (pJ)                  | 16.1   | 12.8   | 20.6   | 30 or less at tt      |
| Trained tap1, tap2, tap3, level codes             | 8, -4, -6, 18 | 12, -2, -10, 20 | 5, -4, -4, 15 | |
| Trained clock phase (ps)                          | 458.3  | 125.0  | 458.3  |                       |
| CPU seconds per simulated bit (transistor deck)   | 1.99   | 2.51   | 2.33   | benchmark only        |

The eye is the lowest 1 less the highest 0 of the even and odd summing nodes at the read instant. The
error word is compared outside a 10 mV guard band. X resolves to 1 on tracked values down to about -50 mV,
so the compare against its tracked sign fails while its own output reaches the word intact. At ss the
resolved compare also missed 17 of 125 bits and the rail bounce reached 199.7 mVpp in this run, which was
not looked into. The figure below shows the even summing node of an earlier tt run of `make lane`, on the
schematic pair with the codes of that time.

![Even summing node at tt](doc/eye_tt.png)

The table lists the model bench's figures from the same run. The horizontal eye and the 19 dB BER are
estimates from the model with 1.5 mV rms noise and 0.015 UI rms random jitter (equiprobable bits, no DFE
error propagation), floored at 1e-40.

| Figure                                      | tt     | ss     | ff     | Limit                 |
|---------------------------------------------|--------|--------|--------|-----------------------|
| Model eye after training (mV)               | 336.7  | 347.8  | 293.6  | 35 or more            |
| Horizontal eye at 1e-12, estimate (UI)      | 0.660  | 0.597  | 0.704  | 0.30 or more, stretch |
| log10 BER with the 19 dB channel, estimate  | -40    | -40    | -40    | -12 or less, stretch  |
| Tap 1, 2, 3 in the slice's wiring against the block weight (%) | 0.47, 1.45, 0.42 | 1.65, 0.38, 4.32 | 0.19, 1.94, 0.74 | 10 or less |

The table lists the block rows from the same run.

| Row             | Bench     | Figure                                       | Value                          | Limit          |
|-----------------|-----------|----------------------------------------------|--------------------------------|----------------|
| ctle_peaking    | ctle      | peaking at 1.5 GHz over DC (dB)              | 8.28 at ss                     | 7 or more      |
| tap1_max        | tap1      | tap-1 weight at code 31 (mV)                 | 136.1 at ss                    | 120 or more    |
| tap1_zero       | tap1      | tap-1 weight at code 0 (mV)                  | 0.17 at ss                     | 1 or less      |
| tap1_codes      | tap1      | codes measured                               | 32 at ss                       | 32             |
| tap1_monotonic  | tap1      | non-monotonic steps                          | 0 at ss                        | 0              |
| offset_residual | offset    | worst residual after trim, 30 samples (mV)   | 7.75 at tt (sample 17)         | 12 or less     |
| return_loss     | term      | worst RL, 10 MHz to 1.5 GHz (dB)             | 21.9, 18.6, 19.2 at tt, ss, ff | 12 or more     |
| channel_loss    | channel   | bench channel at 1.5 GHz (dB)                | 16.25                          | 16.0 to 16.5   |
| read_instant    | readpoint | static input at the read instant (%)         | 1.52, 3.68, 0.43 at tt, ss, ff | 5 or less      |
| tap1_settled    | settle    | tap 1 settled at the read instant (%)        | 99.46, 94.49, 100.94           | 99 or more     |
| logic_failures  | logic     | failed checks                                | 0                              | 0              |
| logic_cases     | logic     | cases run                                    | 17                             | 4 or more      |
| logic_unknowns  | logic     | unknown output bits after reset              | 0                              | 0              |

The IBIS file `ibis/etalon_rx.ibs` describes the two pads as a differential pair with one Input model.
Its GND Clamp and POWER Clamp tables split each 50 ohm termination into 3R to ground and 1.5R to vdd, each
with the ESD diode of its own rail, so the two tables add up to the transistor I-V of the pad in the
differential half circuit. C_comp is the pad capacitance at 1.5 GHz with the CTLE input attached, which
adds about 145 fF to the 200 fF of pad and ESD. The `ibis` bench reads the file with pyibis-ami and
compares the corner's column with the schematic rx_term and ctle at the same corner. The table lists
its figures from `signoff sim signoff/etalon.toml ibis --corner tt` (and ss, ff), which were run outside the
`make test` run above.

| Row        | Figure                                                      | tt      | ss      | ff      | Limit      |
|------------|-------------------------------------------------------------|---------|---------|---------|------------|
| ibis_rterm | termination of the IBIS tables against the transistors' (%) | 0.0018  | 0.0031  | 0.0002  | 5 or less  |
| ibis_ccomp | C_comp against the pad capacitance at 1.5 GHz (%)           | 0.0014  | 0.0007  | 0.0008  | 10 or less |
|            | transistor termination at 10 MHz (ohm)                      | 49.91   | 58.40   | 42.10   |            |
|            | transistor pad capacitance at 1.5 GHz (fF)                  | 345.74  | 354.55  | 333.46  |            |

The rows read_instant, tap1_settled, tap1_insitu to tap3_insitu, lane_error_path and lane_error_compared are
the project's own, beside the specification's. The planted faults are tap-1 code bits swapped in the
EQ_Latch (schematic and drawing), the CTLE's degeneration capacitor across its outputs, a sign slip in the
tap-2 LMS update and substrate taps drawn without their contact in the pair. Each failed its check in the same run. The block bench figures behind the design review and the crossed
corners are kept in `doc/`. The channel's loss is plotted below.

![Bench channel insertion loss](doc/channel_loss.png)

## 9 Status

The even and odd EQ_Latches are drawn and extracted, and every bench that measures them, the lane
included, runs on the extracted pair. The other blocks are schematics. Every row and part of the
specification that is not met or not built stands in `signoff/pending` with its reason, and `make test`
prints that list. The rows still missed are the pair's tap-1 settling at ss (94.49% against 98%, and the
project's 99% row), model_eye and lane_error_path. Extraction added 27.5 to 29.8 fF to each summing node,
against the 10 fF estimate, which slows both tracking and regeneration at ss, so the pair also misses the
plan's area, its 30 ps time constant at ss and the 150 ps regeneration budget that the settling rows
assume. The OpenROAD flow routes the logic without a violation and meets setup and hold at both corners
(section 5). The long sweeps are recorded in the sweeps document. Crossed
corners were run once outside CI, before the pair was drawn and before the cmllatch and latch-tail changes,
and are not rerun. No compliance with a standard is claimed, and the channel is the project's own model.

That run of `make test` (commit 42b7dc8) took 42 min 54 s of wall time and 174 CPU minutes on 8 cores,
builds and unit tests included, over the 30 minutes aimed at, because the lane on the extracted pair costs
2 to 2.5 CPU seconds a bit. The design review table and the design notes, both in `doc/`, hold the review findings
with their runs and every design failure met so far.
