# ==========================================================================
# core.py  drawn precharge, column mux and sense amplifier
# ==========================================================================

import itertools
import os
import re
import sys
from pathlib import Path

import pya

# All coordinates are in nm (database unit 1 nm).

ROOT = Path(os.environ.get("TRASENS_ROOT", os.getcwd()))
OUT = ROOT / "build" / "layout"
PITCH = 2400

LAYERS = {
    "activ":   (1, 0),
    "poly":    (5, 0),
    "cont":    (6, 0),
    "metal1":  (8, 0),
    "m1pin":   (8, 2),
    "metal2":  (10, 0),
    "m2pin":   (10, 2),
    "psd":     (14, 0),
    "via1":    (19, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
    "m3pin":   (30, 2),
    "nwell":   (31, 0),
}

# --------------------------------------------------------------------------
# Drawing rules used below
# --------------------------------------------------------------------------

TRACK_PITCH = 420    # Metal2 tracks and Metal3 trunks
WIRE = 200           # Metal2 and Metal3 width
VIA = 190            # Via1 and Via2
VIA_END = 145        # half a via plus the 50 nm end enclosure
CONT = 160
GAP = 250            # between devices in a row
MIN_WIRE = 800       # Metal2 and Metal3 minimum area at 200 nm width
EDGE = {"nmos": 215, "pmos": 340}   # Activ to the cell edge, half the Activ or pSD space
RAIL = 290           # Metal1 of the tap rails, wide enough to end a Via1
# Substrate tie rail from the cell edge. Its Activ stays 0.24 um (NW.f) from
# an n-well that reaches the edge of the cell stacked against it.
TIE_EDGE = 390
# Metal1 from one band of tracks to the next. Far wider than the rule, so
# that the outer track of a crossing pair couples little into the next band.
BAND_SPACE = 700
TRACK_SPACE = 220    # Metal2 ends on one track

# Bands shared by two rows. Each Via1 there sits on a flat Metal1 pad, so
# that ends coming from opposite rows clear each other one track apart.
PAD_HALF_W = 145     # 50 nm past the via at its sides
PAD_HALF_H = 105     # 10 nm above and below it
METAL1_SPACE = 180
VIA_SPACE = 220
INNER_METAL = 300    # inner strip Metal1 past the Activ, for its minimum area
GATE_REACH = 345     # Activ edge to the nearest track, gate contacts
STRIP_REACH = 300    # Activ edge to the nearest track, strips
GATE_METAL = 550     # gate Metal1 from the Activ edge, for its minimum area
# A gate's Metal1 reaches GATE_METAL whatever its track, so in a shared band
# the nearest track keeps its pad within that length.
SHARED_GATE_REACH = GATE_METAL - PAD_HALF_H


# --------------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------------

class Device:
    def __init__(self, name, drain, gate, source, bulk, model, w, l, ng):
        self.name, self.drain, self.gate, self.source, self.bulk = name, drain, gate, source, bulk
        self.kind = "pmos" if "pmos" in model else "nmos"
        self.w, self.l, self.ng = w, l, ng


def to_nm(text):
    scale = {"u": 1e3, "n": 1.0, "m": 1e6, "p": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text.strip().lower())
    if not match:
        raise ValueError(f"size {text!r}")
    return round(float(match.group(1)) * scale.get(match.group(2), 1e9))


def read_subcircuit(name):
    """Ports and transistors of one subcircuit in cells/NAME.sp."""
    path = ROOT / "cells" / f"{name}.sp"
    lines, ports, devices = [], None, {}
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.split(";")[0])
    inside = False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if len(nodes) != 5 or not nodes[4].startswith("sg13_lv_"):
                raise ValueError(f"{name}: unexpected line {line!r}")
            if "m" in params and params["m"] != "1":
                raise ValueError(f"{name}: m on {words[0]} is not drawn")
            devices[words[0].upper()] = Device(
                words[0].upper(), *nodes[:4], nodes[4],
                to_nm(params["w"]), to_nm(params["l"]), int(params.get("ng", "1")))
    if ports is None or not devices:
        raise ValueError(f"no subcircuit {name} in {path}")
    return ports, devices


# --------------------------------------------------------------------------
# Device groups
# --------------------------------------------------------------------------
# A group is one kit PCell: a row of fingers with the net of every
# source/drain strip and of every gate. Inner strips of a series stack are
# joined by the diffusion alone and get no wire. A turned gate is contacted
# on the strip side of its row, and a turned strip runs out on the gate side.

class Group:
    def __init__(self, kind, finger_w, l, strips, gates, inner=(), turned_gates=(), turned_strips=()):
        assert len(strips) == len(gates) + 1
        self.kind, self.finger_w, self.l = kind, finger_w, l
        self.strips, self.gates = strips, gates
        self.inner = set(inner)
        self.turned_gates, self.turned_strips = set(turned_gates), set(turned_strips)


