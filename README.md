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

They need the tools below. `make` builds its own Python environment in `.venv` from `requirements.txt`,
and `.ci/run` installs each missing tool that Debian serves by its own package and stops with a message
naming any other. Only a run of `signoff run` whose last line reads `SIGNOFF PASS` is signed off. At
present the run ends `SIGNOFF OPEN`, because the rows and parts listed in `signoff/pending` are still open.

| Tool                        | Version run here   | Where it comes from                                                   |
|-----------------------------|--------------------|-----------------------------------------------------------------------|
| signoff                     | 1.6c               | the sign-off command, on PATH; no registry serves it                  |
| ngspice                     | 45                 | its own release; Debian 13 serves 44, which `.ci/run` refuses         |
| Magic                       | 8.3.629            | its own release; Debian 13 does not serve it                          |
| Netgen                      | 1.5.321            | its own release; `.ci/run` installs Debian's `netgen-lvs` if missing  |
| KLayout                     | 0.30.8             | Debian's `klayout` if missing                                         |
| Verilator                   | 5.046              | its own release; `.ci/run` installs Debian's `verilator` if missing   |
| Icarus Verilog              | 13.0               | its own release; `.ci/run` installs Debian's `iverilog` if missing    |
| g++, make                   | 12.4, 4.4.1        | Debian                                                                |
| Python                      | 3.11.7             | `python3` on PATH with its venv module (pyenv on this machine)        |
| OpenROAD-flow-scripts       | openroad 26Q2, Yosys 0.69 | at `$FLOW_HOME`, with openroad and yosys on PATH; no registry serves it |
| SKY130 PDK                  | sky130A            | at `$PDK_ROOT`; no registry serves it                                 |
| Python packages             | `requirements.txt` | PyPI, into `.venv`                                                    |

The older Debian builds of Netgen, Verilator and Icarus Verilog have not been run with the project.

