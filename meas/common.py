"""What every bench's post step shares: the run folder, the output record and the clock at the flip-flops."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dac import MeasureError, crossings, load_wrdata, sample

BENCH_LOAD_OHM = 50.0
END_OF_PERIOD = 0.2
# pin clock edge n crosses at n periods plus half the 25 ps ramp of the clock sources (benches/clock.inc)
PIN_EDGE = 12.5e-12
# a working converter reads within a fraction of an LSB of its line; a wrong pairing reads tens of LSB off
MISFIT_RMS_LSB = 2.0
MISFIT_WORST_LSB = 16.0


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or pass it")
    return Path(folder)


def record(name, extra=()):
    """The output record of a run: differential output and the retiming clock."""
    data = load_wrdata(run_folder() / name, ["v(outp)", "v(outn)", "v(vdd)", "v(xdut.ckm1)", "v(replica)", "i(virep)", *extra])
    data["vdiff"] = data["v(outn)"] - data["v(outp)"]
    return data


def clock_edges(data, period):
    """Rising edges of the clock at the flip-flops, spaced by whole periods."""
    supply = float(np.median(data["v(vdd)"]))
    edges = crossings(data["time"], data["v(xdut.ckm1)"], supply / 2, rising=True)
    if edges.size < 4:
        raise MeasureError("the flip-flop clock has fewer than four rising edges")
    steps = np.diff(edges)
    if np.any(np.abs(steps - period) > 0.2 * period):
        raise MeasureError("the flip-flop clock misses or adds an edge")
    return edges


def period_ends(data, edges, period):
    """The output at the end of each period, a fifth of a period ahead of the flip-flop clock edge.

    The next edge couples into the switch gates as the clock starts to rise, so the level is read before it.
    """
    return sample(data["time"], data["vdiff"], np.asarray(edges) - END_OF_PERIOD * period)


def effective_load(data):
    """On-chip termination (from the bench's replica) in parallel with the bench load, in ohm."""
    supply = float(np.median(data["v(vdd)"]))
    term = (supply - float(np.median(data["v(replica)"]))) / abs(float(np.median(data["i(virep)"])))
    if not 30 < term < 80:
        raise MeasureError(f"replica termination reads {term:.1f} ohm")
    return term * BENCH_LOAD_OHM / (term + BENCH_LOAD_OHM), term


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    try:
        report(measure())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


@dataclass
class Timing:
    """The flip-flop clock's edges and readings, paired with the pin periods and the words of the stimulus."""

    edges: np.ndarray
    readings: np.ndarray
    first_period: int
    latency: int
    insertion: float
    slope: float
    rms_lsb: float
    worst_lsb: float

    def sampling_edge(self, word):
        """Index of the flip-flop edge that samples the word launched in period word."""
        return word + self.latency - self.first_period

    def reading(self, word):
        """The output of a word, read ahead of the flip-flop edge that follows its sampling edge."""
        return self.readings[self.sampling_edge(word) + 1]

    def figures(self):
        return {"latency_periods": self.latency, "insertion_ps": self.insertion * 1e12,
                "clock_start_periods": self.first_period, "fit_rms_lsb": self.rms_lsb}


def align(data, period, sequence, words, either_sign=False):
    """Pairs every flip-flop clock edge with the pin period that made it and every word with the edge that samples it.

    The word launched in period n is read ahead of the edge after its sampling edge, and the pairing whose readings
    follow the codes of words best on a straight line is taken, out of every pairing the record holds. The flip-flop
    clock can drop its first edges while it starts, so the record cannot tell a late start from a clock path one
    period longer. The clock path replicates the input buffer and decoder but not the launch delay, so the first
    edge that can sample a word is that of the pin edge after its launch; the pairing is read that way unless the
    output shows a later edge.
    """
    edges = clock_edges(data, period)
    readings = period_ends(data, edges, period)
    words = np.asarray(list(words))
    codes = np.asarray(sequence, dtype=float)[words]
    if np.ptp(codes) == 0:
        raise MeasureError("the sequence holds one code only")

    # reading 0 precedes the first edge, so it holds no sampled word, and no edge comes before its pin edge
    latest_start = int((edges[0] - PIN_EDGE) // period)
    fits = []
    for shift in range(max(-int(words.min()), 1 - latest_start), edges.size - 1 - int(words.max())):
        level = readings[words + shift + 1]
        slope, offset = np.polyfit(codes, level, 1)
        if slope == 0:
            continue
        error = (level - slope * codes - offset) / abs(slope)
        fits.append((float(np.sqrt(np.mean(error ** 2))), float(np.abs(error).max()), shift, float(slope)))
    if not fits:
        raise MeasureError("the record is too short to hold the sequence")
    rms, worst, shift, slope = min(fits)
    if rms > MISFIT_RMS_LSB or worst > MISFIT_WORST_LSB:
        raise MeasureError(f"the output fits no pairing with the stimulus: at best {rms:.2f} LSB rms, {worst:.1f} LSB worst")
    if slope < 0 and not either_sign:
        raise MeasureError("the output falls as the code rises (outputs exchanged)")

    latency = max(1, shift)
    first = latency - shift
    insertion = float(np.median(edges - (first + np.arange(edges.size)) * period - PIN_EDGE))
    return Timing(edges, readings, first, latency, insertion, slope, rms, worst)
