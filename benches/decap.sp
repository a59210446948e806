decap: rail bounce with package, decap and aggressor

* ----------------------------------------------------------------------------
* decap.sp  Rail bounce of the damped decap in the package
* ----------------------------------------------------------------------------

.include board/package.spice
.include board/aggressor.spice

* ---- Supply and package ------------------------------------------------------
Vboard   vdd_board  0  {vdd}
Xpkg     vdd_board  0  vdd_chip  vss_chip  package

* ---- Rails -------------------------------------------------------------------
Xdecap   vdd_chip  vss_chip  decap
* rail capacitance of the other blocks, undamped; 20 pF matches the lane's
* own bounce at tt and ff
Cslice   vdd_chip  vss_chip  20p

* ---- Aggressor on the word clock ---------------------------------------------
* 187.5 MHz square, 500 ps edges, referred to the chip's own ground
Vwck     wck  vss_chip  pulse(0 {vdd} 2n 500p 500p 2.1667n 5.3333n)
Xagg     wck  vdd_chip  vss_chip  aggressor

.control
set num_threads=1
tran 5p 140n 0 20p

meas tran vdd_max1 max v(vdd_chip) from=20n to=60n
meas tran vdd_min1 min v(vdd_chip) from=20n to=60n
meas tran vdd_max2 max v(vdd_chip) from=100n to=140n
meas tran vdd_min2 min v(vdd_chip) from=100n to=140n
meas tran vss_max1 max v(vss_chip) from=20n to=60n
meas tran vss_min1 min v(vss_chip) from=20n to=60n
meas tran vss_max2 max v(vss_chip) from=100n to=140n
meas tran vss_min2 min v(vss_chip) from=100n to=140n

let vdd_pp1 = 1000*(vdd_max1 - vdd_min1)
let vdd_pp2 = 1000*(vdd_max2 - vdd_min2)
let vss_pp1 = 1000*(vss_max1 - vss_min1)
let vss_pp2 = 1000*(vss_max2 - vss_min2)
let vdd_match = 100*abs(vdd_pp1 - vdd_pp2)/min(vdd_pp1, vdd_pp2)
let vss_match = 100*abs(vss_pp1 - vss_pp2)/min(vss_pp1, vss_pp2)
let pp_match = max(vdd_match, vss_match)

echo "vdd_pp1_mv = $&vdd_pp1"
echo "vdd_pp2_mv = $&vdd_pp2"
echo "vss_pp1_mv = $&vss_pp1"
echo "vss_pp2_mv = $&vss_pp2"
echo "pp_match_pct = $&pp_match"
.endc

.end
