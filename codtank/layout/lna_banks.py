import argparse
import os
import sys

import klayout.db as db

from codtank.layout.geometry import CUTS, Canvas, snap, read_devices

# Rows go from the bottom up and the deepest row takes the outermost gate line. The gate
# bars keep the same order, so that bank_18 and bank_low land on the two top bars, above
# every line, and the trims pass down the axis.
BITS = ["T0", "T1", "T2", "T3", "18", "LOW"]
DEVICES = (["c0_mim", "md_nmos", "mn_logic", "mp_inv", "mp_nor", "mp_rl", "rl_rppd"]
           + [f"cb_{bit.lower()}_mim" for bit in BITS] + [f"ms_{bit.lower()}" for bit in BITS])

BUS = (48.58, 54.58)  # TopMetal1 output buses, met by the output straps of lna_core
VSS_X = 62.0
VDD_X = 65.0
RAIL_HALF = 0.5
VSS_BAR = (1.0, 2.0)
C0_BOTTOM = 3.0
ROW_GAP = 1.0  # Metal5 to Metal5 between rows
CAP_EDGE = 10.0  # Metal5 of the capacitors from the axis
TRUNK = (9.1, 9.7)  # Metal1 vss trunks
TAP_HALF = 9.4  # substrate tap strips of the rows
LINE_FIRST = 3.9
LINE_PITCH = 0.9
LINE_HALF = 0.2
MD_X = 1.5  # pull-down centre from the axis
GATE_BUS = 0.405  # Metal2 over a gate bar
RL_X = 13.14
LANDING = 1.7  # TopMetal1 landing of a resistor head
TRIM_X = [-1.35, -0.45, 0.45, 1.35]
COLUMNS = {"att": -7.5, "band1": -3.5, "nor_b": 3.5, "band0": 7.5}
JOG = 1.0  # strip pads of the logic jog this far from their column
WELL_HALF = 9.0
VDD_STACK = (10.3, 11.3)  # well tap of the logic up to the Metal4 feed


class Device:
    """Metal1 strips and gate bars and the active of one placed MOS cell, in top coordinates."""

    def __init__(self, layout, cell, trans):
        strips = []
        bars = []
        for shape in cell.shapes(layout.layer(8, 0)).each():
            box = shape.dbbox()
            (bars if box.height() < 0.2 else strips).append(box)
        strips.sort(key=lambda box: box.center().x)
        self.drains = [box.transformed(trans) for box in strips[0::2]]
        self.sources = [box.transformed(trans) for box in strips[1::2]]
        self.strips = self.drains + self.sources
        self.bars = [box.transformed(trans) for box in bars]
        self.active = cell.dbbox_per_layer(layout.layer(1, 0)).transformed(trans)

    def bar(self, side):
        key = {"left": lambda box: box.center().x, "right": lambda box: -box.center().x,
               "bottom": lambda box: box.center().y, "top": lambda box: -box.center().y}[side]
        return sorted(self.bars, key=key)[0]


def place(top, cell, x, y, rotation=db.DTrans.R0, mirror=False):
    """Place a cell; mirror reflects the placement about the axis x = 0."""
    trans = db.DTrans(rotation, db.DVector(snap(x), snap(y)))
    if mirror:
        trans = db.DTrans(db.DTrans.M90) * trans
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


# SMALL SHAPES

def cut(canvas, name, x, y):
    half = CUTS[name][0] / 2
    x, y = snap(x), snap(y)
    canvas.box(name, x - half, y - half, x + half, y + half)


def vertical(canvas, metal, x, y1, y2, half=0.145):
    return canvas.box(metal, x - half, y1, x + half, y2)


def strip_via(canvas, strip, x1, x2):
    # Via1 along a horizontal strip, 0.035 inside it across
    left, right = sorted((x1, x2))
    canvas.cuts("Via1", left + 0.015, strip.bottom, right - 0.015, strip.top, margin=0.035)


def strip_pad(canvas, strip, reach=None):
    # Via1 in the middle of a vertical strip and a Metal2 jog out to x = reach
    x = strip.center().x
    y = strip.center().y
    reach = x if reach is None else reach
    cut(canvas, "Via1", x, y)
    canvas.box("Metal2", min(x, reach) - 0.145, y - 0.145, max(x, reach) + 0.145, y + 0.145)


