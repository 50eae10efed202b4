"""Trim bench: one mismatch sample, trimmed at 27 C, then its code loaded back at the corner's
temperature. Run by signoff as a command bench, once for each corner and sample."""
import argparse
import sys

from cosim import Setup, fail, need, next_stage, run

GAIN = 4.0

INPUTS = """
* inputs held at the common mode, with an optional offset forced at the input
vforce srcp half dc {force}
rsp srcp inp 100
rsn half inn 100

xdut inp inn outp outn ibias clk trim_en gsel rst_n code_load code_in0 code_in1 code_in2 code_in3 code_in4
+ code0 code1 code2 code3 code4 done limit vdd 0 tsuga
"""

# Seven clock periods: the SAR clears, takes the sign, decides four bits and rounds
TRIM = """
vrst rst_n 0 pwl(0 0 0.3u 0 0.302u {vdd})
vtrim trim_en 0 pwl(0 0 0.5u 0 0.502u {vdd} 8u {vdd} 8.002u 0)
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
tran 5n 9.6u 0 5n
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
meas tran before avg vod from=0.6u to=0.95u
meas tran after avg vod from=8.5u to=9.5u
meas tran cm_before avg vocm from=0.6u to=0.95u
meas tran cm_after avg vocm from=8.5u to=9.5u
let supply = v(vdd)[length(vdd)-1]
echo "out_before = $&before"
echo "out_after = $&after"
echo "vocm_before = $&cm_before"
echo "vocm_after = $&cm_after"
echo "supply = $&supply"
foreach pin code0 code1 code2 code3 code4 done limit
  meas tran level find v($pin) at=9.5u
  echo "$pin = $&level"
end
.endc
"""

# The stored code goes in by one clk pulse with code_load high and trim_en low
HOLD = """
vrst rst_n 0 pwl(0 0 0.3u 0 0.302u {vdd})
vtrim trim_en 0 0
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

    print(f"untrimmed_mv = {abs(trimmed['out_before']) / GAIN * 1000:.4f}")
    print(f"trimmed_mv = {abs(trimmed['out_after']) / GAIN * 1000:.4f}")
    print(f"held_mv = {abs(held['out_held']) / GAIN * 1000:.4f}")
    print(f"code = {code}")
    print(f"done = {bits['done']}")
    print(f"limit = {bits['limit']}")
    print(f"vocm_error_mv = {(trimmed['vocm_after'] - threshold) * 1000:.3f}")
    print(f"vocm_shift_mv = {(trimmed['vocm_after'] - trimmed['vocm_before']) * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
