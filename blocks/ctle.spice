* ----------------------------------------------------------------------------
* ctle.spice  Source-degenerated CML equaliser
* ----------------------------------------------------------------------------

.subckt ctle inp inn outp outn ib vdd vss

* ---- Bias mirror -------------------------------------------------------------

* Fingered devices are one instance with w the total width, so the kit's
* mismatch follows the drawn area. The drain has nf/2 diffusion strips and
* the source nf/2+1 (or (nf+1)/2 each for odd nf), each strip 0.29 um by
* w/nf, and pd and ps are whole strip perimeters.

* 50 uA igm reference, 1:15 into each tail
XMB   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=5      l=0.5   nf=1
+ ad=1.45   as=1.45   pd=10.6   ps=10.6
XMTP  sp    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=75     l=0.5   nf=15
+ ad=11.6   as=11.6   pd=84.64  ps=84.64
XMTN  sn    ib    vss   vss  sky130_fd_pr__nfet_01v8     w=75     l=0.5   nf=15
+ ad=11.6   as=11.6   pd=84.64  ps=84.64

* ---- Input pair --------------------------------------------------------------

* 8 uA/um keeps gm/Id high at 0.75 mA a side
XM1   outn  inp   sp    vss  sky130_fd_pr__nfet_01v8_lvt w=96     l=0.15  nf=16
+ ad=13.92  as=15.66  pd=100.64 ps=113.22
XM2   outp  inn   sn    vss  sky130_fd_pr__nfet_01v8_lvt w=96     l=0.15  nf=16
+ ad=13.92  as=15.66  pd=100.64 ps=113.22

* ---- Degeneration ------------------------------------------------------------

* 270 ohm sets 8 dB of peaking.
* 6 pF puts the zero near 100 MHz, because a zero above about 300 MHz drives h1 negative in the bench channel.
XRS1  sp    sn    vss   sky130_fd_pr__res_high_po w=5.73 l=8.2
XRS2  sp    sn    vss   sky130_fd_pr__res_high_po w=5.73 l=8.2
XCS   sp    sn    sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* ---- Loads -------------------------------------------------------------------

* 167 ohm a side from two 5.73 um units, for low head mismatch
XRLP1 vdd   outp  vss   sky130_fd_pr__res_high_po w=5.73 l=4.6
XRLP2 vdd   outp  vss   sky130_fd_pr__res_high_po w=5.73 l=4.6
XRLN1 vdd   outn  vss   sky130_fd_pr__res_high_po w=5.73 l=4.6
XRLN2 vdd   outn  vss   sky130_fd_pr__res_high_po w=5.73 l=4.6

* ---- Wire estimates ----------------------------------------------------------

* outputs run to three eqlatch data pairs
Cwoutp outp  vss   30f
Cwoutn outn  vss   30f
Cwsp   sp    vss   5f
Cwsn   sn    vss   5f

.ends ctle