The table lists every make target with where its results land and with the exit status, wall time and
CPU time (user and system) of one run from a fresh clone with an empty HOME on this 8-core machine, at
commit 56701ef, or 5285210 for `make ami-check`, `model-params`, `budget`, `powerup`,
`sweep-offset-drift` and `sweep-duty` (the later commit changed only the CTLE fault's check and the
datasheet target's message). Each command ran in a clone of its own, except `make model-test`, `ami`, `ibis`,
`logic-train`, `logic-trace`, `layout-extract`, `layout-png` and `datasheet`, which ran one after another
in one clone in that order, so each found what the ones before it had built. The first command in a clone
builds the Python environment, the model, the logic bench, the drawn pair and the AMI view (about 2.5 CPU
minutes). The runs shared the machine with others, up to about 12 runs on 8 cores, so their CPU times are
up to about a third high. `signoff sim` writes `spec/table.md` and `spec/values.csv` under its folder and
exits 1 while any row of its bench is missed or unmeasured, pending or not, and make then exits 2.

| Command | Does | Results land in | Exit status | Wall (min) | CPU (min) |
|---|---|---|---|---|---|
| `make lane CORNER=tt` | characterises the corner, trains the logic on the model, runs the transistor lane and compares | `build/signoff/etalon.sim.lane/` | 2 (lane_error_path missed) | 16.3 | 17.6 |
| `make bench BLOCK=eqlatch CORNER=ff` | one bench (`BLOCK` is the bench's name, such as `term` or `model`) | `build/signoff/etalon.sim.BLOCK/` | 0 | 15.7 | 14.6 |
| `make logic` | Verilator bench with the model and the Icarus reset test, then `make flow` | `build/logic/`, `build/flow/` | 0 | 16.2 | 34.8 |
| `make flow` | the logic through OpenROAD-flow-scripts on sky130hd to routed layout (`FLOW_CORES` threads, 4 by default), routed again only when the RTL or a flow setting is newer, then its figures | `build/flow/` | 0, inside `make logic` |  |  |
| `make logic-train CORNER=tt` | training on one corner's committed model parameters | `build/logic/train_tt.txt` | 0 | 1.6 | 1.6 |
| `make logic-trace` | the training trace plot | `doc/training_trace.png` | 0 | 0.3 | 0.3 |
| `make model-test` | unit tests of the C++ model | `build/model/` | 0 | 0.3 | 0.3 |
| `make ami` | the IBIS-AMI object with its .ami and IBIS files | `build/ami/` | 0 | 0.2 | 0.2 |
| `make ami-check CORNER=tt` | the shipped object under pyibis-ami on the corner's pulse, against the newest lane run at that corner, which it runs first when there is none | `build/signoff/ami-check.tt/` and the terminal | 0 | 19.2 | 18.6 |
| `make model-check CORNER=tt` | the model bench at one corner (the CTLE fault's check) | `build/model-check/` | 0 in CI's fault run |  |  |
| `make model-params` | the model bench at tt, ss and ff, copying each parameter file to `tests/cases/` | `build/signoff/etalon.sim.model/`, `tests/cases/` | 0 | 22.4 | 30.6 |
| `make budget CORNER=tt` | link and power budget from the pulse, tap1 and power benches | `build/budget/` and the terminal | 2 (h1/h0 0.10, plan-M1-h1-ratio) | 22.4 | 18.9 |
| `make crossed` | every block bench once at the four crossed corners, outside CI, one at a time | `build/crossed/` | the same 52 runs made six at a time at commit 90d523f: none failed (crossed corners document, section 8) | about 20 | about 84 |
| `make sweep` | every sweep below and the phase, 19 dB channel and bathtub runs, at most three decks at a time (sweeps document) | `build/sweep/`, `doc/bathtub.png` | not run (about 5 h) |  |  |
| `make sweep-offset-drift` | offset trims found at one temperature end and read at the other, rerun only when the circuit is newer | `build/sweep/offset-*` | 0 | 6.6 | 8.4 |
| `make sweep-drift-eye` | the lane at tt at -40 C and 105 C on its own codes, then on the other end's codes (design review S2) | `build/sweep/drift-*` | not run (about 50 min) |  |  |
| `make powerup` | the input common mode after power-up against the start of calibration, tt, ss, ff and 12 mismatch samples | `build/sweep/powerup-*` | 0 | 3.8 | 3.5 |
| `make sweep-duty` | the clock buffer's duty-cycle error on 30 mismatch samples and with a 10 ps source error at each corner | `build/sweep/duty-*` | 0 | 25.5 | 51.4 |
| `make sweep-pvt` | the transistor lane trained at each of 27 points of process, supply and temperature, eight at a time | `build/sweep/pvt*`, `doc/pvt_table.rst`, `doc/pvt_eye.png` | 2 in a fresh clone at commit 3df053a: all 27 points ran through, 3 made word errors (sweeps document, section 9) | about 50 | about 310 in the lane runs; the builds not measured |
| `make datasheet RUN="..."` | the datasheet's figure tables from `build/signoff/*/spec/values.csv` of a run | `doc/datasheet_figures.rst` | 2 before any run (no values); 0 after `make test` | 0.0 | 0.0 |
| `make ibis` | ngspice runs of rx_term with the CTLE input at tt, ss and ff | `ibis/etalon_rx.ibs`, `tests/cases/` | 0 | 1.2 | 1.1 |
| `make layout` | draws the pair in Magic, extracts it, merges its fingers and runs `signoff/eqlatch_pair.toml` (OPEN, the pair row at ss is pending) | `build/layout/`, `build/signoff/eqlatch_pair/` | 0 | 4.3 | 14.4 |
| `make layout-extract` | the drawing and the merged extraction alone | `build/layout/` | 0 | 0.2 | 0.2 |
| `make layout-png` | the layout picture (needs `$PYTHON_EXE` with KLayout) | `doc/eqlatch_pair_layout.png` | 0 | 0.0 | 0.0 |
| `make test` | unit tests, the builds, the routed logic, `signoff run` on each configuration in turn, the pending list | `build/signoff/*/`, `build/signoff-*.log` | 0 (SIGNOFF OPEN on both), as `.ci/run` at commits 90d523f and a2ab4c9 | 44.6 and 53.5 | 195.3 and 227.0 |

## 2 Block diagram

The figure shows the data path, the tap wiring, the capture path and the clock path.

```
 padp/padn - rx_term - ctle -+- eqlatch E - cmllatch L1E - D1E - cmllatch R_E - cml2cmos - deser8 - d[0,2..14]
                             |   taps D1O, D1E, R_O
                             +- eqlatch O - cmllatch L1O - D1O ------------------ cml2cmos - deser8 - d[1,3..15]
                             |   taps D1E, D1O, R_E      +- cmllatch R_O
                             +- eqlatch X - cmllatch L1X - cmllatch R_X --------- cml2cmos - deser8 - e[7:0]
                                 taps as E, level DAC on
 ckinp/ckinn - clkbuf - CMOS phases ckp/ckn to 3 eqlatch, 6 cmllatch, 2 rclock
                        - clock at the data level - cml2cmos - clkdiv - ck2, ck4, wck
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
signoff/etalon.toml power --corner tt` in a fresh clone at commit 3df053a), which `make budget` also prints.

| Block      | Count | Function                                                                        | mA at tt, all instances |
|------------|-------|---------------------------------------------------------------------------------|-------------------------|
| rx_term    | 1     | 2 x 50 ohm to vcm, ESD diodes, 2/3 vdd divider with MIM decoupling              | 0.10                    |
| ctle       | 1     | one-stage CML CTLE, lvt pair, split tails, R parallel C degeneration            | 1.47                    |
| eqlatch    | 3     | CML latch with data, three tap pairs, trim and level DACs, cut by local drivers | 12.10                   |
| cmllatch   | 6     | CML slave and retiming latches L1 and R                                         | 7.58                    |
| rclock     | 2     | late-opening track clock of the retiming latches                                | 0.61                    |
| clkbuf     | 1     | 100 ohm input DC-coupled at 1.5 V common mode, CML stage, converters and inverters to rail-to-rail phases | 7.04                    |
| cml2cmos   | 4     | CML to CMOS for R_E, D1O, R_X and the clock                                     | 1.71                    |
| clkdiv     | 1     | TSPC divide by 2, 4 and 8, wck driver                                           | 0.23                    |
| deser8     | 3     | 1:8 TSPC tree deserialiser with output register on wck                          | 0.83                    |
| bias       | 1     | V_ref/R replica currents, always-on clock-path branch, constant-gm current, bias_ok | 0.86                |
| decap      | 1     | 56 pF of MOS gate behind 6.25 ohm                                               | 0.00                    |
| total      |       |                                                                                 | 32.53                   |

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

The pair's figures (area, wiring and summing-node capacitance, settled share, time constant, decision
time and thresholds, extracted against schematic) are tabled in the datasheet, section 8.1.

DRC finds no error in either deck and LVS matches. The extracted pair misses its row at ss (97.64%
against 98%, `signoff run signoff/eqlatch_pair.toml` on the tree of commit 067e8a4), the area target
and the 150 ps regeneration budget at ss (174.5 ps), and each stands in `signoff/pending`. Extraction
slows both the tracking and the regeneration of the summing nodes, so at ss the drawn tap-1 loop has
less time than its row assumes. The layout fault `layout_tap_contact` draws the substrate taps without their contact, and LVS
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
| etalon_ofscal | offset trim per latch, walked out to the crossing and back, ending mid-band, taps and level at 0 |
| etalon_sslms  | sign-sign LMS on taps 1 to 3 and the error level, from even samples whose decision is 1     |
| etalon_prbs   | PRBS7 and PRBS15 checker, locks on a non-zero state, counts against a free-running reference |
| etalon_regs   | register block with readback and override of every code                                     |

The sequence states with their time-outs and the register map are given in the datasheet (sections 4
and 5). Tap 1 is held at 0 without a flag when its update would take it below 0, because tap 1 has no
sign.

The testbench in `tb/` links the C++ model through DPI into Verilator. It runs 17 self-checking cases:
bring-up to ready on PRBS7 and PRBS15 with the model of each corner (`tests/cases/model_*.params`, written
by the model bench), calibration that can't succeed (120 mV on E, -130 mV on X), bias_ok held low, the
settle count, data early, data late and data absent, an error burst at the checker, a zero line at the
checker, a dead level and the register override. A second bench, in Icarus, runs etalon_ofscal alone
around a latch whose threshold moves half a band toward its previous decision. It checks two worked
cases, sweeps offsets of -140 to 140 mV with bands of 0, 8 and 14 mV and requires the summing node to end
within one trim step of the middle of the band, and checks the flag for an offset past the range and
for a band wider than it. An Icarus test drives every input unknown through reset and counts unknown
outputs. The training trace below comes from `make logic-trace` on the tt parameters.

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
read back from the constraints that the final timing session held. The flow's rows are tabled in the
datasheet (section 6.5) and summarised in section 8. The die is 345 um square at 35% starting utilisation
and 50% placement density, and it ends at 41% with the repair buffers. Global routing cuts the capacity of
met1 by half (`flow/fastroute.tcl`), which sends long wires to met2 and met3 and leaves the detailed router
fewer shorts to clear. `make test` routes the logic first, on every core up to eight (`FLOW_CORES`), and
the flow bench then reads the figures of that routed result. In the clean-clone CI run at commit 160c1c2
the route took 438 s of wall time and 1515 s of CPU time on eight threads, with the same slacks and cell
count as the earlier run on four threads at commit 438cbd5 (551 s and 1408 s). Pin access, which runs
twice, and seven detailed-routing passes take most of it.

Setup is met at both corners. In the clean-clone CI run at commit 1050556 the worst setup path is the
host port's read of etalon_regs at the slow corner (reg_addr to the read data register, 0.099 ns), because
the host port leaves it 2 ns less than a path between registers, and the worst hold slack is 0.077 ns at
the fast corner. The engines keep every carry chain to four bits a cycle. Timed again at the slow corner
alone from the final layout and SPEF of the routed result at commit 438cbd5, before the offset search
walked back, their worst paths were 0.292 ns in etalon_sslms, 0.293 ns in etalon_ofscal and 0.364 ns in
etalon_seq, and the word inputs held with 0.320 ns to spare at the fast corner.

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
the corner's own transistor runs (`lane/characterise.py`, 262 CPU seconds at ss with the drawn pair in the
clean-clone `make test` at commit 90d523f), writes the parameter file, trains the RTL on it in
Verilator and prints the eye, the horizontal eye at 1e-12 and the 19 dB BER, the last two by a
statistical method (equiprobable bits, no DFE error propagation). The same bench checks each tap in the
slice's own wiring against its block weight (rows tap1_insitu to tap3_insitu). The front, latch and clock
decks run side by side, and the settle and in-situ decks start once the latch deck has given the common
mode and DAC tables. No more than three ngspice runs of one bench are live at once, each on one thread,
and `ETALON_DECK_JOBS=1` or `2` allows fewer (`make test` sets 1). The lane bench characterises and trains
in the same way, then runs the transistor slice with the trained codes and phase. The lane and model
benches share no results, so each characterises its corner itself, in `make test` as when run alone.

