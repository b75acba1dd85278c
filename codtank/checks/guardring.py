import argparse
import os
import re
import sys

try:
    import klayout.db as db
except ImportError as error:  # reported by check() so a missing KLayout still ends in a FAIL line
    db = None
    IMPORT_ERROR = error

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

METALS = [8, 10, 30, 50, 67, 126, 134]  # Metal1 .. TopMetal2
VIAS = [19, 29, 49, 66, 125, 133]  # Via1 .. TopVia2, VIAS[i] joins METALS[i] and METALS[i + 1]
LABEL_DATATYPES = (25, 2)  # text and pin

NAMES_SHOWN = 6


class GuardRingError(Exception):
    pass


class Device:
    def __init__(self, name, cell_name, gate, active):
        self.name = name
        self.cell_name = cell_name
        self.gate = gate
        self.active = active


def _one_line(error):
    return " ".join(str(error).split())


def _names(devices):
    names = [device.name for device in devices]
    if len(names) > NAMES_SHOWN:
        names = names[:NAMES_SHOWN] + [f"+{len(names) - NAMES_SHOWN} more"]
    return ",".join(names)


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


# LAYOUT INPUT
def _load(gds_path, top):
    if not os.path.isfile(gds_path):
        raise GuardRingError(f"GDS missing: {gds_path}")

    layout = db.Layout()
    try:
        layout.read(gds_path)
    except Exception as error:
        raise GuardRingError(f"GDS unreadable: {gds_path} ({_one_line(error)})")

    if not layout.has_cell(top):
        raise GuardRingError(f"top cell {top} missing in {gds_path}")
    return layout, layout.cell(top)


# M1 DEVICES
def _devices(layout, top, pattern):
    called = [layout.cell(index) for index in top.called_cells()]
    matching = {cell.cell_index() for cell in called if pattern.search(cell.name)}
    holders = {cell.cell_index() for cell in called if matching & set(cell.called_cells())}
    gates = {}
    actives = {}
    devices = []

    def gate_of(cell):
        if cell.cell_index() not in gates:
            gates[cell.cell_index()] = _region(layout, cell, GATPOLY) & active_of(cell)
        return gates[cell.cell_index()]

    def active_of(cell):
        if cell.cell_index() not in actives:
            actives[cell.cell_index()] = _region(layout, cell, ACTIV).merged()
        return actives[cell.cell_index()]

    # Matched cells are not descended into, so a device built from smaller
    # matching cells is counted once.
    def walk(cell, trans):
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            if child.cell_index() not in matching and child.cell_index() not in holders:
                continue
            for member in instance.cell_inst.each_cplx_trans():
                full = trans * member
                if child.cell_index() in matching:
                    where = full.disp.to_dtype(layout.dbu)
                    name = f"{child.name}@({where.x:.3f},{where.y:.3f})"
                    devices.append(Device(name, child.name, gate_of(child).transformed(full),
                                          active_of(child).transformed(full)))
                else:
                    walk(child, full)

    walk(top, db.ICplxTrans())
    return devices


# P+ RINGS
def _enclosing_rings(layout, top, devices):
    pplus = (_region(layout, top, ACTIV) & _region(layout, top, PSD)) - _region(layout, top, NWELL)
    rings = [polygon for polygon in pplus.merged().each() if polygon.holes() > 0]
    if not rings:
        raise GuardRingError(
            f"no closed p+ ring in {top.name} encloses M1 devices {_names(devices)}"
            " (no p+ shape with a hole)")

    enclosing = []
    best = []
    for ring in rings:
        for hole_index in range(ring.holes()):
            hole = db.Region(db.Polygon(list(ring.each_point_hole(hole_index))))
            inside = [device for device in devices if (device.gate - hole).is_empty()]
            if len(inside) == len(devices):
                enclosing.append(ring)
                break
            if len(inside) > len(best):
                best = inside

    if not enclosing:
        outside = [device for device in devices if device not in best]
        raise GuardRingError(f"no closed p+ ring encloses M1 devices {_names(outside)}")
    return enclosing


# NET TRACE
class NetTracer:
    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)

        # Diffusion is cut at the gates to avoid joining source and drain.
        activ = _region(layout, top, ACTIV)
        gatpoly = _region(layout, top, GATPOLY)
        self.diffusion = activ - gatpoly
        self.gatpoly = gatpoly
        cont = _region(layout, top, CONT)
        self.metals = [_region(layout, top, (layer, 0)) for layer in METALS]
        vias = [_region(layout, top, (layer, 0)) for layer in VIAS]

        self.l2n.register(self.diffusion, "diffusion")
        self.l2n.register(gatpoly, "gatpoly")
        self.l2n.register(cont, "cont")
        for layer, region in zip(METALS, self.metals):
            self.l2n.register(region, f"metal_{layer}")
        for layer, region in zip(VIAS, vias):
            self.l2n.register(region, f"via_{layer}")

        for region in [self.diffusion, gatpoly, cont] + self.metals + vias:
            self.l2n.connect(region)
        self.l2n.connect(self.diffusion, cont)
        self.l2n.connect(gatpoly, cont)
        self.l2n.connect(cont, self.metals[0])
        for index, via in enumerate(vias):
            self.l2n.connect(self.metals[index], via)
            self.l2n.connect(via, self.metals[index + 1])
        self.l2n.extract_netlist()

        self.labels = []
        for layer in METALS:
            texts = db.Texts()
            for datatype in LABEL_DATATYPES:
                texts += _texts(layout, top, (layer, datatype))
            self.labels.append(texts)

        self.nets = [net for circuit in self.l2n.netlist().each_circuit() for net in circuit.each_net()]

    def _labelled(self, net, name):
        for metal, texts in zip(self.metals, self.labels):
            named = texts.with_text(name, False)
            if named.is_empty():
                continue
            if not named.interacting(self.l2n.shapes_of_net(net, metal, True)).is_empty():
                return True
        return False

    def tied(self, region, layer, name):
        # Poly across a ring or a dummy's active splits it into several nets,
        # and every piece must reach the label.
        pieces = [
            net for net in self.nets
            if not self.l2n.shapes_of_net(net, layer, True).interacting(region).is_empty()
        ]
        return bool(pieces) and all(self._labelled(net, name) for net in pieces)


