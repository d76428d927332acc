# The divider's layout plot, drawn from its GDS with KLayout's Python module and the kit's layer colours
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--caption", default="")
    ap.add_argument("--width", type=int, default=1100)
    a = ap.parse_args()
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(a.gds):
        sys.exit(f"plot_layout: no GDS at {a.gds} (make layout-draw)")
    if not os.path.isfile(lyp):
        sys.exit(f"plot_layout: the kit's layer properties are missing: {lyp}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(a.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    top = view.active_cellview().cell
    box = top.dbbox()
    if a.caption:                       # the caption as a ruler's label under the cell
        ant = lay.Annotation()
        y = box.bottom - 0.04 * box.height()
        ant.p1, ant.p2 = db.DPoint(box.left, y), db.DPoint(box.left, y)
        ant.fmt, ant.style, ant.outline = a.caption, lay.Annotation.StyleLine, lay.Annotation.OutlineDiag
        view.insert_annotation(ant)
        box = box + db.DPoint(box.left, y - 0.04 * box.height())
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    h = max(200, int(a.width * box.height() / max(box.width(), 1e-9)))
    view.save_image_with_options(a.png, a.width, h, 0, 0, 0, db.DBox(), False)
    print(f"{a.png}: {top.name}, {box.width():.1f} x {box.height():.1f} um"
          + (f" ({a.caption})" if a.caption else ""))


if __name__ == "__main__":
    main()
