# ==========================================================================
# picture.py  PNG of the drawn core cells
# ==========================================================================

import os
import sys
from pathlib import Path

import pya

ROOT = Path(os.environ.get("TRASENS_ROOT", os.getcwd()))
CELLS = ["precharge", "colmux", "sense_amp"]
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SPACING = 1500
HIDDEN = {(51, 0), (63, 0), (40, 0)}   # heat, text and substrate markers of the PCells


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    cells = {}
    for name in CELLS:
        source = pya.Layout()
        source.read(str(ROOT / "build" / "layout" / f"{name}.gds"))
        target = layout.create_cell(name)
        target.copy_tree(source.cell(name))
        cells[name] = target

    # the column mux on the amplifier, as the column pair places them, and
    # the precharge beside the mux
    amplifier, mux, precharge = (cells[name].bbox() for name in ("sense_amp", "colmux", "precharge"))
    mux_bottom = amplifier.height()
    places = {
        "sense_amp": (-amplifier.left, -amplifier.bottom),
        "colmux": (-mux.left, mux_bottom - mux.bottom),
        "precharge": (mux.width() + SPACING - precharge.left, mux_bottom + mux.height() - precharge.top),
    }
    for name, (x, y) in places.items():
        top.insert(pya.CellInstArray(cells[name].cell_index(), pya.Trans(x, y)))

    # render
    view = pya.LayoutView()
    view.show_layout(layout, True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    output = ROOT / "doc" / "core_layout.png"
    view.save_image(str(output), 560, 1000)
    print(f"wrote {output.relative_to(ROOT)}, {output.stat().st_size // 1024} kB")


try:
    main()
except Exception as error:
    print(f"picture.py: {error}", file=sys.stderr)
    sys.exit(1)
