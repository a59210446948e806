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

They need `signoff` (the project's sign-off command, on PATH), ngspice 45, the SKY130 PDK at `$PDK_ROOT`
and Python 3.11. `make` builds its own Python environment in `.venv` from `requirements.txt`. Only a run of
`signoff run` whose last line reads `SIGNOFF PASS` is signed off. At present the run ends `SIGNOFF OPEN`,
because the rows and parts listed in `signoff/pending` are still open.

The table lists every make target.

| Command                             | Does                                                        |
|-------------------------------------|-------------------------------------------------------------|
| `make lane CORNER=ss`               | the transistor lane at one corner, through `signoff sim`    |
| `make bench BLOCK=eqlatch CORNER=ff`| one bench (`BLOCK` is the bench's name, such as `term`)     |
| `make budget CORNER=tt`             | link and power budget, and the lane's codes and clock phase |
| `make crossed`                      | every block bench once at the four crossed corners, outside CI |
| `make test`                         | unit tests, `signoff run` on each configuration, pending list |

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
diodes. Each device carries junction areas and each block its estimated wire loads. No behavioural source,
switch, delay or amplifier stands in or between the blocks. `slice/rx_slice.spice` and
`slice/eqlatch_pair.spice` only wire the leaf blocks together. The table lists the blocks of the lane run
and their supply currents at tt from their own benches (the EQ_Latch from code 0 to every DAC at full
code).

| Block      | Count | Function                                                            | Lane run    | mA at tt |
|------------|-------|---------------------------------------------------------------------|-------------|----------|
| rx_term    | 1     | 2 x 50 ohm to vcm, ESD diodes, 2/3 vdd divider with MIM decoupling  | transistors | 0.10     |
| ctle       | 1     | one-stage CML CTLE, lvt pair, split tails, R parallel C degeneration | transistors | 1.5      |
| eqlatch    | 3     | CML latch with data, three tap pairs, trim and level DACs on the tracking tail | transistors | 1.8 to 3.1 |
| cmllatch   | 6     | CML slave and retiming latches L1 and R                             | transistors | 1.05     |
| clkbuf     | 1     | 100 ohm input termination and two CML stages                        | transistors | 6.3      |
| cml2cmos   | 4     | CML to CMOS for R_E, D1O, R_X and the clock                         | transistors | 0.55     |
| clkdiv     | 1     | TSPC divide by 2, 4 and 8, wck driver                               | transistors | 0.23     |
| deser8     | 3     | 1:8 TSPC tree deserialiser with output register on wck              | transistors | 0.29     |
| bias       | 1     | V_ref/R replica currents, always-on clock-path branch, constant-gm current, bias_ok | transistors | 0.86 |
| decap      | 1     | 56 pF of MOS gate behind 6.25 ohm                                   | transistors | 0        |

The port conventions below hold for every block.

| Item           | Convention                                                                       |
|----------------|----------------------------------------------------------------------------------|
| CML levels     | high at vdd, low at vdd - 0.4 V, so 400 mV single-ended                          |
| Bias inputs    | 50 uA at tt sourced into the block's own diode-connected nfet (ib, ick, igm)     |
| Codes          | CMOS levels, MSB first; tap2 and tap3 are sign and 4 bits, trim is sign and 5 bits |
| EQ_Latch phase | tracks while clkp is low, decides on the rising edge of clkp                     |
| Tap polarity   | sign 0 lowers outp - outn by the weight when the tap's p input is high           |
| Bus ports      | x[4:0] is written x_4 .. x_0                                                     |

## 4 Operating conditions

The supply is 1.8 V +- 5% and the temperature range -40 to 105 C. The corners are tt (1.8 V, 27 C), ss
(1.71 V, 105 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). The
bench environment of every lane run, which is not part of the IP, is listed below.

| Item        | Value                                                                                  |
|-------------|----------------------------------------------------------------------------------------|
| Transmitter | PRBS7 (seed 90) as PWL from differential zero, 800 mVppd into 100 ohm, 50 ohm a side, 60 ps edges, taps (0.834, -0.166), 200 fF pad |
| Channel     | RLGC ladder with skin and dielectric loss and two connectors, 16.25 dB at 1.5 GHz without pads, bulk delay in a lossless line |
| Coupling    | 100 nF a side on the board                                                             |
| Package     | 1 nH and 10 mohm in vdd and in vss                                                     |
| Aggressor   | 15 mA steps between on-chip vdd and vss with 500 ps edges, on wck                      |
| Clock       | 1.5 GHz, 600 mVppd into 100 ohm, 50 ohm a side, 80 ps edges, phase from `make budget`   |

Offset calibration must run with the line idle, and the far end must hold electrical idle for that
window. The calibration logic is not built yet, and the lane runs with every trim at code 0.

## 5 Results

Every figure below comes from the schematic (pre-layout, no extraction), simulated in ngspice with the
PDK's models through `signoff sim`. The lane figures come from one lane run at each corner (`make lane
CORNER=...`, 448 bits of PRBS7 sent, the first 30 ns left for start-up), with the codes and clock phase that
`make budget` wrote into `lane/codes.toml` for that corner. A run of a few hundred bits shows no low error
rate, and ngspice's devices are silent in transient, so no noise or jitter is in these runs. The table
lists the lane's figures.

| Figure                                   | tt    | ss    | ff    | Limit             |
|------------------------------------------|-------|-------|-------|-------------------|
| Bits compared at the 16-bit word         | 352   | 368   | 352   | 256 or more       |
| Bit errors                               | 0     | 0     | 0     | 0                 |
| Summing-node eye, differential (mV)      | 415   | 419   | 375   | 35 or more at ss  |
| Bounce of the weaker rail (mVpp)         | 59.7  | 61.5  | 57.8  | 54 or more        |
| Energy per bit, every block (pJ)         | 14.1  | 11.2  | 18.1  | 30 or less at tt  |
| CPU seconds per simulated bit            | 1.76  | 1.67  | 1.85  | benchmark only    |

The eye is read at each clock crossing at the latches, on the even and odd summing nodes, as the lowest 1
less the highest 0 over the compared bits. Energy counts every block of the slice, clock buffer and decap
included, from the on-chip supply. The figure below shows the even summing node of the tt run.

![Even summing node at tt](doc/eye_tt.png)

The table lists the block rows, each from its own bench on the schematic (AC runs, or the transient
lengths given in the design review table).

| Row            | Bench    | Figure                            | Value                        | Limit           |
|----------------|----------|-----------------------------------|------------------------------|-----------------|
| ctle_peaking   | ctle     | peaking at 1.5 GHz over DC (dB)   | 8.17 at ss                   | 7 or more at ss |
| tap1_max       | tap1     | tap-1 weight at code 31 (mV)      | 132.7 at ss                  | 120 or more     |
| tap1_zero      | tap1     | tap-1 weight at code 0 (mV)       | 0.10 at ss                   | 1 or less       |
| tap1_codes     | tap1     | codes measured                    | 32 at ss                     | 32              |
| tap1_monotonic | tap1     | non-monotonic steps               | 0 at ss                      | 0               |
| return_loss    | term     | worst RL, 10 MHz to 1.5 GHz (dB)  | 21.9, 18.6, 19.2 at tt, ss, ff | 12 or more    |
| channel_loss   | channel  | bench channel at 1.5 GHz (dB)     | 16.25 (open, see below)      | 16.0 to 16.5    |

The channel_loss row stays open. signoff refuses it because the passive channel deck never uses the
corner's supply, and the locked row carries no reason for that, so the unit test of the channel holds the
16.0 to 16.5 dB in its stead.

The link budget of `make budget` at tt reads a pulse response at the summing node of 189 mV with
h1 = 18.6 mV, h2 = -6.5 mV and h3 = -7.3 mV, and sets tap codes 4, -2 and -3 with a clock delay of 120.5 ps.
The power budget of the plan adds to 28.9 mA, or 17.3 pJ per bit. The channel's loss is plotted below.

![Bench channel insertion loss](doc/channel_loss.png)

## 6 Status

The slice is a first cut on the schematic. Every row and part of the specification that is not met or not
built stands in `signoff/pending` with its reason, and `make test` prints that list. Among them: the C++
model and its agreement rows, the IBIS and IBIS-AMI views, the SystemVerilog logic with its Verilator bench,
Icarus reset test and OpenROAD flow, the offset bench with mismatch samples, the drawn latch pair, the four
faults and the long sweeps. The lane's codes and clock phase come from `make budget` (zero-forcing on the
transistor pulse response), not yet from the logic trained on the model. Three plan targets are missed
on the schematic: h1/h0 stays between 0.07 and 0.14 against 0.2 to 0.6, the EQ_Latch threshold is 14.3%
off its tap-1 weight at ff against 5%, and tap 1 reaches 123.8 mV at ff against the plan's 126 mV. The
lane was closed on transistors directly, without a behavioural stand-in stage. No compliance with a
standard is claimed, and the channel is the project's own model.

The design review table and the design notes, both in `doc/`, hold the
review findings with their runs and every design failure met so far.
