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
