import argparse
import os
import re
import sys

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?", re.IGNORECASE)

# Magic's extresist names the pieces of net N as N.n3 and N.t60, and drops the
# trailing # of a generated name (a_6306_7730# has pieces a_6306_7730.n8).
# An unlabelled net keeps no node of its own name, so its pieces get the # back.
# signoff's netlists name the pieces N__label10xt60.
MAGIC_PIECE = re.compile(r"(.+)\.[nt]\d+")
GENERATED = re.compile(r"[A-Za-z0-9]+_n?\d+_n?\d+")
SIGNOFF_PIECE = re.compile(r"(.+?)__.+")

DEVICE_LETTERS = "XMDQJ"
IGNORED_COMMANDS = {".end", ".global", ".include", ".lib", ".param", ".option", ".options", ".model", ".temp"}


class ExtractionError(Exception):
    pass


class Device:
    def __init__(self, name, pins, model, nets, parameters=None):
        self.name = name
        self.pins = pins
        self.model = model
        self.nets = nets
        self.parameters = parameters or {}


class Resistor:
    def __init__(self, name, first, second, ohms):
        self.name = name
        self.first = first
        self.second = second
        self.ohms = ohms


def value(text):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(f"'{text}' is not a number")
    number, scale, _ = match.groups()
    return float(number) * SCALES.get((scale or "").lower(), 1.0)


class Extraction:
    def __init__(self, path, top, ports, capacitors, resistors, devices):
        self.path = path
        self.top = top
        self.ports = ports
        self.resistors = resistors

        pieces = set(ports)
        for _, first, second, _ in capacitors:
            pieces.update((first, second))
        for resistor in resistors:
            pieces.update((resistor.first, resistor.second))
        for _, pins, _, _ in devices:
            pieces.update(pins)
        known = {piece for piece in pieces
                 if not MAGIC_PIECE.fullmatch(piece) and not SIGNOFF_PIECE.fullmatch(piece)}
        known.update(ports)
        self._net = {piece: _net_of(piece, known) for piece in pieces}

        self.devices = [Device(name, pins, model, [self._net[pin] for pin in pins], parameters)
                        for name, pins, model, parameters in devices]

        # resistance pieces of one net, as in Magic's and signoff's RC netlists
        self.resistive = any(self._net[resistor.first] == self._net[resistor.second] for resistor in resistors)

        self._pairs = {}
        for _, first, second, farads in capacitors:
            a, b = self._net[first], self._net[second]
            if a == b:
                continue
            key = (a, b) if a < b else (b, a)
            self._pairs[key] = self._pairs.get(key, 0.0) + farads
        self.nets = tuple(sorted(set(self._net.values())))

    def net_of(self, piece):
        if piece not in self._net:
            raise ExtractionError(f"no node {piece} in {self._where()}")
        return self._net[piece]

    def _known(self, net):
        if net not in self.nets:
            raise ExtractionError(f"no net {net} in {self._where()} (nets: {' '.join(self.nets)})")

    def _where(self):
        return f"{self.top} of {self.path}" if self.top else self.path

    def coupling(self, a, b):
        self._known(a)
        self._known(b)
        if a == b:
            raise ExtractionError(f"coupling of {a} with itself is not extracted")
        return self._pairs.get((a, b) if a < b else (b, a), 0.0)

    def couplings(self, net):
        self._known(net)
        found = {}
        for (a, b), farads in self._pairs.items():
            if net == a:
                found[b] = farads
            elif net == b:
                found[a] = farads
        return found

    def total(self, net):
        return sum(self.couplings(net).values())

    def pairs(self):
        return dict(self._pairs)


def _net_of(piece, known):
    if piece in known:
        return piece
    match = MAGIC_PIECE.fullmatch(piece)
    if match:
        base = match.group(1)
        if base in known:
            return base
        if base + "#" in known or GENERATED.fullmatch(base):
            return base + "#"
    match = SIGNOFF_PIECE.fullmatch(piece)
    if match and match.group(1) in known:
        return match.group(1)
    return piece


# NETLIST INPUT
def _statements(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ExtractionError(f"cannot read extracted netlist {path} ({error.strerror})")

    statements = []
    for number, line in enumerate(lines, 1):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ExtractionError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1][1].extend(line[1:].split())
            continue
        statements.append((number, line.split()))
    return statements


