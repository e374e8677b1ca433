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


def cold_start_result(channel, phase, lock_time, edges=4, offset=0.0):
    record = {"time": [k * 1e-8 for k in range(edges)], "vtune": [1.3 + offset] * edges, "band": [10] * edges,
              "fll_en": [1, 1, 0, 0][:edges], "vt_hold": [0] * edges,
              "phase_error": [0.5, -0.25, 0.0, 0.01][:edges]}
    return {"case": {"channel": channel, "divider_phase": phase}, "release": -5e-9, "record": record,
            "lock_time_us": lock_time}


@pytest.mark.parametrize("order", [1, -1])
def test_lock_transient_writes_the_slowest_start(tmp_path, order):
    results = [cold_start_result(15, 0.0, 5.1, offset=0.0), cold_start_result(15, 0.618, 5.9, offset=0.1),
               cold_start_result(14, 0.236, 9.0, offset=0.2)][::order]
    path = tmp_path / "lock.csv"
    assert bench.lock_transient(results, 15, path) == 0.618
    rows = path.read_text().splitlines()
    assert rows[0] == ",".join(bench.TRANSIENT_COLUMNS)
    assert rows[1:3] == ["5.0000e-09,1.40000,10,1,0,28.648", "1.5000e-08,1.40000,10,1,0,-14.324"]
    assert len(rows) == 5


@pytest.mark.parametrize("order", [1, -1])
def test_lock_transient_takes_a_start_that_never_locked(tmp_path, order):
    results = [cold_start_result(15, 0.0, 14.0), cold_start_result(15, 0.5, None)][::order]
    assert bench.lock_transient(results, 15, tmp_path / "lock.csv") == 0.5


def test_lock_transient_fails_without_the_channel_or_on_a_ragged_record(tmp_path):
    with pytest.raises(ValueError, match="k = 15"):
        bench.lock_transient([cold_start_result(14, 0.0, 5.0)], 15, tmp_path / "lock.csv")
    ragged = cold_start_result(15, 0.0, 5.0)
    ragged["record"]["band"].pop()
    with pytest.raises(ValueError, match="ragged"):
        bench.lock_transient([ragged], 15, tmp_path / "lock.csv")
