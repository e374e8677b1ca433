import csv
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import loop_runs
from sweeps import tables

CASES = Path(__file__).resolve().parent / "cases" / "sweeps"


def read_table(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


# MODEL SWEEP

def test_model_rows_from_a_log():
    rows = {row["channel"]: row for row in tables.model_rows([CASES / "model/tt"])}
    assert sorted(rows) == list(range(8, 16))
    assert rows[8]["bandwidth_mhz"] == 5.2 and rows[8]["phase_margin_deg"] == 59.2
    assert rows[9]["lock_time_us"] == 5.9 and (rows[9]["band"], rows[9]["pw_code"]) == (4, 3)
    assert rows[8]["status"] == "met" and rows[15]["status"] == "met"


def test_model_limits_on_either_side():
    rows = {row["channel"]: row for row in tables.model_rows([CASES / "model/tt"])}
    assert rows[10]["status"] == "missed" and "bandwidth 8.4 > 8" in rows[10]["note"]
    assert rows[12]["status"] == "missed" and "bandwidth 2.5 < 3" in rows[12]["note"]
    assert rows[14]["status"] == "missed" and "phase_margin 44 < 45" in rows[14]["note"]


def test_model_start_not_locked_is_kept():
    row = next(row for row in tables.model_rows([CASES / "model/tt"]) if row["channel"] == 12)
    assert row["unlocked_starts"] == 1
    assert "1 starts not locked" in row["note"]


def test_model_failed_and_missing_corners_keep_their_rows(tmp_path):
    rows = tables.model_rows([CASES / "model/slow", tmp_path / "fast"])
    assert len(rows) == 16
    slow = [row for row in rows if row["corner"] == "slow"]
    assert {row["status"] for row in slow} == {"failed"}
    assert "no band reaches 3.0 GHz" in slow[0]["note"]
    assert {row["status"] for row in rows if row["corner"] == "fast"} == {"not run"}


def test_model_note_before_its_figure_fails():
    with pytest.raises(tables.TableError):
        tables.model_log("bandwidth_mhz: k = 8, band 2, PW 3\nbandwidth_mhz = 5.2\n")


def test_model_garbled_figure_fails():
    with pytest.raises(tables.TableError):
        tables.model_log("bandwidth_mhz = nan\nbandwidth_mhz: k = 8, band 2, PW 3\n")


# SETTLING SWEEP

def test_settling_rows_and_status():
    folders = [CASES / "settling" / name for name in ("tt.k9", "slow.k9", "fast.k9")]
    rows = {row["corner"]: row for row in tables.settling_rows(folders)}
    assert rows["tt"]["drift_ps"] == 1.0732 and rows["tt"]["model_error_pct"] == 9.0241
    assert rows["tt"]["settling_points"] == 27907 and rows["tt"]["status"] == "met"
    assert rows["slow"]["status"] == "missed" and "lock_corners 2.31 > 2" in rows["slow"]["note"]
    assert "lock_typical" not in rows["slow"]["note"]
    assert rows["fast"]["status"] == "failed" and "16.0 cycles" in rows["fast"]["note"]


def test_settling_run_not_made_keeps_its_row(tmp_path):
    rows = tables.settling_rows([tmp_path / "tt.k12"], not_run="stopped")
    assert rows == [{"corner": "tt", "channel": 12, "status": "not run", "note": "stopped"}]


def test_settling_run_of_another_channel_fails(tmp_path):
    shutil.copytree(CASES / "settling/tt.k9", tmp_path / "tt.k10")
    with pytest.raises(tables.TableError):
        tables.settling_rows([tmp_path / "tt.k10"])


def test_settling_folder_name_must_give_corner_and_channel(tmp_path):
    with pytest.raises(tables.TableError):
        tables.run_name(tmp_path / "tt_9")


def test_table_written_and_exit_status(tmp_path):
    table = tmp_path / "settling.csv"
    assert tables.main(["settling", str(table), str(CASES / "settling/tt.k9")]) == 0
    assert tables.main(["settling", str(table), str(CASES / "settling/tt.k9"), str(CASES / "settling/slow.k9")]) == 1
    rows = read_table(table)
    assert [row["corner"] for row in rows] == ["tt", "slow"]
    assert rows[0]["drift_ps"] == "1.0732" and rows[1]["status"] == "missed"


def test_limits_file_without_rows_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(tables.TableError):
        tables.limits("model", path)


# SETTLING ENTRY

def test_sweep_channel_from_signoff():
    assert loop_runs.sweep_channel("8.0") == 8
    assert loop_runs.sweep_channel(15) == 15
    for text in ("7", "16", "8.5", "", None):
        with pytest.raises(loop_runs.LoopError):
            loop_runs.sweep_channel(text)


def test_settling_deck_at_another_channel(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    stand_in = loop_runs.StandIn(4, 3, np.diag([3.0, 0, 0]), 1.2, 1e9, 0.36, 3.0, 0.15, 450e-12)
    deck, _ = loop_runs.settling_deck(tmp_path, "tt", stand_in, 1.2, 63)
    text = deck.read_text()
    assert ".param half_hz=1.5e+09" in text and "+channel=15" in text
    assert f".param max_step={loop_runs.DIVIDED_STEP:.9g}" in text
    deck, _ = loop_runs.settling_deck(tmp_path, "tt", stand_in, 1.2, 63, channel=8)
    text = deck.read_text()
    assert ".param half_hz=800000000" in text and "+channel=8" in text and "k = 8" in text
    assert f".param max_step={1 / 8e8 / 25:.9g}" in text


def test_band_for_another_channel():
    vtune = [0.5, 1.0, 1.5]
    curves = [[1.5e9, 1.6e9, 1.7e9], [2.9e9, 3.0e9, 3.1e9]]
    assert loop_runs.choose_band(curves, vtune, 1.0)[:2] == (1, 1.0)
    assert loop_runs.choose_band(curves, vtune, 1.0, 1.6e9)[:2] == (0, 1.0)
    with pytest.raises(loop_runs.LoopError):
        loop_runs.choose_band(curves, vtune, 1.0, 2.0e9)


# SPACING IN BANDS

def spacing_rows():
    return {(row["band"], row["sample"]): row for row in tables.spacing_rows(CASES / "spacing")}


def test_spacing_miss_and_its_pair():
    row = spacing_rows()[(13, 1)]
    assert row["error_deg"] == pytest.approx(3.13, abs=1e-3)
    assert row["worst_pair"] == "PH3-PH4" and row["vtune_v"] == 1.532
    assert row["status"] == "missed" and row["note"].startswith("phase_spacing_bands 3.1")


def test_spacing_worst_below_45():
    row = spacing_rows()[(13, 2)]
    assert row["error_deg"] == pytest.approx(2.7, abs=1e-3)
    assert row["worst_pair"] == "PH6-PH7" and row["status"] == "met"


def test_spacing_missing_and_garbled_runs_keep_failed_rows():
    rows = spacing_rows()
    assert rows[(14, 1)]["status"] == "failed" and "tcross_5" in rows[(14, 1)]["note"]
    assert rows[(14, 2)]["status"] == "failed" and "not finite" in rows[(14, 2)]["note"]


def test_spacing_rows_in_band_and_sample_order():
    keys = [(row["band"], row["sample"]) for row in tables.spacing_rows(CASES / "spacing")]
    assert keys == [(13, 1), (13, 2), (14, 1), (14, 2)]


def test_spacing_without_runs_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.spacing_rows(tmp_path)


def test_spacing_folder_name_must_give_band_and_sample(tmp_path):
    (tmp_path / "spec/spacing_band/slow_sample_3").mkdir(parents=True)
    with pytest.raises(tables.TableError):
        tables.spacing_rows(tmp_path)


def test_spacing_table_exit_status(tmp_path):
    table = tmp_path / "spacing.csv"
    assert tables.main(["spacing", str(table), str(CASES / "spacing")]) == 1
    assert [row["status"] for row in read_table(table)] == ["missed", "met", "failed", "failed"]
