"""Post step of the sfdr bench: spectrum of 128 periods of the output on a uniform grid, first Nyquist zone."""

import os

import numpy as np

from codes import TONE_RECORD, TONE_WARMUP, tone_sequence
from common import align, main, record
from dac import MeasureError, sample, spectrum_figures

POINTS = 16


def measure(cycles=53, name="sfdr.dat"):
    period = 1 / float(os.environ.get("SIGNOFF_FCLK", "4e9"))
    data = record(name)
    sequence = tone_sequence(cycles)
    timing = align(data, period, sequence, range(TONE_WARMUP, TONE_WARMUP + TONE_RECORD))
    edges = timing.edges
    first = timing.sampling_edge(TONE_WARMUP)
    if first + TONE_RECORD >= len(edges):
        raise MeasureError("the record ends before 128 periods")
    grid = edges[first] + np.arange(TONE_RECORD * POINTS) * period / POINTS
    output = sample(data["time"], data["vdiff"], grid)
    sfdr, sndr = spectrum_figures(output, cycles, bins=TONE_RECORD // 2)
    return {"sfdr_dbc": sfdr, "sndr_db": sndr, **timing.figures()}


if __name__ == "__main__":
    main(measure)
