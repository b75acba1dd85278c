import klayout.db as db

from guardring_cases import ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, PSD, device_cell, new_top

# GEOMETRY (nm)
RING_INNER = db.Box(-1000, -1200, 9600, 2400)
RING_WIDTH = 500
LABEL_AT = db.Trans(-750, -1450)
HALF_AT = [db.Trans(1800, 0), db.Trans(4800, 0)]
DUMMY_AT = {"left": db.Trans(0, 0), "right": db.Trans(db.Trans.M90, 8600, 0)}

# dummy terminals in cell coordinates, each with its contacts, pad and tie to the ring
TERMINALS = {
    "drain": ([db.Box(80, 420, 240, 580)], db.Box(50, 100, 270, 900), db.Box(50, -1450, 270, 100)),
    "gate": ([db.Box(320, 1220, 480, 1380)], db.Box(290, 1190, 510, 1410), db.Box(290, 1190, 510, 2650)),
    "source": ([db.Box(560, 420, 720, 580)], db.Box(530, 100, 750, 900), db.Box(530, -1450, 750, 100)),
}

CASES = {
    "dummies": {},
    "no_left_dummy": {"dummies": ("right",)},
    "no_right_dummy": {"dummies": ("left",)},
    "gate_loose": {"loose": "gate"},
    "drain_loose": {"loose": "drain"},
    "source_loose": {"loose": "source"},
}


def _dummy(layout):
    cell = layout.create_cell("m1_dummy")
    cell.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 800, 1000))
    cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(335, -180, 465, 1180))
    cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(300, 1180, 500, 1400))
    for contacts, pad, _ in TERMINALS.values():
        for contact in contacts:
            cell.shapes(layout.layer(*CONT)).insert(contact)
        cell.shapes(layout.layer(*METAL1)).insert(pad)
    return cell


def write_case(path, dummies=("left", "right"), loose=None):
    layout, top, draw = new_top()

    # ROW
    half = device_cell(layout)
    for trans in HALF_AT:
        top.insert(db.CellInstArray(half.cell_index(), trans))

    # DUMMIES
    # The loose terminal is taken on the right dummy, which is mirrored.
    dummy = _dummy(layout)
    for side in dummies:
        trans = DUMMY_AT[side]
        top.insert(db.CellInstArray(dummy.cell_index(), trans))
        for terminal, (_, _, tie) in TERMINALS.items():
            if side == "right" and terminal == loose:
                continue
            draw(METAL1, db.Region(tie.transformed(trans)))

    # GUARD RING
    outer = RING_INNER.enlarged(RING_WIDTH, RING_WIDTH)
    band = db.Region(outer) - db.Region(RING_INNER)
    draw(ACTIV, band)
    draw(PSD, db.Region(outer.enlarged(30, 30)) - db.Region(RING_INNER.enlarged(-30, -30)))
    draw(METAL1, band)
    centre_y = RING_INNER.bottom - RING_WIDTH // 2
    draw(CONT, db.Region([db.Box(x - 80, centre_y - 80, x + 80, centre_y + 80)
                          for x in range(RING_INNER.left, RING_INNER.right + 1, 400)]))
    draw(METAL1_TEXT, db.Text("vss", LABEL_AT))

    layout.write(str(path))
    return path

