import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import headroom  # noqa: E402
import lowpass  # noqa: E402

CELL = """* a conveyor
.subckt part y x vdd vss
XT1 g g y vss sg13_lv_nmos w=16u l=1u ng=4 $ diode
XT4 d4 d4 vdd vdd sg13_lv_pmos w=320u l=0.26u ng=32
XC1 x vss cap_cmim w=10u l=10u
XR1 x y vss rppd w=4u l=10u
* XT9 d g s b sg13_lv_nmos w=1u l=1u
.ends
"""


def test_every_transistor_and_nothing_else():
    assert headroom.transistors(CELL) == [("xt1", "nmos"), ("xt4", "pmos")]


SCHEMATIC_CORE = """.subckt filter_core in v2 t3 t2 t1 t0 vbn vbp vbpc vdd vss
Xlossy in v1 v2 t3 t2 t1 t0 vbn vbp vbpc vdd vss integrator_lossy
Xintegrator in v1 v2 t3 t2 t1 t0 vbn vbp vbpc vdd vss integrator
.ends
"""

# fingers of ccii_pos's T2 and T4, an off dummy, a shorted dummy and a switch, as Magic writes them
EXTRACTED_CORE = """.subckt filter_core in v2 t3 t2 t1 t0 vbn vbp vbpc vdd vss
X0 xlossy_xconveyor_d4 xlossy_xconveyor_g xlossy_x1 vss sg13_lv_nmos w=4u l=1u
X1 xlossy_x1 xlossy_xconveyor_g xlossy_xconveyor_d4 vss sg13_lv_nmos w=4u l=1u
X2 vdd xlossy_xconveyor_d4 xlossy_xconveyor_d4 vdd sg13_lv_pmos w=10u l=0.26u
X3 xlossy_x1 vss vss vss sg13_lv_nmos w=4u l=1u
X4 vss vss vss vss sg13_lv_nmos w=8u l=2u
X5 xlossy_xc1_n0 t0 in vss sg13_lv_nmos w=10u l=0.13u
Cw0 v1 vss 1e-13
.ends
"""


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    path.write_text(SCHEMATIC_CORE)
    return path


def test_drawn_fingers_take_their_schematic_names(netlist):
    netlist.write_text(EXTRACTED_CORE)
    lines, names = headroom.margins()
    assert "m_pos_xt2_x0" in names and "m_pos_xt2_x1" in names and "m_pos_xt4_x2" in names
    assert not any(name.startswith("m_pos_xt2") and name.endswith(("x3", "x4", "x5")) for name in names)
    assert "m_buffer_xi1" in names and "m_neg_xt23" not in names
    assert any("@n.xdut.xcore.x0.nsg13_lv_nmos[vds]" in save for save, _ in lines)


def test_a_drawn_device_without_a_schematic_device_fails(netlist):
    netlist.write_text(EXTRACTED_CORE.replace("X0 xlossy_xconveyor_d4 xlossy_xconveyor_g", "X0 xlossy_xconveyor_d4 xlossy_xconveyor_d5"))
    with pytest.raises(lowpass.BenchError):
        headroom.margins()


def test_every_cell_is_counted(netlist):
    lines, names = headroom.margins()
    assert "m_neg_xt23" in names
    assert "m_bias_xm2" in names
    assert "m_buffer_xi1" in names
    assert len(names) == len(set(names)) == len(lines)
    assert not any("xs0" in name for name in names)


def test_a_cell_without_transistors_fails(netlist, monkeypatch):
    monkeypatch.setitem(headroom.INSTANCES, "bias", ("xdut.xbias", "trim_bank_missing"))
    with pytest.raises(OSError):
        headroom.margins()


def test_empty_cell_fails(netlist, monkeypatch, tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "empty.spice").write_text(".subckt empty a\n.ends\n")
    monkeypatch.setattr(lowpass, "ROOT", tmp_path)
    monkeypatch.setattr(headroom, "INSTANCES", {"empty": ("xdut.xempty", "empty")})
    with pytest.raises(lowpass.BenchError):
        headroom.margins()
