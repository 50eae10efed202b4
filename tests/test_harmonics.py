import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import harmonics  # noqa: E402


def write_wave(path, amplitude, cubic, frequency=1e6, periods=6, points=3000, offset=0.0,
               square=0.0, drift=0.0):
    time = np.linspace(0, periods / frequency, points)
    x = amplitude * np.sin(2 * math.pi * frequency * time)
    y = offset + drift * time * frequency + x + square * x**2 + cubic * x**3
    path.write_text("".join(f" {t:.12e}  {v:.12e}\n" for t, v in zip(time, y)))


@pytest.mark.parametrize("amplitude", [0.2, 0.4])
def test_known_cubic(tmp_path, amplitude):
    cubic = -0.05
    path = tmp_path / "wave.txt"
    write_wave(path, amplitude, cubic, offset=0.3)
    _, dbc, vpp = harmonics.distortion(str(path))

    first = amplitude + 0.75 * cubic * amplitude**3
    third = abs(cubic) * amplitude**3 / 4
    assert dbc == pytest.approx(20 * math.log10(third / first), abs=0.05)
    assert vpp == pytest.approx(2 * first, rel=1e-3)


def test_doubling_the_amplitude_adds_12_db(tmp_path):
    low, high = tmp_path / "low.txt", tmp_path / "high.txt"
    write_wave(low, 0.1, 0.02)
    write_wave(high, 0.2, 0.02)
    assert harmonics.distortion(str(high))[1] - harmonics.distortion(str(low))[1] == pytest.approx(12.04, abs=0.05)


def test_known_square_gives_hd2(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, 0.4, 0.0, square=0.1)
    hd2, hd3, _ = harmonics.distortion(str(path))
    assert hd2 == pytest.approx(20 * math.log10(0.1 * 0.4 / 2), abs=0.05)
    assert hd3 < -100


def test_drift_shows_as_hd2(tmp_path):
    settled, drifting = tmp_path / "settled.txt", tmp_path / "drifting.txt"
    write_wave(settled, 0.4, -0.05)
    write_wave(drifting, 0.4, -0.05, drift=-0.02)
    assert harmonics.distortion(str(settled))[0] < -100
    assert harmonics.distortion(str(drifting))[0] > -45


def test_gain_sign_follows_the_order(tmp_path):
    out, inp = tmp_path / "out.txt", tmp_path / "in.txt"
    write_wave(out, 0.4, 0.0, frequency=100e3, periods=3)
    write_wave(inp, 0.1, 0.0, frequency=100e3, periods=3)
    assert harmonics.gain(str(out), str(inp), 100e3, 2) == pytest.approx(12.041, abs=0.01)
    assert harmonics.gain(str(inp), str(out), 100e3, 2) == pytest.approx(-12.041, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        harmonics.distortion(str(tmp_path / "absent.txt"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0\n 1e-9 nonsense\n")
    with pytest.raises(ValueError):
        harmonics.distortion(str(path))


def test_short_record_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, 0.2, 0.0, periods=2)
    with pytest.raises(ValueError):
        harmonics.distortion(str(path))


def test_command_line_fails_on_missing_input(tmp_path):
    with pytest.raises(OSError):
        harmonics.main(["hd3", str(tmp_path / "absent.txt")])
