# Layout picture from GDS

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py CELL.gds CELL.png")
    gds, png = sys.argv[1], sys.argv[2]
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

    print(f"picture: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(properties)
    view.max_hier()

    # Frame the top cell with a small margin and keep its aspect ratio
    layout = view.active_cellview().layout()
    frame = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH * frame.height() / frame.width())
    view.zoom_box(frame)
    view.save_image(png, WIDTH, height)
    print(f"picture: wrote {png}, {WIDTH} x {height} px")


if __name__ == "__main__":
    main()
