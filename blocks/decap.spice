* ----------------------------------------------------------------------------
* decap.spice  Damped rail decoupling between vdd and vss
* ----------------------------------------------------------------------------

* ---- Segment -----------------------------------------------------------------
.subckt decap_segment vdd vss
* 50 ohm, mostly poly head, is one eighth of the damping resistance
XR1  vdd  gate  vss  sky130_fd_pr__res_high_po  w=12  l=0.54

* Fingered devices are one instance with w the total width, so the kit's
* mismatch follows the drawn area. The drain has nf/2 diffusion strips and
* the source nf/2+1 (or (nf+1)/2 each for odd nf), each strip 0.29 um by
* w/nf, and pd and ps are whole strip perimeters.

* 7 pF of thin oxide in 22 short fingers to keep channel resistance low
XM1  vss  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=440    l=2     nf=22
+ ad=63.8   as=69.6   pd=446.38 ps=486.96
.ends decap_segment

* ---- Decap -------------------------------------------------------------------
* Eight segments place 56 pF behind 6.25 ohm. With the other blocks' 20 pF of
* rail capacitance that damps the 2 nH package loop to a Q near 1. A stiffer,
* undamped decap would ring for many cycles.
.subckt decap vdd vss
Xseg0  vdd  vss  decap_segment
Xseg1  vdd  vss  decap_segment
Xseg2  vdd  vss  decap_segment
Xseg3  vdd  vss  decap_segment
Xseg4  vdd  vss  decap_segment
Xseg5  vdd  vss  decap_segment
Xseg6  vdd  vss  decap_segment
Xseg7  vdd  vss  decap_segment

* wire estimate
Cw1    vdd  vss  0.5p
.ends decap
