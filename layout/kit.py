#------------------------------------------------------------------------------
# kit.py  Kit PCells and drawing helpers for the layout scripts
#------------------------------------------------------------------------------
"""Loads the SG13G2 PCells into klayout.db and draws the few shapes that
every layout script needs: devices, via stacks, wires and port labels."""

import os
import sys

import klayout.db as db

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"),
             os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

# layer, datatype
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "NWell": (31, 0), "MIM": (36, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
}
LABEL_DATATYPE = 25

# keys each PCell declares; any other key is refused, because the PCell
# would drop it and draw its default device without a word
PARAMETERS = {
    "nmos": {"w", "l", "ng"},
    "pmos": {"w", "l", "ng"},
    "cmim": {"w", "l"},
    "ptap1": {"w", "l"},
    "ntap1": {"w", "l"},
    "via_stack": {"b_layer", "t_layer", "vn_columns", "vn_rows"},
}


def um(value):
    """Database units from micrometres."""
    return int(round(value * 1000))


class Cell:
    """One top cell in a fresh layout, with the kit's PCells available."""

    def __init__(self, name):
        if not db.Technology.has_technology("sg13g2"):
            db.Technology.create_technology("sg13g2").load(os.path.join(KLAYOUT, "tech", "sg13g2.lyt"))
        import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    # devices
    def pcell(self, kind, **parameters):
        unknown = set(parameters) - PARAMETERS[kind]
        if unknown:
            raise KeyError(f"{kind} has no parameter {sorted(unknown)}")
        for key, value in parameters.items():
            if key in ("w", "l") and not isinstance(value, str):
                raise TypeError(f"{kind} {key}={value!r}: give a string with its unit, such as '2u'")
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(kind, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {kind}")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, kind, x, y, mirror=False, rotation=0, **parameters):
        """Places a PCell with its origin at (x, y) um and returns its
        instance; mirror flips it about the y axis before the rotation."""
        cell = self.pcell(kind, **parameters)
        flip = db.Trans(db.Trans.M90) if mirror else db.Trans()
        transform = db.Trans(rotation // 90, False, um(x), um(y)) * flip
        return self.top.insert(db.CellInstArray(cell.cell_index(), transform))

    def bbox(self, instance, layer=None):
        """Bounding box of an instance in um, whole or on one layer."""
        if layer is None:
            return instance.dbbox()
        box = instance.cell.dbbox_per_layer(self.layer(layer))
        return box.transformed(instance.dcplx_trans)

    # wires
    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def wire(self, layer, points, width):
        """A straight or bent wire through (x, y) um points, square ends
        extended by half its width."""
        path = db.Path([db.Point(um(x), um(y)) for x, y in points], um(width), um(width / 2), um(width / 2))
        self.top.shapes(self.layer(layer)).insert(path)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        return self.place("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)

    # ports
    def label(self, layer, text, x, y):
        """A port label on the metal's label layer; metal must lie below it."""
        number, _ = LAYERS[layer]
        label_layer = self.layout.layer(number, LABEL_DATATYPE)
        self.top.shapes(label_layer).insert(db.Text(text, db.Trans(um(x), um(y))))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
