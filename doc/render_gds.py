"""Render a GDS to PNG with the kit's layer properties."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=1600, box=None):
    print(f"render_gds: {gds} -> {png}")
    if not os.path.isfile(gds):
        raise SystemExit(f"render_gds: no such file {gds}")
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    # Frame the cell with a 2 % margin and give the image its aspect ratio
    top = view.cellview(view.active_cellview_index).layout().top_cell()
    area = db.DBox(*box) if box else top.dbbox().enlarged(0.02 * top.dbbox().width())
    height = max(1, int(width * area.height() / area.width()))
    view.zoom_box(area)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 7):
        raise SystemExit("usage: render_gds.py GDS PNG [x1 y1 x2 y2]")
    area = [float(v) for v in sys.argv[3:]] if len(sys.argv) == 7 else None
    render(sys.argv[1], sys.argv[2], box=area)
