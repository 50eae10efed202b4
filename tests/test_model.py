import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import cosim  # noqa: E402
import harmonics  # noqa: E402
import model as bench  # noqa: E402
import tsuga_model as model  # noqa: E402
from headroom import NetlistError  # noqa: E402

IDEAL = model.Opamp(a0=1e9, p1_hz=1e9, p2_hz=1e15)
NETWORK = model.Network(rin=10e3, rf=40e3, cf=1.5e-12, c_node=0)


# Closed loop

def test_first_order_response_of_known_pole():
    pole = 1 / (2 * math.pi * 40e3 * 1.5e-12)
    assert NETWORK.rc_pole_hz == pytest.approx(pole)
    assert abs(NETWORK.response(1.0, IDEAL)) == pytest.approx(4.0, rel=1e-6)
    at_pole = complex(NETWORK.response(pole, IDEAL))
    assert abs(at_pole) == pytest.approx(4 / math.sqrt(2), rel=1e-6)
    # inverting stage: -180 deg at DC, a further -45 deg at the pole
    assert math.degrees(np.angle(at_pole)) == pytest.approx(135, abs=0.01)
    assert model.bandwidth_hz(NETWORK, IDEAL) == pytest.approx(pole, rel=2e-3)


def test_finite_gain_bandwidth_lowers_the_gain():
    opamp = model.Opamp(a0=1000, p1_hz=100e3, p2_hz=1e12)
    # at 1 MHz the loop gain is about 100 / 5
    assert model.gain_db(NETWORK, opamp, 1e6) < model.gain_db(NETWORK, IDEAL, 1e6) - 0.01
    assert opamp.gbw_hz == pytest.approx(100e6)


def closed_form(frequency, rin, rf, cf, cn, a0, p1):
    """-gi a0 w1 / (a s^2 + b s + c) for A = a0 w1 / (s + w1), with a = Cf + Cn,
    b = a0 w1 Cf + gi + gf + w1 (Cf + Cn) and c = w1 (a0 gf + gi + gf)."""
    gi, gf, w1 = 1 / rin, 1 / rf, 2 * math.pi * p1
    s = 2j * math.pi * frequency
    a, b, c = cf + cn, a0 * w1 * cf + gi + gf + w1 * (cf + cn), w1 * (a0 * gf + gi + gf)
    return -gi * a0 * w1 / (a * s ** 2 + b * s + c)


def test_closed_loop_of_finite_opamp_and_loaded_node():
    values = dict(rin=10e3, rf=40e3, cf=1.4e-12, cn=1.0e-12, a0=2000, p1=60e3)
    network = model.Network(rin=10e3, rf=40e3, cf=1.4e-12, c_node=1.0e-12)
    opamp = model.Opamp(a0=2000, p1_hz=60e3, p2_hz=1e18)
    for frequency in (1e3, 1e6, 2.5e6, 10e6):
        expected = closed_form(frequency, **values)
        assert complex(network.response(frequency, opamp)) == pytest.approx(expected, rel=1e-9)
    assert abs(complex(network.response(1.0, opamp))) == pytest.approx(4 / (1 + 5 / 2000), rel=1e-9)

    # the loop still shows at 2.5 MHz: twice or half the gain, or twice the node load, each
    # move the closed form by more than 0.5%
    nominal = abs(closed_form(2.5e6, **values))
    for change in ({"a0": 4000}, {"a0": 1000}, {"cn": 2e-12}):
        assert abs(abs(closed_form(2.5e6, **{**values, **change})) / nominal - 1) > 0.005


def test_gains_of_the_network():
    assert NETWORK.gain == pytest.approx(4.0)
    assert NETWORK.noise_gain == pytest.approx(5.0)
    assert NETWORK.referral == pytest.approx(1.25)


