import argparse
import os
import sys

import klayout.db as db

from codtank.layout.geometry import LAYERS, Canvas, snap, read_devices

DEVICES = ["mp_mirror", "ms_p", "mp_rep", "mp_switch", "mp_nor2", "mp_nor3",
           "mn_a", "mn_b", "mn_r", "ms_kick", "mn_gain_pass", "mn_logic",
           "mn_leg_all", "mn_leg_low", "mn_leg_18", "msw_leg_all", "msw_leg_low", "msw_leg_18",
           "r_ref", "r_iso", "c_dec", "c_dec_p"]

# FLOORPLAN
# x = 0 is the axis of lna and y = 0 the top edge, where the block meets lna_core.
SPINES = {"vg1": 64.0, "vg1b": 66.0, "vbp": 68.0, "vdd": 71.0, "vss": 73.0}
SPINE_WIDTH = 1.0
TOP_STUBS = {"band0": -58.0, "band1": -56.0}
FIXED_LINKS = {"band0": -58.0, "band1": -56.0, "lg": -54.0}
LINK_SLOTS = [-62.0, -61.0, -60.0, -59.0, -57.0, -55.0, -53.0, -52.0, -51.0, -50.0]
LINK_WIDTH = 0.5
STUB_WIDTH = 1.0
STUB_LENGTH = 1.5
ROW_LEFT = -47.0
DEVICE_GAP = 2.0  # active to active in a row
TOP_MARGIN = 1.0
ROW_MARGIN = 1.0  # row extent to the nearest track
TAP_HEIGHT = 0.6
TAP_GAP = 1.2  # device active to tap active

# ROUTING
RISER_OFFSET = 0.5  # drain and source risers, centre from the active edge
RISER_WIDTH = 0.4
BAND_HEIGHT = 0.4
BAND_OFFSET = 1.0  # drain and source bands of a multi-finger device, from its centre
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.0
TRACK_SPACE = 0.6  # between two nets sharing a track
METAL_SPACE = 0.21

# CAPACITORS
CAP_P_X = 44.5
CAP_GAP = 2.0  # between the two bottom plates of C_DEC_N and C_DEC_B
ISLAND_X = (60.0, 62.0)  # C_DEC_P top plate landing, beyond its bottom plate
PLATE_TAB = 3.0
ISLAND_HEIGHT = 1.3
CHANNEL_TO_CAPS = 1.2

