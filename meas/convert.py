"""Post step of the convert bench: wrong codes against the endpoint line and the full-scale current."""

import os

import numpy as np

from codes import CODES, CONVERT
from common import clock_edges, effective_load, main, period_ends, record
from dac import MeasureError

FULL_SCALE_A = 10e-3
FULL_SCALE_TOLERANCE = 0.02
LATENCIES = range(0, 5)


def levels_by_latency(vdiff_at_edges, latency):
    """Output level of every code, taking the output before edge n + 1 as the word launched latency periods earlier."""
    start = len(CONVERT["warmup"])
    codes = CONVERT["codes"]
    levels = np.full(CODES, np.nan)
    for index, code in enumerate(codes):
        edge = start + index + latency + 1
        if edge >= len(vdiff_at_edges):
            raise MeasureError("the record ends before the last code reaches the output")
        levels[code] = vdiff_at_edges[edge]
    return levels


def wrong_codes(levels, load_ohm):
    """Codes off the endpoint line by more than half an LSB, all of them if full scale is wrong in size or sign."""
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    errors = (levels - (levels[0] + lsb * np.arange(CODES))) / abs(lsb) if lsb else np.full(CODES, np.inf)
    full_scale = (levels[-1] - levels[0]) / (2 * load_ohm)
    wrong = int(np.sum(np.abs(errors) > 0.5))
    if not abs(full_scale - FULL_SCALE_A) <= FULL_SCALE_TOLERANCE * FULL_SCALE_A:
        wrong = CODES
    return wrong, float(np.max(np.abs(errors))), full_scale


def measure():
    period = 1 / float(os.environ.get("SIGNOFF_FCLK", "4e9"))
    data = record("convert.dat")
    edges = clock_edges(data, period)
    at_edges = period_ends(data, edges, period)
    load, term = effective_load(data)
    # the pipeline depth is found from the record; a wrong depth cannot fit a shuffled order
    results = [(latency, *wrong_codes(levels_by_latency(at_edges, latency), load)) for latency in LATENCIES
               if len(CONVERT["warmup"]) + len(CONVERT["codes"]) + latency < len(at_edges)]
    if not results:
        raise MeasureError("the record is too short for any latency")
    latency, wrong, error, full_scale = min(results, key=lambda result: (result[1], result[2]))
    return {"wrong_codes": wrong, "max_error_lsb": error, "fullscale_ma": full_scale * 1e3,
            "latency_periods": latency, "term_ohm": term}


if __name__ == "__main__":
    main(measure)
