"""Post step of the convert bench: wrong codes against the endpoint line and the full-scale current."""

import os

import numpy as np

from codes import CODES, CONVERT, SEQUENCES
from common import align, effective_load, main, record
from dac import MeasureError

FULL_SCALE_A = 10e-3
FULL_SCALE_TOLERANCE = 0.02


def code_words():
    """Periods of the sequence that launch the codes: the shuffled order, then the ramp up and down."""
    start = len(CONVERT["warmup"])
    return range(start, start + len(CONVERT["codes"]))


def word_readings(timing):
    """Code and output level of every word, each read in the period after the edge that samples it."""
    sequence = SEQUENCES["convert"]
    words = list(code_words())
    return np.array([sequence[word] for word in words]), np.array([timing.reading(word) for word in words])


def line_errors(codes, levels):
    """Error of every reading against the line through the first readings of codes 0 and 63, in LSB, and the span
    of that line. The shuffled order reads each code once ahead of the ramp, so the line is the one that order
    alone gives."""
    codes, levels = np.asarray(codes), np.asarray(levels, dtype=float)
    if not (np.any(codes == 0) and np.any(codes == CODES - 1)):
        raise MeasureError("the readings hold no code 0 or no code 63")
    low = levels[np.argmax(codes == 0)]
    span = levels[np.argmax(codes == CODES - 1)] - low
    lsb = span / (CODES - 1)
    return (levels - (low + lsb * codes)) / abs(lsb) if lsb else np.full(codes.size, np.inf), span


def wrong_codes(codes, levels, load_ohm):
    """Codes with a reading off the endpoint line by more than half an LSB, all of them if full scale is wrong in
    size or sign. Also the codes and the readings off the line, the worst error and the full-scale current, and
    the full scale between the mean readings of codes 0 and 63 over every word."""
    codes, levels = np.asarray(codes), np.asarray(levels, dtype=float)
    errors, span = line_errors(codes, levels)
    off = np.abs(errors) > 0.5
    off_line = len(set(codes[off].tolist()))
    full_scale = span / (2 * load_ohm)
    wrong = off_line if abs(full_scale - FULL_SCALE_A) <= FULL_SCALE_TOLERANCE * FULL_SCALE_A else CODES
    mean_span = np.mean(levels[codes == CODES - 1]) - np.mean(levels[codes == 0])
    return {"wrong_codes": wrong, "off_line_codes": off_line, "off_line_words": int(np.sum(off)),
            "max_error_lsb": float(np.max(np.abs(errors))), "fullscale_ma": full_scale * 1e3,
            "fullscale_mean_ma": mean_span / (2 * load_ohm) * 1e3}


def measure():
    period = 1 / float(os.environ.get("SIGNOFF_FCLK", "4e9"))
    data = record("convert.dat")
    # exchanged outputs still pair with the stimulus, and then fail every code on the sign of full scale
    timing = align(data, period, SEQUENCES["convert"], code_words(), either_sign=True)
    load, term = effective_load(data)
    codes, levels = word_readings(timing)
    return {**wrong_codes(codes, levels, load), **timing.figures(), "term_ohm": term}


if __name__ == "__main__":
    main(measure)
