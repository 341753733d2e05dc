# Layers and drawing steps that the block scripts share

import klayout.db as db

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m3pin": (30, 2),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]


def um(value):
    return f"{value:.3f}u"


class Drawing:
    """One top cell of a new layout on the kit's grid."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYER.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def place(self, pcell, params, x, y):
        cell = self.layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"PCell {pcell} not found")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def via(self, x, y, lower, upper):
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            self.box(f"via{level + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(first, last + 1):
            width, height = (0.3, 0.3) if level == 0 else (0.5, 0.29)
            self.box(METALS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
