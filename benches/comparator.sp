* comparator: decisions at 0.25 mV, delay, kickback and idle current
.include spice/comparator.sp

.options method=gear reltol=1e-4

* Supplies
vsupply vdd 0 {vdd}
vsense vdd vdd_comparator 0

* Clock through the kit and2, gated off after the last decision
vclock clock_in 0 pulse(0 {vdd} 1u 0.2n 0.2n 0.5u 1u)
venable trim_en 0 pwl(0 {vdd} 8.7u {vdd} 8.7002u 0)
xclock clk trim_en clock_in vdd 0 sg13g2_and2_1

* Amplifier outputs
* Each step lands 20 ns after a falling edge. vstep_n repeats the steps of vstep_p
* with its terminals swapped, so the two sides move in opposite directions.
vcm cm 0 {vdd/2}
vstep_p source_p cm pwl(0 0 0.52u 0 0.53u 0.125m 1.52u 0.125m 1.53u -0.125m 3.52u -0.125m 3.53u 0.125m
+ 4.52u 0.125m 4.53u 30m 5.52u 30m 5.53u -0.125m 6.52u -0.125m 6.53u -30m 7.52u -30m 7.53u 0.125m)
vstep_n cm source_n pwl(0 0 0.52u 0 0.53u 0.125m 1.52u 0.125m 1.53u -0.125m 3.52u -0.125m 3.53u 0.125m
+ 4.52u 0.125m 4.53u 30m 5.52u 30m 5.53u -0.125m 6.52u -0.125m 6.53u -30m 7.52u -30m 7.53u 0.125m)
xsource_p source_p inp 0 rppd w=2u l=0.5u b=0
xsource_n source_n inn 0 rppd w=2u l=0.5u b=0
xload_p inp 0 cap_cmim w=25.8u l=25.8u
xload_n inn 0 cap_cmim w=25.8u l=25.8u

* Comparator and its load
xdut inp inn clk q qb vdd_comparator 0 comparator
xbuffer q_buffered q vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(inp) v(inn) i(vsense) i(vstep_p)
save v(xdut.latch_p) v(xdut.latch_n) v(xdut.drain_p)
save @n.xdut.xm1.nsg13_lv_nmos[gm] @n.xdut.xm2.nsg13_lv_nmos[gm] @n.xdut.xm1.nsg13_lv_nmos[ids]
save @n.xdut.xm1.nsg13_lv_nmos[sid] @n.xdut.xm2.nsg13_lv_nmos[sid]
save @n.xdut.xm4.nsg13_lv_nmos[vgs] @n.xdut.xm4.nsg13_lv_nmos[vth]
tran 1n 30u 0 20n

* Decisions late in each high phase
* Expected q: 1 0 0 1 1 0 0 1 for +0.25, -0.25, -0.25, +0.25, +60, -0.25, -60, +0.25 mV
meas tran q1 find v(q) at=1.45u
meas tran q2 find v(q) at=2.45u
meas tran q3 find v(q) at=3.45u
meas tran q4 find v(q) at=4.45u
meas tran q5 find v(q) at=5.45u
meas tran q6 find v(q) at=6.45u
meas tran q7 find v(q) at=7.45u
meas tran q8 find v(q) at=8.45u
meas tran supply find v(vdd) at=0.9u
let half = supply / 2
let wrong = (q1 lt half) + (q2 gt half) + (q3 gt half) + (q4 lt half) + (q5 lt half) + (q6 gt half) + (q7 gt half) + (q8 lt half)
echo "decisions_wrong = $&wrong"

* Clock to q at 0.25 mV
meas tran delay_fall2 trig v(clk) val=$&half rise=1 td=1.9u targ v(q) val=$&half fall=1 td=1.9u
meas tran delay_rise4 trig v(clk) val=$&half rise=1 td=3.9u targ v(q) val=$&half rise=1 td=3.9u
meas tran delay_fall6 trig v(clk) val=$&half rise=1 td=5.9u targ v(q) val=$&half fall=1 td=5.9u
meas tran delay_rise8 trig v(clk) val=$&half rise=1 td=7.9u targ v(q) val=$&half rise=1 td=7.9u
let slower_a = (delay_fall2 + delay_rise4 + abs(delay_fall2 - delay_rise4)) / 2
let slower_b = (delay_fall6 + delay_rise8 + abs(delay_fall6 - delay_rise8)) / 2
let t_decide = 1e9 * (slower_a + slower_b + abs(slower_a - slower_b)) / 2
echo "t_decide_ns = $&t_decide"

