import os
import pathlib
import re
import shutil
import subprocess
import time

import pytest

from codtank import cli, tables

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAKE = ROOT / "tests" / "cases" / "fake_python.sh"


# TABLE STAMP OF THE TABLES COMMAND
def run_tables(monkeypatch, tmp_path, state):
    monkeypatch.setattr(tables, "make", lambda **_: {"tt_27": (state, 0.0)})
    stamp = tmp_path / "gmid" / "stamp"
    assert cli.main(["tables", "--output", str(tmp_path / "gmid"), "--stamp", str(stamp)]) == 0
    return stamp


def test_stamp_made_when_missing(monkeypatch, tmp_path):
    assert run_tables(monkeypatch, tmp_path, "reused").is_file()


def test_stamp_kept_when_every_table_is_reused(monkeypatch, tmp_path):
    stamp = run_tables(monkeypatch, tmp_path, "reused")
    os.utime(stamp, (1e9, 1e9))
    run_tables(monkeypatch, tmp_path, "reused")
    assert stamp.stat().st_mtime == 1e9


def test_stamp_moved_when_a_table_is_built(monkeypatch, tmp_path):
    stamp = run_tables(monkeypatch, tmp_path, "reused")
    os.utime(stamp, (1e9, 1e9))
    run_tables(monkeypatch, tmp_path, "built")
    assert stamp.stat().st_mtime > 1e9


# ONE MAKE DESIGN AFTER A CHANGE OF THE TABLES SOLVES AGAIN
@pytest.fixture
def tree(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    engine_line = re.search(r"^ENGINE := (.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE).group(1)
    engine_inputs = []
    for word in re.sub(r"\$\(wildcard ([^)]*)\)", r"\1", engine_line).split():
        engine_inputs += [str(path.relative_to(ROOT)) for path in sorted(ROOT.glob(word))] if "*" in word else [word]
    for name in ["pyproject.toml", *engine_inputs]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    (tmp_path / "build" / "venv").mkdir(parents=True)
    time.sleep(0.01)
    (tmp_path / "build" / "venv" / ".done").write_text("")
    shutil.copy(FAKE, tmp_path / "python")
    return tmp_path


def make_design(tree):
    (tree / "calls.log").unlink(missing_ok=True)
    result = subprocess.run(["make", "design", f"PYTHON={tree / 'python'}"], cwd=tree, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return [line.split()[2] for line in (tree / "calls.log").read_text().splitlines()]


def test_design_follows_the_tables(tree):
    assert make_design(tree) == ["tables", "design"]
    time.sleep(1.1)
    assert make_design(tree) == ["tables"]
    (tree / "tables_built").write_text("")
    assert make_design(tree) == ["tables", "design"]
    time.sleep(1.1)
    assert make_design(tree) == ["tables"]
