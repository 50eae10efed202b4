"""Model bench: the model's parameters from block runs at this corner, its figures, and the
transistors' gain at 1 MHz from a separate transient for comparison."""
import math
import re
import sys
from pathlib import Path

import numpy as np

import harmonics
from cosim import ROOT, Amplifier, fail, need
from headroom import NetlistError, subckt_mos

sys.path.insert(0, str(ROOT / "model"))
import tsuga_model as model  # noqa: E402

DRAWS = 10_000
SEED = 1
OFFSET_LIMIT_V = 2e-3
FULL_SCALE_VPPD = 0.8
BAND_HZ = (0.1e6, 2.5e6)
TONE_HZ = 1e6
TONE_INPUT_VPPD = 0.2
HD3_SWINGS_VPPD = (0.4, 0.6)
DAC_CODE = 8
WIRE_LOAD_F = 20e-15

# The comparator's integration ahead of its latch divides the latch NMOS mismatch by 7 to 9
# in the comparator's own runs, so we take 8. Its noise is the .noise estimate of the input
# pair and latch during integration, 0.18 mVrms at its worst corner (ss, 85 C), because
# ngspice has no periodic noise analysis to run here.
COMPARATOR_LATCH_GAIN = 8
COMPARATOR_NOISE_V = 0.18e-3

ROLES = {
    "pair_p": ("opamp", "sg13_lv_nmos", "c1p", "inp", "tail"),
    "load_p": ("opamp", "sg13_lv_pmos", "x1p", "pgate", "vdd"),
    "comparator_pair": ("comparator", "sg13_lv_nmos", "drain_p", "inp", "tail"),
    "comparator_latch": ("comparator", "sg13_lv_nmos", "latch_p", "latch_n", "drain_p"),
}
PATHS = {"opamp": "xdut.xop", "trim_dac": "xdut.xdac"}
DAC_ELEMENT = "xa0_0"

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


# Decks

INPUTS = """
* inputs through 100 ohm from the mixer's common mode
vinp srcp half dc 0 ac 0.5 sin(0 {peak} 1meg)
vinn srcn half dc 0 ac -0.5 sin(0 {negpeak} 1meg)
rsp srcp inp 100
rsn srcn inn 100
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

# Unit elements of the feedback network and the summing-node wire, on their own
ELEMENTS = """
xrunit ra rb 0 rppd w=1u l=38.65u b=0
vra ra 0 {vdd/2+0.01}
vrb rb 0 {vdd/2-0.01}
xcunit ca 0 cap_cmim w=31.5u l=31.5u
vca ca 0 dc {vdd/2} ac 1
xwunit wa 0 cparasitic c=20f
vwa wa 0 dc 0 ac 1
"""


def operating_control(probes):
    lines = [".control", "set num_threads=1", "op"]
    for name, expression in probes:
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    lines += [
        "set supply = $&vdd_value",
        "let runit = 0.02/abs(i(vra))",
        'echo "runit = $&runit"',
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
        "let cunit = mag(i(vca))/(2*pi*real(frequency))",
        "let wunit = mag(i(vwa))/(2*pi*real(frequency))",
        "wrdata model_ac.txt real(aol) imag(aol) real(acl) imag(acl) cunit wunit",
        ".endc",
    ]
    return "\n".join(lines)


NOISE = """
* differential input on one source, so input referral is to the differential input
vinp srcp half dc 0 ac 1
rsp srcp inp 100
rsn half inn 100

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


