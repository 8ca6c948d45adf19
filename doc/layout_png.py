"""Layout picture of one cell."""
import argparse
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("layer_properties")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    args = parser.parse_args()

    # load the cell with the kit's colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if not view.load_layer_props(args.layer_properties):
        print(f"layout_png: cannot read {args.layer_properties}", file=sys.stderr)
        return 1
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # frame the whole cell, or the box given
    if args.box:
        frame = db.DBox(*args.box)
    else:
        layout = view.cellview(0).layout()
        frame = layout.top_cell().dbbox().enlarged(0.5, 0.5)
    height = max(1, round(args.width * frame.height() / frame.width()))
    view.resize(args.width, height)
    view.zoom_box(frame)
    view.save_image(args.png, args.width, height)
    print(f"layout_png: wrote {args.png}, {args.width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
