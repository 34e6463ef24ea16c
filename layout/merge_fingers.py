"""Merges the parallel fingers of an extracted netlist for simulation.

Magic writes every finger of a multi-finger transistor as its own device, so the drawn core reaches the
benches as 886 transistors against 189 distinct ones, and every timepoint pays for each of them. Fingers of
one model, length and width on the same four nets become one device with m equal to their number, and with
their mean diffusion areas and perimeters, which gives the same currents and capacitances as the fingers.
Merging them as ng fingers instead gives the same current but about 30% less drain capacitance in the
kit's model. The kit scales a device's mismatch by the square root of m, so the merged device varies as the
sum of its fingers does. A finger with drain and source the other way round from the group's first finger
is turned before its areas are added. A device whose four terminals are one net carries no current and no
charge that any other net sees, so it is dropped. Capacitors and everything else pass through unchanged.
"""
import sys
from collections import OrderedDict

SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    text = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SCALE[suffix]
    return float(text)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_transistor(fields):
    return len(fields) > 6 and fields[0][0] in "Xx" and fields[5].startswith("sg13_") and "mos" in fields[5]


def parse(fields):
    drain, gate, source, bulk, model = fields[1:6]
    params = OrderedDict()
    for item in fields[6:]:
        key, value = item.split("=", 1)
        params[key.lower()] = value
    return drain, gate, source, bulk, model, params


def merge(text):
    """The netlist with parallel fingers merged and shorted devices dropped, and (devices in, devices out)."""
    out, groups, order = [], {}, []
    devices = 0
    for line in logical_lines(text):
        fields = line.split()
        if not fields or not is_transistor(fields):
            out.append(line)
            continue
        devices += 1
        drain, gate, source, bulk, model, params = parse(fields)
        if drain == gate == source == bulk:
            continue
        if int(number(params.get("ng", "1"))) != 1 or "m" in params:
            raise ValueError(f"a finger is expected, not: {line}")
        # the kit's model works out both areas of a device given none, so such fingers stay a group of their own
        unsized = number(params.get("as", "0")) <= 1e-50
        key = (model, frozenset((drain, source)), gate, bulk, params["l"], params["w"], unsized)
        if key not in groups:
            groups[key] = {"m": 0, **{name: 0.0 for name in SUMMED}, "rest": params, "at": len(out),
                           "nets": (drain, gate, source, bulk)}
            order.append(key)
            out.append(None)
        group = groups[key]
        turned = drain != group["nets"][0]
        group["m"] += 1
        for name, other in (("ad", "as"), ("pd", "ps")):
            own, opposite = (other, name) if turned else (name, other)
            group[name] += number(params.get(own, "0"))
            group[other] += number(params.get(opposite, "0"))
    for index, key in enumerate(order):
        model, length, width = key[0], key[4], key[5]
        group = groups[key]
        count = group["m"]
        drain, gate, source, bulk = group["nets"]
        extra = " ".join(f"{name}={value}" for name, value in group["rest"].items()
                         if name not in SUMMED + ("l", "w"))
        areas = " ".join(f"{name}={group[name] / count:.6g}" for name in SUMMED)
        out[group["at"]] = (f"XM{index} {drain} {gate} {source} {bulk} {model} w={width} l={length} m={count} "
                            f"{areas}" + (f" {extra}" if extra else ""))
    return "\n".join(out) + "\n", (devices, len(order))


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as handle:
        text = handle.read()
    merged, (before, after) = merge(text)
    if before == 0:
        sys.exit(f"error: no transistor in {argv[1]}")
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: written by layout/merge_fingers.py from {argv[1]}\n")
        handle.write(merged)
    print(f"{argv[1]}: {before} transistors merged into {after}")


if __name__ == "__main__":
    main(sys.argv)