def spare_bar(canvas, bar, side):
    # An unused gate bar alone is under the Metal1 area rule (M1.d), so it grows outward.
    grow = 0.06
    if side == "top":
        canvas.box("Metal1", bar.left, bar.bottom, bar.right, bar.top + grow)
    elif side == "bottom":
        canvas.box("Metal1", bar.left, bar.bottom - grow, bar.right, bar.top)
    elif side == "left":
        canvas.box("Metal1", bar.left - grow, bar.bottom, bar.right, bar.top)
    else:
        canvas.box("Metal1", bar.left, bar.bottom, bar.right + grow, bar.top)


def gate_pads(canvas, bar, side, step=2.04):
    """Metal1 pads and Via1 on a gate bar, and a Metal2 bus running outward from the device."""
    along_x = side in ("top", "bottom")
    length = bar.width() if along_x else bar.height()
    count = int((length - 0.29) / step + 1e-9) + 1
    centre = bar.center().x if along_x else bar.center().y
    inner = {"top": bar.bottom, "bottom": bar.top, "left": bar.right, "right": bar.left}[side]
    outward = 1 if side in ("top", "right") else -1
    for index in range(count):
        middle = centre + (index - (count - 1) / 2) * step
        if along_x:
            canvas.box("Metal1", middle - 0.145, inner, middle + 0.145, inner + outward * 0.21)
            canvas.box("Via1", middle - 0.095, inner + outward * 0.01, middle + 0.095, inner + outward * 0.2)
        else:
            canvas.box("Metal1", inner, middle - 0.145, inner + outward * 0.21, middle + 0.145)
            canvas.box("Via1", inner + outward * 0.01, middle - 0.095, inner + outward * 0.2, middle + 0.095)
    start = inner + outward * 0.005
    end = start + outward * GATE_BUS
    if along_x:
        return canvas.box("Metal2", bar.left, start, bar.right, end)
    return canvas.box("Metal2", start, bar.bottom, end, bar.top)


def substrate_tap(canvas, x1, y1, x2, y2):
    box = canvas.box("Activ", x1, y1, x2, y2)
    canvas.box("pSD", box.left - 0.03, box.bottom - 0.03, box.right + 0.03, box.top + 0.03)
    canvas.box("Metal1", x1, y1, x2, y2)
    canvas.cuts("Cont", x1, y1, x2, y2)


def well_tap(canvas, x1, y1, x2, y2):
    canvas.box("Activ", x1, y1, x2, y2)
    canvas.box("Metal1", x1, y1, x2, y2)
    canvas.cuts("Cont", x1, y1, x2, y2)


def bridge(canvas, sign, plate):
    # top plate to the output bus over the plate's full height, leaving no TopMetal1 notch
    edge = plate.left if sign < 0 else plate.right
    canvas.box("TopMetal1", sign * BUS[0], plate.bottom, edge - sign * 0.5, plate.top)


# BANK ROWS

def column_plan(layout, cell):
    """Heights of the pull-downs, the switch centre and the column top above the tap strip."""
    switch = Device(layout, cell, db.DTrans(db.DTrans.R90, db.DVector(0, 0)))
    low = min(strip.bottom for strip in switch.strips)
    high = max(strip.top for strip in switch.strips)
    pull_down = 0.6 + 0.45 + 0.405
    switch_y = pull_down + 0.385 + 0.45 - low
    return pull_down, switch_y, switch_y + max(switch.active.top, high) + 0.3


