* ----------------------------------------------------------------------------
* front.spice  Real data and clock drivers for latch benches
* ----------------------------------------------------------------------------

* The benches add the three EQ_Latches and their L1 latches, and this cell
* adds the retiming latches and converters behind them.
.subckt front_drive padp padn ckinp ckinn dp dn ckp ckn d1ep d1en d1op d1on
+ d1xp d1xn vdd vss

* ---- Bias as the bias block scales it ----------------------------------------

* 16.8 mV across one EQ_Latch load resistor and 20 mV across a 400 ohm replica
Vprobe  rp    vss   1
Xprobe  rp    rps   vss   sky130_fd_pr__res_high_po w=5.73 l=4.6
Vsense  rps   vss   0
Vprobc  rc    vss   1
Xprobc  rc    rcs   vss   sky130_fd_pr__res_high_po w=2.85 l=2.25
Vsensc  rcs   vss   0
Bire    vdd   ire   I = 0.0168*(v(vdd,vss)/1.8)*i(Vsense)
Biro    vdd   iro   I = 0.0168*(v(vdd,vss)/1.8)*i(Vsense)
Birx    vdd   irx   I = 0.0168*(v(vdd,vss)/1.8)*i(Vsense)
Bick    vdd   ick   I = 0.02*(v(vdd,vss)/1.8)*i(Vsensc)
Bicv    vdd   icv   I = 0.02*(v(vdd,vss)/1.8)*i(Vsensc)
Bidv    vdd   idv   I = 0.02*(v(vdd,vss)/1.8)*i(Vsensc)
Iigm    vdd   igm   50u

* ---- Termination and CTLE ----------------------------------------------------

Xterm padp  padn  vcm   vdd   vss   rx_term
Xctle padp  padn  dp    dn    igm   vdd   vss   ctle

* ---- Clock buffer ------------------------------------------------------------

Xck   ckinp ckinn ckp ckn cvp cvn ick vdd vss clkbuf

* ---- Retiming latches and converters ----------------------------------------

Xrke  ckp ckn rke_track vdd vss rclock
Xrko  ckn ckp rko_track vdd vss rclock
Xre   d1ep d1en rep ren ckp rke_track ire vdd vss cmllatch
Xro   d1op d1on rop ron ckn rko_track iro vdd vss cmllatch
Xrx   d1xp d1xn rxp rxn ckp rke_track irx vdd vss cmllatch
Xdv   d1op d1on d1cmos idv vdd vss cml2cmos
Xcv   cvp cvn ckcmos icv vdd vss cml2cmos

.ends front_drive
