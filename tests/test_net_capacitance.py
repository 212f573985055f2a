import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import net_capacitance  # noqa: E402

NETLIST = """* test, extracted by Magic
.subckt core v1 v2 vss
X0 v2 vss cap_cmim l=15u w=15u
Cw0 v2 vss 2e-13
Cw1 v1 v2 3.0f
Cw2 n3 v2 12e-15
Cw3 v2 vss 50f
.ends
"""


def test_known_totals_in_farads_and_suffixes():
    pairs = net_capacitance.couplings(NETLIST.splitlines())
    row = net_capacitance.summary(pairs, "v2")
    assert row["total"] == pytest.approx(265e-15)
    assert row["ground"] == pytest.approx(250e-15)
    assert row["largest"] == "n3"
    assert row["largest_value"] == pytest.approx(12e-15)
    assert net_capacitance.summary(pairs, "v1")["total"] == pytest.approx(3e-15)


@pytest.mark.parametrize("order", [("n3 v2 12f", "v1 v2 3f"), ("v1 v2 3f", "n3 v2 12f")])
def test_largest_coupling_in_both_orders(order):
    lines = [f"C{index} {text}" for index, text in enumerate(order)]
    row = net_capacitance.summary(net_capacitance.couplings(lines), "v2")
    assert (row["largest"], row["largest_value"]) == ("n3", pytest.approx(12e-15))


def test_ground_is_left_out_of_the_largest():
    row = net_capacitance.summary(net_capacitance.couplings(["C0 a vss 9f", "C1 a b 1f"]), "a")
    assert row["largest"] == "b"
    assert row["ground"] == pytest.approx(9e-15)


@pytest.mark.parametrize("lines", [["C0 v2 vss"], ["C0 v2 vss twelve"], ["C0 v2 vss -1f"], ["X0 a b cap_cmim"]])
def test_garbled_netlists_fail(lines):
    with pytest.raises(net_capacitance.NetlistError):
        net_capacitance.couplings(lines)


def test_missing_net_fails():
    with pytest.raises(net_capacitance.NetlistError):
        net_capacitance.summary(net_capacitance.couplings(["C0 a vss 1f"]), "v2")


def test_command_reports_and_fails(tmp_path, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST)
    assert net_capacitance.main([str(netlist), "v2", "v1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[:3] == ["v2", "265.0", "250.0"]
    assert net_capacitance.main([str(netlist), "v9"]) == 1
    assert net_capacitance.main([str(tmp_path / "none.spice"), "v2"]) == 1
    assert net_capacitance.main([str(netlist)]) == 2
