"""Picture of the drawn core, in the kit's layer colours."""
import os
import sys

import pya

WIDTH, HEIGHT = 760, 600


def main(gds, out, layers):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: {gds}: no such file")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    if layers and os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()

    # Show the core's lower left corner: two tie rows, four rows of cells and the VSS strap
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(pya.DBox(box.left, box.bottom, box.left + 14.0, box.bottom + 11.0))
    view.save_image(out, WIDTH, HEIGHT)
    print(f"plot_layout: wrote {out}")


main(globals().get("gds", "build/layout/pw_array.gds"), globals().get("out", "doc/img/pw_array.png"),
     globals().get("layers", os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")))