The same CTLE and latch classes, built with g++ as `etalon_rx.so` behind AMI_Init and AMI_GetWave, are the
IBIS-AMI receiver. Init applies the CTLE to the impulse response and sets the DFE codes from its cursors,
and GetWave recovers the clock, runs the three-tap DFE and adapts the codes by the logic's sign-sign LMS.
The corner's parameter file is compiled in and chosen by the AMI parameter `corner`. The lane bench runs
the shipped object under pyibis-ami on the pulse that it characterised and prints `ami_eye_mv` and
`ami_eye_err_pct`. The IBIS-AMI receiver document in `doc/` gives its parameters, its adaptation schedule
and its input checks.

## 7 Operating conditions

The operating conditions, the idle line that calibration needs and the bench environment of every lane
run are given in the datasheet (section 2).

## 8 Results

The table summarises the rows of one run of `make test` (the CI command, `signoff run` on each
configuration) in a clean clone at commit f2e871e, which gave the same figures as the runs at commits
1050556 and a36600a. Every transistor figure was simulated in ngspice with the PDK's models, on the
extracted EQ_Latch pair (its merged netlist) with every other block, the error latch X included, on its
schematic. Each lane run characterised its corner, trained the RTL on that corner's model in Verilator
and sent 320 bits of PRBS7 through the transistor slice with the trained codes and phase, and the bits
after the word locked were compared at the 16-bit word. A few hundred bits show no low error rate, and no
noise or jitter is in the transistor runs. The model's horizontal eye and 19 dB rate are estimates with
1.5 mV rms noise and 0.015 UI rms random jitter. Every row with its limit, source and run is in the
datasheet (section 6), which is written from the run's `spec/values.csv` by `make datasheet`. That run
ended SIGNOFF OPEN on both configurations. Its figures are those of the run at commit c2f7dae, except for
the offset residual and the logic, which changed with the offset search, and the lane at ss_rclow. There
the longer search moved the model's training onto other noise draws, tap 2 came out at -3 instead of -4,
and the word never aligned with the PRBS, where the earlier run compared 226 bits with 19 wrong.

