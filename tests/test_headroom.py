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


def test_every_cell_is_counted():
    lines, names = headroom.margins()
    assert "m_neg_xt3p" in names
    assert "m_bias_xm2" in names
    assert "m_buffer_xi1" in names
    assert len(names) == len(set(names)) == len(lines)
    assert not any("xs0" in name for name in names)


def test_a_cell_without_transistors_fails(monkeypatch):
    monkeypatch.setitem(headroom.INSTANCES, "bias", ("xdut.xbias", "trim_bank_missing"))
    with pytest.raises(OSError):
        headroom.margins()


def test_empty_cell_fails(monkeypatch, tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "empty.spice").write_text(".subckt empty a\n.ends\n")
    monkeypatch.setattr(lowpass, "ROOT", tmp_path)
    monkeypatch.setattr(headroom, "INSTANCES", {"empty": ("xdut.xempty", "empty")})
    with pytest.raises(lowpass.BenchError):
        headroom.margins()
