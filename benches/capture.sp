capture bench: three deser8 on one ck edge against latch and converter spread
* ----------------------------------------------------------------------------
* capture.sp  Word capture bench at the deser8 pins
* ----------------------------------------------------------------------------

.param per  = 666.67p
.param half = {per/2}
.param vlo  = {vdd-0.4}

.include board/clock.spice

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}

* ---- Bias as the bias block scales it ----------------------------------------

Vprobe  rp    0     1
Xprobe  rp    rps   0     sky130_fd_pr__res_high_po w=2.85 l=2.25
Vsense  rps   0     0
Bibk    vdd   ibk   I = 0.02*(v(vdd)/1.8)*i(Vsense)
Bibc    vdd   ibc   I = 0.02*(v(vdd)/1.8)*i(Vsense)
Biba    vdd   iba   I = 0.02*(v(vdd)/1.8)*i(Vsense)
Bibb    vdd   ibb   I = 0.02*(v(vdd)/1.8)*i(Vsense)
Bibx    vdd   ibx   I = 0.02*(v(vdd)/1.8)*i(Vsense)

* ---- Clock, 1.5 GHz from the board source -----------------------------------

* The source falls at k*per+25p. The buffer's latch clock and the clock
* converter's input follow it by the corner's insertion delay.
Xsrc  ckinp ckinn clk_src delay=358.33p
Xbuf  ckinp ckinn ckp ckn cvp cvn ibk vdd 0 clkbuf

* ---- Latch clock load --------------------------------------------------------

* Clock gates of three eqlatches (88 um a phase each) and six cmllatches
* (20 um a phase each), channels held at a typical tail voltage
Vtail tail  0     0.45
XLeqp tail  ckp   tail  0  sky130_fd_pr__nfet_01v8     w=264 l=0.15 nf=66
+ ad=38.28 as=39.44 pd=283.1 ps=291.7
XLeqn tail  ckn   tail  0  sky130_fd_pr__nfet_01v8     w=264 l=0.15 nf=66
+ ad=38.28 as=39.44 pd=283.1 ps=291.7
XLcmp tail  ckp   tail  0  sky130_fd_pr__nfet_01v8     w=120 l=0.15 nf=30
+ ad=17.4  as=18.56 pd=128.7 ps=137.3
XLcmn tail  ckn   tail  0  sky130_fd_pr__nfet_01v8     w=120 l=0.15 nf=30
+ ad=17.4  as=18.56 pd=128.7 ps=137.3

* ---- Data, PRBS7 from the falling clock edge ---------------------------------

