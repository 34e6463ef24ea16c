"""Post step of the inl bench: endpoint INL and DNL of the ramp before and after calibration, and the trim codes."""

import re

import numpy as np

from codes import INL_STEP, inl_ramp_steps
from common import main, run_folder
from dac import MeasureError, endpoint_linearity, load_wrdata, sample

CELLS = 7
# a code is read a tenth of a step before the next one is applied, well after its 100 ps edge
READ_AT = 0.9


def linearity(data, steps):
    """Endpoint INL and DNL of the codes applied at the given steps, read from the stimulus' own timing."""
    levels = sample(data["time"], data["vdiff"], (np.asarray(steps) + READ_AT) * INL_STEP)
    if levels[-1] <= levels[0]:
        raise MeasureError("the output falls as the code rises (outputs exchanged)")
    inl, dnl, _ = endpoint_linearity(levels)
    return float(np.abs(inl).max()), float(np.abs(dnl).max())


def trim_codes(supply):
    """Two's complement trim of each MSB cell, from the bits the bench printed at the end of the run."""
    text = (run_folder() / "inl_trim.txt").read_text() if (run_folder() / "inl_trim.txt").is_file() else ""
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M))
    names = ["caldone"] + [f"trim{i}" for i in range(4 * CELLS)]
    if any(name not in values for name in names):
        raise MeasureError("inl_trim.txt lacks the calibration result")
    bits = {name: float(values[name]) for name in names}
    if bits["caldone"] < supply / 2:
        raise MeasureError("calibration did not finish")
    codes = {}
    for cell in range(CELLS):
        word = sum((bits[f"trim{4 * cell + b}"] > supply / 2) << b for b in range(4))
        codes[f"trim_cell{cell + 1}"] = word - 16 if word & 8 else word
    return codes


def measure():
    data = load_wrdata(run_folder() / "inl.dat", ["v(outp)", "v(outn)", "v(vdd)"])
    data["vdiff"] = data["v(outn)"] - data["v(outp)"]
    supply = float(np.median(data["v(vdd)"]))
    before, after = inl_ramp_steps()
    inl_before, dnl_before = linearity(data, before)
    inl_after, dnl_after = linearity(data, after)
    figures = {"inl_lsb": inl_after, "dnl_lsb": dnl_after, "inl_before_lsb": inl_before, "dnl_before_lsb": dnl_before}
    return figures | trim_codes(supply)


if __name__ == "__main__":
    main(measure)
