import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from trim import settle_time  # noqa: E402

STEP = 1e-6
WINDOW = 1e-6


def record(tau, amplitude=10e-3, final=2e-3, end=5e-6):
    time = np.linspace(0, end, 5001)
    value = np.where(time < STEP, 0.0, final + amplitude * np.exp(-(time - STEP) / tau))
    return time, value


def test_exponential_settles_at_its_log_time():
    time, value = record(tau=0.2e-6)
    settle, final = settle_time(time, value, STEP, WINDOW, 1e-3)
    # 10 mV decaying to 1 mV takes tau * ln(10)
    assert settle == pytest.approx(0.2e-6 * np.log(10), rel=0.01)
    assert final == pytest.approx(2e-3, abs=1e-6)


def test_slower_decay_reads_twice_the_time():
    fast, _ = settle_time(*record(tau=0.1e-6), STEP, WINDOW, 1e-3)
    slow, _ = settle_time(*record(tau=0.2e-6), STEP, WINDOW, 1e-3)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_negative_step_reads_the_same_as_positive():
    time, value = record(tau=0.2e-6, amplitude=-10e-3)
    settle, _ = settle_time(time, value, STEP, WINDOW, 1e-3)
    assert settle == pytest.approx(0.2e-6 * np.log(10), rel=0.01)


def test_limit_cycle_never_settles():
    time = np.linspace(0, 5e-6, 5001)
    value = 5e-3 * np.sin(2 * np.pi * 3e6 * time)
    settle, _ = settle_time(time, value, STEP, WINDOW, 1e-3)
    assert settle > 3.9e-6


def test_record_inside_from_the_start_settles_at_once():
    time = np.linspace(0, 5e-6, 5001)
    settle, _ = settle_time(time, np.full_like(time, 1e-3), STEP, WINDOW, 1e-3)
    assert settle == 0.0


def test_short_record_fails():
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(ValueError):
        settle_time(time, np.zeros_like(time), STEP, WINDOW, 1e-3)


def test_slow_tail_still_drifting_never_settles():
    # 20 mV decaying with 10 us: inside 1 mV of its own end, but still moving
    time = np.linspace(0, 5e-6, 5001)
    value = np.where(time < STEP, 0.0, 20e-3 * np.exp(-(time - STEP) / 10e-6))
    settle, _ = settle_time(time, value, STEP, WINDOW, 1e-3)
    assert settle == pytest.approx(4e-6)


def test_output_stuck_at_a_rail_reads_its_level():
    # the common mode falls to 80 mV and stays: settled in time, and the final value shows it
    time = np.linspace(0, 5e-6, 5001)
    value = np.where(time < STEP, 0.544, np.maximum(0.08, 0.544 - (time - STEP) * 1.55e6))
    settle, final = settle_time(time, value, STEP, WINDOW, 1e-3)
    assert settle < 0.31e-6
    assert final == pytest.approx(0.08, abs=1e-4)
