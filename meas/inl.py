"""Post step of the inl bench: endpoint INL and DNL of the ramp before and after calibration, and the trim codes."""

import re

import numpy as np

from codes import CODES, INL_BURST, INL_WARMUP
from common import END_OF_PERIOD, align, main, period_ends, record, run_folder
from dac import MeasureError, crossings, endpoint_linearity

PERIOD = 0.5e-9
CELLS = 7


def bursts(edges):
    """The clock edges split where the clock was stopped."""
    gaps = np.nonzero(np.diff(edges) > 1.5 * PERIOD)[0]
    if gaps.size != 1:
        raise MeasureError(f"expected two clock bursts, found {gaps.size + 1}")
    return edges[:gaps[0] + 1], edges[gaps[0] + 1:]


def linearity(data, edges):
    # an edge too early for its end-of-period sample is dropped; the alignment takes up the shift
    edges = edges[edges - END_OF_PERIOD * PERIOD >= data["time"][0]]
    at_edges = period_ends(data, edges, PERIOD)
    shift = align(at_edges, INL_BURST)
    levels = at_edges[INL_WARMUP + shift:INL_WARMUP + shift + CODES]
    if levels.size != CODES:
        raise MeasureError("the burst ends before the ramp reaches the output")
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
    data = record("inl.dat")
    supply = float(np.median(data["v(vdd)"]))
    edges = crossings(data["time"], data["v(xdut.ckm1)"], supply / 2, rising=True)
    before, after = bursts(edges)
    inl_before, dnl_before = linearity(data, before)
    inl_after, dnl_after = linearity(data, after)
    figures = {"inl_lsb": inl_after, "dnl_lsb": dnl_after, "inl_before_lsb": inl_before, "dnl_before_lsb": dnl_before}
    return figures | trim_codes(supply)


if __name__ == "__main__":
    main(measure)
