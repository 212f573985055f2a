import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
import noise_devices  # noqa: E402
from measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BAND = (100e3, 20e6)
ROOT_BAND = math.sqrt(20e6 - 100e3)
TRANSISTOR = "n.xdut.xcore.xlossy.xconveyor.xt4.nsg13_lv_pmos"
CAPACITOR = "r.xdut.xcore.xlossy.xc1.xc0a.r1"


# ascii raw files

def test_read_raw_case():
    plot = measure.read_ascii_raw(CASES / "noise_devices.raw")
    assert plot.names[0] == "frequency"
    assert plot.values.shape == (8, 5)
    assert plot.values[0] == pytest.approx([1e5, 1e6, 1e7, 2e7, 2.5e7])
    assert plot.values[plot.names.index("onoise_spectrum")] == pytest.approx(np.full(5, 5e-8))


@pytest.mark.parametrize("name", ["noise_devices_garbled.raw", "noise_devices_short.raw", "noise_devices_missing.raw"])
def test_bad_raw_fails(name):
    with pytest.raises(MeasurementError):
        measure.read_ascii_raw(CASES / name)


def test_complex_raw_fails(tmp_path):
    text = (CASES / "noise_devices.raw").read_text().replace("Flags: real", "Flags: complex")
    (tmp_path / "complex.raw").write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_ascii_raw(tmp_path / "complex.raw")


# device noise

def test_device_totals_of_flat_densities():
    plot = measure.read_ascii_raw(CASES / "noise_devices.raw")
    devices = measure.device_noise(plot, *BAND)
    assert set(devices) == {TRANSISTOR, CAPACITOR}
    assert devices[TRANSISTOR] == pytest.approx(3e-8 * ROOT_BAND, rel=1e-9)
    assert devices[CAPACITOR] == pytest.approx(4e-8 * ROOT_BAND, rel=1e-9)
    assert measure.spectrum_noise(plot, *BAND) == pytest.approx(5e-8 * ROOT_BAND, rel=1e-9)


def test_device_listed_twice_fails():
    plot = measure.read_ascii_raw(CASES / "noise_devices.raw")
    names = list(plot.names)
    names[6] = "onoise_" + TRANSISTOR
    with pytest.raises(MeasurementError):
        measure.device_noise(measure.RawPlot(names, plot.values), *BAND)


def test_plot_without_devices_fails():
    plot = measure.read_ascii_raw(CASES / "noise_devices.raw")
    keep = [0, 1, 7]
    with pytest.raises(MeasurementError):
        measure.device_noise(measure.RawPlot([plot.names[i] for i in keep], plot.values[keep]), *BAND)


# groups and ranking

def test_groups_add_power_by_longest_prefix():
    contributions = {
        TRANSISTOR: 3.0,
        "n.xdut.xcore.xlossy.xconveyor.xt6.nsg13_lv_pmos": 4.0,
        CAPACITOR: 1.0,
        "rsource": 2.0,
        "n.xdut.xspare.xt1.nsg13_lv_nmos": 5.0,
    }
    groups = measure.noise_groups(contributions, noise_devices.GROUPS)
    assert groups["ccii_pos"] == pytest.approx(5.0)
    assert groups["trim_banks"] == pytest.approx(1.0)
    assert groups["source"] == pytest.approx(2.0)
    assert groups["other"] == pytest.approx(5.0)
    assert groups["ccii_neg"] == 0.0

    nested = measure.noise_groups({TRANSISTOR: 3.0}, {"core": ["xdut.xcore"], "lossy": ["xdut.xcore.xlossy"]})
    assert nested == {"core": 0.0, "lossy": 3.0, "other": 0.0}


def test_largest_in_either_order():
    forward = {"a": 1.0, "b": 3.0, "c": 2.0}
    backward = dict(reversed(list(forward.items())))
    for contributions in (forward, backward):
        assert measure.largest(contributions, 2) == [("b", 3.0), ("c", 2.0)]
    assert measure.largest({"b": 1.0, "a": 1.0}, 1) == [("a", 1.0)]
    with pytest.raises(MeasurementError):
        measure.largest({"a": float("nan")}, 1)


def test_short_names():
    assert noise_devices.short_name(TRANSISTOR) == "ccii_pos.xt4"
    assert noise_devices.short_name(CAPACITOR) == "trim_banks.xc1.xc0a"
    assert noise_devices.short_name("n.xdut.xcore.xintegrator.xr2.nr1") == "resistors.xr2"
    assert noise_devices.short_name("rsource") == "rsource"
