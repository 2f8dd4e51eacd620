#------------------------------------------------------------------------------
# picture.py  Picture of the routed gruvic_control
#------------------------------------------------------------------------------
"""KLAYOUT_PYTHON flow/picture.py ROUTED.gds LAYERS.lyp OUT.png"""

import sys

import klayout.lay as lay

WIDTH = 640
HEIGHT = 640

# layers drawn, by layer/datatype
SHOWN = {
    (8, 0),     # Metal1
    (10, 0),    # Metal2
    (30, 0),    # Metal3
    (50, 0),    # Metal4
    (67, 0),    # Metal5
    (126, 0),   # TopMetal1
    (134, 0),   # TopMetal2
    (189, 0),   # prBoundary
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        sys.exit(__doc__)
    layout, layers, target = argv

    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(layers)
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
