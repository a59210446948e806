* ----------------------------------------------------------------------------
* aggressor.spice  Switching current load on the on-chip rails
* ----------------------------------------------------------------------------

.subckt aggressor ctl vdd_chip vss_chip
.param istep = 15m
.param tedge = 500p

* ---- Limit the control -------------------------------------------------------
* Threshold at mid-rail between the chip's own rails, so bounce on either rail
* does not retime the steps.
Blimit  level  vss_chip  v = 0.5 + 0.5*tanh((v(ctl, vss_chip) - 0.5*v(vdd_chip, vss_chip))/0.02)

* ---- Slew to the edge time ---------------------------------------------------
* The 1 pF node ramps at 1 V per tedge, so each step rises and falls linearly
* over tedge, rounded only in its last few percent.
Bslew   vss_chip  shape  i = (1p/tedge)*tanh((v(level, vss_chip) - v(shape, vss_chip))/0.01)
Cslew   shape     vss_chip  1p

* The slew node is fed only by a current, so it needs this DC path to avoid a
* singular matrix and gmin stepping at the operating point. It leaks 1 nA
* against the 2 mA slew current.
Rslew   shape     vss_chip  1G

* ---- Load current ------------------------------------------------------------
Bload   vdd_chip  vss_chip  i = istep*max(0, min(1, v(shape, vss_chip)))

.ends aggressor
