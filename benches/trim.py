"""Trim bench: one mismatch sample, trimmed at 27 C, then its code loaded back at the corner's
temperature. Run by signoff as a command bench, once for each corner and sample."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("opamp.sp", "bias.sp", "trim_dac.sp", "comparator.sp")
GAIN = 4.0

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

SURROUNDINGS = """
vdd vdd 0 {{vdd}}
vhalf half 0 {{vdd/2}}
ibias vdd ibias 10u
xrl1 outp half 0 rppd w=1u l=38.65u b=0
xrl2 outn half 0 rppd w=1u l=38.65u b=0
xcl1 outp half cap_cmim w=25.7u l=25.7u
xcl2 outn half cap_cmim w=25.7u l=25.7u

* inputs held at the common mode, with an optional offset forced at the input
vforce srcp half dc {force}
rsp srcp inp 100
rsn half inn 100

xdut inp inn outp outn ibias clk trim_en rst_n code_load code_in0 code_in1 code_in2 code_in3 code_in4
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

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def fail(text):
    print(f"error: {text}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def top_level():
    """tsuga.sp without the cells that signoff supplies, with the logic inlined."""
    lines = []
    for line in (ROOT / "spice" / "tsuga.sp").read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            if words[1] in CELLS:
                continue
            if words[1] == "logic.sp":
                text = (ROOT / "spice" / "logic.sp").read_text()
                lines.append(text.replace("$ROOT", str(ROOT)))
                continue
            fail(f"unexpected include in tsuga.sp: {line}")
        lines.append(line)
    return "\n".join(lines)


def run(work, name, header, temperature, netlist, body):
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", header)
    if f".temp {temperature}" not in header:
        fail("the header has no .temp line")
    deck = work / f"{name}.sp"
    deck.write_text(f"* tsuga trim, {name}\n{header}\n.include {netlist}\n{top_level()}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice stopped with {result.returncode} in {name}, see {name}.log")
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{name}: unreadable value in '{line.strip()}'")
    return values


def need(values, names, run_name):
    missing = [name for name in names if name not in values]
    if missing:
        fail(f"{run_name} printed no {', '.join(missing)}")


def main():
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")
    work = Path(environment("SIGNOFF_DIR"))
    temperature = environment("SIGNOFF_TEMP")
    pdk = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    parser = argparse.ArgumentParser()
    parser.add_argument("--force-mv", type=float, default=0.0, help="offset forced at the input")
    force = parser.parse_args().force_mv / 1000

    (work / ".spiceinit").write_text(
        "set ng_nomodcheck\nset num_threads=1\n" + "".join(f"osdi {pdk / name}\n" for name in OSDI))

    surroundings = SURROUNDINGS.format(force=force)
    trimmed = run(work, "trim", header, 27, netlist, surroundings + TRIM)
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
    held = run(work, "hold", header, temperature, netlist, surroundings + HOLD + sources + """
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
