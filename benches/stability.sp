* tsuga stability: differential and common-mode loop gain, Middlebrook double injection
.include spice/tsuga.sp
.include benches/next_stage.inc

* gain mode, 1 for 18 dB; the high-mode rows set it
.param gain_hi = 0

vinp srcp half dc 0
vinn srcn half dc 0
rsp srcp inp 100
rsn srcn inn 100

* Probes between the op-amp's output stage (drv) and all that it drives. Zero volts and
* zero amperes at DC, so the operating point is the closed loop's own.
vpp outp drvp dc 0 ac 0
vpn outn drvn dc 0 ac 0
ipp 0 drvp dc 0 ac 0
ipn 0 drvn dc 0 ac 0

xdut inp inn outp outn drvp drvn ibias 0 0 gsel comp 0 0 0 0 0 0 0 0 0 0 vdd 0 tsuga_amp

.control
set num_threads=1
op

* differential: voltage injection, then current injection
alter @vpp[acmag] = 0.5
alter @vpn[acmag] = -0.5
ac dec 40 100k 2g
let tv = -(v(drvp)-v(drvn))/(v(outp)-v(outn))
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 0.5
alter @ipn[acmag] = -0.5
ac dec 40 100k 2g
let iload = -(i(vpp)-i(vpn))
let ti = (1-iload)/iload
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_dm when tdb=0 fall=1
meas ac phase_dm find tph when tdb=0 fall=1

* ngspice's continuous phase can sit a whole turn high, and a positive phase at crossover
* would then read as a margin above 180 degrees. These loops never lead at crossover, so
* the phase is taken into (-360, 0].
let pm_dm_deg = 180 + phase_dm - 360*(phase_dm gt 0)
echo "pm_dm_deg = $&pm_dm_deg"

* common mode, the same two runs in phase
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @vpp[acmag] = 0.5
alter @vpn[acmag] = 0.5
ac dec 40 100k 2g
let tvc = -(v(drvp)+v(drvn))/(v(outp)+v(outn))
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 0.5
alter @ipn[acmag] = 0.5
ac dec 40 100k 2g
let iloadc = -(i(vpp)+i(vpn))
let tic = (1-iloadc)/iloadc
let tc = (ac3.tvc*tic-1)/(ac3.tvc+tic+2)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac ugf_cm when tcdb=0 fall=1
meas ac phase_cm find tcph when tcdb=0 fall=1
let pm_cm_deg = 180 + phase_cm - 360*(phase_cm gt 0)
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
