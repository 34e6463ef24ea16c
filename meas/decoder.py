"""Post step of the decoder bench: clock at the flip-flop pins, decoder spread and latency, sampling window."""

import numpy as np

from codes import SEQUENCES
from common import main, report, run_folder
from dac import MeasureError, crossings, load_wrdata, sample

SEQUENCE = SEQUENCES["decoder"]
DATA_EDGE = 30e-12
SETTLED_PERIOD = 8
OUTPUTS = ["m1", "m2", "m3", "m4", "m5", "m6", "m7", "l2", "l1", "l0"]
PINS = [("ckm1", "ckbm1"), ("ckm2", "ckbm2"), ("ckm3", "ckbm3"), ("ckm4", "ckbm4"), ("ckm5", "ckbm5"),
        ("ckm6", "ckbm6"), ("ckm7", "ckbm7"), ("ckl2", "ckbl2"), ("ckl1", "ckbl1"), ("ckl0", "ckbl0")]
FLIP_FLOPS = ["1", "2", "3", "4", "5", "6", "7", "l2", "l1", "l0"]
# clock path nodes with the edge that follows a rising clkp, each hop shorter than a period
HOPS = [("rxt", True), ("q2t", False), ("q4t", False), ("rept", True)]
TIMES = {"dec_min", "dec_max", "dec_latency", "dec_spread", "dec_pair_spread", "dec_rail_spread", "dec_rail_skew",
         "ck_rise", "ck_fall", "ck_skew", "clk_latency", "rep_latency", "window_offset", "window_offset_worst"}


def bits(code):
    """Levels of the ten decoder outputs for a binary code: thermometer m1..m7, then l2, l1, l0."""
    return [int((code >> 3) >= k) for k in range(1, 8)] + [(code >> 2) & 1, (code >> 1) & 1, code & 1]


def load():
    names = ["v(pper)", "v(ptl)", "v(vddd)", "i(vdec)", "i(vclk)", "v(clkp)", "v(clkn)"] + [f"v(xclk.{node})" for node, _ in HOPS]
    names += [f"v({name}{rail})" for name in OUTPUTS for rail in ("", "b")]
    names += [f"v({pin})" for pair in PINS for pin in pair]
    names += [f"v(q{side}{flop})" for flop in FLIP_FLOPS for side in ("p", "n")]
    return load_wrdata(run_folder() / "decoder.dat", names)


def all_crossings(time, value, level):
    """Every crossing of level, either way, in time order."""
    both = np.concatenate([crossings(time, value, level, True), crossings(time, value, level, False)])
    return np.sort(both)


def decoder_figures(data, period, launches, supply):
    """Each output crossing is given to the launch whose median delay lies nearest, so a glitch counts as late data."""
    time = data["time"]
    signals = {name: data[f"v({name})"] - data[f"v({name}b)"] for name in OUTPUTS}
    rails = {f"{name}{rail}": data[f"v({name}{rail})"] for name in OUTPUTS for rail in ("", "b")}
    expected = np.array([bits(code) for code in SEQUENCE])
    changes = expected[1:] != expected[:-1]

    # the latency may pass a period, so the delay that gives each output its expected changes is searched
    edges = {name: all_crossings(time, signals[name], 0.0) for name in OUTPUTS}

    def mismatches(delay):
        count = 0
        for index, name in enumerate(OUTPUTS):
            word = np.round((edges[name] - launches[0] - delay) / period).astype(int)
            word = word[(word >= 1) & (word < len(SEQUENCE))]
            count += int(np.sum((np.bincount(word, minlength=len(SEQUENCE))[1:] % 2 == 1) != changes[:, index]))
        return count

    candidates = np.arange(0.0, 4 * period, period / 50)
    counts = np.array([mismatches(delay) for delay in candidates])
    typical = float(np.median(candidates[counts == counts.min()]))

    def by_launch(edges):
        word = np.round((edges - launches[0] - typical) / period).astype(int)
        keep = (word >= 1) & (word < len(SEQUENCE))
        return word[keep], edges[keep] - launches[word[keep]]

    delays, errors, glitches, last = [], 0, 0, {}
    for index, name in enumerate(OUTPUTS):
        word, delay = by_launch(all_crossings(time, signals[name], 0.0))
        counts = np.bincount(word, minlength=len(SEQUENCE))[1:]
        errors += int(np.sum((counts % 2 == 1) != changes[:, index]))
        glitches += int(np.sum((counts > 0) & ~changes[:, index]))
        delays.append((word, delay))
        for w, d in zip(word, delay):
            last[(name, w)] = max(d, last.get((name, w), -np.inf))
    word = np.concatenate([w for w, _ in delays])
    delay = np.concatenate([d for _, d in delays])

    pair_spread = max(float(np.ptp(delay[word == w])) for w in np.unique(word))
    rail_word, rail_delay = [], []
    for name, value in rails.items():
        w, d = by_launch(all_crossings(time, value, supply / 2))
        rail_word.append(w)
        rail_delay.append(d)
    rail_delay = np.concatenate(rail_delay)
    rail_skew = 0.0
    for name in OUTPUTS:
        true_word, true_delay = by_launch(all_crossings(time, rails[name], supply / 2))
        comp_word, comp_delay = by_launch(all_crossings(time, rails[name + "b"], supply / 2))
        for w in set(true_word) & set(comp_word):
            rail_skew = max(rail_skew, abs(true_delay[true_word == w].max() - comp_delay[comp_word == w].max()))
    return {
        "dec_errors": errors,
        "dec_glitches": glitches,
        "dec_min": float(delay.min()),
        "dec_max": float(delay.max()),
        "dec_latency": float(delay.mean()),
        "dec_spread": float(np.ptp(delay)),
        "dec_pair_spread": pair_spread,
        "dec_rail_spread": float(np.ptp(rail_delay)),
        "dec_rail_skew": rail_skew,
    }


