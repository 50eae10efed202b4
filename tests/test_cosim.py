import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cosim  # noqa: E402


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.fixture
def quick(monkeypatch):
    monkeypatch.setattr(cosim, "POLL_SECONDS", 0.05)
    monkeypatch.setattr(cosim, "STALL_POLLS", 4)


def with_path(monkeypatch, folder):
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_finished_run_returns_its_output(tmp_path, monkeypatch, quick):
    with_path(monkeypatch, fake_ngspice(tmp_path, "echo 'gain = 4'\n"))
    code, text = cosim.run_guarded(tmp_path, "deck.sp", tmp_path / "deck.log")
    assert code == 0
    assert "gain = 4" in text


def test_sleeping_run_is_retried_then_fails(tmp_path, monkeypatch, quick, capsys):
    with_path(monkeypatch, fake_ngspice(tmp_path, "exec sleep 30\n"))
    with pytest.raises(SystemExit):
        cosim.run_guarded(tmp_path, "deck.sp", tmp_path / "deck.log")
    assert capsys.readouterr().err.count("hung in the d_cosim bridge, attempt") == cosim.ATTEMPTS


def test_busy_run_is_not_ended(tmp_path, monkeypatch, quick):
    script = "i=0\nwhile [ $i -lt 60000 ]; do i=$((i+1)); done\necho done\n"
    with_path(monkeypatch, fake_ngspice(tmp_path, script))
    code, text = cosim.run_guarded(tmp_path, "deck.sp", tmp_path / "deck.log")
    assert code == 0 and "done" in text


def test_unreadable_figure_fails(tmp_path, monkeypatch, quick):
    with_path(monkeypatch, fake_ngspice(tmp_path, "echo 'gain = nonsense'\n"))
    setup = cosim.Setup.__new__(cosim.Setup)
    setup.header, setup.netlist, setup.work, setup.temperature = ".temp 27\n", "cells.spice", tmp_path, "27"
    with pytest.raises(SystemExit):
        cosim.run(setup, "deck", "")


def test_missing_setting_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        cosim.Setup()


def test_deck_vector_named_error_is_no_error(tmp_path, monkeypatch):
    with_path(monkeypatch, fake_ngspice(tmp_path, "echo 'error_high = 0.1'\necho 'gain = 4'\n"))
    text = cosim.run_deck(tmp_path, tmp_path / "deck.sp")
    assert cosim.figures(text, "deck") == {"error_high": 0.1, "gain": 4.0}


def test_ngspice_error_line_fails(tmp_path, monkeypatch):
    with_path(monkeypatch, fake_ngspice(tmp_path, "echo 'Error: unknown subckt'\necho 'gain = 4'\n"))
    with pytest.raises(SystemExit):
        cosim.run_deck(tmp_path, tmp_path / "deck.sp")


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    with_path(monkeypatch, fake_ngspice(tmp_path, "echo 'gain = 4'\nexit 1\n"))
    with pytest.raises(SystemExit):
        cosim.run_deck(tmp_path, tmp_path / "deck.sp")
