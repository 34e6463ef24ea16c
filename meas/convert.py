"""Post step of the convert bench: wrong codes against the endpoint line and the full-scale current."""

import os

import numpy as np

from codes import CODES, CONVERT, SEQUENCES
from common import align, effective_load, main, record

FULL_SCALE_A = 10e-3
FULL_SCALE_TOLERANCE = 0.02


def code_words():
    """Periods of the sequence that launch the 64 codes."""
    start = len(CONVERT["warmup"])
    return range(start, start + len(CONVERT["codes"]))


def code_levels(timing):
    """Output level of every code, each read in the period after the edge that samples it."""
    sequence = SEQUENCES["convert"]
    levels = np.full(CODES, np.nan)
    for word in code_words():
        levels[sequence[word]] = timing.reading(word)
    return levels


def line_errors(levels):
    """Error of every code against the line through codes 0 and 63, in LSB."""
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    return (levels - (levels[0] + lsb * np.arange(CODES))) / abs(lsb) if lsb else np.full(CODES, np.inf)


def wrong_codes(levels, load_ohm):
    """Codes off the endpoint line by more than half an LSB, all of them if full scale is wrong in size or sign."""
    errors = line_errors(levels)
    full_scale = (levels[-1] - levels[0]) / (2 * load_ohm)
    wrong = int(np.sum(np.abs(errors) > 0.5))
    if not abs(full_scale - FULL_SCALE_A) <= FULL_SCALE_TOLERANCE * FULL_SCALE_A:
        wrong = CODES
    return wrong, float(np.max(np.abs(errors))), full_scale


def measure():
    period = 1 / float(os.environ.get("SIGNOFF_FCLK", "4e9"))
    data = record("convert.dat")
    # exchanged outputs still pair with the stimulus, and then fail every code on the sign of full scale
    timing = align(data, period, SEQUENCES["convert"], code_words(), either_sign=True)
    load, term = effective_load(data)
    levels = code_levels(timing)
    wrong, error, full_scale = wrong_codes(levels, load)
    off_line = int(np.sum(np.abs(line_errors(levels)) > 0.5))
    return {"wrong_codes": wrong, "off_line_codes": off_line, "max_error_lsb": error, "fullscale_ma": full_scale * 1e3,
            **timing.figures(), "term_ohm": term}


if __name__ == "__main__":
    main(measure)
