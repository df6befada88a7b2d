# ==========================================================================
# core.py  drawn precharge, column mux and sense amplifier
# ==========================================================================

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
# Metal1 from one band of tracks to the next. Far wider than the rule, so
# that the outer track of a crossing pair couples little into the next band.
BAND_SPACE = 700
TRACK_SPACE = 220    # Metal2 ends on one track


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


def read_subcircuit(name, path=None):
    """Ports and transistors of one subcircuit in cells/NAME.sp, or in path."""
    path = path or ROOT / "cells" / f"{name}.sp"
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
# source/drain strip and of every gate.

class Group:
    def __init__(self, kind, finger_w, l, strips, gates):
        assert len(strips) == len(gates) + 1
        self.kind, self.finger_w, self.l = kind, finger_w, l
        self.strips, self.gates = strips, gates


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


def centroid_rows(first, second):
    """Input pair, one finger of each device a row, sides swapped every row.

    Each finger has its own diffusion with a dummy on the outer side. The
    dummy's gate and both strips are on the common source net, so that it
    adds no device to the netlist and no load to the drains.
    """
    if (first.w, first.l, first.ng) != (second.w, second.l, second.ng):
        raise ValueError(f"{first.name} and {second.name} differ in size")
    common = ({first.drain, first.source} & {second.drain, second.source}).pop()
    other = {d.name: (d.drain if d.source == common else d.source) for d in (first, second)}
    width = first.w // first.ng
    rows = []
    for index in range(first.ng):
        left, right = (first, second) if index % 2 == 0 else (second, first)
        rows.append([
            Group(first.kind, width, first.l, [common, common, other[left.name]], [common, left.gate]),
            Group(first.kind, width, first.l, [other[right.name], common, common], [right.gate, common]),
        ])
    return rows


# --------------------------------------------------------------------------
# Cell plans
# --------------------------------------------------------------------------
# Rows run bottom to top, each a list of groups left to right, and the cell
# is mirrored top to bottom afterwards where flip is set. slots give each
# trunk net its Metal3 positions counted from the left, and edges the cell
# edges (before the flip) that a trunk must reach.

def precharge_plan():
    ports, dev = read_subcircuit("precharge")
    return dict(
        name="precharge", ports=ports, width=PITCH, slots_count=5,
        rows=[("pmos", [pair(dev["XMPBL"], dev["XMPBLB"])]),
              ("pmos", [single(dev["XMPEQ"])])],
        rails=(None, "VDD"),
        slots={"BL": [0], "PRE_N": [1], "VDD": [2], "BLB": [4]},
        edges={"BL": "both", "BLB": "both"}, full_width=["PRE_N"], pairs=[("BL", "BLB")])


def colmux_plan():
    ports, dev = read_subcircuit("colmux")
    return dict(
        name="colmux", ports=ports, width=2 * PITCH, slots_count=10,
        rows=[("pmos", [single(dev["XMP0T"]), single(dev["XMP0C"]),
                        single(dev["XMP1C"], flip=True), single(dev["XMP1T"], flip=True)]),
              ("pmos", [single(dev["XMIT"]), single(dev["XMIC"], flip=True)])],
        rails=(None, "VDD"),
        slots={"BL0": [0], "MX": [1], "BLB0": [2], "VDD": [3, 6], "DL": [4], "DLB": [5],
               "BLB1": [7], "MXB": [8], "BL1": [9]},
        edges={"BL0": "bottom", "BLB0": "bottom", "BL1": "bottom", "BLB1": "bottom",
               "DL": "top", "DLB": "top", "VDD": "both"},
        full_width=["SEL0_N", "SEL1_N", "ISO"], pairs=[("DL", "DLB"), ("MX", "MXB")], flip=True)


# The drawn amplifier is still the first cut's. The design point's second
# stage has other devices, and is drawn once its sizes are final.
FIRST_CUT_AMPLIFIER = ROOT / "benches" / "pareto" / "sense_amp_first_cut.sp"


