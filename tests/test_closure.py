import pytest

from model.closure import BAND_OVR, CHANNEL, cold_start, cold_starts
from model.corners import TYPICAL
from model.params import T_REF


# The band override stands in for the band search, which pll_ctrl does not hold yet.

def test_cold_start_at_k15_locks_and_records(tmp_path):
    band = TYPICAL.band_for(15)
    result = cold_start(TYPICAL, 15, 0.3, tmp_path, writes=[(BAND_OVR, 0x80 | band), (CHANNEL, 15)], vtune=1.3)
    record = result["record"]
    assert result["lock_time_us"] is not None and result["lock_time_us"] < 15
    assert result["relocks"] == 0 and result["lol_count"] == 0
    assert set(record["band"][5:]) == {band}
    assert record["time"][1] - record["time"][0] == pytest.approx(T_REF)
    assert record["fll_en"][-1] == 0


def test_a_start_that_cannot_lock_reports_none(tmp_path):
    """Band 0 cannot reach 3.0 GHz, so the FLL rails VTUNE and never hands off."""
    result = cold_start(TYPICAL, 15, 0.0, tmp_path, writes=[(BAND_OVR, 0x80), (CHANNEL, 15)], cycles=300)
    assert result["lock_time_us"] is None
    assert max(result["record"]["vtune"]) > 2.0


def test_garbled_case_fails(tmp_path):
    with pytest.raises(RuntimeError, match="failed"):
        cold_starts(TYPICAL, [{"divider_phase": 0.0}], tmp_path)