* Bit k leaves at k*per+25p plus its launch time, which is 280 ps for da
* (335 ps latch clock insertion at ff, the fastest corner, 25 ps latch,
* converter 80 ps early), 733 ps for db (468 ps insertion at ss_rclow, the
* slowest corner, 185 ps latch, converter 80 ps late) and either of the two,
* drawn per bit, for dc. The insertion delays are the clock buffer's from
* its input crossing to the latch clock's crossing, into the full slice load.
* Each stream is PRBS7 from its own starting point.
Vdap  dap_s 0  PWL(0 {vlo} 4275p {vlo} 4335p {vdd} 4942p {vdd} 5002p {vlo} 8275p {vlo}
+   8335p {vdd} 9608p {vdd} 9668p {vlo} 12275p {vlo} 12335p {vdd} 12942p {vdd} 13002p {vlo}
+   13608p {vlo} 13668p {vdd} 14275p {vdd} 14335p {vlo} 16275p {vlo} 16335p {vdd} 18942p {vdd}
+   19002p {vlo} 20275p {vlo} 20335p {vdd} 20942p {vdd} 21002p {vlo} 22942p {vlo} 23002p {vdd}
+   23608p {vdd} 23668p {vlo} 24275p {vlo} 24335p {vdd} 25608p {vdd} 25668p {vlo} 26942p {vlo}
+   27002p {vdd} 28942p {vdd} 29002p {vlo} 29608p {vlo} 29668p {vdd} 30275p {vdd} 30335p {vlo}
+   30942p {vlo} 31002p {vdd} 31608p {vdd} 31668p {vlo} 32942p {vlo} 33002p {vdd} 36275p {vdd}
+   36335p {vlo} 36942p {vlo} 37002p {vdd} 37609p {vdd} 37669p {vlo} 40275p {vlo} 40335p {vdd}
+   42275p {vdd} 42335p {vlo} 44275p {vlo} 44335p {vdd} 44942p {vdd} 45002p {vlo} 46275p {vlo}
+   46335p {vdd} 46942p {vdd} 47002p {vlo} 48275p {vlo} 48335p {vdd} 49609p {vdd} 49669p {vlo}
+   50275p {vlo} 50335p {vdd} 51609p {vdd} 51669p {vlo} 52275p {vlo} 52335p {vdd} 52942p {vdd}
+   53002p {vlo} 53609p {vlo} 53669p {vdd} 54942p {vdd} 55002p {vlo} 55609p {vlo} 55669p {vdd}
+   58275p {vdd} 58335p {vlo} 58942p {vlo} 59002p {vdd} 60275p {vdd} 60335p {vlo} 62275p {vlo}
+   62335p {vdd} 63609p {vdd} 63669p {vlo} 64275p {vlo} 64335p {vdd} 64942p {vdd} 65002p {vlo}
+   66275p {vlo} 66335p {vdd} 66942p {vdd} 67002p {vlo} 67609p {vlo} 67669p {vdd} 69609p {vdd}
+   69669p {vlo} 70275p {vlo} 70335p {vdd} 72275p {vdd} 72335p {vlo} 73609p {vlo} 73669p {vdd}
+   74942p {vdd} 75002p {vlo} 76275p {vlo} 76335p {vdd} 76942p {vdd} 77002p {vlo} 77609p {vlo}
+   77669p {vdd} 78275p {vdd} 78335p {vlo} 78942p {vlo} 79002p {vdd} 79609p {vdd} 79669p {vlo}
+   80275p {vlo} 80335p {vdd} 84942p {vdd} 85002p {vlo} 88942p {vlo} 89002p {vdd} 89609p {vdd}
+   89669p {vlo} 92942p {vlo} 93002p {vdd} 94275p {vdd} 94335p {vlo} 96942p {vlo} 97002p {vdd}
+   97609p {vdd} 97669p {vlo} 98275p {vlo} 98335p {vdd} 98942p {vdd} 99002p {vlo} 100942p {vlo}
+   101002p {vdd} 103609p {vdd} 103669p {vlo} 104942p {vlo} 105002p {vdd} 105609p {vdd}
+   105669p {vlo} 107609p {vlo} 107669p {vdd} 108276p {vdd} 108336p {vlo} 108942p {vlo}
+   109002p {vdd} 110276p {vdd} 110336p {vlo} 111609p {vlo} 111669p {vdd})
Vdan  dan_s 0  PWL(0 {vdd} 4275p {vdd} 4335p {vlo} 4942p {vlo} 5002p {vdd} 8275p {vdd}
+   8335p {vlo} 9608p {vlo} 9668p {vdd} 12275p {vdd} 12335p {vlo} 12942p {vlo} 13002p {vdd}
+   13608p {vdd} 13668p {vlo} 14275p {vlo} 14335p {vdd} 16275p {vdd} 16335p {vlo} 18942p {vlo}
+   19002p {vdd} 20275p {vdd} 20335p {vlo} 20942p {vlo} 21002p {vdd} 22942p {vdd} 23002p {vlo}
+   23608p {vlo} 23668p {vdd} 24275p {vdd} 24335p {vlo} 25608p {vlo} 25668p {vdd} 26942p {vdd}
+   27002p {vlo} 28942p {vlo} 29002p {vdd} 29608p {vdd} 29668p {vlo} 30275p {vlo} 30335p {vdd}
+   30942p {vdd} 31002p {vlo} 31608p {vlo} 31668p {vdd} 32942p {vdd} 33002p {vlo} 36275p {vlo}
+   36335p {vdd} 36942p {vdd} 37002p {vlo} 37609p {vlo} 37669p {vdd} 40275p {vdd} 40335p {vlo}
+   42275p {vlo} 42335p {vdd} 44275p {vdd} 44335p {vlo} 44942p {vlo} 45002p {vdd} 46275p {vdd}
+   46335p {vlo} 46942p {vlo} 47002p {vdd} 48275p {vdd} 48335p {vlo} 49609p {vlo} 49669p {vdd}
+   50275p {vdd} 50335p {vlo} 51609p {vlo} 51669p {vdd} 52275p {vdd} 52335p {vlo} 52942p {vlo}
+   53002p {vdd} 53609p {vdd} 53669p {vlo} 54942p {vlo} 55002p {vdd} 55609p {vdd} 55669p {vlo}
+   58275p {vlo} 58335p {vdd} 58942p {vdd} 59002p {vlo} 60275p {vlo} 60335p {vdd} 62275p {vdd}
+   62335p {vlo} 63609p {vlo} 63669p {vdd} 64275p {vdd} 64335p {vlo} 64942p {vlo} 65002p {vdd}
+   66275p {vdd} 66335p {vlo} 66942p {vlo} 67002p {vdd} 67609p {vdd} 67669p {vlo} 69609p {vlo}
+   69669p {vdd} 70275p {vdd} 70335p {vlo} 72275p {vlo} 72335p {vdd} 73609p {vdd} 73669p {vlo}
+   74942p {vlo} 75002p {vdd} 76275p {vdd} 76335p {vlo} 76942p {vlo} 77002p {vdd} 77609p {vdd}
+   77669p {vlo} 78275p {vlo} 78335p {vdd} 78942p {vdd} 79002p {vlo} 79609p {vlo} 79669p {vdd}
+   80275p {vdd} 80335p {vlo} 84942p {vlo} 85002p {vdd} 88942p {vdd} 89002p {vlo} 89609p {vlo}
+   89669p {vdd} 92942p {vdd} 93002p {vlo} 94275p {vlo} 94335p {vdd} 96942p {vdd} 97002p {vlo}
+   97609p {vlo} 97669p {vdd} 98275p {vdd} 98335p {vlo} 98942p {vlo} 99002p {vdd} 100942p {vdd}
+   101002p {vlo} 103609p {vlo} 103669p {vdd} 104942p {vdd} 105002p {vlo} 105609p {vlo}
+   105669p {vdd} 107609p {vdd} 107669p {vlo} 108276p {vlo} 108336p {vdd} 108942p {vdd}
+   109002p {vlo} 110276p {vlo} 110336p {vdd} 111609p {vdd} 111669p {vlo})

