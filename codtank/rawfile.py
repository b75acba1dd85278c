import numpy as np


class RawFileError(Exception):
    pass


def read(path):
    """Vectors of an ngspice binary raw file with one real plot, by name."""
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path} is missing") from None

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path} has no binary section")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    data = blob[marker + len(b"Binary:\n"):]

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawFileError(f"{path}: unreadable variable line '{line}'")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header lacks the variable or point count") from None
    if fields.get("Flags") != "real":
        raise RawFileError(f"{path}: plot is not real ({fields.get('Flags')})")
    if count != len(names):
        raise RawFileError(f"{path}: header names {len(names)} of {count} variables")
    if len(names) != len(set(names)):
        raise RawFileError(f"{path}: a variable name repeats")

    expected = count * points * 8
    if len(data) != expected:
        raise RawFileError(f"{path}: {len(data)} bytes of data where {points} points of "
                           f"{count} variables need {expected}; the run stopped early or the file is cut")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
