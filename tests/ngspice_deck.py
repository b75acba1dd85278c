import re
import subprocess

from codtank import spice


def run_deck(text, folder, timeout=300):
    spice.prepare(folder)
    (folder / "check.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env=spice.environment(folder))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
