#------------------------------------------------------------------------------
# picture.py  Picture of a drawn cell for the documents
#------------------------------------------------------------------------------
"""KLAYOUT_PYTHON layout/picture.py CELL.gds LAYERS.lyp OUT.png

Every drawn layer is shown, texts and the grid are not. The PNGs under
doc/plots/ named gruvic_CELL_layout.png are made by this script through
`make pictures`.
"""

import sys

import klayout.lay as lay

WIDTH = 640
HEIGHT = 640


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        sys.exit(__doc__)
    layout, layers, target = argv

    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
