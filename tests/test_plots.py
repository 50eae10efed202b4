import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parents[1] / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

AC = """ frequency         gain              phase_deg
 1.0000000000e+04  1.2015427920e+01  1.7976079350e+02
 1.0000000000e+06  1.1000000000e+01  1.5000000000e+02
 1.0000000000e+07 -3.5000000000e+00  9.5000000000e+01
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    data = plots.read_columns(write(tmp_path, "ac.txt", AC), "frequency", ("phase_deg", "gain"))
    assert data["frequency"].tolist() == [1e4, 1e6, 1e7]
    assert data["gain"].tolist() == [12.01542792, 11.0, -3.5]
    assert data["phase_deg"][1] == 150.0


@pytest.mark.parametrize("text", [
    "",
    AC.replace("phase_deg", "phase"),
    AC.replace("frequency", "time"),
    AC.replace(" 9.5000000000e+01", ""),
    AC.replace("1.1000000000e+01", "1.1e+01x"),
    AC.replace("1.1000000000e+01", "nan"),
    AC.replace("1.0000000000e+07", "1.0000000000e+05"),
    AC.splitlines()[0] + "\n" + AC.splitlines()[1] + "\n",
])
def test_garbled_columns_fail(tmp_path, text):
    with pytest.raises(ValueError):
        plots.read_columns(write(tmp_path, "ac.txt", text), "frequency", ("gain", "phase_deg"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_columns(tmp_path / "ac.txt", "frequency", ("gain",))
    with pytest.raises(FileNotFoundError):
        plots.run_folder(tmp_path, "ac", "tt")


def test_figures(tmp_path):
    log = write(tmp_path, "run.log", "gain_100k_db        =  1.200848e+01\nnoise\nf3db_mhz = 2.48377\n")
    assert plots.read_figures(log, ("f3db_mhz", "gain_100k_db")) == {"f3db_mhz": 2.48377, "gain_100k_db": 12.00848}
    with pytest.raises(ValueError):
        plots.read_figures(write(tmp_path, "bad.log", "f3db_mhz = 2.4\n"), ("f3db_mhz", "gain_100k_db"))
    for text in ("f3db_mhz = 2.4\nf3db_mhz = 2.5\n", "f3db_mhz = fast\n", "f3db_mhz = nan\n"):
        with pytest.raises(ValueError):
            plots.read_figures(write(tmp_path, "bad.log", text), ("f3db_mhz",))


def test_residuals(tmp_path):
    values = plots.read_residuals(write(tmp_path, "r.txt", "-2.5\n2.5\n1.9\n\n-1.9\n2.0\n"), count=5)
    assert values.tolist() == [-2.5, 2.5, 1.9, -1.9, 2.0]
    assert plots.outside(values, 2) == 2
    assert plots.outside(np.array([0.1, -3.0]), 2) == plots.outside(np.array([-3.0, 0.1]), 2) == 1
    for text in ("1\n2\n3\n4\n", "1\n2\n3\n4\n5\n6\n", "1\n2\nthree\n4\n5\n", "1\n2\n3\n4\ninf\n", ""):
        with pytest.raises(ValueError):
            plots.read_residuals(write(tmp_path, "bad.txt", text), count=5)


def test_netlist(tmp_path):
    write(tmp_path, "cells.spice", "* The cells of bench ac\n* opamp, extracted by Magic\n.subckt opamp\n")
    assert plots.netlist(tmp_path) == "extracted op-amp core"
    write(tmp_path, "cells.spice", "* The cells of bench ac\n* bias\n* opamp\n.subckt opamp\n")
    assert plots.netlist(tmp_path) == "op-amp schematic"
    write(tmp_path, "cells.spice", "* The cells of bench ac\n* bias\n")
    with pytest.raises(ValueError):
        plots.netlist(tmp_path)
