"""Post step of the trim bench: MSB cell 1 at every trim code against the reference cell."""

import os

import numpy as np

from common import main, run_folder
from dac import MeasureError, load_wrdata, settling_time

CODES = range(-8, 8)
TRIM_STEP = 1 / 8
STEP_TOLERANCE_PCT = 10
RANGE_LSB = 0.85
DROP_MV = 20
COLUMNS = ["mode", "word", "current", "reference", "n", "sign", "trim2", "trim1", "trim0"]
TRANSIENT = ["v(sense)", "v(senseref)"]
STEPS_AT = (10e-9, 25e-9)
HOLD_END = (24.9e-9, 39.9e-9)


def load_table(path):
    """Rows of the operating-point loop by mode and trim word: the cal, op and off modes, 16 words each."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the simulation run?)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != COLUMNS:
        raise MeasureError(f"{path}: the first line is not the header {' '.join(COLUMNS)}")
    table = {}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, not {len(COLUMNS)}")
        try:
            word = int(words[1])
            values = [float(value) for value in words[2:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if not np.all(np.isfinite(values)) or not 0 <= word < 16:
            raise MeasureError(f"{path}:{number}: a value is out of range")
        table[(words[0], word)] = dict(zip(COLUMNS[2:], values))
    for mode in ("cal", "op", "off"):
        missing = [word for word in range(16) if (mode, word) not in table]
        if missing:
            raise MeasureError(f"{path}: mode {mode} lacks words {missing}")
    return table


def bits(code):
    word = code & 15
    return [(word >> bit) & 1 for bit in range(4)]


def against_reference(currents, references):
    """Each code's current less the reference cell's, in LSB of the reference cell (an eighth of it)."""
    currents, references = np.asarray(currents, dtype=float), np.asarray(references, dtype=float)
    if np.any(references <= 0) or np.any(currents <= 0):
        raise MeasureError("a cell current is not positive (sense or output ammeter reversed?)")
    return (currents - references) / (references / 8)


def step_figures(levels):
    """Steps between neighbouring codes from -8 to 7 and the weight of each bit, all in LSB."""
    levels = np.asarray(levels, dtype=float)
    if levels.size != 16:
        raise MeasureError(f"{levels.size} codes, not 16")
    steps = np.diff(levels)
    words = np.array([code & 15 for code in CODES])
    weights = []
    for bit in range(4):
        high = [levels[i] - levels[list(words).index(word & ~(1 << bit))]
                for i, word in enumerate(words) if word >> bit & 1]
        weights.append(float(np.mean(high)))
    error = float(np.max(np.abs(steps / TRIM_STEP - 1)) * 100)
    return steps, weights, error


def switch_drop(row, code):
    """Largest drop across the switches that route a source onto the summing node."""
    b0, b1, b2, b3 = bits(code)
    drops = [row["n"] - row[node] for node, on in (("sign", not b3), ("trim2", b2), ("trim1", b1), ("trim0", b0)) if on]
    return max(drops) if drops else 0.0


def settle_figure(path):
    data = load_wrdata(path, TRANSIENT)
    difference = data["v(sense)"] - data["v(senseref)"]
    times = []
    for start, end in zip(STEPS_AT, HOLD_END):
        before = float(np.interp(start - 0.1e-9, data["time"], difference))
        final = float(np.interp(end, data["time"], difference))
        if abs(final - before) < 1e-4:
            raise MeasureError("the sense lines do not move with the trim word")
        hold = data["time"] <= end
        times.append(settling_time(data["time"][hold], difference[hold], start, final, abs(final - before) / 4))
    return max(times)


def measure():
    folder = run_folder()
    table = load_table(folder / "trim.dat")
    cal = [table[("cal", code & 15)] for code in CODES]
    on = [table[("op", code & 15)] for code in CODES]
    off = [table[("off", code & 15)] for code in CODES]
    cal_levels = against_reference([row["current"] for row in cal], [row["reference"] for row in cal])
    op_levels = against_reference([a["current"] - b["current"] for a, b in zip(on, off)], [row["reference"] for row in on])
    cal_steps, weights, cal_error = step_figures(cal_levels)
    _, _, op_error = step_figures(op_levels)
    drop = max(switch_drop(row, code) for rows in (cal, on) for row, code in zip(rows, CODES))
    settle = settle_figure(folder / "trim_tran.dat")
    half_period = 0.5 / float(os.environ.get("SIGNOFF_CALCLK", "250e6"))

    figures = {}
    for code, cal_level, op_level in zip(CODES, cal_levels, op_levels):
        name = f"m{-code}" if code < 0 else f"p{code}"
        figures[f"cal_code_{name}_lsb"] = cal_level
        figures[f"op_code_{name}_lsb"] = op_level
    figures.update({
        "step_b0_lsb": weights[0], "step_b1_lsb": weights[1], "step_b2_lsb": weights[2], "step_sign_lsb": weights[3],
        "step_min_lsb": float(cal_steps.min()), "step_max_lsb": float(cal_steps.max()),
        "step_error_pct": cal_error, "step_error_op_pct": op_error,
        "code0_lsb": cal_levels[8], "range_low_lsb": cal_levels[0], "range_high_lsb": cal_levels[-1],
        "mode_error_lsb": float(np.max(np.abs(op_levels - cal_levels))),
        "switch_drop_mv": drop * 1e3, "settle_ns": settle * 1e9,
    })
    figures["trim_pass"] = int(cal_error <= STEP_TOLERANCE_PCT and cal_levels[0] <= -RANGE_LSB
                               and cal_levels[-1] >= RANGE_LSB and drop * 1e3 <= DROP_MV and settle <= half_period)
    return figures


if __name__ == "__main__":
    main(measure)