def test_gain_modes():
    feedback = model.Feedback(rin=10e3, rin_switched=10.1e3, rf=40e3, cf=1.4e-12,
                              c_node=1.0e-12, c_node_high=1.3e-12)
    low, high = feedback.network(False), feedback.network(True)
    assert (low.rin, low.c_node) == (10e3, 1.0e-12)
    assert low.gain == pytest.approx(4.0)
    assert low.noise_gain == pytest.approx(5.0)
    # the switched unit with 100 ohm of on-resistance beside the fixed unit
    assert high.rin == pytest.approx(10e3 * 10.1e3 / 20.1e3)
    assert high.gain == pytest.approx(40e3 / (10e3 * 10.1e3 / 20.1e3))
    assert high.noise_gain == pytest.approx(1 + 40e3 / (10e3 * 10.1e3 / 20.1e3))
    assert high.c_node == 1.3e-12
    ideal = model.Feedback(rin=10e3, rin_switched=10e3, rf=40e3, cf=1.4e-12, c_node=0, c_node_high=0)
    assert ideal.network(True).gain == pytest.approx(8.0)
    assert ideal.network(True).noise_gain == pytest.approx(9.0)


def test_gain_error_either_order():
    assert model.gain_error_db(11.3, 11.5) == pytest.approx(0.2)
    assert model.gain_error_db(11.5, 11.3) == pytest.approx(0.2)


# Op-amp fit

def synthetic_opamp(a0, p1, p2):
    frequency = np.logspace(3, 9, 121)
    return frequency, model.Opamp(a0, p1, p2).gain(frequency)


def test_opamp_fit_recovers_poles():
    frequency, gain = synthetic_opamp(2000, 60e3, 250e6)
    fit = bench.fit_opamp(frequency, gain)
    assert fit.a0 == pytest.approx(2000, rel=1e-3)
    assert fit.p1_hz == pytest.approx(60e3, rel=0.01)
    assert fit.p2_hz == pytest.approx(250e6, rel=0.05)


def test_opamp_fit_of_inverted_gain_fails():
    frequency, gain = synthetic_opamp(2000, 60e3, 250e6)
    with pytest.raises(ValueError, match="not positive"):
        bench.fit_opamp(frequency, -gain)


def test_opamp_fit_without_unity_crossing_fails():
    frequency, gain = synthetic_opamp(2000, 60e3, 250e6)
    with pytest.raises(ValueError, match="does not fall"):
        bench.fit_opamp(frequency[:40], gain[:40])


def test_crossing_takes_the_first_fall():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    assert bench.crossing(frequency, np.array([10.0, 1.0, 10.0, 0.1]), 3.0) < 10
    assert bench.crossing(frequency, np.array([10.0, 10.0, 1.0, 0.1]), 3.0) > 10


# Cubic

def cubic_hd3(a1, a3, amplitude_in):
    time = np.linspace(0, 4e-6, 8001)
    x = amplitude_in * np.sin(2 * math.pi * 1e6 * time)
    return harmonics.harmonics(time, a1 * x + a3 * x ** 3, 1e6, 4)


def test_cubic_fit_of_known_cubic():
    a1, a3 = 4.0, -2.0
    swings, levels = [], []
    for amplitude_in in (0.05, 0.075):
        amplitudes = cubic_hd3(a1, a3, amplitude_in)
        swings.append(2 * amplitudes[1])
        levels.append(20 * math.log10(amplitudes[3] / amplitudes[1]))
    coefficient, slope = bench.fit_cubic(swings, levels)
    assert coefficient == pytest.approx(abs(a3) / (4 * a1 ** 3), rel=0.01)
    assert slope == pytest.approx(2.0, abs=0.01)
    # predicts a third swing, 0.8 Vppd out
    amplitudes = cubic_hd3(a1, a3, 0.1)
    direct = 20 * math.log10(amplitudes[3] / amplitudes[1])
    assert model.hd3_dbc(coefficient, 2 * amplitudes[1]) == pytest.approx(direct, abs=0.1)


