import os

import pytest

from benches import model_bench as bench
from model import registers


def test_pw_table_listed_from_band_0(tmp_path):
    path = tmp_path / "pll_ctrl.sv"
    codes = list(range(15, -1, -1))
    entries = ", ".join(f"4'd{code}" for code in codes)
    path.write_text(f"    localparam logic [63:0] PW_TABLE = {{{entries}}};\n")
    assert registers.pw_table(path) == codes


def test_pw_table_from_a_single_reset_value(tmp_path):
    path = tmp_path / "pll_ctrl.sv"
    path.write_text("for (int i = 0; i < 16; i++) pw_table[i] <= 4'd8;\n")
    assert registers.pw_table(path) == [8] * 16


@pytest.mark.parametrize("text", ["localparam logic [63:0] PW_TABLE = {4'd8, 4'd8};",
                                  "localparam logic [63:0] PW_TABLE = {" + ", ".join(["4'd17"] * 16) + "};",
                                  "// no table here"])
def test_pw_table_rejects_a_short_or_missing_table(tmp_path, text):
    path = tmp_path / "pll_ctrl.sv"
    path.write_text(text)
    with pytest.raises(ValueError, match="PW_TABLE"):
        registers.pw_table(path)


def test_reset_code_reads_each_localparam(tmp_path):
    path = tmp_path / "pll_ctrl.sv"
    path.write_text("    localparam logic [3:0] WIN_L = 4'd7;    // note\n"
                    "    localparam logic [3:0] WIN_U = 4'd11;\n"
                    "    localparam logic [7:0] FLD_M = 8'd160;\n")
    assert [registers.reset_code(name, path) for name in ("WIN_L", "WIN_U", "FLD_M")] == [7, 11, 160]


@pytest.mark.parametrize("text", ["localparam logic [3:0] WIN_LOW = 4'd7;", "localparam logic [3:0] WIN_L = 4'hA;",
                                  "// WIN_L = 4'd7;"])
def test_reset_code_rejects_a_missing_or_garbled_value(tmp_path, text):
    path = tmp_path / "pll_ctrl.sv"
    path.write_text(text)
    with pytest.raises(ValueError, match="WIN_L"):
        registers.reset_code("WIN_L", path)


def test_divider_phases_differ_at_every_channel():
    """The divide-by-2 phase at the start is divider_phase times k, so every channel must see eight."""
    for channel in range(8, 16):
        fractions = {round(phase * channel % 1, 3) for phase in bench.DIVIDER_PHASES}
        assert len(fractions) == 8


def test_bench_fails_when_a_fit_cannot_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nosuch.spice"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main([]) == 1
    assert "model:" in capsys.readouterr().err
    assert not (tmp_path / "parameters.json").exists() or os.path.getsize(tmp_path / "parameters.json") == 0
