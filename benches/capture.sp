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

* Bit k leaves at k*per+25p plus its launch time, which is 35 ps for da
* (90 ps insertion at the fastest corner, 25 ps latch, converter 80 ps
* early), 419 ps for db (154 ps insertion at the slowest corner,
* 185 ps latch, converter 80 ps late) and either of the two, drawn per bit,
* for dc.
* Each stream is PRBS7 from its own starting point.
Vdap  dap_s 0  PWL(0 {vlo} 4030p {vlo} 4090p {vdd} 4697p {vdd} 4757p {vlo} 8030p {vlo}
+   8090p {vdd} 9363p {vdd} 9423p {vlo} 12030p {vlo} 12090p {vdd} 12697p {vdd} 12757p {vlo}
+   13363p {vlo} 13423p {vdd} 14030p {vdd} 14090p {vlo} 16030p {vlo} 16090p {vdd} 18697p {vdd}
+   18757p {vlo} 20030p {vlo} 20090p {vdd} 20697p {vdd} 20757p {vlo} 22697p {vlo} 22757p {vdd}
+   23363p {vdd} 23423p {vlo} 24030p {vlo} 24090p {vdd} 25363p {vdd} 25423p {vlo} 26697p {vlo}
+   26757p {vdd} 28697p {vdd} 28757p {vlo} 29363p {vlo} 29423p {vdd} 30030p {vdd} 30090p {vlo}
+   30697p {vlo} 30757p {vdd} 31363p {vdd} 31423p {vlo} 32697p {vlo} 32757p {vdd} 36030p {vdd}
+   36090p {vlo} 36697p {vlo} 36757p {vdd} 37364p {vdd} 37424p {vlo} 40030p {vlo} 40090p {vdd}
+   42030p {vdd} 42090p {vlo} 44030p {vlo} 44090p {vdd} 44697p {vdd} 44757p {vlo} 46030p {vlo}
+   46090p {vdd} 46697p {vdd} 46757p {vlo} 48030p {vlo} 48090p {vdd} 49364p {vdd} 49424p {vlo}
+   50030p {vlo} 50090p {vdd} 51364p {vdd} 51424p {vlo} 52030p {vlo} 52090p {vdd} 52697p {vdd}
+   52757p {vlo} 53364p {vlo} 53424p {vdd} 54697p {vdd} 54757p {vlo} 55364p {vlo} 55424p {vdd}
+   58030p {vdd} 58090p {vlo} 58697p {vlo} 58757p {vdd} 60030p {vdd} 60090p {vlo} 62030p {vlo}
+   62090p {vdd} 63364p {vdd} 63424p {vlo} 64030p {vlo} 64090p {vdd} 64697p {vdd} 64757p {vlo}
+   66030p {vlo} 66090p {vdd} 66697p {vdd} 66757p {vlo} 67364p {vlo} 67424p {vdd} 69364p {vdd}
+   69424p {vlo} 70030p {vlo} 70090p {vdd} 72030p {vdd} 72090p {vlo} 73364p {vlo} 73424p {vdd}
+   74697p {vdd} 74757p {vlo} 76030p {vlo} 76090p {vdd} 76697p {vdd} 76757p {vlo} 77364p {vlo}
+   77424p {vdd} 78030p {vdd} 78090p {vlo} 78697p {vlo} 78757p {vdd} 79364p {vdd} 79424p {vlo}
+   80030p {vlo} 80090p {vdd} 84697p {vdd} 84757p {vlo} 88697p {vlo} 88757p {vdd} 89364p {vdd}
+   89424p {vlo} 92697p {vlo} 92757p {vdd} 94030p {vdd} 94090p {vlo} 96697p {vlo} 96757p {vdd}
+   97364p {vdd} 97424p {vlo} 98030p {vlo} 98090p {vdd} 98697p {vdd} 98757p {vlo} 100697p {vlo}
+   100757p {vdd} 103364p {vdd} 103424p {vlo} 104697p {vlo} 104757p {vdd} 105364p {vdd}
+   105424p {vlo} 107364p {vlo} 107424p {vdd} 108031p {vdd} 108091p {vlo} 108697p {vlo}
+   108757p {vdd} 110031p {vdd} 110091p {vlo} 111364p {vlo} 111424p {vdd})
Vdan  dan_s 0  PWL(0 {vdd} 4030p {vdd} 4090p {vlo} 4697p {vlo} 4757p {vdd} 8030p {vdd}
+   8090p {vlo} 9363p {vlo} 9423p {vdd} 12030p {vdd} 12090p {vlo} 12697p {vlo} 12757p {vdd}
+   13363p {vdd} 13423p {vlo} 14030p {vlo} 14090p {vdd} 16030p {vdd} 16090p {vlo} 18697p {vlo}
+   18757p {vdd} 20030p {vdd} 20090p {vlo} 20697p {vlo} 20757p {vdd} 22697p {vdd} 22757p {vlo}
+   23363p {vlo} 23423p {vdd} 24030p {vdd} 24090p {vlo} 25363p {vlo} 25423p {vdd} 26697p {vdd}
+   26757p {vlo} 28697p {vlo} 28757p {vdd} 29363p {vdd} 29423p {vlo} 30030p {vlo} 30090p {vdd}
+   30697p {vdd} 30757p {vlo} 31363p {vlo} 31423p {vdd} 32697p {vdd} 32757p {vlo} 36030p {vlo}
+   36090p {vdd} 36697p {vdd} 36757p {vlo} 37364p {vlo} 37424p {vdd} 40030p {vdd} 40090p {vlo}
+   42030p {vlo} 42090p {vdd} 44030p {vdd} 44090p {vlo} 44697p {vlo} 44757p {vdd} 46030p {vdd}
+   46090p {vlo} 46697p {vlo} 46757p {vdd} 48030p {vdd} 48090p {vlo} 49364p {vlo} 49424p {vdd}
+   50030p {vdd} 50090p {vlo} 51364p {vlo} 51424p {vdd} 52030p {vdd} 52090p {vlo} 52697p {vlo}
+   52757p {vdd} 53364p {vdd} 53424p {vlo} 54697p {vlo} 54757p {vdd} 55364p {vdd} 55424p {vlo}
+   58030p {vlo} 58090p {vdd} 58697p {vdd} 58757p {vlo} 60030p {vlo} 60090p {vdd} 62030p {vdd}
+   62090p {vlo} 63364p {vlo} 63424p {vdd} 64030p {vdd} 64090p {vlo} 64697p {vlo} 64757p {vdd}
+   66030p {vdd} 66090p {vlo} 66697p {vlo} 66757p {vdd} 67364p {vdd} 67424p {vlo} 69364p {vlo}
+   69424p {vdd} 70030p {vdd} 70090p {vlo} 72030p {vlo} 72090p {vdd} 73364p {vdd} 73424p {vlo}
+   74697p {vlo} 74757p {vdd} 76030p {vdd} 76090p {vlo} 76697p {vlo} 76757p {vdd} 77364p {vdd}
+   77424p {vlo} 78030p {vlo} 78090p {vdd} 78697p {vdd} 78757p {vlo} 79364p {vlo} 79424p {vdd}
+   80030p {vdd} 80090p {vlo} 84697p {vlo} 84757p {vdd} 88697p {vdd} 88757p {vlo} 89364p {vlo}
+   89424p {vdd} 92697p {vdd} 92757p {vlo} 94030p {vlo} 94090p {vdd} 96697p {vdd} 96757p {vlo}
+   97364p {vlo} 97424p {vdd} 98030p {vdd} 98090p {vlo} 98697p {vlo} 98757p {vdd} 100697p {vdd}
+   100757p {vlo} 103364p {vlo} 103424p {vdd} 104697p {vdd} 104757p {vlo} 105364p {vlo}
+   105424p {vdd} 107364p {vdd} 107424p {vlo} 108031p {vlo} 108091p {vdd} 108697p {vdd}
+   108757p {vlo} 110031p {vlo} 110091p {vdd} 111364p {vdd} 111424p {vlo})

