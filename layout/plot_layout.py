#!/usr/bin/env python3
"""Picture of a drawn block for the docs: the GDS through KLayout's LayoutView, in the kit's colours.

    $PYTHON_EXE layout/plot_layout.py [IN.gds] [OUT.png] [WIDTH_PX]
        defaults: build/layout/ring_core.gds  docs/ring_core_layout.png  900

Markers, texts and the implant layers are hidden, so that wells, diffusion, poly and the metals show.
"""
import os
import sys

import klayout.db as kdb
import klayout.lay as klay

HIDE = {(14, 0), (7, 0), (28, 0), (111, 0), (24, 0), (63, 0), (51, 0), (52, 0), (40, 0)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "docs/ring_core_layout.png"
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                       "tech", "sg13g2.lyp")
    view = klay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    ly = view.active_cellview().layout()
    present = {(i.layer, i.datatype) for i in (ly.get_info(li) for li in ly.layer_indexes())}
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in present and key not in HIDE
        view.set_layer_properties(it, props)
        it.next()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height = int(width * bbox.height() / bbox.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, bbox, False)
    print(f"plot_layout.py: wrote {png} ({width} x {height} px) from {gds}")


if __name__ == "__main__":
    main()
