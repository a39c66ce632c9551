# Plots a drawn leaf for the documentation (doc/CELL_layout.png from build/layout/CELL.gds, make layout-png), with KLayout in batch.
"""Plot a drawn cell with the kit's layer colours.

usage: plot_layout.py LAYOUT.gds OUTPUT.png [WIDTH_PX]
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers shown (GDS layer/datatype): n-well, diffusion and taps, poly and the
# poly resistor marker, li, metals 1 to 4 with their vias and port labels, and the
# MIM capacitors' top plates.
# Contacts, implants and markers are left out, so the plot reads as a floorplan.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (68, 5), (69, 5), (70, 5), (71, 5)}


def main(source, target, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(source), True)
    # the kit's colours where PDK_ROOT names the kit, else KLayout's own
    colours = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if os.environ.get("PDK_ROOT") and colours.exists():
        view.load_layer_props(str(colours))
    layout = view.cellview(0).layout()
    for props in view.each_layer():
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = bool(info) and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(target), width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_layout.py LAYOUT.gds OUTPUT.png [WIDTH_PX]")
    main(sys.argv[1], sys.argv[2], *(int(arg) for arg in sys.argv[3:]))