def bank_row(canvas, layout, top, cells, bit, row_bottom, row_height, line_x):
    """Switch on the axis with its pull-downs and the two capacitors; returns the gate jog height."""
    switch_cell = cells[f"ms_{bit.lower()}"]
    pull_down, switch_y, column_height = column_plan(layout, switch_cell)
    if column_height > row_height:
        raise ValueError(f"switch column of {bit} is taller than its capacitor")
    tap_y = snap(row_bottom + (row_height - column_height) / 2)
    pull_down_y = tap_y + pull_down
    switch_y = snap(tap_y + switch_y)
    centre_y = row_bottom + row_height / 2

    switch = Device(layout, switch_cell, place(top, switch_cell, 0.0, switch_y, db.DTrans.R90))
    band_outer = -min(strip.left for strip in switch.strips) - 0.13
    strip_low = min(strip.bottom for strip in switch.strips)
    band_high = max(strip.top for strip in switch.strips) + 0.1

    substrate_tap(canvas, -TAP_HALF, tap_y, TAP_HALF, tap_y + 0.6)
    canvas.box("Metal1", -TRUNK[1], tap_y, TRUNK[1], tap_y + 0.6)

    cap = cells[f"cb_{bit.lower()}_mim"]
    plate = cap.dbbox_per_layer(layout.layer(126, 0))
    bottom_plate = cap.dbbox_per_layer(layout.layer(67, 0))
    for sign, strips in ((-1, switch.drains), (1, switch.sources)):
        # pull-down, drain up toward the switch and source down to the tap
        md = Device(layout, cells["md_nmos"],
                    place(top, cells["md_nmos"], -MD_X, pull_down_y, db.DTrans.R270, mirror=sign > 0))
        drain = md.drains[0]
        source = md.sources[0]
        cut(canvas, "Via1", drain.center().x, drain.center().y)
        canvas.box("Metal1", source.center().x - 0.13, tap_y + 0.3, source.center().x + 0.13, source.top)

        # plate band over this side's half of the strips, stacked to Metal5
        band = canvas.box("Metal2", sign * band_outer, pull_down_y + 0.1, sign * 0.35, band_high)
        for strip in strips:
            strip_via(canvas, strip, band.left, band.right)
        canvas.stack("Metal2", "Metal5", band.left, strip_low - 0.1, band.right, band_high)

        # gate: bus on the bar, pull-down gate on Metal1, jog to the line
        side = "left" if sign < 0 else "right"
        bar = switch.bar(side)
        gate_bus = gate_pads(canvas, bar, side)
        md_bar = md.bar(side)
        spare_bar(canvas, md.bar("right" if sign < 0 else "left"), "right" if sign < 0 else "left")
        outer = bar.left if sign < 0 else bar.right
        canvas.box("Metal1", outer, pull_down_y - 0.08, md_bar.center().x, pull_down_y + 0.08)
        canvas.box("Metal1", bar.left, pull_down_y - 0.08, bar.right, bar.bottom + 0.1)
        bus_outer = gate_bus.left if sign < 0 else gate_bus.right
        canvas.box("Metal2", sign * line_x, switch_y - LINE_HALF, bus_outer, switch_y + LINE_HALF)

        # capacitor: bottom plate to the band on Metal5, top plate to the bus
        trans = place(top, cap, -(CAP_EDGE + bottom_plate.width() / 2), centre_y, mirror=sign > 0)
        canvas.box("Metal5", sign * (CAP_EDGE + 0.5), strip_low - 0.1, sign * 0.35, band_high)
        bridge(canvas, sign, plate.transformed(trans))
    return switch_y


