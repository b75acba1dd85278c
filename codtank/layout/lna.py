import argparse
import sys

import klayout.db as db

from codtank.layout.geometry import LAYERS, METALS, PIN_DATATYPE, TEXT_DATATYPE, Canvas

# FLOORPLAN
# lna_core keeps its own coordinates. The two blocks are placed on its axis, lna_bias below it
# (its origin on its top edge) and lna_banks above it (its origin on its bottom edge).
BIAS_TOP = -16.0
BANKS_BOTTOM = 50.0
WELL_VIA = 6.6  # from the axis, inside the top edge of M2's well ring
# side columns of the shared nets, from the axis: the blocks' stubs sit on them
COLUMNS = {"vg1": 64.0, "vg1b": 66.0, "vbp": 68.0, "vdd": 71.0, "vss": 73.0}
BANK_STUBS = {"vss": 62.0, "vdd": 65.0}
VDD_RUN = (20.0, 21.0)  # Metal3 run from the sides to the well ring
VBP_RUN = (46.5, 47.5)  # Metal5 run over the core's top edge to the axis
JOGS = {"vdd": (48.0, 48.5), "vss": (49.0, 49.5)}  # Metal2 jogs onto the banks' stubs
# y span under the core, column left of it, gap left of the vss column, and height of the run above the banks
BAND_RUNS = {"band0": (-13.5, -13.0, 20.0, 6.5, 4.0), "band1": (-12.5, -12.0, 22.0, 8.5, 2.0)}
HALF = 0.5  # half width of every route
PORTS = ["in_p", "in_n", "out_p", "out_n", "band0", "band1", "trim0", "trim1", "trim2", "trim3", "lg", "att",
         "vdd", "vss"]


class LayoutError(Exception):
    pass


def load(layout, path, name):
    """The block's cell copied into layout, its device cells renamed where they clash."""
    source = db.Layout()
    source.read(path)
    cell = source.cell(name)
    if cell is None:
        raise LayoutError(f"{path} holds no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target


def labels(layout, cell, trans):
    """Pin labels of a block, as (name, layer number, point) in the top cell."""
    found = []
    for metal in METALS:
        number = LAYERS[metal][0]
        index = layout.find_layer(number, PIN_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = trans * db.DPoint(shape.text_dtrans.disp.x, shape.text_dtrans.disp.y)
                found.append((shape.text_string, number, point))
    return found


class Core:
    """Where the core's nets meet the top level, read from its layout: the output straps at its top
    edge, the gate bars at its sides, the guard ring's edge, the well ring and the vbp bar."""

    def __init__(self, layout, cell):
        box = cell.dbbox()
        self.box = box
        self.axis = (box.left + box.right) / 2
        self.top = box.top

        def shapes(metal, x1, y1, x2, y2):
            index = layout.layer(*LAYERS[metal])
            found = db.Region(cell.begin_shapes_rec(index)).merged() & db.Region(
                db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
            return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in found.each()), key=lambda b: b.left)

        straps = shapes("TopMetal1", box.left, box.top - 0.5, box.right, box.top)
        bars = shapes("Metal2", box.left, -10.0, box.left + 0.5, 10.0)
        ring = shapes("Metal1", box.left, -0.5, self.axis, 0.5)
        if len(straps) != 2 or len(bars) != 2 or not ring:
            raise LayoutError("lna_core has not the two output straps, the two gate bars and the guard ring "
                              "where the top level expects them")
        self.outputs = (straps[0].left, straps[0].right)
        low, high = sorted(bars, key=lambda bar: bar.bottom)
        self.bars = {"vg1": (high.bottom, high.top), "vg1b": (low.bottom, low.top)}
        self.bar_end = self.axis - box.left
        self.ring_edge = self.axis - ring[0].left
        self.well = self.net_shape(layout, cell, "vdd", "Metal1")
        self.vbp = self.net_shape(layout, cell, "vbp", "Metal4")

    @staticmethod
    def net_shape(layout, cell, net, metal):
        """The merged shape of metal under the core's label of net."""
        number = LAYERS[metal][0]
        for datatype in (PIN_DATATYPE, TEXT_DATATYPE):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text() and shape.text_string == net:
                    point = shape.text_dtrans.disp
                    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
                    probe = db.Region(db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01)
                                      .to_itype(layout.dbu))
                    for polygon in region.interacting(probe).each():
                        return polygon.bbox().to_dtype(layout.dbu)
        raise LayoutError(f"lna_core has no {metal} under its label {net}")


