"""What every bench's post step shares: the run folder, the output record and the clock at the flip-flops."""

import os
import sys
from pathlib import Path

import numpy as np

from dac import MeasureError, crossings, load_wrdata, sample

BENCH_LOAD_OHM = 50.0
END_OF_PERIOD = 0.2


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


def align(at_edges, sequence, shifts=range(0, 7)):
    """The shift s for which at_edges[j] follows sequence[j - s] best on a straight line, and the fit's rms."""
    best = None
    for shift in shifts:
        pairs = [(sequence[j - shift], at_edges[j]) for j in range(len(at_edges)) if 0 <= j - shift < len(sequence)]
        if len(pairs) < len(sequence) - 2:
            continue
        code, level = np.array(pairs, dtype=float).T
        if np.ptp(code) == 0:
            raise MeasureError("the sequence holds one code only")
        slope, offset = np.polyfit(code, level, 1)
        rms = float(np.sqrt(np.mean((level - slope * code - offset) ** 2)))
        if best is None or rms < best[1]:
            best = (shift, rms, slope)
    if best is None:
        raise MeasureError("the record is too short to align with its sequence")
    if best[2] <= 0:
        raise MeasureError("the output falls as the code rises (outputs exchanged)")
    return best[0]
