import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import headroom  # noqa: E402

SCHEMATIC = """\
* core
.subckt cmfb outp outn vcm ntail pgate vdd vss
xm5 ctail ntail vss vss sg13_lv_nmos w=150u l=1u ng=12
xm3 pgate pgate vdd vdd sg13_lv_pmos w=6.75u l=0.5u ng=3
.ends cmfb

.subckt decoy tail ntail vss
xm9 tail ntail vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends decoy

.subckt opamp inp inn outp outn sensep sensen x1p x1n vcm nbias ntail icas vdd vss
* input pair
xm1 c1p inp tail vss sg13_lv_nmos w=300u l=0.8u ng=24 as=60.75p ad=57p ps=334.7u pd=309.1u
xm2 c1n inn tail vss sg13_lv_nmos w=300u l=0.8u ng=24 as=60.75p ad=57p ps=334.7u pd=309.1u
xm10 x1p icas c1p vss sg13_lv_nmos w=396u l=0.5u ng=36
xm11 x1n icas c1n vss sg13_lv_nmos w=396u l=0.5u ng=36
xm12 icas icas tail vss sg13_lv_nmos w=2.1u l=0.5u ng=1
xm3 x1p pgate vdd vdd sg13_lv_pmos w=27u l=0.5u ng=12 ; first-stage load
xm4 x1n pgate vdd vdd sg13_lv_pmos w=27u l=0.5u ng=12
xm5 tail ntail vss vss sg13_lv_nmos w=525u l=1u ng=42
xm6 outp x1p vdd vdd sg13_lv_pmos w=918u l=0.3u ng=108
xr1 x1p zp vss rppd w=1u l=1u b=0
xc1 zp outp cap_cmim w=46u l=46u
xcm sensep sensen vcm ntail pgate vdd vss cmfb
.ends opamp
"""

# Magic's style: one device per finger, upper case, some fingers with drain and source
# swapped, and a dummy on the rail
EXTRACTED = """\
* opamp, extracted by Magic
.subckt opamp inp inn outp outn sensep sensen x1p x1n vcm nbias ntail icas vdd vss
Cw0 c1n c1p 2.57341e-14
X0 vss vss vss vss sg13_lv_nmos ad=3.74p pd=22.68u as=1.35806n ps=4.67638m w=11u l=0.5u
X5 tail inn c1n vss sg13_lv_nmos ad=2.375p pd=12.88u as=2.375p ps=12.88u w=12.5u l=0.8u
X7 vdd pgate x1p vdd sg13_lv_pmos ad=0.4275p pd=2.63u as=0.4275p ps=2.63u w=2.25u l=0.5u
X8 x1n icas c1n vss sg13_lv_nmos ad=2.09p pd=11.38u as=2.09p ps=11.38u w=11u l=0.5u
X9 tail ntail vss vss sg13_lv_nmos ad=2.375p pd=12.88u as=2.375p ps=12.88u w=12.5u l=1u
X10 c1p icas x1p vss sg13_lv_nmos ad=2.09p pd=11.38u as=2.09p ps=11.38u w=11u l=0.5u
X11 vss ntail tail vss sg13_lv_nmos w=12.5u l=1u
X13 c1p inp tail vss sg13_lv_nmos ad=2.375p pd=12.88u as=2.375p ps=12.88u w=12.5u l=0.8u
X17 x1p icas c1p vss sg13_lv_nmos ad=2.09p pd=11.38u
+ as=3.74p ps=22.68u w=11u l=0.5u
X28 c1n inn tail vss sg13_lv_nmos w=12.5u l=0.8u
X85 x1n pgate vdd vdd sg13_lv_pmos ad=0.4275p pd=2.63u as=0.765p ps=5.18u w=2.25u l=0.5u
X139 x1p pgate vdd vdd sg13_lv_pmos ad=0.4275p pd=2.63u as=0.765p ps=5.18u w=2.25u l=0.5u
X148 pgate pgate vdd vdd sg13_lv_pmos w=2.25u l=0.5u
.ends
"""


def test_schematic_names():
    roles = headroom.find_roles(SCHEMATIC)
    assert roles == {"tail": "xm5", "pair_p": "xm1", "pair_n": "xm2", "cascode_p": "xm10",
                     "cascode_n": "xm11", "load_p": "xm3", "load_n": "xm4"}


def test_extracted_names_skip_swapped_fingers():
    roles = headroom.find_roles(EXTRACTED)
    assert roles == {"tail": "x9", "pair_p": "x13", "pair_n": "x28", "cascode_p": "x17",
                     "cascode_n": "x8", "load_p": "x139", "load_n": "x85"}


