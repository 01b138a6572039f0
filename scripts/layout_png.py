# ----------------------------------------------------------------------
# layout_png.py  generates doc/astep_residue_layout.png from the built GDS
# ----------------------------------------------------------------------
# Run by `make layout-png` with the Python that carries KLayout's module:
#   $PYTHON_EXE scripts/layout_png.py build/layout/astep_residue.gds OUT.png
# Shows diffusion, poly, local interconnect, metal 1 to 4 and MIM.

import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1200

# (layer, datatype): colour
SHOWN = {
    (65, 20): 0x7fbf7f,   # diffusion
    (66, 20): 0xbf3f3f,   # poly
    (67, 20): 0x9f7fdf,   # local interconnect
    (68, 20): 0x3f3fff,   # metal 1
    (69, 20): 0xdf3fdf,   # metal 2
    (70, 20): 0x1f9f1f,   # metal 3
    (71, 20): 0xff8f00,   # metal 4
    (89, 44): 0x5f5f00,   # MIM
}


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    gds, out = argv[1], argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    layout = view.active_cellview().layout()
    if layout.top_cell() is None:
        sys.exit(f"layout_png: no top cell in {gds}")
    view.max_hier()
    seen = set()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current().dup()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        if props.visible:
            seen.add(key)
            props.fill_color = SHOWN[key]
            props.frame_color = SHOWN[key]
            props.dither_pattern = 5
        view.set_layer_properties(it, props)
        it.next()
    missing = [k for k in ((68, 20), (89, 44)) if k not in seen]
    if missing:
        sys.exit(f"layout_png: layers {missing} absent from {gds}")
    box = layout.top_cell().dbbox()
    height_px = max(200, int(WIDTH_PX * box.height() / box.width()))
    view.zoom_fit()
    view.save_image(out, WIDTH_PX, height_px)


if __name__ == "__main__":
    main(sys.argv)
