import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import records  # noqa: E402


def write_logs(folder, extra="", thd="-52.5"):
    for index, corner in enumerate(records.CORNERS):
        lines = ["point at 27 C", f"code = {6 + index}", f"thd_db = {thd}", "thd_400mvpp_db = -30.25", extra]
        lines += [f"fc_model_code{code:02d}_mhz = {13.5 - 0.25 * code + index}" for code in range(records.CODES)]
        (folder / corner).mkdir(parents=True, exist_ok=True)
        (folder / corner / "command.log").write_text("\n".join(lines) + "\n")


def test_records_collect_every_corner(tmp_path):
    write_logs(tmp_path, extra="record thd_10000khz_db missed: the sweep does not cover it")
    output = tmp_path / "records.csv"
    assert records.main([str(tmp_path), str(output), "a test"]) == 0
    lines = output.read_text().splitlines()
    assert lines[0] == "# written by model/records.py from a test"
    rows = {(row["corner"], row["figure"]): row["value"] for row in csv.DictReader(lines[1:])}
    assert rows[("slow_cold", "code")] == "7"
    assert float(rows[("fast_hot", "fc_model_code15_mhz")]) == pytest.approx(11.75)
    assert float(rows[("tt", "thd_400mvpp_db")]) == pytest.approx(-30.25)
    assert rows[("tt", "thd_10000khz_db")].startswith("missed: the sweep")


def test_records_fail_on_missing_or_garbled_logs(tmp_path):
    assert records.main([str(tmp_path), str(tmp_path / "out.csv"), "a test"]) == 1
    write_logs(tmp_path, thd="abc")
    assert records.main([str(tmp_path), str(tmp_path / "out.csv"), "a test"]) == 1
    write_logs(tmp_path)
    log = tmp_path / "tt" / "command.log"
    log.write_text(log.read_text().replace("fc_model_code07_mhz", "fc_code07"))
    assert records.main([str(tmp_path), str(tmp_path / "out.csv"), "a test"]) == 1
