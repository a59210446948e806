* ----------------------------------------------------------------------------
* package.spice  Bench package, supply and ground bond paths
* ----------------------------------------------------------------------------

.subckt package vdd_board vss_board vdd_chip vss_chip

* ---- Supply ------------------------------------------------------------------
Lvdd   vdd_board  vdd_mid   1n
Rvdd   vdd_mid    vdd_chip  10m

* ---- Ground ------------------------------------------------------------------
Lvss   vss_board  vss_mid   1n
Rvss   vss_mid    vss_chip  10m

.ends package
