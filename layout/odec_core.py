import os
import klayout.db as db

# sizes in um: (width, length, fingers)
UNIT = (10.0, 0.3, 2)
SWITCH_PAIR = {"m": (28.0, 0.13, 16), "l2": (14.0, 0.13, 8), "l1": (7.0, 0.13, 4), "l0": (3.5, 0.13, 2)}
MAIN_CASCODE = (64.0, 0.25, 8)
CAL_CASCODE = (64.0, 0.25, 8)
REF_CASCODE = (64.0, 0.25, 8)
BINARY_CASCODE = {"l2": (32.0, 0.25, 4), "l1": (16.0, 0.25, 2), "l0": (8.0, 0.25, 1)}
SIGN_SWITCH = (16.0, 0.13, 8)
TRIM_SWITCH = {2: (8.0, 0.13, 4), 1: (4.0, 0.13, 2), 0: (2.5, 0.13, 1)}
# fingers in series: (finger width, length, fingers)
TRIM_SOURCE = {2: (5.6, 0.3, 1), 1: (5.5, 0.3, 2), 0: (5.5, 0.3, 4)}
SIGN_TENTH = (5.5, 0.3, 4)
# MIM decoupling capacitor on each CM line, (width, length) of the MIM, or None
CM_DECAP = (25.8, 25.8)

OUTPUT = "build/layout/odec_core.gds"

# unit array: 11 by 10 slots, the outer ring dummies
PITCH_X, PITCH_Y = 2.0, 5.8
COLUMNS, ROWS = 11, 10
# supply tracks at the ends of the unit, the six drain tracks spread evenly between them
TRACK_Y = [0.3] + [round(0.98 + 3.24 * t / 5, 3) for t in range(6)] + [4.9]
TRUNK_PITCH = 1.4
FIRST_TRUNK = -4.4

# quarter of the array, top row first; every cell has two units in it and is mirrored into the others
QUARTER = [
    ["1", "5", "2", "6"],
    ["3", "7", "4", "R"],
    ["R", "4", "7", "3"],
    ["6", "2", "5", "1"],
]
CENTRE_COLUMN = ["l2", "l1", "l2", "l0", None, "l2", "l1", "l2"]
# sign unit of each cell: (array row, array column), top row 0
SIGN_UNIT = {"1": (0, 0), "3": (1, 0), "4": (2, 1), "2": (3, 1), "5": (4, 6), "7": (5, 6), "6": (7, 5)}

GRID = 0.005
M1, M2, M3, M4, M5 = "M1", "M2", "M3", "M4", "M5"
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "nSDBlock": (7, 21), "NWell": (31, 0), "GatPoly": (5, 0), "Cont": (6, 0), M1: (8, 0), "Via1": (19, 0), M2: (10, 0), "Via2": (29, 0), M3: (30, 0),
          "Via3": (49, 0), M4: (50, 0), "Via4": (66, 0), M5: (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
TM1 = "TopMetal1"
LABEL_LAYERS = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), TM1: (126, 25)}
METALS = [M1, M2, M3, M4, M5]
CUTS = {M1: "Via1", M2: "Via2", M3: "Via3", M4: "Via4"}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Mos:
    """Geometry of the kit's nmos PCell: strips of Metal1 over source and drain, gates between."""

    def __init__(self, width, length, fingers):
        self.w, self.l, self.ng = width, length, fingers
        self.finger = width / fingers
        # the PCell draws no contacts on such a finger and KLayout reports nothing
        assert self.finger >= 0.3 or abs(self.finger * 100 - round(self.finger * 100)) < 1e-6, f"finger of {self.finger} um"
        self.pitch = length + 0.38
        self.width = snap(fingers * self.pitch + 0.3)

    def params(self):
        return {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": self.ng}

    def strip(self, index):
        return 0.15 + index * self.pitch

    def gate(self, index):
        return 0.34 + index * self.pitch + self.l / 2


TRIMMED = {}


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def centred(self, layer, x, y, width, height):
        x, y = snap(x), snap(y)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL_LAYERS[layer])).insert(db.DText(text, snap(x), snap(y)))

    def via(self, lower, x, y, pad=0.4):
        """One cut from lower to the metal above, with square pads on both."""
        upper = METALS[METALS.index(lower) + 1]
        self.centred(CUTS[lower], x, y, 0.19, 0.19)
        self.centred(lower, x, y, pad, pad)
        self.centred(upper, x, y, pad, pad)

    def stack(self, lower, upper, x, y, pad=0.4):
        for index in range(METALS.index(lower), METALS.index(upper)):
            self.via(METALS[index], x, y, pad)

    def via_array(self, lower, x0, y0, x1, y1):
        """Cuts at 0.41 pitch filling a box that both metals cover."""
        columns = max(1, int((x1 - x0 - 0.1 - 0.19) / 0.41) + 1)
        rows = max(1, int((y1 - y0 - 0.1 - 0.19) / 0.41) + 1)
        xs = (x0 + x1) / 2 - (columns - 1) * 0.41 / 2
        ys = (y0 + y1) / 2 - (rows - 1) * 0.41 / 2
        for column in range(columns):
            for row in range(rows):
                self.centred(CUTS[lower], xs + column * 0.41, ys + row * 0.41, 0.19, 0.19)

    def strip_vias(self, x, y0, y1):
        """Via1 along a source or drain strip between y0 and y1; the strip is widened to hold them."""
        self.box(M1, x - 0.105, y0, x + 0.105, y1)
        count = max(1, int((y1 - y0 - 0.1 - 0.19) / 0.41) + 1)
        start = (y0 + y1) / 2 - (count - 1) * 0.41 / 2
        for index in range(count):
            self.centred("Via1", x, start + index * 0.41, 0.19, 0.19)

    def mos(self, device, x, y, name, mirror=False, contacts=None):
        pcell = self.layout.create_cell("nmos", "SG13_dev", device.params())
        if contacts:
            pcell = self.trimmed(pcell, device, contacts)
        trans = db.DTrans(db.DTrans.M90, snap(x + device.width), snap(y)) if mirror else db.DTrans(snap(x), snap(y))
        instance = self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        instance.set_property(1, name)
        return instance

    def trimmed(self, pcell, device, contacts):
        """A copy of the PCell whose source and drain contacts only reach the spans given for each strip.

        Sources contacted low and drains high keep their Metal1 strips from running side by side over the
        whole finger, which is most of the coupling between the two nodes.
        """
        key = (pcell.cell_index(), tuple(tuple(contacts(index)) for index in range(device.ng + 1)))
        if key in TRIMMED:
            return self.layout.cell(TRIMMED[key])
        cell = self.layout.create_cell(f"nmos_{device.w:g}_{device.l:g}_{device.ng}_{len(TRIMMED)}")
        cell.copy_shapes(pcell)
        keep = db.Region()
        for index in range(device.ng + 1):
            for y0, y1 in contacts(index):
                keep.insert(db.DBox(device.strip(index) - 0.2, y0, device.strip(index) + 0.2, y1).to_itype(self.layout.dbu))
        metal = (self.layout.layer(8, 0), self.layout.layer(8, 2))
        cuts = self.layout.layer(*LAYERS["Cont"])
        kept = db.Region(cell.shapes(cuts)).inside(keep)
        # the metal keeps its end cap over a contact that lies close to the end of a span
        keep_metal = keep + kept.sized(int(round(0.05 / self.layout.dbu)))
        for layer in metal + (cuts,):
            region = db.Region(cell.shapes(layer))
            cell.shapes(layer).clear()
            cell.shapes(layer).insert(region & keep_metal if layer in metal else kept)
        TRIMMED[key] = cell.cell_index()
        return cell

    def gate_line(self, device, x, y):
        """Poly bar under all gates, a contact under each, and the Metal1 line over the contacts."""
        first, last = x + device.gate(0), x + device.gate(device.ng - 1)
        self.box("GatPoly", min(x + 0.34, first - 0.15), y - 0.41, max(x + device.gate(device.ng - 1) + device.l / 2, last + 0.15), y - 0.11)
        for index in range(device.ng):
            self.centred("Cont", x + device.gate(index), y - 0.26, 0.16, 0.16)
        self.box(M1, first - 0.13, y - 0.40, last + 0.13, y - 0.18)
        return (first + last) / 2

    def ptap(self, x, y, width, height):
        pcell = self.layout.create_cell("ptap1", "SG13_dev", {"w": f"{width:g}u", "l": f"{height:g}u"})
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(snap(x), snap(y))))