# ROWS
# instance, cell, drain, gate, source, and where each goes: u to the channel above, d below.
# A resistor lies along its row, with no gate and its two ends in place of drain and source.
P_ROW = [
    ("MP_A", "mp_mirror", "ref_n", "ref_p", "vdd", "ddu"),
    ("MP_B", "mp_mirror", "ref_p", "ref_p", "vdd", "ddu"),
    ("MP_R", "mp_mirror", "vg1_rep", "ref_p", "vdd", "ddu"),
    ("MP_REP", "mp_rep", "vbp_rep", "vbp_rep", "vdd", "ddu"),
    ("MS_P", "ms_p", "start", "ref_n", "vdd", "ddu"),
    ("MP_LOOP", "mp_switch", "vbp", "lgb", "vdd", "udu"),
    ("MP_INV_LG", "mp_switch", "lgb", "lg", "vdd", "duu"),
    ("MP_LL_0", "mp_nor2", "ll_mid", "band1", "vdd", "uuu"),
    ("MP_LL_1", "mp_nor2", "leg_low_on", "lg", "ll_mid", "duu"),
    ("MP_L18_0", "mp_nor3", "l18_mid0", "band0", "vdd", "uuu"),
    ("MP_L18_1", "mp_nor3", "l18_mid1", "band1", "l18_mid0", "uuu"),
    ("MP_L18_2", "mp_nor3", "leg_18_on", "lg", "l18_mid1", "duu"),
]
# MN_A, MN_B, MN_R and MS_SENSE side by side in one orientation, for matching
N1_ROW = [
    ("MS_SENSE", "mn_a", "start", "ref_n", "vss", "uud"),
    ("MN_A", "mn_a", "ref_n", "ref_n", "vss", "uud"),
    ("MN_B", "mn_b", "ref_p", "ref_n", "ref_s", "uud"),
    ("MN_R", "mn_r", "vg1_rep", "vg1_rep", "vss", "uud"),
    ("MN_LEG_ALL", "mn_leg_all", "vbp_rep", "ref_n", "leg_all", "uud"),
    ("MN_LEG_LOW", "mn_leg_low", "vbp_rep", "ref_n", "leg_low", "uud"),
    ("MN_LEG_18", "mn_leg_18", "vbp_rep", "ref_n", "leg_18", "uud"),
]
N2_ROW = [
    ("R_REF", "r_ref", "ref_s", None, "vss", "uuu"),
    ("MS_KICK", "ms_kick", "ref_p", "start", "vss", "udu"),
    ("MSW_LEG_ALL", "msw_leg_all", "leg_all", "lgb", "vss", "udu"),
    ("MSW_LEG_LOW", "msw_leg_low", "leg_low", "leg_low_on", "vss", "udu"),
    ("MSW_LEG_18", "msw_leg_18", "leg_18", "leg_18_on", "vss", "udu"),
    ("MN_GAIN_PASS", "mn_gain_pass", "vg1", "lgb", "vg1b", "udu"),
    ("MN_GAIN_PULL", "mn_logic", "vg1b", "lg", "vss", "udu"),
    ("MN_INV_LG", "mn_logic", "lgb", "lg", "vss", "udu"),
    ("MN_LL_0", "mn_logic", "leg_low_on", "band1", "vss", "udu"),
    ("MN_LL_1", "mn_logic", "leg_low_on", "lg", "vss", "udu"),
    ("MN_L18_0", "mn_logic", "leg_18_on", "band0", "vss", "udu"),
    ("MN_L18_1", "mn_logic", "leg_18_on", "band1", "vss", "udu"),
    ("MN_L18_2", "mn_logic", "leg_18_on", "lg", "vss", "udu"),
]
R_ROW = [
    ("R_ISO_N", "r_iso", "vg1_rep", None, "vg1", "uud"),
    ("R_ISO_P", "r_iso", "vbp_rep", None, "vbp", "uud"),
]


class NetCanvas(Canvas):
    """A Canvas that remembers the net of every routing shape, to find shorts before LVS does."""

    CHECKED = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.nets = {}

    def wire(self, net, name, x1, y1, x2, y2):
        box = self.box(name, x1, y1, x2, y2)
        if name in self.CHECKED:
            self.nets.setdefault((name, net), []).append(box)
        return box

    def shorts(self):
        problems = []
        dbu = self.layout.dbu
        for name in self.CHECKED:
            regions = {}
            for (layer, net), boxes in self.nets.items():
                if layer == name:
                    region = db.Region()
                    for box in boxes:
                        region.insert(box.to_itype(dbu))
                    regions[net] = region.merged()
            nets = sorted(regions)
            grow = int(round(METAL_SPACE / 2 / dbu)) - 1
            for index, first in enumerate(nets):
                near = regions[first].sized(grow)
                for second in nets[index + 1:]:
                    clash = near & regions[second].sized(grow)
                    if not clash.is_empty():
                        where = clash.bbox().to_dtype(dbu).center()
                        problems.append(f"{name}: {first} and {second} at ({where.x:.2f}, {where.y:.2f})")
        return problems


# DEVICES

def narrow_gate_contacts(layout, cell):
    # At 0.15 um the generator puts three gate contacts on a 1 um gate, and their
    # Metal1 bars pass 0.145 um from the drain and source contacts (M1.b). Keep
    # the middle contact of each head and cut its bar down to it.
    active = cell.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
    contact = layout.layer(*LAYERS["Cont"])
    metal1 = layout.layer(*LAYERS["Metal1"])
    for shape in list(cell.shapes(contact).each()):
        box = shape.dbbox()
        outside = box.bottom >= active.top or box.top <= active.bottom
        if outside and abs(box.center().x) > 0.01:
            cell.shapes(contact).erase(shape)
    for shape in list(cell.shapes(metal1).each()):
        box = shape.dbbox()
        if box.bottom >= active.top or box.top <= active.bottom:
            shape.box = db.DBox(-0.13, box.bottom, 0.13, box.top).to_itype(layout.dbu)


