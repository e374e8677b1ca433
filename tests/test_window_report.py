import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import window_report

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "window_timing"

# REF rises at 20, 30 and 40 ns in both files, and the outputs cross half of VDDD at:
#   timing_a.txt  LEAD 25.3 and 36.0 ns, WIDE 27.5 ns
#   timing_b.txt  LEAD 12.0 and 29.2 ns, WIDE 20.3 and 31.0 ns
# so the shortest setup of LEAD (0.8 ns) and hold of WIDE (0.3 ns) come from timing_b.txt,
# and the shortest hold of LEAD (5.3 ns) and setup of WIDE (2.5 ns) from timing_a.txt.


def run(folder):
    return subprocess.run([sys.executable, "-m", "benches.window_report", str(folder / "run.log")], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def test_known_case(case):
    values = figures(run(case))
    assert values["lead_setup_ns"] == pytest.approx(0.8, abs=1e-6)
    assert values["lead_hold_ns"] == pytest.approx(5.3, abs=1e-6)
    assert values["wide_setup_ns"] == pytest.approx(2.5, abs=1e-6)
    assert values["wide_hold_ns"] == pytest.approx(0.3, abs=1e-6)
    assert values["lead_changes"] == 4
    assert values["wide_changes"] == 3


def test_worst_taken_with_the_files_in_either_order(case):
    (case / "timing_a.txt").rename(case / "timing_c.txt")
    values = figures(run(case))
    assert values["lead_setup_ns"] == pytest.approx(0.8, abs=1e-6)
    assert values["lead_hold_ns"] == pytest.approx(5.3, abs=1e-6)
    assert values["wide_hold_ns"] == pytest.approx(0.3, abs=1e-6)


def test_margins_take_the_next_and_the_previous_edge():
    edges = np.array([40.0, 20.0, 30.0])
    setup, hold = window_report.margins(edges, [36.0, 25.3])
    assert (setup, hold) == pytest.approx((4.0, 5.3))
    assert window_report.margins(edges, [12.0]) == (8.0, None)
    assert window_report.margins(edges, [41.0]) == (None, 1.0)


def replace_column(path, column, value):
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = value
    path.write_text("\n".join([lines[0]] + ["  ".join(row) for row in rows]) + "\n")


def test_output_that_never_changes_fails(case):
    for name in ("timing_a.txt", "timing_b.txt"):
        replace_column(case / name, 3, "0.0")
    result = run(case)
    assert result.returncode != 0
    assert "LEAD never changes" in result.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda case: (case / "timing_b.txt").unlink(), "1 files"),
    (lambda case: (case / "run.log").write_text("lead_errors = 0\n"), "missing timing_runs"),
    (lambda case: (case / "run.log").unlink(), "not found"),
    (lambda case: replace_column(case / "timing_a.txt", 2, "abc"), "not a number"),
    (lambda case: replace_column(case / "timing_a.txt", 2, "0.0"), "fewer than two REF"),
    (lambda case: replace_column(case / "timing_a.txt", 1, "0.0"), "VDDD is not up"),
    (lambda case: (case / "timing_a.txt").write_text(
        (case / "timing_a.txt").read_text().replace("v(wide)", "v(other)")), "no column v(wide)"),
    (lambda case: (case / "timing_a.txt").write_text(""), "no column"),
])
def test_garbled_input_fails(case, edit, message):
    edit(case)
    result = run(case)
    assert result.returncode != 0
    assert message in result.stderr