def split_contacts(device, odd_low):
    """Contacts of one node on the lower part of every finger and of the other on the upper part."""
    low, high = [(0.0, snap(device.finger * 0.45))], [(snap(device.finger * 0.55), device.finger)]
    return lambda index: low if (index % 2 == 1) == odd_low else high


# unit slot: the device, its gate contact and its sources on the supply tracks
def draw_unit(canvas, dummy=False):
    device = Mos(*UNIT)
    # the drain is contacted between the supply tracks and the sources at both ends; dummies keep every contact
    contacts = None if dummy else lambda index: [(0.7, 4.5)] if index % 2 else [(0.0, 0.5), (4.45, device.finger)]
    canvas.mos(device, 0, 0, "unit", contacts=contacts)
    centre = canvas.gate_line(device, 0, 0)
    if dummy:
        canvas.box(M1, device.strip(0) - 0.08, -0.40, centre - 0.43, -0.18)
        canvas.box(M1, device.strip(0) - 0.08, -0.40, device.strip(0) + 0.08, 0.05)
    else:
        canvas.centred("Via1", centre, -0.29, 0.19, 0.19)
    for index in (0, device.ng):
        for track in (0, 7):
            canvas.strip_vias(device.strip(index), TRACK_Y[track] - 0.145, TRACK_Y[track] + 0.145)
    return device


def source_pieces():
    """Trim sources and the sign unit's tenth, left to right: (name, device, mirrored, net of each strip).

    A stack of fingers in series is split into two halves of shared diffusion, the first half left of the
    centre and the second mirrored on the right, so every stack is centred on the single trim finger. The
    node between the halves is marked with a star and joined over the row.
    """
    stacks = [("xu8", "sign", "s8m", SIGN_TENTH)] + [(f"xt{weight}", f"trim{weight}", f"t{weight}m", TRIM_SOURCE[weight]) for weight in (0, 1, 2)]
    left, right, centre = [], [], []
    for base, top, middle, (finger, length, count) in stacks:
        letters = "abcd"[:count]
        if count == 1:
            centre.append((base, Mos(finger, length, 1), False, [top, "VSS"]))
            continue
        assert count % 2 == 0, f"{base}: a stack is drawn in two halves, so its finger count must be even"
        # the schematic names a two-finger stack's middle node without a number
        nodes = [top] + ([middle] if count == 2 else [f"{middle}{index}" for index in range(1, count)]) + ["VSS"]
        half = count // 2
        nodes[half] += "*"
        device = Mos(finger * half, length, half)
        left.append((base + letters[:half], device, False, nodes[:half + 1]))
        right.insert(0, (base + letters[half:], device, True, nodes[::-1][:half + 1]))
    assert len(centre) <= 1, "only one single-finger source can stand on the centre"
    return left + centre + right


# seven-unit cell beside the array: main and cal cascodes, trim sources and switches
RAIL_ORDER = ["sign", "trim2", "trim1", "trim0", "VSS", "VDD", "n"]
GROUP_OUTER = 2.2
GROUP_PTAP = (-1.64, -0.64)
# a second substrate tie just past the group's inner edge, from its width: the outer and the channel tie alone
# are 41.2 um apart, which would leave the middle of the group 20.6 um from the nearer (LU.b allows 20)
GROUP_INNER_PTAP = (0.3, 1.3)
# LU.b: most distance from any part of N+ active to a substrate tie
TIE_REACH = 20.0
# jumpers between stack halves, innermost first: (layer, tracks above the riser pads)
JUMPERS = [("M3", 1), ("M4", 0), ("M4", 1)]


def straps(finger):
    """Source strap (summing node) low on a cascode, drain strap high, kept apart for less coupling."""
    return (0.4, min(1.8, finger / 2 - 0.4)), (max(finger - 1.8, finger / 2 + 0.4), finger - 0.4)


