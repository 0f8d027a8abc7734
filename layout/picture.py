"""Picture of the three drawn core blocks side by side, for the README."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

import core

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
GAP = 20.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/core.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    qarray = core.draw_qarray(layout).cell
    rnet = core.draw_rnet(layout, core.ROOT / "design/arnbg_rnet.spice").cell
    squarer = core.draw_squarer(layout, core.ROOT / "design/arnbg_squarer.spice").cell

    # rnet on the left, the array above the squarer on its right
    picture = layout.create_cell("core")
    x = rnet.dbbox().right + GAP
    placements = [
        (rnet, 0.0, 0.0),
        (squarer, x - squarer.dbbox().left, -squarer.dbbox().bottom),
        (qarray, x - qarray.dbbox().left, squarer.dbbox().height() + GAP - qarray.dbbox().bottom),
    ]
    for cell, dx, dy in placements:
        picture.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(dx, dy))))

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = picture
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = picture.dbbox()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"{args.out}: {args.width} x {height} px")


if __name__ == "__main__":
    main()
