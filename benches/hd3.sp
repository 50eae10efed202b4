* tsuga hd3: third harmonic at 1 MHz and 0.8 Vppd out
.include spice/tsuga.sp
.include benches/next_stage.inc

* gain mode, 1 for 18 dB; the high-mode rows set it
.param gain_hi = 0

* input common mode from vdd/2, moved by the crossing runs
.param input_cm = 0
vicm icm half dc {input_cm}
vinp srcp icm dc 0 ac 0.5 sin(0 0.05 1meg)
vinn srcn icm dc 0 ac -0.5 sin(0 -0.05 1meg)
rsp srcp inp 100
rsn srcn inn 100

* Output swing of the tone. The hd3 row reads it at 0.8 Vppd, and the datasheet's sweep
* moves it with --at out_vppd=...
.param out_vppd = 0.8
.csparam out_vppd = {out_vppd}

xdut inp inn outp outn outp outn ibias 0 0 gsel comp 0 0 0 0 0 0 0 0 0 0 vdd 0 tsuga_amp

.control
set num_threads=1
option method=gear reltol=1e-5

* input amplitude for out_vppd, from the gain at 1 MHz
ac lin 1 1meg 1meg
let gain_1m = mag(v(outp)-v(outn))
let peak = out_vppd/4/gain_1m
let input_vppd = 4*peak
echo "input_vppd = $&input_vppd"
alter @vinp[sin] = [ 0 $&peak 1meg ]
let negpeak = -peak
alter @vinn[sin] = [ 0 $&negpeak 1meg ]

tran 1n 6u 0 1n
linearize v(outp) v(outn)
let vod = v(outp)-v(outn)
wrdata hd3_vod.txt vod
.endc
.end
