import argparse
import os
import sys

import klayout.db as db

from codtank.layout.geometry import Canvas, snap

DEVICES = ["m1_half", "m1_dummy", "m2_pmos", "cc_mim", "rb_rppd"]

ROW_GAP = 1.0  # active to active between row devices
RING_CLEARANCE = 1.2  # device active to the inner edge of a ring
STRAP_INNER = 0.35  # strap edge from the device centre line
STRAP_OUTER = 2.25
GATE_BUS = 1.35  # M1 gate bus height, from the gate bar to the ring


class Mos:
    """Metal1 strips, gate bars and active of one placed MOS cell, in top coordinates."""

    def __init__(self, layout, cell, trans):
        metal1 = layout.layer(8, 0)
        activ = layout.layer(1, 0)
        strips = []
        bars = []
        for shape in cell.shapes(metal1).each():
            box = shape.dbbox()
            if box.height() > 1.0 and box.width() < 0.5:
                strips.append(box)
            elif box.height() < 0.2:
                bars.append(box)
        strips.sort(key=lambda box: box.center().x)
        self.drains = [box.transformed(trans) for box in strips[0::2]]
        self.sources = [box.transformed(trans) for box in strips[1::2]]
        placed_bars = sorted((box.transformed(trans) for box in bars), key=lambda box: box.center().y)
        self.bottom_bar, self.top_bar = placed_bars[0], placed_bars[-1]
        self.active = cell.dbbox_per_layer(activ).transformed(trans)
        self.centre_y = self.active.center().y

    @property
    def left(self):
        return self.active.left

    @property
    def right(self):
        return self.active.right


def read_devices(layout, device_dir):
    cells = {}
    for name in DEVICES:
        path = os.path.join(device_dir, name + ".gds")
        if not os.path.isfile(path):
            raise FileNotFoundError(f"device GDS missing: {path}")
        layout.read(path)
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"{path} holds no cell {name}")
        cells[name] = cell
    return cells