Vdbp  dbp_s 0  PWL(0 {vdd} 1081p {vdd} 1141p {vlo} 1747p {vlo} 1807p {vdd} 2414p {vdd} 2474p {vlo}
+   3081p {vlo} 3141p {vdd} 3747p {vdd} 3807p {vlo} 5081p {vlo} 5141p {vdd} 8414p {vdd}
+   8474p {vlo} 9081p {vlo} 9141p {vdd} 9747p {vdd} 9807p {vlo} 12414p {vlo} 12474p {vdd}
+   14414p {vdd} 14474p {vlo} 16414p {vlo} 16474p {vdd} 17081p {vdd} 17141p {vlo} 18414p {vlo}
+   18474p {vdd} 19081p {vdd} 19141p {vlo} 20414p {vlo} 20474p {vdd} 21747p {vdd} 21807p {vlo}
+   22414p {vlo} 22474p {vdd} 23747p {vdd} 23807p {vlo} 24414p {vlo} 24474p {vdd} 25081p {vdd}
+   25141p {vlo} 25747p {vlo} 25807p {vdd} 27081p {vdd} 27141p {vlo} 27747p {vlo} 27807p {vdd}
+   30414p {vdd} 30474p {vlo} 31081p {vlo} 31141p {vdd} 32414p {vdd} 32474p {vlo} 34414p {vlo}
+   34474p {vdd} 35748p {vdd} 35808p {vlo} 36414p {vlo} 36474p {vdd} 37081p {vdd} 37141p {vlo}
+   38414p {vlo} 38474p {vdd} 39081p {vdd} 39141p {vlo} 39748p {vlo} 39808p {vdd} 41748p {vdd}
+   41808p {vlo} 42414p {vlo} 42474p {vdd} 44414p {vdd} 44474p {vlo} 45748p {vlo} 45808p {vdd}
+   47081p {vdd} 47141p {vlo} 48414p {vlo} 48474p {vdd} 49081p {vdd} 49141p {vlo} 49748p {vlo}
+   49808p {vdd} 50414p {vdd} 50474p {vlo} 51081p {vlo} 51141p {vdd} 51748p {vdd} 51808p {vlo}
+   52414p {vlo} 52474p {vdd} 57081p {vdd} 57141p {vlo} 61081p {vlo} 61141p {vdd} 61748p {vdd}
+   61808p {vlo} 65081p {vlo} 65141p {vdd} 66414p {vdd} 66474p {vlo} 69081p {vlo} 69141p {vdd}
+   69748p {vdd} 69808p {vlo} 70414p {vlo} 70474p {vdd} 71081p {vdd} 71141p {vlo} 73081p {vlo}
+   73141p {vdd} 75748p {vdd} 75808p {vlo} 77081p {vlo} 77141p {vdd} 77748p {vdd} 77808p {vlo}
+   79748p {vlo} 79808p {vdd} 80414p {vdd} 80474p {vlo} 81081p {vlo} 81141p {vdd} 82414p {vdd}
+   82474p {vlo} 83748p {vlo} 83808p {vdd} 85748p {vdd} 85808p {vlo} 86414p {vlo} 86474p {vdd}
+   87081p {vdd} 87141p {vlo} 87748p {vlo} 87808p {vdd} 88414p {vdd} 88474p {vlo} 89748p {vlo}
+   89808p {vdd} 93081p {vdd} 93141p {vlo} 93748p {vlo} 93808p {vdd} 94414p {vdd} 94474p {vlo}
+   97081p {vlo} 97141p {vdd} 99081p {vdd} 99141p {vlo} 101081p {vlo} 101141p {vdd}
+   101748p {vdd} 101808p {vlo} 103081p {vlo} 103141p {vdd} 103748p {vdd} 103808p {vlo}
+   105081p {vlo} 105141p {vdd} 106415p {vdd} 106475p {vlo} 107081p {vlo} 107141p {vdd}
+   108415p {vdd} 108475p {vlo} 109081p {vlo} 109141p {vdd} 109748p {vdd} 109808p {vlo}
+   110415p {vlo} 110475p {vdd} 111748p {vdd} 111808p {vlo})
Vdbn  dbn_s 0  PWL(0 {vlo} 1081p {vlo} 1141p {vdd} 1747p {vdd} 1807p {vlo} 2414p {vlo} 2474p {vdd}
+   3081p {vdd} 3141p {vlo} 3747p {vlo} 3807p {vdd} 5081p {vdd} 5141p {vlo} 8414p {vlo}
+   8474p {vdd} 9081p {vdd} 9141p {vlo} 9747p {vlo} 9807p {vdd} 12414p {vdd} 12474p {vlo}
+   14414p {vlo} 14474p {vdd} 16414p {vdd} 16474p {vlo} 17081p {vlo} 17141p {vdd} 18414p {vdd}
+   18474p {vlo} 19081p {vlo} 19141p {vdd} 20414p {vdd} 20474p {vlo} 21747p {vlo} 21807p {vdd}
+   22414p {vdd} 22474p {vlo} 23747p {vlo} 23807p {vdd} 24414p {vdd} 24474p {vlo} 25081p {vlo}
+   25141p {vdd} 25747p {vdd} 25807p {vlo} 27081p {vlo} 27141p {vdd} 27747p {vdd} 27807p {vlo}
+   30414p {vlo} 30474p {vdd} 31081p {vdd} 31141p {vlo} 32414p {vlo} 32474p {vdd} 34414p {vdd}
+   34474p {vlo} 35748p {vlo} 35808p {vdd} 36414p {vdd} 36474p {vlo} 37081p {vlo} 37141p {vdd}
+   38414p {vdd} 38474p {vlo} 39081p {vlo} 39141p {vdd} 39748p {vdd} 39808p {vlo} 41748p {vlo}
+   41808p {vdd} 42414p {vdd} 42474p {vlo} 44414p {vlo} 44474p {vdd} 45748p {vdd} 45808p {vlo}
+   47081p {vlo} 47141p {vdd} 48414p {vdd} 48474p {vlo} 49081p {vlo} 49141p {vdd} 49748p {vdd}
+   49808p {vlo} 50414p {vlo} 50474p {vdd} 51081p {vdd} 51141p {vlo} 51748p {vlo} 51808p {vdd}
+   52414p {vdd} 52474p {vlo} 57081p {vlo} 57141p {vdd} 61081p {vdd} 61141p {vlo} 61748p {vlo}
+   61808p {vdd} 65081p {vdd} 65141p {vlo} 66414p {vlo} 66474p {vdd} 69081p {vdd} 69141p {vlo}
+   69748p {vlo} 69808p {vdd} 70414p {vdd} 70474p {vlo} 71081p {vlo} 71141p {vdd} 73081p {vdd}
+   73141p {vlo} 75748p {vlo} 75808p {vdd} 77081p {vdd} 77141p {vlo} 77748p {vlo} 77808p {vdd}
+   79748p {vdd} 79808p {vlo} 80414p {vlo} 80474p {vdd} 81081p {vdd} 81141p {vlo} 82414p {vlo}
+   82474p {vdd} 83748p {vdd} 83808p {vlo} 85748p {vlo} 85808p {vdd} 86414p {vdd} 86474p {vlo}
+   87081p {vlo} 87141p {vdd} 87748p {vdd} 87808p {vlo} 88414p {vlo} 88474p {vdd} 89748p {vdd}
+   89808p {vlo} 93081p {vlo} 93141p {vdd} 93748p {vdd} 93808p {vlo} 94414p {vlo} 94474p {vdd}
+   97081p {vdd} 97141p {vlo} 99081p {vlo} 99141p {vdd} 101081p {vdd} 101141p {vlo}
+   101748p {vlo} 101808p {vdd} 103081p {vdd} 103141p {vlo} 103748p {vlo} 103808p {vdd}
+   105081p {vdd} 105141p {vlo} 106415p {vlo} 106475p {vdd} 107081p {vdd} 107141p {vlo}
+   108415p {vlo} 108475p {vdd} 109081p {vdd} 109141p {vlo} 109748p {vlo} 109808p {vdd}
+   110415p {vdd} 110475p {vlo} 111748p {vlo} 111808p {vdd})