| Figure                                                  | tt            | ss            | ff            | ff_hot        | ss_rclow      | Limit            | Source          |
|---------------------------------------------------------|---------------|---------------|---------------|---------------|---------------|------------------|-----------------|
| Bit errors at the word, of bits compared                | 0 of 272      | 0 of 272      | 0 of 272      | 0 of 272      | no alignment  | 0 of 256 or more | transistor lane, open at ss_rclow |
| Summing-node eye at the read instant (mV)               | 279.5         | 224.2         | 246.3         | 223.8         | 189.0         | 35 or more at ss | transistor lane |
| Model eye after training, against the lane (%)          | 8.2           | 32.7          | 8.6           | 5.5           | 30.1          | 20 or less       | model, open at ss and ss_rclow |
| Shipped AMI object's eye, against the lane (%)          | 3.7           | 31.4          | 6.0           |               |               | 20 or less       | AMI under pyibis-ami, open at ss |
| Energy per bit (pJ)                                     | 20.4          | 16.4          | 25.6          | 20.4          | 19.8          | 30 or less at tt | transistor lane |
| Bounce of the weaker rail (mVpp)                        | 80.2          | 79.9          | 79.5          | 72.8          | 75.0          | 54 or more       | transistor lane |
| e against the sign of X's tracked value (mismatches)    | 3 of 96       | 11 of 104     | 2 of 86       | 0 of 92       | no compare    | 0                | transistor lane, open |
| Tap 1 settled at the read instant, pair deck (%)        | 99.80         | 97.64         | 100.72        | 98.80         | 98.97         | 98 (plan 99)     | extracted pair, open at ss |
| Tap 1 settled, D1O from O's own decision (%)            | 100.42        | 86.86         | 100.82        | no figure     | no figure     | 98               | extracted pair, open |
| Static input lost at the read instant (%)               | 2.47          | 8.39          | 0.20          | 3.61          | 4.03          | 5 or less        | extracted pair, open at ss |
| D1O swing while transparent, against 400 mV (%)         | -2.75         | -9.69         | +1.33         | -7.25         | -7.67         | within 5         | extracted pair's load, open |
| Tap moves in the slice against the block, worst tap (%) | 1.19          | 1.17          | 1.45          | 3.25          | 7.16          | 10 or less       | extracted pair  |
| CTLE peaking at 1.5 GHz (dB)                            |               | 8.31          |               |               |               | 7 or more        | schematic       |
| Tap 1 at full code (mV)                                 |               | 164.8         |               |               |               | 120 or more      | extracted pair  |
| Offset after trim, worst of 30 samples (mV)             | 10.54         |               |               |               |               | 12 or less       | extracted pair  |
| Return loss, 10 MHz to 1.5 GHz (dB)                     | 21.9          | 18.6          | 19.2          | 20.6          | 20.3          | 12 or more       | schematic       |
| IBIS termination and C_comp against the transistors (%) | 0.002, 0.001  | 0.003, 0.001  | 0.000, 0.001  |               |               | 5 and 10 or less | IBIS file       |
| Horizontal eye at 1e-12 (UI)                            | 0.642         | 0.586         | 0.697         | 0.685         | 0.681         | 0.3 or more      | model estimate  |
| Routed logic, worst setup and hold slack (ns)           | 0.099, 0.077  |               |               |               |               | 0 or more        | OpenROAD, slow and fast |
| Logic bench and reset test failures                     | 0 of 24 cases |               |               |               |               | 0                | Verilator, Icarus |

