import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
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


def test_noise_gain():
    assert NETWORK.noise_gain == pytest.approx(1.25)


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
    # white input noise through a gain of 4 well below the pole
    network = model.Network(rin=10e3, rf=40e3, cf=1e-15, c_node=0)
    noise = model.output_noise(10e-9, 0, network, IDEAL, 0.1e6, 2.5e6)
    assert noise == pytest.approx(4 * 10e-9 * math.sqrt(2.4e6), rel=1e-3)
    expected = 20 * math.log10(0.8 / (2 * math.sqrt(2)) / noise)
    assert model.dynamic_range_db(0.8, 10e-9, 0, network, IDEAL, 0.1e6, 2.5e6) == pytest.approx(expected)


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