* Kickback over the third cycle
* The input holds -0.25 mV from 1.53 to 3.52 us, so any other differential is kickback.
let error = v(inp) - v(inn) + 0.25m
let common = (v(inp) + v(inn)) / 2 - supply / 2
meas tran error_high max error from=2u to=2.99u
meas tran error_low min error from=2u to=2.99u
meas tran common_high max common from=2u to=2.99u
meas tran common_low min common from=2u to=2.99u
let kick_diff = 1e3 * (abs(error_high) + abs(error_low) + abs(abs(error_high) - abs(error_low))) / 2
echo "kickback_diff_mv = $&kick_diff"
let kick_cm = 1e3 * (abs(common_high) + abs(common_low) + abs(abs(common_high) - abs(common_low))) / 2
echo "kickback_cm_mv = $&kick_cm"
let error_size = abs(error)
meas tran settled when error_size=10u fall=last from=2u to=2.99u
let kick_settle = 1e9 * (settled - 2.5u)
echo "kickback_settle_ns = $&kick_settle"
meas tran gate_charge integ i(vstep_p) from=2.45u to=2.99u
let kick_charge = 1e15 * abs(gate_charge)
echo "kickback_charge_fc = $&kick_charge"

* Supply
* The tail node charges through the pair for tens of microseconds after the clock stops,
* so the idle current is taken 21 us after the last falling edge.
meas tran charge integ i(vsense) from=2.9u to=3.9u
let energy = 1e12 * charge * supply
echo "energy_pj = $&energy"
meas tran idle avg i(vsense) from=29.5u to=30u
let idle_na = 1e9 * idle
echo "idle_current_na = $&idle_na"

* Integration noise, an estimate
* ngspice has no periodic noise analysis, so we integrate the pair's white drain noise
* density (the sid that .noise uses) from the clock edge of the fourth decision until the
* latch NMOS turns on, add the drains' reset noise, and refer both to the input through
* the charge that the input moves in the same window.
meas tran rise4 when v(clk)=$&half rise=1 td=3.9u
let overdrive = @n.xdut.xm4.nsg13_lv_nmos[vgs] - @n.xdut.xm4.nsg13_lv_nmos[vth]
meas tran latch_on when overdrive=0 rise=1 td=$&rise4
let gm_pair = (@n.xdut.xm1.nsg13_lv_nmos[gm] + @n.xdut.xm2.nsg13_lv_nmos[gm]) / 2
let sid_pair = (@n.xdut.xm1.nsg13_lv_nmos[sid] + @n.xdut.xm2.nsg13_lv_nmos[sid]) / 2
let ids_left = @n.xdut.xm1.nsg13_lv_nmos[ids]
meas tran signal_charge integ gm_pair from=$&rise4 to=$&latch_on
meas tran noise_charge integ sid_pair from=$&rise4 to=$&latch_on
meas tran drain_charge integ ids_left from=$&rise4 to=$&latch_on
meas tran drain_start find v(xdut.drain_p) at=$&rise4
meas tran drain_end find v(xdut.drain_p) at=$&latch_on
let drain_cap = drain_charge / (drain_start - drain_end)
let kelvin = @n.xdut.xm1.nsg13_lv_nmos[tk]
let noise_uvrms = 1e6 * sqrt(noise_charge + 2 * 1.380649e-23 * kelvin * drain_cap) / signal_charge
echo "noise_uvrms = $&noise_uvrms"

* Latch gains
* A latch device's mismatch reaches the input divided by the gain ahead of it. We shift the
* threshold of one latch device by 1 mV and compare the change of the latch differential
* with the change that the -0.25 and +0.25 mV inputs of decisions 2 and 4 make, at the time
* the differential reaches 10 mV in decision 4.
let latch = v(xdut.latch_n) - v(xdut.latch_p)
meas tran late when latch=10m rise=1 td=$&rise4
let early = late - 2u
meas tran plus find latch at=$&late
meas tran minus find latch at=$&early
set late_time = $&late
set early_time = $&early
let per_input = (plus - minus) / 0.5m
set per_input = $&per_input
set plus = $&plus
set minus = $&minus

* NMOS latch device on the inp side
let nominal = @n.xdut.xm4.nsg13_lv_nmos[delvto]
set nominal = $&nominal
let shifted = nominal + 1m
alter @n.xdut.xm4.nsg13_lv_nmos[delvto] = $&shifted
tran 1n 4.1u 0 20n
let latch = v(xdut.latch_n) - v(xdut.latch_p)
meas tran shifted_plus find latch at=$late_time
meas tran shifted_minus find latch at=$early_time
let per_shift = (shifted_plus - ($plus) + shifted_minus - ($minus)) / 2 / 1m
let gain = abs($per_input / per_shift)
echo "latch_gain_n = $&gain"
alter @n.xdut.xm4.nsg13_lv_nmos[delvto] = $nominal

* PMOS latch device on the inp side
let nominal = @n.xdut.xm6.nsg13_lv_pmos[delvto]
set nominal = $&nominal
let shifted = nominal + 1m
alter @n.xdut.xm6.nsg13_lv_pmos[delvto] = $&shifted
tran 1n 4.1u 0 20n
let latch = v(xdut.latch_n) - v(xdut.latch_p)
meas tran shifted_plus find latch at=$late_time
meas tran shifted_minus find latch at=$early_time
let per_shift = (shifted_plus - ($plus) + shifted_minus - ($minus)) / 2 / 1m
let gain = abs($per_input / per_shift)
echo "latch_gain_p = $&gain"
alter @n.xdut.xm6.nsg13_lv_pmos[delvto] = $nominal
.endc

.end
