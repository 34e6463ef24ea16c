"""Post step of the settle bench: full-scale steps timed from the flip-flops' clock edge."""

import os

import numpy as np

from codes import CODES, SEQUENCES, SETTLE_HOLD
from common import align, main, record
from dac import MeasureError, settling_time_periodic, worst

SETTLED_AFTER = 4


def step_errors(at_edges, edge):
    """Errors of the step that reaches the output after edge, positive in the step's direction.

    The end of its first and second period is compared with the level SETTLED_AFTER periods later, and the end of
    the period before it, which the next word can already move, with the level SETTLED_AFTER periods earlier.
    """
    if edge - SETTLED_AFTER < 0 or edge + SETTLED_AFTER >= len(at_edges):
        raise MeasureError("the record does not hold the levels around the step")
    before, after = at_edges[edge - SETTLED_AFTER], at_edges[edge + SETTLED_AFTER]
    direction = np.sign(after - before)
    if direction == 0:
        raise MeasureError("the output does not step")
    first, second = (direction * (at_edges[edge + k] - after) for k in (1, 2))
    return first, second, direction * (at_edges[edge] - before), abs(after - before)


def measure():
    period = 1 / float(os.environ.get("SIGNOFF_FCLK", "4e9"))
    data = record("settle.dat")
    sequence = SEQUENCES["settle"]
    steps = [n for n in range(1, len(sequence)) if sequence[n] != sequence[n - 1]]
    # from the level before the first step to the end of the last step's hold
    timing = align(data, period, sequence, range(steps[0] - SETTLED_AFTER - 1, steps[-1] + SETTLE_HOLD))
    edges, at_edges = timing.edges, timing.readings
    times = []
    errors = []
    ripple = 0.0
    for n in steps:
        edge = timing.sampling_edge(n)
        end = edge + SETTLE_HOLD
        if end >= len(edges):
            raise MeasureError("the record ends before the step has been held")
        first, second, precursor, step = step_errors(at_edges, edge)
        lsb = step / (CODES - 1)
        errors.append((first / lsb, second / lsb, precursor / lsb))
        # the reference stays clear of the next word, which the decoder starts to pass half a period early
        times.append(settling_time_periodic(data["time"], data["vdiff"], edges[edge], period, 3, lsb / 2))
        # code-independent ripple of the held code, which the periodic reference removes
        held = (data["time"] >= edges[end - 1]) & (data["time"] <= edges[end])
        ripple = max(ripple, float(np.ptp(data["vdiff"][held])))
    if len(times) != 2:
        raise MeasureError(f"found {len(times)} full-scale steps, not 2")
    (rise_first, rise_second, rise_before), (fall_first, fall_second, fall_before) = errors
    return {"settle_ps": max(times) * 1e12, "settle_rise_ps": times[0] * 1e12, "settle_fall_ps": times[1] * 1e12,
            "step_error_rise_lsb": rise_first, "step_error_fall_lsb": fall_first,
            "step_error_rise_next_lsb": rise_second, "step_error_fall_next_lsb": fall_second,
            "step_precursor_lsb": worst([rise_before, fall_before])[0],
            "lsb_mv": lsb * 1e3, "ripple_mv": ripple * 1e3, **timing.figures()}


if __name__ == "__main__":
    main(measure)
