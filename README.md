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
and their supply currents at tt from their own benches.

| Block      | Count | Function                                                            | Lane run    | mA at tt |
|------------|-------|---------------------------------------------------------------------|-------------|----------|
| rx_term    | 1     | 2 x 50 ohm to vcm, ESD diodes, 2/3 vdd divider with MIM decoupling  | transistors | 0.10     |
| ctle       | 1     | one-stage CML CTLE, lvt pair, split tails, R parallel C degeneration | transistors | 1.5      |
| eqlatch    | 3     | CML latch with data, three tap pairs, trim and level DACs on the tracking tail | transistors | 2.5 |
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
