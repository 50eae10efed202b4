* tsuga ac: closed-loop gain, bandwidth and first-stage headroom
.include spice/tsuga.sp
.include benches/next_stage.inc

* Inputs through 100 ohm from the mixer's common mode. Gain and bandwidth are read at
* input_cm from vdd/2, which the crossing runs move to either end.
.param input_cm = 0
vicm icm half dc {input_cm}
vinp srcp icm dc 0 ac 0.5 sin(0 0 1meg)
vinn srcn icm dc 0 ac -0.5 sin(0 0 1meg)
rsp srcp inp 100
rsn srcn inn 100

* logic held in reset: code 0, comparator clock off
xdut inp inn outp outn outp outn ibias 0 0 comp 0 0 0 0 0 0 0 0 0 0 vdd 0 tsuga_amp

.control
set num_threads=1

* gain and bandwidth
let cm_gain = @vicm[dc]
op
ac dec 40 10k 100meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_100k_db find gain at=100k
let edge = gain_100k_db - 3
meas ac f3db when gain=$&edge fall=1
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"

* tail headroom, input common mode 50 mV low
alter vicm dc = -0.05
op
let tail_drain_mv = v(xdut.xop.tail)*1000
let tail_margin_mv = tail_drain_mv - @n.xdut.xop.xm5.nsg13_lv_nmos[vdss]*1000
echo "tail_drain_mv = $&tail_drain_mv"
echo "tail_margin_mv = $&tail_margin_mv"

* tone for 0.8 Vppd out at 1 MHz
alter vicm dc = $&cm_gain
ac lin 1 1meg 1meg
let peak = 0.2/mag(v(outp)-v(outn))
let negpeak = -peak
alter @vinp[sin] = [ 0 $&peak 1meg ]
alter @vinn[sin] = [ 0 $&negpeak 1meg ]

* Pair and cascode headroom, drain-source voltage above the model's vdss, on both sides,
* with the input common mode 50 mV low and 50 mV high. Each record starts at the operating
* point (zero signal) and is read again over its last two periods, after the closed loop
* has settled. The results sit in the const plot, which outlives each transient.
option method=gear reltol=1e-4
save v(xdut.x1p) v(xdut.x1n) v(xdut.xop.c1p) v(xdut.xop.c1n) v(xdut.xop.tail) v(outp) v(outn)
save @n.xdut.xop.xm1.nsg13_lv_nmos[vdss] @n.xdut.xop.xm2.nsg13_lv_nmos[vdss]
save @n.xdut.xop.xm10.nsg13_lv_nmos[vdss] @n.xdut.xop.xm11.nsg13_lv_nmos[vdss]
setplot const
let pair_all = vector(8)
let cascode_all = vector(8)

foreach k 0 1
  let cm = 0.1*$k - 0.05
  alter vicm dc = $&cm
  tran 2n 5u 0 2n
  let vod = v(outp)-v(outn)
  meas tran tone_vppd pp vod from=3u to=5u
  echo "tone_vppd = $&tone_vppd"

  let pair_p = (v(xdut.xop.c1p)-v(xdut.xop.tail)-@n.xdut.xop.xm1.nsg13_lv_nmos[vdss])*1000
  let pair_n = (v(xdut.xop.c1n)-v(xdut.xop.tail)-@n.xdut.xop.xm2.nsg13_lv_nmos[vdss])*1000
  let cascode_p = (v(xdut.x1p)-v(xdut.xop.c1p)-@n.xdut.xop.xm10.nsg13_lv_nmos[vdss])*1000
  let cascode_n = (v(xdut.x1n)-v(xdut.xop.c1n)-@n.xdut.xop.xm11.nsg13_lv_nmos[vdss])*1000
  meas tran pair_p_min min pair_p from=3u to=5u
  meas tran pair_n_min min pair_n from=3u to=5u
  meas tran cascode_p_min min cascode_p from=3u to=5u
  meas tran cascode_n_min min cascode_n from=3u to=5u

  let pair_all[4*$k] = pair_p[0]
  let pair_all[4*$k+1] = pair_n[0]
  let pair_all[4*$k+2] = pair_p_min
  let pair_all[4*$k+3] = pair_n_min
  let cascode_all[4*$k] = cascode_p[0]
  let cascode_all[4*$k+1] = cascode_n[0]
  let cascode_all[4*$k+2] = cascode_p_min
  let cascode_all[4*$k+3] = cascode_n_min
end

let pair_margin_mv = vecmin(pair_all)
let cascode_margin_mv = vecmin(cascode_all)
echo "pair_margin_mv = $&pair_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
.endc
.end
