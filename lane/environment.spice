* ----------------------------------------------------------------------------
* environment.spice  Package, board coupling and logic loads
* ----------------------------------------------------------------------------

.include ../board/package.spice
.include ../board/aggressor.spice
.include ../board/clock.spice

* ---- Supply and package ------------------------------------------------------

Vboard  vdd_board  0  {vsupply}
Xpkg    vdd_board  0  vdd_chip  vss  package
Vmeas   vdd_chip  vdd  0

* ---- Transmitter, channel, board coupling -------------------------------------

Xtx     txp  txn  tx_src

* channel and its instance Xch, written into the run folder
.include lane_channel.spice

Ccp     chp  padp  100n
Ccn     chn  padn  100n

* ---- Power-on ----------------------------------------------------------------

Ven     en_src  vss  {vsupply}
Ren     en_src  en  1k

* ---- Loads of the logic ------------------------------------------------------

* input pins and routing of the word register
Cwck    wck   vss  100f
Cd0     d_0   vss  5f
Cd1     d_1   vss  5f
Cd2     d_2   vss  5f
Cd3     d_3   vss  5f
Cd4     d_4   vss  5f
Cd5     d_5   vss  5f
Cd6     d_6   vss  5f
Cd7     d_7   vss  5f
Cd8     d_8   vss  5f
Cd9     d_9   vss  5f
Cd10    d_10  vss  5f
Cd11    d_11  vss  5f
Cd12    d_12  vss  5f
Cd13    d_13  vss  5f
Cd14    d_14  vss  5f
Cd15    d_15  vss  5f
Ce0     e_0   vss  5f
Ce1     e_1   vss  5f
Ce2     e_2   vss  5f
Ce3     e_3   vss  5f
Ce4     e_4   vss  5f
Ce5     e_5   vss  5f
Ce6     e_6   vss  5f
Ce7     e_7   vss  5f
