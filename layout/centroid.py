"""Centroids of the matched groups of odec_core, read from its GDS.

Every device instance that the layout script places carries its schematic name in GDS property 1;
groups and switch pairs carry theirs on the enclosing instance. A device's place is the centre of its
active area.
"""
import re
import sys
from collections import defaultdict

import klayout.db as db

TOLERANCE = 0.005  # um, one grid step, for halves snapped to the grid
ACTIVE = (1, 0)
UNIT = re.compile(r"^(xm\d|xru|xl\du)(?:\.xu)?\d+$")
SOURCE = re.compile(r"^(xt\d|xu8)([a-d]*)$")
# what odec_core holds: units of each cell, groups with their trim sources and sign tenth in pieces, switch pairs
EXPECTED = {"units": {**{f"xm{k}": 8 for k in range(1, 8)}, "xru": 8, "xl2u": 4, "xl1u": 2, "xl0u": 1},
            "trims": 7, "sources": {"xt2": 1, "xt1": 2, "xt0": 2, "xu8": 2}, "pairs": 10}


def placements(path):
    """{instance path: centre of its active area in um}, for every named instance."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    active = layout.find_layer(*ACTIVE)
    found = {}

    def walk(cell, trans, prefix):
        for instance in cell.each_inst():
            name = instance.property(1)
            if name is None:
                continue
            child = layout.cell(instance.cell_index)
            placed = trans * instance.dcplx_trans
            name = f"{prefix}{name}"
            box = child.dbbox_per_layer(active) if active is not None else db.DBox()
            if not box.empty():
                found[name] = placed * box.center()
            walk(child, placed, f"{name}/")

    walk(top, db.DCplxTrans(), "")
    return found


def mean(points):
    return db.DPoint(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))


def unit_groups(found):
    """Units of each cell, and every slot of the array (dummies too) for its centre."""
    groups, slots = defaultdict(list), []
    for name, point in found.items():
        if "/" in name:
            continue
        match = UNIT.match(name)
        if match:
            groups[match.group(1)].append(point)
            slots.append(point)
        elif name.startswith("dummy"):
            slots.append(point)
    return groups, slots


def check(found, expected=EXPECTED):
    """Lines that say what is off centre or missing; empty when every group is there and centred."""
    failures = []
    groups, slots = unit_groups(found)
    if not groups:
        return ["no unit of the array is named in the layout"]
    for name in sorted(set(groups) | set(expected["units"])):
        if len(groups.get(name, [])) != expected["units"].get(name, 0):
            failures.append(f"units of {name}: {len(groups.get(name, []))} found, {expected['units'].get(name, 0)} expected")
    groups = {name: points for name, points in groups.items() if name in expected["units"]}
    xs, ys = sorted({round(p.x, 3) for p in slots}), sorted({round(p.y, 3) for p in slots})
    centre = db.DPoint((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)
    row_pitch = min(b - a for a, b in zip(ys, ys[1:]))

    # a single unit cannot sit on the centre, so it must be on the centre column, next to the centre
    for name, points in sorted(groups.items()):
        offset = mean(points) - centre
        if len(points) == 1:
            bad = abs(offset.x) > TOLERANCE or abs(offset.y) > row_pitch / 2 + TOLERANCE
        else:
            bad = offset.length() > TOLERANCE
        if bad:
            failures.append(f"units of {name}: centroid {offset.x:+.3f}, {offset.y:+.3f} um from the array centre")

    # trim sources and sign tenths: the pieces of each centred on the group's common centre
    trims = defaultdict(lambda: defaultdict(list))
    pairs = defaultdict(lambda: defaultdict(list))
    for name, point in found.items():
        parent, _, leaf = name.rpartition("/")
        match = SOURCE.match(leaf)
        if match and parent:
            trims[parent][match.group(1)].append(point)
        elif leaf in ("xsp_a", "xsp_b"):
            pairs[parent]["OUTP"].append(point)
        elif leaf == "xsn":
            pairs[parent]["OUTN"].append(point)
    for parent, sources in sorted(trims.items()):
        common = mean([p for points in sources.values() for p in points])
        for source in sorted(set(sources) | set(expected["sources"])):
            points = sources.get(source, [])
            count = expected["sources"].get(source, 0)
            if len(points) != count:
                failures.append(f"trim source {parent}/{source}: {len(points)} of {count} pieces found")
                continue
            offset = mean(points) - common
            if offset.length() > TOLERANCE:
                failures.append(f"trim source {parent}/{source}: centroid {offset.x:+.3f}, {offset.y:+.3f} um from the common centre")
    if len(trims) != expected["trims"]:
        failures.append(f"trim sources in {len(trims)} groups, {expected['trims']} expected")

    # switch pairs: both halves on the pair's axis
    for parent, halves in sorted(pairs.items()):
        if len(halves["OUTP"]) != 2 or len(halves["OUTN"]) != 1:
            failures.append(f"switch pair {parent}: {len(halves['OUTP'])} OUTP pieces and {len(halves['OUTN'])} OUTN pieces")
            continue
        offset = mean(halves["OUTP"]) - mean(halves["OUTN"])
        if offset.length() > TOLERANCE:
            failures.append(f"switch pair {parent}: OUTP half {offset.x:+.3f}, {offset.y:+.3f} um from the OUTN half")
    if len(pairs) != expected["pairs"]:
        failures.append(f"{len(pairs)} switch pairs, {expected['pairs']} expected")
    return failures


def main(path="build/layout/odec_core.gds"):
    try:
        found = placements(path)
    except (RuntimeError, OSError) as error:
        print(f"centroids of {path}: cannot read the layout: {error}")
        return 2
    failures = check(found)
    for line in failures:
        print(line)
    print(f"centroids of {path}: " + ("off centre" if failures else "every matched group centred"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