def test_hd3_of_known_coefficient():
    # a3 / 4 a1^3 = 0.01 per V^2 at 0.4 V peak: 0.0016, -55.9 dBc
    assert model.hd3_dbc(0.01, 0.8) == pytest.approx(20 * math.log10(0.0016))


# Noise

def test_noise_fit_of_known_density():
    frequency = np.logspace(3, 7, 81)
    density = model.noise_density(frequency, 8e-9, 4e-12)
    white, flicker = bench.fit_noise(frequency, density)
    assert white == pytest.approx(8e-9, rel=1e-3)
    assert flicker == pytest.approx(4e-12, rel=1e-3)


def test_noise_fit_of_rising_density_fails():
    frequency = np.logspace(3, 7, 81)
    with pytest.raises(ValueError, match="white plus flicker"):
        bench.fit_noise(frequency, 1e-9 * frequency ** 0.5)


def test_integrated_white_noise():
    frequency = np.logspace(4, 7, 61)
    density = model.noise_density(frequency, 10e-9, 0)
    expected = 10e-9 * math.sqrt(2.4e6)
    assert model.integrated_noise(density, frequency, 0.1e6, 2.5e6) == pytest.approx(expected, rel=1e-3)


def test_output_noise_and_dynamic_range():
    # op-amp white noise alone, 1.25 times at the input, through a gain of 4 well below the pole
    network = model.Network(rin=10e3, rf=40e3, cf=1e-15, c_node=0)
    opamp_noise = model.Noise(white=8e-9, flicker=0, kelvin=0, source=0)
    noise = model.output_noise(opamp_noise, network, IDEAL, 0.1e6, 2.5e6)
    assert noise == pytest.approx(4 * 10e-9 * math.sqrt(2.4e6), rel=1e-3)
    expected = 20 * math.log10(0.8 / (2 * math.sqrt(2)) / noise)
    assert model.dynamic_range_db(0.8, opamp_noise, network, IDEAL, 0.1e6, 2.5e6) == pytest.approx(expected)


def thermal(kelvin, *resistances):
    return 4 * model.BOLTZMANN * kelvin * sum(resistances)


def test_noise_split_and_the_other_mode():
    low = model.Network(rin=10e3, rf=40e3, cf=1.4e-12, c_node=0)
    high = model.Network(rin=5e3, rf=40e3, cf=1.4e-12, c_node=0)
    # 12 dB: Rs and Rin of both halves, Rf over (10.1k / 40k)^2, op-amp 5 nV times 50.1 / 40
    resistors = 2 * thermal(300, 100, 10e3, 40e3 * (10.1e3 / 40e3) ** 2)
    white = math.sqrt(resistors + (50.1 / 40 * 5e-9) ** 2)
    noise = model.Noise.split(white, (50.1 / 40) ** 2 * 3e-14, low, 300, 100)
    assert noise.white == pytest.approx(5e-9, rel=1e-9)
    assert noise.flicker == pytest.approx(3e-14, rel=1e-9)
    assert noise.density(1e12, low) == pytest.approx(white, rel=1e-6)
    # 18 dB: Rin halved, op-amp noise times 45.1 / 40
    expected = math.sqrt(2 * thermal(300, 100, 5e3, 40e3 * (5.1e3 / 40e3) ** 2)
                         + (45.1 / 40) ** 2 * (25e-18 + 3e-14 / 1e5))
    assert noise.density(1e5, high) == pytest.approx(expected, rel=1e-9)


def test_noise_below_the_resistors_fails():
    low = model.Network(rin=10e3, rf=40e3, cf=1.4e-12, c_node=0)
    with pytest.raises(ValueError, match="below the resistors"):
        model.Noise.split(10e-9, 0, low, 300, 100)


# Offset

def test_pelgrom_sigmas():
    mismatch = model.Mismatch(a_vt=3.9e-3, a_beta=0.005)
    assert mismatch.vt_sigma(240) == pytest.approx(3.9e-3 / math.sqrt(240))
    assert mismatch.beta_sigma(4) == pytest.approx(0.0025)