def draw_group(canvas):
    points = {"labels": []}
    vbn_low = 0.2

    # row sizes first, so that the rails follow the tallest switch and the group its widest row
    legs = [(0, "trim0", "T0", "T0B"), (1, "trim1", "T1", "T1B"), (2, "trim2", "T2", "T2B"), (3, "sign", "T3B", "T3")]
    # the switches to VDD first and those to the summing node at the inner end, to keep the summing-node rail short
    switches = [(weight, suffix, gate_name, node, drain, Mos(*(SIGN_SWITCH if weight == 3 else TRIM_SWITCH[weight])))
                for suffix, drain in (("v", "VDD"), ("n", "n"))
                for weight, node, gate_to_node, gate_to_supply in legs
                for gate_name in [gate_to_supply if suffix == "v" else gate_to_node]]
    row_b = snap(vbn_low + 1.3 + max(device.finger for *_, device in switches))
    rail = {name: row_b + 0.6 * (index + 1) for index, name in enumerate(RAIL_ORDER)}
    rail["n"] += 0.6
    y_a = rail["n"] + 1.0
    main, cal = Mos(*MAIN_CASCODE), Mos(*CAL_CASCODE)
    cal_x = main.width + 1.0
    pieces = source_pieces()
    sources_x = cal_x + cal.width + 1.5
    sources_end = sources_x + sum(device.width + 0.6 for _, device, _, _ in pieces) - 0.6
    row_width = sum(device.width + 0.5 for *_, device in switches) - 0.5
    # the source risers keep clear of the connector stacks at the inner edge
    width = max(sources_end + 0.8, 0.7 + row_width + 0.5)
    points["width"] = width
    rails = {name: [] for name in RAIL_ORDER}
    # the VSS rail runs on past the group's inner edge onto the inner substrate tie
    inner_tie_via = width + GROUP_INNER_PTAP[0] + 0.25

    # trim and sign switches, right-aligned; gates named as in odec_msb_cell
    x = width - 0.5 - row_width
    for weight, suffix, gate_name, node, drain, device in switches:
        bottom = row_b - device.finger
        # summing-node drains contacted on the upper part only, so they run beside the sources for less of the finger
        contacts = (lambda index, f=device.finger: [(snap(f * 0.7), f)] if index % 2 else [(0.0, f)]) if drain == "n" else None
        canvas.mos(device, x, bottom, f"xs{weight}{suffix}", contacts=contacts)
        gate = canvas.gate_line(device, x, bottom)
        canvas.box(M1, gate - 0.13, bottom - 0.8, gate + 0.13, bottom - 0.18)
        points["labels"].append((M1, gate_name, gate, bottom - 0.6))
        for index in range(device.ng + 1):
            net = node if index % 2 == 0 else drain
            strip = x + device.strip(index)
            canvas.box(M1, strip - 0.08, row_b, strip + 0.08, rail[net])
            canvas.strip_vias(strip, rail[net] - 0.145, rail[net] + 0.145)
            rails[net].append(strip)
        x += device.width + 0.5

    # cascodes
    for device, x, name, gate in ((main, 0.0, "xcm", "CM"), (cal, cal_x, "xcc", "CC")):
        source, drain = straps(device.finger)
        canvas.mos(device, x, y_a, name, contacts=split_contacts(device, odd_low=True))
        centre = canvas.gate_line(device, x, y_a)
        points["labels"].append((M1, gate, centre, y_a - 0.29))
        for index in range(device.ng + 1):
            low, high = source if index % 2 else drain
            canvas.strip_vias(x + device.strip(index), y_a + low, y_a + high)
        canvas.box(M2, x, y_a + drain[0], x + device.width, y_a + drain[1])
        canvas.box(M2, x, y_a + source[0], x + device.width, y_a + source[1])
    joint = min(straps(main.finger)[0][1], straps(cal.finger)[0][1])
    canvas.box(M2, main.width, y_a + 0.4, cal_x, y_a + joint)
    height = y_a + max(main.finger, cal.finger) + 0.18

    # trim sources and the sign unit's tenth beside the cascodes, in mirrored halves about one centre
    # raised as far as the jumpers allow, to keep the gate line away from the summing-node rail
    tallest = max(device.finger for _, device, _, _ in pieces)
    centre_y = snap(height - 0.7 - 0.45 - tallest / 2)
    riser_y = centre_y + tallest / 2 + 0.45
    vbn_y = centre_y - tallest / 2 - 0.29
    middles, supply = {}, []
    x = sources_x
    for name, device, mirror, nets in pieces:
        bottom = snap(centre_y - device.finger / 2)
        canvas.mos(device, x, bottom, name, mirror)
        canvas.gate_line(device, x, bottom)
        canvas.box(M1, x + device.gate(0) - 0.13, vbn_y - 0.11, x + device.gate(device.ng - 1) + 0.13, bottom - 0.18)
        for index, net in enumerate(nets):
            strip = x + (device.width - device.strip(index) if mirror else device.strip(index))
            if net in rail or net.endswith("*"):
                canvas.box(M1, strip - 0.08, bottom + device.finger, strip + 0.08, riser_y)
                canvas.stack(M1, M3, strip, riser_y)
            # sources and supply reach their rails on Metal3 over the device, clear of the switch strips
            if net in rail and not (net == "VSS" and supply):
                canvas.box(M3, strip - 0.1, rail[net], strip + 0.1, riser_y)
                canvas.via(M2, strip, rail[net])
                rails[net].append(strip)
            # the other supply strips join the first one over the devices, so none comes down over a summing-node drain
            if net == "VSS":
                supply.append(strip)
                canvas.box(M3, strip - 0.1, centre_y, strip + 0.1, riser_y)
            elif net.endswith("*"):
                middles.setdefault(net, []).append(strip)
        x += device.width + 0.6

    canvas.box(M3, min(supply) - 0.1, centre_y - 0.15, max(supply) + 0.1, centre_y + 0.15)

    # jumpers between the halves of each stack, innermost first: one on Metal3 above the riser pads, the next on
    # Metal4 at the pads, the outermost on Metal4 above
    assert len(middles) <= len(JUMPERS), "more stacks than jumper tracks"
    for (layer, level), (left, right) in zip(JUMPERS, sorted(middles.values(), key=lambda pair: pair[1] - pair[0])):
        y = riser_y + 0.6 * level
        if layer == M4:
            canvas.via(M3, left, riser_y)
            canvas.via(M3, right, riser_y)
        canvas.box(layer, left - 0.1, riser_y, left + 0.1, y + 0.1)
        canvas.box(layer, right - 0.1, riser_y, right + 0.1, y + 0.1)
        canvas.box(layer, left - 0.1, y - 0.1, right + 0.1, y + 0.1)
    assert riser_y + 0.7 <= height, "the jumpers over the trim sources leave the group"

    # VBN up to the sources' gates on Metal3, between the cal cascode and the sources
    vbn_x = sources_x - 0.5
    canvas.box(M1, vbn_x - 0.2, vbn_y - 0.11, sources_end - 0.3, vbn_y + 0.11)
    canvas.stack(M1, M3, vbn_x, vbn_y)
    canvas.stack(M1, M3, vbn_x, vbn_low + 0.15)
    canvas.box(M3, vbn_x - 0.1, vbn_low + 0.15, vbn_x + 0.1, vbn_y)

    # CM riser to TopMetal1 beside the main cascode, for the decoupling capacitor
    if CM_DECAP:
        x_cm, y_cm = -0.3, y_a - 0.29
        canvas.box(M1, -0.5, y_a - 0.40, main.gate(0) - 0.13, y_a - 0.18)
        canvas.stack(M1, M5, x_cm, y_cm)
        canvas.box(M5, x_cm - 0.35, y_cm - 0.35, x_cm + 0.35, y_cm + 1.35)
        canvas.centred("TopVia1", x_cm, y_cm + 0.9, 0.42, 0.42)
        canvas.centred("TopMetal1", x_cm, y_cm + 0.9, 1.68, 1.68)
        points["CM"] = (x_cm, y_cm + 0.9)

    # summing node down to its rail from the last source strip of the cal cascode
    jumper = cal_x + cal.strip(cal.ng - 1)
    canvas.box(M2, jumper - 0.3, rail["n"] - 0.15, jumper + 0.3, y_a + 0.4)
    rails["n"].append(jumper)

    # switch node out to the lane, sense over the main cascode on Metal4
    middle = y_a + sum(straps(main.finger)[1]) / 2
    canvas.box(M2, -GROUP_OUTER, middle - 0.5, 0, middle + 0.5)
    points["S"] = (-GROUP_OUTER, middle)
    middle = y_a + sum(straps(cal.finger)[1]) / 2
    canvas.stack(M2, M4, cal_x + 0.6, middle)
    canvas.box(M4, -GROUP_OUTER, middle - 0.2, cal_x + 0.6, middle + 0.2)
    points["SENSE"] = (-GROUP_OUTER, middle)

    # rails: summing node, sign and both supplies reach the edges
    for net, xs in rails.items():
        low, high = min(xs) - 0.2, max(xs) + 0.2
        if net in ("n", "sign"):
            high = width
        if net == "VSS":
            high = inner_tie_via + 0.2
        if net in ("VDD", "VSS"):
            low = -GROUP_OUTER
        canvas.box(M2, low, rail[net] - 0.15, high, rail[net] + 0.15)
    points["VDD"] = (-GROUP_OUTER, rail["VDD"])
    canvas.via(M1, (GROUP_PTAP[0] + GROUP_PTAP[1]) / 2, rail["VSS"])
    canvas.via(M1, inner_tie_via, rail["VSS"])
    canvas.box(M1, 0.3, vbn_low, width, vbn_low + 0.3)
    inner = width - 0.3
    for net, y, lower in (("n", rail["n"], M2), ("sign", rail["sign"], M2), ("VSS", rail["VSS"], M2), ("VBN", vbn_low + 0.15, M1)):
        canvas.stack(lower, M4, inner, y)
        canvas.box(M4, inner, y - 0.2, width, y + 0.2)
        points[net] = (width, y)
    points["height"] = height
    return points


