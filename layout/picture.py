#------------------------------------------------------------------------------
# picture.py  Picture of a drawn cell or the routed logic for the documents
#------------------------------------------------------------------------------
"""KLAYOUT_PYTHON layout/picture.py LAYOUT.gds LAYERS.lyp OUT.png [LAYER/DATATYPE ...]

Every drawn layer is shown unless layers are listed; texts and the grid are
not. The PNGs under doc/plots/ named gruvic_CELL_layout.png are made by this
script through `make pictures`, and gruvic_control_routed.png through `make
flow-picture`.
"""

import sys

import klayout.lay as lay

WIDTH = 640
HEIGHT = 640


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        sys.exit(__doc__)
    layout, layers, target, *shown = argv
    try:
        shown = {tuple(int(part) for part in item.split("/")) for item in shown}
    except ValueError:
        sys.exit(f"layers are given as LAYER/DATATYPE: {' '.join(argv[3:])}")

    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(layers)
    view.max_hier()
    if shown:
        for node in view.each_layer():
            node.visible = (node.source_layer, node.source_datatype) in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
