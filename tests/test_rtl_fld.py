from pathlib import Path

import pytest
from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "pll_fld.sv", ROOT / "rtl" / "pll_ctrl.sv"]


@pytest.mark.parametrize("toplevel, module", [("pll_fld", "fld_cases"), ("pll_ctrl", "ctrl_cases")])
def test_rtl(toplevel, module):
    build_dir = ROOT / "build" / "cocotb" / toplevel
    runner = get_runner("icarus")
    runner.build(
        sources=SOURCES,
        hdl_toplevel=toplevel,
        build_dir=build_dir,
        build_args=["-g2012"],
        timescale=("1ns", "1ps"),
        always=True,
    )
    results = runner.test(
        hdl_toplevel=toplevel,
        test_module=module,
        test_dir=ROOT / "tests" / "rtl",
        build_dir=build_dir,
        results_xml=str(build_dir / "results.xml"),
        seed=1,
    )
    total, failed = get_results(results)
    assert total > 0
    assert failed == 0
