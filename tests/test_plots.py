import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

RECORDS = CASES / "plots_records.csv"


def edited(tmp_path, old, new):
    text = RECORDS.read_text()
    assert old in text
    path = tmp_path / "records.csv"
    path.write_text(text.replace(old, new))
    return path


def with_codes(tmp_path, skip=None):
    rows = [f"{corner},fc_model_code{code:02d}_mhz,{12 - 0.25 * code + index}"
            for index, corner in enumerate(plots.CORNERS) for code in range(plots.CODES) if code != skip]
    path = tmp_path / "codes.csv"
    path.write_text("# written by model/records.py from a test\ncorner,figure,value\n" + "\n".join(rows) + "\n")
    return path


# model records


def test_records_read_values_and_missed_points():
    records = plots.read_records(RECORDS)
    assert records.source == "a test"
    assert records.values["tt", "thd_400mvpp_db"] == -48.25
    assert records.missed["slow_cold", "thd_400mvpp_db"] == "the swing leaves the fitted range"


def test_amplitude_series_is_sorted_with_its_misses_apart():
    records = plots.read_records(RECORDS)
    tt = plots.record_series(records, "tt", r"thd_(\d{3})mvpp_db")
    assert tt.points == [(50, -70.5), (200, -55.0), (400, -48.25)]
    assert tt.missed == []
    slow = plots.record_series(records, "slow_cold", r"thd_(\d{3})mvpp_db")
    assert slow.points == [(50, -65.0)]
    assert slow.missed == [400]


def test_frequency_series_reads_megahertz():
    records = plots.read_records(RECORDS)
    tt = plots.record_series(records, "tt", r"thd_(\d{5})khz_db", 1e-3)
    assert tt.points == [(0.5, -58.0)]
    assert tt.missed == [10.0]


def test_corner_without_the_figures_fails():
    records = plots.read_records(RECORDS)
    with pytest.raises(plots.PlotError, match="fast_hot"):
        plots.record_series(records, "fast_hot", r"thd_(\d{5})khz_db", 1e-3)


def test_model_codes_in_code_order(tmp_path):
    records = plots.read_records(with_codes(tmp_path))
    codes = plots.model_codes(records, "slow_cold")
    assert codes[0] == pytest.approx(13.0)
    assert codes[15] == pytest.approx(9.25)


def test_model_with_a_code_short_fails(tmp_path):
    records = plots.read_records(with_codes(tmp_path, skip=7))
    with pytest.raises(plots.PlotError, match="lack codes"):
        plots.model_codes(records, "tt")


@pytest.mark.parametrize("old, new", [
    ("tt,thd_200mvpp_db,-55", "tt,thd_200mvpp_db,-5S"),
    ("tt,thd_200mvpp_db,-55", "tt,thd_200mvpp_db,nan"),
    ("tt,thd_200mvpp_db,-55", "tt,thd_200mvpp_db"),
    ("tt,thd_200mvpp_db,-55", "typical,thd_200mvpp_db,-55"),
    ("tt,thd_200mvpp_db,-55", "tt,thd_050mvpp_db,-55"),
    ("corner,figure,value", "corner,value,figure"),
    ("# written", "written"),
])
def test_garbled_records_fail(tmp_path, old, new):
    with pytest.raises(plots.PlotError):
        plots.read_records(edited(tmp_path, old, new))


def test_missing_records_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no model records"):
        plots.read_records(tmp_path / "records.csv")


def test_trim_plot_fails_on_garbled_records_that_exist(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.trim_plot(tmp_path, edited(tmp_path, "-48.25", "x"), "a test", tmp_path / "trim.png")


# run records


def write_run(folder, log, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    (folder / "psrr.txt").write_text(text)


def psrr_text(rejection_db):
    names = ["v(out)", "v(vdd)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for hz, value in zip((1e3, 1e5, 1e8), rejection_db):
        numbers = [hz, -(10 ** (-value / 20)), 0, 1, 0] + [0] * 8
        lines.append(" ".join(f"{number:.10e}" for number in numbers))
    return "\n".join(lines) + "\n"


def test_psrr_record_reads_rejection(tmp_path):
    write_run(tmp_path / "tt", "code = 7\npsrr_worst_db = 20\n", psrr_text((40, 30, 20)))
    frequency, rejection = plots.psrr_record(tmp_path, "tt")
    assert frequency.tolist() == [1e3, 1e5, 1e8]
    assert rejection == pytest.approx(np.array([40, 30, 20]))


def test_unfinished_or_garbled_run_fails(tmp_path):
    write_run(tmp_path / "tt", "code = 7\n", psrr_text((40, 30, 20)))
    with pytest.raises(plots.PlotError, match="did not finish"):
        plots.psrr_record(tmp_path, "tt")
    write_run(tmp_path / "slow_cold", "psrr_worst_db = 20\n", psrr_text((40, 30, 20)).replace("e+05", "e+0S"))
    with pytest.raises(plots.PlotError):
        plots.psrr_record(tmp_path, "slow_cold")
    with pytest.raises(plots.PlotError, match="no log"):
        plots.psrr_record(tmp_path, "fast_hot")
    with pytest.raises(plots.PlotError, match="no log"):
        plots.step_record(tmp_path, "fast_hot")


def test_chosen_code_needs_exactly_one(tmp_path):
    write_run(tmp_path / "tt", "code = 7\n", "")
    assert plots.chosen_code(tmp_path, "tt") == 7
    write_run(tmp_path / "slow_cold", "code = 7\ncode = 8\n", "")
    with pytest.raises(plots.PlotError):
        plots.chosen_code(tmp_path, "slow_cold")


def test_absent_layout_is_skipped(tmp_path, capsys):
    assert plots.layout_plot(tmp_path / "filter_core.gds", "filter_core", "a test", tmp_path / "layout.png") is False
    assert "no layout plot" in capsys.readouterr().out
    assert not (tmp_path / "layout.png").exists()


def small_layout(path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("filter_core")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 20000, 10000))
    layout.write(str(path))


def test_layout_is_drawn_at_its_size(tmp_path):
    small_layout(tmp_path / "filter_core.gds")
    assert plots.layout_plot(tmp_path / "filter_core.gds", "filter_core", "a test", tmp_path / "layout.png") is True
    image = plots.plt.imread(tmp_path / "layout.png")
    assert image.shape[:2] == (360, 600)


def test_layout_without_its_cell_fails(tmp_path):
    small_layout(tmp_path / "filter_core.gds")
    with pytest.raises(plots.PlotError, match="no cell"):
        plots.layout_plot(tmp_path / "filter_core.gds", "conveyor_lowpass", "a test", tmp_path / "layout.png")
