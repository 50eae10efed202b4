"""Model bench: the model's parameters from block runs at this corner, its figures, and the
transistors' own gain at 1 and 2.5 MHz for comparison."""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

import harmonics
from cosim import ROOT, Amplifier, amplifier, fail, figures, need, run_deck
from headroom import NetlistError, subckt_body, subckt_mos

sys.path.insert(0, str(ROOT / "model"))
import tsuga_model as model  # noqa: E402

DRAWS = 10_000
SEED = 1
OFFSET_LIMIT_V = 2e-3
FULL_SCALE_VPPD = 0.8
BAND_HZ = (0.1e6, 2.5e6)
TONE_HZ = 1e6
COMPARISON_HZ = 2.5e6
HD3_SWINGS_VPPD = (0.4, 0.6)
DAC_CODE = 8
SOURCE_OHM = 100

ROLES = {
    "pair_p": ("opamp", "sg13_lv_nmos", "c1p", "inp", "tail"),
    "load_p": ("opamp", "sg13_lv_pmos", "x1p", "pgate", "vdd"),
    "comparator_pair": ("comparator", "sg13_lv_nmos", "drain_p", "inp", "tail"),
    "comparator_latch_n": ("comparator", "sg13_lv_nmos", "latch_p", "latch_n", "drain_p"),
    "comparator_latch_p": ("comparator", "sg13_lv_pmos", "latch_p", "latch_n", "vdd"),
}
PATHS = {"opamp": "xdut.xop", "trim_dac": "xdut.xdac"}
DAC_ELEMENT = "xa0_0"
COMPARATOR_FIGURES = ("latch_gain_n", "latch_gain_p", "noise_uvrms")

