import os

import klayout.db as db

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "EXTBlock": (111, 0), "SalBlock": (28, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, cut space, enclosure kept by the metals on every side
CUTS = {
    "Cont": (0.16, 0.18, 0.07),
    "Via1": (0.19, 0.22, 0.06), "Via2": (0.19, 0.22, 0.06),
    "Via3": (0.19, 0.22, 0.06), "Via4": (0.19, 0.22, 0.06),
    "TopVia1": (0.42, 0.42, 0.42),
}
# wider cut space in arrays of more than this many rows and columns
ARRAYS = {"Cont": (4, 0.20), "Via1": (3, 0.29), "Via2": (3, 0.29), "Via3": (3, 0.29), "Via4": (3, 0.29)}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25


def snap(value, grid=0.005):
    return round(value / grid) * grid


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, name, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[name]).insert(db.DBox(left, bottom, right, top))
        return db.DBox(left, bottom, right, top)

    def ring(self, name, inner, width):
        outer = inner.enlarged(width, width)
        region = db.Region(outer.to_itype(self.layout.dbu)) - db.Region(inner.to_itype(self.layout.dbu))
        self.cell.shapes(self.index[name]).insert(region)

    def cuts(self, name, x1, y1, x2, y2, margin=None):
        size, space, enclosure = CUTS[name]
        margin = enclosure if margin is None else margin
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))

        def count(extent, pitch):
            return max(1, int((extent - 2 * margin - size) / pitch + 1e-9) + 1)

        pitch = size + space
        columns = count(right - left, pitch)
        rows = count(top - bottom, pitch)
        if name in ARRAYS and min(rows, columns) > ARRAYS[name][0]:
            space = ARRAYS[name][1]
            pitch = size + space
            columns = count(right - left, pitch)
            rows = count(top - bottom, pitch)
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        if width > right - left - 2 * margin + 1e-9 or height > top - bottom - 2 * margin + 1e-9:
            raise ValueError(f"{name} array does not fit in ({left}, {bottom}; {right}, {top})")
        x0 = snap((left + right - width) / 2)
        y0 = snap((bottom + top - height) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(name, x, y, x + size, y + size)

    def stack(self, bottom_metal, top_metal, x1, y1, x2, y2):
        first = METALS.index(bottom_metal)
        last = METALS.index(top_metal)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            self.cuts(VIAS[level], x1, y1, x2, y2)

    def label(self, metal, text, x1, y1, x2, y2):
        number = LAYERS[metal][0]
        pin = self.layout.layer(number, PIN_DATATYPE)
        note = self.layout.layer(number, TEXT_DATATYPE)
        self.cell.shapes(pin).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        center = db.DPoint(snap((x1 + x2) / 2), snap((y1 + y2) / 2))
        self.cell.shapes(pin).insert(db.DText(text, db.DTrans(center)))
        self.cell.shapes(note).insert(db.DText(text, db.DTrans(center)))


def read_devices(layout, device_dir, names):
    """The generated device cells of names, read from their GDS files in device_dir."""
    cells = {}
    for name in names:
        path = os.path.join(device_dir, name + ".gds")
        if not os.path.isfile(path):
            raise FileNotFoundError(f"device GDS missing: {path}")
        layout.read(path)
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"{path} holds no cell {name}")
        cells[name] = cell
    return cells
