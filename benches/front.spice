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

* ---- CTLE current --------------------------------------------------------------

* The CTLE takes the bias block's own constant-gm current, so its output
* common mode follows the corner as in the slice; an ideal 50 uA left the
* latch benches about 73 mV above the lane at ss_rclow.
Ven     en_src vss  {vdd}
Ren     en_src en   1k
Xbias   en bias_ok ick_1 ick_0 ib_11 ib_10 ib_9 ib_8 ib_7 ib_6 ib_5 ib_4
+       ib_3 ib_2 ib_1 ib_0 igm vdd vss bias
Xlk1    ick_1 vss bias_load
Xlk0    ick_0 vss bias_load
Xl11    ib_11 vss bias_load
Xl10    ib_10 vss bias_load
Xl9     ib_9  vss bias_load
Xl8     ib_8  vss bias_load
Xl7     ib_7  vss bias_load
Xl6     ib_6  vss bias_load
Xl5     ib_5  vss bias_load
Xl4     ib_4  vss bias_load
Xl3     ib_3  vss bias_load
Xl2     ib_2  vss bias_load
Xl1     ib_1  vss bias_load
Xl0     ib_0  vss bias_load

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

* mirror diode of a block the latch benches take from their own sources
.subckt bias_load pin vss
XM1  pin  pin  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16
.ends bias_load
