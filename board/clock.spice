* ----------------------------------------------------------------------------
* clock.spice  Bench clock source, 1.5 GHz differential
* ----------------------------------------------------------------------------

.subckt clk_src outp outn delay=0 skew=0

.param period = {1/1.5e9}
.param edge   = 80p
.param vcm    = 1.5
.param vside  = 0.3

* delay is the first rising crossing of outp - outn, and skew lengthens the
* high half of outp - outn (a duty-cycle error of the source). It wraps modulo one
* period so the PULSE delay is never negative, and the clock then idles low
* until that first edge.
.param start  = {delay - edge/2 - period*floor((delay - edge/2)/period)}

* ---- Open-circuit sources ------------------------------------------------------

Vp    srcp  0     PULSE({vcm-vside} {vcm+vside} {start} {edge} {edge} {period/2-edge+skew} {period})
Vn    srcn  0     PULSE({vcm+vside} {vcm-vside} {start} {edge} {edge} {period/2-edge+skew} {period})

* ---- Source impedance ----------------------------------------------------------

Rp    srcp  outp  50
Rn    srcn  outn  50

.ends clk_src
