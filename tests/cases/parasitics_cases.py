import json

# Femtofarads of one side: the drain-to-source coupling in two pieces, the input to the opposite
# output, the input wiring to vss and vg1b, the output wiring to vss and vg1; and between the sides.
# Ohms of one side: the pin to a node, and that node to the sources of two M1 devices, one on each
# pin of its channel; the M2 drain on the input hangs off the same node.
SIDE = {"coupling": (60.0, 40.0), "cross": 2.0, "in_vss": 30.0, "in_vg1b": 20.0, "out_vss": 35.0, "out_vg1": 15.0,
        "series": (0.2, 0.4, 0.4)}
BETWEEN = {"inputs": 4.0, "outputs": 3.0}
MODEL = {"coupling_ff": 100.0, "cross_ff": 2.0, "inputs_ff": 4.0, "outputs_ff": 3.0, "wire_in_ff": 50.0,
         "wire_out_ff": 50.0}


def netlist(p=None, n=None, **between):
    sides = {"p": dict(SIDE, **(p or {})), "n": dict(SIDE, **(n or {}))}
    between = dict(BETWEEN, **between)
    lines = ["* synthetic extraction of lna_core",
             ".subckt lna_core in_p in_n out_p out_n vg1 vg1b vbp vdd vss"]
    for side, values in sides.items():
        first, second = values["coupling"]
        other = "n" if side == "p" else "p"
        lines += [f"C{side}1 in_{side} out_{side} {first}f",
                  f"C{side}7 in_{side}.n1 out_{other} {values['cross']}f",
                  f"C{side}2 in_{side}.n1 out_{side}.t3 {second}f",
                  f"C{side}3 in_{side} vss {values['in_vss']}f",
                  f"C{side}4 in_{side}.n1 vg1b {values['in_vg1b']}f",
                  f"C{side}5 out_{side} vss {values['out_vss']}f",
                  f"C{side}6 out_{side}.t3 vg1 {values['out_vg1']}f",
                  f"R{side}1 in_{side} in_{side}.n1 {values['series'][0]}",
                  f"R{side}2 out_{side} out_{side}.t3 0.3",
                  f"R{side}3 in_{side}.n1 in_{side}.t5 {values['series'][1]}",
                  f"R{side}4 in_{side}.n1 in_{side}.t6 {values['series'][2]}",
                  f"R{side}5 in_{side}.n1 in_{side}.t7 0.01",
                  f"X{side}1 out_{side}.t3 vg1 in_{side}.t5 vss sg13_lv_nmos w=5u l=0.15u",
                  f"X{side}2 in_{side}.t6 vg1b out_{side}.t3 vss sg13_lv_nmos w=5u l=0.15u",
                  f"X{side}3 in_{side}.t7 gate_{side} vdd vdd sg13_lv_pmos w=5u l=0.26u"]
    lines += [f"CI in_p in_n.n1 {between['inputs']}f", f"CO out_p.t3 out_n {between['outputs']}f", ".ends", ".end"]
    return "\n".join(lines) + "\n"


# The engine's model, set by the tests as the engine's constants, at the design file's M1 width
WIDTH = 100.0  # um of M1 a side
BANKS = {"bank_wiring_ff": 40.0, "plate_wiring": 0.02, "plate_fixed_ff": 3.0}


def constants(**model):
    """The engine's layout constants that give MODEL and BANKS, changed by model, at WIDTH."""
    values = dict(MODEL, **BANKS)
    values.update(model)
    return {"COUPLING_PER_WIDTH": values["coupling_ff"] * 1e-15 / (WIDTH * 1e-6),
            "CROSS_COUPLING": values["cross_ff"] * 1e-15, "INPUT_COUPLING": values["inputs_ff"] * 1e-15,
            "OUTPUT_COUPLING": values["outputs_ff"] * 1e-15,
            "WIRE_IN": values["wire_in_ff"] * 1e-15, "WIRE_IN_PER_WIDTH": 0.0,
            "WIRE_OUT": values["wire_out_ff"] * 1e-15, "WIRE_OUT_PER_WIDTH": 0.0,
            "BANK_WIRING": values["bank_wiring_ff"] * 1e-15, "PLATE_WIRING": values["plate_wiring"],
            "PLATE_FIXED": values["plate_fixed_ff"] * 1e-15}


def design(width=WIDTH):
    return json.dumps({"sizes": {"m1_width_per_side_um": width}})