def test_opamp_offset_sigma():
    rng = np.random.default_rng(3)
    nmos = model.Mismatch(4e-3, 0)
    pmos = model.Mismatch(2e-3, 0)
    pair = model.Side(area_um2=100, gm=2e-3, current=100e-6)
    load = model.Side(area_um2=25, gm=1e-3, current=100e-6)
    offset = model.draw_opamp_offset(rng, 40_000, nmos, pmos, pair, load)
    # sqrt(2) (0.4 mV) from the pair, sqrt(2) (0.4 mV) / 2 from the loads
    expected = math.sqrt(2) * math.hypot(0.4e-3, 0.2e-3)
    assert np.std(offset) == pytest.approx(expected, rel=0.02)


def test_current_factor_term():
    rng = np.random.default_rng(5)
    nmos = model.Mismatch(0, 0.01)
    pmos = model.Mismatch(0, 0.005)
    pair = model.Side(area_um2=100, gm=2e-3, current=100e-6)
    load = model.Side(area_um2=25, gm=1e-3, current=100e-6)
    offset = model.draw_opamp_offset(rng, 40_000, nmos, pmos, pair, load)
    # pair: 0.1% times Id/gm = 50 mV, 50 uV; loads: 0.1% times 100 mV times 1/2, 50 uV
    expected = math.sqrt(2) * math.hypot(50e-6, 50e-6)
    assert np.std(offset) == pytest.approx(expected, rel=0.02)


def test_comparator_sigma():
    nmos = model.Mismatch(4e-3, 0.01)
    pmos = model.Mismatch(2e-3, 0.01)
    # pair 1 mV, latch NMOS 2 mV over 4, latch PMOS 1 mV over 8
    sigma = model.comparator_sigma(nmos, pmos, 16, 4, 4, 4, 8)
    assert sigma == pytest.approx(math.sqrt(2) * 1e-3 * math.sqrt(1 + 0.25 + 0.125 ** 2))
    swapped = model.comparator_sigma(nmos, pmos, 16, 4, 4, 8, 4)
    assert swapped == pytest.approx(math.sqrt(2) * 1e-3 * math.sqrt(1 + 0.0625 + 0.0625))


# Trim

def ideal_trim(offsets_mv, comparator_mv=0.0):
    offsets = np.array(offsets_mv) * 1e-3
    halves = model.draw_dac(np.random.default_rng(0), len(offsets), 0.0)
    comparator = np.full(len(offsets), comparator_mv * 1e-3)
    return model.trim(offsets, halves, 1e-3, comparator, 0.0, np.random.default_rng(0))


@pytest.mark.parametrize("offset, code, residual, limit", [
    (5.3, 5, 0.3, False), (-5.3, -5, -0.3, False),
    (0.4, 0, 0.4, False), (-0.4, 0, -0.4, False),
    (0.6, 1, -0.4, False), (-0.6, -1, 0.4, False),
    (15.4, 15, 0.4, False), (-15.4, -15, -0.4, False),
    (15.6, 15, 0.6, True), (-15.6, -15, -0.6, True),
    (20.0, 15, 5.0, True), (-20.0, -15, -5.0, True),
])
def test_trim_rounds_and_limits(offset, code, residual, limit):
    sign, magnitude, flag, left = ideal_trim([offset])
    signed = int(magnitude[0]) if sign[0] else -int(magnitude[0])
    if magnitude[0] == 0:
        signed = 0
    assert signed == code
    assert left[0] * 1e3 == pytest.approx(residual, abs=1e-9)
    assert bool(flag[0]) == limit


def test_comparator_offset_moves_the_trim():
    # the loop nulls what the comparator sees, so the offset left lies within half a step
    # of minus the comparator's own offset
    _, _, _, left = ideal_trim([5.0], comparator_mv=0.3)
    assert left[0] * 1e3 == pytest.approx(0.0, abs=1e-9)
    _, magnitude, _, left = ideal_trim([5.3], comparator_mv=-0.6)
    assert magnitude[0] == 5
    assert left[0] * 1e3 == pytest.approx(0.3, abs=1e-9)
    _, magnitude, _, left = ideal_trim([5.3], comparator_mv=0.6)
    assert magnitude[0] == 6
    assert left[0] * 1e3 == pytest.approx(-0.7, abs=1e-9)