def test_probe_names_follow_the_model():
    roles = headroom.find_roles(EXTRACTED)
    assert headroom.vdss(roles, "load_p") == "@n.xdut.xop.x139.nsg13_lv_pmos[vdss]"
    assert headroom.vdss(roles, "tail") == "@n.xdut.xop.x9.nsg13_lv_nmos[vdss]"


def test_role_without_device_fails():
    text = EXTRACTED.replace("X8 x1n icas c1n", "X8 c1n icas x1n")
    with pytest.raises(headroom.NetlistError, match="cascode_n"):
        headroom.find_roles(text)


def test_only_swapped_fingers_fail():
    text = EXTRACTED.replace("X139 x1p pgate vdd", "X139 vdd pgate x1p")
    with pytest.raises(headroom.NetlistError, match="load_p"):
        headroom.find_roles(text)


def test_wrong_device_type_is_not_taken():
    text = SCHEMATIC.replace("xm4 x1n pgate vdd vdd sg13_lv_pmos", "xm4 x1n pgate vdd vdd sg13_lv_nmos")
    with pytest.raises(headroom.NetlistError, match="load_n"):
        headroom.find_roles(text)


def test_devices_outside_the_core_are_not_taken():
    text = SCHEMATIC.replace("xm5 tail ntail vss vss", "xm5 tail ntail vdd vss")
    with pytest.raises(headroom.NetlistError, match="tail"):
        headroom.find_roles(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(headroom.NetlistError, match="cannot read"):
        headroom.read_roles(tmp_path / "cells.spice")


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit opamp"),
    (SCHEMATIC.replace(".subckt opamp", ".subckt amp"), "no subcircuit opamp"),
    (SCHEMATIC.replace(".ends opamp", ""), "no .ends"),
    (SCHEMATIC.replace("xm2 c1n inn tail vss", "xm2 c1n inn tail"), "unreadable device"),
    ("+ w=1u\n" + SCHEMATIC, "continuation"),
    (SCHEMATIC + SCHEMATIC, "defined twice"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(headroom.NetlistError, match=message):
        headroom.find_roles(text)


def test_binary_netlist_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_bytes(b"\x80\xff\x00\x13" * 64)
    with pytest.raises(headroom.NetlistError):
        headroom.read_roles(path)


def test_bench_prints_no_figure_on_a_bad_netlist(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC.replace("xm10 x1p icas c1p", "xm10 c1p icas x1p"))
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path), ("PDK_ROOT", tmp_path)):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SystemExit) as stop:
        headroom.main()
    assert stop.value.code != 0
    out, err = capsys.readouterr()
    assert "margin" not in out and "cascode_p" in err


def figures(low, high):
    """What the headroom deck echoes, with every margin at 50 mV but pair_p_low_tone at 30."""
    values = {"tail_margin_mv": 80.0, "tone_vppd_low": low, "tone_vppd_high": high}
    for group in ("pair", "cascode", "load"):
        for side in ("p", "n"):
            for label in ("low", "high"):
                for when in ("zero", "tone"):
                    values[f"{group}_{side}_{label}_{when}"] = 50.0
    values["pair_p_low_tone"] = 30.0
    return values


def run_main(tmp_path, monkeypatch, values):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)

    class Bench:
        def __init__(self):
            self.netlist = str(netlist)

        def run(self, name, body):
            assert "tone_vppd_low" in body and "tone_vppd_high" in body
            return values

    monkeypatch.setattr(headroom, "Amplifier", Bench)
    return headroom.main()


@pytest.mark.parametrize("low, high", [(0.7912, 0.8087), (0.8087, 0.7912)])
def test_each_tone_under_its_own_name(tmp_path, monkeypatch, capsys, low, high):
    assert run_main(tmp_path, monkeypatch, figures(low, high)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["tone_vppd_low"] == f"{low:.4f}"
    assert printed["tone_vppd_high"] == f"{high:.4f}"
    assert "tone_vppd" not in printed
    assert printed["pair_margin_mv"] == "30.00"


def test_missing_tone_fails(tmp_path, monkeypatch, capsys):
    values = figures(0.8, 0.8)
    del values["tone_vppd_high"]
    with pytest.raises(SystemExit) as stop:
        run_main(tmp_path, monkeypatch, values)
    assert stop.value.code != 0
    out, err = capsys.readouterr()
    assert "tone_vppd" not in out and "tone_vppd_high" in err
