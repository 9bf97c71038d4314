"""PNGs of a drawn cell through KLayout's own renderer, with the kit's layer colours and labels.
$PYTHON_EXE layout/plot.py build/gds/boot_switch.gds docs/layout_boot_switch.png
writes the whole cell there, and with --detail=NAME:x0,y0,x1,y1 (um) a zoom to docs/layout_NAME.png."""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def view_of(gds):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.4")
    return view


def plot(gds, png, box=None, width=1200, height=None):
    view = view_of(gds)
    if box:
        target = db.DBox(*box)
    else:
        target = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = height or max(200, int(width * target.height() / target.width()))
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    # linewidth 1, no oversampling (small files), default resolution, the box, in colour
    view.save_image_with_options(png, width, height, 1, 1, 0, target, False)
    print(f"wrote {png} ({width} x {height})")


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--detail", action="append", default=[], metavar="NAME:X0,Y0,X1,Y1")
    a = ap.parse_args()
    plot(a.gds, a.png)
    for d in a.detail:
        name, box = d.split(":")
        plot(a.gds, os.path.join(os.path.dirname(a.png), f"layout_{name}.png"),
             box=[float(v) for v in box.split(",")], width=900)
