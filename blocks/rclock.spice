* ----------------------------------------------------------------------------
* rclock.spice  Late-opening track clock for a retiming latch
* ----------------------------------------------------------------------------

* A retiming latch closes on its own edge but opens only once the EQ_Latches
* that take it as a tap have cut their summing currents, so a new bit never
* enters a decision that is under way. Its hold switch takes the clock phase
* ckh itself. Its track switch takes track, which rises three inverters after
* ckt and falls one gate after ckh rises, not when ckt falls: the phases
* overlap high while they change over, and ckt falls too late to close the
* latch before its input moves.

.subckt rclock ckh ckt track vdd vss

* ---- Delay -------------------------------------------------------------------

* the first two as the EQ_Latch's cut drivers, so the latch opens about two
* gates and its own clock-to-output after the cut at every corner
XD1P  late_n      ckt         vdd         vdd         sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58
XD1N  late_n      ckt         vss         vss         sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29    as=0.29    pd=2.58    ps=2.58
XD2P  late        late_n      vdd         vdd         sky130_fd_pr__pfet_01v8      w=12    l=0.15  nf=2
+ ad=1.74    as=3.48    pd=12.58   ps=25.16
XD2N  late        late_n      vss         vss         sky130_fd_pr__nfet_01v8      w=6     l=0.15  nf=1
+ ad=1.74    as=1.74    pd=12.58   ps=12.58
XD3P  later_n     late        vdd         vdd         sky130_fd_pr__pfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16    as=1.16    pd=8.58    ps=8.58
XD3N  later_n     late        vss         vss         sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58    as=0.58    pd=4.58    ps=4.58

* ---- Track: neither ckh nor later_n -------------------------------------------

* the parallel nfets close the latch as soon as ckh rises
XT1P  track_s     ckh         vdd         vdd         sky130_fd_pr__pfet_01v8      w=12    l=0.15  nf=2
+ ad=1.74    as=3.48    pd=12.58   ps=25.16
XT2P  track       later_n     track_s     vdd         sky130_fd_pr__pfet_01v8      w=12    l=0.15  nf=2
+ ad=1.74    as=3.48    pd=12.58   ps=25.16
XT1N  track       ckh         vss         vss         sky130_fd_pr__nfet_01v8      w=3     l=0.15  nf=1
+ ad=0.87    as=0.87    pd=6.58    ps=6.58
XT2N  track       later_n     vss         vss         sky130_fd_pr__nfet_01v8      w=3     l=0.15  nf=1
+ ad=0.87    as=0.87    pd=6.58    ps=6.58

* ---- Wire estimates ----------------------------------------------------------

* about 50 um to the retiming latches
Cwt   track vss   10f

.ends rclock