def clock_figures(data, period, supply):
    time = data["time"]
    pin_edges = crossings(time, data["v(clkp)"] - data["v(clkn)"], 0.0, True)
    settled = time > pin_edges[0] + SETTLED_PERIOD * period
    figures, sampling = {}, []
    rise, fall, low, high = [], [], [], []
    for ck, ckb in PINS:
        edges = crossings(time, data[f"v({ck})"] - data[f"v({ckb})"], 0.0, True)
        if edges.size < len(pin_edges) - 4 or np.any(np.abs(np.diff(edges) - period) > 0.2 * period):
            raise MeasureError(f"{ck} misses or adds an edge")
        sampling.append(edges)
        for pin in (ck, ckb):
            value = data[f"v({pin})"]
            low.append(value[settled].min())
            high.append(value[settled].max())
            for rising, store in ((True, rise), (False, fall)):
                start = crossings(time, value, (0.1 if rising else 0.9) * supply, rising)
                stop = crossings(time, value, (0.9 if rising else 0.1) * supply, rising)
                start = start[start > pin_edges[0] + SETTLED_PERIOD * period]
                if start.size < 4:
                    raise MeasureError(f"{pin} does not swing from 10 to 90% of the supply")
                store += [stop[stop > t][0] - t for t in start if np.any(stop > t)]
    # the latency is followed hop by hop, so that an edge lost while the chain starts up cannot shift the count
    hops = [crossings(time, data[f"v(xclk.{node})"], supply / 2, rising) for node, rising in HOPS]

    def after(edges, at):
        later = edges[edges > at]
        if not later.size:
            raise MeasureError("the clock path stops before the end of the record")
        return later[0]

    starts = pin_edges[SETTLED_PERIOD:-3]
    if starts.size < 4:
        raise MeasureError("too few settled clock edges")
    replica, edges_at = [], []
    for start in starts:
        at = [start]
        for edges in hops:
            at.append(after(edges, at[-1]))
        replica.append(at[-1] - at[1])
        edges_at.append([after(edges, at[-1]) for edges in sampling])
    sampling = np.array(edges_at).T
    latency = sampling - starts
    figures.update({
        "ck_low": float(max(low)),
        "ck_high": float(min(high)),
        "ck_swing": float(min(h - l for h, l in zip(high, low))),
        "ck_rise": float(max(rise)),
        "ck_fall": float(max(fall)),
        "ck_skew": float(np.ptp(sampling, axis=0).max()),
        "clk_latency": float(latency.mean()),
        "rep_latency": float(np.mean(replica)),
    })
    return figures, sampling


def flip_flop_errors(data, period, launches, centre, sampling):
    """Flip-flop outputs read just ahead of each sampling edge, against the word whose window held the edge before."""
    time = data["time"]
    errors = 0
    for index, flop in enumerate(FLIP_FLOPS):
        edges = sampling[index]
        word = np.round((edges - launches[0] - centre) / period).astype(int)
        level = sample(time, data[f"v(qp{flop})"] - data[f"v(qn{flop})"], edges[1:] - 0.1 * period)
        for w, v in zip(word[:-1], level):
            if 1 <= w < len(SEQUENCE):
                errors += int((v > 0) != bool(bits(SEQUENCE[w])[index]))
    return errors


def named(figures):
    return {f"{name}_ps" if name in TIMES else name: value * 1e12 if name in TIMES else value
            for name, value in figures.items()}


def measure():
    data = load()
    period = float(data["v(pper)"][0])
    launch = float(data["v(ptl)"][0])
    supply = float(np.median(data["v(vddd)"]))
    if data["time"][-1] < len(SEQUENCE) * period:
        raise MeasureError("the record ends before the sequence")
    launches = np.arange(len(SEQUENCE)) * period + launch + DATA_EDGE / 2
    time = data["time"]

    # the decoder's figures and power are printed first, so that they stand when the clock fails
    figures = decoder_figures(data, period, launches, supply)
    start = SETTLED_PERIOD * period
    stop = start + period * np.floor((time[-1] - start) / period - 1)
    window = (time >= start) & (time <= stop)
    for name, column in (("dec_power_mw", "i(vdec)"), ("clk_power_mw", "i(vclk)")):
        current = np.trapezoid(data[column][window], time[window]) / (time[window][-1] - time[window][0])
        figures[name] = -current * supply * 1e3
    report(named(figures))

    clock, sampling = clock_figures(data, period, supply)
    middle = (figures["dec_min"] + figures["dec_max"]) / 2
    centre = middle + period / 2
    offsets = sampling - launches[0] - centre
    offsets -= period * np.round(offsets / period)
    clock["window_offset"] = float(offsets.mean())
    clock["window_offset_worst"] = float(offsets.flat[np.argmax(np.abs(offsets))])
    clock["clk_dec_ratio"] = clock["clk_latency"] / middle
    clock["ff_errors"] = flip_flop_errors(data, period, launches, centre, sampling)
    return named(clock)


if __name__ == "__main__":
    main(measure)
