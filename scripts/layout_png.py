import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ("cedra_amp", "cedra_fb")
GAP_UM = 10.0
WIDTH_PX = 900


def core(folder):
    # Both cells side by side in one view, so the picture keeps their relative size.
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cedra_core_view")
    x = 0.0
    for name in CELLS:
        path = folder / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"layout_png: {path} is missing; run make layout first")
        source = db.Layout()
        source.read(str(path))
        if not source.has_cell(name):
            sys.exit(f"layout_png: {path} holds no cell {name}")
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return layout


def main():
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        sys.exit(f"layout_png: {layers} is missing")
    combined = folder / "cedra_core_view.gds"
    layout = core(folder)
    layout.write(str(combined))
    extent = layout.top_cell().dbbox().enlarged(2.0, 2.0)

    # RENDER
    view = lay.LayoutView()
    view.load_layout(str(combined), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_box(extent)
    height = max(1, round(WIDTH_PX * extent.height() / extent.width()))
    view.save_image(str(target), WIDTH_PX, height)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