def bank_outputs(layout, banks, trans, axis):
    """x spans of the banks' two TopMetal1 output straps at their bottom edge, left one first."""
    index = layout.layer(*LAYERS["TopMetal1"])
    edge = db.Region(db.DBox(-1e4, 0.0, 1e4, 0.5).to_itype(layout.dbu))
    found = (db.Region(banks.begin_shapes_rec(index)).merged() & edge).each()
    boxes = [trans * polygon.bbox().to_dtype(layout.dbu) for polygon in found]
    spans = sorted((box.left, box.right) for box in boxes)
    if len(spans) != 2 or not spans[0][1] <= axis <= spans[1][0]:
        raise LayoutError("lna_banks has not one output strap on each side of the axis at its bottom edge")
    return spans


def metal_of(number):
    return next(name for name, spec in LAYERS.items() if spec == (number, 0))


def via_stack(canvas, x, y, bottom, top):
    canvas.stack(bottom, top, x - HALF, y - HALF, x + HALF, y + HALF)


def build(core_path, bias_path, banks_path, output):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna")
    core = load(layout, core_path, "lna_core")
    bias = load(layout, bias_path, "lna_bias")
    banks = load(layout, banks_path, "lna_banks")
    geometry = Core(layout, core)
    box, axis = geometry.box, geometry.axis
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
    bias_trans = db.DTrans(db.DVector(axis, BIAS_TOP))
    banks_trans = db.DTrans(db.DVector(axis, BANKS_BOTTOM))
    top.insert(db.DCellInstArray(bias.cell_index(), bias_trans))
    top.insert(db.DCellInstArray(banks.cell_index(), banks_trans))
    canvas = Canvas(layout, top)

    # OUTPUTS
    # A core of another width can leave its strap short of the banks' one, and the strap then widens to reach it.
    outputs = geometry.outputs
    landing = bank_outputs(layout, banks, banks_trans, axis)
    for left, right in (outputs, (2 * axis - outputs[1], 2 * axis - outputs[0])):
        side = landing[0] if right <= axis else landing[1]
        if min(right, side[1]) - max(left, side[0]) < (right - left) / 2:
            left, right = min(left, side[0]), max(right, side[1])
        canvas.box("TopMetal1", left, geometry.top - 0.5, right, BANKS_BOTTOM + 0.5)

    for side in (-1, 1):
        def x(offset):
            return axis + side * offset

        # GATE BARS
        for net, (low, high) in geometry.bars.items():
            column = x(COLUMNS[net])
            canvas.box("Metal3", column - HALF, BIAS_TOP - HALF, column + HALF, high)
            canvas.box("Metal2", min(column - side * HALF, x(geometry.bar_end - HALF)), low,
                       max(column - side * HALF, x(geometry.bar_end - HALF)), high)
            canvas.stack("Metal2", "Metal3", column - HALF, low, column + HALF, high)

        # VSS TO THE GUARD RING AND THE BANKS
        column = x(COLUMNS["vss"])
        canvas.box("Metal3", column - HALF, BIAS_TOP - HALF, column + HALF, JOGS["vss"][1])
        via_stack(canvas, column, 0.0, "Metal1", "Metal3")
        ring = x(geometry.ring_edge - HALF)
        canvas.box("Metal1", min(column, ring), -HALF, max(column, ring), HALF)

        # VDD TO THE WELL RING AND THE BANKS
        column = x(COLUMNS["vdd"])
        canvas.box("Metal3", column - HALF, BIAS_TOP - HALF, column + HALF, JOGS["vdd"][1])
        well = x(WELL_VIA)
        canvas.box("Metal3", min(column, well), VDD_RUN[0], max(column, well), VDD_RUN[1])
        well_top = (geometry.well.top - 0.4, geometry.well.top)
        canvas.box("Metal3", well - HALF, well_top[0], well + HALF, VDD_RUN[1])
        canvas.stack("Metal1", "Metal3", well - HALF, well_top[0], well + HALF, well_top[1])

        for net in ("vdd", "vss"):
            column, stub = x(COLUMNS[net]), x(BANK_STUBS[net])
            low, high = JOGS[net]
            canvas.box("Metal2", min(column, stub) - HALF, low, max(column, stub) + HALF, high)
            canvas.stack("Metal2", "Metal3", column - HALF, low, column + HALF, high)
            canvas.stack("Metal2", "Metal3", stub - HALF, low, stub + HALF, high)
            canvas.box("Metal3", stub - HALF, low, stub + HALF, BANKS_BOTTOM + HALF)

        # VBP OVER THE TOP OF THE CORE
        column = x(COLUMNS["vbp"])
        canvas.stack("Metal3", "Metal4", column - HALF, BIAS_TOP - HALF, column + HALF, BIAS_TOP + HALF)
        canvas.box("Metal4", column - HALF, BIAS_TOP - HALF, column + HALF, VBP_RUN[1])
        canvas.stack("Metal4", "Metal5", column - HALF, VBP_RUN[0], column + HALF, VBP_RUN[1])
        canvas.box("Metal5", min(column, axis) - HALF, VBP_RUN[0], max(column, axis) + HALF, VBP_RUN[1])
    canvas.box("Metal5", axis - HALF, geometry.vbp.bottom, axis + HALF, VBP_RUN[1])
    canvas.stack("Metal4", "Metal5", axis - HALF, geometry.vbp.bottom, axis + HALF, geometry.vbp.top)

    # BAND SELECT FROM THE BIAS BLOCK UP TO THE BANKS
    bias_pins = {name: (number, point) for name, number, point in labels(layout, bias, bias_trans)}
    bank_pins = {name: (number, point) for name, number, point in labels(layout, banks, banks_trans)}
    banks_top = banks_trans * db.DPoint(0, banks.dbbox().top)
    for net, (low, high, offset, gap, rise) in BAND_RUNS.items():
        if net not in bias_pins or net not in bank_pins:
            raise LayoutError(f"{net} is not labelled in both blocks")
        start, end = bias_pins[net][1], bank_pins[net][1]
        # A core narrower than the shared-net columns would put the run across them.
        column = min(box.left - offset, axis - COLUMNS["vss"] - gap)
        above = banks_top.y + rise
        canvas.box("Metal2", start.x - HALF, BIAS_TOP - HALF, start.x + HALF, high)
        canvas.box("Metal2", column - HALF, low, start.x + HALF, high)
        canvas.stack("Metal2", "Metal3", column - HALF, low, column + HALF, high)
        canvas.box("Metal3", column - HALF, low, column + HALF, above + HALF)
        canvas.stack("Metal2", "Metal3", column - HALF, above - HALF, column + HALF, above + HALF)
        canvas.box("Metal2", column - HALF, above - HALF, end.x + HALF, above + HALF)
        canvas.box("Metal2", end.x - HALF, end.y - HALF, end.x + HALF, above + HALF)

    # PINS
    pins = {}
    for name, number, point in labels(layout, core, db.DTrans()):
        if name in ("in_p", "in_n"):
            pins[name] = (metal_of(number), point)
    pins["out_p"] = ("TopMetal1", db.DPoint(sum(outputs) / 2, (geometry.top + BANKS_BOTTOM) / 2))
    pins["out_n"] = ("TopMetal1", db.DPoint(2 * axis - sum(outputs) / 2, (geometry.top + BANKS_BOTTOM) / 2))
    for name in ("lg", "band0", "band1"):
        pins[name] = (metal_of(bias_pins[name][0]), bias_pins[name][1])
    for name in ("trim0", "trim1", "trim2", "trim3", "att"):
        pins[name] = (metal_of(bank_pins[name][0]), bank_pins[name][1])
    for name in ("vdd", "vss"):
        pins[name] = ("Metal3", db.DPoint(axis - COLUMNS[name], BIAS_TOP + 2.0))
    missing = [name for name in PORTS if name not in pins]
    if missing:
        raise LayoutError("no pin for " + ", ".join(missing))
    for name in PORTS:
        metal, point = pins[name]
        canvas.label(metal, name, point.x - 0.1, point.y - 0.1, point.x + 0.1, point.y + 0.1)

    # NAMES OF THE SHARED NETS
    # The extraction flattens the blocks and keeps only the top cell's labels, and the own
    # checks find the gate and bias nets of the core by name.
    for net, y in (("vg1", geometry.bars["vg1"][1] - 0.5), ("vg1b", geometry.bars["vg1b"][0] + 0.5),
                   ("vbp", VBP_RUN[0] + 0.5)):
        x = axis - COLUMNS[net]
        metal = "Metal4" if net == "vbp" else "Metal3"
        top.shapes(layout.layer(LAYERS[metal][0], TEXT_DATATYPE)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    layout.write(output)
    return top.dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser(description="lna layout: lna_core, lna_bias and lna_banks placed and wired")
    parser.add_argument("--core", default="build/gds/lna_core.gds")
    parser.add_argument("--bias", default="build/gds/lna_bias.gds")
    parser.add_argument("--banks", default="build/gds/lna_banks.gds")
    parser.add_argument("--output", default="build/gds/lna.gds")
    args = parser.parse_args(argv)
    try:
        box = build(args.core, args.bias, args.banks, args.output)
    except LayoutError as error:
        print(f"lna: error: {error}")
        return 1
    print(f"lna: wrote {args.output}, {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
