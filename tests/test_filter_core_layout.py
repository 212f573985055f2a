import shutil
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "design"))

import filter_core  # noqa: E402
import trim_bank  # noqa: E402


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no subckt {name} in {path}")


def covered(cell, label):
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (label.layer, 0) and polygon.contain(label.origin):
            return True
    return False


def test_bank_follows_generator():
    assert filter_core.FIXED_UNITS == trim_bank.FIXED_UNITS
    assert filter_core.FIXED_SIDE == trim_bank.FIXED_SIDE_UM
    assert filter_core.BIT_SIDES == tuple(trim_bank.side(bit) for bit in range(4))
    assert filter_core.BIT_UNITS == (1, 2, 4, 8)


def test_circuit_check_accepts_project():
    filter_core.check_circuits(str(ROOT))


def copy_circuits(tmp_path):
    shutil.copytree(ROOT / "circuits", tmp_path / "circuits")
    return tmp_path / "circuits"


def test_circuit_check_refuses_other_unit_side(tmp_path):
    circuits = copy_circuits(tmp_path)
    bank = circuits / "trim_bank.spice"
    side = "%gu" % trim_bank.side(3)
    bank.write_text(bank.read_text().replace(f"w={side} l={side}", "w=15.9u l=15.9u", 1))
    with pytest.raises(SystemExit):
        filter_core.check_circuits(str(tmp_path))


def test_circuit_check_refuses_other_resistor(tmp_path):
    circuits = copy_circuits(tmp_path)
    lossy = circuits / "integrator_lossy.spice"
    lossy.write_text(lossy.read_text().replace("XR1C r1b in", "XR1C r1b x1", 1))
    with pytest.raises(SystemExit):
        filter_core.check_circuits(str(tmp_path))


def test_circuit_check_needs_every_file(tmp_path):
    circuits = copy_circuits(tmp_path)
    (circuits / "integrator.spice").unlink()
    with pytest.raises(OSError):
        filter_core.check_circuits(str(tmp_path))


def test_core_labels_every_port_on_metal(tmp_path):
    target = tmp_path / "filter_core.gds"
    assert filter_core.main([str(target)]) == 0
    library = gdstk.read_gds(str(target))
    names = [cell.name for cell in library.cells]
    assert len(names) == len(set(names))
    top = library.top_level()
    assert [cell.name for cell in top] == ["filter_core"]
    labels = {label.text: label for label in top[0].labels}
    assert sorted(labels) == sorted(subckt_ports(ROOT / "circuits" / "filter_core.spice", "filter_core"))
    for name, label in labels.items():
        assert covered(top[0], label), name


def test_one_klayout_run_holds_every_device():
    library = gdstk.Library("filter_core", unit=1e-6, precision=1e-9)
    filter_core.draw_filter_core(library)
    listed = {filter_core.pcell_name(kind, params)
              for kind, params in filter_core.pos_devices() + filter_core.neg_devices() + filter_core.passive_devices()}
    drawn = {cell.name for cell in library.cells if not cell.references}
    assert len(drawn) > 40
    assert drawn <= listed


def test_entry_script_needs_a_target():
    assert filter_core.main([]) == 2
