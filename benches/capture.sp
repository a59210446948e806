capture bench: three deser8 on one ck edge against latch and converter spread
* ----------------------------------------------------------------------------
* capture.sp  Word capture bench at the deser8 pins
* ----------------------------------------------------------------------------

.param per  = 666.67p
.param half = {per/2}
.param vlo  = {vdd-0.4}

* ---- Supplies ----------------------------------------------------------------

Vdd   vdd   0   {vdd}

* ---- Bias as the bias block scales it ----------------------------------------

Vprobe  rp    0     1
Xprobe  rp    rps   0     sky130_fd_pr__res_high_po w=2.85 l=2.25
Vsense  rps   0     0
Bibc    vdd   ibc   I = 0.02*(v(vdd)/1.8)*i(Vsense)
Biba    vdd   iba   I = 0.02*(v(vdd)/1.8)*i(Vsense)
Bibb    vdd   ibb   I = 0.02*(v(vdd)/1.8)*i(Vsense)
Bibx    vdd   ibx   I = 0.02*(v(vdd)/1.8)*i(Vsense)

* ---- Clock, 1.5 GHz CML ------------------------------------------------------

* crossings fall at k*per+25p and rise at k*per+half+25p
Vckp  ckp_s 0  PULSE({vlo} {vdd} {half} 50p 50p {half-50p} {per})
Vckn  ckn_s 0  PULSE({vdd} {vlo} {half} 50p 50p {half-50p} {per})
Rckp  ckp_s ckp 50
Rckn  ckn_s ckn 50

* ---- Data, PRBS7 from the falling clock edge ---------------------------------

