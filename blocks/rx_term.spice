* ----------------------------------------------------------------------------
* rx_term.spice  Pad termination, ESD and common-mode divider
* ----------------------------------------------------------------------------

.subckt rx_term padp padn vcm vdd vss

* ---- Termination -------------------------------------------------------------

* four 200 ohm units a side, head included, for 50 ohm and current density
XRTP1 padp  vcm   vss   sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTP2 padp  vcm   vss   sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTP3 padp  vcm   vss   sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTP4 padp  vcm   vss   sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTN1 padn  vcm   vss   sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTN2 padn  vcm   vss   sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTN3 padn  vcm   vss   sky130_fd_pr__res_high_po w=5.73 l=2.24
XRTN4 padn  vcm   vss   sky130_fd_pr__res_high_po w=5.73 l=2.24

* ---- Common-mode divider -----------------------------------------------------

* three equal 6 kohm units hold vcm at 2/3 vdd with 100 uA
XRD1  vdd   vcm   vss   sky130_fd_pr__res_high_po w=1.41 l=24.8
XRD2  vcm   vmid  vss   sky130_fd_pr__res_high_po w=1.41 l=24.8
XRD3  vmid  vss   vss   sky130_fd_pr__res_high_po w=1.41 l=24.8

* 3.6 pF against 4 kohm filters supply bounce above 11 MHz
XCD1  vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2  vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- ESD ---------------------------------------------------------------------

* 40 um2 stripes, about 65 fF a pad at vcm. rs_int=0 drops the kit's
* near-zero series resistance on the pad side of every ESD diode. Its huge
* conductance costs ngspice its precision at the pad: it moved vcm by 120 mV,
* and the lane stopped on a time step at XDNP once the latch clock switched
* rail to rail.
XDNP  vss   padp  sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=44 rs_int=0
XDNN  vss   padn  sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=44 rs_int=0

XDPP  padp  vdd   sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=44 rs_int=0
XDPN  padn  vdd   sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=44 rs_int=0

* ---- Wire estimates ----------------------------------------------------------

* bond pad and its route to the termination
Cwpadp padp  vss   130f
Cwpadn padn  vss   130f
Cwvcm  vcm   vss   10f

.ends rx_term
