* tsuga ac: closed-loop gain and bandwidth
.include spice/tsuga.sp
.include benches/next_stage.inc

* gain mode, 1 for 18 dB; the high-mode rows set it
.param gain_hi = 0

* Inputs through 100 ohm from the mixer's common mode. Gain and bandwidth are read at
* input_cm from vdd/2, which the crossing runs move to either end.
.param input_cm = 0
vicm icm half dc {input_cm}
vinp srcp icm dc 0 ac 0.5
vinn srcn icm dc 0 ac -0.5
rsp srcp inp 100
rsn srcn inn 100

* logic held in reset: code 0, comparator clock off
xdut inp inn outp outn outp outn ibias 0 0 gsel comp 0 0 0 0 0 0 0 0 0 0 vdd 0 tsuga_amp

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

* gain and phase for the datasheet's plot
let phase_deg = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
set wr_singlescale
set wr_vecnames
wrdata ac_gain.txt gain phase_deg
.endc
.end