Vdcp  dcp_s 0  PWL(0 {vdd} 1747p {vdd} 1807p {vlo} 2030p {vlo} 2090p {vdd} 3363p {vdd}
+   3423p {vlo} 5363p {vlo} 5423p {vdd} 6697p {vdd} 6757p {vlo} 7747p {vlo} 7807p {vdd}
+   8414p {vdd} 8474p {vlo} 9363p {vlo} 9423p {vdd} 10030p {vdd} 10090p {vlo} 11081p {vlo}
+   11141p {vdd} 12697p {vdd} 12757p {vlo} 13363p {vlo} 13423p {vdd} 15363p {vdd} 15423p {vlo}
+   16697p {vlo} 16757p {vdd} 18414p {vdd} 18474p {vlo} 19363p {vlo} 19423p {vdd} 20414p {vdd}
+   20474p {vlo} 20697p {vlo} 20757p {vdd} 21363p {vdd} 21423p {vlo} 22030p {vlo} 22090p {vdd}
+   23081p {vdd} 23141p {vlo} 23363p {vlo} 23423p {vdd} 28414p {vdd} 28474p {vlo} 32030p {vlo}
+   32090p {vdd} 32697p {vdd} 32757p {vlo} 36414p {vlo} 36474p {vdd} 37364p {vdd} 37424p {vlo}
+   40030p {vlo} 40090p {vdd} 41081p {vdd} 41141p {vlo} 41748p {vlo} 41808p {vdd} 42030p {vdd}
+   42090p {vlo} 44414p {vlo} 44474p {vdd} 46697p {vdd} 46757p {vlo} 48414p {vlo} 48474p {vdd}
+   49081p {vdd} 49141p {vlo} 51081p {vlo} 51141p {vdd} 51748p {vdd} 51808p {vlo} 52414p {vlo}
+   52474p {vdd} 53748p {vdd} 53808p {vlo} 55081p {vlo} 55141p {vdd} 56697p {vdd} 56757p {vlo}
+   57748p {vlo} 57808p {vdd} 58030p {vdd} 58090p {vlo} 58697p {vlo} 58757p {vdd} 59748p {vdd}
+   59808p {vlo} 60697p {vlo} 60757p {vdd} 64030p {vdd} 64090p {vlo} 65081p {vlo} 65141p {vdd}
+   65748p {vdd} 65808p {vlo} 68414p {vlo} 68474p {vdd} 70414p {vdd} 70474p {vlo} 72030p {vlo}
+   72090p {vdd} 72697p {vdd} 72757p {vlo} 74030p {vlo} 74090p {vdd} 74697p {vdd} 74757p {vlo}
+   76414p {vlo} 76474p {vdd} 77748p {vdd} 77808p {vlo} 78414p {vlo} 78474p {vdd} 79364p {vdd}
+   79424p {vlo} 80414p {vlo} 80474p {vdd} 81081p {vdd} 81141p {vlo} 81748p {vlo} 81808p {vdd}
+   82697p {vdd} 82757p {vlo} 83748p {vlo} 83808p {vdd} 86414p {vdd} 86474p {vlo} 86697p {vlo}
+   86757p {vdd} 88414p {vdd} 88474p {vlo} 90030p {vlo} 90090p {vdd} 91748p {vdd} 91808p {vlo}
+   92030p {vlo} 92090p {vdd} 92697p {vdd} 92757p {vlo} 94030p {vlo} 94090p {vdd} 94697p {vdd}
+   94757p {vlo} 95364p {vlo} 95424p {vdd} 97748p {vdd} 97808p {vlo} 98030p {vlo} 98090p {vdd}
+   100414p {vdd} 100474p {vlo} 101748p {vlo} 101808p {vdd} 103081p {vdd} 103141p {vlo}
+   104031p {vlo} 104091p {vdd} 104697p {vdd} 104757p {vlo} 105748p {vlo} 105808p {vdd}
+   106415p {vdd} 106475p {vlo} 107081p {vlo} 107141p {vdd} 107748p {vdd} 107808p {vlo}
+   108415p {vlo} 108475p {vdd})
Vdcn  dcn_s 0  PWL(0 {vlo} 1747p {vlo} 1807p {vdd} 2030p {vdd} 2090p {vlo} 3363p {vlo}
+   3423p {vdd} 5363p {vdd} 5423p {vlo} 6697p {vlo} 6757p {vdd} 7747p {vdd} 7807p {vlo}
+   8414p {vlo} 8474p {vdd} 9363p {vdd} 9423p {vlo} 10030p {vlo} 10090p {vdd} 11081p {vdd}
+   11141p {vlo} 12697p {vlo} 12757p {vdd} 13363p {vdd} 13423p {vlo} 15363p {vlo} 15423p {vdd}
+   16697p {vdd} 16757p {vlo} 18414p {vlo} 18474p {vdd} 19363p {vdd} 19423p {vlo} 20414p {vlo}
+   20474p {vdd} 20697p {vdd} 20757p {vlo} 21363p {vlo} 21423p {vdd} 22030p {vdd} 22090p {vlo}
+   23081p {vlo} 23141p {vdd} 23363p {vdd} 23423p {vlo} 28414p {vlo} 28474p {vdd} 32030p {vdd}
+   32090p {vlo} 32697p {vlo} 32757p {vdd} 36414p {vdd} 36474p {vlo} 37364p {vlo} 37424p {vdd}
+   40030p {vdd} 40090p {vlo} 41081p {vlo} 41141p {vdd} 41748p {vdd} 41808p {vlo} 42030p {vlo}
+   42090p {vdd} 44414p {vdd} 44474p {vlo} 46697p {vlo} 46757p {vdd} 48414p {vdd} 48474p {vlo}
+   49081p {vlo} 49141p {vdd} 51081p {vdd} 51141p {vlo} 51748p {vlo} 51808p {vdd} 52414p {vdd}
+   52474p {vlo} 53748p {vlo} 53808p {vdd} 55081p {vdd} 55141p {vlo} 56697p {vlo} 56757p {vdd}
+   57748p {vdd} 57808p {vlo} 58030p {vlo} 58090p {vdd} 58697p {vdd} 58757p {vlo} 59748p {vlo}
+   59808p {vdd} 60697p {vdd} 60757p {vlo} 64030p {vlo} 64090p {vdd} 65081p {vdd} 65141p {vlo}
+   65748p {vlo} 65808p {vdd} 68414p {vdd} 68474p {vlo} 70414p {vlo} 70474p {vdd} 72030p {vdd}
+   72090p {vlo} 72697p {vlo} 72757p {vdd} 74030p {vdd} 74090p {vlo} 74697p {vlo} 74757p {vdd}
+   76414p {vdd} 76474p {vlo} 77748p {vlo} 77808p {vdd} 78414p {vdd} 78474p {vlo} 79364p {vlo}
+   79424p {vdd} 80414p {vdd} 80474p {vlo} 81081p {vlo} 81141p {vdd} 81748p {vdd} 81808p {vlo}
+   82697p {vlo} 82757p {vdd} 83748p {vdd} 83808p {vlo} 86414p {vlo} 86474p {vdd} 86697p {vdd}
+   86757p {vlo} 88414p {vlo} 88474p {vdd} 90030p {vdd} 90090p {vlo} 91748p {vlo} 91808p {vdd}
+   92030p {vdd} 92090p {vlo} 92697p {vlo} 92757p {vdd} 94030p {vdd} 94090p {vlo} 94697p {vlo}
+   94757p {vdd} 95364p {vdd} 95424p {vlo} 97748p {vlo} 97808p {vdd} 98030p {vdd} 98090p {vlo}
+   100414p {vlo} 100474p {vdd} 101748p {vdd} 101808p {vlo} 103081p {vlo} 103141p {vdd}
+   104031p {vdd} 104091p {vlo} 104697p {vlo} 104757p {vdd} 105748p {vdd} 105808p {vlo}
+   106415p {vlo} 106475p {vdd} 107081p {vdd} 107141p {vlo} 107748p {vlo} 107808p {vdd}
+   108415p {vdd} 108475p {vlo})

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
