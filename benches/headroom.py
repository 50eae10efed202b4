"""Headroom of the op-amp's first stage, on whatever netlist of the core signoff hands us."""
import re
import sys
from pathlib import Path

from cosim import Amplifier, fail, need

SUBCKT = "opamp"

# One device per role, by drain, gate and source. The extraction writes some fingers with
# drain and source swapped, and those are passed over.
ROLES = {
    "tail": ("sg13_lv_nmos", "tail", "ntail", "vss"),
    "pair_p": ("sg13_lv_nmos", "c1p", "inp", "tail"),
    "pair_n": ("sg13_lv_nmos", "c1n", "inn", "tail"),
    "cascode_p": ("sg13_lv_nmos", "x1p", "icas", "c1p"),
    "cascode_n": ("sg13_lv_nmos", "x1n", "icas", "c1n"),
    "load_p": ("sg13_lv_pmos", "x1p", "pgate", "vdd"),
    "load_n": ("sg13_lv_pmos", "x1n", "pgate", "vdd"),
}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# Drain-source voltage above vdss, in mV, as a vector over the record. The PSP model gives a
# PMOS its vds and vdss as positive numbers, source above drain, so the loads read vdd - x1.
MARGINS = {
    "pair_p": "v(xdut.xop.c1p)-v(xdut.xop.tail)",
    "pair_n": "v(xdut.xop.c1n)-v(xdut.xop.tail)",
    "cascode_p": "v(xdut.x1p)-v(xdut.xop.c1p)",
    "cascode_n": "v(xdut.x1n)-v(xdut.xop.c1n)",
    "load_p": "v(vdd)-v(xdut.x1p)",
    "load_n": "v(vdd)-v(xdut.x1n)",
}
COMMON_MODES = {"low": -0.05, "high": 0.05}
PERIODS = (3e-6, 5e-6)


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_devices(text, name=SUBCKT):
    """(instance, model, nets) of every MOS in the named subcircuit, nested definitions aside."""
    return [device[:3] for device in subckt_mos(text, name)]


def subckt_body(text, name=SUBCKT):
    """Ports and element lines of the named subcircuit, with blanks around = removed and any
    nested subcircuit left out."""
    ports, body, depth = None, [], 0
    for line in logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0] == ".subckt":
            if depth == 0 and len(words) > 1 and words[1] == name:
                if ports is not None:
                    raise NetlistError(f"subcircuit {name} is defined twice")
                ports, depth = [word for word in words[2:] if "=" not in word], 1
            elif depth:
                depth += 1
            continue
        if words[0] == ".ends" and depth:
            depth -= 1
            continue
        if depth == 1:
            body.append(" ".join(words))
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    if depth:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return ports, body


def subckt_mos(text, name=SUBCKT):
    """(instance, model, nets, parameters) of every MOS in the named subcircuit."""
    _, body = subckt_body(text, name)
    devices = []
    for line in body:
        if line[0] not in "xm":
            continue
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if not positional or positional[-1] not in MOS:
            continue
        if len(positional) != 5:
            raise NetlistError(f"unreadable device in {name}: {line}")
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices.append((words[0], positional[-1], tuple(positional[:4]), parameters))
    return devices


def find_roles(text, name=SUBCKT):
    """Device instance for each role, the first in the netlist with drain first."""
    devices = subckt_devices(text, name)
    chosen, missing = {}, []
    for role, (model, drain, gate, source) in ROLES.items():
        match = next((instance for instance, kind, nets in devices
                      if kind == model and nets[:3] == (drain, gate, source)), None)
        if match is None:
            missing.append(f"{role} ({drain}, {gate}, {source})")
        else:
            chosen[role] = match
    if missing:
        raise NetlistError(f"no {'; no '.join(missing)} in subcircuit {name}")
    return chosen


def read_roles(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    return find_roles(text)


def vdss(roles, role):
    model = ROLES[role][0]
    return f"@n.xdut.xop.{roles[role]}.n{model}[vdss]"


def control(roles):
    start, stop = PERIODS
    saves = " ".join(f"{vdss(roles, role)}" for role in MARGINS)
    lines = [
        ".control",
        "set num_threads=1",
        "",
        "* tail, input common mode 50 mV low",
        "alter vicm dc = -0.05",
        "op",
        f"let tail_margin = (v(xdut.xop.tail)-{vdss(roles, 'tail')})*1000",
        'echo "tail_margin_mv = $&tail_margin"',
        "",
        "* input for 0.8 Vppd out at 1 MHz",
        "alter vicm dc = 0",
        "ac lin 1 1meg 1meg",
        "let peak = 0.2/mag(v(outp)-v(outn))",
        "let negpeak = -peak",
        "alter @vinp[sin] = [ 0 $&peak 1meg ]",
        "alter @vinn[sin] = [ 0 $&negpeak 1meg ]",
        "",
        "option method=gear reltol=1e-4",
        "save v(vdd) v(outp) v(outn) v(xdut.x1p) v(xdut.x1n) v(xdut.xop.c1p) v(xdut.xop.c1n) v(xdut.xop.tail)",
        f"save {saves}",
    ]
    for label, common_mode in COMMON_MODES.items():
        lines += [
            "",
            f"* tone, input common mode {label}",
            f"alter vicm dc = {common_mode}",
            f"tran 2n {stop:g} 0 2n",
            "let vod = v(outp)-v(outn)",
            f"meas tran tone_{label} pp vod from={start:g} to={stop:g}",
            f'echo "tone_vppd_{label} = $&tone_{label}"',
        ]
        for role, drop in MARGINS.items():
            lines += [
                f"let {role}_{label} = ({drop}-{vdss(roles, role)})*1000",
                f"let {role}_{label}_zero = {role}_{label}[0]",
                f'echo "{role}_{label}_zero = $&{role}_{label}_zero"',
                f"meas tran {role}_{label}_tone min {role}_{label} from={start:g} to={stop:g}",
                f'echo "{role}_{label}_tone = $&{role}_{label}_tone"',
            ]
    lines += [".endc"]
    return "\n".join(lines)


INPUTS = """
* inputs through 100 ohm from the mixer's common mode
vicm icm half dc 0
vinp srcp icm dc 0 ac 0.5 sin(0 0 1meg)
vinn srcn icm dc 0 ac -0.5 sin(0 0 1meg)
rsp srcp inp 100
rsn srcn inn 100

* logic held in reset: code 0, comparator clock off
xdut inp inn outp outn outp outn ibias 0 0 gsel comp 0 0 0 0 0 0 0 0 0 0 vdd 0 tsuga_amp
"""


def main():
    bench = Amplifier()

    try:
        roles = read_roles(bench.netlist)
    except NetlistError as error:
        fail(f"{bench.netlist}: {error}")
    print("devices: " + ", ".join(f"{role} {instance}" for role, instance in roles.items()), file=sys.stderr)

    values = bench.run("headroom", f"{INPUTS}\n{control(roles)}")

    # zero signal and over the tone, both sides, both common modes
    cases = [f"{side}_{label}_{when}" for side in ("p", "n") for label in COMMON_MODES
             for when in ("zero", "tone")]
    groups = {group: [f"{group}_{case}" for case in cases] for group in ("pair", "cascode", "load")}
    tones = [f"tone_vppd_{label}" for label in COMMON_MODES]
    need(values, ["tail_margin_mv"] + tones + sum(groups.values(), []), "headroom")

    print(f"tail_margin_mv = {values['tail_margin_mv']:.2f}")
    for group, names in groups.items():
        print(f"{group}_margin_mv = {min(values[name] for name in names):.2f}")
    for name in tones:
        print(f"{name} = {values[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
