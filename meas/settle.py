"""Post step of the settle bench: full-scale steps timed from the flip-flops' clock edge."""

import os

import numpy as np

from codes import SEQUENCES, SETTLE_HOLD
from common import align, clock_edges, main, period_ends, record
from dac import MeasureError, settling_time_periodic


def measure():
    period = 1 / float(os.environ.get("SIGNOFF_FCLK", "4e9"))
    data = record("settle.dat")
    sequence = SEQUENCES["settle"]
    edges = clock_edges(data, period)
    at_edges = period_ends(data, edges, period)
    shift = align(at_edges, sequence)
    lsb = None
    times = []
    ripple = 0.0
    for n in range(1, len(sequence)):
        if sequence[n] == sequence[n - 1]:
            continue
        edge = n + shift - 1
        end = edge + SETTLE_HOLD
        if end >= len(edges):
            raise MeasureError("the record ends before the step has been held")
        final, start = at_edges[end], at_edges[edge]
        lsb = abs(final - start) / 63
        # the reference stays clear of the next word, which the decoder starts to pass half a period early
        times.append(settling_time_periodic(data["time"], data["vdiff"], edges[edge], period, 3, lsb / 2))
        # code-independent ripple of the held code, which the periodic reference removes
        held = (data["time"] >= edges[end - 1]) & (data["time"] <= edges[end])
        ripple = max(ripple, float(np.ptp(data["vdiff"][held])))
    if len(times) != 2:
        raise MeasureError(f"found {len(times)} full-scale steps, not 2")
    return {"settle_ps": max(times) * 1e12, "settle_rise_ps": times[0] * 1e12, "settle_fall_ps": times[1] * 1e12,
            "lsb_mv": lsb * 1e3, "ripple_mv": ripple * 1e3}


if __name__ == "__main__":
    main(measure)