def single(device, flip=False):
    first, second = (device.drain, device.source) if flip else (device.source, device.drain)
    strips = [first if i % 2 == 0 else second for i in range(device.ng + 1)]
    return Group(device.kind, device.w // device.ng, device.l, strips, [device.gate] * device.ng)


def pair(left, right):
    """Two equal devices that share one strip net, mirrored about the middle strip."""
    if (left.kind, left.w, left.l, left.ng) != (right.kind, right.w, right.l, right.ng):
        raise ValueError(f"{left.name} and {right.name} differ in size")
    common = {left.drain, left.source} & {right.drain, right.source}
    if len(common) != 1:
        raise ValueError(f"{left.name} and {right.name} share no single net")
    common = common.pop()
    left_other = left.drain if left.source == common else left.source
    right_other = right.drain if right.source == common else right.source
    ng = left.ng
    strips = [common if (ng - i) % 2 == 0 else (left_other if i < ng else right_other) for i in range(2 * ng + 1)]
    return Group(left.kind, left.w // ng, left.l, strips, [left.gate] * ng + [right.gate] * ng)


def stack(devices, names):
    """Single-finger devices in series, left to right in the order named.

    Consecutive devices share one strip. A shared net that no other device
    of the cell uses is an inner node: the diffusion joins it, so it stays
    unwired.
    """
    chain = [devices[name] for name in names]
    first = chain[0]
    for device in chain:
        if (device.kind, device.w, device.l, device.ng) != (first.kind, first.w, first.l, 1):
            raise ValueError(f"{device.name} does not stack with {first.name}")
    shared = [{a.drain, a.source} & {b.drain, b.source} for a, b in zip(chain, chain[1:])]
    if any(len(nets) != 1 for nets in shared):
        raise ValueError(f"{' '.join(names)} are not one series chain")
    strips = [({first.drain, first.source} - shared[0]).pop()]
    for device in chain:
        if strips[-1] not in (device.drain, device.source):
            raise ValueError(f"{device.name} does not continue the chain at {strips[-1]}")
        strips.append(device.drain if device.source == strips[-1] else device.source)
    outside = {net for name, device in devices.items() if name not in names
               for net in (device.drain, device.gate, device.source)}
    inner = {net for net in strips[1:-1] if net not in outside and strips.count(net) == 1}
    return Group(first.kind, first.w, first.l, strips, [device.gate for device in chain], inner=inner)


def centroid_rows(first, second):
    """Input pair, one finger of each device a row, sides swapped every row.

    Each finger has its own diffusion with a dummy on the outer side. The
    dummy's gate and both strips are on the common source net, so that it
    adds no device to the netlist and no load to the drains. The two rows
    meet that net in the band between them: the lower row's dummy gates
    turn up into it and the upper row's common strips turn down into it.
    """
    if (first.w, first.l, first.ng) != (second.w, second.l, second.ng):
        raise ValueError(f"{first.name} and {second.name} differ in size")
    if first.ng != 2:
        raise ValueError(f"{first.name}: the centroid is drawn for two fingers")
    common = ({first.drain, first.source} & {second.drain, second.source}).pop()
    other = {d.name: (d.drain if d.source == common else d.source) for d in (first, second)}
    width = first.w // first.ng
    lower = [
        Group(first.kind, width, first.l, [common, common, other[first.name]], [common, first.gate],
              turned_gates={0}),
        Group(first.kind, width, first.l, [other[second.name], common, common], [second.gate, common],
              turned_gates={1}),
    ]
    upper = [
        Group(first.kind, width, first.l, [common, common, other[second.name]], [common, second.gate],
              turned_strips={0, 1}),
        Group(first.kind, width, first.l, [other[first.name], common, common], [first.gate, common],
              turned_strips={1, 2}),
    ]
    return lower, upper


# --------------------------------------------------------------------------
# Cell plans
# --------------------------------------------------------------------------
# Rows run bottom to top, each with its groups left to right, and the cell
# is mirrored top to bottom afterwards where flip is set. A row has its
# gates below or above it, and a joined row shares the band of tracks below
# it with the row underneath. A band is named by a row and the side of it.
#
# slots give each trunk net its Metal3 positions counted from the left, and
# edges the cell edges (before the flip) that a trunk must reach. full_width
# nets span the cell in every band they use, or, given as a mapping, in the
# band named. apart lists net groups of which no two nets of different
# groups may run on neighbouring tracks or trunks. orders fix the tracks of
# a band from the bottom, "" leaving a track empty, and shields run a rail's
# trunks on through a band where they have no track.

def row(kind, groups, name=None, gates="below", join=False):
    return dict(kind=kind, groups=groups, name=name, gates=gates, join=join)


def precharge_plan():
    ports, dev = read_subcircuit("precharge")
    return dict(
        name="precharge", ports=ports, width=PITCH, slots_count=5,
        rows=[row("pmos", [pair(dev["XMPBL"], dev["XMPBLB"])]),
              row("pmos", [single(dev["XMPEQ"])])],
        rails=(None, "VDD"),
        slots={"BL": [0], "PRE_N": [1], "VDD": [2], "BLB": [4]},
        edges={"BL": "both", "BLB": "both"}, full_width=["PRE_N"], pairs=[("BL", "BLB")])


def colmux_plan():
    ports, dev = read_subcircuit("colmux")
    return dict(
        name="colmux", ports=ports, width=2 * PITCH, slots_count=10,
        rows=[row("pmos", [single(dev["XMP0T"]), single(dev["XMP0C"]),
                           single(dev["XMP1C"], flip=True), single(dev["XMP1T"], flip=True)]),
              row("pmos", [single(dev["XMIT"]), single(dev["XMIC"], flip=True)])],
        rails=(None, "VDD"),
        slots={"BL0": [0], "MX": [1], "BLB0": [2], "VDD": [3, 6], "DL": [4], "DLB": [5],
               "BLB1": [7], "MXB": [8], "BL1": [9]},
        edges={"BL0": "bottom", "BLB0": "bottom", "BL1": "bottom", "BLB1": "bottom",
               "DL": "top", "DLB": "top", "VDD": "both"},
        full_width=["SEL0_N", "SEL1_N", "ISO"], pairs=[("DL", "DLB"), ("MX", "MXB")], flip=True)


def sense_amp_plan():
    ports, dev = read_subcircuit("sense_amp")

    # XMN2 takes the left of the lower input row, so that DL and DLB cross
    # only below it and DI and DIB only above the upper row, where the
    # Metal1 around them is their own.
    input_lower, input_upper = centroid_rows(dev["XMN2"], dev["XMN1"])
    rows = [
        # first stage, data lines entering at the bottom
        row("nmos", input_lower, "input_0"),
        row("nmos", input_upper, "input_1", join=True),

        # NMOS of the second stage
        row("nmos", [pair(dev["XMN5"], dev["XMN6"])], "output_reset", join=True),
        row("nmos", [pair(dev["XMN3"], dev["XMN4"])], "latch_n", gates="above", join=True),
        row("nmos", [single(dev["XMNR1"], flip=True), stack(dev, ["XMNT1", "XMNT2"]), single(dev["XMNR2"])],
            "tail", gates="above", join=True),

        # PMOS under the well tie
        row("pmos", [stack(dev, ["XMPR6", "XMPR5", "XMPR4", "XMPR1", "XMPR2", "XMPR3"])], "restore", join=True),
        row("pmos", [single(dev["XMPT"], flip=True)], "latch_tail", join=True),
        row("pmos", [pair(dev["XMP3"], dev["XMP4"])], "latch_p", gates="above", join=True),
    ]

    # The clocked gates of the tail row and the restore stacks face each
    # other across one band, so SAE is a single track and SAE_N runs up
    # from it to the second-stage tail only. That band leaves a track empty
    # between SAE_N and SAE, which switch in opposite directions, and the
    # rail trunks run on through it to screen DI and DIB from the SAE_N and
    # output trunks.
    return dict(
        name="sense_amp", ports=ports, width=2 * PITCH, slots_count=10, rows=rows,
        rails=("VSS", "VDD"),
        slots={"SO": [0], "VSS": [1, 8], "DIB": [2], "TAIL": [3, 6], "VDD": [3, 6],
               "DL": [4], "DLB": [5], "SAE_N": [4, 5], "DI": [7], "SOB": [9]},
        shields={"VSS": ("restore", "below"), "VDD": ("restore", "below")},
        edges={"DL": "bottom", "DLB": "bottom"},
        full_width={"SAE": ("tail", "above"), "SAE_N": ("tail", "above")},
        pairs=[("DL", "DLB"), ("DI", "DIB"), ("SO", "SOB")],
        apart=[("DI", "DIB"), ("SAE", "SAE_N", "SO", "SOB")],
        orders={("input_1", "below"): ["DI DIB", "TAIL", "DL", "DLB"],
                ("latch_n", "below"): ["VSS", "SO SOB"],
                ("tail", "below"): ["SO", "SOB", "VSS", "TAIL"],
                ("restore", "below"): ["SAE_N", "", "SAE", "SO", "SOB"],
                ("latch_tail", "below"): ["DI DIB", "VDD", "SAE_N"],
                ("latch_p", "below"): ["VDD", "TOP", "SO SOB"]},
        flip=True)


# --------------------------------------------------------------------------
# Geometry helpers
# --------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(pya.Box(int(left), int(bottom), int(right), int(top)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, pin, text, x, y, half_w, half_h):
        x, y = x // 5 * 5, y // 5 * 5
        self.box(pin, x - half_w, y - half_h, x + half_w, y + half_h)
        self.cell.shapes(self.index[pin]).insert(pya.Text(text, pya.Trans(int(x), int(y))))


def pcell_geometry(layout, variant):
    """Strip and finger centres of a kit PCell variant, relative to its Activ origin."""
    metal = layout.layer(*LAYERS["metal1"])
    poly = layout.layer(*LAYERS["poly"])
    strips = sorted({(s.box.left + s.box.right) // 2 for s in variant.shapes(metal).each() if s.is_box()})
    fingers = sorted({(s.box.left + s.box.right) // 2 for s in variant.shapes(poly).each() if s.is_box()})
    activ = layout.layer(*LAYERS["activ"])
    extent = pya.Region(variant.begin_shapes_rec(activ)).bbox()
    return strips, fingers, extent


def pack(intervals, spacing, order):
    """Left-edge track assignment.

    intervals: {net: (lo, hi)}; order: (nets, split) in turn, where the nets
    share a track when they fit, unless split puts them on adjacent tracks.
    """
    tracks, placed = [], {}
    for names, split in order:
        names = [n for n in names if n in intervals and n not in placed]
        if not names:
            continue
        track = 0
        while True:
            while len(tracks) <= track + len(names):
                tracks.append([])
            spans = [intervals[n] for n in names]
            together = not split and all(a[1] + spacing <= b[0] or b[1] + spacing <= a[0]
                           for i, a in enumerate(spans) for b in spans[i + 1:])
            wanted = [track] * len(names) if together else list(range(track, track + len(names)))
            if all(all(lo >= hi2 + spacing or hi <= lo2 - spacing for lo2, hi2 in tracks[t])
                   for t, (lo, hi) in zip(wanted, spans)):
                for name, t, span in zip(names, wanted, spans):
                    tracks[t].append(span)
                    placed[name] = t
                break
            track += 1
    return placed, max(placed.values()) + 1 if placed else 0


def pack_shared(intervals, ends, reach, order, pairs, apart, fixed=None):
    """Tracks of a band shared by two rows, counted from the bottom.

    ends: (net, x, kind, side) of each Metal1 end in the band, side "lower"
    for the row below; reach: (lower, upper) Activ edge to nearest track;
    order: pairs whose first net runs below the second. Every order of the
    nets is tried, each net taking the lowest track it fits, and the fewest
    tracks win, then the most pairs on one track. fixed, a list of tracks
    from the bottom, each a list of nets, is checked instead.
    """
    nets = sorted(intervals)
    group_of = {net: index for index, nets_apart in enumerate(apart) for net in nets_apart}

    def separated(a, b):
        return a in group_of and b in group_of and group_of[a] != group_of[b]

    def overlap(a, b, margin):
        (lo, hi), (lo2, hi2) = intervals[a], intervals[b]
        return lo < hi2 + margin and lo2 < hi + margin

    def fits(net, others):
        return all(not overlap(net, m, 2 * TRACK_PITCH if separated(net, m) else TRACK_SPACE) for m in others)

    def beside(net, others):
        return any(separated(net, m) and overlap(net, m, TRACK_SPACE) for m in others)

    # Metal1 ends from opposite rows that come within the Metal1 space in x
    close = [(a, b) for a in ends if a[3] == "lower" for b in ends if b[3] == "upper"
             if a[0] != b[0] and abs(a[1] - b[1]) - 2 * PAD_HALF_W < METAL1_SPACE]
    below = {net: set() for net in nets}
    for a, b in close:
        below[b[0]].add(a[0])
    for first, second in order:
        below[second].add(first)

    def clear(track, total):
        base = reach[0] + (total - 1) * TRACK_PITCH + reach[1]
        for a, b in close:
            top = reach[0] + track[a[0]] * TRACK_PITCH + PAD_HALF_H
            if a[2] == "gate":
                top = max(top, GATE_METAL)
            bottom = reach[0] + track[b[0]] * TRACK_PITCH - PAD_HALF_H
            if b[2] == "gate":
                bottom = min(bottom, base - GATE_METAL)
            if bottom - top < METAL1_SPACE:
                return False
        return True

    if fixed is not None:
        track = {net: t for t, names in enumerate(fixed) for net in names}
        if sorted(track) != nets or len(track) != sum(len(names) for names in fixed):
            raise RuntimeError(f"tracks {fixed} do not hold exactly {' '.join(nets)}")
        for t, names in enumerate(fixed):
            for index, net in enumerate(names):
                if not fits(net, names[index + 1:]):
                    raise RuntimeError(f"{net} does not fit on its track beside {' '.join(names)}")
                if t and beside(net, fixed[t - 1]):
                    raise RuntimeError(f"{net} runs beside a net kept apart from it")
        if not clear(track, len(fixed)):
            raise RuntimeError(f"Metal1 ends of the rows meet in tracks {fixed}")
        return track, len(fixed)

    best = None
    for sequence in itertools.permutations(nets):
        track, tracks = {}, []
        for net in sequence:
            low = max((track[m] + 1 for m in below[net] if m in track), default=0)
            high = min((track[m] - 1 for m in track if net in below[m]), default=2 * len(nets))
            t = low
            while t <= high:
                while len(tracks) <= t + 1:
                    tracks.append([])
                if fits(net, tracks[t]) and not beside(net, tracks[t - 1] if t else []) \
                        and not beside(net, tracks[t + 1]):
                    break
                t += 1
            if t > high:
                break
            tracks[t].append(net)
            track[net] = t
        if len(track) < len(nets):
            continue
        total = max(track.values()) + 1
        if not clear(track, total):
            continue
        split = sum(1 for a, b in pairs if a in track and b in track and track[a] != track[b])
        if best is None or (total, split) < best[0]:
            best = ((total, split), track)
    if best is None:
        raise RuntimeError(f"no track order for {' '.join(nets)}")
    return best[1], best[0][0]


# --------------------------------------------------------------------------
# Cell generator
# --------------------------------------------------------------------------

def draw(plan):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(plan["name"])
    canvas = Canvas(layout, cell)
    width = plan["width"]

    # kit devices, one PCell at a time
    rows = []
    for entry in plan["rows"]:
        kind, groups = entry["kind"], entry["groups"]
        placed = []
        for group in groups:
            params = {"w": f"{group.finger_w * len(group.gates) / 1000:g}u",
                      "l": f"{group.l / 1000:g}u", "ng": len(group.gates)}
            variant = layout.create_cell(kind, "SG13_dev", params)
            if variant is None:
                raise RuntimeError(f"kit PCell {kind} is not available (KLAYOUT_PATH)")
            strips, fingers, extent = pcell_geometry(layout, variant)
            if len(strips) != len(group.strips) or len(fingers) != len(group.gates):
                raise RuntimeError(f"{plan['name']}: PCell {kind} {params} drew {len(strips)} strips")
            placed.append(dict(group=group, variant=variant, strips=strips, fingers=fingers, extent=extent))
        span = sum(p["extent"].width() for p in placed) + GAP * (len(placed) - 1)
        width = max(width, span + 2 * EDGE[kind])
        rows.append(dict(entry, placed=placed, span=span, height=max(p["group"].finger_w for p in placed)))

    # x of every group, each row centred
    for current in rows:
        x = (width - current["span"]) // 2 // 5 * 5
        for p in current["placed"]:
            p["x"] = x - p["extent"].left
            x += p["extent"].width() + GAP

    count = plan["slots_count"]
    slot_x = [width // 2 + (2 * k - (count - 1)) * TRACK_PITCH // 2 for k in range(count)]

    # bands of tracks, bottom to top, each between two rows or a row and a rail
    bands = []
    for r, current in enumerate(rows):
        if current["join"]:
            if r == 0:
                raise RuntimeError(f"{plan['name']}: the first row has no row below to join")
            current["below"] = rows[r - 1]["above"]
            bands[current["below"]]["upper"] = r
        else:
            current["below"] = len(bands)
            bands.append(dict(lower=None, upper=r, ends=[]))
        current["above"] = len(bands)
        bands.append(dict(lower=r, upper=None, ends=[]))
    shared_bands = {c for c, band in enumerate(bands) if band["lower"] is not None and band["upper"] is not None}

    def band_of(name, side):
        return next(current[side] for current in rows if current["name"] == name)

    # Metal1 ends: gates on the row's gate side unless turned, strips opposite
    for r, current in enumerate(rows):
        sides = {"gate": current["gates"], "strip": "above" if current["gates"] == "below" else "below"}
        flipped = {"below": "above", "above": "below"}
        for p in current["placed"]:
            group = p["group"]
            for index, (net, x) in enumerate(zip(group.gates, p["fingers"])):
                side = flipped[sides["gate"]] if index in group.turned_gates else sides["gate"]
                bands[current[side]]["ends"].append(
                    dict(net=net, x=p["x"] + x, kind="gate", row=r, l=group.l, side=side))
            for index, (net, x) in enumerate(zip(group.strips, p["strips"])):
                if net not in group.inner:
                    side = flipped[sides["strip"]] if index in group.turned_strips else sides["strip"]
                    bands[current[side]]["ends"].append(
                        dict(net=net, x=p["x"] + x, kind="strip", row=r, side=side))
    band_nets = []
    for band in bands:
        nets = {}
        for end in band["ends"]:
            nets.setdefault(end["net"], []).append(end["x"])
        band_nets.append(nets)

    # trunk ranges in band numbers; the rails are -1 and len(bands)
    bottom_rail, top_rail = plan["rails"]
    reach = {}
    for c, nets in enumerate(band_nets):
        for net in nets:
            reach.setdefault(net, []).append(c)
    if bottom_rail:
        reach.setdefault(bottom_rail, []).append(-1)
    if top_rail:
        reach.setdefault(top_rail, []).append(len(band_nets))
    for net, where in reach.items():
        if net not in plan["slots"] and (len(where) > 1 or min(where) < 0 or max(where) >= len(band_nets)):
            raise RuntimeError(f"{plan['name']}: net {net} spans bands {where} and has no trunk slot")
    span_of = {net: (min(reach[net]), max(reach[net])) for net in plan["slots"]}
    shield_band = {net: band_of(*where) for net, where in plan.get("shields", {}).items()}
    for net, c in shield_band.items():
        span_of[net] = (min(span_of[net][0], c), max(span_of[net][1], c))
    for net, edge in plan["edges"].items():
        first, last = span_of[net]
        span_of[net] = (-1 if edge != "top" else first, len(band_nets) if edge != "bottom" else last)
    for k in range(count):
        users = sorted((span_of[n], n) for n, s in plan["slots"].items() if k in s)
        for (first, a), (second, b) in zip(users, users[1:]):
            if first[1] >= second[0]:
                raise RuntimeError(f"{plan['name']}: trunks {a} and {b} overlap in slot {k}")

    # nets kept apart never take neighbouring slots over the same bands
    group_of = {net: index for index, nets in enumerate(plan.get("apart", [])) for net in nets}
    for a, slots_a in plan["slots"].items():
        for b, slots_b in plan["slots"].items():
            if a not in group_of or group_of[a] >= group_of.get(b, -1):
                continue
            beside = any(abs(i - j) == 1 for i in slots_a for j in slots_b)
            if beside and span_of[a][0] <= span_of[b][1] and span_of[b][0] <= span_of[a][1]:
                raise RuntimeError(f"{plan['name']}: trunks {a} and {b} are neighbours")

    # bands that take a full-width track
    full_width = plan["full_width"]
    if isinstance(full_width, dict):
        wide = {(net, band_of(*where)) for net, where in full_width.items()}
    else:
        wide = {(net, c) for c in range(len(band_nets)) for net in full_width}

    # Metal2 spans
    spans = []
    for c, nets in enumerate(band_nets):
        intervals = {}
        for net, xs in nets.items():
            xs = list(xs)
            if net in plan["slots"] and span_of[net][0] <= c <= span_of[net][1]:
                xs += [slot_x[k] for k in plan["slots"][net]]
            lo, hi = min(xs) - VIA_END, max(xs) + VIA_END
            if hi - lo < MIN_WIRE:
                middle = (lo + hi) // 10 * 5
                lo, hi = middle - MIN_WIRE // 2, middle + MIN_WIRE // 2
            if (net, c) in wide:
                lo, hi = 0, width
            intervals[net] = (lo, hi)
        spans.append(intervals)

    # bands whose tracks the plan fixes
    fixed = {band_of(*where): [t.split() for t in tracks] for where, tracks in plan.get("orders", {}).items()}

    # A pair whose spans overlap in a band takes two tracks there, so one
    # net lies nearer the devices (in a shared band, lower). The crossings
    # of each pair are evened out: the nearer track goes to each net in turn,
    # and a pair that crosses an odd number of times is spread to cross also
    # in the nearest free band of the same side that holds both nets, with
    # the same spans. Where rows share bands, any band counts as the same side.
    crossing = {}
    for pair_nets in plan["pairs"]:
        def crosses(c):
            if not all(net in spans[c] for net in pair_nets):
                return False
            (lo_a, hi_a), (lo_b, hi_b) = (spans[c][net] for net in pair_nets)
            return not (hi_a + TRACK_SPACE <= lo_b or hi_b + TRACK_SPACE <= lo_a)
        found = [c for c in range(len(band_nets)) if crosses(c)]
        if len(found) % 2:
            odd = found[-1]
            twins = [c for c in range(len(band_nets)) if (shared_bands or c % 2 == odd % 2) and c not in found
                     and c not in fixed and all(net in spans[c] for net in pair_nets)]
            if twins:
                twin = min(twins, key=lambda c: abs(c - odd))
                for net in pair_nets:
                    lo, hi = spans[twin][net]
                    spans[twin][net] = (min(lo, spans[odd][net][0]), max(hi, spans[odd][net][1]))
                found = sorted(found + [twin])
        for turn, c in enumerate(found):
            crossing.setdefault(c, []).append(list(pair_nets) if turn % 2 == 0 else list(reversed(pair_nets)))

    # tracks in every band
    def reach_of(c, r):
        if not any(e["kind"] == "gate" and e["row"] == r for e in bands[c]["ends"]):
            return STRIP_REACH
        return SHARED_GATE_REACH if c in shared_bands else GATE_REACH

    assigned = []
    for c, intervals in enumerate(spans):
        crossed = crossing.get(c, [])
        if c in shared_bands:
            ends = [(e["net"], e["x"], e["kind"], "lower" if e["row"] == bands[c]["lower"] else "upper")
                    for e in bands[c]["ends"]]
            band_reach = (reach_of(c, bands[c]["lower"]), reach_of(c, bands[c]["upper"]))
            try:
                tracks, total = pack_shared(intervals, ends, band_reach, [] if c in fixed else crossed,
                                            plan["pairs"], plan.get("apart", []), fixed.get(c))
            except RuntimeError as error:
                raise RuntimeError(f"{plan['name']}, band {c}: {error}")
            assigned.append(dict(intervals=intervals, tracks=tracks, total=total))
            continue
        if c in fixed:
            # listed from the bottom; a band under its row counts from the top
            total = len(fixed[c])
            tracks = {net: (total - 1 - t if bands[c]["upper"] is not None else t)
                      for t, names in enumerate(fixed[c]) for net in names}
            if sorted(tracks) != sorted(intervals):
                raise RuntimeError(f"{plan['name']}, band {c}: tracks {fixed[c]} do not hold its nets")
            assigned.append(dict(intervals=intervals, tracks=tracks, total=total))
            continue
        order = [(pair_nets, True) for pair_nets in crossed]
        order += [(list(pair_nets), False) for pair_nets in plan["pairs"]
                  if set(pair_nets) not in map(set, crossed)]
        order += [([net], False) for net in sorted(intervals)]
        tracks, total = pack(intervals, TRACK_SPACE, order)
        assigned.append(dict(intervals=intervals, tracks=tracks, total=total))

    # heights, bottom to top
    y_of = {}
    cursor = 200
    if bottom_rail:
        y_of[-1] = TIE_EDGE
        cursor = y_of[-1] + RAIL // 2
    for r, current in enumerate(rows):
        if not current["join"]:
            below = assigned[current["below"]]
            lowest = cursor + BAND_SPACE + VIA_END
            top_track = lowest + max(below["total"] - 1, 0) * TRACK_PITCH
            current["base"] = top_track + reach_of(current["below"], r)
            below["y"] = {net: top_track - t * TRACK_PITCH for net, t in below["tracks"].items()}
        above = assigned[current["above"]]
        first = current["base"] + current["height"] + reach_of(current["above"], r)
        above["y"] = {net: first + t * TRACK_PITCH for net, t in above["tracks"].items()}
        last = first + max(above["total"] - 1, 0) * TRACK_PITCH
        if current["above"] in shared_bands:
            rows[r + 1]["base"] = last + reach_of(current["above"], r + 1)
        else:
            cursor = last + VIA_END
    if top_rail:
        y_of[len(band_nets)] = cursor + BAND_SPACE + RAIL // 2
        height = y_of[len(band_nets)] + 550
    else:
        height = cursor + 400
    height = (height + 9) // 10 * 10

    # nets kept apart never run on neighbouring tracks
    for c, laid in enumerate(assigned):
        for a, ya in laid["y"].items():
            for b, yb in laid["y"].items():
                if a not in group_of or group_of[a] >= group_of.get(b, -1) or abs(ya - yb) > TRACK_PITCH:
                    continue
                (lo, hi), (lo2, hi2) = laid["intervals"][a], laid["intervals"][b]
                if lo < hi2 + TRACK_SPACE and lo2 < hi + TRACK_SPACE:
                    raise RuntimeError(f"{plan['name']}: {a} and {b} run side by side in band {c}")

    # devices
    for current in rows:
        for p in current["placed"]:
            cell.insert(pya.CellInstArray(p["variant"].cell_index(), pya.Trans(p["x"], current["base"])))

    # Metal1 ends: a gate gets a poly pad and contact, a strip its own Metal1
    # from the PCell. In a shared band the Via1 sits on a flat pad.
    for c, band in enumerate(bands):
        for end in band["ends"]:
            current = rows[end["row"]]
            base, top = current["base"], current["base"] + current["height"]
            x, track = end["x"], assigned[c]["y"][end["net"]]
            up = end["side"] == "above"
            if end["kind"] == "gate":
                half = max(150, end["l"] // 2)
                if up:
                    canvas.box("poly", x - half, top + 170, x + half, top + 480)
                    canvas.box("cont", x - CONT // 2, top + 245, x + CONT // 2, top + 405)
                else:
                    canvas.box("poly", x - half, base - 480, x + half, base - 170)
                    canvas.box("cont", x - CONT // 2, base - 405, x + CONT // 2, base - 245)
                reach_end = PAD_HALF_H if c in shared_bands else VIA_END
                if up:
                    canvas.box("metal1", x - 130, top + 200, x + 130, max(track + reach_end, top + GATE_METAL))
                else:
                    canvas.box("metal1", x - 130, min(track - reach_end, base - GATE_METAL), x + 130, base - 200)
            elif up:
                canvas.box("metal1", x - 80, top - 100, x + 80, track)
            else:
                canvas.box("metal1", x - 80, track, x + 80, base + 100)
            if c in shared_bands:
                continue
            if end["kind"] == "strip":
                canvas.box("metal1", x - 105, track - VIA_END, x + 105, track + VIA_END)
            canvas.square("via1", x, track, VIA)

        # Pads of one net on one track closer than the Metal1 space become
        # one pad, with a Via1 only where it clears the last one.
        if c not in shared_bands:
            continue
        for net, track in assigned[c]["y"].items():
            xs = sorted(end["x"] for end in band["ends"] if end["net"] == net)
            clusters = []
            for x in xs:
                if clusters and x - clusters[-1][-1] < 2 * PAD_HALF_W + METAL1_SPACE:
                    clusters[-1].append(x)
                else:
                    clusters.append([x])
            for cluster in clusters:
                canvas.box("metal1", cluster[0] - PAD_HALF_W, track - PAD_HALF_H,
                           cluster[-1] + PAD_HALF_W, track + PAD_HALF_H)
                last = None
                for x in cluster:
                    if last is None or x - last >= VIA + VIA_SPACE:
                        canvas.square("via1", x, track, VIA)
                        last = x

    # Inner strips of a stack carry only the PCell's Metal1, too small
    # alone, so it runs on past the Activ.
    for current in rows:
        strips_above = current["gates"] == "below"
        for p in current["placed"]:
            for net, x in zip(p["group"].strips, p["strips"]):
                if net in p["group"].inner:
                    x += p["x"]
                    if strips_above:
                        top = current["base"] + current["height"]
                        canvas.box("metal1", x - 80, top - 100, x + 80, top + INNER_METAL)
                    else:
                        canvas.box("metal1", x - 80, current["base"] - INNER_METAL, x + 80, current["base"] + 100)

    # Metal2 tracks
    for laid in assigned:
        for net, (lo, hi) in laid["intervals"].items():
            y = laid["y"][net]
            canvas.box("metal2", lo, y - WIRE // 2, hi, y + WIRE // 2)

    # substrate and well ties along the cell's bottom and top edges
    rail_ends = (400, width - 400)
    for c, kind in ((-1, "ptap"), (len(band_nets), "ntap")):
        if c not in y_of:
            continue
        y = y_of[c]
        canvas.box("activ", rail_ends[0], y - 150, rail_ends[1], y + 150)
        canvas.box("metal1", rail_ends[0], y - RAIL // 2, rail_ends[1], y + RAIL // 2)
        contacts = (rail_ends[1] - rail_ends[0] - 140 + 180) // (CONT + 180)
        x = (width - contacts * (CONT + 180) + 180) // 10 * 5
        for _ in range(contacts):
            canvas.box("cont", x, y - 80, x + CONT, y + 80)
            x += CONT + 180
        if kind == "ptap":
            canvas.box("psd", rail_ends[0] - 100, y - 250, rail_ends[1] + 100, y + 250)

    # Metal3 trunks, with Via2 at their tracks and stacked vias at the rails
    points = {}
    for net in plan["slots"]:
        first, last = span_of[net]
        points[net] = [assigned[c]["y"][net] for c in range(max(first, 0), min(last, len(band_nets) - 1) + 1)
                       if net in assigned[c]["y"]]
        points[net] += [y_of[c] for c in (-1, len(band_nets))
                        if c in y_of and plan["rails"][0 if c < 0 else 1] == net]
        if not points[net]:
            raise RuntimeError(f"{plan['name']}: trunk {net} meets nothing")
    partner = {a: b for pair_nets in plan["pairs"] for a, b in (pair_nets, pair_nets[::-1])}
    trunks = {}
    for net, slots in plan["slots"].items():
        # both trunks of a pair run over the same length, and a shield
        # trunk runs on past every track of its band
        reach_y = points[net] + points.get(partner.get(net), [])
        if net in shield_band:
            reach_y += list(assigned[shield_band[net]]["y"].values())
        lo, hi = min(reach_y) - VIA_END, max(reach_y) + VIA_END
        edge = plan["edges"].get(net)
        if edge in ("both", "bottom"):
            lo = 0
        if edge in ("both", "top"):
            hi = height
        if hi - lo < MIN_WIRE:
            lo = (lo + hi) // 10 * 5 - MIN_WIRE // 2
            hi = lo + MIN_WIRE
        trunks[net] = (lo, hi)
        for k in slots:
            x = slot_x[k]
            canvas.box("metal3", x - WIRE // 2, lo, x + WIRE // 2, hi)
            for y in points[net]:
                canvas.square("via2", x, y, VIA)
            for c in (-1, len(band_nets)):
                if c in y_of and plan["rails"][0 if c < 0 else 1] == net:
                    canvas.square("via1", x, y_of[c], VIA)
                    canvas.square("metal2", x, y_of[c], 400)
                    if k + 1 in slots:
                        canvas.box("metal2", x, y_of[c] - 200, slot_x[k + 1], y_of[c] + 200)

    # wells and implants
    pmos_rows = [r for r, current in enumerate(rows) if current["kind"] == "pmos"]
    if pmos_rows:
        if pmos_rows != list(range(pmos_rows[0], len(rows))) or top_rail is None:
            raise RuntimeError(f"{plan['name']}: PMOS rows must be the top rows, under the well tie")
        floor = 0 if pmos_rows[0] == 0 else rows[pmos_rows[0]]["base"] - 700
        canvas.box("nwell", 0, floor, width, height)
        for r in pmos_rows:
            current = rows[r]
            left = min(p["x"] + p["extent"].left for p in current["placed"]) - 180
            right = max(p["x"] + p["extent"].right for p in current["placed"]) + 180
            canvas.box("psd", left, current["base"] - 300, right, current["base"] + current["height"] + 300)

    # port labels, on the trunk where there is one
    for net in plan["ports"]:
        if net in plan["slots"]:
            x = slot_x[plan["slots"][net][0]]
            lo, hi = trunks[net]
            canvas.label("metal3", "m3pin", net, x, (lo + hi) // 2, WIRE // 2, 200)
        else:
            where = [(c, laid) for c, laid in enumerate(assigned) if net in laid["y"]]
            rails = [c for c in (-1, len(band_nets)) if c in y_of and plan["rails"][0 if c < 0 else 1] == net]
            if where:
                c, laid = where[0]
                lo, hi = laid["intervals"][net]
                canvas.label("metal2", "m2pin", net, (lo + hi) // 2, laid["y"][net], 200, WIRE // 2)
            elif rails:
                canvas.label("metal1", "m1pin", net, width // 2, y_of[rails[0]], 200, 130)
            else:
                raise RuntimeError(f"{plan['name']}: port {net} is not drawn")

    cell.flatten(-1, True)
    if plan.get("flip"):
        cell.transform(pya.Trans(pya.Trans.M0, 0, height))
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{plan['name']}.gds"
    layout.write(str(path))
    print(f"{plan['name']}: {width / 1000:g} x {height / 1000:g} um, {path.relative_to(ROOT)}")


def main():
    names = os.environ.get("CELLS", "").split()
    plans = [precharge_plan, colmux_plan, sense_amp_plan]
    for plan in plans:
        if names and plan.__name__.replace("_plan", "") not in names:
            continue
        draw(plan())


try:
    main()
except Exception as error:
    print(f"core.py: {error}", file=sys.stderr)
    sys.exit(1)
