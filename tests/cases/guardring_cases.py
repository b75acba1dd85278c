import pathlib
import random
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)

# GEOMETRY (nm)
# The contact centerline is 24 x 11 contact pitches, so the corner contacts land on the grid.
CENTER = db.Box(-1080, -1280, 7080, 2460)
CONT_PITCH = 340
CONT_SIZE = 160
GAP = db.Box(6800, 400, 7400, 760)  # 0.36 um cut across the right side
INSIDE = [db.Vector(0, 0), db.Vector(4000, 0)]
OUTSIDE = db.Vector(9000, 0)
STRAP = db.Box(2900, -2200, 3300, -1280)
ISLAND = db.Box(2900, -3500, 3300, -3100)
PAD = db.Box(2850, -2250, 3350, -1750)
VIA = db.Box(3005, -2095, 3195, -1905)
LABEL_AT = db.Trans(3100, -2000)
ISLAND_LABEL_AT = db.Trans(3100, -3300)

CASES = {
    "ring": {},
    "no_ring": {"ring": False},
    "gap": {"gap": True},
    "label_vdd": {"label": "vdd"},
    "label_isolated": {"label_on": "island"},
    "one_inside": {"enclose": "one"},
    "no_devices": {"devices": False},
    "via_stack": {"label_on": "metal2"},
    "via_stack_no_via": {"label_on": "metal2", "via": False},
}


def _band(box, half_width):
    return db.Region(box.enlarged(half_width, half_width)) - db.Region(box.enlarged(-half_width, -half_width))


def _contacts():
    centers = set()
    for x in range(CENTER.left, CENTER.right + 1, CONT_PITCH):
        centers.add((x, CENTER.bottom))
        centers.add((x, CENTER.top))
    for y in range(CENTER.bottom, CENTER.top + 1, CONT_PITCH):
        centers.add((CENTER.left, y))
        centers.add((CENTER.right, y))
    half = CONT_SIZE // 2
    return db.Region([db.Box(x - half, y - half, x + half, y + half) for x, y in sorted(centers)])


def device_cell(layout):
    cell = layout.create_cell("m1_half")
    cell.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 2000, 1000))
    cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(935, -180, 1065, 1180))
    return cell


def new_top():
    """An empty lna_core and a function that draws shapes on one of its layers."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")

    def draw(layer, shapes):
        top.shapes(layout.layer(*layer)).insert(shapes)

    return layout, top, draw


def write_case(path, ring=True, gap=False, label="vss", label_on="metal1", via=True, enclose="both", devices=True):
    layout, top, draw = new_top()

    # DEVICES
    if devices:
        device = device_cell(layout)
        places = INSIDE if enclose == "both" else [INSIDE[0], OUTSIDE]
        for place in places:
            top.insert(db.CellInstArray(device.cell_index(), db.Trans(place)))

    # GUARD RING
    if ring:
        activ = _band(CENTER, 150)
        psd = _band(CENTER, 180)
        metal1 = _band(CENTER, 80)
        cont = _contacts()
        if gap:
            cut = db.Region(GAP)
            activ -= cut
            psd -= cut
            metal1 -= cut
            cont = cont.not_interacting(cut)
        draw(ACTIV, activ)
        draw(PSD, psd)
        draw(CONT, cont)
        draw(METAL1, metal1)

    # VSS TIE
    draw(METAL1, db.Region(STRAP))
    if label_on == "metal1":
        draw(METAL1_TEXT, db.Text(label, LABEL_AT))
    elif label_on == "island":
        draw(METAL1, db.Region(ISLAND))
        draw(METAL1_TEXT, db.Text(label, ISLAND_LABEL_AT))
    elif label_on == "metal2":
        if via:
            draw(VIA1, db.Region(VIA))
        draw(METAL2, db.Region(PAD))
        draw(METAL2_TEXT, db.Text(label, LABEL_AT))
    else:
        raise ValueError(f"unknown label placement {label_on}")

    layout.write(str(path))
    return path


def write_garbled(path, size=4096, seed=1):
    generator = random.Random(seed)
    pathlib.Path(path).write_bytes(bytes(generator.getrandbits(8) for _ in range(size)))
    return path


# Writes every case into a directory for viewing in KLayout.
if __name__ == "__main__":
    directory = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/guardring_cases")
    directory.mkdir(parents=True, exist_ok=True)
    for name, options in CASES.items():
        print(write_case(directory / f"{name}.gds", **options))
