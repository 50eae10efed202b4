"""Trim bench: one mismatch sample, trimmed at 27 C, then stepped to the 18 dB mode with the
same code, then its code loaded back at the corner's temperature. Run by signoff as a command
bench, once for each corner and sample."""
import argparse
import sys

import numpy as np

from harmonics import read_wrdata
from cosim import Setup, fail, need, next_stage, run

GAIN = 4.0
GAIN_HIGH = 8.0

# gain_hi rises 1 us after trim_en falls; the 18 dB figures come from the last microsecond
MODE_STEP_S = 9.0e-6
FINAL_WINDOW_S = 1.0e-6

# An eighth of a DAC step at the input in the 18 dB mode, and 1 mV of common mode
SETTLE_VOD_V = 1.0e-3
SETTLE_VOCM_V = 1.0e-3


def settle_time(time, value, start, window, tolerance):
    """Time from start until value last leaves final +- tolerance, where final is the mean of the
    record's last window. A record that is still outside at its end, or whose last window still
    drifts by more than a quarter of the tolerance between its halves, settles at its end."""
    if time[-1] - start < 2 * window:
        raise ValueError(f"record ends {time[-1] - start:.3g} s after the step, needs {2 * window:.3g} s")
    last_window = time >= time[-1] - window
    final = value[last_window].mean()
    middle = time[-1] - window / 2
    drift = value[last_window & (time >= middle)].mean() - value[last_window & (time < middle)].mean()
    if abs(drift) > tolerance / 4:
        return time[-1] - start, final
    outside = np.nonzero((time > start) & (np.abs(value - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 == len(time):
        return time[-1] - start, final
    # crossing back inside, interpolated between the last sample outside and the next
    excess = abs(value[last] - final) - tolerance
    fall = excess - (abs(value[last + 1] - final) - tolerance)
    return time[last] - start + (time[last + 1] - time[last]) * excess / fall, final


INPUTS = """
* inputs held at the common mode, with an optional offset forced at the input
vforce srcp half dc {force}
rsp srcp inp 100
rsn half inn 100

xdut inp inn outp outn ibias clk trim_en gstep rst_n code_load code_in0 code_in1 code_in2 code_in3 code_in4
+ code0 code1 code2 code3 code4 done limit vdd 0 tsuga
"""

# rst_n falls just after time zero, because Icarus never sees a reset held from time zero
# (spice/logic.sp)
RESET = """
vrst rst_n 0 pwl(0 {vdd} 20n {vdd} 22n 0 0.3u 0 0.302u {vdd})
"""

# Seven clock periods: the SAR clears, takes the sign, decides four bits and rounds. Then the
# code stays, and gain_hi steps to 18 dB at 9 us.
TRIM = RESET + """
vtrim trim_en 0 pwl(0 0 0.5u 0 0.502u {vdd} 8u {vdd} 8.002u 0)
vstep gstep 0 pwl(0 0 9u 0 9.002u {vdd})
vclk clk 0 pulse(0 {vdd} 1u 2n 2n 0.498u 1u 7)
vload code_load 0 0
vc0 code_in0 0 0
vc1 code_in1 0 0
vc2 code_in2 0 0
vc3 code_in3 0 0
vc4 code_in4 0 0

.control
set num_threads=1
option method=gear
tran 5n 12u 0 5n
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
meas tran before avg vod from=0.6u to=0.95u
meas tran after avg vod from=8.3u to=8.95u
meas tran cm_before avg vocm from=0.6u to=0.95u
meas tran cm_after avg vocm from=8.3u to=8.95u
let supply = v(vdd)[length(vdd)-1]
echo "out_before = $&before"
echo "out_after = $&after"
echo "vocm_before = $&cm_before"
echo "vocm_after = $&cm_after"
echo "supply = $&supply"
foreach pin code0 code1 code2 code3 code4 done limit
  meas tran level find v($pin) at=8.9u
  echo "$pin = $&level"
end

* the 18 dB mode after the step, for its offset and settling
linearize v(outp) v(outn)
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
set wr_singlescale
wrdata mode_vod.txt vod
wrdata mode_vocm.txt vocm
.endc
"""

# The stored code goes in by one clk pulse with code_load high and trim_en low
HOLD = RESET + """
vtrim trim_en 0 0
vstep gstep 0 0
vclk clk 0 pulse(0 {vdd} 1u 2n 2n 0.498u 1u 1)
vload code_load 0 pwl(0 0 0.5u 0 0.502u {vdd} 2u {vdd} 2.002u 0)
"""

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--force-mv", type=float, default=0.0, help="offset forced at the input")
    force = parser.parse_args().force_mv / 1000
    setup = Setup()

    surroundings = next_stage() + INPUTS.format(force=force)
    trimmed = run(setup, "trim", surroundings + TRIM, temperature=27)
    pins = ("code0", "code1", "code2", "code3", "code4", "done", "limit")
    need(trimmed, ("out_before", "out_after", "vocm_before", "vocm_after", "supply") + pins, "trim")

    threshold = trimmed["supply"] / 2
    bits = {pin: int(trimmed[pin] > threshold) for pin in pins}
    if not bits["done"]:
        fail("done never rose, so the trim did not run")
    magnitude = sum(bits[f"code{index}"] << index for index in range(4))
    code = magnitude if bits["code4"] else -magnitude

    # same seed and netlist, so the same mismatch sample, now at the corner's temperature
    sources = "".join(f"vc{index} code_in{index} 0 {{{bits[f'code{index}'] * trimmed['supply']}}}\n"
                      for index in range(5))
    held = run(setup, "hold", surroundings + HOLD + sources + """
.control
set num_threads=1
option method=gear
tran 5n 3.6u 0 5n
let vod = v(outp)-v(outn)
meas tran held avg vod from=2.5u to=3.5u
echo "out_held = $&held"
.endc
""")
    need(held, ("out_held",), "hold")

    try:
        time, vod = read_wrdata(setup.work / "mode_vod.txt")
        vocm_time, vocm = read_wrdata(setup.work / "mode_vocm.txt")
        vod_settle, vod_high = settle_time(time, vod, MODE_STEP_S, FINAL_WINDOW_S, SETTLE_VOD_V)
        vocm_settle, vocm_high = settle_time(vocm_time, vocm, MODE_STEP_S, FINAL_WINDOW_S, SETTLE_VOCM_V)
    except (OSError, ValueError) as error:
        fail(f"mode step record: {error}")

    print(f"untrimmed_mv = {abs(trimmed['out_before']) / GAIN * 1000:.4f}")
    print(f"trimmed_mv = {abs(trimmed['out_after']) / GAIN * 1000:.4f}")
    print(f"held_mv = {abs(held['out_held']) / GAIN * 1000:.4f}")
    print(f"trimmed_high_mv = {abs(vod_high) / GAIN_HIGH * 1000:.4f}")
    print(f"mode_settle_us = {max(vod_settle, vocm_settle) * 1e6:.4f}")
    # the settling time compares the record with its own end, so a CMFB stuck away from vdd/2
    # after the step shows only here
    print(f"vocm_high_error_mv = {(vocm_high - threshold) * 1000:.3f}")
    print(f"code = {code}")
    print(f"done = {bits['done']}")
    print(f"limit = {bits['limit']}")
    print(f"vocm_error_mv = {(trimmed['vocm_after'] - threshold) * 1000:.3f}")
    print(f"vocm_shift_mv = {(trimmed['vocm_after'] - trimmed['vocm_before']) * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
