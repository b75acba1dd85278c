import argparse
import os
import sys

import klayout.db as db

from codtank.layout.geometry import METALS, VIAS, Canvas, snap, read_devices

DEVICES = ["m1_half", "m1_dummy", "m2_pmos", "cc_mim", "rb_rppd", "cn_mim"]

ROW_GAP = 1.0  # active to active between row devices
RING_CLEARANCE = 1.2  # device active to the inner edge of a ring
STRAP_INNER = 0.35  # strap edge from the device centre line
STRAP_OUTER = 2.25
DRAIN_WINDOW = (1.6, 2.33)  # M1 vias near the top ends of the drain strips
SOURCE_WINDOW = (-2.33, -0.35)
OUTPUT_BAND = (2.9, 5.0)  # Metal4 output strap, beyond the ends of the strips
GATE_BUS = 1.35  # M1 gate bus height, from the gate bar to the ring
COLUMN_OFFSET = 2.0  # feedback drain column centre from the axis
COLUMN_WIDTH = 2.0
CROSSING_PITCH = 2.0  # between the two Metal5 bars below the row
MIM_SPACE = 0.6  # TopMetal1 to MIM (MIM.e)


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


def place(top, cell, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


# STRAPS AND GATE PADS

def strap(canvas, mos_list, strips_of, window, metal="Metal2", band=None):
    # Above Metal2 the strips get pads of their own width, so that the wide strap
    # over the fingers belongs to one terminal only. A band moves the strap off
    # the fingers, and the top pads run out to it.
    centre = mos_list[0].centre_y
    y1, y2 = centre + window[0], centre + window[1]
    band = (y1, y2) if band is None else (centre + band[0], centre + band[1])
    strips = [strip for mos in mos_list for strip in strips_of(mos)]
    left = min(strip.left for strip in strips)
    right = max(strip.right for strip in strips)
    canvas.box(metal, left, band[0], right, band[1])
    level = METALS.index(metal)
    for strip in strips:
        for index in range(1, level):
            low, high = (min(y1, band[0]), max(y2, band[1])) if index == level - 1 else (y1, y2)
            canvas.box(METALS[index], strip.left, low, strip.right, high)
        # endcap enclosure along the strip, 0.035 across it
        for index in range(level):
            low, high = band if index == level - 1 else (y1, y2)
            canvas.cuts(VIAS[index], strip.left, low + 0.015, strip.right, high - 0.015, margin=0.035)
    return db.DBox(left, band[0], right, band[1])


def gate_pads(canvas, mos, top, step=2.04, bus=0.405):
    bar = mos.top_bar if top else mos.bottom_bar
    count = int((bar.width() - 0.29) / step + 1e-9) + 1
    for index in range(count):
        x = bar.center().x + (index - (count - 1) / 2) * step
        if top:
            canvas.box("Metal1", x - 0.145, bar.bottom, x + 0.145, bar.bottom + 0.21)
            canvas.box("Via1", x - 0.095, bar.bottom + 0.01, x + 0.095, bar.bottom + 0.2)
        else:
            canvas.box("Metal1", x - 0.145, bar.top - 0.21, x + 0.145, bar.top)
            canvas.box("Via1", x - 0.095, bar.top - 0.2, x + 0.095, bar.top - 0.01)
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
    count = int((path.width() - size) / pitch + 1e-9) + 1
    start = path.left + (path.width() - size - (count - 1) * pitch) / 2
    for y in (path.bottom, path.top - size):
        for index in range(count):
            x = start + index * pitch
            canvas.box("Cont", x, y, x + size, y + size)
    for x in (path.left, path.right - size):
        y = path.bottom + pitch
        while y + size <= path.top - pitch + 1e-9:
            canvas.box("Cont", x, y, x + size, y + size)
            y += pitch


def build(device_dir, output):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_devices(layout, device_dir, DEVICES)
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
    centre_x = snap((row["M1B_p"].right + row["M1B_n"].left) / 2)

    def mirror_x(value):
        return 2 * centre_x - value

    # M1 straps: drains to Metal4 beyond the strip ends, sources to Metal3
    out_p = strap(canvas, [row["M1A_p"], row["M1B_p"]], lambda mos: mos.drains, DRAIN_WINDOW, "Metal4", OUTPUT_BAND)
    out_n = strap(canvas, [row["M1B_n"], row["M1A_n"]], lambda mos: mos.drains, DRAIN_WINDOW, "Metal4", OUTPUT_BAND)
    in_p = strap(canvas, [row["M1A_p"], row["M1B_p"]], lambda mos: mos.sources, SOURCE_WINDOW, "Metal3")
    in_n = strap(canvas, [row["M1B_n"], row["M1A_n"]], lambda mos: mos.sources, SOURCE_WINDOW, "Metal3")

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
    # Both buses run from pin to pin, so that the two halves see the same gate metal.
    canvas.box("Metal2", pin_left, vg1_y[0], pin_right, vg1_y[1])
    # Pins of the shared nets sit on the axis, so that the bench's parts on them load both sides alike.
    canvas.label("Metal2", "vg1", centre_x - 0.3, vg1_y[0], centre_x + 0.3, vg1_y[1])
    canvas.box("Metal2", pin_left, vg1b_y[0], pin_right, vg1b_y[1])
    canvas.label("Metal2", "vg1b", centre_x - 0.3, vg1b_y[0], centre_x + 0.3, vg1b_y[1])

    # dummies tied to the ring
    for mos in dummies:
        canvas.box("Metal1", mos.left - 0.1, ring_inner.bottom - 0.6, mos.right + 0.1, ring_inner.top + 0.6)

    # GUARD RING
    substrate_ring(canvas, ring_inner)
    vss_y = ring_inner.bottom - 0.3
    canvas.label("Metal1", "vss", centre_x - 0.5, vss_y - 0.15, centre_x + 0.5, vss_y + 0.15)

    # RF TRUNKS
    trunk_bottom = ring_inner.bottom - 6.0
    trunk_top = ring_inner.top + 1.5
    input_trunks = {}
    for strap_box, name in ((in_p, "in_p"), (in_n, "in_n")):
        left = strap_box.left + 0.5
        right = strap_box.right - 0.5
        canvas.box("Metal3", left, trunk_bottom, right, strap_box.top)
        canvas.box("Metal4", left, trunk_bottom, right, ring_inner.bottom - 1.5)
        canvas.cuts("Via3", left, trunk_bottom, right, ring_inner.bottom - 1.5)
        outer = left if name == "in_p" else right - 2.0
        canvas.label("Metal4", name, outer, trunk_bottom, outer + 2.0, trunk_bottom + 1.0)
        input_trunks[name] = db.DBox(left, trunk_bottom, right, ring_inner.bottom - 1.5)
    output_trunks = {}
    for strap_box, name in ((out_p, "out_p"), (out_n, "out_n")):
        output_trunks[name] = canvas.box("Metal4", strap_box.left + 0.5, strap_box.bottom, strap_box.right - 0.5, trunk_top)

    # NEUTRALISATION CAPACITORS
    # CN_n sits on the p half beside the column that brings in_n down, and the
    # margin of its bottom plate lands on the out_p trunk. CN_p is its mirror image.
    neutral = cells["cn_mim"]
    mim = neutral.dbbox_per_layer(layout.layer(36, 0))
    plate = neutral.dbbox_per_layer(layout.layer(126, 0))
    bottom = neutral.dbbox_per_layer(layout.layer(67, 0))
    column = (centre_x - COLUMN_OFFSET - COLUMN_WIDTH / 2, centre_x - COLUMN_OFFSET + COLUMN_WIDTH / 2)
    cn_x = column[0] - MIM_SPACE - mim.right
    cn_y = out_p.bottom - bottom.bottom
    for sign, trunk in ((1, output_trunks["out_p"]), (-1, output_trunks["out_n"])):
        x = cn_x if sign > 0 else mirror_x(cn_x)
        place(top, neutral, x, cn_y, mirror=sign < 0)
        # top plate joined to the column over its full height, leaving no TopMetal1 notch
        canvas.box("TopMetal1", x + sign * plate.right, cn_y + plate.bottom,
                   column[0] if sign > 0 else mirror_x(column[0]), cn_y + plate.top)
        margin = db.DBox(x + bottom.left, cn_y + bottom.bottom, x + bottom.right, cn_y + mim.bottom)
        if not margin.inside(trunk.enlarged(0.001, 0.001)):
            raise ValueError("neutralisation capacitor reaches past the output trunk")
        canvas.cuts("Via4", margin.left, margin.bottom, margin.right, margin.top)

    # FEEDBACK PAIR
    pmos = cells["m2_pmos"]
    pmos_y = max(ring_inner.top + 10.0, cn_y + bottom.top + 5.0)  # capacitors below the n-well
    feedback = {}
    for name, x in (("M2_p", centre_x - 4.0), ("M2_n", centre_x + 4.0)):
        trans = place(top, pmos, x, pmos_y, mirror=(name == "M2_n"))
        feedback[name] = Mos(layout, pmos, trans)
    well_inner = db.DBox(feedback["M2_p"].left - RING_CLEARANCE - 0.3, pmos_y - 4.0,
                         feedback["M2_n"].right + RING_CLEARANCE + 0.3, pmos_y + 4.0)
    well_ring(canvas, well_inner)
    canvas.label("Metal1", "vdd", centre_x - 0.5, well_inner.top + 0.15, centre_x + 0.5, well_inner.top + 0.45)

    # sources to the well ring on Metal2
    source = strap(canvas, [feedback["M2_p"], feedback["M2_n"]], lambda mos: mos.sources, (-STRAP_OUTER, -STRAP_INNER))
    canvas.box("Metal2", well_inner.left - 0.5, source.bottom, well_inner.right + 0.5, source.top)
    for x1 in (well_inner.left - 0.5, well_inner.right + 0.1):
        canvas.cuts("Via1", x1, source.bottom, x1 + 0.4, source.top, margin=0.06)

    drains = {name: strap(canvas, [mos], lambda mos: mos.drains, (STRAP_INNER, STRAP_OUTER))
              for name, mos in feedback.items()}
    gate_y = {name: gate_pads(canvas, mos, top=True) for name, mos in feedback.items()}

    # FEEDBACK COLUMNS
    # Each M2 drain comes down on TopMetal1 over its own half, next to the axis,
    # so that an input passes over the opposite output only. Below the ring it
    # turns across the axis on a Metal5 bar to the other input trunk. Both
    # columns reach past both bars, so each crosses the other bar once.
    bar_half = 0.63  # TopVia1 and its TopMetal1 enclosure
    bars = {"M2_p": ring_inner.bottom - 2.5, "M2_n": ring_inner.bottom - 2.5 - CROSSING_PITCH}
    column_bottom = min(bars.values()) - bar_half
    for name, trunk in (("M2_p", input_trunks["in_n"]), ("M2_n", input_trunks["in_p"])):
        own, far = column, (mirror_x(column[1]), mirror_x(column[0]))
        if name == "M2_n":
            own, far = far, own
        drain = drains[name]
        canvas.box("Metal2", min(drain.left, own[0]), drain.bottom, max(drain.right, own[1]), drain.top)
        canvas.stack("Metal2", "TopMetal1", own[0], drain.bottom, own[1], drain.top)
        canvas.box("TopMetal1", own[0], column_bottom, own[1], drain.top)
        bar_y = bars[name]
        canvas.cuts("TopVia1", own[0], bar_y - bar_half, own[1], bar_y + bar_half)
        canvas.box("Metal5", min(own[0], far[0]), bar_y - bar_half, max(own[1], far[1]), bar_y + bar_half)
        canvas.cuts("Via4", max(far[0], trunk.left), bar_y - bar_half, min(far[1], trunk.right), bar_y + bar_half)

    # COUPLING CAPACITORS AND GATE RESISTORS
    cap = cells["cc_mim"]
    res = cells["rb_rppd"]
    cap_box = cap.dbbox()
    res_box = res.dbbox()
    cap_y = well_inner.top + 3.0 + cap_box.height() / 2
    cap_x = out_p.left + 8.0 + cap_box.width() / 2
    # A short M1 row would bring the two resistors together at the axis, so the
    # capacitors and the output risers move out past the ends of the row.
    shift = max(0.0, cap_x + cap_box.width() / 2 + 3.0 + max(res_box.width() / 2, 0.6) + 2.0 - centre_x)
    cap_x -= shift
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
        riser = (riser[0] - sign * shift, riser[1] - sign * shift)
        canvas.box("Metal4", riser[0], trunk_top - 1.0, riser[1], cap_y + 3.0)
        if shift:
            # bridge from the moved riser back to the trunk
            inner = strap_box.left + 6.5 if sign > 0 else strap_box.right - 6.5
            canvas.box("Metal4", min(riser[0], inner), trunk_top - 1.0, max(riser[1], inner), trunk_top)
        canvas.stack("Metal4", "TopMetal1", riser[0], cap_y - 3.0, riser[1], cap_y + 3.0)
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