def _scopes(path, statements):
    scopes = {None: []}
    ports = {None: []}
    current = None
    for number, words in statements:
        command = words[0].lower()
        if command == ".subckt":
            if current is not None:
                raise ExtractionError(f"{path}:{number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise ExtractionError(f"{path}:{number}: .subckt without a name")
            current = words[1]
            if current in scopes:
                raise ExtractionError(f"{path}:{number}: .subckt {current} defined twice")
            scopes[current] = []
            ports[current] = [word for word in words[2:] if "=" not in word]
        elif command == ".ends":
            if current is None:
                raise ExtractionError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif command.startswith("."):
            if command not in IGNORED_COMMANDS:
                raise ExtractionError(f"{path}:{number}: unknown command {words[0]}")
        else:
            scopes[current].append((number, words))
    if current is not None:
        raise ExtractionError(f"{path}: .subckt {current} has no .ends")
    return scopes, ports


def _choose(path, scopes, top):
    subcircuits = [name for name in scopes if name is not None]
    if top is not None:
        if top not in scopes:
            found = " ".join(subcircuits) or "none"
            raise ExtractionError(f"no .subckt {top} in {path} (subcircuits: {found})")
        return top
    if len(subcircuits) > 1:
        raise ExtractionError(f"{path} holds several subcircuits ({' '.join(subcircuits)}), so the top must be named")
    return subcircuits[0] if subcircuits else None


def _elements(path, lines, subcircuits):
    capacitors = []
    resistors = []
    devices = []
    for number, words in lines:
        name = words[0]
        letter = name[0].upper()
        where = f"{path}:{number}"
        if letter in "CR":
            if len(words) != 4:
                raise ExtractionError(f"{where}: {name} needs two nodes and a value, got '{' '.join(words)}'")
            try:
                amount = value(words[3])
            except ValueError as error:
                raise ExtractionError(f"{where}: {name}: {error}")
            if letter == "C":
                capacitors.append((name, words[1], words[2], amount))
            else:
                resistors.append(Resistor(name, words[1], words[2], amount))
        elif letter in DEVICE_LETTERS:
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise ExtractionError(f"{where}: {name} has no nodes and model")
            pins, model = positional[:-1], positional[-1]
            if letter == "X" and model in subcircuits:
                raise ExtractionError(f"{where}: {name} instantiates .subckt {model} of the same file;"
                                      " only flat netlists are summed")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, text = word.partition("=")
                    try:
                        parameters[key.lower()] = value(text)
                    except ValueError:
                        parameters[key.lower()] = text
            devices.append((name, pins, model, parameters))
        else:
            raise ExtractionError(f"{where}: unknown element {name}")
    return capacitors, resistors, devices


def read(path, top=None):
    path = os.fspath(path)
    scopes, ports = _scopes(path, _statements(path))
    chosen = _choose(path, scopes, top)
    subcircuits = {name for name in scopes if name is not None}
    capacitors, resistors, devices = _elements(path, scopes[chosen], subcircuits)
    if not capacitors:
        scope = f".subckt {chosen}" if chosen else "the top level"
        raise ExtractionError(f"no capacitor in {scope} of {path}")
    return Extraction(path, chosen, ports[chosen], capacitors, resistors, devices)


# COMMAND LINE
def _femto(farads):
    return f"{farads * 1e15:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m codtank.checks.extraction",
                                     description="Sum the parasitic capacitance of an extracted netlist by net.")
    parser.add_argument("netlist")
    parser.add_argument("--top", default=None)
    parser.add_argument("--nets", nargs="*", help="nets to list (default: the ports)")
    args = parser.parse_args(argv)

    try:
        extraction = read(args.netlist, args.top)
        nets = args.nets or extraction.ports or list(extraction.nets)
        for net in nets:
            couplings = extraction.couplings(net)
            print(f"{net}: total {_femto(sum(couplings.values()))} fF")
            for other, farads in sorted(couplings.items(), key=lambda item: -item[1]):
                print(f"  {other:24s} {_femto(farads):>10s} fF")
    except ExtractionError as error:
        print(f"extraction: FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
