# ==========================================================================
# rules.py  latch-up, wide-metal spacing and stacking of the drawn core
# ==========================================================================

import math
import os
import sys
from pathlib import Path

try:
    import pya
except ImportError:
    import klayout.db as pya

ROOT = Path(os.environ.get("TRASENS_ROOT", os.getcwd()))
CELLS = os.environ.get("CELLS", "precharge colmux sense_amp").split()

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)
PINS = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}

# LU.a and LU.b, in nm
TIE_REACH = 20000
CIRCLE_POINTS = 64

# The amplifier sits under the column mux, and only these nets join across
# the edge between them, on Metal3.
STACK = ("colmux", "sense_amp")
STACK_NETS = {"DL", "DLB"}

# M1.e and M2.e: (layer, wider than, space, parallel run above), in nm
WIDE_SPACING = {
    "M1.e": (METAL1, 300, 220, 1000),
    "M2.e": (METAL2, 390, 240, 1000),
}


class RuleError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    layout = pya.Layout()
    layout.read(str(path))
    if layout.dbu != 0.001:
        raise RuleError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells")
    top = tops[0]

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return pya.Region()
        return pya.Region(top.begin_shapes_rec(index)).merged()

    return region


def beyond_ties(devices, ties):
    """Parts of devices farther than 20 um from every tie."""
    # A 64-gon inscribed in the 20 um circle, so the reach is slightly short.
    circle = pya.Polygon([pya.Point(round(TIE_REACH * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                    round(TIE_REACH * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                          for k in range(CIRCLE_POINTS)])
    reach = pya.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    outside = devices - reach.merged()
    return outside.count(), [outside.bbox()] if not outside.is_empty() else []


def latchup(region):
    """N+ Activ outside NWell farther than 20 um from a contacted pSD tie."""
    activ, nwell = region(ACTIV), region(NWELL)
    if activ.is_empty():
        raise RuleError("no Activ")
    nplus = activ - region(PSD) - nwell
    ties = (activ & region(PSD) - nwell).interacting(region(CONT))
    return beyond_ties(nplus, ties)


def well_latchup(region):
    """P+ Activ inside NWell farther than 20 um from a contacted n-well tie."""
    activ, nwell, psd = region(ACTIV), region(NWELL), region(PSD)
    pplus = activ & psd & nwell
    ties = ((activ - psd) & nwell).interacting(region(CONT))
    return beyond_ties(pplus, ties)


def stacking(upper_path, lower_path):
    """Metal joined across the edge of two cells placed one above the other.

    Every joined shape must carry one port name of both cells, and each net
    of STACK_NETS must join on Metal3.
    """
    cells = []
    for path in (lower_path, upper_path):
        if not path.is_file():
            raise RuleError(f"{path} is missing")
        layout = pya.Layout()
        layout.read(str(path))
        cells.append((layout, layout.top_cells()[0]))
    (lower, lower_top), (upper, upper_top) = cells
    if lower_top.bbox().width() != upper_top.bbox().width():
        return 1, [lower_top.bbox()]
    shift = pya.Trans(0, lower_top.bbox().top - upper_top.bbox().bottom)

    found, places, joined = 0, [], set()
    for layer, pin in PINS.items():
        sides = []
        for layout, top, trans in ((lower, lower_top, pya.Trans()), (upper, upper_top, shift)):
            index, pin_index = layout.find_layer(*layer), layout.find_layer(*pin)
            metal = pya.Region(top.begin_shapes_rec(index)).merged() if index is not None else pya.Region()
            labels = []
            if pin_index is not None:
                for shape in top.begin_shapes_rec(pin_index).each():
                    if shape.shape().is_text():
                        point = shape.trans() * shape.shape().text.trans.disp
                        labels.append((shape.shape().text.string, trans * pya.Point(point.x, point.y)))
            sides.append((metal.transformed(trans), labels))
        for polygon in (sides[0][0] + sides[1][0]).merged().each():
            piece = pya.Region(polygon)
            if piece.interacting(sides[0][0]).is_empty() or piece.interacting(sides[1][0]).is_empty():
                continue
            names = [{name for name, point in labels if polygon.inside(point)} for _, labels in sides]
            if len(names[0]) == 1 and names[0] == names[1] and layer == METAL3:
                joined |= names[0]
            else:
                found += 1
                places.append(polygon.bbox())
    missing = STACK_NETS - joined
    return found + len(missing), places[:3]


def wide_spacing(region, layer, wider, space, run):
    """Space from each line wider than wider to any metal, where they run side by side over run."""
    metal = region(layer)
    if metal.is_empty():
        raise RuleError(f"no shapes on {layer[0]}/{layer[1]}")
    half = wider // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, []
    pairs = metal.separation_check(wide, space, False, pya.Region.Projection, None, run + 1, None)
    return pairs.count(), [pair.bbox() for pair in pairs.each()][:3]


def report(cell, name, count, where):
    places = ", ".join(f"({box.center().x / 1000:g}, {box.center().y / 1000:g})" for box in where)
    print(f"{cell} {name}: {count} violations" + (f" near {places}" if count and where else ""))


def main():
    totals = {"LU.a": 0, "LU.b": 0, **{name: 0 for name in WIDE_SPACING}}
    for cell in CELLS:
        region = read(ROOT / "build" / "layout" / f"{cell}.gds")
        found = {"LU.a": well_latchup(region), "LU.b": latchup(region)}
        for name, (layer, wider, space, run) in WIDE_SPACING.items():
            found[name] = wide_spacing(region, layer, wider, space, run)
        for name, (count, where) in found.items():
            totals[name] += count
            report(cell, name, count, where)

    # the column pair, as placed
    if all(cell in CELLS for cell in STACK):
        count, where = stacking(*(ROOT / "build" / "layout" / f"{cell}.gds" for cell in STACK))
        totals["stack"] = count
        report(" over ".join(STACK), "stack", count, where)
    for name, count in totals.items():
        print(f"{name.replace('.', '_').lower()}_violations = {count}")
    return 1 if any(totals.values()) else 0


try:
    status = main()
except (RuleError, RuntimeError) as error:
    print(f"rules.py: {error}", file=sys.stderr)
    status = 1
sys.exit(status)
