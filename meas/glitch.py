"""Post step of the glitch bench: impulse of the seven MSB-boundary transitions, and each cell's switching delay."""

import os

import numpy as np

from codes import SEQUENCES
from common import align, main, record
from dac import MeasureError, crossings, glitch_impulse, glitch_impulse_periodic, worst

CELLS = ["m1", "m2", "m3", "m4", "m5", "m6", "m7", "l2", "l1", "l0"]


def gate_delay(data, cell, edge_time, period):
    """From the rising clock at the cell's flip-flop to the crossing of its switch gates, for the edge near edge_time."""
    time = data["time"]
    supply = float(np.median(data["v(vdd)"]))
    clock = crossings(time, data[f"v(xdut.ck{cell})"], supply / 2, rising=True)
    clock = clock[np.abs(clock - edge_time) < period / 2]
    if clock.size != 1:
        raise MeasureError(f"no clock edge of cell {cell} near {edge_time:.3e} s")
    name = cell[1:] if cell[0] == "m" else cell
    difference = data[f"v(xdut.qp{name})"] - data[f"v(xdut.qn{name})"]
    window = (time > clock[0]) & (time < clock[0] + period)
    gate = np.concatenate([crossings(time[window], difference[window], 0.0, rising=direction) for direction in (True, False)])
    if gate.size != 1:
        raise MeasureError(f"the switch gates of cell {cell} cross {gate.size} times after the edge")
    return float(gate[0] - clock[0])


def measure():
    period = 1 / float(os.environ.get("SIGNOFF_FCLK", "4e9"))
    extra = [f"v(xdut.ck{cell})" for cell in CELLS if cell != "m1"]
    extra += [f"v(xdut.q{side}{cell[1:] if cell[0] == 'm' else cell})" for cell in CELLS for side in "pn"]
    data = record("glitch.dat", extra)
    sequence = SEQUENCES["glitch"]
    # the boundary steps and the held codes around them, without the zeros at either end
    timing = align(data, period, sequence, range(4, len(sequence) - 4))
    edges, at_edges = timing.edges, timing.readings

    impulses, raw, delays = [], [], {}
    for n in range(1, len(sequence)):
        before, after = sequence[n - 1], sequence[n]
        if before == after or max(before, after) % 8 or abs(after - before) != 1:
            continue
        edge = timing.sampling_edge(n)
        if edge + 3 >= len(edges):
            raise MeasureError("the record ends inside a glitch window")
        impulses.append(glitch_impulse_periodic(data["time"], data["vdiff"], edges[edge], period, 2, 2))
        raw.append(glitch_impulse(data["time"], data["vdiff"], edges[edge], edges[edge + 1], at_edges[edge], at_edges[edge + 3]))
        if after > before:
            rising_cell = f"m{after // 8}"
            delays.setdefault(rising_cell, gate_delay(data, rising_cell, edges[edge], period))
            for cell in ("l2", "l1", "l0"):
                delays.setdefault(cell, gate_delay(data, cell, edges[edge], period))
    if len(impulses) != 14:
        raise MeasureError(f"found {len(impulses)} MSB-boundary transitions, not 14")
    impulse, _ = worst(impulses)
    figures = {"impulse_pvs": abs(impulse) * 1e12, "impulse_signed_pvs": impulse * 1e12,
               "impulse_raw_pvs": abs(worst(raw)[0]) * 1e12}
    figures |= {f"delay_{cell}_ps": delays[cell] * 1e12 for cell in CELLS}
    figures["delay_spread_ps"] = (max(delays.values()) - min(delays.values())) * 1e12
    return figures | timing.figures()


if __name__ == "__main__":
    main(measure)
