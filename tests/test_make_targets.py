import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["Makefile", "mk", "circuits", "layout", "requirements.txt"]


def bench_targets(root=ROOT):
    """Targets whose own recipe runs a signoff bench of pll.toml, ring.toml or spacing.toml."""
    targets = set()
    for path in [root / "Makefile", *sorted((root / "mk").glob("*.mk"))]:
        target = None
        for line in path.read_text().splitlines():
            rule = re.match(r"^([A-Za-z][\w.-]*)\s*:(?!=)", line)
            if rule:
                target = rule.group(1)
            elif line.startswith("\t") and target and re.search(r"signoff (sim|run) signoff/(pll|ring|spacing)\.toml", line):
                targets.add(target)
    return targets


def dry_run(folder, target):
    result = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def fresh_clone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clone")
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name)
        else:
            shutil.copy(source, folder / name)
    return folder


def test_every_bench_target_is_found():
    assert {"lock", "plots", "model", "phase-noise", "signoff", "spacing-bands"} <= bench_targets()


@pytest.mark.parametrize("target", sorted(bench_targets()))
def test_extraction_comes_before_the_bench(fresh_clone, target):
    text = dry_run(fresh_clone, target)
    bench = re.search(r"signoff (sim|run) signoff/", text)
    assert bench, f"make -n {target} runs no bench"
    extraction = text.find("signoff extract layout/extract.toml ring_core")
    assert 0 <= extraction < bench.start(), f"make -n {target} runs a bench before the ring's extraction"


def test_a_target_without_the_layout_is_caught(fresh_clone, tmp_path):
    broken = tmp_path / "broken"
    shutil.copytree(fresh_clone, broken)
    makefile = broken / "Makefile"
    makefile.write_text(makefile.read_text().replace("lock: setup netlists layout", "lock: setup netlists"))
    text = dry_run(broken, "lock")
    assert "signoff extract" not in text.split("signoff sim")[0]


@pytest.mark.parametrize("target, script", [("block-tables", "doc/block_tables.py"), ("crossings", "sweeps/crossings.py")])
def test_extraction_comes_before_the_script(fresh_clone, target, script):
    text = dry_run(fresh_clone, target)
    extraction = text.find("signoff extract layout/extract.toml ring_core")
    assert 0 <= extraction < text.find(script)
