channel bench: differential insertion loss of the backplane at 1.5 GHz
* ----------------------------------------------------------------------------
* channel.sp  Backplane insertion loss, pads excluded
* ----------------------------------------------------------------------------

.include board/channel.spice

* ---- Source, 50 ohm a side -------------------------------------------------------

* Opposite unit drives make v(outp,outn) read SDD21 directly
Vp    srcp  0     DC 0 AC 1
Vn    srcn  0     DC 0 AC 1 180
Rsp   srcp  inp   50
Rsn   srcn  inn   50

* ---- Channel and load ------------------------------------------------------------

Xch   inp   inn   outp  outn  channel
Rlp   outp  0     50
Rln   outn  0     50

.control
set num_threads=1
ac lin 1 1.5e9 1.5e9

let sdd21   = v(outp) - v(outn)
let loss_db = -db(sdd21)
echo "loss_db = $&loss_db"
.endc

.end