Vdbp  dbp_s 0  PWL(0 {vdd} 1395p {vdd} 1455p {vlo} 2061p {vlo} 2121p {vdd} 2728p {vdd}
+   2788p {vlo} 3395p {vlo} 3455p {vdd} 4061p {vdd} 4121p {vlo} 5395p {vlo} 5455p {vdd}
+   8728p {vdd} 8788p {vlo} 9395p {vlo} 9455p {vdd} 10061p {vdd} 10121p {vlo} 12728p {vlo}
+   12788p {vdd} 14728p {vdd} 14788p {vlo} 16728p {vlo} 16788p {vdd} 17395p {vdd} 17455p {vlo}
+   18728p {vlo} 18788p {vdd} 19395p {vdd} 19455p {vlo} 20728p {vlo} 20788p {vdd} 22061p {vdd}
+   22121p {vlo} 22728p {vlo} 22788p {vdd} 24061p {vdd} 24121p {vlo} 24728p {vlo} 24788p {vdd}
+   25395p {vdd} 25455p {vlo} 26061p {vlo} 26121p {vdd} 27395p {vdd} 27455p {vlo} 28061p {vlo}
+   28121p {vdd} 30728p {vdd} 30788p {vlo} 31395p {vlo} 31455p {vdd} 32728p {vdd} 32788p {vlo}
+   34728p {vlo} 34788p {vdd} 36062p {vdd} 36122p {vlo} 36728p {vlo} 36788p {vdd} 37395p {vdd}
+   37455p {vlo} 38728p {vlo} 38788p {vdd} 39395p {vdd} 39455p {vlo} 40062p {vlo} 40122p {vdd}
+   42062p {vdd} 42122p {vlo} 42728p {vlo} 42788p {vdd} 44728p {vdd} 44788p {vlo} 46062p {vlo}
+   46122p {vdd} 47395p {vdd} 47455p {vlo} 48728p {vlo} 48788p {vdd} 49395p {vdd} 49455p {vlo}
+   50062p {vlo} 50122p {vdd} 50728p {vdd} 50788p {vlo} 51395p {vlo} 51455p {vdd} 52062p {vdd}
+   52122p {vlo} 52728p {vlo} 52788p {vdd} 57395p {vdd} 57455p {vlo} 61395p {vlo} 61455p {vdd}
+   62062p {vdd} 62122p {vlo} 65395p {vlo} 65455p {vdd} 66728p {vdd} 66788p {vlo} 69395p {vlo}
+   69455p {vdd} 70062p {vdd} 70122p {vlo} 70728p {vlo} 70788p {vdd} 71395p {vdd} 71455p {vlo}
+   73395p {vlo} 73455p {vdd} 76062p {vdd} 76122p {vlo} 77395p {vlo} 77455p {vdd} 78062p {vdd}
+   78122p {vlo} 80062p {vlo} 80122p {vdd} 80728p {vdd} 80788p {vlo} 81395p {vlo} 81455p {vdd}
+   82728p {vdd} 82788p {vlo} 84062p {vlo} 84122p {vdd} 86062p {vdd} 86122p {vlo} 86728p {vlo}
+   86788p {vdd} 87395p {vdd} 87455p {vlo} 88062p {vlo} 88122p {vdd} 88728p {vdd} 88788p {vlo}
+   90062p {vlo} 90122p {vdd} 93395p {vdd} 93455p {vlo} 94062p {vlo} 94122p {vdd} 94728p {vdd}
+   94788p {vlo} 97395p {vlo} 97455p {vdd} 99395p {vdd} 99455p {vlo} 101395p {vlo} 101455p {vdd}
+   102062p {vdd} 102122p {vlo} 103395p {vlo} 103455p {vdd} 104062p {vdd} 104122p {vlo}
+   105395p {vlo} 105455p {vdd} 106729p {vdd} 106789p {vlo} 107395p {vlo} 107455p {vdd}
+   108729p {vdd} 108789p {vlo} 109395p {vlo} 109455p {vdd} 110062p {vdd} 110122p {vlo}
+   110729p {vlo} 110789p {vdd} 112062p {vdd} 112122p {vlo})
Vdbn  dbn_s 0  PWL(0 {vlo} 1395p {vlo} 1455p {vdd} 2061p {vdd} 2121p {vlo} 2728p {vlo}
+   2788p {vdd} 3395p {vdd} 3455p {vlo} 4061p {vlo} 4121p {vdd} 5395p {vdd} 5455p {vlo}
+   8728p {vlo} 8788p {vdd} 9395p {vdd} 9455p {vlo} 10061p {vlo} 10121p {vdd} 12728p {vdd}
+   12788p {vlo} 14728p {vlo} 14788p {vdd} 16728p {vdd} 16788p {vlo} 17395p {vlo} 17455p {vdd}
+   18728p {vdd} 18788p {vlo} 19395p {vlo} 19455p {vdd} 20728p {vdd} 20788p {vlo} 22061p {vlo}
+   22121p {vdd} 22728p {vdd} 22788p {vlo} 24061p {vlo} 24121p {vdd} 24728p {vdd} 24788p {vlo}
+   25395p {vlo} 25455p {vdd} 26061p {vdd} 26121p {vlo} 27395p {vlo} 27455p {vdd} 28061p {vdd}
+   28121p {vlo} 30728p {vlo} 30788p {vdd} 31395p {vdd} 31455p {vlo} 32728p {vlo} 32788p {vdd}
+   34728p {vdd} 34788p {vlo} 36062p {vlo} 36122p {vdd} 36728p {vdd} 36788p {vlo} 37395p {vlo}
+   37455p {vdd} 38728p {vdd} 38788p {vlo} 39395p {vlo} 39455p {vdd} 40062p {vdd} 40122p {vlo}
+   42062p {vlo} 42122p {vdd} 42728p {vdd} 42788p {vlo} 44728p {vlo} 44788p {vdd} 46062p {vdd}
+   46122p {vlo} 47395p {vlo} 47455p {vdd} 48728p {vdd} 48788p {vlo} 49395p {vlo} 49455p {vdd}
+   50062p {vdd} 50122p {vlo} 50728p {vlo} 50788p {vdd} 51395p {vdd} 51455p {vlo} 52062p {vlo}
+   52122p {vdd} 52728p {vdd} 52788p {vlo} 57395p {vlo} 57455p {vdd} 61395p {vdd} 61455p {vlo}
+   62062p {vlo} 62122p {vdd} 65395p {vdd} 65455p {vlo} 66728p {vlo} 66788p {vdd} 69395p {vdd}
+   69455p {vlo} 70062p {vlo} 70122p {vdd} 70728p {vdd} 70788p {vlo} 71395p {vlo} 71455p {vdd}
+   73395p {vdd} 73455p {vlo} 76062p {vlo} 76122p {vdd} 77395p {vdd} 77455p {vlo} 78062p {vlo}
+   78122p {vdd} 80062p {vdd} 80122p {vlo} 80728p {vlo} 80788p {vdd} 81395p {vdd} 81455p {vlo}
+   82728p {vlo} 82788p {vdd} 84062p {vdd} 84122p {vlo} 86062p {vlo} 86122p {vdd} 86728p {vdd}
+   86788p {vlo} 87395p {vlo} 87455p {vdd} 88062p {vdd} 88122p {vlo} 88728p {vlo} 88788p {vdd}
+   90062p {vdd} 90122p {vlo} 93395p {vlo} 93455p {vdd} 94062p {vdd} 94122p {vlo} 94728p {vlo}
+   94788p {vdd} 97395p {vdd} 97455p {vlo} 99395p {vlo} 99455p {vdd} 101395p {vdd} 101455p {vlo}
+   102062p {vlo} 102122p {vdd} 103395p {vdd} 103455p {vlo} 104062p {vlo} 104122p {vdd}
+   105395p {vdd} 105455p {vlo} 106729p {vlo} 106789p {vdd} 107395p {vdd} 107455p {vlo}
+   108729p {vlo} 108789p {vdd} 109395p {vdd} 109455p {vlo} 110062p {vlo} 110122p {vdd}
+   110729p {vdd} 110789p {vlo} 112062p {vlo} 112122p {vdd})