class Mos:
    """Drain and source strips, gate bars and active of one placed MOS cell."""

    def __init__(self, layout, cell, x, y):
        move = db.DTrans(db.DVector(x, y))
        self.active = cell.dbbox_per_layer(layout.layer(*LAYERS["Activ"])).transformed(move)
        strips, bars = [], []
        for shape in cell.shapes(layout.layer(*LAYERS["Metal1"])).each():
            box = shape.dbbox().transformed(move)
            if box.bottom >= self.active.top or box.top <= self.active.bottom:
                bars.append(box)
            else:
                strips.append(box)
        strips.sort(key=lambda box: box.center().x)
        self.drains = strips[0::2]
        self.sources = strips[1::2]
        bars.sort(key=lambda box: box.center().y)
        self.bottom_bar, self.top_bar = bars[0], bars[-1]
        self.fingers = len(strips) - 1
        self.centre = self.active.center()


class Terminal:
    def __init__(self, net, x, y, channel, from_below):
        self.net = net
        self.x = snap(x)
        self.y = snap(y)
        self.channel = channel
        self.from_below = from_below


class Row:
    def __init__(self, name, entries, above, below):
        self.name = name
        self.entries = entries
        self.above = above
        self.below = below
        self.placed = []  # (entry, cell, x)
        self.right = ROW_LEFT
        self.height = 0.0


# PLACEMENT

def cell_box(cell, rotated):
    box = cell.dbbox()
    if rotated:
        box = box.transformed(db.DTrans(db.DTrans.R90))
    return box


def active_box(layout, cell, rotated):
    if rotated:
        return cell_box(cell, True)
    return cell.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))


def place_row(layout, cells, row):
    x = ROW_LEFT
    for entry in row.entries:
        cell = cells[entry[1]]
        rotated = entry[3] is None
        active = active_box(layout, cell, rotated)
        centre = snap(x - active.left)
        row.placed.append((entry, cell, centre))
        x = centre + active.right + DEVICE_GAP
        row.height = max(row.height, cell_box(cell, rotated).height())
    row.right = x - DEVICE_GAP