# binary cascodes and the reference cascode above the array centre, gates on VBC
def draw_binary_group(canvas, x0, y0):
    spots, labels = {}, []
    y_a = y0 + 1.0
    x = x0
    devices = [("xrc", REF_CASCODE, "nr", "SENSEREF"), ("xl2c", BINARY_CASCODE["l2"], "nl2", "SL2"),
               ("xl1c", BINARY_CASCODE["l1"], "nl1", "SL1"), ("xl0c", BINARY_CASCODE["l0"], "nl0", "SL0")]
    gates = []
    for name, size, source, drain in devices:
        device = Mos(*size)
        canvas.mos(device, x, y_a, name, contacts=split_contacts(device, odd_low=True))
        canvas.gate_line(device, x, y_a)
        gates += [x + device.gate(0), x + device.gate(device.ng - 1)]
        source_strap, drain_strap = straps(device.finger)
        for index in range(device.ng + 1):
            low, high = source_strap if index % 2 else drain_strap
            canvas.strip_vias(x + device.strip(index), y_a + low, y_a + high)
        canvas.box(M2, x, y_a + source_strap[0], x + device.width, y_a + source_strap[1])
        canvas.box(M2, x, y_a + drain_strap[0], x + device.width, y_a + drain_strap[1])
        spots[source] = (x + device.width / 2, y_a + sum(source_strap) / 2)
        spots[drain] = (x, x + device.width, y_a + sum(drain_strap) / 2)
        x += device.width + 0.5
    canvas.box(M1, min(gates) - 0.13, y_a - 0.40, max(gates) + 0.13, y_a - 0.18)
    labels.append((M1, "VBC", (min(gates) + max(gates)) / 2, y_a - 0.29))
    xrc = spots["SENSEREF"]
    labels.append((M2, "SENSEREF", (xrc[0] + xrc[1]) / 2, xrc[2]))
    return spots, labels


