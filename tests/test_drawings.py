"""Tests of the schematic drawing scripts"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
SCRIPTS = sorted((CELLS / "draw").glob("*.py"))
DRAWN_BY = re.compile(r"^T \{[^}]*?drawn by (cells/draw/[\w.-]+\.py)", re.IGNORECASE | re.MULTILINE)


def drawn_by(path):
    return DRAWN_BY.findall(path.read_text(encoding="utf-8", errors="replace"))


def committed_drawings():
    return {path.name: drawn_by(path) for path in sorted(CELLS.glob("*.sch")) if drawn_by(path)}


def first_difference(written, committed):
    written_lines = written.decode(errors="replace").splitlines()
    committed_lines = committed.decode(errors="replace").splitlines()
    for number, (new, old) in enumerate(zip(written_lines, committed_lines), start=1):
        if new != old:
            return f"first at line {number}: written {new!r}, committed {old!r}"
    return f"written {len(written_lines)} lines, committed {len(committed_lines)}"


def check_drawing(path, name):
    committed = CELLS / path.name
    if not committed.exists():
        return f"{path.name} is written but cells/{path.name} is not committed"
    written, old = path.read_bytes(), committed.read_bytes()
    if written != old:
        return f"{path.name} differs from cells/{path.name}, {first_difference(written, old)}"
    if drawn_by(path) != [name]:
        return f"{path.name} names {drawn_by(path)} as its script, expected only {name}"
    return None


@pytest.fixture
def report(capsys):
    def write(message):
        with capsys.disabled():
            print(message, flush=True)
    return write


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return {"folders": tmp_path_factory, "results": {}}


def draw(script, runs, report):
    """Run a script once into a fresh folder and remember what it did"""
    if script.name in runs["results"]:
        return runs["results"][script.name]
    folder = runs["folders"].mktemp(script.stem)
    report(f"\ndrawing cells/draw/{script.name} into {folder}")

    # Note the committed cells first, because a script that ignores --out writes over them.
    before = {path: path.read_bytes() for path in CELLS.glob("*.sch")}
    result = subprocess.run([sys.executable, str(script), "--out", str(folder)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    touched = sorted(path.name for path in set(before) | set(CELLS.glob("*.sch"))
                     if not path.exists() or path.read_bytes() != before.get(path))

    written = sorted(folder.glob("*"))
    report(f"  exit code {result.returncode}, {len(written)} files written")
    runs["results"][script.name] = (result, written, touched)
    return runs["results"][script.name]


def test_scripts_exist():
    assert SCRIPTS, f"no drawing scripts in {CELLS / 'draw'}"


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.name)
def test_script_reproduces_committed_cells(script, runs, report):
    result, written, touched = draw(script, runs, report)
    name = f"cells/draw/{script.name}"
    output = (result.stdout + result.stderr).strip()
    assert result.returncode == 0, f"{name} exited with {result.returncode}:\n{output}"
    assert not touched, f"cells/ changed while {name} ran with --out: " + ", ".join(touched)
    assert written, f"{name} wrote nothing"

    # compare every file with the committed one
    problems = []
    for path in written:
        problem = check_drawing(path, name)
        report(f"  {path.name} {'matches' if problem is None else 'FAILS'}")
        if problem:
            problems.append(problem)
    assert not problems, f"{name}:\n" + "\n".join(problems)


@pytest.mark.parametrize("cell", sorted(committed_drawings()))
def test_drawn_cell_comes_from_its_script(cell, runs, report):
    scripts = committed_drawings()[cell]
    assert len(scripts) == 1, f"cells/{cell} names more than one script: {scripts}"
    script = ROOT / scripts[0]
    assert script.parent == CELLS / "draw" and script.exists(), \
        f"cells/{cell} says it is drawn by {scripts[0]}, which does not exist"
    report(f"\nchecking that {scripts[0]} writes cells/{cell}")
    written = [path.name for path in draw(script, runs, report)[1]]
    assert cell in written, f"cells/{cell} says it is drawn by {scripts[0]}, which does not write it"
