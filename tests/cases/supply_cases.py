import json

CORNERS = ("tt", "ss_hot", "ff_cold")
BANDS = ("18", "21", "24")

# Engine and op bench in mA, (band, mode) at each corner, rounded from the design and the signoff
# run of commit 5a85a77. The low-gain figures of the three bands differ a little in the last digit
# of a real run, and here by more, so that a check that takes the first band and not the largest
# cannot pass.
ENGINE = {
    "tt": {("18", "hi"): 5.0199, ("21", "hi"): 4.7861, ("24", "hi"): 4.6796,
           ("18", "lo"): 2.3995, ("21", "lo"): 2.3995, ("24", "lo"): 2.3995},
    "ss_hot": {("18", "hi"): 4.3068, ("21", "hi"): 4.1178, ("24", "hi"): 4.0315,
               ("18", "lo"): 2.0631, ("21", "lo"): 2.0631, ("24", "lo"): 2.0631},
    "ff_cold": {("18", "hi"): 5.4081, ("21", "hi"): 5.1319, ("24", "hi"): 5.0082,
                ("18", "lo"): 2.5702, ("21", "lo"): 2.5702, ("24", "lo"): 2.5702},
}
MEASURED = {
    "tt": {("18", "hi"): 5.0692, ("21", "hi"): 4.8324, ("24", "hi"): 4.6982,
           ("18", "lo"): 2.4152, ("21", "lo"): 2.4131, ("24", "lo"): 2.4140},
    "ss_hot": {("18", "hi"): 4.3570, ("21", "hi"): 4.1658, ("24", "hi"): 4.0587,
               ("18", "lo"): 2.0790, ("21", "lo"): 2.0815, ("24", "lo"): 2.0801},
    "ff_cold": {("18", "hi"): 5.4456, ("21", "hi"): 5.1687, ("24", "hi"): 5.0113,
                ("18", "lo"): 2.5760, ("21", "lo"): 2.5781, ("24", "lo"): 2.5798},
}
# one engine figure for every band and corner, so that any of them can hold the largest current
# within the tolerance
FLAT = {corner: {(band, mode): 5.0 if mode == "hi" else 2.5 for band in BANDS for mode in ("hi", "lo")}
        for corner in CORNERS}

GARBLED_JSON = '{"figures": {"spec.idd_hi": 5.4456, "spec.idd_lo": '


def measured(changes=None):
    """The op figures as {(corner, band, mode): mA}, with changes applied."""
    figures = {(corner, band, mode): value for corner, settings in MEASURED.items()
               for (band, mode), value in settings.items()}
    figures.update(changes or {})
    return figures


def largest(figures, corner, mode):
    return max(figures[corner, band, mode] for band in BANDS)


def run_log(figures, corner):
    """run.log of the op bench at corner, as ngspice prints it."""
    lines = ["", "Note: No compatibility mode selected!", "", "", f"Circuit: * run at {corner}", ""]
    for band in BANDS:
        for mode in ("hi", "lo"):
            lines += [f"Reset re-loads circuit * run at {corner}", "", "Doing analysis at TEMP = 27.000000", "",
                      "No. of Data Rows : 1",
                      f"idd_{band}_{mode}_ma = {figures[corner, band, mode]:.10e}",
                      f"vg1_{band}_{mode}_v = 4.1990334767e-01",
                      f"vbp_{band}_{mode}_v = 5.9279153476e-01"]
    lines += [f"idd_hi_ma = {largest(figures, corner, 'hi'):.10e}",
              f"idd_lo_ma = {largest(figures, corner, 'lo'):.10e}", ""]
    return "\n".join(lines)


def write_run(folder, figures=None, values=None, report=True, corners=CORNERS):
    """A run folder as signoff leaves it: run.log of every corner, values.csv and report.json.
    values changes rows of values.csv as {(corner, mode): mA}, and report changes the report's
    figures as {mode: mA}; report=False writes none, as signoff sim does."""
    figures = measured() if figures is None else figures
    rows = {(corner, mode): largest(figures, corner, mode) for corner in corners for mode in ("hi", "lo")}
    rows.update(values or {})
    for corner in corners:
        log = folder / "spec" / "op" / corner / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(run_log(figures, corner))
    csv = ["row,where,value,unit,netlist"]
    csv += [f"s11_18_hi,{corner},-14.45924,dB,layout" for corner in corners]
    csv += [f"idd_{mode},{corner},{rows[corner, mode]:.10f},mA,layout" for mode in ("hi", "lo") for corner in corners
            if (corner, mode) in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(csv) + "\n")
    if report is not False:
        spec = {f"spec.idd_{mode}": max(rows[corner, mode] for corner in corners) for mode in ("hi", "lo")}
        spec.update({f"spec.idd_{mode}": value for mode, value in (report if isinstance(report, dict) else {}).items()})
        checks = {"spec": {"status": "pass", "figures": {key: {"value": value} for key, value in spec.items()}}}
        data = {"verdict": "PASS", "figures": {"spec.s11_18_hi": -13.31272, **spec}, "checks": checks}
        (folder / "report.json").write_text(json.dumps(data, indent=1))
    return folder


def design(engine=None):
    """A design file with the engine's supply currents and another figure beside them."""
    engine = engine or ENGINE
    return {"generator": "codtank design", "predictions": {
        corner: {band: {"code": 6, "gain_hi_db": 18.8,
                        **{f"idd_{mode}_ma": settings[band, mode] for mode in ("hi", "lo")}} for band in BANDS}
        for corner, settings in engine.items()}}


def write_design(path, data=None):
    path.write_text(json.dumps(design() if data is None else data, indent=1))
    return path
