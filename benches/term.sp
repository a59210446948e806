term bench: differential return loss at the pads, slice powered
* ----------------------------------------------------------------------------
* term.sp  Return loss, pad capacitance and termination
* ----------------------------------------------------------------------------

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0     {vdd}
Iigm  vdd   igm   dc 50u

* ---- Port --------------------------------------------------------------------

* 100 ohm differential port, coupled on the board
Vsp   srcp  0     dc 0 ac 0.5
Vsn   srcn  0     dc 0 ac -0.5
Rsp   srcp  brdp  50
Rsn   srcn  brdn  50
Cacp  brdp  padp  100n
Cacn  brdn  padn  100n

* ---- Slice front end ---------------------------------------------------------

Xterm padp  padn  vcm   vdd   0     rx_term
Xctle padp  padn  outp  outn  igm   vdd   0     ctle

* three eqlatch data inputs and their wire
Cldp  outp  0     90f
Cldn  outn  0     90f

.control
set num_threads=1

ac dec 100 10meg 2g

* ---- Impedance at the pads ---------------------------------------------------

let vd    = v(padp) - v(padn)
let id    = (v(srcp) - v(brdp)) / 50
let zdd   = vd / id
let s11   = (zdd - 100) / (zdd + 100)
let rl    = -db(s11)
let cpad  = 2 * imag(1 / zdd) / (2 * pi * frequency) * 1e15
let rdiff = real(zdd)

meas ac rl_db      min  rl    from=10e6 to=1.5e9
meas ac cpad_ff    find cpad  at=1.5e9
meas ac rterm_ohm  find rdiff at=10e6
.endc

.end