On the schematic pair the same benches meet the lane's rows at every corner: no word error in 272 bits
and the model within 2.6 to 9.2% of the lane (signoff sim `--schematic` on the trees of commits 3a9fcfa
with the kept cut and 1ab3247). On the drawn pair the DAC source nodes and the local cut and regeneration
drivers carry enough wire that, at ss and ss_rclow, the tap currents return late after each regeneration
and the decision follows a node that moves after the read instant (design notes 17.13). The planted
faults (tap-1 code bits swapped in the EQ_Latch schematic and drawing, the CTLE's degeneration capacitor
across its outputs, a sign slip in the tap-2 LMS update and substrate taps drawn without their contact in
the pair) each failed its check in the same run, the CTLE fault through the model bench at tt (`make
model-check`). The
channel's loss is plotted below.

![Bench channel insertion loss](doc/channel_loss.png)

## 9 Status

The whole specification is built at the three corners on which the lane was first met. The even and odd
EQ_Latches are drawn and extracted, and every bench that measures them, the lane included, runs on the
extracted pair. The other blocks are schematics. The latch clock is made of rail-to-rail CMOS phases, and
each EQ_Latch regenerates on the phase's own edge and its own tail and cuts its summing currents through
two inverters of its own about 50 to 85 ps later on the schematic (design notes, section 17). The drawing
of the pair predates that clock and has only been resized, and on it the lane's word never aligns with
the PRBS at ss_rclow while it makes no error at the other four corners. Every row not met stands in `signoff/pending` with
the figure of the run above and its reason, and `make test` prints that list. At the five corners the rows
still missed are:

- the lane's word errors and bit count at ss_rclow, and the model's and the AMI object's eye against the
  lane's at ss and ss_rclow, on the drawn pair;
- the static input read at the read instant at ss, and the cmllatch's transparent swing into the drawn
  pair;
- the pair's tap-1 settling at ss (97.64% against 98%, and the plan's 99%), and tap 1 settled with D1O
  from O's own decision;
- the error path's compare against X's tracked value;
- the EQ_Latch threshold against the tap weight, and E's own decision in its tap 2;
- the cut's edge at the switch gates, and the off-branch share at ss_rclow;
- the odd decision's delay to D1O;
- the capture bench at ff.

Plan targets missed on the schematic or the drawn pair, the open review findings and the crossed corners
stand there too. The sweeps document records every long run; of them only `make sweep-pvt` was rerun on the CMOS latch
clock (all 27 points ran through, three made word errors with the eye open). No
compliance with a standard is claimed, and the channel is the project's own model.

### CI time

`make test` builds and tests everything, routes the logic on every core up to eight, then runs the drawn
pair's configuration and the slice's configuration one after the other, each with as many signoff jobs as
`nproc` gives. Every job is one thread: a command bench runs its decks in turn (`ETALON_DECK_JOBS=1`), so
no more runs than cores are live, and each bench's time-out is at least three times its own CPU time.
Only the CTLE fault's model check runs three decks side by side, on six cores or more, where it runs
beside at most two one-thread faults after every row.

The clean-clone run of `.ci/run` at commit f2e871e, with an empty HOME, took 23 min 24 s of wall time
and 119 CPU minutes (7010 s user, 145 s system in `make test`) on this 8-core machine, builds, unit tests
and the route included, and ended SIGNOFF OPEN on both configurations. That is within the 30 minutes and
the 180 CPU minutes aimed at. The machine's speed varies between runs: the clean-clone runs at commits
1050556 and a36600a, with the same benches and decks, took 51 min 18 s and 290 CPU minutes and 47 min
19 s and 270 CPU minutes, most benches 2 to 3 times longer (the tap1 bench at ss 8.6 CPU minutes against
2.8 here), and their CPU table bounded a 2-core machine at 143.0 min, beyond the cut. The table below is
the one that `make test` printed at the end of the run at commit f2e871e (`doc/cpu_table.py`). It gives
each bench's CPU time as the wall time of its runs, which equals their CPU time because every run is one
thread and no more runs than cores were live. The CTLE fault's patched model check is the exception: it
runs three decks side by side, so its row is wall time and its CPU time is higher. The route and the
builds, unit tests and checks that are not benches make up the rest of the total.

