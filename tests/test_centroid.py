from pathlib import Path

import klayout.db as db
import pytest

import centroid

GDS = Path(__file__).resolve().parent.parent / "build" / "layout" / "odec_core.gds"


def device(layout, name, width, height):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, width, height))
    return cell


def place(parent, child, x, y, name):
    instance = parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    instance.set_property(1, name)


SMALL = {"units": {"xm1": 2, "xm2": 2, "xl0u": 1}, "trims": 1, "sources": {"xt2": 1, "xt1": 2, "xt0": 2, "xu8": 2}, "pairs": 1}
# trim group pieces, left to right as drawn: (name, width, height)
PIECES = [("xu8ab", 1.7, 5.2), ("xt0ab", 1.7, 5.5), ("xt1a", 1.0, 5.5), ("xt2", 1.0, 5.6), ("xt1b", 1.0, 5.5),
          ("xt0cd", 1.7, 5.5), ("xu8cd", 1.7, 5.2)]


def small_core(tmp_path, units=None, pair_shift=0.0, trim_shift=0.0, pair=True, pieces=PIECES):
    """A 3 by 2 array of two cells and a dummy ring, one switch pair and one trim group."""
    layout = db.Layout()
    top = layout.create_cell("top")
    unit = device(layout, "unit", 1.0, 2.0)
    units = units or {(0, 0): "xm1.xu1", (2, 1): "xm1.xu2", (2, 0): "xm2.xu1", (0, 1): "xm2.xu2", (1, 0): "xl0u1"}
    for column in range(-1, 4):
        for row in range(-1, 3):
            name = units.get((column, row), f"dummy.{column}.{row}")
            place(top, unit, 2.0 * column, 3.0 * row, name)
    if pair:
        cell = layout.create_cell("pair")
        half, full = device(layout, "half", 2.0, 1.0), device(layout, "full", 4.0, 1.0)
        place(cell, half, 0.0, 0.0, "xsp_a")
        place(cell, full, 2.5, 0.0, "xsn")
        place(cell, half, 7.0 + pair_shift, 0.0, "xsp_b")
        place(top, cell, 0.0, 20.0, "pair1")
    group = layout.create_cell("group")
    x = 0.0
    for name, width, height in pieces:
        shift = trim_shift if name == "xt1b" else 0.0
        place(group, device(layout, name, width, height), x + shift, -height / 2, name)
        x += width + 0.6
    place(top, group, -20.0, 0.0, "xm1")
    path = tmp_path / "small.gds"
    layout.write(str(path))
    return centroid.placements(str(path))


def test_small_core_is_centred(tmp_path):
    assert centroid.check(small_core(tmp_path), SMALL) == []


def test_exchanged_units_are_caught(tmp_path):
    units = {(0, 0): "xm2.xu1", (2, 1): "xm1.xu2", (2, 0): "xm1.xu1", (0, 1): "xm2.xu2", (1, 0): "xl0u1"}
    failures = centroid.check(small_core(tmp_path, units), SMALL)
    assert any("units of xm1" in line for line in failures)
    assert any("units of xm2" in line for line in failures)


def test_single_unit_off_the_centre_column_is_caught(tmp_path):
    units = {(0, 0): "xm1.xu1", (2, 1): "xm1.xu2", (2, 0): "xm2.xu1", (0, 1): "xm2.xu2", (0, 2): "xl0u1"}
    failures = centroid.check(small_core(tmp_path, units), SMALL)
    assert failures == ["units of xl0u: centroid -2.000, +4.500 um from the array centre"]


def test_moved_pair_half_is_caught(tmp_path):
    failures = centroid.check(small_core(tmp_path, pair_shift=0.4), SMALL)
    assert failures == ["switch pair pair1: OUTP half +0.200, +0.000 um from the OUTN half"]


def test_moved_trim_half_is_caught(tmp_path):
    failures = centroid.check(small_core(tmp_path, trim_shift=0.2), SMALL)
    assert "trim source xm1/xt1: centroid +0.071, +0.000 um from the common centre" in failures


def test_missing_sign_piece_is_caught(tmp_path):
    pieces = [piece for piece in PIECES if piece[0] != "xu8cd"]
    failures = centroid.check(small_core(tmp_path, pieces=pieces), SMALL)
    assert "trim source xm1/xu8: 1 of 2 pieces found" in failures


def test_missing_trim_group_is_caught(tmp_path):
    failures = centroid.check(small_core(tmp_path, pieces=[]), SMALL)
    assert failures == ["trim sources in 0 groups, 1 expected"]


def test_known_offset_of_a_moved_unit(tmp_path):
    units = {(0, 0): "xm1.xu1", (2, 1): "xm1.xu2", (2, 0): "xm2.xu1", (0, 1): "xm2.xu2", (1, 0): "xl0u1"}
    units[(3, 1)] = units.pop((2, 1))
    failures = centroid.check(small_core(tmp_path, units), SMALL)
    assert failures == ["units of xm1: centroid +1.000, +0.000 um from the array centre"]


def test_missing_cell_is_caught(tmp_path):
    units = {(0, 0): "xm1.xu1", (2, 1): "xm1.xu2", (1, 0): "xl0u1"}
    assert centroid.check(small_core(tmp_path, units), SMALL) == ["units of xm2: 0 found, 2 expected"]


def test_missing_switch_pair_is_caught(tmp_path):
    assert centroid.check(small_core(tmp_path, pair=False), SMALL) == ["0 switch pairs, 1 expected"]


def test_unreadable_layout_fails(tmp_path, capsys):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"this is no layout")
    assert centroid.main(str(path)) == 2
    assert "cannot read the layout" in capsys.readouterr().out
    assert centroid.main(str(tmp_path / "absent.gds")) == 2


def test_drawn_core_is_centred():
    if not GDS.exists():
        pytest.fail(f"{GDS} is not built: make layout")
    assert centroid.check(centroid.placements(str(GDS))) == []