Vdcp  dcp_s 0  PWL(0 {vdd} 2061p {vdd} 2121p {vlo} 2275p {vlo} 2335p {vdd} 3608p {vdd}
+   3668p {vlo} 5608p {vlo} 5668p {vdd} 6942p {vdd} 7002p {vlo} 8061p {vlo} 8121p {vdd}
+   8728p {vdd} 8788p {vlo} 9608p {vlo} 9668p {vdd} 10275p {vdd} 10335p {vlo} 11395p {vlo}
+   11455p {vdd} 12942p {vdd} 13002p {vlo} 13608p {vlo} 13668p {vdd} 15608p {vdd} 15668p {vlo}
+   16942p {vlo} 17002p {vdd} 18728p {vdd} 18788p {vlo} 19608p {vlo} 19668p {vdd} 20728p {vdd}
+   20788p {vlo} 20942p {vlo} 21002p {vdd} 21608p {vdd} 21668p {vlo} 22275p {vlo} 22335p {vdd}
+   23395p {vdd} 23455p {vlo} 23608p {vlo} 23668p {vdd} 28728p {vdd} 28788p {vlo} 32275p {vlo}
+   32335p {vdd} 32942p {vdd} 33002p {vlo} 36728p {vlo} 36788p {vdd} 37609p {vdd} 37669p {vlo}
+   40275p {vlo} 40335p {vdd} 41395p {vdd} 41455p {vlo} 42062p {vlo} 42122p {vdd} 42275p {vdd}
+   42335p {vlo} 44728p {vlo} 44788p {vdd} 46942p {vdd} 47002p {vlo} 48728p {vlo} 48788p {vdd}
+   49395p {vdd} 49455p {vlo} 51395p {vlo} 51455p {vdd} 52062p {vdd} 52122p {vlo} 52728p {vlo}
+   52788p {vdd} 54062p {vdd} 54122p {vlo} 55395p {vlo} 55455p {vdd} 56942p {vdd} 57002p {vlo}
+   58062p {vlo} 58122p {vdd} 58275p {vdd} 58335p {vlo} 58942p {vlo} 59002p {vdd} 60062p {vdd}
+   60122p {vlo} 60942p {vlo} 61002p {vdd} 64275p {vdd} 64335p {vlo} 65395p {vlo} 65455p {vdd}
+   66062p {vdd} 66122p {vlo} 68728p {vlo} 68788p {vdd} 70728p {vdd} 70788p {vlo} 72275p {vlo}
+   72335p {vdd} 72942p {vdd} 73002p {vlo} 74275p {vlo} 74335p {vdd} 74942p {vdd} 75002p {vlo}
+   76728p {vlo} 76788p {vdd} 78062p {vdd} 78122p {vlo} 78728p {vlo} 78788p {vdd} 79609p {vdd}
+   79669p {vlo} 80728p {vlo} 80788p {vdd} 81395p {vdd} 81455p {vlo} 82062p {vlo} 82122p {vdd}
+   82942p {vdd} 83002p {vlo} 84062p {vlo} 84122p {vdd} 86728p {vdd} 86788p {vlo} 86942p {vlo}
+   87002p {vdd} 88728p {vdd} 88788p {vlo} 90275p {vlo} 90335p {vdd} 92062p {vdd} 92122p {vlo}
+   92275p {vlo} 92335p {vdd} 92942p {vdd} 93002p {vlo} 94275p {vlo} 94335p {vdd} 94942p {vdd}
+   95002p {vlo} 95609p {vlo} 95669p {vdd} 98062p {vdd} 98122p {vlo} 98275p {vlo} 98335p {vdd}
+   100728p {vdd} 100788p {vlo} 102062p {vlo} 102122p {vdd} 103395p {vdd} 103455p {vlo}
+   104276p {vlo} 104336p {vdd} 104942p {vdd} 105002p {vlo} 106062p {vlo} 106122p {vdd}
+   106729p {vdd} 106789p {vlo} 107395p {vlo} 107455p {vdd} 108062p {vdd} 108122p {vlo}
+   108729p {vlo} 108789p {vdd})
Vdcn  dcn_s 0  PWL(0 {vlo} 2061p {vlo} 2121p {vdd} 2275p {vdd} 2335p {vlo} 3608p {vlo}
+   3668p {vdd} 5608p {vdd} 5668p {vlo} 6942p {vlo} 7002p {vdd} 8061p {vdd} 8121p {vlo}
+   8728p {vlo} 8788p {vdd} 9608p {vdd} 9668p {vlo} 10275p {vlo} 10335p {vdd} 11395p {vdd}
+   11455p {vlo} 12942p {vlo} 13002p {vdd} 13608p {vdd} 13668p {vlo} 15608p {vlo} 15668p {vdd}
+   16942p {vdd} 17002p {vlo} 18728p {vlo} 18788p {vdd} 19608p {vdd} 19668p {vlo} 20728p {vlo}
+   20788p {vdd} 20942p {vdd} 21002p {vlo} 21608p {vlo} 21668p {vdd} 22275p {vdd} 22335p {vlo}
+   23395p {vlo} 23455p {vdd} 23608p {vdd} 23668p {vlo} 28728p {vlo} 28788p {vdd} 32275p {vdd}
+   32335p {vlo} 32942p {vlo} 33002p {vdd} 36728p {vdd} 36788p {vlo} 37609p {vlo} 37669p {vdd}
+   40275p {vdd} 40335p {vlo} 41395p {vlo} 41455p {vdd} 42062p {vdd} 42122p {vlo} 42275p {vlo}
+   42335p {vdd} 44728p {vdd} 44788p {vlo} 46942p {vlo} 47002p {vdd} 48728p {vdd} 48788p {vlo}
+   49395p {vlo} 49455p {vdd} 51395p {vdd} 51455p {vlo} 52062p {vlo} 52122p {vdd} 52728p {vdd}
+   52788p {vlo} 54062p {vlo} 54122p {vdd} 55395p {vdd} 55455p {vlo} 56942p {vlo} 57002p {vdd}
+   58062p {vdd} 58122p {vlo} 58275p {vlo} 58335p {vdd} 58942p {vdd} 59002p {vlo} 60062p {vlo}
+   60122p {vdd} 60942p {vdd} 61002p {vlo} 64275p {vlo} 64335p {vdd} 65395p {vdd} 65455p {vlo}
+   66062p {vlo} 66122p {vdd} 68728p {vdd} 68788p {vlo} 70728p {vlo} 70788p {vdd} 72275p {vdd}
+   72335p {vlo} 72942p {vlo} 73002p {vdd} 74275p {vdd} 74335p {vlo} 74942p {vlo} 75002p {vdd}
+   76728p {vdd} 76788p {vlo} 78062p {vlo} 78122p {vdd} 78728p {vdd} 78788p {vlo} 79609p {vlo}
+   79669p {vdd} 80728p {vdd} 80788p {vlo} 81395p {vlo} 81455p {vdd} 82062p {vdd} 82122p {vlo}
+   82942p {vlo} 83002p {vdd} 84062p {vdd} 84122p {vlo} 86728p {vlo} 86788p {vdd} 86942p {vdd}
+   87002p {vlo} 88728p {vlo} 88788p {vdd} 90275p {vdd} 90335p {vlo} 92062p {vlo} 92122p {vdd}
+   92275p {vdd} 92335p {vlo} 92942p {vlo} 93002p {vdd} 94275p {vdd} 94335p {vlo} 94942p {vlo}
+   95002p {vdd} 95609p {vdd} 95669p {vlo} 98062p {vlo} 98122p {vdd} 98275p {vdd} 98335p {vlo}
+   100728p {vlo} 100788p {vdd} 102062p {vdd} 102122p {vlo} 103395p {vlo} 103455p {vdd}
+   104276p {vdd} 104336p {vlo} 104942p {vlo} 105002p {vdd} 106062p {vdd} 106122p {vlo}
+   106729p {vlo} 106789p {vdd} 107395p {vdd} 107455p {vlo} 108062p {vlo} 108122p {vdd}
+   108729p {vdd} 108789p {vlo})

