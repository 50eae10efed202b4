* Trim DAC transfer, output resistance and settling

.include spice/tsuga.sp
.include benches/next_stage.inc

.options method=gear reltol=1e-4

* gain mode, 1 for 18 dB; the high-mode rows set it
.param gain_hi = 0

* Code index
* n runs from 0 to 63 in rising order of the ideal level. Sign 0 runs from magnitude 15
* with the half cell down to magnitude 0, then sign 1 runs back up to 15 with the half cell.
.func sign_bit(n) {n > 31.5 ? 1 : 0}
.func half_steps(n) {n > 31.5 ? n - 32 : 31 - n}
.func magnitude(n) {floor(half_steps(n) / 2 + 0.1)}
.func half_bit(n) {half_steps(n) - 2 * magnitude(n)}
.func bit(m, k) {floor(m / pow(2, k) + 0.01) - 2 * floor(m / pow(2, k + 1) + 0.01)}

* Reference and held first-stage nodes
* The outputs are moved to the amplifier's first-stage nodes (0.61 to 1.02 V over the
* corners) before any sweep, so that switches and cascodes see the drops they have there.
iref vdd iref 2u
vsinkp sinkp 0 {vdd / 2}
vsinkn sinkn 0 {vdd / 2}

* Amplifier with its logic held off, on a supply of its own
* It is switched off with ibias after the operating point. Left powered, it stopped the
* step's transient at slow_hot (timestep too small in a feedback resistor) and took 40%
* more CPU.
vamp vamp 0 {vdd}
vinp srcp half dc 0
vinn srcn half dc 0
rsp srcp inp 100
rsn srcn inn 100
xamp inp inn outp outn outp outn ibias 0 0 gsel comp 0 0 0 0 0 0 0 0 0 0 vamp 0 tsuga_amp

* Code source, with a step from -15 to +15 for the transient
vcode code 0 dc 0 pulse(1 62 0.2u 1p 1p 0.6u 2u)

* Cell selects
ban0 an0_in 0 v = {vdd} * sign_bit(v(code)) * half_bit(v(code))
bbp0 bp0_in 0 v = {vdd} * (1 - sign_bit(v(code))) * half_bit(v(code))
ban1 an1_in 0 v = {vdd} * sign_bit(v(code)) * bit(magnitude(v(code)), 0)
bbp1 bp1_in 0 v = {vdd} * (1 - sign_bit(v(code))) * bit(magnitude(v(code)), 0)
ban2 an2_in 0 v = {vdd} * sign_bit(v(code)) * bit(magnitude(v(code)), 1)
bbp2 bp2_in 0 v = {vdd} * (1 - sign_bit(v(code))) * bit(magnitude(v(code)), 1)
ban3 an3_in 0 v = {vdd} * sign_bit(v(code)) * bit(magnitude(v(code)), 2)
bbp3 bp3_in 0 v = {vdd} * (1 - sign_bit(v(code))) * bit(magnitude(v(code)), 2)
ban4 an4_in 0 v = {vdd} * sign_bit(v(code)) * bit(magnitude(v(code)), 3)
bbp4 bp4_in 0 v = {vdd} * (1 - sign_bit(v(code))) * bit(magnitude(v(code)), 3)

* Switch drivers
xbuf_an0 an0 an0_in vdd 0 sg13g2_buf_1
xinv_an0 anb0 an0_in vdd 0 sg13g2_inv_1
xbuf_bp0 bp0 bp0_in vdd 0 sg13g2_buf_1
xinv_bp0 bpb0 bp0_in vdd 0 sg13g2_inv_1
xbuf_an1 an1 an1_in vdd 0 sg13g2_buf_1
xinv_an1 anb1 an1_in vdd 0 sg13g2_inv_1
xbuf_bp1 bp1 bp1_in vdd 0 sg13g2_buf_1
xinv_bp1 bpb1 bp1_in vdd 0 sg13g2_inv_1
xbuf_an2 an2 an2_in vdd 0 sg13g2_buf_1
xinv_an2 anb2 an2_in vdd 0 sg13g2_inv_1
xbuf_bp2 bp2 bp2_in vdd 0 sg13g2_buf_1
xinv_bp2 bpb2 bp2_in vdd 0 sg13g2_inv_1
xbuf_an3 an3 an3_in vdd 0 sg13g2_buf_1
xinv_an3 anb3 an3_in vdd 0 sg13g2_inv_1
xbuf_bp3 bp3 bp3_in vdd 0 sg13g2_buf_1
xinv_bp3 bpb3 bp3_in vdd 0 sg13g2_inv_1
xbuf_an4 an4 an4_in vdd 0 sg13g2_buf_1
xinv_an4 anb4 an4_in vdd 0 sg13g2_inv_1
xbuf_bp4 bp4 bp4_in vdd 0 sg13g2_buf_1
xinv_bp4 bpb4 bp4_in vdd 0 sg13g2_inv_1

xdac iref sinkp sinkn an0 an1 an2 an3 an4 anb0 anb1 anb2 anb3 anb4 bp0 bp1 bp2 bp3 bp4 bpb0 bpb1 bpb2 bpb3 bpb4 0 trim_dac

.control
set num_threads=1

* Outputs to the first-stage nodes
op
let held_p = v(xamp.x1p)
let held_n = v(xamp.x1n)
let rout_from = held_p - 0.15
let rout_to = held_p + 0.15
echo "held_p_v = $&held_p"
echo "held_n_v = $&held_n"
set held_p = "$&held_p"
set held_n = "$&held_n"
set rout_from = "$&rout_from"
set rout_to = "$&rout_to"
alter vsinkp dc = $held_p
alter vsinkn dc = $held_n
alter vamp dc = 0
alter ibias dc = 0
alter vhalf dc = 0

save i(vsinkp) i(vsinkn) v(code)

* Static transfer
dc vcode 0 63 1
let n = v(code)
let current_p = -i(vsinkp)
let current_n = -i(vsinkn)
let difference = current_n - current_p
let common = current_n + current_p
let ideal = (n - 31 - (n gt 31.5)) / 2
let unit = (difference[62] - difference[1]) / 30
let middle = (difference[62] + difference[1]) / 2
let inl = (difference - middle) / unit - ideal
let dnl = (difference[1,63] - difference[0,62]) / unit - (ideal[1,63] - ideal[0,62])
let cm_change_ua = 1e6 * (vecmax(common) - vecmin(common))
let total_ua = 1e6 * mean(common)
let unit_ua = 1e6 * unit
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let full_scale_ua = 1e6 * difference[62]
let half_step_lsb = (difference[33] - difference[32]) / unit
print cm_change_ua total_ua unit_ua dnl_max_lsb inl_max_lsb full_scale_ua half_step_lsb

* Output resistance of sinkp at code 0, 150 mV either side of the held node
alter vcode dc = 32
dc vsinkp $rout_from $rout_to 0.01
let conductance = deriv(-i(vsinkp))
let rout_min_mohm = 1e-6 / vecmax(conductance[1,29])
print rout_min_mohm

* Full-scale step
alter vcode dc = 1
alter vsinkp dc = $held_p
tran 1n 0.8u
let step_difference = -i(vsinkn) + i(vsinkp)
meas tran settled_difference avg step_difference from=0.7u to=0.8u
let step_error = abs(step_difference - settled_difference)
meas tran last_excursion when step_error=0.2u cross=last from=0.2u to=0.8u
let settle_ns = 1e9 * (last_excursion - 0.2u)
print settle_ns
.endc

.end
