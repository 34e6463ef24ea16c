import os
import subprocess
import sys

import pytest

import merge_fingers

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CASE = os.path.join(ROOT, "tests", "cases", "fingers.spice")


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            params = dict(item.split("=") for item in fields[6:])
            found[tuple(fields[1:5]), round(merge_fingers.number(params["w"]) * 1e9)] = {key: merge_fingers.number(value) for key, value in params.items()
                                         if key != "pre_layout"}
    return found


def test_fingers_merge_with_their_areas():
    merged, counts = merge_fingers.merge(open(CASE).read())
    assert counts == (5, 3)
    found = devices(merged)
    pair = found[("OUT", "G", "SRC", "VSS"), 2000]
    assert pair["m"] == 2 and pair["w"] == pytest.approx(2e-6)
    # the second finger is turned, so its source area counts as the group's drain area
    assert pair["ad"] == pytest.approx(3e-12) and pair["as"] == pytest.approx(2.5e-12)
    assert pair["pd"] == pytest.approx(7e-6) and pair["ps"] == pytest.approx(7e-6)


def test_other_width_stays_apart():
    found = devices(merge_fingers.merge(open(CASE).read())[0])
    assert found[("OUT", "G", "SRC", "VSS"), 1000]["m"] == 1


def test_shorted_dummy_dropped_and_edge_dummy_kept():
    merged = merge_fingers.merge(open(CASE).read())[0]
    found = devices(merged)
    assert not [key for key in found if key[0] == ("VSS", "VSS", "VSS", "VSS")]
    assert found[("SRC", "VSS", "VSS", "VSS"), 5000]["m"] == 1


def test_capacitors_pass_unchanged():
    merged = merge_fingers.merge(open(CASE).read())[0]
    assert "Cw0 OUT VSS 1.5e-15" in merged and "Cw1 SRC G 2e-16" in merged
    assert ".subckt small OUT SRC G VSS" in merged and ".ends small" in merged


def test_fingers_without_areas_stay_apart_from_sized_ones():
    text = ("X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u\n"
            "X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=1u l=0.13u\n")
    assert merge_fingers.merge(text)[1] == (2, 2)


def test_multi_finger_device_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 A B C D sg13_lv_nmos w=2u l=0.13u ng=2\n")


def test_netlist_without_transistors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt nothing A\nC0 A 0 1f\n.ends nothing\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), str(empty),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0


def test_unreadable_file_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"),
                             str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
