import decimal
import json
import math
import numbers
import pathlib
import re

from codtank import files

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "build" / "design" / "lna.json"
CELL = "lna_core"

LENGTHS = ("w", "l")
ATTRIBUTES = LENGTHS + ("ng",)
DIGITS = 6
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SPICE_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}


class SchematicError(Exception):
    pass


# FORMATTING
def format_value(attribute, value):
    if attribute == "ng":
        return str(value)
    text = f"{value * 1e6:.{DIGITS}g}"
    text = format(decimal.Decimal(text), "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text + "u"


def parse_value(text):
    match = SPICE_NUMBER.fullmatch(text.strip('"'))
    if match is None:
        return None
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SPICE_SCALE[suffix]


def checked_value(name, attribute, value):
    if attribute not in ATTRIBUTES:
        raise SchematicError(f"{name}: {attribute} cannot be annotated, only {', '.join(ATTRIBUTES)} can")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SchematicError(f"{name}: {attribute} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SchematicError(f"{name}: {attribute} must be positive and finite, got {value!r}")
    if attribute == "ng":
        if not float(value).is_integer():
            raise SchematicError(f"{name}: ng must be an integer, got {value!r}")
        return int(value)
    return float(value)


# SCHEMATIC PARSING
def brace_end(text, start):
    """Index just past the brace group opening at start."""
    depth = 0
    index = start
    while index < len(text):
        character = text[index]
        if character == "\\":
            index += 2
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    line = text.count("\n", 0, start) + 1
    raise SchematicError(f"brace opened on line {line} is never closed")


def records(text):
    """Type letter and brace groups (start, end) of every top-level record."""
    index = 0
    while index < len(text):
        while index < len(text) and text[index].isspace():
            index += 1
        if index >= len(text):
            return
        kind = text[index]
        index += 1
        groups = []
        while index < len(text) and text[index] != "\n":
            if text[index] == "{":
                end = brace_end(text, index)
                groups.append((index + 1, end - 1))
                index = end
            else:
                index += 1
        yield kind, groups


def properties(text, start, end):
    """Key and value span of every key=value token in a property string."""
    index = start
    while index < end:
        while index < end and text[index].isspace():
            index += 1
        key_start = index
        while index < end and not text[index].isspace() and text[index] != "=":
            index += 1
        key = text[key_start:index]
        if index >= end or text[index] != "=":
            continue
        index += 1
        value_start = index
        if index < end and text[index] == '"':
            index += 1
            while index < end and text[index] != '"':
                index += 2 if text[index] == "\\" else 1
            value_start += 1
            value_end = min(index, end)
            index += 1
        else:
            while index < end and not text[index].isspace():
                index += 1
            value_end = index
        yield key, value_start, value_end


def instances(text):
    """Attribute spans of every instance, by instance name, in file order."""
    found = {}
    for kind, groups in records(text):
        if kind != "C" or len(groups) < 2:
            continue
        spans = {}
        for key, start, end in properties(text, *groups[1]):
            spans.setdefault(key, []).append((start, end))
        if "name" not in spans:
            continue
        start, end = spans["name"][0]
        found.setdefault(text[start:end], []).append(spans)
    return found


# ANNOTATION
def annotate(text, sizes):
    placed = instances(text)
    edits = []
    for name, values in sizes.items():
        if not isinstance(values, dict):
            raise SchematicError(f"{name}: sizes must be an object of w, l and ng, got {values!r}")
        if name not in placed:
            raise SchematicError(f"{name}: instance is not in the schematic")
        if len(placed[name]) > 1:
            raise SchematicError(f"{name}: instance is placed {len(placed[name])} times in the schematic")
        spans = placed[name][0]

        for attribute, value in values.items():
            value = checked_value(name, attribute, value)
            if attribute not in spans:
                raise SchematicError(f"{name}: {attribute} is not an attribute of this instance")
            if len(spans[attribute]) > 1:
                raise SchematicError(f"{name}: {attribute} is given {len(spans[attribute])} times")
            start, end = spans[attribute][0]
            written = format_value(attribute, value)

            # A value that already reads the same is kept as written (14.0e-6 stays), so an
            # unchanged size leaves no difference in the file.
            present = parse_value(text[start:end])
            if present == value or present is not None and format_value(attribute, present) == written:
                continue
            edits.append((start, end, written))

    for start, end, written in sorted(edits, reverse=True):
        text = text[:start] + written + text[end:]
    return text


# FILES
def load_sizes(design_path, cell):
    try:
        design = json.loads(pathlib.Path(design_path).read_text())
    except FileNotFoundError:
        raise SchematicError(f"{design_path} is missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SchematicError(f"{design_path} is unreadable: {error}") from None

    if not isinstance(design, dict) or "schematic" not in design:
        raise SchematicError(f"{design_path} has no key 'schematic'")
    if not isinstance(design["schematic"], dict) or cell not in design["schematic"]:
        raise SchematicError(f"{design_path} has no key 'schematic.{cell}'")
    sizes = design["schematic"][cell]
    if not isinstance(sizes, dict) or not sizes:
        raise SchematicError(f"{design_path}: 'schematic.{cell}' holds no instances")
    return sizes


def annotate_file(design_path, cell, schematic_path, output_path):
    sizes = load_sizes(design_path, cell)
    schematic_path = pathlib.Path(schematic_path)
    try:
        text = schematic_path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise SchematicError(f"{schematic_path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{schematic_path} is unreadable: {error}") from None

    try:
        text = annotate(text, sizes)
    except SchematicError as error:
        raise SchematicError(f"{schematic_path}: {error}") from None

    try:
        files.write_whole(pathlib.Path(output_path), text.encode("utf-8"))
    except OSError as error:
        raise SchematicError(f"{output_path} cannot be written: {error}") from None
    return len(sizes)


# COMMAND
def shown(path):
    try:
        return str(path.resolve().relative_to(pathlib.Path.cwd()))
    except ValueError:
        return str(path)


def run(arguments):
    schematic = arguments.schematic or ROOT / "xschem" / f"{arguments.cell}.sch"
    output = arguments.output or schematic
    count = annotate_file(arguments.design, arguments.cell, schematic, output)
    print(f"annotate: {count} instances of {arguments.cell} written to {shown(output)}")
    return 0


def register(commands):
    command = commands.add_parser("annotate", help="write the engine's device sizes into an xschem schematic")
    command.add_argument("--design", type=pathlib.Path, default=DESIGN)
    command.add_argument("--cell", default=CELL)
    command.add_argument("--schematic", type=pathlib.Path, help="schematic to read (default: xschem/CELL.sch)")
    command.add_argument("--output", type=pathlib.Path, help="schematic to write (default: the one read)")
    command.set_defaults(run=run)
