"""Post step of the power bench: mean supply power over the recorded periods."""

import os

import numpy as np

from codes import TONE_RECORD, TONE_WARMUP
from common import clock_edges, main, record
from dac import MeasureError



# supply sources of the bench and what each one feeds
SUPPLIES = {
    "vvdd": "load",
    "vbias": "bias",
    "vdec": "decoder",
    "vclk": "clock",
    "vret": "retimer",
    "vcore": "core",
    "vterm": "term",
    "vdrv": "caldrv",
    "vcmp": "comparator",
}


def measure():
    period = 1 / float(os.environ.get("SIGNOFF_FCLK", "4e9"))
    data = record("power.dat", [f"i({source})" for source in SUPPLIES])
    edges = clock_edges(data, period)
    if TONE_WARMUP + TONE_RECORD >= len(edges):
        raise MeasureError("the record ends before 128 periods")
    start, stop = edges[TONE_WARMUP], edges[TONE_WARMUP + TONE_RECORD]
    inside = (data["time"] >= start) & (data["time"] <= stop)

    figures = {}
    for source, block in SUPPLIES.items():
        power = -data["v(vdd)"][inside] * data[f"i({source})"][inside]
        figures[f"{block}_mw"] = float(np.trapezoid(power, data["time"][inside]) / (stop - start)) * 1e3
    total = sum(figures.values())
    if total <= 0:
        raise MeasureError("the supplies deliver no power")
    return {"total_mw": total, **figures}


if __name__ == "__main__":
    main(measure)