Rdap  dap_s dap 50
Rdan  dan_s dan 50
Rdbp  dbp_s dbp 50
Rdbn  dbn_s dbn 50
Rdcp  dcp_s dcp 50
Rdcn  dcn_s dcn 50

* ---- Converters --------------------------------------------------------------

Xckc  cvp cvn ck  ibc vdd 0 cml2cmos
Xdac  dap dan da  iba vdd 0 cml2cmos
Xdbc  dbp dbn db  ibb vdd 0 cml2cmos
Xdcc  dcp dcn dc  ibx vdd 0 cml2cmos

* ---- Devices under test --------------------------------------------------------

Xdiv  ck ck2 ck4 wck vdd 0 clkdiv
XdesA da ck ck2 ck4 wck qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0 vdd 0 deser8
XdesB db ck ck2 ck4 wck qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 vdd 0 deser8
XdesC dc ck ck2 ck4 wck qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0 vdd 0 deser8

* ---- Logic inputs ------------------------------------------------------------

.subckt capture_input a vdd vss
XMP   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMN   y     a     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends capture_input

Ctree wck   0   100f
XLa7 qa7 vdd 0 capture_input
XLa6 qa6 vdd 0 capture_input
XLa5 qa5 vdd 0 capture_input
XLa4 qa4 vdd 0 capture_input
XLa3 qa3 vdd 0 capture_input
XLa2 qa2 vdd 0 capture_input
XLa1 qa1 vdd 0 capture_input
XLa0 qa0 vdd 0 capture_input
XLb7 qb7 vdd 0 capture_input
XLb6 qb6 vdd 0 capture_input
XLb5 qb5 vdd 0 capture_input
XLb4 qb4 vdd 0 capture_input
XLb3 qb3 vdd 0 capture_input
XLb2 qb2 vdd 0 capture_input
XLb1 qb1 vdd 0 capture_input
XLb0 qb0 vdd 0 capture_input
XLc7 qc7 vdd 0 capture_input
XLc6 qc6 vdd 0 capture_input
XLc5 qc5 vdd 0 capture_input
XLc4 qc4 vdd 0 capture_input
XLc3 qc3 vdd 0 capture_input
XLc2 qc2 vdd 0 capture_input
XLc1 qc1 vdd 0 capture_input
XLc0 qc0 vdd 0 capture_input

