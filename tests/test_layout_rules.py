import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import check_latchup  # noqa: E402
import check_topvia  # noqa: E402
import check_wide_metal  # noqa: E402


def write(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, datatype), box in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def nmos(x, y):
    return [((1, 0), (x, y, x + 2, y + 1))]


def tie(x, y):
    return [((1, 0), (x, y, x + 1, y + 1)), ((14, 0), (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            ((6, 0), (x + 0.4, y + 0.4, x + 0.56, y + 0.56))]


# latch-up distance

def test_latchup_within_reach(tmp_path):
    path = write(tmp_path / "near.gds", nmos(17.8, 0) + tie(-1, 0))
    assert check_latchup.main([str(path)]) == 0
    worst, boxes, _ = check_latchup.check(path)
    assert boxes == []
    # the far edge of the active lies 19.8 um from the tie's near edge
    assert worst == pytest.approx(19.8, abs=0.1)


def test_latchup_a_little_too_far(tmp_path):
    path = write(tmp_path / "far.gds", nmos(18.3, 0) + tie(-1, 0))
    assert check_latchup.main([str(path)]) == 1
    worst, boxes, _ = check_latchup.check(path)
    assert len(boxes) == 1 and worst > 20


def test_latchup_worst_of_two_actives_in_both_orders(tmp_path):
    near, far = nmos(5, 0), nmos(15, 0)
    for shapes in (near + far, far + near):
        path = write(tmp_path / "two.gds", shapes + tie(-1, 0))
        worst, _, _ = check_latchup.check(path)
        assert worst == pytest.approx(17, abs=0.1)


def test_latchup_ignores_wells_and_uncontacted_ties(tmp_path):
    in_well = nmos(40, 0) + [((31, 0), (39, -1, 43, 2))]
    assert check_latchup.main([str(write(tmp_path / "well.gds", nmos(0, 0) + tie(-2, 0) + in_well))]) == 0
    dead_tie = [((1, 0), (-2, 0, -1, 1)), ((14, 0), (-2.2, -0.2, -0.8, 1.2))]
    assert check_latchup.main([str(write(tmp_path / "dead.gds", nmos(0, 0) + dead_tie))]) == 1


def test_latchup_missing_or_empty_layout(tmp_path):
    assert check_latchup.main([str(tmp_path / "missing.gds")]) == 1
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    assert check_latchup.main([str(tmp_path / "garbled.gds")]) == 1
    assert check_latchup.main([str(write(tmp_path / "empty.gds", []))]) == 1
    assert check_latchup.main([str(write(tmp_path / "other.gds", nmos(0, 0) + tie(-2, 0))), "nocell"]) == 1


# wide-metal spacing

def pair(layer, width, run, space, datatype=0):
    return [((layer, datatype), (0, 0, run, width)), ((layer, datatype), (0, width + space, run, 2 * width + space))]


@pytest.mark.parametrize("layer, width, run, space, passes", [
    (8, 0.4, 2, 0.22, True),
    (8, 0.4, 2, 0.21, False),
    (8, 0.3, 2, 0.21, True),
    (8, 0.4, 0.9, 0.21, True),
    (10, 0.5, 2, 0.24, True),
    (10, 0.5, 2, 0.23, False),
    (67, 0.5, 2, 0.23, False),
    (30, 0.39, 2, 0.23, True),
    (50, 11, 12, 0.6, True),
    (50, 11, 12, 0.58, False),
    (50, 11, 9, 0.58, True),
    (134, 6, 60, 5.0, True),
    (134, 6, 60, 4.9, False),
    (134, 6, 45, 4.9, True),
])
def test_wide_metal(tmp_path, layer, width, run, space, passes):
    path = write(tmp_path / "metal.gds", pair(layer, width, run, space))
    assert check_wide_metal.main([str(path)]) == (0 if passes else 1)


def test_wide_metal_narrow_beside_wide_in_both_orders(tmp_path):
    wide = [((10, 0), (0, 0, 5, 1))]
    narrow = [((10, 0), (0, 1.23, 5, 1.43))]
    for shapes in (wide + narrow, narrow + wide):
        found, _ = check_wide_metal.check(write(tmp_path / "mixed.gds", shapes))
        assert [distance for _, distance in found["Metal2 wide"]] == [pytest.approx(0.23)]


def test_wide_metal_notch_of_one_shape(tmp_path):
    arm = [((8, 0), (0, 0, 3, 0.5)), ((8, 0), (0, 0.7, 3, 1.2)), ((8, 0), (2.5, 0, 3, 1.2))]
    found, _ = check_wide_metal.check(write(tmp_path / "notch.gds", arm))
    assert len(found["Metal1 wide"]) >= 1


def test_wide_metal_missing_or_empty_layout(tmp_path):
    assert check_wide_metal.main([str(tmp_path / "missing.gds")]) == 1
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02")
    assert check_wide_metal.main([str(tmp_path / "garbled.gds")]) == 1
    assert check_wide_metal.main([str(write(tmp_path / "empty.gds", []))]) == 1


# TopMetal1 round each TopVia1

def topvia(x, y):
    return [((125, 0), (x, y, x + 0.42, y + 0.42))]


def topmetal(x0, y0, x1, y1):
    return [((126, 0), (x0, y0, x1, y1))]


@pytest.mark.parametrize("metal, passes, found", [
    ((-0.42, -0.42, 0.84, 0.84), True, None),
    ((-0.41, -0.42, 0.84, 0.84), False, 0.41),
    ((-0.42, -0.42, 0.84, 0.83), False, 0.41),
    ((-0.42, -0.42, 0.21, 0.84), False, -0.21),
    ((5.0, 5.0, 6.0, 6.0), False, -check_topvia.RANGE_UM),
])
def test_topvia_enclosure(tmp_path, metal, passes, found):
    path = write(tmp_path / "via.gds", topvia(0, 0) + topmetal(*metal))
    assert check_topvia.main([str(path)]) == (0 if passes else 1)
    count, missed, _ = check_topvia.check(path)
    assert count == 1
    if passes:
        assert missed == []
    else:
        assert [enclosure for _, enclosure in missed] == [pytest.approx(found, abs=0.001)]


def test_topvia_metal_of_two_abutting_boxes(tmp_path):
    # the via straddles the seam of two boxes that together enclose it by 0.42 um
    metal = topmetal(-0.42, -0.42, 0.2, 0.84) + topmetal(0.2, -0.42, 0.84, 0.84)
    assert check_topvia.main([str(write(tmp_path / "seam.gds", topvia(0, 0) + metal))]) == 0


def test_topvia_each_via_its_own_figure_in_both_orders(tmp_path):
    # one via 0.30 um from the metal's right edge, one 0.10 um past its left edge
    near, far = topvia(9.28, 0), topvia(-0.2, 0)
    for vias in (near + far, far + near):
        path = write(tmp_path / "two.gds", vias + topmetal(-0.1, -0.5, 10.0, 1.0))
        _, missed, dbu = check_topvia.check(path)
        figures = sorted((box.left * dbu, enclosure) for box, enclosure in missed)
        assert figures == [(pytest.approx(-0.2), pytest.approx(-0.1, abs=0.001)),
                           (pytest.approx(9.28), pytest.approx(0.3, abs=0.001))]


def test_topvia_missing_or_empty_layout(tmp_path):
    assert check_topvia.main([]) == 2
    assert check_topvia.main([str(tmp_path / "missing.gds")]) == 1
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    assert check_topvia.main([str(tmp_path / "garbled.gds")]) == 1
    assert check_topvia.main([str(write(tmp_path / "empty.gds", topmetal(0, 0, 1, 1)))]) == 1
    assert check_topvia.main([str(write(tmp_path / "other.gds", topvia(0, 0) + topmetal(-1, -1, 2, 2))), "nocell"]) == 1