def insert(top, cell, x, y, rotated=False):
    trans = db.DTrans(db.DTrans.R90 if rotated else db.DTrans.R0, db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


# TERMINALS

def mos_terminals(canvas, layout, row, entry, cell, x, y):
    _, _, drain, gate, source, ways = entry
    mos = Mos(layout, cell, x, y)
    channel = {"u": row.above, "d": row.below}
    terminals = []
    single = mos.fingers == 1

    # drain and source bands
    for net, strips, way, side in ((drain, mos.drains, ways[0], -1), (source, mos.sources, ways[2], 1)):
        riser = mos.active.left - RISER_OFFSET if side < 0 else mos.active.right + RISER_OFFSET
        if single and strips[0].height() < 0.3:
            # a single contact gets a Metal1 pad reaching outwards for its via
            strip = strips[0]
            centre = strip.center().y
            pad = (strip.right - 0.45, strip.right) if side < 0 else (strip.left, strip.left + 0.45)
            canvas.box("Metal1", pad[0], centre - 0.12, pad[1], centre + 0.12)
            via = pad[0] + 0.06 if side < 0 else pad[1] - 0.25
            canvas.box("Via1", via, centre - 0.095, via + 0.19, centre + 0.095)
            band = (centre - 0.145, centre + 0.145)
            reach = [via - 0.05, via + 0.24]
        else:
            if single:
                half = min(BAND_HEIGHT, strips[0].height()) / 2
                band = (strips[0].center().y - half, strips[0].center().y + half)
            else:
                offset = BAND_OFFSET if side < 0 else -BAND_OFFSET
                band = (mos.centre.y + offset - BAND_HEIGHT / 2, mos.centre.y + offset + BAND_HEIGHT / 2)
            for strip in strips:
                canvas.cuts("Via1", strip.left, band[0] + 0.015, strip.right, band[1] - 0.015, margin=0.035)
            reach = [edge for strip in strips for edge in (strip.left, strip.right)]
        reach += [riser - RISER_WIDTH / 2, riser + RISER_WIDTH / 2]
        canvas.wire(net, "Metal2", min(reach), band[0], max(reach), band[1])
        terminals.append(Terminal(net, riser, (band[0] + band[1]) / 2, channel[way], way == "u"))

    # gate pads and bus
    top = ways[1] == "u"
    bar = mos.top_bar if top else mos.bottom_bar
    step = 2.04
    count = int((bar.width() - 0.29) / step + 1e-9) + 1
    for index in range(count):
        pad = bar.center().x + (index - (count - 1) / 2) * step
        if top:
            canvas.box("Metal1", pad - 0.145, bar.bottom, pad + 0.145, bar.bottom + 0.21)
            canvas.box("Via1", pad - 0.095, bar.bottom + 0.01, pad + 0.095, bar.bottom + 0.2)
        else:
            canvas.box("Metal1", pad - 0.145, bar.top - 0.21, pad + 0.145, bar.top)
            canvas.box("Via1", pad - 0.095, bar.top - 0.2, pad + 0.095, bar.top - 0.01)
    bus = (bar.bottom + 0.005, bar.bottom + 0.41) if top else (bar.top - 0.41, bar.top - 0.005)
    canvas.wire(gate, "Metal2", min(bar.left, bar.center().x - 0.3), bus[0], max(bar.right, bar.center().x + 0.3), bus[1])
    terminals.append(Terminal(gate, bar.center().x, (bus[0] + bus[1]) / 2, channel[ways[1]], top))

    # both bars widened outwards, which a short one needs for the Metal1 area
    for each, outward in ((mos.top_bar, 1), (mos.bottom_bar, -1)):
        half = max(each.width() / 2, 0.2)
        low, high = (each.bottom, each.top + 0.15) if outward > 0 else (each.bottom - 0.15, each.top)
        canvas.box("Metal1", each.center().x - half, low, each.center().x + half, high)
    return terminals


def resistor_terminals(canvas, layout, row, entry, cell, x, y):
    _, _, first, _, second, ways = entry
    trans = db.DTrans(db.DTrans.R90, db.DVector(x, y))
    channel = {"u": row.above, "d": row.below}
    pads = sorted((shape.dbbox().transformed(trans) for shape in cell.shapes(layout.layer(*LAYERS["Metal2"])).each()),
                  key=lambda box: box.center().x)
    salblock = cell.dbbox_per_layer(layout.layer(*LAYERS["SalBlock"])).transformed(trans)
    canvas.box("EXTBlock", salblock.left, salblock.bottom, salblock.right, salblock.top)
    terminals = []
    for net, pad, way in ((first, pads[0], ways[0]), (second, pads[-1], ways[2])):
        centre = pad.center()
        canvas.wire(net, "Metal2", centre.x - 0.25, centre.y - 0.25, centre.x + 0.25, centre.y + 0.25)
        terminals.append(Terminal(net, centre.x, centre.y, channel[way], way == "u"))
    return terminals


# CHANNELS

class Channel:
    def __init__(self, name):
        self.name = name
        self.terminals = []
        self.forced = set()
        self.links = {}
        self.tracks = {}
        self.count = 0
        self.top = 0.0

    def nets(self):
        return {terminal.net for terminal in self.terminals} | self.forced

    def span(self, net):
        if net in SPINES:
            return (-max(SPINES.values()) - SPINE_WIDTH / 2, max(SPINES.values()) + SPINE_WIDTH / 2)
        xs = [terminal.x for terminal in self.terminals if terminal.net == net]
        if net in self.links:
            xs.append(self.links[net])
        return (min(xs) - RISER_WIDTH / 2, max(xs) + RISER_WIDTH / 2)

    def assign(self):
        # Left-edge assignment from the top track down. A net whose riser comes down
        # over the riser of another net coming up must take a higher track.
        nets = sorted(self.nets())
        above = {net: set() for net in nets}
        reach = RISER_WIDTH + METAL_SPACE + 0.05
        for high in self.terminals:
            if high.from_below:
                continue
            for low in self.terminals:
                if low.from_below and low.net != high.net and abs(low.x - high.x) < reach:
                    above[low.net].add(high.net)
        waiting = set(nets)
        track = 0
        while waiting:
            ready = sorted((net for net in waiting if not (above[net] & waiting)), key=lambda net: (self.span(net)[0], net))
            if not ready:
                raise ValueError(f"channel {self.name}: risers cross in a cycle among {sorted(waiting)}")
            end = None
            for net in ready:
                low, high = self.span(net)
                if end is None or low > end + TRACK_SPACE:
                    self.tracks[net] = track
                    waiting.discard(net)
                    end = high
            track += 1
        self.count = track

    def height(self):
        return self.count * TRACK_PITCH

    def track_y(self, net):
        return self.top - TRACK_PITCH / 2 - self.tracks[net] * TRACK_PITCH


def draw_channel(canvas, channel):
    for net in channel.tracks:
        y = channel.track_y(net)
        low, high = channel.span(net)
        canvas.wire(net, "Metal4", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        if net in SPINES:
            for sign in (-1, 1):
                x = sign * SPINES[net]
                canvas.cuts("Via3", x - SPINE_WIDTH / 2, y - TRACK_WIDTH / 2, x + SPINE_WIDTH / 2, y + TRACK_WIDTH / 2)
        if net in channel.links:
            x = channel.links[net]
            canvas.cuts("Via3", x - LINK_WIDTH / 2, y - TRACK_WIDTH / 2, x + LINK_WIDTH / 2, y + TRACK_WIDTH / 2, margin=0.05)
    landed = {}
    for terminal in sorted(channel.terminals, key=lambda terminal: terminal.x):
        y = channel.track_y(terminal.net)
        x = terminal.x
        half = RISER_WIDTH / 2
        canvas.box("Via2", x - 0.095, terminal.y - 0.095, x + 0.095, terminal.y + 0.095)
        if terminal.from_below:
            canvas.wire(terminal.net, "Metal3", x - half, terminal.y - half, x + half, y + TRACK_WIDTH / 2)
        else:
            canvas.wire(terminal.net, "Metal3", x - half, y - TRACK_WIDTH / 2, x + half, terminal.y + half)
        # Two risers of one net closer than a via pitch overlap, and share one via.
        if x - landed.get(terminal.net, -1e9) > RISER_WIDTH + 0.01:
            canvas.cuts("Via3", x - half, y - TRACK_WIDTH / 2, x + half, y + TRACK_WIDTH / 2, margin=0.1)
            landed[terminal.net] = x


# TAPS

def tap_strip(canvas, left, right, y, substrate):
    canvas.box("Activ", left, y, right, y + TAP_HEIGHT)
    if substrate:
        canvas.box("pSD", left - 0.03, y - 0.03, right + 0.03, y + TAP_HEIGHT + 0.03)
    canvas.box("Metal1", left + 0.1, y + 0.1, right - 0.1, y + TAP_HEIGHT - 0.1)
    pitch = 0.36
    count = int((right - left - 0.2 - 0.16) / pitch + 1e-9) + 1
    start = (left + right - 0.16 - (count - 1) * pitch) / 2
    for index in range(count):
        x = start + index * pitch
        canvas.box("Cont", x, y + 0.22, x + 0.16, y + 0.38)


def tap_terminal(canvas, net, x, y, channel, from_below):
    # Metal1 pad on the strip, up to Metal2, where the riser starts
    canvas.box("Metal1", x - 0.3, y + 0.1, x + 0.3, y + TAP_HEIGHT - 0.1)
    canvas.cuts("Via1", x - 0.3, y + 0.1, x + 0.3, y + TAP_HEIGHT - 0.1, margin=0.05)
    canvas.wire(net, "Metal2", x - 0.3, y + 0.05, x + 0.3, y + TAP_HEIGHT - 0.05)
    return Terminal(net, x, y + TAP_HEIGHT / 2, channel, from_below)


def row_terminals(canvas, layout, row, y):
    found = []
    for entry, cell, x in row.placed:
        if entry[3] is None:
            found += resistor_terminals(canvas, layout, row, entry, cell, x, y)
        else:
            found += mos_terminals(canvas, layout, row, entry, cell, x, y)
    return found


def build(device_dir, output):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_devices(layout, device_dir, DEVICES)
    narrow_gate_contacts(layout, cells["ms_p"])
    top = layout.create_cell("lna_bias")
    canvas = NetCanvas(layout, top)

    channels = [Channel(f"CH{index}") for index in range(5)]
    rows = [Row("P", P_ROW, channels[0], channels[1]), Row("N1", N1_ROW, channels[1], channels[2]),
            Row("N2", N2_ROW, channels[2], channels[3]), Row("R", R_ROW, channels[3], channels[4])]
    for row in rows:
        place_row(layout, cells, row)
    if max(row.right for row in rows[:3]) + 2.0 > CAP_P_X - cells["c_dec_p"].dbbox().width() / 2:
        raise ValueError("the rows reach under C_DEC_P")

    # TRACKS
    # Tracks depend only on where the risers stand across the rows, so they are
    # assigned from a dry run with every row at y = 0, before the rows are stacked.
    scratch = db.Layout()
    scratch.dbu = layout.dbu
    for row in rows:
        dry = NetCanvas(scratch, scratch.create_cell("dry_" + row.name))
        for terminal in row_terminals(dry, layout, row, 0.0):
            terminal.channel.terminals.append(terminal)
    tap_x = {"P": snap(rows[0].right + 1.5), "N": snap(max(rows[1].right, rows[2].right) + 1.5)}
    taps = [("vdd", tap_x["P"], channels[0], True), ("vss", tap_x["N"], channels[2], False)]
    for net, x, channel, from_below in taps:
        channel.terminals.append(Terminal(net, x, 0.0, channel, from_below))
    channels[0].forced |= {"vdd", "vbp"}
    channels[4].forced |= {"vss", "vg1", "vg1b"}

    # LINK COLUMNS
    # A net on more than one channel goes between them on a Metal3 column left of the rows.
    present = {}
    for channel in channels:
        for net in channel.nets():
            present.setdefault(net, []).append(channel)
    links = dict(FIXED_LINKS)
    slots = iter(LINK_SLOTS)
    for net in sorted(present):
        if net in SPINES or net in links or len(present[net]) < 2:
            continue
        links[net] = next(slots)
    for net, x in links.items():
        for channel in present.get(net, []):
            channel.links[net] = x
    for channel in channels:
        channel.assign()
        channel.terminals = []

    # VERTICAL STACK
    y = -TOP_MARGIN
    channels[0].top = y
    y -= channels[0].height() + 0.6
    ntap_y = y - TAP_HEIGHT
    y = ntap_y - TAP_GAP
    row_y = {"P": y - rows[0].height / 2}
    y -= rows[0].height + ROW_MARGIN
    channels[1].top = y
    y -= channels[1].height() + ROW_MARGIN
    row_y["N1"] = y - rows[1].height / 2
    y -= rows[1].height + TAP_GAP
    ptap_y = y - TAP_HEIGHT
    y = ptap_y - 0.6
    channels[2].top = y
    y -= channels[2].height() + ROW_MARGIN
    row_y["N2"] = y - rows[2].height / 2
    y -= rows[2].height + ROW_MARGIN
    channels[3].top = y
    y -= channels[3].height() + ROW_MARGIN
    row_y["R"] = y - rows[3].height / 2
    y -= rows[3].height + ROW_MARGIN
    channels[4].top = y
    y -= channels[4].height() + CHANNEL_TO_CAPS
    caps_top = y

    # DEVICES
    for row in rows:
        for entry, cell, x in row.placed:
            insert(top, cell, x, row_y[row.name], rotated=entry[3] is None)
        for terminal in row_terminals(canvas, layout, row, row_y[row.name]):
            terminal.channel.terminals.append(terminal)

    # TAPS
    # n-well tap over the PMOS row, substrate tap under the first NMOS row
    strip_y = {"vdd": ntap_y, "vss": ptap_y}
    tap_strip(canvas, ROW_LEFT - 0.5, tap_x["P"] + 0.5, ntap_y, substrate=False)
    tap_strip(canvas, ROW_LEFT - 0.5, tap_x["N"] + 0.5, ptap_y, substrate=True)
    for net, x, channel, from_below in taps:
        channel.terminals.append(tap_terminal(canvas, net, x, strip_y[net], channel, from_below))
    p_bottom = row_y["P"] - rows[0].height / 2
    canvas.box("NWell", ROW_LEFT - 1.0, p_bottom - 0.5, tap_x["P"] + 1.0, ntap_y + TAP_HEIGHT + 0.5)

    # DECOUPLING CAPACITORS
    cap = cells["c_dec"]
    cap_p = cells["c_dec_p"]
    metal5 = layout.layer(*LAYERS["Metal5"])
    plate_layer = layout.layer(*LAYERS["TopMetal1"])
    cap_half = cap.dbbox_per_layer(metal5).height() / 2
    plate_half = cap.dbbox_per_layer(plate_layer).height() / 2
    cap_y = caps_top - cap_half
    bottom_edge = caps_top - 2 * cap_half
    vss_y = channels[4].track_y("vss")
    for sign, net in ((-1, "vg1"), (1, "vg1b")):
        cx = sign * (cap_half + CAP_GAP / 2)
        insert(top, cap, cx, cap_y)
        canvas.nets.setdefault(("Metal5", "vss"), []).append(db.DBox(cx - cap_half, cap_y - cap_half, cx + cap_half, cap_y + cap_half))

        # bottom plate: Metal5 tab up to the vss track
        tab = (cx - 20.0, cx - 14.0)
        canvas.wire("vss", "Metal5", tab[0], caps_top - 0.5, tab[1], vss_y + TRACK_WIDTH / 2)
        canvas.cuts("Via4", tab[0], vss_y - TRACK_WIDTH / 2, tab[1], vss_y + TRACK_WIDTH / 2)

        # top plate: TopMetal1 tab up to a Metal5 island on its own track
        net_y = channels[4].track_y(net)
        island = (cx + 10.0, cx + 10.0 + PLATE_TAB)
        canvas.wire(net, "TopMetal1", island[0], cap_y + plate_half - 1.0, island[1], net_y + ISLAND_HEIGHT / 2)
        canvas.wire(net, "Metal5", island[0], net_y - ISLAND_HEIGHT / 2, island[1], net_y + ISLAND_HEIGHT / 2)
        canvas.cuts("TopVia1", island[0], net_y - ISLAND_HEIGHT / 2, island[1], net_y + ISLAND_HEIGHT / 2)
        canvas.cuts("Via4", island[0], net_y - TRACK_WIDTH / 2, island[1], net_y + TRACK_WIDTH / 2)

    # C_DEC_P beside the rows: bottom plate on the vbp track, top plate to an island on vdd
    p_half = cap_p.dbbox_per_layer(metal5).height() / 2
    p_plate = cap_p.dbbox_per_layer(plate_layer).width() / 2
    if CAP_P_X + p_half + METAL_SPACE > ISLAND_X[0]:
        raise ValueError("C_DEC_P reaches its own top-plate island")
    cap_p_y = -TOP_MARGIN / 2 - p_half
    insert(top, cap_p, CAP_P_X, cap_p_y)
    canvas.nets.setdefault(("Metal5", "vbp"), []).append(
        db.DBox(CAP_P_X - p_half, cap_p_y - p_half, CAP_P_X + p_half, cap_p_y + p_half))
    vbp_y = channels[0].track_y("vbp")
    canvas.cuts("Via4", CAP_P_X - p_half + 0.5, vbp_y - TRACK_WIDTH / 2, CAP_P_X + p_half - 0.5, vbp_y + TRACK_WIDTH / 2)
    # The tab runs down from the plate's top edge, leaving no narrow step of TopMetal1 (TM1.a).
    vdd_y = channels[0].track_y("vdd")
    plate_top = cap_p_y + p_plate
    if vdd_y + 0.9 > plate_top:
        raise ValueError("the vdd track of CH0 is above the top plate of C_DEC_P")
    canvas.wire("vdd", "TopMetal1", CAP_P_X + p_plate - 1.0, vdd_y - 0.9, ISLAND_X[1], plate_top)
    canvas.wire("vdd", "Metal5", ISLAND_X[0], vdd_y - 0.9, ISLAND_X[1], vdd_y + 0.9)
    canvas.cuts("TopVia1", ISLAND_X[0], vdd_y - 0.9, ISLAND_X[1], vdd_y + 0.9)
    canvas.cuts("Via4", ISLAND_X[0], vdd_y - TRACK_WIDTH / 2, ISLAND_X[1], vdd_y + TRACK_WIDTH / 2)

    # CHANNELS
    for channel in channels:
        draw_channel(canvas, channel)

    # SPINES
    lowest = min(channel.track_y(net) for channel in channels for net in channel.tracks if net in SPINES)
    for net, x in SPINES.items():
        for sign in (-1, 1):
            canvas.wire(net, "Metal3", sign * x - SPINE_WIDTH / 2, lowest - TRACK_WIDTH / 2, sign * x + SPINE_WIDTH / 2, 0.0)

    # LINK COLUMNS AND CONTROL STUBS
    for net, x in links.items():
        ys = [channel.track_y(net) for channel in present.get(net, [])]
        low = min(ys) - TRACK_WIDTH / 2
        high = max(ys) + TRACK_WIDTH / 2
        if net in FIXED_LINKS:
            low = bottom_edge
            canvas.wire(net, "Metal2", x - STUB_WIDTH / 2, bottom_edge, x + STUB_WIDTH / 2, bottom_edge + STUB_LENGTH)
            canvas.cuts("Via2", x - LINK_WIDTH / 2, bottom_edge + 0.2, x + LINK_WIDTH / 2, bottom_edge + STUB_LENGTH - 0.2, margin=0.05)
        if net in TOP_STUBS:
            high = -TOP_MARGIN / 2
            canvas.wire(net, "Metal2", x - STUB_WIDTH / 2, -STUB_LENGTH, x + STUB_WIDTH / 2, 0.0)
            canvas.cuts("Via2", x - LINK_WIDTH / 2, -STUB_LENGTH + 0.2, x + LINK_WIDTH / 2, high, margin=0.05)
        canvas.wire(net, "Metal3", x - LINK_WIDTH / 2, low, x + LINK_WIDTH / 2, high)

    # PINS
    for net, x in SPINES.items():
        canvas.label("Metal3", net, -x - SPINE_WIDTH / 2, -STUB_LENGTH, -x + SPINE_WIDTH / 2, 0.0)
    for net, x in TOP_STUBS.items():
        canvas.label("Metal2", net, x - STUB_WIDTH / 2, -STUB_LENGTH, x + STUB_WIDTH / 2, 0.0)
    x = FIXED_LINKS["lg"]
    canvas.label("Metal2", "lg", x - STUB_WIDTH / 2, bottom_edge, x + STUB_WIDTH / 2, bottom_edge + STUB_LENGTH)

    problems = canvas.shorts()
    if problems:
        raise ValueError("nets touch:\n  " + "\n  ".join(problems))

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(description="lna_bias layout")
    parser.add_argument("--devices", default="build/devices_bias")
    parser.add_argument("--output", default="build/gds/lna_bias.gds")
    args = parser.parse_args(argv)
    _, top = build(args.devices, args.output)
    box = top.dbbox()
    print(f"lna_bias: wrote {args.output}, box {box}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