* 6 words a stream, checked from the fourth wck edge
.tran 20p 54n

* measured nodes only
.save v(vdd) v(wck)
.save v(qa7) v(qa6) v(qa5) v(qa4) v(qa3) v(qa2) v(qa1) v(qa0)
.save v(qb7) v(qb6) v(qb5) v(qb4) v(qb3) v(qb2) v(qb1) v(qb0)
.save v(qc7) v(qc6) v(qc5) v(qc4) v(qc3) v(qc2) v(qc1) v(qc0)

.control
set num_threads=1
run

compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1

meas tran vsup find v(vdd) at=1n
let thr      = vsup/2
let first    = 4
let nwords   = 6
let settle   = 2.6n
let checked  = 0
let errors   = 0
let tmax     = 0
let tmin     = 1

foreach dn a b c

* ---- Read a word ---------------------------------------------------------------

  let w = 0
  while w < nwords
    let edge = first+w
    let tw = -1
    meas tran tw when v(wck)=$&thr rise=$&edge
    if tw < 0
      echo "capture: wck edge $&edge missing"
      quit 1
    end
    let ts = tw+settle
    let code = 0
    let weight = 1
    let i = 0
    while i < 8
      set node = q{$dn}{$&i}
      meas tran qv find v($node) at=$&ts
      if qv > thr
        let code = code+weight
      end
      let weight = 2*weight
      let i = i+1
    end

