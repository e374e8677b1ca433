import ast
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "benches" / "logic" / "logic_cases.py"
RESET_BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
RTL = [ROOT / "rtl" / "pll_fld.sv", ROOT / "rtl" / "pll_ctrl.sv"]
CHECKS_FAILED = "checks failed"

sys.path[:0] = [str(ROOT), str(CASES.parent)]


class BenchError(Exception):
    """A simulation that could not run or left no readable result."""


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def case_names(path):
    """Names of the cocotb tests in a case module, read from its source."""
    tree = ast.parse(path.read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


# CLOSED-LOOP CASES

def failed_tests(results_xml, expected):
    """Tests of the cocotb run that failed, from its JUnit file; every expected test must be there."""
    try:
        tree = ElementTree.parse(results_xml)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable cocotb results in {results_xml}: {error}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        failures = [child for child in case if child.tag in ("failure", "error")]
        outcome[case.get("name")] = None if not failures else (failures[0].get("message") or "")
    missing = [name for name in expected if name not in outcome]
    if missing:
        raise BenchError(f"cocotb ran without finishing: {', '.join(missing)} missing from {results_xml}")
    return [(name, outcome[name]) for name in expected if outcome[name] is not None]


def read_checks(path):
    if not path.is_file():
        raise BenchError(f"the cases wrote no checks to {path}")
    checks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            checks.append((entry["case"], entry["check"], bool(entry["passed"]), entry["detail"]))
        except (ValueError, KeyError) as error:
            raise BenchError(f"{path}, line {number}: unreadable check ({error})") from None
    return checks


def closed_loop(folder):
    """Run the cocotb cases around the model; return the names of every failed check."""
    from cocotb_tools.runner import get_runner

    build = folder / "cocotb"
    checks_file = folder / "checks.jsonl"
    checks_file.unlink(missing_ok=True)
    results_xml = build / "results.xml"
    results_xml.unlink(missing_ok=True)
    expected = case_names(CASES)
    if not expected:
        raise BenchError(f"no cocotb tests found in {CASES}")

    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel="pll_ctrl", build_dir=build, build_args=["-g2012"],
                     timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"Icarus could not build pll_ctrl ({error}), see {build / 'build.log'}") from None

    # The runner exits when a test fails, and the JUnit file tells the failures apart.
    try:
        runner.test(hdl_toplevel="pll_ctrl", test_module=CASES.stem, test_dir=CASES.parent, build_dir=build,
                    results_xml=str(results_xml), seed=1, log_file=build / "sim.log",
                    extra_env={"LOGIC_RESULTS": str(checks_file)})
    except SystemExit:
        pass
    except RuntimeError as error:
        raise BenchError(f"the cocotb run crashed ({error}), see {build / 'sim.log'}") from None

    failed = []
    checks = read_checks(checks_file)
    for case, check, passed, detail in checks:
        if not passed:
            failed.append(f"{case}: {check} ({detail})")

    # A failed test whose message is not that of its own checks stopped on an error.
    for name, message in failed_tests(results_xml, expected):
        if not message.startswith(CHECKS_FAILED):
            failed.append(f"{name}: stopped on an error ({message.splitlines()[0] if message else ''}), "
                          f"see {build / 'sim.log'}")
    return failed, len(checks)


# RESET TEST

def reset_test(folder, rtl=RTL):
    """Compile and run the reset testbench; return the number of outputs ever unknown."""
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image), "-s", "reset_tb",
                                  str(RESET_BENCH), *map(str, rtl)], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"Icarus could not build the reset test:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    samples = re.findall(r"^reset_samples = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1 or len(samples) != 1 or int(samples[0]) == 0:
        raise BenchError(f"the reset test did not finish, see {folder / 'reset.log'}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown output"):
            print(line, file=sys.stderr)
    return int(found[0])


def main():
    folder = work_folder()
    began = time.monotonic()
    try:
        unknown = reset_test(folder)
        failed, checks = closed_loop(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in failed:
        print(f"failed: {name}", file=sys.stderr)
    print(f"checks = {checks}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    print(f"logic bench: {time.monotonic() - began:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
