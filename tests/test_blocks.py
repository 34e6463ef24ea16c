import math
from pathlib import Path

import numpy as np
import pytest

import startup
import trim
from dac import MeasureError

CASES = Path(__file__).parent / "cases"
REFERENCE = 1.28e-3
LSB = REFERENCE / 8


def ideal_level(code, weights=(1 / 8, 2 / 8, 4 / 8, -1)):
    return sum(weight for bit, weight in enumerate(weights) if (code & 15) >> bit & 1)


def write_trim(folder, levels=None, drops=(0.01, 0.01, 0.01, 0.01), op_scale=1.0):
    """A trim record whose cell reads levels[code + 8] LSB against the reference, in both modes."""
    if levels is None:
        levels = [ideal_level(code) for code in trim.CODES]
    rows = [" ".join(trim.COLUMNS)]
    for mode in ("cal", "op", "off"):
        for word in range(16):
            code = word - 16 if word >= 8 else word
            level = levels[code + 8]
            current = {"cal": REFERENCE + level * LSB, "op": REFERENCE + op_scale * level * LSB + 4e-6, "off": 4e-6}[mode]
            b0, b1, b2, b3 = trim.bits(code)
            n = 0.2
            nodes = [n - drops[3] if not b3 else 0.4, n - drops[2] if b2 else 0.4, n - drops[1] if b1 else 0.4,
                     n - drops[0] if b0 else 0.4]
            rows.append(" ".join([mode, str(word)] + [f"{value:.9g}" for value in [current, REFERENCE, n, *nodes]]))
    (folder / "trim.dat").write_text("\n".join(rows) + "\n")
    time = np.linspace(0, 40e-9, 4001)
    settled = np.where(time < 10e-9, 0.010, np.where(time < 25e-9, 0.006, 0.010))
    ringing = 0.004 * np.exp(-np.clip(time - 10e-9, 0, None) / 0.2e-9) * (time >= 10e-9)
    ringing -= 0.004 * np.exp(-np.clip(time - 25e-9, 0, None) / 0.2e-9) * (time >= 25e-9)
    sense = 0.8 + settled + ringing
    lines = ["time v(sense) v(senseref)"] + [f"{t:.6e} {s:.9f} 0.8" for t, s in zip(time, sense)]
    (folder / "trim_tran.dat").write_text("\n".join(lines) + "\n")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_trim_ideal_cell(folder):
    write_trim(folder)
    figures = trim.measure()
    assert figures["step_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["step_b0_lsb"] == pytest.approx(0.125, rel=1e-4)
    assert figures["step_b2_lsb"] == pytest.approx(0.5, rel=1e-4)
    assert figures["step_sign_lsb"] == pytest.approx(-1, rel=1e-4)
    assert figures["range_low_lsb"] == pytest.approx(-1, abs=1e-4)
    assert figures["range_high_lsb"] == pytest.approx(0.875, abs=1e-4)
    assert figures["code0_lsb"] == pytest.approx(0, abs=1e-4)
    assert figures["cal_code_m3_lsb"] == pytest.approx(-0.375, abs=1e-4)
    assert figures["switch_drop_mv"] == pytest.approx(10, rel=1e-3)
    # a quarter of the 4 mV step after a 0.2 ns decay from 4 mV
    assert figures["settle_ns"] == pytest.approx(0.2 * math.log(4), rel=0.05)
    assert figures["trim_pass"] == 1


def test_trim_bit_of_double_weight(folder):
    write_trim(folder, [ideal_level(code, (2 / 8, 2 / 8, 4 / 8, -1)) for code in trim.CODES])
    figures = trim.measure()
    assert figures["step_b0_lsb"] == pytest.approx(0.25, rel=1e-4)
    assert figures["step_error_pct"] == pytest.approx(100, rel=1e-3)


def test_trim_reversed_cell(folder):
    write_trim(folder, [-ideal_level(code) for code in trim.CODES])
    figures = trim.measure()
    assert figures["step_error_pct"] == pytest.approx(200, rel=1e-3)
    assert figures["range_low_lsb"] == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("first, second", [(1.2, 0.7), (0.7, 1.2)])
def test_trim_worst_step_either_order(folder, first, second):
    levels = [ideal_level(code) for code in trim.CODES]
    steps = np.diff(levels)
    steps[2] *= first
    steps[11] *= second
    write_trim(folder, np.concatenate([[levels[0]], levels[0] + np.cumsum(steps)]))
    assert trim.measure()["step_error_pct"] == pytest.approx(30, rel=1e-3)


@pytest.mark.parametrize("drops", [(0.012, 0.003, 0.003, 0.025), (0.025, 0.003, 0.003, 0.012)])
def test_trim_largest_drop_either_switch(folder, drops):
    write_trim(folder, drops=drops)
    assert trim.measure()["switch_drop_mv"] == pytest.approx(25, rel=1e-3)


def test_trim_passes_a_scaled_cell(folder):
    write_trim(folder, [1.08 * ideal_level(code) + 0.1 for code in trim.CODES])
    figures = trim.measure()
    assert figures["step_error_pct"] == pytest.approx(8, rel=1e-3)
    assert figures["code0_lsb"] == pytest.approx(0.1, abs=1e-4)
    assert figures["trim_pass"] == 1


def test_trim_mode_error(folder):
    write_trim(folder, op_scale=0.5)
    figures = trim.measure()
    assert figures["mode_error_lsb"] == pytest.approx(0.5, rel=1e-3)
    assert figures["step_error_op_pct"] == pytest.approx(50, rel=1e-3)


def test_trim_missing_record_fails(folder):
    with pytest.raises(MeasureError):
        trim.measure()


@pytest.mark.parametrize("damage", ["drop_row", "garble", "header"])
def test_trim_damaged_record_fails(folder, damage):
    write_trim(folder)
    lines = (folder / "trim.dat").read_text().splitlines()
    if damage == "drop_row":
        del lines[20]
    elif damage == "garble":
        lines[5] = lines[5].replace("0.2", "oops", 1)
    else:
        lines[0] = "mode word current"
    (folder / "trim.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        trim.measure()


def test_trim_garbled_transient_fails(folder):
    write_trim(folder)
    (folder / "trim_tran.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(MeasureError):
        trim.measure()


def write_startup(folder, tau_vbn=20e-9, tau_vbc=40e-9, final=(0.5, 0.77), reference=(0.5, 0.77)):
    time = np.linspace(0, 3e-6, 30001)
    vbn = final[0] * (1 - np.exp(-time / tau_vbn))
    vbc = final[1] * (1 - np.exp(-time / tau_vbc))
    vbt = 0.5 * (1 - np.exp(-time / 60e-9))
    lines = ["time v(vdd) v(xdut.vbn) v(xdut.vbc) v(xdut.vbt) v(iref) i(vbias)"]
    lines += [f"{t:.6e} 1.2 {a:.9f} {b:.9f} {c:.9f} 0.5 6e-4" for t, a, b, c in zip(time, vbn, vbc, vbt)]
    (folder / "startup.dat").write_text("\n".join(lines) + "\n")
    (folder / "startup_op.dat").write_text(f"{reference[0]} {reference[1]} 0.5\n")


@pytest.mark.parametrize("taus", [(20e-9, 40e-9), (40e-9, 20e-9)])
def test_startup_of_exponentials(folder, taus):
    write_startup(folder, *taus)
    figures = startup.measure()
    assert figures["vbn_startup_ns"] == pytest.approx(taus[0] * math.log(100) * 1e9, rel=0.01)
    assert figures["vbc_startup_ns"] == pytest.approx(taus[1] * math.log(100) * 1e9, rel=0.01)
    assert figures["startup_ns"] == pytest.approx(40e-9 * math.log(100) * 1e9, rel=0.01)
    assert figures["vbc_final_v"] == pytest.approx(0.77, rel=1e-4)
    # VBT is reported but stays out of the row
    assert figures["vbt_startup_ns"] == pytest.approx(60e-9 * math.log(100) * 1e9, rel=0.01)


def test_startup_away_from_operating_point_fails(folder):
    write_startup(folder, final=(0.5, 0.05))
    with pytest.raises(MeasureError):
        startup.measure()


def test_startup_still_moving_fails(folder):
    write_startup(folder, tau_vbc=2e-6, reference=(0.5, 0.6))
    with pytest.raises(MeasureError):
        startup.measure()


def test_startup_missing_operating_point_fails(folder):
    write_startup(folder)
    (folder / "startup_op.dat").write_text("0.5\n")
    with pytest.raises(MeasureError):
        startup.measure()


def test_startup_record_without_converter_lines_fails(folder):
    write_startup(folder)
    text = (folder / "startup.dat").read_text().replace("v(xdut.vbt)", "v(vbt)", 1)
    (folder / "startup.dat").write_text(text)
    with pytest.raises(MeasureError):
        startup.measure()