def place(top, cell, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


# STRAPS AND GATE PADS

def strap(canvas, mos_list, strips_of, upper):
    centre = mos_list[0].centre_y
    y1, y2 = (centre + STRAP_INNER, centre + STRAP_OUTER) if upper else (centre - STRAP_OUTER, centre - STRAP_INNER)
    strips = [strip for mos in mos_list for strip in strips_of(mos)]
    left = min(strip.left for strip in strips)
    right = max(strip.right for strip in strips)
    canvas.box("Metal2", left, y1, right, y2)
    for strip in strips:
        canvas.cuts("Via1", strip.left, y1, strip.right, y2, margin=0.035)
    return db.DBox(left, y1, right, y2)


def gate_pads(canvas, mos, top, step=2.04, bus=0.405):
    bar = mos.top_bar if top else mos.bottom_bar
    x = bar.left + 0.145
    while x + 0.145 <= bar.right + 1e-9:
        if top:
            canvas.box("Metal1", x - 0.145, bar.bottom, x + 0.145, bar.bottom + 0.21)
            canvas.box("Via1", x - 0.095, bar.bottom + 0.01, x + 0.095, bar.bottom + 0.2)
        else:
            canvas.box("Metal1", x - 0.145, bar.top - 0.21, x + 0.145, bar.top)
            canvas.box("Via1", x - 0.095, bar.top - 0.2, x + 0.095, bar.top - 0.01)
        x += step
    if top:
        return bar.bottom + 0.005, bar.bottom + 0.005 + bus
    return bar.top - 0.005 - bus, bar.top - 0.005


def substrate_ring(canvas, inner):
    canvas.ring("Activ", inner, 0.6)
    canvas.ring("pSD", inner.enlarged(-0.03, -0.03), 0.66)
    canvas.ring("Metal1", inner.enlarged(0.1, 0.1), 0.4)
    ring_contacts(canvas, inner.enlarged(0.38, 0.38))


def well_ring(canvas, inner):
    canvas.ring("Activ", inner, 0.6)
    canvas.ring("Metal1", inner.enlarged(0.1, 0.1), 0.4)
    ring_contacts(canvas, inner.enlarged(0.38, 0.38))
    canvas.box("NWell", inner.left - 1.0, inner.bottom - 1.0, inner.right + 1.0, inner.top + 1.0)


def ring_contacts(canvas, path):
    size = 0.16
    pitch = 0.36
    for y in (path.bottom, path.top - size):
        x = path.left
        while x + size <= path.right + 1e-9:
            canvas.box("Cont", x, y, x + size, y + size)
            x += pitch
    for x in (path.left, path.right - size):
        y = path.bottom + pitch
        while y + size <= path.top - pitch + 1e-9:
            canvas.box("Cont", x, y, x + size, y + size)
            y += pitch


def build(device_dir, output):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_devices(layout, device_dir)
    top = layout.create_cell("lna_core")
    canvas = Canvas(layout, top)

    # INPUT ROW
    half = cells["m1_half"]
    dummy = cells["m1_dummy"]
    half_width = half.dbbox_per_layer(layout.layer(1, 0)).width()
    dummy_width = dummy.dbbox_per_layer(layout.layer(1, 0)).width()
    order = [("dummy", dummy, dummy_width, False), ("M1A_p", half, half_width, False),
             ("M1B_p", half, half_width, False), ("M1B_n", half, half_width, True),
             ("M1A_n", half, half_width, True), ("dummy", dummy, dummy_width, True)]
    row = {}
    dummies = []
    x = 0.0
    for name, cell, width, mirror in order:
        trans = place(top, cell, x + width / 2, 0.0, mirror)
        mos = Mos(layout, cell, trans)
        if name == "dummy":
            dummies.append(mos)
        else:
            row[name] = mos
        x += width + ROW_GAP
    row_left = dummies[0].left
    row_right = dummies[1].right
    centre_x = snap((row_left + row_right) / 2)

    def mirror_x(value):
        return 2 * centre_x - value

    # M1 straps: drains up, sources down
    out_p = strap(canvas, [row["M1A_p"], row["M1B_p"]], lambda mos: mos.drains, True)
    out_n = strap(canvas, [row["M1B_n"], row["M1A_n"]], lambda mos: mos.drains, True)
    in_p = strap(canvas, [row["M1A_p"], row["M1B_p"]], lambda mos: mos.sources, False)
    in_n = strap(canvas, [row["M1B_n"], row["M1A_n"]], lambda mos: mos.sources, False)

    # gate buses: vg1 on the top bars of M1A, vg1b on the bottom bars of M1B
    # The buses are widened to the ring because their resistance is in series
    # with every gate, and the gates are a virtual ground only at the midpoint.
    for name in ("M1A_p", "M1A_n"):
        vg1_y = gate_pads(canvas, row[name], top=True, bus=GATE_BUS)
    for name in ("M1B_p", "M1B_n"):
        vg1b_y = gate_pads(canvas, row[name], top=False, bus=GATE_BUS)

    ring_inner = db.DBox(row_left - RING_CLEARANCE, -4.0, row_right + RING_CLEARANCE, 4.0)
    pin_left = ring_inner.left - 3.0
    pin_right = ring_inner.right + 3.0
    canvas.box("Metal2", pin_left, vg1_y[0], row["M1A_n"].right, vg1_y[1])
    canvas.label("Metal2", "vg1", pin_left, vg1_y[0], pin_left + 0.6, vg1_y[1])
    canvas.box("Metal2", row["M1B_p"].left, vg1b_y[0], pin_right, vg1b_y[1])
    canvas.label("Metal2", "vg1b", pin_right - 0.6, vg1b_y[0], pin_right, vg1b_y[1])

    # dummies tied to the ring
    for mos in dummies:
        canvas.box("Metal1", mos.left - 0.1, ring_inner.bottom - 0.6, mos.right + 0.1, ring_inner.top + 0.6)

    # GUARD RING
    substrate_ring(canvas, ring_inner)
    vss_y = ring_inner.bottom - 0.3
    canvas.label("Metal1", "vss", ring_inner.left + 1.0, vss_y - 0.15, ring_inner.left + 2.0, vss_y + 0.15)

    # RF TRUNKS
    trunk_bottom = ring_inner.bottom - 6.0
    trunk_top = ring_inner.top + 1.5
    for strap_box, name in ((in_p, "in_p"), (in_n, "in_n")):
        left = strap_box.left + 0.5
        right = strap_box.right - 0.5
        canvas.box("Metal3", left, trunk_bottom, right, strap_box.top)
        canvas.cuts("Via2", left, strap_box.bottom, right, strap_box.top)
        canvas.box("Metal4", left, trunk_bottom, right, ring_inner.bottom - 1.5)
        canvas.cuts("Via3", left, trunk_bottom, right, ring_inner.bottom - 1.5)
        canvas.label("Metal4", name, left, trunk_bottom, left + 2.0, trunk_bottom + 1.0)
    for strap_box in (out_p, out_n):
        canvas.box("Metal3", strap_box.left + 0.5, strap_box.bottom, strap_box.right - 0.5, trunk_top)
        canvas.cuts("Via2", strap_box.left + 0.5, strap_box.bottom, strap_box.right - 0.5, strap_box.top)

    # FEEDBACK PAIR
    pmos = cells["m2_pmos"]
    pmos_y = ring_inner.top + 10.0
    feedback = {}
    for name, x in (("M2_p", centre_x - 4.0), ("M2_n", centre_x + 4.0)):
        trans = place(top, pmos, x, pmos_y, mirror=(name == "M2_n"))
        feedback[name] = Mos(layout, pmos, trans)
    well_inner = db.DBox(feedback["M2_p"].left - RING_CLEARANCE - 0.3, pmos_y - 4.0,
                         feedback["M2_n"].right + RING_CLEARANCE + 0.3, pmos_y + 4.0)
    well_ring(canvas, well_inner)
    canvas.label("Metal1", "vdd", well_inner.left + 1.0, well_inner.top + 0.15, well_inner.left + 2.0, well_inner.top + 0.45)

    # sources to the well ring on Metal2
    source = strap(canvas, [feedback["M2_p"], feedback["M2_n"]], lambda mos: mos.sources, False)
    canvas.box("Metal2", well_inner.left - 0.5, source.bottom, well_inner.right + 0.5, source.top)
    for x1 in (well_inner.left - 0.5, well_inner.right + 0.1):
        canvas.cuts("Via1", x1, source.bottom, x1 + 0.4, source.top, margin=0.06)

    drains = {name: strap(canvas, [mos], lambda mos: mos.drains, True) for name, mos in feedback.items()}
    gate_y = {name: gate_pads(canvas, mos, top=True) for name, mos in feedback.items()}

    # crossed drains: M2_p to in_n on Metal4, M2_n to in_p on Metal5
    drain_p = drains["M2_p"]
    low = ring_inner.top + 2.0
    canvas.box("Metal3", drain_p.left, low, drain_p.right, drain_p.top)
    canvas.cuts("Via2", drain_p.left, drain_p.bottom, drain_p.right, drain_p.top)
    canvas.cuts("Via3", drain_p.left, low, drain_p.right, low + 1.0)
    drop_p = in_n.left + 8.0
    canvas.box("Metal4", drain_p.left, low, drop_p + 1.0, low + 1.0)
    canvas.box("Metal4", drop_p, trunk_bottom, drop_p + 1.0, low + 1.0)

    drain_n = drains["M2_n"]
    high = low + 1.6
    canvas.box("Metal3", drain_n.left, high, drain_n.right, drain_n.top)
    canvas.cuts("Via2", drain_n.left, drain_n.bottom, drain_n.right, drain_n.top)
    canvas.box("Metal4", drain_n.left, high, drain_n.right, high + 1.0)
    canvas.cuts("Via3", drain_n.left, high, drain_n.right, high + 1.0)
    canvas.cuts("Via4", drain_n.left, high, drain_n.right, high + 1.0)
    drop_n = in_p.right - 9.0
    canvas.box("Metal5", drop_n, high, drain_n.right, high + 1.0)
    canvas.box("Metal5", drop_n, trunk_bottom, drop_n + 1.0, high + 1.0)
    canvas.cuts("Via4", drop_n, trunk_bottom, drop_n + 1.0, ring_inner.bottom - 1.5)

    # COUPLING CAPACITORS AND GATE RESISTORS
    cap = cells["cc_mim"]
    res = cells["rb_rppd"]
    cap_box = cap.dbbox()
    res_box = res.dbbox()
    cap_y = well_inner.top + 3.0 + cap_box.height() / 2
    cap_x = out_p.left + 8.0 + cap_box.width() / 2
    res_x = cap_x + cap_box.width() / 2 + 3.0
    # heads sit just beyond the salicide block, whose length is the resistor body
    body = res.dbbox_per_layer(layout.layer(28, 0)).height() / 2
    res_y = cap_y + 2.0
    vbp_y = res_y - body - 0.28
    for side, sign in (("p", 1), ("n", -1)):
        cx = cap_x if sign > 0 else mirror_x(cap_x)
        rx = res_x if sign > 0 else mirror_x(res_x)
        place(top, cap, cx, cap_y)
        res_trans = place(top, res, rx, res_y)
        res_cell_box = res_box.transformed(res_trans)
        canvas.box("EXTBlock", rx - 0.45, res_y - body, rx + 0.45, res_y + body)

        # gate node: plate tab down to the Metal2 gate bus of the PMOS
        mos = feedback["M2_p" if side == "p" else "M2_n"]
        bus_low, bus_high = gate_y["M2_p" if side == "p" else "M2_n"]
        plate_bottom = cap_y - cap_box.height() / 2
        tab_x = cx + sign * 1.0
        tab = (min(tab_x, tab_x + sign * 3.0), max(tab_x, tab_x + sign * 3.0))
        canvas.box("Metal5", tab[0], bus_low - 0.6, tab[1], plate_bottom + 0.4)
        canvas.stack("Metal2", "Metal5", tab[0], bus_low - 0.6, tab[1], bus_high + 0.6)
        bus_end = mos.right if sign > 0 else mos.left
        canvas.box("Metal2", min(tab[0], bus_end), bus_low, max(tab[1], bus_end), bus_high)

        # gate node: resistor head to the plate corner
        head_y = res_y + body + 0.28
        canvas.stack("Metal2", "Metal5", rx - 0.6, head_y - 0.6, rx + 0.6, head_y + 0.6)
        plate_edge = cx + sign * cap_box.width() / 2
        corner = cap_y + cap_box.height() / 2
        canvas.box("Metal5", min(plate_edge - sign * 1.5, rx), head_y - 0.6, max(plate_edge - sign * 1.5, rx), head_y + 0.6)
        canvas.box("Metal5", min(plate_edge - sign * 1.5, plate_edge), corner - 1.0,
                   max(plate_edge - sign * 1.5, plate_edge), head_y + 0.6)

        # vbp end of the resistor
        canvas.stack("Metal2", "Metal4", rx - 0.6, vbp_y - 0.6, rx + 0.6, vbp_y + 0.6)

        # output: trunk riser, stack to TopMetal1 and over to the top plate
        strap_box = out_p if sign > 0 else out_n
        riser = (strap_box.left + 0.5, strap_box.left + 6.5) if sign > 0 else (strap_box.right - 6.5, strap_box.right - 0.5)
        canvas.box("Metal3", riser[0], trunk_top - 1.0, riser[1], cap_y + 3.0)
        canvas.stack("Metal3", "TopMetal1", riser[0], cap_y - 3.0, riser[1], cap_y + 3.0)
        canvas.box("TopMetal1", min(riser[0], cx), cap_y - 3.0, max(riser[1], cx), cap_y + 3.0)
        pin_top = head_y + 6.0
        canvas.box("TopMetal1", riser[0], cap_y, riser[1], pin_top)
        canvas.label("TopMetal1", "out_" + side, riser[0], pin_top - 2.0, riser[1], pin_top)
        if res_cell_box.top > pin_top:
            raise ValueError("resistor reaches past the output pins")

    canvas.box("Metal4", res_x - 0.6, vbp_y - 0.6, mirror_x(res_x) + 0.6, vbp_y + 0.6)
    canvas.label("Metal4", "vbp", centre_x - 0.5, vbp_y - 0.6, centre_x + 0.5, vbp_y + 0.6)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="lna_core layout")
    parser.add_argument("--devices", default="build/devices")
    parser.add_argument("--output", default="build/gds/lna_core.gds")
    args = parser.parse_args(argv)
    build(args.devices, args.output)
    print(f"lna_core: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
