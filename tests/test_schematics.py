import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
DRAW = CIRCUITS / "draw"
SCRIPTS = sorted(path for path in DRAW.glob("*.py") if path.name != "xschem.py")
ORIGIN = re.compile(r"^T \{Written by (circuits/draw/\S+\.py)\}", re.MULTILINE)


def draw(script, folder):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, str(script), str(folder)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"{script.name} failed:\n{result.stderr}"
    return sorted(folder.iterdir())


def test_scripts_present():
    assert SCRIPTS, f"no schematic scripts in {DRAW.relative_to(ROOT)}"


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.stem)
def test_script_reproduces_schematic(script, tmp_path):
    written = draw(script, tmp_path)
    assert any(path.suffix == ".sch" for path in written), f"{script.name} wrote no schematic"
    for path in written:
        committed = CIRCUITS / path.name
        assert committed.exists(), f"{script.name} writes {path.name}, which is missing from circuits/"
        assert path.read_text() == committed.read_text(), \
            f"circuits/{path.name} differs from the output of {script.name}"
        if path.suffix == ".sch":
            assert ORIGIN.findall(path.read_text()) == [f"circuits/draw/{script.name}"]


@pytest.mark.parametrize("schematic", sorted(CIRCUITS.glob("*.sch")), ids=lambda path: path.stem)
def test_named_script_exists(schematic):
    for origin in ORIGIN.findall(schematic.read_text()):
        assert (ROOT / origin).exists(), f"{schematic.name} names {origin}, which is missing"