# switch pair: halves of the OUTP switch on either side of the OUTN switch
# the output buses are on TopMetal1, far above the substrate and the OUTN stubs that pass under OUTP
PAIR_OUTP, PAIR_OUTN = (2.6, 5.0), (11.0, 13.4)


def draw_pair(canvas, size):
    width, length, fingers = size
    assert fingers % 2 == 0, "a switch pair is drawn with its OUTP switch in two halves, so its fingers must be even"
    half, full = Mos(width / 2, length, fingers // 2), Mos(width, length, fingers)
    finger = full.finger
    source = (0.2, snap(finger * 0.3))
    drain = (snap(finger * 0.7), finger - 0.2)
    parts = [("xsp_a", half, False), ("xsn", full, False), ("xsp_b", half, True)]
    x = 0.0
    centres = {}
    for name, device, mirror in parts:
        canvas.mos(device, x, 0, name, mirror, contacts=split_contacts(device, odd_low=False))
        centre = canvas.gate_line(device, x, 0)
        for index in range(device.ng + 1):
            order = device.ng - index if mirror else index
            strip = x + device.strip(index)
            canvas.strip_vias(strip, *(source if order % 2 == 0 else drain))
        canvas.box(M2, x, drain[0], x + device.width, drain[1])
        bus = PAIR_OUTN if name == "xsn" else PAIR_OUTP
        stubs = max(1, round(device.width / 4))
        for stub in range(stubs):
            stub_x = x + device.width * (stub + 0.5) / stubs
            riser = (bus[0] + bus[1]) / 2
            canvas.box(M3, stub_x - 0.3, drain[0], stub_x + 0.3, riser + 0.4)
            canvas.via_array(M2, stub_x - 0.3, drain[0], stub_x + 0.3, drain[1])
            canvas.box(M4, stub_x - 0.3, riser - 0.4, stub_x + 0.3, riser + 0.4)
            canvas.via_array(M3, stub_x - 0.3, riser - 0.4, stub_x + 0.3, riser + 0.4)
            canvas.box(M5, stub_x - 0.36, riser - 0.4, stub_x + 0.36, riser + 0.4)
            canvas.via_array(M4, stub_x - 0.3, riser - 0.4, stub_x + 0.3, riser + 0.4)
            canvas.centred("TopVia1", stub_x, riser, 0.42, 0.42)
        rail = -1.45 if name == "xsn" else -0.85
        canvas.box(M1, centre - 0.15, rail - 0.2, centre + 0.15, -0.18)
        canvas.centred("Via1", centre, rail, 0.19, 0.19)
        centres.setdefault(name[:4], []).append(centre)
        x += device.width + 0.6
    total = x - 0.6
    canvas.box(M2, 0, source[0], total, source[1])
    outp, outn = centres["xsp_"], centres["xsn"]
    canvas.box(M2, min(outp) - 0.15, -1.0, max(outp) + 0.15, -0.7)
    canvas.box(M2, outn[0] - 0.6, -1.6, outn[0] + 0.6, -1.3)
    return {"width": total, "source": (source[0] + source[1]) / 2,
            "QP": (M2, outp[0], -0.85), "QN": (M2, outn[0], -1.45)}


def unit_members():
    """{(array row, array column): (cell key, instance name, net)}, top row 0."""
    keys = {}
    for row in range(4):
        for column in range(4):
            for place in ((row, column), (row, 8 - column), (7 - row, column), (7 - row, 8 - column)):
                keys[place] = QUARTER[row][column]
    for row, key in enumerate(CENTRE_COLUMN):
        keys[(row, 4)] = key
    members, counts = {}, {}
    for place in sorted(keys):
        key = keys[place]
        if key is None:
            members[place] = (None, "dummy", "VSS")
            continue
        if key in SIGN_UNIT and SIGN_UNIT[key] == place:
            members[place] = (key, f"xm{key}.xu8", f"sign{key}")
            continue
        counts[key] = counts.get(key, 0) + 1
        if key.isdigit():
            members[place] = (key, f"xm{key}.xu{counts[key]}", f"n{key}")
        elif key == "R":
            members[place] = (key, f"xru{counts[key]}", "nr")
        else:
            members[place] = (key, f"x{key}u{counts[key]}", f"n{key}")
    return members


def draw_decaps(canvas, group, group_trans, mirror_x):
    """One MIM per MSB cell beside its group, in two rows of two on the left and the same less one on the right.

    Cells 4 and 3 share the lower row and cells 2 and 1 the upper one, the lower of each pair on the outer column.
    Cells 5 to 7 take the places of 1 to 3 mirrored. Every top plate is reached on TopMetal1 from the CM riser.
    """
    width, length = CM_DECAP
    pad = {k: group_trans[k] * db.DPoint(*group["CM"]) for k in range(1, 5)}
    vss = {k: (group_trans[k] * db.DPoint(*group["VSS"])).y for k in range(1, 5)}
    rows = {}
    for low, high in ((4, 3), (2, 1)):
        y0 = snap((pad[low].y + pad[high].y) / 2 - length / 2)
        assert pad[high].y + 1.14 <= y0 + length and pad[low].y - 1.14 >= y0, "the CM risers of a row do not both reach its capacitors"
        rows[low] = rows[high] = y0
    for k in range(1, 8):
        left = k if k <= 4 else k - 4
        outer = left % 2 == 0
        px, py, y0 = pad[left].x, pad[left].y, rows[left]
        # left-side extents, mirrored for cells 5 to 7
        x0 = px - 2.3 - width if outer else px + 2.3
        reach = (x0 + width - 1.3, px + 0.84) if outer else (px - 0.84, x0 + 1.3)
        flip = (lambda x: x) if k <= 4 else mirror_x
        mim_x = min(flip(x0), flip(x0 + width))
        pcell = canvas.layout.create_cell("cmim", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u"})
        instance = canvas.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(snap(mim_x), snap(y0))))
        instance.set_property(1, f"xm{k}.xdcm")
        canvas.box("TopMetal1", flip(reach[0]), py - 0.84, flip(reach[1]), py + 0.84)
        if outer:
            # bottom plate joined to the inner one of the row, below the CM risers
            canvas.box(M5, flip(x0 + width + 0.6), y0 - 0.6, flip(px + 1.7), y0 + 1.2)
        else:
            # bottom plate down to the group's VSS connector beyond the MIM
            via_x = x0 + width + 1.3
            y = vss[left]
            assert y0 < y < y0 + length, "no VSS connector under the capacitor"
            canvas.box(M5, flip(x0 + width), y - 0.4, flip(via_x + 0.4), y + 0.4)
            canvas.via(M4, flip(via_x), y)

