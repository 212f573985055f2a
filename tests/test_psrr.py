import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import lowpass  # noqa: E402
import measure  # noqa: E402
import psrr  # noqa: E402

FREQUENCY = np.logspace(3, 8, 201)


def run_divider(tmp_path, code):
    # the bench's own supply and control lines around a divider of known rejection
    text = (ROOT / "benches" / "psrr.sp").read_text()
    text = text.replace(".include $ROOT/benches/fixture.inc", (CASES / "psrr_divider.inc").read_text())
    text = text.replace(".param code=7", f".param code={code}")
    (tmp_path / "psrr.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "psrr.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return measure.read_wrdata(tmp_path / "psrr.txt", psrr.COLUMNS)


def test_divider_reads_its_ratio_and_pole(tmp_path):
    record = run_divider(tmp_path, 6)
    psrr.check_trim_pins(record, 6)
    figures = psrr.psrr_figures(record.scale, record.vectors["v(out)"], record.vectors["v(vdd)"])
    assert figures["psrr_1khz_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert figures["psrr_1mhz_db"] == pytest.approx(20 * math.log10(4) + 10 * math.log10(2), abs=0.02)
    assert figures["psrr_10mhz_db"] == pytest.approx(20 * math.log10(4) + 10 * math.log10(101), abs=0.05)
    assert figures["psrr_worst_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert figures["psrr_worst_mhz"] == pytest.approx(1e-3)


def test_trim_pins_of_another_code_fail(tmp_path):
    record = run_divider(tmp_path, 6)
    with pytest.raises(lowpass.BenchError):
        psrr.check_trim_pins(record, 9)


def test_gain_and_loss_keep_their_sign():
    supply = np.ones_like(FREQUENCY, dtype=complex)
    quiet = psrr.psrr_figures(FREQUENCY, 0.1j * supply, supply)
    loud = psrr.psrr_figures(FREQUENCY, -2 * supply, supply)
    assert quiet["psrr_100khz_db"] == pytest.approx(20.0)
    assert loud["psrr_100khz_db"] == pytest.approx(-20 * math.log10(2))


def test_supply_level_divides_out():
    supply = np.full_like(FREQUENCY, 0.5, dtype=complex)
    figures = psrr.psrr_figures(FREQUENCY, 0.05 * supply, supply)
    assert figures["psrr_1mhz_db"] == pytest.approx(20 * math.log10(20))


@pytest.mark.parametrize("dip_hz", [2e3, 5e7])
def test_worst_is_found_at_either_end(dip_hz):
    # a rejection of 60 dB with a 40 dB notch in it
    rejection = 60 - 20 * np.exp(-((np.log10(FREQUENCY) - np.log10(dip_hz)) ** 2) / 0.01)
    out = 10 ** (-rejection / 20)
    figures = psrr.psrr_figures(FREQUENCY, out, np.ones_like(out))
    assert figures["psrr_worst_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["psrr_worst_mhz"] == pytest.approx(dip_hz / 1e6, rel=0.03)


def test_short_sweep_fails():
    inside = FREQUENCY <= 1e7
    ones = np.ones(np.count_nonzero(inside))
    with pytest.raises(measure.MeasurementError):
        psrr.psrr_figures(FREQUENCY[inside], 0.01 * ones, ones)


def test_quiet_supply_fails():
    out = np.full_like(FREQUENCY, 1e-3)
    with pytest.raises(measure.MeasurementError, match="no ac"):
        psrr.psrr_figures(FREQUENCY, out, np.zeros_like(out))


def test_value_that_is_not_finite_fails():
    out = np.full_like(FREQUENCY, 1e-3)
    out[50] = np.nan
    with pytest.raises(measure.MeasurementError):
        psrr.psrr_figures(FREQUENCY, out, np.ones_like(out))


def test_garbled_or_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "psrr_garbled.txt", psrr.COLUMNS)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "psrr.txt", psrr.COLUMNS)