def build(device_dir, output):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_devices(layout, device_dir, DEVICES)
    top = layout.create_cell("lna_banks")
    canvas = Canvas(layout, top)

    # SUPPLY STUBS AND VSS BAR
    canvas.box("Metal3", -VSS_X - RAIL_HALF, VSS_BAR[0], VSS_X + RAIL_HALF, VSS_BAR[1])
    for sign in (-1, 1):
        canvas.box("Metal3", sign * (VSS_X - RAIL_HALF), 0.0, sign * (VSS_X + RAIL_HALF), VSS_BAR[1])
        canvas.label("Metal3", "vss", sign * (VSS_X - RAIL_HALF), 0.0, sign * (VSS_X + RAIL_HALF), 1.0)
        canvas.stack("Metal1", "Metal3", sign * TRUNK[0], VSS_BAR[0], sign * TRUNK[1], VSS_BAR[1])

    # C0 ROW
    c0 = cells["c0_mim"]
    c0_metal5 = c0.dbbox_per_layer(layout.layer(67, 0))
    c0_plate = c0.dbbox_per_layer(layout.layer(126, 0))
    for sign in (-1, 1):
        trans = place(top, c0, -(CAP_EDGE + c0_metal5.width() / 2), C0_BOTTOM + c0_metal5.height() / 2,
                      mirror=sign > 0)
        bridge(canvas, sign, c0_plate.transformed(trans))
        # bottom plate down to the vss bar, clear of the MIM
        canvas.box("Metal5", sign * CAP_EDGE, VSS_BAR[0], sign * (CAP_EDGE + 2.0), C0_BOTTOM + 1.0)
        canvas.stack("Metal3", "Metal5", sign * CAP_EDGE, VSS_BAR[0], sign * (CAP_EDGE + 2.0), VSS_BAR[1])

    # BANK ROWS
    row_bottom = C0_BOTTOM + c0_metal5.height() + ROW_GAP
    line_x = {bit: LINE_FIRST + LINE_PITCH * (len(BITS) - 1 - index) for index, bit in enumerate(BITS)}
    jog_y = {}
    for bit in BITS:
        height = cells[f"cb_{bit.lower()}_mim"].dbbox_per_layer(layout.layer(67, 0)).height()
        jog_y[bit] = bank_row(canvas, layout, top, cells, bit, row_bottom, height, line_x[bit])
        row_bottom += height + ROW_GAP

    # HEIGHTS OF THE TOP REGION
    y_rl = snap(row_bottom + 1.5)
    shunt_tap = (y_rl + 1.55, y_rl + 2.35)
    bar_y = {bit: y_rl + 3.3 + LINE_PITCH * index for index, bit in enumerate(BITS)}
    y_attb = bar_y[BITS[-1]] + 1.1
    y_rail = y_attb + 1.3
    y_n = y_rail + 1.5
    y_p = y_n + 3.2
    y_jumper = y_p + 1.85
    well_tap_y = (y_p + 2.4, y_p + 3.0)
    y_well_via = y_p + 2.7
    y_top = y_p + 3.8

    # LOAD SHUNT
    shunt = Device(layout, cells["mp_rl"], place(top, cells["mp_rl"], 0.0, y_rl, db.DTrans.R90))
    band_outer = -min(strip.left for strip in shunt.strips) - 0.13
    strip_low = min(strip.bottom for strip in shunt.strips)
    strip_high = max(strip.top for strip in shunt.strips)
    resistor = cells["rl_rppd"]
    heads = sorted((shape.dbbox() for shape in resistor.shapes(layout.layer(10, 0)).each()),
                   key=lambda box: box.center().y)
    body = resistor.dbbox_per_layer(layout.layer(28, 0))
    ring = resistor.dbbox_per_layer(layout.layer(8, 0))
    for sign, strips in ((-1, shunt.sources), (1, shunt.drains)):
        band = canvas.box("Metal2", sign * band_outer, strip_low - 0.05, sign * 0.35, strip_high + 0.05)
        for strip in strips:
            strip_via(canvas, strip, band.left, band.right)
        canvas.box("Metal3", band.left, band.bottom, band.right, band.top)
        canvas.cuts("Via2", band.left, band.bottom, band.right, band.top)

        trans = place(top, resistor, -RL_X, y_rl, db.DTrans.R90, mirror=sign > 0)
        inner, outer = [box.transformed(trans) for box in heads]
        extblock = body.transformed(trans)
        canvas.box("EXTBlock", extblock.left, extblock.bottom, extblock.right, extblock.top)

        # inner head to the band on Metal3
        cut(canvas, "Via2", inner.center().x, y_rl)
        canvas.box("Metal3", sign * 0.35, y_rl - 0.3, inner.center().x + sign * 0.2, y_rl + 0.3)

        # outer head past the ring to a TopMetal1 landing, then across to the bus
        placed_ring = ring.transformed(trans)
        edge = placed_ring.left if sign < 0 else placed_ring.right
        landing = (edge + sign * 0.4, edge + sign * (0.4 + LANDING))
        canvas.box("Metal2", outer.center().x, outer.bottom, landing[0], outer.top)
        canvas.stack("Metal2", "TopMetal1", landing[0], y_rl - LANDING / 2, landing[1], y_rl + LANDING / 2)
        canvas.box("TopMetal1", landing[1], y_rl - LANDING / 2, sign * BUS[0], y_rl + LANDING / 2)

        # resistor ring to the vss trunk
        ring_inner = placed_ring.right if sign < 0 else placed_ring.left
        canvas.box("Metal1", ring_inner + sign * 0.16, y_rl - 0.2, sign * TRUNK[0], y_rl + 0.2)

    # shunt gate from both bars up to attb; well tap above the shunt
    attb_x = []
    for side in ("left", "right"):
        shunt_gate = gate_pads(canvas, shunt.bar(side), side)
        x = snap(shunt_gate.center().x)
        vertical(canvas, "Metal2", x, shunt_gate.bottom, y_attb + 0.2, half=0.15)
        cut(canvas, "Via2", x, y_attb)
        attb_x.append(x)
    well_tap(canvas, -2.0, shunt_tap[0], 2.0, shunt_tap[1])
    canvas.box("NWell", -2.4, shunt.active.bottom - 0.31, 2.4, shunt_tap[1] + 0.4)
    canvas.stack("Metal1", "Metal4", -0.5, shunt_tap[0], 0.5, shunt_tap[1])
    canvas.box("Metal4", -VDD_X - RAIL_HALF, shunt_tap[0], VDD_X + RAIL_HALF, shunt_tap[1])

    # GATE LINES AND BARS
    sources = {"LOW": [COLUMNS["band1"] - JOG], "18": [COLUMNS["nor_b"] + JOG, COLUMNS["band0"] + JOG]}
    for bit in BITS:
        y = bar_y[bit]
        x = line_x[bit]
        reach = [-x, x] + sources.get(bit, [])
        canvas.box("Metal3", min(reach) - 0.2, y - 0.2, max(reach) + 0.2, y + 0.2)
        for sign in (-1, 1):
            canvas.box("Metal2", sign * x - LINE_HALF, jog_y[bit] - LINE_HALF, sign * x + LINE_HALF, y + 0.2)
            cut(canvas, "Via2", sign * x, y)
        # A source that lands against the line shares its Via2.
        for source_x in sources.get(bit, []):
            if min(abs(source_x - x), abs(source_x + x)) > 0.5:
                cut(canvas, "Via2", source_x, y)
        if bit.startswith("T"):
            trim_x = TRIM_X[int(bit[1])]
            vertical(canvas, "Metal2", trim_x, y - 0.2, y_top, half=0.15)
            cut(canvas, "Via2", trim_x, y)
            canvas.label("Metal2", f"trim{bit[1]}", trim_x - 0.15, y_top - 0.5, trim_x + 0.15, y_top)

    # CONTROL LOGIC
    nmos = cells["mn_logic"]
    columns = {}
    # The NOR's PMOS pair meets on its inner strips, and its outputs drop on the outer side,
    # clear of the attb riser.
    flipped = {"nor_b": (True, True), "band0": (False, True)}
    for name, x in COLUMNS.items():
        pmos = cells["mp_nor"] if name in ("nor_b", "band0") else cells["mp_inv"]
        p_flip, n_flip = flipped.get(name, (False, False))
        p_trans = db.DTrans(db.DTrans.M90 if p_flip else db.DTrans.R0, db.DVector(snap(x), snap(y_p)))
        top.insert(db.DCellInstArray(pmos.cell_index(), p_trans))
        p_device = Device(layout, pmos, p_trans)
        n_trans = db.DTrans(db.DTrans.M90 if n_flip else db.DTrans.R0, db.DVector(snap(x), snap(y_n)))
        top.insert(db.DCellInstArray(nmos.cell_index(), n_trans))
        n_device = Device(layout, nmos, n_trans)
        columns[name] = (p_device, n_device)

        # gate: NMOS top bar up to PMOS bottom bar, PMOS top bar for the input
        n_bus = gate_pads(canvas, n_device.bar("top"), "top")
        spare_bar(canvas, n_device.bar("bottom"), "bottom")
        p_bus = gate_pads(canvas, p_device.bar("bottom"), "bottom")
        canvas.box("Metal2", x - 0.145, n_bus.bottom, x + 0.145, p_bus.top)
        input_bus = gate_pads(canvas, p_device.bar("top"), "top")
        if name == "nor_b":
            vertical(canvas, "Metal2", x, input_bus.bottom, y_jumper + 0.2)
        else:
            vertical(canvas, "Metal2", x, input_bus.bottom, y_top)
            canvas.label("Metal2", name, x - 0.145, y_top - 0.5, x + 0.145, y_top)

    # band1 to the second NOR input
    canvas.box("Metal3", COLUMNS["band1"] - 0.2, y_jumper - 0.2, COLUMNS["nor_b"] + 0.2, y_jumper + 0.2)
    cut(canvas, "Via2", COLUMNS["band1"], y_jumper)
    cut(canvas, "Via2", COLUMNS["nor_b"], y_jumper)

    # drains and sources
    wiring = {
        "att": {"p_drain": -JOG, "p_source": JOG, "n_drain": -JOG, "n_source": JOG},
        "band1": {"p_drain": -JOG, "p_source": JOG, "n_drain": -JOG, "n_source": JOG},
        "nor_b": {"p_drain": JOG, "p_source": None, "n_drain": JOG, "n_source": -JOG},
        "band0": {"p_drain": None, "p_source": JOG, "n_drain": JOG, "n_source": -JOG},
    }
    for name, reach in wiring.items():
        x = COLUMNS[name]
        p_device, n_device = columns[name]
        jogs = {key: None if value is None else x + value for key, value in reach.items()}
        strip_pad(canvas, p_device.drains[0], jogs["p_drain"])
        strip_pad(canvas, p_device.sources[0], jogs["p_source"])
        strip_pad(canvas, n_device.drains[0], jogs["n_drain"])
        strip_pad(canvas, n_device.sources[0], jogs["n_source"])
        if reach["p_source"] is not None:
            vertical(canvas, "Metal2", x + JOG, y_p, y_well_via + 0.2)
            cut(canvas, "Via1", x + JOG, y_well_via)
        vss_x = x + reach["n_source"]
        vertical(canvas, "Metal2", vss_x, y_rail - 0.2, y_n)
        cut(canvas, "Via1", vss_x, y_rail)

    # b18_mid between the two series PMOS, on Metal3 over the output jog
    mid = [columns["nor_b"][0].sources[0].center(), columns["band0"][0].drains[0].center()]
    canvas.box("Metal3", mid[0].x - 0.145, y_p - 0.145, mid[1].x + 0.145, y_p + 0.145)
    for point in mid:
        cut(canvas, "Via2", point.x, point.y)
        canvas.box("Metal2", point.x - 0.145, point.y - 0.3, point.x + 0.145, point.y + 0.3)

    # outputs down to attb and the bank bars
    attb_left = COLUMNS["att"] - JOG
    vertical(canvas, "Metal2", attb_left, y_attb - 0.2, y_p)
    cut(canvas, "Via2", attb_left, y_attb)
    canvas.box("Metal3", attb_left - 0.2, y_attb - 0.2, max(attb_x) + 0.2, y_attb + 0.2)
    vertical(canvas, "Metal2", COLUMNS["band1"] - JOG, bar_y["LOW"] - 0.2, y_p)
    vertical(canvas, "Metal2", COLUMNS["nor_b"] + JOG, bar_y["18"] - 0.2, y_p)
    vertical(canvas, "Metal2", COLUMNS["band0"] + JOG, bar_y["18"] - 0.2, y_n)

    # SUBSTRATE AND WELL TIES OF THE LOGIC
    substrate_tap(canvas, -TAP_HALF, y_rail - 0.3, TAP_HALF, y_rail + 0.3)
    canvas.box("Metal1", -TRUNK[1], y_rail - 0.3, TRUNK[1], y_rail + 0.3)
    for sign in (-1, 1):
        canvas.box("Metal1", sign * TRUNK[0], VSS_BAR[0], sign * TRUNK[1], y_rail + 0.3)
    canvas.box("NWell", -WELL_HALF, y_p - 1.8, WELL_HALF, well_tap_y[1] + 0.3)
    well_tap(canvas, -WELL_HALF + 0.5, well_tap_y[0], WELL_HALF - 0.5, well_tap_y[1])
    canvas.box("Metal1", -VDD_STACK[1], well_tap_y[0], VDD_STACK[1], well_tap_y[1])
    canvas.box("Metal4", -VDD_X - RAIL_HALF, well_tap_y[0], VDD_X + RAIL_HALF, well_tap_y[1])
    for sign in (-1, 1):
        canvas.stack("Metal1", "Metal4", sign * VDD_STACK[0], well_tap_y[0], sign * VDD_STACK[1], well_tap_y[1])
        rail = (sign * (VDD_X - RAIL_HALF), sign * (VDD_X + RAIL_HALF))
        canvas.box("Metal3", rail[0], 0.0, rail[1], well_tap_y[1])
        canvas.label("Metal3", "vdd", rail[0], 0.0, rail[1], 1.0)
        for feed in (shunt_tap, well_tap_y):
            canvas.stack("Metal3", "Metal4", rail[0], feed[0], rail[1], feed[1])

    # OUTPUT BUSES
    for sign, name in ((-1, "out_p"), (1, "out_n")):
        canvas.box("TopMetal1", sign * BUS[0], 0.0, sign * BUS[1], y_top)
        canvas.label("TopMetal1", name, sign * BUS[0], 0.0, sign * BUS[1], 2.0)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="lna_banks layout")
    parser.add_argument("--devices", default="build/devices_banks")
    parser.add_argument("--output", default="build/gds/lna_banks.gds")
    args = parser.parse_args(argv)
    layout = build(args.devices, args.output)
    box = layout.top_cell().dbbox()
    print(f"lna_banks: wrote {args.output}, {box.left:.2f} to {box.right:.2f} by {box.bottom:.2f} to {box.top:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
