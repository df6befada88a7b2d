# ==========================================================================
# rules.py  latch-up and wide-metal spacing on the drawn core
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
METAL1, METAL2 = (8, 0), (10, 0)

# LU.b, in nm
TIE_REACH = 20000
CIRCLE_POINTS = 64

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


def latchup(region):
    """N+ Activ outside NWell farther than 20 um from a contacted pSD tie."""
    activ, nwell = region(ACTIV), region(NWELL)
    if activ.is_empty():
        raise RuleError("no Activ")
    nplus = activ - region(PSD) - nwell
    ties = (activ & region(PSD) - nwell).interacting(region(CONT))

    # A 64-gon inscribed in the 20 um circle, so the reach is slightly short.
    circle = pya.Polygon([pya.Point(round(TIE_REACH * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                    round(TIE_REACH * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                          for k in range(CIRCLE_POINTS)])
    reach = pya.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    outside = nplus - reach.merged()
    return outside.count(), [outside.bbox()] if not outside.is_empty() else []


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


def main():
    totals = {"LU.b": 0, **{name: 0 for name in WIDE_SPACING}}
    for cell in CELLS:
        region = read(ROOT / "build" / "layout" / f"{cell}.gds")
        found = {"LU.b": latchup(region)}
        for name, (layer, wider, space, run) in WIDE_SPACING.items():
            found[name] = wide_spacing(region, layer, wider, space, run)
        for name, (count, where) in found.items():
            totals[name] += count
            places = ", ".join(f"({box.center().x / 1000:g}, {box.center().y / 1000:g})" for box in where)
            print(f"{cell} {name}: {count} violations" + (f" near {places}" if count else ""))
    for name, count in totals.items():
        print(f"{name.replace('.', '_').lower()}_violations = {count}")
    return 1 if any(totals.values()) else 0


try:
    status = main()
except (RuleError, RuntimeError) as error:
    print(f"rules.py: {error}", file=sys.stderr)
    status = 1
sys.exit(status)
