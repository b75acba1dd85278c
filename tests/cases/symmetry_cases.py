# Femtofarads of the balanced cell, named for the p side. The n side mirrors them unless a case
# changes one side. The M2 gate nets carry Magic's generated names, as in a real extraction.
GATES = {"gate_p": "a_10_20#", "gate_n": "a_30_20#"}
MIRROR = {"in_p": "in_n", "in_n": "in_p", "out_p": "out_n", "out_n": "out_p", "gate_p": "gate_n", "gate_n": "gate_p"}
BALANCED = {
    ("in_p", "out_p"): 60.0, ("in_p", "out_n"): 1.0, ("gate_p", "in_n"): 0.9, ("gate_p", "out_p"): 2.0,
    ("in_p", "vss"): 10.0, ("in_p", "vg1b"): 13.0, ("in_p", "vg1"): 5.0, ("in_p", "vdd"): 3.6,
    ("out_p", "vss"): 11.5, ("out_p", "vg1"): 11.7, ("out_p", "vg1b"): 4.6,
    ("gate_p", "vss"): 7.7, ("gate_p", "vdd"): 1.9, ("gate_p", "vbp"): 0.05,
    ("in_p", "vbp"): 0.02, ("out_p", "vdd"): 0.2, ("out_p", "vbp"): 0.02, ("gate_p", "vg1"): 0.01,
    ("gate_p", "vg1b"): 0.01, ("gate_p", "in_p"): 0.01, ("gate_p", "out_n"): 0.01,
    ("vg1", "vss"): 40.0, ("vg1b", "vss"): 40.0, ("vbp", "vss"): 8.0, ("vdd", "vss"): 1.0,
    ("in_p", "net1"): 5.0, ("out_p", "net1"): 10.0,  # to a net that no rule names
}


def mirrored(a, b):
    return MIRROR.get(a, a), MIRROR.get(b, b)


def netlist(p=None, n=None, drop=()):
    """A flat C netlist of lna_core. p and n change the value of a pair named by its p-side or
    n-side nets; drop leaves out every capacitor of a net."""
    values = {}
    for pair, value in BALANCED.items():
        values[pair] = value
        values[mirrored(*pair)] = value
    values.update(p or {})
    values.update(n or {})
    lines = ["* synthetic extraction of lna_core",
             ".subckt lna_core in_p in_n out_p out_n vg1 vg1b vbp vdd vss",
             f"X1 in_n {GATES['gate_p']} vdd vdd sg13_lv_pmos w=5u l=0.26u",
             f"X2 vdd {GATES['gate_n']} in_p vdd sg13_lv_pmos w=5u l=0.26u"]
    for index, ((a, b), value) in enumerate(sorted(values.items())):
        if a in drop or b in drop:
            continue
        lines.append(f"C{index} {GATES.get(a, a)} {GATES.get(b, b)} {value}f")
    lines += [".ends", ".end"]
    return "\n".join(lines) + "\n"