def sense_amp_plan():
    ports, dev = read_subcircuit("sense_amp", FIRST_CUT_AMPLIFIER)
    rows = [("nmos", groups) for groups in centroid_rows(dev["XMN1"], dev["XMN2"])]
    rows += [
        ("nmos", [single(dev["XMNT"])]),
        ("nmos", [pair(dev["XMN5"], dev["XMN6"])]),
        ("nmos", [pair(dev["XMN3"], dev["XMN4"])]),
        ("pmos", [pair(dev["XMP3"], dev["XMP4"])]),
        ("pmos", [pair(dev["XMPR1"], dev["XMPR2"])]),
        ("pmos", [single(dev["XMPT"])]),
    ]
    return dict(
        name="sense_amp", ports=ports, width=2 * PITCH, slots_count=10, rows=rows,
        rails=("VSS", "VDD"),
        slots={"VSS": [0, 9], "VDD": [0, 9], "SAE": [1, 8], "DI": [2], "DIB": [7], "TAIL": [3, 6],
               "SO": [3], "SOB": [6], "DL": [4], "DLB": [5], "TOP": [4, 5]},
        edges={"DL": "bottom", "DLB": "bottom"}, full_width=["SAE", "SAE_N"],
        pairs=[("DL", "DLB"), ("DI", "DIB"), ("SO", "SOB")], flip=True)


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
    for kind, groups in plan["rows"]:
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
        rows.append(dict(kind=kind, placed=placed, span=span,
                         height=max(p["group"].finger_w for p in placed)))

    # x of every group, each row centred
    for row in rows:
        x = (width - row["span"]) // 2 // 5 * 5
        for p in row["placed"]:
            p["x"] = x - p["extent"].left
            x += p["extent"].width() + GAP

    count = plan["slots_count"]
    slot_x = [width // 2 + (2 * k - (count - 1)) * TRACK_PITCH // 2 for k in range(count)]

    # terminals by channel: 2r below row r (gates), 2r+1 above it (strips)
    channels = [dict() for _ in range(2 * len(rows))]
    for r, row in enumerate(rows):
        for p in row["placed"]:
            for net, x in zip(p["group"].gates, p["fingers"]):
                channels[2 * r].setdefault(net, []).append(p["x"] + x)
            for net, x in zip(p["group"].strips, p["strips"]):
                channels[2 * r + 1].setdefault(net, []).append(p["x"] + x)

    # trunk ranges in channel numbers; the rails are -1 and len(channels)
    bottom_rail, top_rail = plan["rails"]
    reach = {}
    for c, nets in enumerate(channels):
        for net in nets:
            reach.setdefault(net, []).append(c)
    if bottom_rail:
        reach.setdefault(bottom_rail, []).append(-1)
    if top_rail:
        reach.setdefault(top_rail, []).append(len(channels))
    for net, where in reach.items():
        if net not in plan["slots"] and (len(where) > 1 or min(where) < 0 or max(where) >= len(channels)):
            raise RuntimeError(f"{plan['name']}: net {net} spans channels {where} and has no trunk slot")
    span_of = {net: (min(reach[net]), max(reach[net])) for net in plan["slots"]}
    for net, edge in plan["edges"].items():
        first, last = span_of[net]
        span_of[net] = (-1 if edge != "top" else first, len(channels) if edge != "bottom" else last)
    for k in range(count):
        users = sorted((span_of[n], n) for n, s in plan["slots"].items() if k in s)
        for (first, a), (second, b) in zip(users, users[1:]):
            if first[1] >= second[0]:
                raise RuntimeError(f"{plan['name']}: trunks {a} and {b} overlap in slot {k}")

    # Metal2 spans
    spans = []
    for c, nets in enumerate(channels):
        intervals = {}
        for net, xs in nets.items():
            xs = list(xs)
            if net in plan["slots"] and span_of[net][0] <= c <= span_of[net][1]:
                xs += [slot_x[k] for k in plan["slots"][net]]
            lo, hi = min(xs) - VIA_END, max(xs) + VIA_END
            if hi - lo < MIN_WIRE:
                middle = (lo + hi) // 10 * 5
                lo, hi = middle - MIN_WIRE // 2, middle + MIN_WIRE // 2
            if net in plan["full_width"]:
                lo, hi = 0, width
            intervals[net] = (lo, hi)
        spans.append(intervals)

    # A pair whose spans overlap in a channel takes two tracks there, so one
    # net lies nearer the devices. The crossings of each pair are evened out:
    # the nearer track goes to each net in turn, and a pair that crosses an
    # odd number of times is spread to cross also in the nearest channel of
    # the same side that holds both nets, with the same spans.
    crossing = {}
    for pair in plan["pairs"]:
        def crosses(c):
            if not all(net in spans[c] for net in pair):
                return False
            (lo_a, hi_a), (lo_b, hi_b) = (spans[c][net] for net in pair)
            return not (hi_a + TRACK_SPACE <= lo_b or hi_b + TRACK_SPACE <= lo_a)
        found = [c for c in range(len(channels)) if crosses(c)]
        if len(found) % 2:
            odd = found[-1]
            twins = [c for c in range(len(channels)) if c % 2 == odd % 2 and c not in found
                     and all(net in spans[c] for net in pair)]
            if twins:
                twin = min(twins, key=lambda c: abs(c - odd))
                for net in pair:
                    lo, hi = spans[twin][net]
                    spans[twin][net] = (min(lo, spans[odd][net][0]), max(hi, spans[odd][net][1]))
                found = sorted(found + [twin])
        for turn, c in enumerate(found):
            crossing.setdefault(c, []).append(list(pair) if turn % 2 == 0 else list(reversed(pair)))

    # tracks in every channel
    assigned = []
    for c, intervals in enumerate(spans):
        crossed = crossing.get(c, [])
        order = [(pair, True) for pair in crossed]
        order += [(list(pair), False) for pair in plan["pairs"] if set(pair) not in map(set, crossed)]
        order += [([net], False) for net in sorted(intervals)]
        tracks, total = pack(intervals, TRACK_SPACE, order)
        assigned.append(dict(intervals=intervals, tracks=tracks, total=total))

    # heights, bottom to top
    y_of = {}
    cursor = 200
    if bottom_rail:
        y_of[-1] = 330
        cursor = y_of[-1] + RAIL // 2
    for r, row in enumerate(rows):
        gate = assigned[2 * r]
        lowest = cursor + BAND_SPACE + VIA_END
        top_track = lowest + max(gate["total"] - 1, 0) * TRACK_PITCH
        row["base"] = top_track + 345
        gate["y"] = {net: top_track - t * TRACK_PITCH for net, t in gate["tracks"].items()}
        strip = assigned[2 * r + 1]
        first = row["base"] + row["height"] + 300
        strip["y"] = {net: first + t * TRACK_PITCH for net, t in strip["tracks"].items()}
        cursor = first + max(strip["total"] - 1, 0) * TRACK_PITCH + VIA_END
    if top_rail:
        y_of[len(channels)] = cursor + BAND_SPACE + RAIL // 2
        height = y_of[len(channels)] + 550
    else:
        height = cursor + 400
    height = (height + 9) // 10 * 10

    # devices
    for row in rows:
        for p in row["placed"]:
            cell.insert(pya.CellInstArray(p["variant"].cell_index(), pya.Trans(p["x"], row["base"])))

    # gates: poly pad, contact, Metal1 down to the track, Via1
    for r, row in enumerate(rows):
        base, gate = row["base"], assigned[2 * r]
        for p in row["placed"]:
            for net, x in zip(p["group"].gates, p["fingers"]):
                x += p["x"]
                half = max(150, p["group"].l // 2)
                canvas.box("poly", x - half, base - 480, x + half, base - 170)
                canvas.box("cont", x - CONT // 2, base - 405, x + CONT // 2, base - 245)
                track = gate["y"][net]
                canvas.box("metal1", x - 130, min(track - VIA_END, base - 550), x + 130, base - 200)
                canvas.square("via1", x, track, VIA)

    # strips: Metal1 up to the track, Via1
    for r, row in enumerate(rows):
        base, strip = row["base"], assigned[2 * r + 1]
        for p in row["placed"]:
            top = base + p["group"].finger_w
            for net, x in zip(p["group"].strips, p["strips"]):
                x += p["x"]
                track = strip["y"][net]
                canvas.box("metal1", x - 80, top - 100, x + 80, track)
                canvas.box("metal1", x - 105, track - VIA_END, x + 105, track + VIA_END)
                canvas.square("via1", x, track, VIA)

    # Metal2 tracks
    for channel in assigned:
        for net, (lo, hi) in channel["intervals"].items():
            y = channel["y"][net]
            canvas.box("metal2", lo, y - WIRE // 2, hi, y + WIRE // 2)

    # substrate and well ties along the cell's bottom and top edges
    rail_ends = (400, width - 400)
    for c, kind in ((-1, "ptap"), (len(channels), "ntap")):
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
        points[net] = [assigned[c]["y"][net] for c in range(max(first, 0), min(last, len(channels) - 1) + 1)
                       if net in assigned[c]["y"]]
        points[net] += [y_of[c] for c in (-1, len(channels))
                        if c in y_of and plan["rails"][0 if c < 0 else 1] == net]
        if not points[net]:
            raise RuntimeError(f"{plan['name']}: trunk {net} meets nothing")
    partner = {a: b for pair in plan["pairs"] for a, b in (pair, pair[::-1])}
    trunks = {}
    for net, slots in plan["slots"].items():
        # both trunks of a pair run over the same length
        reach = points[net] + points.get(partner.get(net), [])
        lo, hi = min(reach) - VIA_END, max(reach) + VIA_END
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
            for c in (-1, len(channels)):
                if c in y_of and plan["rails"][0 if c < 0 else 1] == net:
                    canvas.square("via1", x, y_of[c], VIA)
                    canvas.square("metal2", x, y_of[c], 400)
                    if k + 1 in slots:
                        canvas.box("metal2", x, y_of[c] - 200, slot_x[k + 1], y_of[c] + 200)

    # wells and implants
    pmos_rows = [r for r, row in enumerate(rows) if row["kind"] == "pmos"]
    if pmos_rows:
        if pmos_rows != list(range(pmos_rows[0], len(rows))) or top_rail is None:
            raise RuntimeError(f"{plan['name']}: PMOS rows must be the top rows, under the well tie")
        floor = 0 if pmos_rows[0] == 0 else rows[pmos_rows[0]]["base"] - 700
        canvas.box("nwell", 0, floor, width, height)
        for r in pmos_rows:
            row = rows[r]
            left = min(p["x"] + p["extent"].left for p in row["placed"]) - 180
            right = max(p["x"] + p["extent"].right for p in row["placed"]) + 180
            canvas.box("psd", left, row["base"] - 300, right, row["base"] + row["height"] + 300)

    # port labels, on the trunk where there is one
    for net in plan["ports"]:
        if net in plan["slots"]:
            x = slot_x[plan["slots"][net][0]]
            lo, hi = trunks[net]
            canvas.label("metal3", "m3pin", net, x, (lo + hi) // 2, WIRE // 2, 200)
        else:
            where = [(c, ch) for c, ch in enumerate(assigned) if net in ch["y"]]
            rails = [c for c in (-1, len(channels)) if c in y_of and plan["rails"][0 if c < 0 else 1] == net]
            if where:
                c, ch = where[0]
                lo, hi = ch["intervals"][net]
                canvas.label("metal2", "m2pin", net, (lo + hi) // 2, ch["y"][net], 200, WIRE // 2)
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
    # the amplifier last, because its sizes are still moving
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