| Configuration | Bench | Runs | Corners | CPU min | Longest run (min) |
|---|---|---|---|---|---|
| eqlatch_pair | pair | 5 | ff, ff_hot, ss, ss_rclow, tt | 1.8 | 0.4 (ff) |
| eqlatch_pair | fault layout_tap_contact | 1 | layout_tap_contact | 0.1 | 0.1 (layout_tap_contact) |
| etalon | lane | 5 | ff, ff_hot, ss, ss_rclow, tt | 35.5 | 9.0 (ff) |
| etalon | model | 5 | ff, ff_hot, ss, ss_rclow, tt | 15.2 | 4.7 (ff) |
| etalon | settle_real | 5 | ff, ff_hot, ss, ss_rclow, tt | 10.5 | 3.0 (ff) |
| etalon | offset | 30 | tt samples | 10.1 | 0.4 (tt_sample_10) |
| etalon | eqlatch | 2 | ff, ss | 6.3 | 3.5 (ff) |
| etalon | startup | 1 | tt | 4.0 | 4.0 (tt) |
| etalon | fault tap1_bits_swapped | 1 | tap1_bits_swapped | 3.1 | 3.1 (tap1_bits_swapped) |
| etalon | capture | 2 | ff, ss | 2.8 | 1.7 (ff) |
| etalon | tap1 | 1 | ss | 2.8 | 2.8 (ss) |
| etalon | fault ctle_cap_outputs | 1 | ctle_cap_outputs | 1.6 | 1.6 (ctle_cap_outputs) |
| etalon | fault clean copy | 1 | clean-3ecab9e8 | 1.6 | 1.6 (clean-3ecab9e8) |
| etalon | readpoint | 5 | ff, ff_hot, ss, ss_rclow, tt | 1.0 | 0.2 (tt) |
| etalon | fault lms_tap2_sign | 1 | lms_tap2_sign | 0.8 | 0.8 (lms_tap2_sign) |
| etalon | offbranch | 5 | ff, ff_hot, ss, ss_rclow, tt | 0.7 | 0.2 (ff) |
| etalon | cmllatch | 5 | ff, ff_hot, ss, ss_rclow, tt | 0.6 | 0.2 (ss_rclow) |
| etalon | clkbuf | 5 | ff, ff_hot, ss, ss_rclow, tt | 0.4 | 0.1 (ff) |
| etalon | logic | 1 | tt | 0.3 | 0.3 (tt) |
| etalon | regen | 1 | ss | 0.1 | 0.1 (ss) |
| etalon | ctle | 2 | ss, ss_rclow | 0.1 | 0.0 (ss_rclow) |
| etalon | ibis | 3 | ff, ss, tt | 0.0 | 0.0 (tt) |
| etalon | channel | 5 | ff, ff_hot, ss, ss_rclow, tt | 0.0 | 0.0 (ss_rclow) |
| etalon | term | 5 | ff, ff_hot, ss, ss_rclow, tt | 0.0 | 0.0 (ff_hot) |
| etalon | flow | 1 | tt | 0.0 | 0.0 (tt) |
| all | | | | 99.5 | |

By that table a 2-core machine of this speed needs up to 56.8 min for the two configurations, within the
120 minutes at which CI is cut. This is the bound that `doc/cpu_table.py` prints for a scheduler that
starts a run whenever a job is free, with the faults after the rows. The route on two threads and the
builds come on top of it. No run was made on 2 cores.

The design review table and the design notes, both in `doc/`, hold the review findings with their runs
and every design failure met so far.