* Bit k leaves at k*per+25p plus its launch time, which is -40 ps for da
* (40 ps latch, converter 80 ps early), 265 ps for db (185 ps latch,
* converter 80 ps late) and either of the two, drawn per bit, for dc.
* Each stream is PRBS7 from its own starting point.
Vdap  dap_s 0  PWL(0 {vlo} 3955p {vlo} 4015p {vdd} 4622p {vdd} 4682p {vlo} 7955p {vlo}
+   8015p {vdd} 9288p {vdd} 9348p {vlo} 11955p {vlo} 12015p {vdd} 12622p {vdd} 12682p {vlo}
+   13288p {vlo} 13348p {vdd} 13955p {vdd} 14015p {vlo} 15955p {vlo} 16015p {vdd} 18622p {vdd}
+   18682p {vlo} 19955p {vlo} 20015p {vdd} 20622p {vdd} 20682p {vlo} 22622p {vlo} 22682p {vdd}
+   23288p {vdd} 23348p {vlo} 23955p {vlo} 24015p {vdd} 25288p {vdd} 25348p {vlo} 26622p {vlo}
+   26682p {vdd} 28622p {vdd} 28682p {vlo} 29288p {vlo} 29348p {vdd} 29955p {vdd} 30015p {vlo}
+   30622p {vlo} 30682p {vdd} 31288p {vdd} 31348p {vlo} 32622p {vlo} 32682p {vdd} 35955p {vdd}
+   36015p {vlo} 36622p {vlo} 36682p {vdd} 37289p {vdd} 37349p {vlo} 39955p {vlo} 40015p {vdd}
+   41955p {vdd} 42015p {vlo} 43955p {vlo} 44015p {vdd} 44622p {vdd} 44682p {vlo} 45955p {vlo}
+   46015p {vdd} 46622p {vdd} 46682p {vlo} 47955p {vlo} 48015p {vdd} 49289p {vdd} 49349p {vlo}
+   49955p {vlo} 50015p {vdd} 51289p {vdd} 51349p {vlo} 51955p {vlo} 52015p {vdd} 52622p {vdd}
+   52682p {vlo} 53289p {vlo} 53349p {vdd} 54622p {vdd} 54682p {vlo} 55289p {vlo} 55349p {vdd}
+   57955p {vdd} 58015p {vlo} 58622p {vlo} 58682p {vdd} 59955p {vdd} 60015p {vlo} 61955p {vlo}
+   62015p {vdd} 63289p {vdd} 63349p {vlo} 63955p {vlo} 64015p {vdd} 64622p {vdd} 64682p {vlo}
+   65955p {vlo} 66015p {vdd} 66622p {vdd} 66682p {vlo} 67289p {vlo} 67349p {vdd} 69289p {vdd}
+   69349p {vlo} 69955p {vlo} 70015p {vdd} 71955p {vdd} 72015p {vlo} 73289p {vlo} 73349p {vdd}
+   74622p {vdd} 74682p {vlo} 75955p {vlo} 76015p {vdd} 76622p {vdd} 76682p {vlo} 77289p {vlo}
+   77349p {vdd} 77955p {vdd} 78015p {vlo} 78622p {vlo} 78682p {vdd} 79289p {vdd} 79349p {vlo}
+   79955p {vlo} 80015p {vdd} 84622p {vdd} 84682p {vlo} 88622p {vlo} 88682p {vdd} 89289p {vdd}
+   89349p {vlo} 92622p {vlo} 92682p {vdd} 93955p {vdd} 94015p {vlo} 96622p {vlo} 96682p {vdd}
+   97289p {vdd} 97349p {vlo} 97955p {vlo} 98015p {vdd} 98622p {vdd} 98682p {vlo} 100622p {vlo}
+   100682p {vdd} 103289p {vdd} 103349p {vlo} 104622p {vlo} 104682p {vdd} 105289p {vdd}
+   105349p {vlo} 107289p {vlo} 107349p {vdd} 107956p {vdd} 108016p {vlo} 108622p {vlo}
+   108682p {vdd} 109956p {vdd} 110016p {vlo} 111289p {vlo} 111349p {vdd})
Vdan  dan_s 0  PWL(0 {vdd} 3955p {vdd} 4015p {vlo} 4622p {vlo} 4682p {vdd} 7955p {vdd}
+   8015p {vlo} 9288p {vlo} 9348p {vdd} 11955p {vdd} 12015p {vlo} 12622p {vlo} 12682p {vdd}
+   13288p {vdd} 13348p {vlo} 13955p {vlo} 14015p {vdd} 15955p {vdd} 16015p {vlo} 18622p {vlo}
+   18682p {vdd} 19955p {vdd} 20015p {vlo} 20622p {vlo} 20682p {vdd} 22622p {vdd} 22682p {vlo}
+   23288p {vlo} 23348p {vdd} 23955p {vdd} 24015p {vlo} 25288p {vlo} 25348p {vdd} 26622p {vdd}
+   26682p {vlo} 28622p {vlo} 28682p {vdd} 29288p {vdd} 29348p {vlo} 29955p {vlo} 30015p {vdd}
+   30622p {vdd} 30682p {vlo} 31288p {vlo} 31348p {vdd} 32622p {vdd} 32682p {vlo} 35955p {vlo}
+   36015p {vdd} 36622p {vdd} 36682p {vlo} 37289p {vlo} 37349p {vdd} 39955p {vdd} 40015p {vlo}
+   41955p {vlo} 42015p {vdd} 43955p {vdd} 44015p {vlo} 44622p {vlo} 44682p {vdd} 45955p {vdd}
+   46015p {vlo} 46622p {vlo} 46682p {vdd} 47955p {vdd} 48015p {vlo} 49289p {vlo} 49349p {vdd}
+   49955p {vdd} 50015p {vlo} 51289p {vlo} 51349p {vdd} 51955p {vdd} 52015p {vlo} 52622p {vlo}
+   52682p {vdd} 53289p {vdd} 53349p {vlo} 54622p {vlo} 54682p {vdd} 55289p {vdd} 55349p {vlo}
+   57955p {vlo} 58015p {vdd} 58622p {vdd} 58682p {vlo} 59955p {vlo} 60015p {vdd} 61955p {vdd}
+   62015p {vlo} 63289p {vlo} 63349p {vdd} 63955p {vdd} 64015p {vlo} 64622p {vlo} 64682p {vdd}
+   65955p {vdd} 66015p {vlo} 66622p {vlo} 66682p {vdd} 67289p {vdd} 67349p {vlo} 69289p {vlo}
+   69349p {vdd} 69955p {vdd} 70015p {vlo} 71955p {vlo} 72015p {vdd} 73289p {vdd} 73349p {vlo}
+   74622p {vlo} 74682p {vdd} 75955p {vdd} 76015p {vlo} 76622p {vlo} 76682p {vdd} 77289p {vdd}
+   77349p {vlo} 77955p {vlo} 78015p {vdd} 78622p {vdd} 78682p {vlo} 79289p {vlo} 79349p {vdd}
+   79955p {vdd} 80015p {vlo} 84622p {vlo} 84682p {vdd} 88622p {vdd} 88682p {vlo} 89289p {vlo}
+   89349p {vdd} 92622p {vdd} 92682p {vlo} 93955p {vlo} 94015p {vdd} 96622p {vdd} 96682p {vlo}
+   97289p {vlo} 97349p {vdd} 97955p {vdd} 98015p {vlo} 98622p {vlo} 98682p {vdd} 100622p {vdd}
+   100682p {vlo} 103289p {vlo} 103349p {vdd} 104622p {vdd} 104682p {vlo} 105289p {vlo}
+   105349p {vdd} 107289p {vdd} 107349p {vlo} 107956p {vlo} 108016p {vdd} 108622p {vdd}
+   108682p {vlo} 109956p {vlo} 110016p {vdd} 111289p {vdd} 111349p {vlo})