def main():
    bench = Amplifier()
    text = Path(bench.netlist).read_text()
    try:
        devices = {role: fingers(text, *spec) for role, spec in ROLES.items()}
        element = [parameters for instance, _, _, parameters in subckt_mos(text, "trim_dac")
                   if instance == DAC_ELEMENT]
        if not element:
            raise NetlistError(f"no {DAC_ELEMENT} in subcircuit trim_dac")
        element_area = spice_number(element[0]["w"]) * spice_number(element[0]["l"]) * 1e12
    except (NetlistError, ValueError) as error:
        fail(f"{bench.netlist}: {error}")
    mismatch = kit_mismatch(bench.header)

    # operating point, DAC codes, loaded op-amp and the network's unit elements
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
    small = bench.run("model_small", INPUTS.format(peak=0, negpeak=0) + DUT + ELEMENTS
                      + operating_control(probes))
    need(small, [name for name, _ in probes] + ["runit", "vod_plus", "vod_minus"],
         "model_small")

    noise = bench.run("model_noise", DUT + NOISE)
    need(noise, ["out_wideband"], "model_noise")

    hd3 = []
    for swing in HD3_SWINGS_VPPD:
        name = f"model_hd3_{round(swing * 100)}"
        bench.run(name, INPUTS.format(peak=0, negpeak=0) + DUT
                  + TONE.format(name=name, amplitude=SWING.format(swing=swing)))
        _, level, vppd = harmonics.distortion(str(bench.work / f"{name}_out.txt"), TONE_HZ, 4)
        hd3.append((vppd, level))

    # the transistors' gain at 1 MHz, a run of its own
    peak = TONE_INPUT_VPPD / 4
    bench.run("model_tone", INPUTS.format(peak=peak, negpeak=-peak) + DUT
              + TONE.format(name="model_tone", amplitude=""))
    tone_gain = harmonics.gain(str(bench.work / "model_tone_out.txt"),
                               str(bench.work / "model_tone_in.txt"), TONE_HZ, 4)

    try:
        frequency, ac = read_vectors(bench.work / "model_ac.txt",
                                     ["aol_re", "aol_im", "acl_re", "acl_im", "cunit", "wunit"])
        opamp = fit_opamp(frequency, ac["aol_re"] + 1j * ac["aol_im"])
        noise_frequency, noise_columns = read_vectors(bench.work / "model_noise.txt", ["density"])
        white, flicker = fit_noise(noise_frequency, noise_columns["density"])
        cubic, slope = fit_cubic(*zip(*hd3))
    except ValueError as error:
        fail(str(error))

    at_1m = lambda values: float(np.interp(math.log(TONE_HZ), np.log(frequency), values))
    runit = small["runit"]
    network = model.Network(rin=runit, rf=4 * runit, cf=at_1m(ac["cunit"]), c_node=at_1m(ac["wunit"]))
    closed_dc = abs(complex(network.response(frequency[0], opamp)))

    # offset and trim, input-referred
    side = lambda role: model.Side(sum(area for _, area in devices[role]),
                                   small[f"{role}_gm"], small[f"{role}_ids"])
    step = (small["vod_minus"] - small["vod_plus"]) / (2 * DAC_CODE * closed_dc)
    element_sigma = math.hypot(mismatch["nmos"].vt_sigma(element_area) * small["element_gm"] / small["element_ids"],
                               mismatch["nmos"].beta_sigma(element_area))
    pair_area = sum(area for _, area in devices["comparator_pair"])
    latch_area = sum(area for _, area in devices["comparator_latch"])
    comparator_sigma = math.sqrt(2) * math.hypot(mismatch["nmos"].vt_sigma(pair_area),
                                                 mismatch["nmos"].vt_sigma(latch_area) / COMPARATOR_LATCH_GAIN)
    decision_noise = math.hypot(noise["out_wideband"], COMPARATOR_NOISE_V) / closed_dc

    rng = np.random.default_rng(SEED)
    offset = network.noise_gain * model.draw_opamp_offset(
        rng, DRAWS, mismatch["nmos"], mismatch["pmos"], side("pair_p"), side("load_p"))
    halves = model.draw_dac(rng, DRAWS, element_sigma)
    comparator = rng.normal(0, comparator_sigma, DRAWS) / closed_dc
    _, _, limit, residual = model.trim(offset, halves, step, comparator, decision_noise, rng)
    zero = np.zeros(DRAWS, dtype=int)
    untrimmed = model.offset_at(offset, halves.sum(axis=3), step, zero.astype(bool), zero, zero)
    np.savetxt(bench.work / "trim_residuals_mv.txt", residual * 1e3, fmt="%.5f")

    model_gain = model.gain_db(network, opamp, TONE_HZ)
    in_band = model.integrated_noise(model.noise_density(noise_frequency, white, flicker),
                                     noise_frequency, *BAND_HZ)
    print(f"gain_err_db = {model.gain_error_db(model_gain, tone_gain):.4f}")
    print(f"model_gain_1m_db = {model_gain:.4f}")
    print(f"tone_gain_1m_db = {tone_gain:.4f}")
    print(f"dr_db = {model.dynamic_range_db(FULL_SCALE_VPPD, white, flicker, network, opamp, *BAND_HZ):.2f}")
    print(f"trim_yield_pct = {model.yield_pct(residual, OFFSET_LIMIT_V):.2f}")
    print(f"hd3_dbc = {model.hd3_dbc(cubic, FULL_SCALE_VPPD):.2f}")
    print(f"hd3_slope = {slope:.3f}")
    print(f"pole_mhz = {model.bandwidth_hz(network, opamp) / 1e6:.4f}")
    print(f"rc_pole_mhz = {network.rc_pole_hz / 1e6:.4f}")
    print(f"noise_uvrms = {in_band * 1e6:.2f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"untrimmed_sigma_mv = {np.std(untrimmed) * 1e3:.4f}")
    print(f"trimmed_max_mv = {np.max(np.abs(residual)) * 1e3:.4f}")
    print(f"limit_pct = {100 * np.count_nonzero(limit) / DRAWS:.2f}")
    print(f"comparator_sigma_mv = {comparator_sigma * 1e3:.4f}")
    print(f"decision_noise_uv = {decision_noise * 1e6:.2f}")
    print(f"opamp_gain_db = {20 * math.log10(opamp.a0):.2f}")
    print(f"opamp_gbw_mhz = {opamp.gbw_hz / 1e6:.2f}")
    print(f"opamp_p2_mhz = {opamp.p2_hz / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
