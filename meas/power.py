"""Post step of the power bench: mean supply power over the recorded periods."""

import os

import numpy as np

from codes import TONE_RECORD, TONE_WARMUP
from common import clock_edges, main, record
from dac import MeasureError



def measure():
    period = 1 / float(os.environ.get("SIGNOFF_FCLK", "4e9"))
    data = record("power.dat", ["i(vvdd)"])
    edges = clock_edges(data, period)
    if TONE_WARMUP + TONE_RECORD >= len(edges):
        raise MeasureError("the record ends before 128 periods")
    start, stop = edges[TONE_WARMUP], edges[TONE_WARMUP + TONE_RECORD]
    inside = (data["time"] >= start) & (data["time"] <= stop)
    power = -data["v(vdd)"][inside] * data["i(vvdd)"][inside]
    mean = float(np.trapezoid(power, data["time"][inside]) / (stop - start))
    if mean <= 0:
        raise MeasureError("the supply delivers no power")
    return {"total_mw": mean * 1e3}


if __name__ == "__main__":
    main(measure)
