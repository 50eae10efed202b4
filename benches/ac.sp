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

* Headroom of the tail, the pair and its cascode, drain-source voltage above the model's
* saturation voltage, with the input common mode 50 mV low and 50 mV high
alter vicm dc = -0.05
op
let tail_drain_mv = v(xdut.xop.tail)*1000
let tail_margin_mv = tail_drain_mv - @n.xdut.xop.xm5.nsg13_lv_nmos[vdss]*1000
let pair_low_mv = (v(xdut.xop.c1p)-v(xdut.xop.tail)-@n.xdut.xop.xm1.nsg13_lv_nmos[vdss])*1000
let cascode_low_mv = (v(xdut.x1p)-v(xdut.xop.c1p)-@n.xdut.xop.xm10.nsg13_lv_nmos[vdss])*1000
echo "tail_drain_mv = $&tail_drain_mv"
echo "tail_margin_mv = $&tail_margin_mv"
set pair_low = $&pair_low_mv
set cascode_low = $&cascode_low_mv

alter vicm dc = 0.05
op
let pair_low_mv = $pair_low
let cascode_low_mv = $cascode_low
let pair_high_mv = (v(xdut.xop.c1p)-v(xdut.xop.tail)-@n.xdut.xop.xm1.nsg13_lv_nmos[vdss])*1000
let cascode_high_mv = (v(xdut.x1p)-v(xdut.xop.c1p)-@n.xdut.xop.xm10.nsg13_lv_nmos[vdss])*1000
let pair_margin_mv = (pair_low_mv lt pair_high_mv)*pair_low_mv + (pair_low_mv ge pair_high_mv)*pair_high_mv
let cascode_margin_mv = (cascode_low_mv lt cascode_high_mv)*cascode_low_mv + (cascode_low_mv ge cascode_high_mv)*cascode_high_mv
echo "pair_margin_mv = $&pair_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
.endc
.end
