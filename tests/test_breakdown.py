import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import breakdown  # noqa: E402
import filter_model  # noqa: E402
import lowpass  # noqa: E402
from test_model import BUTTERWORTH_HZ, butterworth, with_conveyor  # noqa: E402


def conveyors(biquad):
    return {"pos": biquad.pos, "neg": biquad.neg, "buffer": biquad.buffer}


def test_one_parameter_carries_the_whole_spread():
    ideal = butterworth()
    worse = with_conveyor(ideal, "pos", epsilon=0.05)
    passives = (ideal.passives, ideal.passives)
    reference, table = breakdown.shares(passives, conveyors(worse), conveyors(ideal))
    lowered = filter_model.response_figures(worse, breakdown.FREQUENCY).f3db_hz
    assert reference == pytest.approx(lowered)
    assert table["pos_tracking"] == pytest.approx(BUTTERWORTH_HZ / lowered - 1, rel=2e-2)
    assert table["pos_tracking"] > 0.03
    assert table["all"] == pytest.approx(table["pos_tracking"], rel=1e-9)
    others = [value for name, value in table.items() if name not in ("all", "pos_tracking")]
    assert max(abs(value) for value in others) < 1e-9


def test_the_order_sets_the_sign():
    ideal = butterworth()
    worse = with_conveyor(ideal, "neg", epsilon=0.04)
    passives = (ideal.passives, ideal.passives)
    _, up = breakdown.shares(passives, conveyors(worse), conveyors(ideal))
    _, down = breakdown.shares(passives, conveyors(ideal), conveyors(worse))
    assert up["neg_tracking"] > 0 > down["neg_tracking"]


def test_passives_have_their_own_share():
    ideal = butterworth()
    larger = ideal.passives._replace(c1=ideal.passives.c1 * 1.21, c2=ideal.passives.c2 * 1.21)
    _, table = breakdown.shares((ideal.passives, larger), conveyors(ideal), conveyors(ideal))
    assert table["passives"] == pytest.approx(1 / 1.21 - 1, rel=1e-2)
    assert "buffer_current_gain" not in table


HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear
.temp 27
.param vdd=1.2
"""


@pytest.fixture
def header(tmp_path, monkeypatch):
    path = tmp_path / "header.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    return path


def test_mismatch_header_draws_its_own_seed(header):
    header.write_text(HEADER)
    text = breakdown.mismatch_header(7)
    assert text.count("_mismatch") == 5
    assert "dio_tt\n" in text
    assert "seed=7 method=gear" in text


@pytest.mark.parametrize("text", [HEADER.replace("seed=1 ", ""), HEADER.replace("mos_tt", "nokit_mos")])
def test_mismatch_header_without_seed_or_of_another_kit_fails(header, text):
    header.write_text(text)
    with pytest.raises(lowpass.BenchError):
        breakdown.mismatch_header(7)