Vdbp  dbp_s 0  PWL(0 {vdd} 927p {vdd} 987p {vlo} 1593p {vlo} 1653p {vdd} 2260p {vdd} 2320p {vlo}
+   2927p {vlo} 2987p {vdd} 3593p {vdd} 3653p {vlo} 4927p {vlo} 4987p {vdd} 8260p {vdd}
+   8320p {vlo} 8927p {vlo} 8987p {vdd} 9593p {vdd} 9653p {vlo} 12260p {vlo} 12320p {vdd}
+   14260p {vdd} 14320p {vlo} 16260p {vlo} 16320p {vdd} 16927p {vdd} 16987p {vlo} 18260p {vlo}
+   18320p {vdd} 18927p {vdd} 18987p {vlo} 20260p {vlo} 20320p {vdd} 21593p {vdd} 21653p {vlo}
+   22260p {vlo} 22320p {vdd} 23593p {vdd} 23653p {vlo} 24260p {vlo} 24320p {vdd} 24927p {vdd}
+   24987p {vlo} 25593p {vlo} 25653p {vdd} 26927p {vdd} 26987p {vlo} 27593p {vlo} 27653p {vdd}
+   30260p {vdd} 30320p {vlo} 30927p {vlo} 30987p {vdd} 32260p {vdd} 32320p {vlo} 34260p {vlo}
+   34320p {vdd} 35594p {vdd} 35654p {vlo} 36260p {vlo} 36320p {vdd} 36927p {vdd} 36987p {vlo}
+   38260p {vlo} 38320p {vdd} 38927p {vdd} 38987p {vlo} 39594p {vlo} 39654p {vdd} 41594p {vdd}
+   41654p {vlo} 42260p {vlo} 42320p {vdd} 44260p {vdd} 44320p {vlo} 45594p {vlo} 45654p {vdd}
+   46927p {vdd} 46987p {vlo} 48260p {vlo} 48320p {vdd} 48927p {vdd} 48987p {vlo} 49594p {vlo}
+   49654p {vdd} 50260p {vdd} 50320p {vlo} 50927p {vlo} 50987p {vdd} 51594p {vdd} 51654p {vlo}
+   52260p {vlo} 52320p {vdd} 56927p {vdd} 56987p {vlo} 60927p {vlo} 60987p {vdd} 61594p {vdd}
+   61654p {vlo} 64927p {vlo} 64987p {vdd} 66260p {vdd} 66320p {vlo} 68927p {vlo} 68987p {vdd}
+   69594p {vdd} 69654p {vlo} 70260p {vlo} 70320p {vdd} 70927p {vdd} 70987p {vlo} 72927p {vlo}
+   72987p {vdd} 75594p {vdd} 75654p {vlo} 76927p {vlo} 76987p {vdd} 77594p {vdd} 77654p {vlo}
+   79594p {vlo} 79654p {vdd} 80260p {vdd} 80320p {vlo} 80927p {vlo} 80987p {vdd} 82260p {vdd}
+   82320p {vlo} 83594p {vlo} 83654p {vdd} 85594p {vdd} 85654p {vlo} 86260p {vlo} 86320p {vdd}
+   86927p {vdd} 86987p {vlo} 87594p {vlo} 87654p {vdd} 88260p {vdd} 88320p {vlo} 89594p {vlo}
+   89654p {vdd} 92927p {vdd} 92987p {vlo} 93594p {vlo} 93654p {vdd} 94260p {vdd} 94320p {vlo}
+   96927p {vlo} 96987p {vdd} 98927p {vdd} 98987p {vlo} 100927p {vlo} 100987p {vdd}
+   101594p {vdd} 101654p {vlo} 102927p {vlo} 102987p {vdd} 103594p {vdd} 103654p {vlo}
+   104927p {vlo} 104987p {vdd} 106261p {vdd} 106321p {vlo} 106927p {vlo} 106987p {vdd}
+   108261p {vdd} 108321p {vlo} 108927p {vlo} 108987p {vdd} 109594p {vdd} 109654p {vlo}
+   110261p {vlo} 110321p {vdd} 111594p {vdd} 111654p {vlo})
Vdbn  dbn_s 0  PWL(0 {vlo} 927p {vlo} 987p {vdd} 1593p {vdd} 1653p {vlo} 2260p {vlo} 2320p {vdd}
+   2927p {vdd} 2987p {vlo} 3593p {vlo} 3653p {vdd} 4927p {vdd} 4987p {vlo} 8260p {vlo}
+   8320p {vdd} 8927p {vdd} 8987p {vlo} 9593p {vlo} 9653p {vdd} 12260p {vdd} 12320p {vlo}
+   14260p {vlo} 14320p {vdd} 16260p {vdd} 16320p {vlo} 16927p {vlo} 16987p {vdd} 18260p {vdd}
+   18320p {vlo} 18927p {vlo} 18987p {vdd} 20260p {vdd} 20320p {vlo} 21593p {vlo} 21653p {vdd}
+   22260p {vdd} 22320p {vlo} 23593p {vlo} 23653p {vdd} 24260p {vdd} 24320p {vlo} 24927p {vlo}
+   24987p {vdd} 25593p {vdd} 25653p {vlo} 26927p {vlo} 26987p {vdd} 27593p {vdd} 27653p {vlo}
+   30260p {vlo} 30320p {vdd} 30927p {vdd} 30987p {vlo} 32260p {vlo} 32320p {vdd} 34260p {vdd}
+   34320p {vlo} 35594p {vlo} 35654p {vdd} 36260p {vdd} 36320p {vlo} 36927p {vlo} 36987p {vdd}
+   38260p {vdd} 38320p {vlo} 38927p {vlo} 38987p {vdd} 39594p {vdd} 39654p {vlo} 41594p {vlo}
+   41654p {vdd} 42260p {vdd} 42320p {vlo} 44260p {vlo} 44320p {vdd} 45594p {vdd} 45654p {vlo}
+   46927p {vlo} 46987p {vdd} 48260p {vdd} 48320p {vlo} 48927p {vlo} 48987p {vdd} 49594p {vdd}
+   49654p {vlo} 50260p {vlo} 50320p {vdd} 50927p {vdd} 50987p {vlo} 51594p {vlo} 51654p {vdd}
+   52260p {vdd} 52320p {vlo} 56927p {vlo} 56987p {vdd} 60927p {vdd} 60987p {vlo} 61594p {vlo}
+   61654p {vdd} 64927p {vdd} 64987p {vlo} 66260p {vlo} 66320p {vdd} 68927p {vdd} 68987p {vlo}
+   69594p {vlo} 69654p {vdd} 70260p {vdd} 70320p {vlo} 70927p {vlo} 70987p {vdd} 72927p {vdd}
+   72987p {vlo} 75594p {vlo} 75654p {vdd} 76927p {vdd} 76987p {vlo} 77594p {vlo} 77654p {vdd}
+   79594p {vdd} 79654p {vlo} 80260p {vlo} 80320p {vdd} 80927p {vdd} 80987p {vlo} 82260p {vlo}
+   82320p {vdd} 83594p {vdd} 83654p {vlo} 85594p {vlo} 85654p {vdd} 86260p {vdd} 86320p {vlo}
+   86927p {vlo} 86987p {vdd} 87594p {vdd} 87654p {vlo} 88260p {vlo} 88320p {vdd} 89594p {vdd}
+   89654p {vlo} 92927p {vlo} 92987p {vdd} 93594p {vdd} 93654p {vlo} 94260p {vlo} 94320p {vdd}
+   96927p {vdd} 96987p {vlo} 98927p {vlo} 98987p {vdd} 100927p {vdd} 100987p {vlo}
+   101594p {vlo} 101654p {vdd} 102927p {vdd} 102987p {vlo} 103594p {vlo} 103654p {vdd}
+   104927p {vdd} 104987p {vlo} 106261p {vlo} 106321p {vdd} 106927p {vdd} 106987p {vlo}
+   108261p {vlo} 108321p {vdd} 108927p {vdd} 108987p {vlo} 109594p {vlo} 109654p {vdd}
+   110261p {vdd} 110321p {vlo} 111594p {vlo} 111654p {vdd})