def test_dac_units_sign_and_imbalance():
    halves = np.ones((2, 5, 2))
    halves[:, 4, 1] = 16 * 1.01  # half b of the 8-unit cell 1% strong
    halves[:, 4, 0] = 16.0
    for cell, used in enumerate(model.CELL_ELEMENTS[:4]):
        halves[:, cell, :] = used
    sign = np.array([True, False])
    eight = model.enables_of(np.array([8, 8]), np.array([0, 0]))
    units = model.dac_units(halves, sign, eight)
    assert units[0] == pytest.approx(8 * 1.005)
    assert units[1] == pytest.approx(-8 * 1.005)
    none = model.enables_of(np.array([0, 0]), np.array([0, 0]))
    assert model.dac_units(halves, sign, none) == pytest.approx([0.04, 0.04])


def test_yield():
    residual = np.array([0.0, 1.9e-3, -2.1e-3, 2.5e-3])
    assert model.yield_pct(residual, 2e-3) == pytest.approx(50.0)


# Bench inputs

NETLIST = """\
.subckt opamp inp inn c1p tail vdd vss
X1 c1p inp tail vss sg13_lv_nmos w=12.5u l=0.8u
X2 tail inp c1p vss sg13_lv_nmos w=12.5u l=0.8u
X3 vss vss vss vss sg13_lv_nmos w=11u l=0.5u
X4 c1p inp tail vss sg13_lv_pmos w=1u l=1u
.ends opamp
"""


def test_fingers_either_way_round():
    found = bench.fingers(NETLIST, "opamp", "sg13_lv_nmos", "c1p", "inp", "tail")
    assert [instance for instance, _ in found] == ["x1", "x2"]
    assert sum(area for _, area in found) == pytest.approx(20.0)


def test_missing_role_fails():
    with pytest.raises(NetlistError, match="no sg13_lv_nmos"):
        bench.fingers(NETLIST, "opamp", "sg13_lv_nmos", "c1n", "inn", "tail")


def test_device_without_size_fails():
    text = NETLIST.replace("X1 c1p inp tail vss sg13_lv_nmos w=12.5u l=0.8u", "X1 c1p inp tail vss sg13_lv_nmos l=0.8u")
    with pytest.raises(NetlistError, match="no size"):
        bench.fingers(text, "opamp", "sg13_lv_nmos", "c1p", "inp", "tail")


@pytest.mark.parametrize("text, value", [("12.5u", 12.5e-6), ("1meg", 1e6), ("3", 3.0), ("2.5e-3", 2.5e-3), ("20f", 20e-15)])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        bench.spice_number("12.5x")


