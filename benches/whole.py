"""Whole-circuit bench: runs whole.sp through the d_cosim guard of cosim.py, as a command bench
on the header and netlist that signoff hands it, and takes the gain of the tone."""
import sys

import harmonics
from cosim import ROOT, Setup, fail, need, run


def body():
    """whole.sp below its title, with the bench include inlined and the top level left out."""
    lines = []
    for line in (ROOT / "benches" / "whole.sp").read_text().splitlines()[1:]:
        words = line.split()
        if words[:2] == [".include", "spice/tsuga.sp"] or words[:1] == [".end"]:
            continue
        if words[:1] == [".include"]:
            lines.append((ROOT / words[1]).read_text())
            continue
        lines.append(line)
    return "\n".join(lines)


def main():
    setup = Setup()
    values = run(setup, "whole", body())
    need(values, ("code", "done", "limit", "residual_mv"), "whole")
    if values["done"] < 1:
        fail("done never rose, so the trim did not run")
    gain = harmonics.gain(str(setup.work / "whole_out.txt"), str(setup.work / "whole_in.txt"), 100e3, 2)
    print(f"code = {round(values['code'])}")
    print(f"done = {round(values['done'])}")
    print(f"limit = {round(values['limit'])}")
    print(f"residual_mv = {values['residual_mv']:.4f}")
    print(f"gain_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