Vdcp  dcp_s 0  PWL(0 {vdd} 1593p {vdd} 1653p {vlo} 1955p {vlo} 2015p {vdd} 3288p {vdd}
+   3348p {vlo} 5288p {vlo} 5348p {vdd} 6622p {vdd} 6682p {vlo} 7593p {vlo} 7653p {vdd}
+   8260p {vdd} 8320p {vlo} 9288p {vlo} 9348p {vdd} 9955p {vdd} 10015p {vlo} 10927p {vlo}
+   10987p {vdd} 12622p {vdd} 12682p {vlo} 13288p {vlo} 13348p {vdd} 15288p {vdd} 15348p {vlo}
+   16622p {vlo} 16682p {vdd} 18260p {vdd} 18320p {vlo} 19288p {vlo} 19348p {vdd} 20260p {vdd}
+   20320p {vlo} 20622p {vlo} 20682p {vdd} 21288p {vdd} 21348p {vlo} 21955p {vlo} 22015p {vdd}
+   22927p {vdd} 22987p {vlo} 23288p {vlo} 23348p {vdd} 28260p {vdd} 28320p {vlo} 31955p {vlo}
+   32015p {vdd} 32622p {vdd} 32682p {vlo} 36260p {vlo} 36320p {vdd} 37289p {vdd} 37349p {vlo}
+   39955p {vlo} 40015p {vdd} 40927p {vdd} 40987p {vlo} 41594p {vlo} 41654p {vdd} 41955p {vdd}
+   42015p {vlo} 44260p {vlo} 44320p {vdd} 46622p {vdd} 46682p {vlo} 48260p {vlo} 48320p {vdd}
+   48927p {vdd} 48987p {vlo} 50927p {vlo} 50987p {vdd} 51594p {vdd} 51654p {vlo} 52260p {vlo}
+   52320p {vdd} 53594p {vdd} 53654p {vlo} 54927p {vlo} 54987p {vdd} 56622p {vdd} 56682p {vlo}
+   57594p {vlo} 57654p {vdd} 57955p {vdd} 58015p {vlo} 58622p {vlo} 58682p {vdd} 59594p {vdd}
+   59654p {vlo} 60622p {vlo} 60682p {vdd} 63955p {vdd} 64015p {vlo} 64927p {vlo} 64987p {vdd}
+   65594p {vdd} 65654p {vlo} 68260p {vlo} 68320p {vdd} 70260p {vdd} 70320p {vlo} 71955p {vlo}
+   72015p {vdd} 72622p {vdd} 72682p {vlo} 73955p {vlo} 74015p {vdd} 74622p {vdd} 74682p {vlo}
+   76260p {vlo} 76320p {vdd} 77594p {vdd} 77654p {vlo} 78260p {vlo} 78320p {vdd} 79289p {vdd}
+   79349p {vlo} 80260p {vlo} 80320p {vdd} 80927p {vdd} 80987p {vlo} 81594p {vlo} 81654p {vdd}
+   82622p {vdd} 82682p {vlo} 83594p {vlo} 83654p {vdd} 86260p {vdd} 86320p {vlo} 86622p {vlo}
+   86682p {vdd} 88260p {vdd} 88320p {vlo} 89955p {vlo} 90015p {vdd} 91594p {vdd} 91654p {vlo}
+   91955p {vlo} 92015p {vdd} 92622p {vdd} 92682p {vlo} 93955p {vlo} 94015p {vdd} 94622p {vdd}
+   94682p {vlo} 95289p {vlo} 95349p {vdd} 97594p {vdd} 97654p {vlo} 97955p {vlo} 98015p {vdd}
+   100260p {vdd} 100320p {vlo} 101594p {vlo} 101654p {vdd} 102927p {vdd} 102987p {vlo}
+   103956p {vlo} 104016p {vdd} 104622p {vdd} 104682p {vlo} 105594p {vlo} 105654p {vdd}
+   106261p {vdd} 106321p {vlo} 106927p {vlo} 106987p {vdd} 107594p {vdd} 107654p {vlo}
+   108261p {vlo} 108321p {vdd})
Vdcn  dcn_s 0  PWL(0 {vlo} 1593p {vlo} 1653p {vdd} 1955p {vdd} 2015p {vlo} 3288p {vlo}
+   3348p {vdd} 5288p {vdd} 5348p {vlo} 6622p {vlo} 6682p {vdd} 7593p {vdd} 7653p {vlo}
+   8260p {vlo} 8320p {vdd} 9288p {vdd} 9348p {vlo} 9955p {vlo} 10015p {vdd} 10927p {vdd}
+   10987p {vlo} 12622p {vlo} 12682p {vdd} 13288p {vdd} 13348p {vlo} 15288p {vlo} 15348p {vdd}
+   16622p {vdd} 16682p {vlo} 18260p {vlo} 18320p {vdd} 19288p {vdd} 19348p {vlo} 20260p {vlo}
+   20320p {vdd} 20622p {vdd} 20682p {vlo} 21288p {vlo} 21348p {vdd} 21955p {vdd} 22015p {vlo}
+   22927p {vlo} 22987p {vdd} 23288p {vdd} 23348p {vlo} 28260p {vlo} 28320p {vdd} 31955p {vdd}
+   32015p {vlo} 32622p {vlo} 32682p {vdd} 36260p {vdd} 36320p {vlo} 37289p {vlo} 37349p {vdd}
+   39955p {vdd} 40015p {vlo} 40927p {vlo} 40987p {vdd} 41594p {vdd} 41654p {vlo} 41955p {vlo}
+   42015p {vdd} 44260p {vdd} 44320p {vlo} 46622p {vlo} 46682p {vdd} 48260p {vdd} 48320p {vlo}
+   48927p {vlo} 48987p {vdd} 50927p {vdd} 50987p {vlo} 51594p {vlo} 51654p {vdd} 52260p {vdd}
+   52320p {vlo} 53594p {vlo} 53654p {vdd} 54927p {vdd} 54987p {vlo} 56622p {vlo} 56682p {vdd}
+   57594p {vdd} 57654p {vlo} 57955p {vlo} 58015p {vdd} 58622p {vdd} 58682p {vlo} 59594p {vlo}
+   59654p {vdd} 60622p {vdd} 60682p {vlo} 63955p {vlo} 64015p {vdd} 64927p {vdd} 64987p {vlo}
+   65594p {vlo} 65654p {vdd} 68260p {vdd} 68320p {vlo} 70260p {vlo} 70320p {vdd} 71955p {vdd}
+   72015p {vlo} 72622p {vlo} 72682p {vdd} 73955p {vdd} 74015p {vlo} 74622p {vlo} 74682p {vdd}
+   76260p {vdd} 76320p {vlo} 77594p {vlo} 77654p {vdd} 78260p {vdd} 78320p {vlo} 79289p {vlo}
+   79349p {vdd} 80260p {vdd} 80320p {vlo} 80927p {vlo} 80987p {vdd} 81594p {vdd} 81654p {vlo}
+   82622p {vlo} 82682p {vdd} 83594p {vdd} 83654p {vlo} 86260p {vlo} 86320p {vdd} 86622p {vdd}
+   86682p {vlo} 88260p {vlo} 88320p {vdd} 89955p {vdd} 90015p {vlo} 91594p {vlo} 91654p {vdd}
+   91955p {vdd} 92015p {vlo} 92622p {vlo} 92682p {vdd} 93955p {vdd} 94015p {vlo} 94622p {vlo}
+   94682p {vdd} 95289p {vdd} 95349p {vlo} 97594p {vlo} 97654p {vdd} 97955p {vdd} 98015p {vlo}
+   100260p {vlo} 100320p {vdd} 101594p {vdd} 101654p {vlo} 102927p {vlo} 102987p {vdd}
+   103956p {vdd} 104016p {vlo} 104622p {vlo} 104682p {vdd} 105594p {vdd} 105654p {vlo}
+   106261p {vlo} 106321p {vdd} 106927p {vdd} 106987p {vlo} 107594p {vlo} 107654p {vdd}
+   108261p {vdd} 108321p {vlo})

Rdap  dap_s dap 50
Rdan  dan_s dan 50
Rdbp  dbp_s dbp 50
Rdbn  dbn_s dbn 50
Rdcp  dcp_s dcp 50
Rdcn  dcn_s dcn 50

* ---- Converters --------------------------------------------------------------

Xckc  ckp ckn ck  ibc vdd 0 cml2cmos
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

* 13 words a stream, checked from the fourth wck edge
.tran 20p 90n

.control
set num_threads=1
run

compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1

meas tran vsup find v(vdd) at=1n
let thr      = vsup/2
let first    = 4
let nwords   = 13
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
