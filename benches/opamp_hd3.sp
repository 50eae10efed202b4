* tsuga opamp_hd3: the op-amp's own HD3 at 1 MHz, open loop, 0.8 Vppd into its loads
.include spice/tsuga.sp
.include benches/next_stage.inc

* op-amp with its bias, VCM divider and the trim DAC at code 0
xbias ibias ntail iref icas vdd 0 bias
xrv1 vdd vcm 0 rppd w=0.5u l=192u b=0
xrv2 vcm 0 0 rppd w=0.5u l=192u b=0
xcv vcm 0 cap_cmim w=20u l=20u
xdac iref x1p x1n 0 0 0 0 0 vdd vdd vdd vdd vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 trim_dac
xop opp opn outp outn outp outn x1p x1n vcm ibias ntail icas vdd 0 opamp

* feedback network seen as a load: Rf and Cf to the virtual ground
rfp outp half 40k
rfn outn half 40k
cfp outp half 1.5p
cfn outn half 1.5p

* The DC servo closes the loop below 1 Hz, so at 1 MHz the op-amp runs open loop.
rsp outp lpp 1g
csp lpp half 1
rsn outn lpn 1g
csn lpn half 1
vicm icm 0 {vdd/2}
vsig sigp icm dc 0 ac 1 sin(0 1m 1meg)
eopp opp sigp lpn half 1
eopn opn icm lpp half 1

.control
set num_threads=1
option method=gear reltol=1e-5
ac lin 1 1meg 1meg
let gain_1m = mag(v(outp)-v(outn))
let amplitude = 0.4/gain_1m
let input_uvpp = 2e6*amplitude
echo "input_uvpp = $&input_uvpp"
alter @vsig[sin] = [ 0 $&amplitude 1meg ]
* Open loop, the output drifts for tens of microseconds as the slow pole settles, and a
* harmonic read over that drift is leakage. Only the last 4 us of a 40 us record are kept.
tran 1n 40u 36u 1n
linearize v(outp) v(outn)
let vod = v(outp)-v(outn)
wrdata opamp_hd3_vod.txt vod
.endc
.end