# Feedback network, by the feedback block's own ports
RESISTORS = {"rppd", "r"}
CAPACITORS = {"cap_cmim", "cparasitic", "c"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUPPLIES = {"vss": "0", "vdd": "vdd"}
# gate port: its level in the 18 dB mode
GATES = {"hi": "vdd", "hib": "0"}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable number '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def fingers(text, subckt, model_name, drain, gate, source):
    """Every device of one role, either way round, with its area in um2."""
    found = []
    for instance, kind, nets, parameters in subckt_mos(text, subckt):
        if kind != model_name or nets[1] != gate or {nets[0], nets[2]} != {drain, source}:
            continue
        try:
            area = spice_number(parameters["w"]) * spice_number(parameters["l"]) * 1e12
        except (KeyError, ValueError) as error:
            raise NetlistError(f"no size for {instance} in {subckt}: {error}") from error
        found.append((instance, area))
    if not found:
        raise NetlistError(f"no {model_name} ({drain}, {gate}, {source}) in subcircuit {subckt}")
    return found


def kit_mismatch(header):
    """Pelgrom coefficients of the lv devices from the kit's mismatch library."""
    match = re.search(r"(?m)^\.lib\s+(\S+)/cornerMOSlv\.lib", header)
    if not match:
        fail("the header names no cornerMOSlv.lib")
    library = Path(match.group(1)) / "sg13g2_moslv_mismatch.lib"
    try:
        text = library.read_text()
    except OSError as error:
        fail(f"cannot read {library}: {error}")
    values = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", text))
    result = {}
    for kind in ("nmos", "pmos"):
        try:
            # sigma of one device over sqrt(W L) in um2, threshold in V and current factor relative
            result[kind] = model.Mismatch(float(values[f"sg13g2_lv_{kind}_delvto_mm"]),
                                          float(values[f"sg13g2_lv_{kind}_factuo_mm"]))
        except (KeyError, ValueError):
            fail(f"{library} has no readable mismatch parameters for the lv {kind}")
    return result


# Feedback network from the netlist

@dataclass(frozen=True)
class Element:
    instance: str
    model: str
    nets: tuple
    parameters: tuple

    @property
    def ends(self):
        return self.nets[:2]


@dataclass(frozen=True)
class Half:
    input: str
    node: str
    output: str


HALVES = {"p": Half("inp", "vgn", "outp"), "n": Half("inn", "vgp", "outn")}


def subckt_elements(text, name):
    """Ports and elements of the named subcircuit: instances, with the model as their last
    word before the parameters, and plain resistors and capacitors."""
    ports, lines = subckt_body(text, name)
    body = [line.split() for line in lines]

    elements = []
    for words in body:
        positional = [word for word in words[1:] if "=" not in word]
        named = tuple(word for word in words[1:] if "=" in word)
        kind = words[0][0]
        if kind == "x":
            if len(positional) < 3:
                raise NetlistError(f"unreadable instance in {name}: {' '.join(words)}")
            elements.append(Element(words[0], positional[-1], tuple(positional[:-1]), named))
        elif kind in "rc":
            if len(positional) != 3:
                raise NetlistError(f"unreadable element in {name}: {' '.join(words)}")
            elements.append(Element(words[0], kind, tuple(positional[:2]), (positional[2],) + named))
    return ports, elements


def instance_nets(text, parent, child):
    """The nets on each port of the one instance of child in parent."""
    child_ports, _ = subckt_elements(text, child)
    _, elements = subckt_elements(text, parent)
    found = [element for element in elements if element.model == child]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances of {child} in {parent}, expected one")
    if len(found[0].nets) != len(child_ports):
        raise NetlistError(f"{found[0].instance} in {parent} has {len(found[0].nets)} nets, "
                           f"{child} has {len(child_ports)} ports")
    return dict(zip(child_ports, found[0].nets))


def branches(resistors, ports, start):
    """Resistor branches that leave net start, grouped by the port each one ends on. A branch
    runs through inner nets only, so series units and parallel fingers stay together."""
    found, seen = {}, set()
    for first in resistors:
        if start not in first.ends or first.instance in seen:
            continue
        group, ends, frontier = [], set(), [first]
        while frontier:
            element = frontier.pop()
            if element.instance in seen:
                continue
            seen.add(element.instance)
            group.append(element)
            for net in element.ends:
                if net == start:
                    continue
                if net in ports:
                    ends.add(net)
                else:
                    frontier += [other for other in resistors
                                 if net in other.ends and other.instance not in seen]
        if len(ends) != 1:
            raise NetlistError(f"a resistor branch from {start} ends on "
                               f"{', '.join(sorted(ends)) or 'no port'}")
        found.setdefault(ends.pop(), []).extend(group)
    return found


def find_network(ports, elements, half):
    """Rin, Rf, Cf, the gain-step gates with their switched Rin unit, and any other capacitor
    on the summing node of one half, found by their nets."""
    resistors = [element for element in elements if element.model in RESISTORS]
    from_node = branches(resistors, ports, half.node)
    for port, role in ((half.input, "Rin"), (half.output, "Rf")):
        if port not in from_node:
            raise NetlistError(f"no {role} from {half.node} to {port}")
    unknown = set(from_node) - {half.input, half.output}
    if unknown:
        raise NetlistError(f"a resistor from {half.node} to {', '.join(sorted(unknown))}")

    gates = [element for element in elements if element.model in MOS
             and element.nets[1] in GATES and half.node in (element.nets[0], element.nets[2])]
    if not gates:
        raise NetlistError(f"no gain-step gate at {half.node}")
    inner = {net for gate in gates for net in (gate.nets[0], gate.nets[2])} - {half.node}
    if len(inner) != 1 or inner & set(ports):
        raise NetlistError(f"the gain-step gates at {half.node} do not share one inner net")
    switched = branches(resistors, ports, inner.pop())
    if set(switched) != {half.input}:
        raise NetlistError(f"no switched Rin from the gates at {half.node} to {half.input}")

    capacitors = [element for element in elements
                  if element.model in CAPACITORS and half.node in element.ends]
    cf = [element for element in capacitors if half.output in element.ends]
    if not cf:
        raise NetlistError(f"no Cf from {half.node} to {half.output}")
    return {"rin": from_node[half.input], "rf": from_node[half.output], "cf": cf,
            "gates": gates + switched[half.input],
            "node": [element for element in capacitors if element not in cf]}


def copy_lines(elements, nets, prefix, ground=False):
    """The elements again under new names: nets renamed through nets, the supplies kept, and
    every other net given the prefix, or grounded."""
    lines = []
    for index, element in enumerate(elements):
        renamed = [nets.get(net, SUPPLIES.get(net, "0" if ground else f"{prefix}_{net}"))
                   for net in element.nets]
        model_name = [element.model] if element.instance.startswith("x") else []
        lines.append(" ".join([f"{element.instance}_{prefix}_{index}", *renamed, *model_name,
                               *element.parameters]))
    return lines


def node_capacitors(elements, net, other_node):
    """Capacitors on a net; one to the other summing node counts twice, because that node
    moves the other way."""
    found = [element for element in elements if element.model in CAPACITORS and net in element.ends]
    return found + [element for element in found if other_node in element.ends]


@dataclass
class Design:
    """What the bench reads from the netlists. node_loads holds, for each half, groups of
    capacitors with the name of the summing node in their own subcircuit."""
    devices: dict
    dac_area: float
    networks: dict
    node_loads: dict
    pair_gates: dict


def read_design(netlist_text, top_text):
    devices = {role: fingers(netlist_text, *spec) for role, spec in ROLES.items()}
    element = [parameters for instance, _, _, parameters in subckt_mos(netlist_text, "trim_dac")
               if instance == DAC_ELEMENT]
    if not element:
        raise NetlistError(f"no {DAC_ELEMENT} in subcircuit trim_dac")
    dac_area = spice_number(element[0]["w"]) * spice_number(element[0]["l"]) * 1e12

    ports, elements = subckt_elements(netlist_text, "feedback")
    for gate in GATES:
        if gate not in ports:
            raise NetlistError(f"subcircuit feedback has no port {gate}")
    both = netlist_text + "\n" + top_text
    feedback_nets = instance_nets(both, "tsuga_amp", "feedback")
    opamp_nets = instance_nets(both, "tsuga_amp", "opamp")
    _, top = subckt_elements(top_text, "tsuga_amp")
    _, opamp = subckt_elements(netlist_text, "opamp")

    def opamp_port(net):
        found = [name for name, top_net in opamp_nets.items() if top_net == net]
        if len(found) != 1:
            raise NetlistError(f"the summing node {net} reaches {len(found)} op-amp ports")
        return found[0]

    networks, node_loads, pair_gates = {}, {}, {}
    for tag, half in HALVES.items():
        other = next(other for other in HALVES.values() if other != half)
        networks[tag] = find_network(ports, elements, half)
        net, other_net = feedback_nets[half.node], feedback_nets[other.node]
        port = opamp_port(net)
        wire = node_capacitors(top, net, other_net)
        if not wire:
            raise NetlistError(f"no wire load on {net} in tsuga_amp")
        node_loads[tag] = [(networks[tag]["node"], half.node), (wire, net),
                           (node_capacitors(opamp, port, opamp_port(other_net)), port)]
        pair_gates[tag] = [instance for instance, kind, nets, _ in subckt_mos(netlist_text, "opamp")
                           if kind == "sg13_lv_nmos" and nets[1] == port and "tail" in (nets[0], nets[2])]
        if not pair_gates[tag]:
            raise NetlistError(f"no input pair device on op-amp port {port}")
    return Design(devices, dac_area, networks, node_loads, pair_gates)


def element_deck(design):
    """Copies of each half's network elements on their own sources, with the figures to take
    from the operating point and from one ac point: the resistors at vdd/2 +- 10 mV (rsw is
    the switched unit through its gates in the 18 dB mode), the capacitors and the gates in
    either mode at vdd/2 with the ac source on the summing node."""
    lines, resistors, capacitors = ["* feedback network elements, copied from the netlist"], [], []
    low = {gate: "0" if level == "vdd" else "vdd" for gate, level in GATES.items()}
    for tag, found in design.networks.items():
        half = HALVES[tag]
        for role, group, port, levels in (("rin", found["rin"], half.input, {}),
                                          ("rf", found["rf"], half.output, {}),
                                          ("rsw", found["gates"], half.input, GATES)):
            a, b = f"{tag}_{role}_a", f"{tag}_{role}_b"
            lines += copy_lines(group, {port: a, half.node: b, **levels}, f"{tag}_{role}")
            lines += [f"v{a} {a} 0 {{vdd/2+0.01}}", f"v{b} {b} 0 {{vdd/2-0.01}}"]
            resistors.append((f"{tag}_{role}", f"0.02/abs(i(v{a}))"))

        for role, group, far, levels in (("cf", found["cf"], half.output, {}),
                                         ("gate_low", found["gates"], half.input, low),
                                         ("gate_high", found["gates"], half.input, GATES)):
            a, b = f"{tag}_{role}_a", f"{tag}_{role}_b"
            lines += copy_lines(group, {half.node: a, far: b, **levels}, f"{tag}_{role}")
            lines += [f"v{a} {a} 0 dc {{vdd/2}} ac 1", f"v{b} {b} 0 {{vdd/2}}"]
            capacitors.append((f"{tag}_{role}", a))

        # capacitors on the summing node in the feedback block, the top level and the op-amp
        a = f"{tag}_wire_a"
        for index, (group, net) in enumerate(design.node_loads[tag]):
            lines += copy_lines(group, {net: a}, f"{tag}_wire{index}", ground=True)
        lines.append(f"v{a} {a} 0 dc {{vdd/2}} ac 1")
        capacitors.append((f"{tag}_wire", a))
    capacitors = [(name, f"abs(imag(i(v{net})))/(2*pi*{COMPARISON_HZ:g})") for name, net in capacitors]
    return lines, resistors, capacitors


# Decks

INPUTS = f"""
* inputs through {SOURCE_OHM} ohm from the mixer's common mode
vinp srcp half dc 0 ac 0.5 sin(0 {{peak}} 1meg)
vinn srcn half dc 0 ac -0.5 sin(0 {{negpeak}} 1meg)
rsp srcp inp {SOURCE_OHM}
rsn srcn inn {SOURCE_OHM}
"""

DUT = """
* trim DAC driven straight, comparator clock off
xdut inp inn outp outn outp outn ibias 0 0 gsel comp an0 an1 an2 an3 an4 bp0 bp1 bp2 bp3 bp4 vdd 0 tsuga_amp
van0 an0 0 0
van1 an1 0 0
van2 an2 0 0
van3 an3 0 0
van4 an4 0 0
vbp0 bp0 0 0
vbp1 bp1 0 0
vbp2 bp2 0 0
vbp3 bp3 0 0
vbp4 bp4 0 0
"""

def operating_control(probes, resistors, capacitors):
    """Operating point, two DAC codes, the loaded op-amp and the closed loop."""
    lines = [".control", "set num_threads=1", "op"]
    for name, expression in probes + resistors:
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    lines += [
        "set supply = $&vdd_value",
        "",
        "* two codes of the DAC's 8-unit cell, each sign",
        "alter van4 dc = $supply",
        "op",
        "let vod_plus = v(outp)-v(outn)",
        'echo "vod_plus = $&vod_plus"',
        "alter van4 dc = 0",
        "alter vbp4 dc = $supply",
        "op",
        "let vod_minus = v(outp)-v(outn)",
        'echo "vod_minus = $&vod_minus"',
        "alter vbp4 dc = 0",
        "",
        "* loaded op-amp and closed loop",
        "ac dec 20 1k 1g",
        "let aol = (v(outp)-v(outn))/(v(xdut.vgp)-v(xdut.vgn))",
        "let acl = (v(outp)-v(outn))/(v(inp)-v(inn))",
        "wrdata model_ac.txt real(aol) imag(aol) real(acl) imag(acl)",
        "",
        "* the transistors' closed loop and the copied capacitors at one frequency",
        f"ac lin 1 {COMPARISON_HZ:g} {COMPARISON_HZ:g}",
        "let closed_loop = mag((v(outp)-v(outn))/(v(inp)-v(inn)))",
        'echo "closed_loop = $&closed_loop"',
    ]
    for name, expression in capacitors:
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    lines.append(".endc")
    return "\n".join(lines)


NOISE = f"""
* differential input on one source, so input referral is to the differential input
vinp srcp half dc 0 ac 1
rsp srcp inp {SOURCE_OHM}
rsn half inn {SOURCE_OHM}

.control
set num_threads=1
noise v(outp,outn) vinp dec 20 1k 10meg
setplot noise1
wrdata model_noise.txt inoise_spectrum
noise v(outp,outn) vinp dec 20 1k 1g
setplot noise4
let out_wideband = onoise_total
echo "out_wideband = $&out_wideband"
.endc
"""

TONE = """
.control
set num_threads=1
option method=gear reltol=1e-5
{amplitude}
tran 1n 6u 0 1n
linearize v(outp) v(outn) v(inp) v(inn)
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
wrdata {name}_out.txt vod
wrdata {name}_in.txt vid
.endc
"""

# Input amplitude for a given output swing at 1 MHz, from the gain there
SWING = """ac lin 1 1meg 1meg
let peak = {swing}/4/mag(v(outp)-v(outn))
let negpeak = -peak
alter @vinp[sin] = [ 0 $&peak 1meg ]
alter @vinn[sin] = [ 0 $&negpeak 1meg ]"""


def read_columns(path, count):
    """Numeric columns of a wrdata file, every row the same width."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if len(rows) < 4:
        raise ValueError(f"{path}: only {len(rows)} rows")
    if any(len(row) != count for row in rows):
        raise ValueError(f"{path}: expected {count} columns")
    try:
        return np.array(rows, dtype=float).T
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error


def read_vectors(path, names):
    """wrdata of several real vectors: a scale column before each, all the same."""
    columns = read_columns(path, 2 * len(names))
    scale = columns[0]
    if any(not np.allclose(columns[2 * index], scale, rtol=1e-9) for index in range(len(names))):
        raise ValueError(f"{path}: the scale columns differ")
    return scale, {name: columns[2 * index + 1] for index, name in enumerate(names)}


def fit_opamp(frequency, gain):
    """Two-pole fit of the loaded op-amp: DC gain at the lowest frequency, p1 where the gain
    is 3 dB down, and p2 from the phase at unity gain."""
    magnitude = np.abs(gain)
    if np.real(gain[0]) <= 0:
        raise ValueError("the op-amp gain is not positive at the lowest frequency")
    a0 = magnitude[0]
    p1 = crossing(frequency, magnitude, a0 / math.sqrt(2))
    unity = crossing(frequency, magnitude, 1.0)
    phase = np.unwrap(np.angle(gain))
    lag = -np.interp(math.log(unity), np.log(frequency), phase) - math.atan(unity / p1)
    if not 0 < lag < math.pi / 2:
        raise ValueError(f"no second pole fits a phase lag of {math.degrees(lag):.1f} deg")
    return model.Opamp(a0, p1, unity / math.tan(lag))


def crossing(frequency, magnitude, level):
    """First frequency where a falling magnitude passes level, on log axes."""
    below = np.nonzero(magnitude < level)[0]
    if not len(below) or below[0] == 0:
        raise ValueError(f"the magnitude does not fall through {level:.4g}")
    index = below[0]
    x = np.log(frequency[index - 1:index + 1])
    y = np.log(magnitude[index - 1:index + 1])
    return math.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))


def fit_noise(frequency, density):
    """White and flicker parts of an input-referred density, least squares in power."""
    design = np.stack([np.ones_like(frequency), 1 / frequency], axis=1)
    (white_power, flicker), *_ = np.linalg.lstsq(design, density ** 2, rcond=None)
    if white_power <= 0 or flicker < 0:
        raise ValueError("the density does not fit white plus flicker noise")
    return math.sqrt(white_power), flicker


def fit_cubic(swings_vppd, hd3_dbc):
    """a3 / 4 a1^3 from HD3 at two or more output swings, and the slope in dB per dB."""
    amplitude = np.asarray(swings_vppd, dtype=float) / 2
    level = np.asarray(hd3_dbc, dtype=float)
    coefficient = 10 ** np.mean(level / 20 - 2 * np.log10(amplitude))
    slope = np.polyfit(20 * np.log10(amplitude), level, 1)[0]
    return coefficient, slope


def feedback_from(values):
    """The mean of the two halves' elements as echoed by the small run. The summing node
    carries the pair's gate capacitance from the operating point, because only the running
    circuit knows the pair's inversion level, and the copied gates and wires from their ac
    currents."""
    halves = []
    for tag in HALVES:
        fixed = values[f"{tag}_wire"] + values[f"{tag}_pair_cgg"]
        halves.append(model.Feedback(
            rin=values[f"{tag}_rin"], rin_switched=values[f"{tag}_rsw"], rf=values[f"{tag}_rf"],
            cf=values[f"{tag}_cf"], c_node=fixed + values[f"{tag}_gate_low"],
            c_node_high=fixed + values[f"{tag}_gate_high"]))
    return model.Feedback(*(float(np.mean([getattr(half, field.name) for half in halves]))
                            for field in fields(model.Feedback)))


def comparator_body(text):
    """The comparator bench's deck without its title and cell includes, which the run's own
    header and netlist replace."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("the comparator deck has no title line")
    body = [line for line in lines[1:] if not re.match(r"\s*\.include\s+\S*spice/\w+\.sp\s*$", line, re.I)]
    if len(body) == len(lines) - 1:
        raise ValueError("the comparator deck includes no cell")
    if not any(line.strip().lower() == ".end" for line in body):
        raise ValueError("the comparator deck has no .end")
    return "\n".join(body) + "\n"


def run_comparator(bench):
    """The comparator bench's own deck at this corner: its latch gains and noise estimate."""
    try:
        body = comparator_body((ROOT / "benches" / "comparator.sp").read_text())
    except (OSError, ValueError) as error:
        fail(f"benches/comparator.sp: {error}")
    deck = bench.work / "model_comparator.sp"
    deck.write_text(f"* tsuga model_comparator\n{bench.header}\n.include {bench.netlist}\n{body}")
    text = run_deck(bench.work, deck)
    values = figures(text, "model_comparator")
    need(values, list(COMPARATOR_FIGURES), "model_comparator")
    return values


def gain_mode():
    text = os.environ.get("SIGNOFF_GAIN_HI", "0")
    try:
        return float(text) >= 0.5
    except ValueError:
        fail(f"SIGNOFF_GAIN_HI is not a number: {text}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--part", choices=("all", "step"), default="all",
                        help="step: only the runs that the trim step needs")
    part = parser.parse_args(argv).part
    bench = Amplifier()
    gain_hi = gain_mode()
    try:
        design = read_design(Path(bench.netlist).read_text(), amplifier())
    except (OSError, NetlistError, ValueError) as error:
        fail(f"{bench.netlist}: {error}")
    devices = design.devices

    # operating point, DAC codes, loaded op-amp, closed loop and copies of the network
    probes = [("vdd_value", "v(vdd)")]
    for role in ("pair_p", "load_p"):
        kind = ROLES[role][1]
        for parameter in ("gm", "ids"):
            terms = [f"abs(@n.{PATHS['opamp']}.{instance}.n{kind}[{parameter}])"
                     for instance, _ in devices[role]]
            probes.append((f"{role}_{parameter}", " + ".join(terms)))
    for parameter in ("gm", "ids"):
        probes.append((f"element_{parameter}",
                       f"abs(@n.{PATHS['trim_dac']}.{DAC_ELEMENT}.nsg13_lv_nmos[{parameter}])"))
    for tag, instances in design.pair_gates.items():
        probes.append((f"{tag}_pair_cgg", " + ".join(
            f"abs(@n.{PATHS['opamp']}.{instance}.nsg13_lv_nmos[cgg])" for instance in instances)))
    copies, resistors, capacitors = element_deck(design)
    small = bench.run("model_small", INPUTS.format(peak=0, negpeak=0) + DUT + "\n".join(copies)
                      + "\n" + operating_control(probes, resistors, capacitors))
    need(small, [name for name, _ in probes + resistors + capacitors]
         + ["vod_plus", "vod_minus", "closed_loop"], "model_small")

    try:
        frequency, ac = read_vectors(bench.work / "model_ac.txt", ["aol_re", "aol_im", "acl_re", "acl_im"])
        opamp = fit_opamp(frequency, ac["aol_re"] + 1j * ac["aol_im"])
    except ValueError as error:
        fail(str(error))
    feedback = feedback_from(small)
    network = feedback.network(gain_hi)
    closed_dc = abs(complex(network.response(frequency[0], opamp)))
    step = (small["vod_minus"] - small["vod_plus"]) / (2 * DAC_CODE * closed_dc)
    if part == "step":
        print(f"trim_step_mv = {step * 1e3:.4f}")
        return 0

    mismatch = kit_mismatch(bench.header)
    comparator_run = run_comparator(bench)
    noise = bench.run("model_noise", DUT + NOISE)
    need(noise, ["out_wideband"], "model_noise")

    hd3 = []
    for swing in HD3_SWINGS_VPPD:
        name = f"model_hd3_{round(swing * 100)}"
        bench.run(name, INPUTS.format(peak=0, negpeak=0) + DUT
                  + TONE.format(name=name, amplitude=SWING.format(swing=swing)))
        _, level, vppd = harmonics.distortion(str(bench.work / f"{name}_out.txt"), TONE_HZ, 4)
        hd3.append((vppd, level))

    # the transistors' gain at 1 MHz at full swing, a run of its own
    peak = FULL_SCALE_VPPD / network.gain / 4
    bench.run("model_tone", INPUTS.format(peak=peak, negpeak=-peak) + DUT
              + TONE.format(name="model_tone", amplitude=""))
    tone_gain = harmonics.gain(str(bench.work / "model_tone_out.txt"),
                               str(bench.work / "model_tone_in.txt"), TONE_HZ, 4)

    kelvin = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not math.isfinite(kelvin):
        fail("SIGNOFF_TEMP is not set")
    try:
        noise_frequency, noise_columns = read_vectors(bench.work / "model_noise.txt", ["density"])
        white, flicker = fit_noise(noise_frequency, noise_columns["density"])
        opamp_noise = model.Noise.split(white, flicker, network, kelvin, SOURCE_OHM)
        cubic, slope = fit_cubic(*zip(*hd3))
    except ValueError as error:
        fail(str(error))

    # offset and trim, input-referred
    side = lambda role: model.Side(sum(area for _, area in devices[role]),
                                   small[f"{role}_gm"], small[f"{role}_ids"])
    element_sigma = math.hypot(mismatch["nmos"].vt_sigma(design.dac_area) * small["element_gm"] / small["element_ids"],
                               mismatch["nmos"].beta_sigma(design.dac_area))
    area = lambda role: sum(area for _, area in devices[role])
    comparator_sigma = model.comparator_sigma(
        mismatch["nmos"], mismatch["pmos"], area("comparator_pair"), area("comparator_latch_n"),
        area("comparator_latch_p"), comparator_run["latch_gain_n"], comparator_run["latch_gain_p"])
    decision_noise = math.hypot(noise["out_wideband"], comparator_run["noise_uvrms"] * 1e-6) / closed_dc

    rng = np.random.default_rng(SEED)
    offset = network.referral * model.draw_opamp_offset(
        rng, DRAWS, mismatch["nmos"], mismatch["pmos"], side("pair_p"), side("load_p"))
    halves = model.draw_dac(rng, DRAWS, element_sigma)
    comparator = rng.normal(0, comparator_sigma, DRAWS) / closed_dc
    _, _, limit, residual = model.trim(offset, halves, step, comparator, decision_noise, rng)
    zero = np.zeros(DRAWS, dtype=int)
    untrimmed = model.offset_at(offset, halves.sum(axis=3), step, zero.astype(bool), zero, zero)
    np.savetxt(bench.work / "trim_residuals_mv.txt", residual * 1e3, fmt="%.5f")

    low, high = feedback.network(False), feedback.network(True)
    model_gain = model.gain_db(network, opamp, TONE_HZ)
    model_comparison = model.gain_db(network, opamp, COMPARISON_HZ)
    transistor_comparison = 20 * math.log10(small["closed_loop"])
    in_band = lambda mode: model.integrated_noise(opamp_noise.density(noise_frequency, mode),
                                                  noise_frequency, *BAND_HZ)
    dynamic_range = lambda mode: model.dynamic_range_db(FULL_SCALE_VPPD, opamp_noise, mode, opamp, *BAND_HZ)
    print(f"gain_err_db = {model.gain_error_db(model_gain, tone_gain):.4f}")
    print(f"model_gain_1m_db = {model_gain:.4f}")
    print(f"tone_gain_1m_db = {tone_gain:.4f}")
    print(f"gain_err_2m5_db = {model.gain_error_db(model_comparison, transistor_comparison):.4f}")
    print(f"model_gain_2m5_db = {model_comparison:.4f}")
    print(f"ac_gain_2m5_db = {transistor_comparison:.4f}")
    print(f"dr_db = {dynamic_range(low):.2f}")
    print(f"dr_hi_db = {dynamic_range(high):.2f}")
    print(f"trim_yield_pct = {model.yield_pct(residual, OFFSET_LIMIT_V):.2f}")
    print(f"hd3_dbc = {model.hd3_dbc(cubic, FULL_SCALE_VPPD):.2f}")
    print(f"hd3_slope = {slope:.3f}")
    print(f"pole_mhz = {model.bandwidth_hz(network, opamp) / 1e6:.4f}")
    print(f"pole_hi_mhz = {model.bandwidth_hz(high, opamp) / 1e6:.4f}")
    print(f"rc_pole_mhz = {network.rc_pole_hz / 1e6:.4f}")
    print(f"noise_uvrms = {in_band(low) * 1e6:.2f}")
    print(f"noise_hi_uvrms = {in_band(high) * 1e6:.2f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"untrimmed_sigma_mv = {np.std(untrimmed) * 1e3:.4f}")
    print(f"trimmed_max_mv = {np.max(np.abs(residual)) * 1e3:.4f}")
    print(f"limit_pct = {100 * np.count_nonzero(limit) / DRAWS:.2f}")
    print(f"comparator_sigma_mv = {comparator_sigma * 1e3:.4f}")
    print(f"comparator_latch_gain_n = {comparator_run['latch_gain_n']:.3f}")
    print(f"comparator_latch_gain_p = {comparator_run['latch_gain_p']:.3f}")
    print(f"comparator_noise_uvrms = {comparator_run['noise_uvrms']:.1f}")
    print(f"decision_noise_uv = {decision_noise * 1e6:.2f}")
    print(f"opamp_gain_db = {20 * math.log10(opamp.a0):.2f}")
    print(f"opamp_gbw_mhz = {opamp.gbw_hz / 1e6:.2f}")
    print(f"opamp_p2_mhz = {opamp.p2_hz / 1e6:.1f}")
    print(f"opamp_noise_nv = {opamp_noise.white * 1e9:.2f}")
    print(f"rin_kohm = {low.rin / 1e3:.4f}")
    print(f"rin_hi_kohm = {high.rin / 1e3:.4f}")
    print(f"rf_kohm = {feedback.rf / 1e3:.4f}")
    print(f"cf_pf = {feedback.cf * 1e12:.4f}")
    print(f"c_node_pf = {low.c_node * 1e12:.4f}")
    print(f"c_node_hi_pf = {high.c_node * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
