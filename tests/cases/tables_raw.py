import numpy as np

from codtank import tables

HEADER = """Title: * synthetic sweep
Date: Thu Jan  1 00:00:00  1970
Plotname: DC transfer characteristic
Flags: {flags}
No. Variables: {count}
No. Points: {points}
Variables:
"""


def write_raw(path, vectors, flags="real", points=None, cut_bytes=0):
    names = list(vectors)
    length = len(next(iter(vectors.values())))
    text = HEADER.format(flags=flags, count=len(names), points=length if points is None else points)
    text += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(text.encode() + b"Binary:\n" + data[:len(data) - cut_bytes])
    return path


def sweep(devices=tuple(tables.DEVICES)):
    """A sweep on the table grid with smooth, positive stand-in values."""
    gate, drain = np.meshgrid(tables.grid(tables.VGS), tables.grid(tables.VDS))
    gate, drain = gate.ravel(), drain.ravel()
    values = {
        "ids": 1e-6 + 1e-3 * gate ** 2 * np.tanh(drain / 0.1),
        "gm": 1e-7 + 2e-3 * gate * np.tanh(drain / 0.1),
        "gmb": 1e-8 + 2e-4 * gate,
        "gds": 1e-5 + 1e-4 / drain,
        "cgg": 5e-15 + 0 * gate, "cgs": 3e-15 + 0 * gate, "cgd": 1e-17 + 0 * gate,
        "cdb": 1e-16 + 0 * gate, "csb": 1e-16 + 0 * gate,
        "cgsol": 2e-15 + 0 * gate, "cgdol": 2e-15 + 0 * gate,
        "cjd": 1e-15 + 0 * gate, "cjs": 1.5e-15 + 0 * gate,
        "css": 2e-15 + 0 * gate, "cdd": 1e-16 + 0 * gate, "cdg": 8e-16 + 0 * gate,
        "cds": -8e-16 + 0 * gate, "csd": -1e-18 + 0 * gate,
        "vth": 0.4 + 0 * gate, "vdss": 0.05 + 0.5 * gate,
        "sid": 1e-23 * (1 + gate),
    }
    vectors = {"v(v-sweep)": gate, "v(g)": gate, "v(d)": drain}
    for device in devices:
        for index in range(len(tables.LENGTHS)):
            for name in tables.PROBES:
                key = tables.probe(device, index, name)
                wrapped = {"ids": f"i({key})", "vth": f"v({key})", "vdss": f"v({key})", "sid": f"v({key})"}
                vectors[wrapped.get(name, key)] = values[name] * (1 + 0.1 * index)
            # the wide instance: per width a little less than the two-finger one
            for name in tables.WIDE_PROBES:
                vectors[tables.probe(device, index, name, wide=True)] = \
                    values[name] * (1 + 0.1 * index) * 0.9 * tables.WIDE_WIDTH / tables.WIDTH
                vectors[tables.probe(device, index, name, drawn=True)] = \
                    values[name] * (1 + 0.1 * index) * 0.8 * tables.FINGER_WIDTH / tables.WIDTH
    return vectors
