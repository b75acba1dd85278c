import pathlib
import re
import subprocess

from codtank import spice

NETLIST = pathlib.Path(__file__).resolve().parents[1] / "build" / "netlist"

# ngspice goes on past an instance line that it cannot read, so that warning voids a run too
ERROR_LINE = re.compile(r"^\s*(error|fatal)|is not a valid .* line, ignored", re.I)


def netlist(name, folder=NETLIST):
    path = folder / f"{name}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make netlist")
    return path.read_text()


def simulate(text, folder, timeout=300):
    spice.prepare(folder)
    (folder / "check.sp").write_text(text)
    return subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=spice.environment(folder))


def run_deck(text, folder, timeout=300):
    """Figures printed as name = value, from a run that must end without an error."""
    result = simulate(text, folder, timeout)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if ERROR_LINE.search(line)]
    assert result.returncode == 0 and not errors, \
        f"ngspice failed in {folder}: " + " | ".join(errors[-4:]) + "\n" + result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_fails(text, folder, figure, timeout=300):
    """Output of a run that must end in an ngspice error without printing the figure."""
    result = simulate(text, folder, timeout)
    output = result.stdout + result.stderr
    assert re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output[-2000:]
    assert not re.search(rf"^{figure}\s*=", output, re.MULTILINE), output[-2000:]
    return output
