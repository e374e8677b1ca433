import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

EXPECTED = ["cold_start_every_channel", "wrong_harmonic", "fll_only"]


# CASE LIST AND RESULTS

def test_every_case_module_test_is_found():
    names = logic.case_names(logic.CASES)
    assert "wrong_harmonic" in names and "every_register" in names
    assert "start_clock" not in names and "check_locked" not in names


def test_failed_tests_keep_their_messages_in_order():
    failed = logic.failed_tests(CASES / "results_ok.xml", EXPECTED)
    assert [name for name, _ in failed] == ["wrong_harmonic", "fll_only"]
    assert failed[0][1].startswith(logic.CHECKS_FAILED)
    assert not failed[1][1].startswith(logic.CHECKS_FAILED)


def test_unfinished_run_is_an_error():
    with pytest.raises(logic.BenchError, match="wrong_harmonic, fll_only"):
        logic.failed_tests(CASES / "results_short.xml", EXPECTED)


def test_missing_results_are_an_error(tmp_path):
    with pytest.raises(logic.BenchError, match="no readable"):
        logic.failed_tests(tmp_path / "results.xml", EXPECTED)


def test_checks_are_read_with_their_verdicts():
    checks = logic.read_checks(CASES / "checks_ok.jsonl")
    assert [passed for _, _, passed, _ in checks] == [True, False]
    assert checks[1][0] == "k8_harmonic_7"


def test_garbled_or_missing_checks_are_an_error(tmp_path):
    with pytest.raises(logic.BenchError, match="line 2"):
        logic.read_checks(CASES / "checks_garbled.jsonl")
    with pytest.raises(logic.BenchError, match="no checks"):
        logic.read_checks(tmp_path / "checks.jsonl")


# RESET TEST
# Without its reset the working band is unknown, and so are BAND, PW (the table entry it picks)
# and RDATA, which returns BAND at address 0x09 on the way through the sweep.

def test_reset_test_passes_the_rtl(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_counts_a_missing_reset(tmp_path):
    source = (ROOT / "rtl" / "pll_ctrl.sv").read_text()
    line = "            band_work   <= 4'd8;\n"
    assert source.count(line) == 1
    broken = tmp_path / "pll_ctrl.sv"
    broken.write_text(source.replace(line, ""))
    assert logic.reset_test(tmp_path, rtl=[ROOT / "rtl" / "pll_fld.sv", broken]) == 3