# ROW DUMMIES
def _rows(devices):
    rows = []
    row_top = None
    for device in sorted(devices, key=lambda device: device.active.bbox().bottom):
        box = device.active.bbox()
        if rows and box.bottom < row_top:
            rows[-1].append(device)
            row_top = max(row_top, box.top)
        else:
            rows.append([device])
            row_top = box.top
    return [sorted(row, key=lambda device: device.active.bbox().center().x) for row in rows]


def _dummy_tie(tracer, dummy, net, dbu):
    gate = dummy.gate.bbox()
    pieces = sorted((dummy.active & tracer.diffusion).merged().each(), key=lambda piece: piece.bbox().left)
    if not any(piece.bbox().right <= gate.left for piece in pieces) or \
            not any(piece.bbox().left >= gate.right for piece in pieces):
        return f"dummy {dummy.name} has no diffusion on both sides of its gate"

    loose = []
    if not tracer.tied(dummy.gate, tracer.gatpoly, net):
        loose.append("gate poly")
    for piece in pieces:
        if not tracer.tied(db.Region(piece), tracer.diffusion, net):
            loose.append(f"diffusion at x={piece.bbox().center().x * dbu:.3f}")
    if loose:
        return f"dummy {dummy.name} not tied to {net}: no path to a '{net}' label from {', '.join(loose)}"
    return None


def _check_dummies(tracer, devices, dummy_pattern, net, dbu):
    problems = []
    rows = _rows(devices)
    for row in rows:
        box = db.Box()
        for device in row:
            box += device.active.bbox()
        centre = box.center().y * dbu
        for side, device in (("left", row[0]), ("right", row[-1])):
            if not dummy_pattern.search(device.cell_name):
                problems.append(f"no dummy at the {side} end of the M1 row at y={centre:.3f}"
                                f" ({device.name} is outermost)")

    for device in devices:
        if dummy_pattern.search(device.cell_name):
            problem = _dummy_tie(tracer, device, net, dbu)
            if problem:
                problems.append(problem)

    if problems:
        raise GuardRingError("; ".join(problems))
    return len(rows)


# CHECK
def _compile(kind, expression):
    try:
        return re.compile(expression)
    except re.error as error:
        raise GuardRingError(f"bad {kind}-cell pattern {expression!r} ({error})")


def _run(gds_path, top, device_cells, net, dummy_cells):
    pattern = _compile("device", device_cells)
    dummy_pattern = _compile("dummy", dummy_cells)

    layout, cell = _load(gds_path, top)

    devices = _devices(layout, cell, pattern)
    if not devices:
        raise GuardRingError(f"no M1 device found in {top} (no instance of a cell matching {device_cells})")
    gateless = [device for device in devices if device.gate.is_empty()]
    if gateless:
        raise GuardRingError(f"M1 devices {_names(gateless)} have no gate (GatPoly AND Activ)")

    rings = _enclosing_rings(layout, cell, devices)

    tracer = NetTracer(layout, cell)
    if not any(tracer.tied(db.Region(ring), tracer.diffusion, net) for ring in rings):
        box = rings[0].bbox().to_dtype(layout.dbu)
        raise GuardRingError(f"ring not tied to {net}: closed p+ ring at {box} has no path to a '{net}' label")

    rows = _check_dummies(tracer, devices, dummy_pattern, net, layout.dbu)
    return (f"guardring: PASS: {len(devices)} M1 devices inside one closed p+ ring tied to {net},"
            f" {rows} M1 {'row' if rows == 1 else 'rows'} ending in dummies tied to {net}")


def check(gds_path, top="lna_core", device_cells="^m1_", net="vss", dummy_cells="^m1_dummy"):
    if db is None:
        return False, f"guardring: FAIL: klayout.db not importable ({_one_line(IMPORT_ERROR)})"
    try:
        return True, _run(os.fspath(gds_path), top, device_cells, net, dummy_cells)
    except GuardRingError as error:
        return False, f"guardring: FAIL: {_one_line(error)}"
    except Exception as error:
        return False, f"guardring: FAIL: internal error ({type(error).__name__}: {_one_line(error)})"


# COMMAND LINE
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"guardring: FAIL: bad arguments ({message})")
        sys.exit(1)


def main(argv=None):
    parser = _Parser(prog="python3 -m codtank.checks.guardring",
                     description="Check that every M1 device sits inside one closed p+ ring tied to vss"
                                 " and that every M1 row ends in a dummy tied to vss on each side.")
    parser.add_argument("gds")
    parser.add_argument("--top", default="lna_core")
    parser.add_argument("--device-cells", default="^m1_", help="regular expression for M1 device cell names")
    parser.add_argument("--dummy-cells", default="^m1_dummy",
                        help="regular expression for the M1 device cells that are row dummies")
    parser.add_argument("--net", default="vss", help="label the ring and the dummies must be tied to")
    args = parser.parse_args(argv)

    ok, message = check(args.gds, args.top, args.device_cells, args.net, args.dummy_cells)
    print(message)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