def build():
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's SG13_dev PCell library is not loaded: set KLAYOUT_PATH to the kit's klayout folder")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("odec_core")
    canvas = Canvas(layout, top)
    labels = []

    # array geometry
    right_edge = (COLUMNS - 1) * PITCH_X + Mos(*UNIT).width
    mirror_x = lambda x: right_edge - x
    centre_x = right_edge / 2
    array_top = ROWS * PITCH_Y
    left_nets = ["n1", "n2", "n3", "n4", "sign1", "sign2", "sign3", "sign4"]
    right_nets = ["n5", "n6", "n7", "nr", "sign5", "sign6", "sign7"]
    trunk_x = {net: FIRST_TRUNK - TRUNK_PITCH * index for index, net in enumerate(left_nets)}
    trunk_x |= {net: mirror_x(FIRST_TRUNK - TRUNK_PITCH * index) for index, net in enumerate(right_nets)}
    vss_trunk = [(-2.0, -0.6), (mirror_x(-0.6), mirror_x(-2.0))]
    vbn_trunk = [-2.8, mirror_x(-2.8)]
    channel_ptap = [(-1.8, -0.8), (mirror_x(-0.8), mirror_x(-1.8))]
    trunk_span = {net: [] for net in trunk_x}
    vbn_span = [j * PITCH_Y - 0.29 for j in range(ROWS)]

    # groups beside the array: cells 1 to 4 on the left, 5 to 7 mirrored on the right
    group_cell = layout.create_cell("odec_core_msb")
    group = draw_group(Canvas(layout, group_cell))
    group_pitch = group["height"] + 0.8
    binary_y = array_top + 3.6
    column_top = binary_y + 1.0 + max(Mos(*size).finger for size in [REF_CASCODE, *BINARY_CASCODE.values()]) + 0.18
    group_y = {k: (column_top - group["height"] - group_pitch * (k - 1) if k <= 4 else column_top - group["height"] - group_pitch * (k - 5))
               for k in range(1, 8)}
    left_origin = FIRST_TRUNK - TRUNK_PITCH * (len(left_nets) - 1) - 1.0 - group["width"]
    column_bottom = min(group_y.values())
    lane = {"left": {}, "right": {}}
    for index, net in enumerate(["S1", "S2", "S3", "S4", "SENSE", "VDD"]):
        lane["left"][net] = left_origin - GROUP_OUTER - 0.6 - 0.8 * index
    for index, net in enumerate(["S5", "S6", "S7", "SENSE", "VDD"]):
        lane["right"][net] = mirror_x(left_origin - GROUP_OUTER - 0.6 - 0.8 * index)
    riser_span = {(side, net): [] for side in lane for net in lane[side]}
    group_trans = {}

    for k in range(1, 8):
        side = "left" if k <= 4 else "right"
        y0 = group_y[k]
        if side == "left":
            trans = db.DTrans(snap(left_origin), snap(y0))
        else:
            trans = db.DTrans(db.DTrans.M90, snap(mirror_x(left_origin)), snap(y0))
        instance = top.insert(db.DCellInstArray(group_cell.cell_index(), trans))
        instance.set_property(1, f"xm{k}")
        group_trans[k] = trans
        place = lambda point: trans * db.DPoint(*point)
        for layer, name, x, y in group["labels"]:
            text = {"CM": f"CM{k}", "CC": f"CC{k}"}.get(name, f"T{k}_{name[1:]}")
            point = place((x, y))
            labels.append((layer, text, point.x, point.y))
        for net, target in (("n", trunk_x[f"n{k}"]), ("sign", trunk_x[f"sign{k}"]), ("VSS", (vss_trunk[0][0] + vss_trunk[0][1]) / 2 if side == "left" else (vss_trunk[1][0] + vss_trunk[1][1]) / 2), ("VBN", vbn_trunk[0 if side == "left" else 1])):
            point = place(group[net])
            canvas.box(M4, point.x, point.y - 0.2, target, point.y + 0.2)
            on_strap = net == "VSS" and 0.4 < point.y % PITCH_Y < 4.6 and 0 < point.y < array_top
            if not on_strap:
                canvas.via(M3, target, point.y)
            if net in ("n", "sign"):
                trunk_span[f"{net}{k}"].append(point.y)
            if net == "VBN":
                vbn_span.append(point.y)
        for net, layer in (("S", M2), ("SENSE", M4), ("VDD", M2)):
            point = place(group[net])
            riser = lane[side][f"S{k}" if net == "S" else net]
            canvas.box(layer, point.x, point.y - (0.5 if net == "S" else 0.2), riser, point.y + (0.5 if net == "S" else 0.2))
            canvas.via(M3 if layer == M4 else M2, riser, point.y)
            riser_span[(side, f"S{k}" if net == "S" else net)].append(point.y)

    # outer and channel substrate ties
    ptap_top = column_top + 0.2
    canvas.ptap(left_origin + GROUP_PTAP[0], column_bottom, 1.0, ptap_top - column_bottom)
    canvas.ptap(mirror_x(left_origin + GROUP_PTAP[1]), column_bottom, 1.0, ptap_top - column_bottom)
    for x0, x1 in channel_ptap:
        canvas.ptap(x0, column_bottom, 1.0, ptap_top - column_bottom)
    inner_ptap = [left_origin + group["width"] + edge for edge in GROUP_INNER_PTAP]
    canvas.ptap(inner_ptap[0], column_bottom, 1.0, ptap_top - column_bottom)
    canvas.ptap(mirror_x(inner_ptap[1]), column_bottom, 1.0, ptap_top - column_bottom)

    # unit array
    unit_cell = layout.create_cell("odec_core_unit")
    unit = draw_unit(Canvas(layout, unit_cell))
    dummy_cell = layout.create_cell("odec_core_dummy")
    draw_unit(Canvas(layout, dummy_cell), dummy=True)
    members = unit_members()
    centre_lines = {"nl2": 9.85, "nl1": 10.45, "nl0": 11.25}
    centre_span = {net: [] for net in centre_lines}
    for j in range(ROWS):
        y = j * PITCH_Y
        row = 8 - j
        canvas.box(M2, vbn_trunk[0], y - 0.44, vbn_trunk[1], y - 0.14)
        for target in vbn_trunk:
            canvas.via(M2, target, y - 0.29)
        for track in (0, 7):
            ty = y + TRACK_Y[track]
            canvas.box(M2, -1.8, ty - 0.15, mirror_x(-1.8), ty + 0.15)
            for x_tie, x_trunk in ((-1.1, -1.6), (mirror_x(-1.1), mirror_x(-1.6))):
                canvas.centred("Via1", x_tie, ty, 0.19, 0.19)
                canvas.centred("Via2", x_trunk, ty, 0.19, 0.19)
        canvas.box(M4, vss_trunk[0][0], y + 0.6, vss_trunk[1][1], y + 4.4)
        for x0, x1 in vss_trunk:
            canvas.via_array(M3, x0, y + 0.6, x1, y + 4.4)

        tracks = {}
        for i in range(COLUMNS):
            x = i * PITCH_X
            column = i - 1
            interior = 1 <= j <= 8 and 1 <= i <= 9
            key, name, net = members[(row, column)] if interior else (None, "dummy", "VSS")
            if name == "dummy":
                name = f"dummy.{i}.{j}"
            slot = dummy_cell if net == "VSS" else unit_cell
            instance = top.insert(db.DCellInstArray(slot.cell_index(), db.DTrans(snap(x), snap(y))))
            instance.set_property(1, name)
            drain_x = x + unit.strip(1)
            if net == "VSS":
                for track in (0, 7):
                    canvas.strip_vias(drain_x, y + TRACK_Y[track] - 0.145, y + TRACK_Y[track] + 0.145)
                continue
            tracks.setdefault(net, []).append(drain_x)
        # long summing-node tracks are kept apart by the short sign and centre tracks
        order = {}
        for net in tracks:
            if net in centre_lines:
                order[net] = 5
            elif net.startswith("sign"):
                order[net] = 2
        for net in sorted(n for n in tracks if n not in order):
            # the track next to the supply alternates between the two cells of a side from row to row
            pool = [1, 3] if net in left_nets else [4, 6]
            pool = pool if j % 2 else pool[::-1]
            order[net] = next(t for t in pool if t not in order.values())
        for net, xs in tracks.items():
            ty = y + TRACK_Y[order[net]]
            for drain_x in xs:
                canvas.strip_vias(drain_x, ty - 0.145, ty + 0.145)
            target = centre_lines[net] if net in centre_lines else trunk_x[net]
            canvas.box(M2, min(xs + [target]) - 0.15, ty - 0.1, max(xs + [target]) + 0.15, ty + 0.1)
            canvas.via(M2, target, ty)
            (centre_span if net in centre_lines else trunk_span)[net].append(ty)

    # supply straps over the columns
    for i in range(COLUMNS):
        if i == COLUMNS // 2:
            continue
        x = i * PITCH_X
        canvas.box(M3, x + 0.4, 0.0, x + 1.26, array_top - 0.8)
        for j in range(ROWS):
            y = j * PITCH_Y
            for track in (0, 7):
                canvas.centred("Via2", x + 0.6, y + TRACK_Y[track], 0.19, 0.19)
                canvas.centred(M2, x + 0.6, y + TRACK_Y[track], 0.4, 0.4)
            canvas.via_array(M3, x + 0.4, y + 0.6, x + 1.26, y + 4.4)

    # binary group and the band that feeds it
    spots, binary_labels = draw_binary_group(canvas, 0.03, binary_y)
    labels += binary_labels
    # the reference line crosses the right channel, so it takes the gap between group 5's connectors
    crossing = sorted((group_trans[5] * db.DPoint(*group[net])).y for net in ("n", "sign", "VSS", "VBN"))
    gap = next((low, high) for low, high in zip(crossing, crossing[1:]) if high - low >= 1.4 and high > array_top + 0.9)
    band = {"nr": snap(max((gap[0] + gap[1]) / 2, array_top + 0.5))}
    assert band["nr"] - 0.2 >= gap[0] + 0.2 + 0.21 and band["nr"] + 0.2 <= gap[1] - 0.2 - 0.21, "the reference line meets a connector of group 5"
    band |= {net: band["nr"] + 0.7 * (index + 1) for index, net in enumerate(["nl2", "nl1", "nl0"])}
    assert band["nl0"] + 0.5 < binary_y + 0.5, "the band reaches the binary cascodes"
    for net, line_x in centre_lines.items():
        canvas.box(M3, line_x - 0.15, min(centre_span[net]) - 0.2, line_x + 0.15, band[net])
        canvas.via(M3, line_x, band[net])
    trunk_span["nr"].append(band["nr"])
    canvas.via(M3, trunk_x["nr"], band["nr"])
    for net in band:
        source = centre_lines.get(net, trunk_x["nr"])
        up_x, up_y = spots[net]
        canvas.box(M4, source, band[net] - 0.2, up_x, band[net] + 0.2)
        if abs(source - up_x) < 1.0:
            canvas.box(M3, min(source, up_x) - 0.2, band[net] - 0.2, max(source, up_x) + 0.2, band[net] + 0.2)
        canvas.via(M3, up_x, band[net])
        canvas.box(M3, up_x - 0.2, band[net], up_x + 0.2, up_y)
        canvas.via(M2, up_x, up_y)

    # trunks in the channels
    for net, x in trunk_x.items():
        canvas.box(M3, x - 0.15, min(trunk_span[net]) - 0.2, x + 0.15, max(trunk_span[net]) + 0.2)
    for x in vbn_trunk:
        canvas.box(M3, x - 0.2, min(vbn_span) - 0.2, x + 0.2, max(vbn_span) + 0.2)
    labels.append((M3, "VBN", vbn_trunk[0], PITCH_Y * 4))

    # jog channel between the groups and the switch row
    jog_y = column_top + 1.2
    jog_tracks = [["S1", "S5"], ["S2", "S6"], ["S3", "S7"], ["S4"], ["SL2"], ["SL1"], ["SL0"], ["SENSE"], ["VDD"]]
    track_y = {net: jog_y + 0.8 * index for index, nets in enumerate(jog_tracks) for net in nets}
    switch_ptap = track_y["VDD"] + 0.8
    switch_y = snap(switch_ptap + 3.4)
    obstacles = []
    for (side, net), ys in riser_span.items():
        x = lane[side][net]
        canvas.box(M3, x - 0.2, min(ys) - 0.2, x + 0.2, track_y[net] + 0.2)
        canvas.via(M3, x, track_y[net])
        obstacles.append((x - 0.2, x + 0.2, track_y[net] + 0.2))
    for x0, x1 in vss_trunk:
        canvas.box(M3, x0, column_bottom, x1, switch_ptap + 0.5)
        obstacles.append((x0, x1, switch_ptap + 0.5))
    labels.append((M3, "VSS", vss_trunk[0][0] + 0.7, column_bottom + 1.0))
    binary_risers = {}
    for net in ("SL2", "SL1", "SL0"):
        x0, x1, y = spots[net]
        x = (x0 + x1) / 2
        canvas.via(M2, x, y)
        canvas.box(M3, x - 0.3, y, x + 0.3, track_y[net] + 0.2)
        canvas.via(M3, x, track_y[net])
        obstacles.append((x - 0.3, x + 0.3, track_y[net] + 0.2))
        binary_risers[net] = x

    # switch row
    pair_cells, pairs = {}, []
    names = [(f"{k}", "m") for k in range(1, 5)] + [("L2", "l2"), ("L1", "l1"), ("L0", "l0")] + [(f"{k}", "m") for k in range(5, 8)]
    for _, kind in names:
        if kind not in pair_cells:
            cell = layout.create_cell(f"odec_core_pair_{kind}")
            pair_cells[kind] = (cell, draw_pair(Canvas(layout, cell), SWITCH_PAIR[kind]))
    total = sum(pair_cells[kind][1]["width"] for _, kind in names) + 1.5 * (len(names) - 1)
    x = centre_x - total / 2
    row_left = x
    spans = {}
    for suffix, kind in names:
        cell, info = pair_cells[kind]
        instance = top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(switch_y))))
        instance.set_property(1, f"pair{suffix}")
        for port in ("QP", "QN"):
            layer, px, py = info[port]
            labels.append((layer, f"{port}{suffix}", x + px, switch_y + py))
        net = f"S{suffix}"
        low = track_y[net]
        candidates = sorted((x + 0.5 + 0.2 * step for step in range(int((info["width"] - 1.0) / 0.2) + 1)),
                            key=lambda c: abs(c - (x + info["width"] / 2)))
        up_x = next(c for c in candidates if all(c + 0.3 + 0.3 < o0 or c - 0.3 - 0.3 > o1 or top_y < low - 0.3 for o0, o1, top_y in obstacles))
        source_y = switch_y + info["source"]
        canvas.box(M3, up_x - 0.3, low - 0.2, up_x + 0.3, source_y + 0.2)
        canvas.via(M3, up_x, low)
        canvas.via(M2, up_x, source_y)
        start = lane["left"].get(net, lane["right"].get(net, binary_risers.get(net)))
        spans.setdefault(low, []).append((min(start, up_x), max(start, up_x)))
        canvas.box(M4, start, low - 0.2, up_x, low + 0.2)
        x += info["width"] + 1.5
    row_right = x - 1.5
    for low, pieces in spans.items():
        pieces.sort()
        assert all(a[1] + 0.6 < b[0] for a, b in zip(pieces, pieces[1:])), f"jog track at {low} overlaps"
    for net in ("SENSE", "VDD"):
        canvas.box(M4, lane["left"][net], track_y[net] - 0.2, lane["right"][net], track_y[net] + 0.2)
        labels.append((M4, net, centre_x, track_y[net]))
    canvas.ptap(row_left, switch_ptap - 0.5, row_right - row_left, 1.0)
    for x0, x1 in vss_trunk:
        canvas.stack(M1, M3, (x0 + x1) / 2, switch_ptap)
    for net, (y0, y1) in (("OUTP", PAIR_OUTP), ("OUTN", PAIR_OUTN)):
        canvas.box(TM1, row_left, switch_y + y0, row_right, switch_y + y1)
        labels.append((TM1, net, centre_x, switch_y + (y0 + y1) / 2))

    if CM_DECAP:
        draw_decaps(canvas, group, group_trans, mirror_x)

    for layer, text, x, y in labels:
        canvas.label(layer, text, x, y)
    far = beyond_tie_reach(layout, top)
    assert not far, f"N+ active more than {TIE_REACH:g} um from a substrate tie at " + ", ".join(
        f"({box.left:.2f}, {box.bottom:.2f})" for box in far)
    return layout, top


def beyond_tie_reach(layout, top):
    """Boxes of the parts of N+ active outside NWell that lie farther than TIE_REACH from every substrate tie.

    The tie is P+ active outside NWell. It is grown as the kit's deck grows it for LU.b, in steps of 0.5 um with
    the corners cut to an octagon, which reaches 8% past TIE_REACH along a diagonal; the ties here are long
    strips, and every device lies beside one of their straight sides.
    """
    def region(name):
        index = layout.find_layer(*name)
        return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    activ, psd, nsd_block, nwell = (region(LAYERS[name]) for name in ("Activ", "pSD", "nSDBlock", "NWell"))
    ties = (activ & psd) - nwell
    n_active = activ - psd - nsd_block - nwell
    step = round(0.5 / layout.dbu)
    reach = ties.dup()
    for _ in range(round(TIE_REACH / 0.5)):
        reach = reach.sized(step, step, 1)
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in (n_active - reach).each_merged()]


if __name__ == "__main__":
    layout, top = build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"odec_core: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2, written to {OUTPUT}")
