import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bank_hot  # noqa: E402
import budget_model  # noqa: E402
import lowpass  # noqa: E402
import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DECK = "t\n.control\nforeach k 0 1\n  op\n  * switches\n  ac lin 1 10meg 10meg\n  * bits\nend\n.endc\n"


def bits(name="bank_trim.spice"):
    return bank_hot.bank_bits(budget_model.read_subcircuits((CASES / name).read_text()))


# open switch current

def test_open_switch_current_of_a_conductance():
    assert measure.open_switch_current(1e-6, 0, 0, 0, 10e6, 1.0, 0.0) == pytest.approx(1e-6, rel=1e-12)
    assert measure.open_switch_current(1e-6, 0, 0, 0, 10e6, 0.3 + 0.4j, 0.0) == pytest.approx(0.5e-6, rel=1e-12)


def test_open_switch_current_adds_capacitance_and_transconductance():
    capacitive = measure.open_switch_current(0, 0, 0, 1e-15, 10e6, 1.0, 0.0)
    assert capacitive == pytest.approx(2 * math.pi * 1e7 * 1e-15, rel=1e-12)
    assert measure.open_switch_current(0, 2e-9, -1e-9, 0, 10e6, 0.2, 0.5j) == pytest.approx(1.5e-9, rel=1e-12)


def test_open_switch_current_in_either_direction():
    forward = measure.open_switch_current(1e-9, 3e-10, 1e-10, 2e-18, 10e6, 0.9 - 0.1j, 0.2j)
    backward = measure.open_switch_current(1e-9, 3e-10, 1e-10, 2e-18, 10e6, 0.2j, 0.9 - 0.1j)
    assert forward == pytest.approx(backward, rel=1e-12)
    with pytest.raises(MeasurementError):
        measure.open_switch_current(float("nan"), 0, 0, 0, 10e6, 1.0, 0.0)
    with pytest.raises(MeasurementError):
        measure.open_switch_current(1e-9, 0, 0, 0, 10e6, complex("nan"), 0.0)


# worst open bit

def uniform(value):
    return {code: [value] * 4 for code in range(16)}


def test_open_bit_ratios_pick_the_worst_code_in_either_order():
    closed = uniform(2.0)
    for first, second in ((0.04, 0.01), (0.01, 0.04)):
        currents = uniform(0.0)
        currents[2][0] = first
        currents[6][0] = second
        worst = measure.open_bit_ratios(currents, closed)
        assert worst[0] == (pytest.approx(0.02), 2 if first > second else 6)
        assert worst[1][0] == 0.0


def test_open_bit_ratios_use_the_closed_code():
    closed = uniform(1.0)
    closed[1][0] = 4.0
    currents = uniform(0.0)
    currents[0][0] = 0.02
    currents[2][0] = 0.02
    worst = measure.open_bit_ratios(currents, closed)
    assert worst[0] == (pytest.approx(0.02), 2)


def test_open_bit_ratios_need_every_code():
    currents = uniform(0.01)
    del currents[15]
    with pytest.raises(MeasurementError):
        measure.open_bit_ratios(currents, uniform(1.0))
    with pytest.raises(MeasurementError):
        measure.open_bit_ratios(uniform(0.01), uniform(0.0))
    with pytest.raises(MeasurementError):
        measure.open_bit_ratios(uniform(float("nan")), uniform(1.0))


# bank netlist and deck

def test_bank_bits_follow_the_pins():
    found = bits()
    assert [bit.switch for bit in found] == ["xs0", "xs1", "xs2", "xs3"]
    assert [bit.node for bit in found] == ["n0", "n1", "n2", "n3"]
    assert [bit.capacitor for bit in found] == ["xc1", "xc2", "xc3", "xc4"]
    assert {bit.kind for bit in found} == {"sg13_lv_nmos"}


@pytest.mark.parametrize("name", ["bank_trim_reversed.spice", "bank_trim_open.spice"])
def test_bank_bits_refuse_a_broken_bank(name):
    with pytest.raises(lowpass.BenchError):
        bits(name)


def test_fill_puts_every_switch_and_bit_in_the_deck():
    text = bank_hot.fill(DECK, bits())
    assert text.count("  echo switch $k ") == 8
    assert "  let sw_gds = @n.xdut.xcore.xintegrator.xc2.xs3.nsg13_lv_nmos[gds]\n" in text
    assert "  let sw_cap = @c.xdut.xcore.xlossy.xc1.xc1.c1[capacitance]\n" in text
    assert "v(xdut.xcore.xlossy.xc1.xc4.1)" in text
    assert "v(0)" not in text
    with pytest.raises(lowpass.BenchError):
        bank_hot.fill(DECK.replace("  * bits\n", ""), bits())


def test_switch_values_need_every_reading():
    lines = [f"switch {code} {bank} {bit} 1e-9 2e-10 3e-11 -1e-21 -1e-21 0.31 3.8e-13"
             for code in range(16) for bank in bank_hot.BANKS for bit in range(4)]
    values = bank_hot.switch_values("\n".join(lines))
    assert values[15, "integrator", 3]["gds"] == 1e-9
    assert values[0, "lossy", 0]["node"] == 0.31
    with pytest.raises(lowpass.BenchError):
        bank_hot.switch_values("\n".join(lines[:-1]))
    with pytest.raises(lowpass.BenchError):
        bank_hot.switch_values("\n".join(lines).replace("0.31", "$&sw_node", 1))