def test_kit_mismatch_read(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "sg13g2_moslv_mismatch.lib").write_text(
        ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n"
        ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n.param sg13g2_lv_pmos_factuo_mm  = 0.0033\n")
    header = f".lib {models}/cornerMOSlv.lib mos_tt\n"
    found = bench.kit_mismatch(header)
    assert found["nmos"].a_vt == pytest.approx(0.0039)
    assert found["pmos"].a_beta == pytest.approx(0.0033)


def test_kit_mismatch_missing_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench.kit_mismatch(f".lib {tmp_path}/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(SystemExit):
        bench.kit_mismatch(".lib /nokit/models/cornerMOShv.lib mos_tt\n")


def test_read_vectors(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("".join(f"{f} {f * 2} {f} {-f}\n" for f in (1e3, 1e4, 1e5, 1e6)))
    scale, columns = bench.read_vectors(path, ["a", "b"])
    assert list(scale) == [1e3, 1e4, 1e5, 1e6]
    assert columns["a"][1] == 2e4
    assert columns["b"][3] == -1e6


@pytest.mark.parametrize("text, message", [
    ("1 2 1 3\n2 2 2 3\n3 2 3\n4 2 4 3\n", "columns"),
    ("1 2 1 3\n2 2 2 3\n3 2 3 x\n4 2 4 3\n", "could not convert"),
    ("1 2 1 3\n2 2 2 3\n3 2 9 3\n4 2 4 3\n", "scale columns differ"),
    ("1 2 1 3\n", "only 1 rows"),
])
def test_garbled_vectors_fail(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        bench.read_vectors(path, ["a", "b"])


def test_missing_vectors_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        bench.read_vectors(tmp_path / "none.txt", ["a"])


# Feedback network from the netlist

FEEDBACK = """\
.subckt feedback inp inn vgp vgn outp outn vcm hi hib vdd vss
xrin1 inp vgn vss rppd w=1u l=38.65u b=0
xrsp1 inp swn vss rppd w=1u l=38.48u b=0
xsn1 vgn hi swn vss sg13_lv_nmos w=100u l=0.13u ng=10
xsp1 vgn hib swn vdd sg13_lv_pmos w=100u l=0.13u ng=10
xrfp1 vgn rfp1 vss rppd w=1u l=38.65u b=0
xrfp2 rfp1 rfp2 vss rppd w=1u l=38.65u b=0
xrfp3 rfp2 rfp3 vss rppd w=1u l=38.65u b=0
xrfp4 rfp3 outp vss rppd w=1u l=38.65u b=0
xcf1 vgn outp cap_cmim w=30.4u l=30.4u
xrv1 vdd vcm vss rppd w=0.5u l=192u b=0
.ends feedback
"""
HALF = bench.HALVES["p"]


def names(elements):
    return sorted(element.instance for element in elements)


def network_of(text):
    return bench.find_network(*bench.subckt_elements(text, "feedback"), HALF)


def test_network_found_by_nets():
    found = network_of(FEEDBACK)
    assert names(found["rin"]) == ["xrin1"]
    assert names(found["rf"]) == ["xrfp1", "xrfp2", "xrfp3", "xrfp4"]
    assert names(found["cf"]) == ["xcf1"]
    assert names(found["gates"]) == ["xrsp1", "xsn1", "xsp1"]
    assert found["node"] == []


def test_extracted_network_found_by_nets():
    # Rin in two parallel fingers, Rf in five pieces on renamed nets, wiring capacitance
    text = """\
.subckt feedback inp inn vgp vgn outp outn vcm hi hib vdd vss
X1 inp vgn vss rppd l=77.3u w=1u b=0
X2 vgn inp vss rppd l=77.3u w=1u b=0
X3 inp net_4 vss rppd l=38.48u w=1u b=0
X4 vgn hi net_4 vss sg13_lv_nmos w=100u l=0.13u
X5 net_4 hib vgn vdd sg13_lv_pmos w=100u l=0.13u
X6 vgn net_1 vss rppd l=38.65u w=1u b=0
X7 net_1 net_2 vss rppd l=38.65u w=1u b=0
X8 net_3 net_2 vss rppd l=38.65u w=1u b=0
X9 net_3 net_5 vss rppd l=19.3u w=1u b=0
X10 net_5 outp vss rppd l=19.35u w=1u b=0
X11 vgn outp cap_cmim l=30.4u w=30.4u
Cw1 vgn outp 1.5e-15
Cw2 vgn vss 4e-15
Cw3 net_2 vss 2e-15
.ends feedback
"""
    found = network_of(text)
    assert names(found["rin"]) == ["x1", "x2"]
    assert names(found["rf"]) == ["x10", "x6", "x7", "x8", "x9"]
    assert names(found["cf"]) == ["cw1", "x11"]
    assert names(found["gates"]) == ["x3", "x4", "x5"]
    assert names(found["node"]) == ["cw2"]


@pytest.mark.parametrize("old, new, message", [
    ("xcf1 vgn outp", "xcf1 vgn outn", "no Cf from vgn to outp"),
    ("xrin1 inp vgn", "xrin1 inn vgn", "no Rin from vgn to inp"),
    ("xrv1 vdd vcm", "xrv1 vgn vcm", "a resistor from vgn to vcm"),
    ("xrfp4 rfp3 outp", "xrfp4 rfp3 rfp9", "ends on no port"),
    ("xrfp4 rfp3 outp", "xrfp4 rfp3 vgp", "no Rf from vgn to outp"),
    ("xsn1 vgn hi swn", "xsn1 vgn hi swx", "do not share one inner net"),
    ("xsn1 vgn hi swn vss sg13_lv_nmos w=100u l=0.13u ng=10\nxsp1 vgn hib swn vdd", "xsp1 vgn vss swn vdd", "no gain-step gate"),
    ("xrsp1 inp swn", "xrsp1 vcm swn", "no switched Rin"),
])
def test_broken_network_fails(old, new, message):
    assert old in FEEDBACK
    with pytest.raises(NetlistError, match=message):
        network_of(FEEDBACK.replace(old, new))


def test_missing_feedback_fails():
    with pytest.raises(NetlistError, match="no subcircuit feedback"):
        network_of(NETLIST)
    with pytest.raises(NetlistError, match="has no .ends"):
        network_of(FEEDBACK.replace(".ends feedback\n", ""))


def test_copies_renamed():
    _, elements = bench.subckt_elements(FEEDBACK, "feedback")
    gates = [element for element in elements if element.instance in ("xsn1", "xrsp1")]
    lines = bench.copy_lines(gates, {"vgn": "a", "hi": "vdd"}, "t")
    assert lines == ["xrsp1_t_0 t_inp t_swn 0 rppd w=1u l=38.48u b=0",
                     "xsn1_t_1 a vdd t_swn 0 sg13_lv_nmos w=100u l=0.13u ng=10"]
    assert bench.copy_lines(gates[:1], {"swn": "b"}, "t", ground=True) == [
        "xrsp1_t_0 0 b 0 rppd w=1u l=38.48u b=0"]


def deck_of(text):
    ports, elements = bench.subckt_elements(text, "feedback")
    networks = {tag: bench.find_network(ports, elements, half) for tag, half in bench.HALVES.items()
                if tag == "p"}
    design = bench.Design({}, 0, networks, {"p": []}, {})
    return bench.element_deck(design)


def test_element_deck():
    lines, resistors, capacitors = deck_of(FEEDBACK)
    assert "xcf1_p_cf_0 p_cf_a p_cf_b cap_cmim w=30.4u l=30.4u" in lines
    # the switched unit through gates that are on, hi high and hib low
    assert "xsn1_p_rsw_0 p_rsw_b vdd p_rsw_swn 0 sg13_lv_nmos w=100u l=0.13u ng=10" in lines
    assert "xsp1_p_rsw_1 p_rsw_b 0 p_rsw_swn vdd sg13_lv_pmos w=100u l=0.13u ng=10" in lines
    assert "xrsp1_p_rsw_2 p_rsw_a p_rsw_swn 0 rppd w=1u l=38.48u b=0" in lines
    assert "xsn1_p_gate_low_0 p_gate_low_a 0 p_gate_low_swn 0 sg13_lv_nmos w=100u l=0.13u ng=10" in lines
    assert [name for name, _ in resistors] == ["p_rin", "p_rf", "p_rsw"]
    assert [name for name, _ in capacitors] == ["p_cf", "p_gate_low", "p_gate_high", "p_wire"]


def figures_with(**changes):
    values = {}
    for tag in bench.HALVES:
        values.update({f"{tag}_rin": 10e3, f"{tag}_rsw": 10.05e3, f"{tag}_rf": 40e3, f"{tag}_cf": 1.4e-12,
                       f"{tag}_wire": 0.1e-12, f"{tag}_pair_cgg": 0.7e-12, f"{tag}_gate_low": 0.1e-12,
                       f"{tag}_gate_high": 0.35e-12})
    values.update(changes)
    return values


def test_a_changed_cf_moves_the_model_pole():
    # a larger Cf in the netlist reaches the copy that the bench measures ...
    lines, _, _ = deck_of(FEEDBACK.replace("w=30.4u l=30.4u", "w=31.9u l=31.9u"))
    assert "xcf1_p_cf_0 p_cf_a p_cf_b cap_cmim w=31.9u l=31.9u" in lines
    # ... and its measured 10% more moves model_pole down by about 10%
    opamp = model.Opamp(a0=1e6, p1_hz=100, p2_hz=1e15)
    nominal = bench.feedback_from(figures_with()).network(False)
    larger = bench.feedback_from(figures_with(p_cf=1.54e-12, n_cf=1.54e-12)).network(False)
    ratio = model.bandwidth_hz(larger, opamp) / model.bandwidth_hz(nominal, opamp)
    assert ratio == pytest.approx(1 / 1.1, rel=0.01)


def test_feedback_from_both_halves():
    feedback = bench.feedback_from(figures_with(p_cf=1.3e-12, n_cf=1.5e-12, n_gate_high=0.45e-12))
    assert feedback.cf == pytest.approx(1.4e-12)
    assert feedback.c_node == pytest.approx(0.9e-12)
    assert feedback.c_node_high == pytest.approx(1.2e-12)
    assert feedback.network(True).rin == pytest.approx(10e3 * 10.05e3 / 20.05e3)


def test_design_of_the_schematics():
    text = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text()
                     for cell in ("cmfb", "opamp", "feedback", "bias", "trim_dac", "comparator"))
    design = bench.read_design(text, cosim.amplifier())
    assert design.pair_gates == {"p": ["xm2"], "n": ["xm1"]}
    assert names(design.networks["n"]["rf"]) == ["xrfn1", "xrfn2", "xrfn3", "xrfn4"]
    wire = [names(group) for group, _ in design.node_loads["p"]]
    assert wire[1] == ["xw2"]
    assert [net for _, net in design.node_loads["p"]] == ["vgn", "vgn", "inn"]


def test_instance_of_a_cell():
    top = ".subckt top a b c\nxf a b c f\n.ends top\n.subckt f x y z\n.ends f\n"
    assert bench.instance_nets(top, "top", "f") == {"x": "a", "y": "b", "z": "c"}
    with pytest.raises(NetlistError, match="has 2 nets"):
        bench.instance_nets(top.replace("xf a b c f", "xf a b f"), "top", "f")
    with pytest.raises(NetlistError, match="2 instances"):
        bench.instance_nets(top.replace("xf a b c f", "xf a b c f\nxg a b c f"), "top", "f")


# Comparator deck

def test_comparator_deck_body():
    text = (ROOT / "benches" / "comparator.sp").read_text()
    body = bench.comparator_body(text)
    assert ".include" not in body
    for name in bench.COMPARATOR_FIGURES:
        assert f'echo "{name} = $&' in body


@pytest.mark.parametrize("text, message", [
    ("vdd vdd 0 1\n.include spice/comparator.sp\n.end\n", "no title"),
    ("* deck\nvdd vdd 0 1\n.end\n", "includes no cell"),
    ("* deck\n.include spice/comparator.sp\nvdd vdd 0 1\n", "no .end"),
])
def test_garbled_comparator_deck_fails(text, message):
    with pytest.raises(ValueError, match=message):
        bench.comparator_body(text)


@pytest.mark.parametrize("value, high", [("0", False), ("1", True)])
def test_gain_mode(monkeypatch, value, high):
    monkeypatch.setenv("SIGNOFF_GAIN_HI", value)
    assert bench.gain_mode() is high


def test_garbled_gain_mode_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_GAIN_HI", "high")
    with pytest.raises(SystemExit):
        bench.gain_mode()
