* tsuga ac: closed-loop gain, bandwidth and tail headroom
.include spice/tsuga.sp
.include benches/next_stage.inc

* inputs through 100 ohm from the mixer's common mode
vicm icm half dc 0
vinp srcp icm dc 0 ac 0.5
vinn srcn icm dc 0 ac -0.5
rsp srcp inp 100
rsn srcn inn 100

* logic held in reset: code 0, comparator clock off
xdut inp inn outp outn outp outn ibias 0 0 comp 0 0 0 0 0 0 0 0 0 0 vdd 0 tsuga_amp

.control
set num_threads=1
op
ac dec 40 10k 100meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_100k_db find gain at=100k
let edge = gain_100k_db - 3
meas ac f3db when gain=$&edge fall=1
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"

* tail drain with the input common mode 50 mV low
alter vicm dc = -0.05
op
let tail_drain_mv = v(xdut.xop.tail)*1000
let tail_margin_mv = tail_drain_mv - @n.xdut.xop.xm5.nsg13_lv_nmos[vdss]*1000
echo "tail_drain_mv = $&tail_drain_mv"
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