* ---- Align on the first word -----------------------------------------------------

    if w = 0
      let offset = -1
      let hits = 0
      let o = 0
      while o < 127
        let expect = 0
        let weight = 1
        let i = 0
        while i < 8
          let k = o+i
          let k = k-127*floor(k/127)
          let expect = expect+weight*pattern[k]
          let weight = 2*weight
          let i = i+1
        end
        if expect = code
          let offset = o
          let hits = hits+1
        end
        let o = o+1
      end
      let aligned = 1
      if hits <> 1
        echo "capture: no unique alignment for stream $dn"
        let aligned = 0
        let offset = 0
      end
    end

* ---- Compare ---------------------------------------------------------------------

    let expect = 0
    let weight = 1
    let i = 0
    while i < 8
      let k = offset+8*w+i
      let k = k-127*floor(k/127)
      let expect = expect+weight*pattern[k]
      let weight = 2*weight
      let i = i+1
    end
    let checked = checked+1
    if expect <> code
      let errors = errors+1
    else
      if aligned = 0
        let errors = errors+1
      end
    end

* ---- wck to q on bits that change ----------------------------------------------

    if w > 0
      let weight = 1
      let i = 0
      while i < 8
        let now  = floor(code/weight)-2*floor(code/(2*weight))
        let before = floor(previous/weight)-2*floor(previous/(2*weight))
        if now <> before
          set node = q{$dn}{$&i}
          let tq = -1
          meas tran tq when v($node)=$&thr cross=1 td=$&tw
          if tq < 0
            echo "capture: q edge missing on $node"
            quit 1
          end
          let delay = tq-tw
          if delay > tmax
            let tmax = delay
          end
          if delay < tmin
            let tmin = delay
          end
        end
        let weight = 2*weight
        let i = i+1
      end
    end
    let previous = code
    let w = w+1
  end
end

let words_checked  = checked
let word_errors    = errors
let t_wck_q_max_ps = 1e12*tmax
let t_wck_q_min_ps = 1e12*tmin
echo "words_checked = $&words_checked"
echo "word_errors = $&word_errors"
echo "t_wck_q_max_ps = $&t_wck_q_max_ps"
echo "t_wck_q_min_ps = $&t_wck_q_min_ps"
.endc

.end
