import numpy as np
import pytest

from model.measure import LOCK_PHASE_RAD, lock_time_us, relock_events, worst_lock_time_us
from model.params import T_REF


def record(handoff, settle, length=400, error=0.5):
    """FLL_EN falls at edge handoff and the phase error steps from error to 0.01 rad at edge settle."""
    time = np.arange(length) * T_REF
    fll_en = (np.arange(length) < handoff).astype(int)
    phase = np.where(np.arange(length) < settle, error, 0.01)
    return time, fll_en, phase


# KNOWN ANSWERS

def test_lock_time_counts_from_the_later_of_handoff_and_settling():
    time, fll_en, phase = record(handoff=120, settle=150)
    assert lock_time_us(time, fll_en, phase, start=-T_REF / 2) == pytest.approx(1.505)
    time, fll_en, phase = record(handoff=150, settle=120)
    assert lock_time_us(time, fll_en, phase, start=-T_REF / 2) == pytest.approx(1.505)


def test_a_late_slip_moves_the_lock_time():
    time, fll_en, phase = record(handoff=100, settle=100)
    phase[250] = 2.0
    assert lock_time_us(time, fll_en, phase, start=0) == pytest.approx(2.51)


def test_relock_after_handoff_moves_the_lock_time():
    time, fll_en, phase = record(handoff=100, settle=100)
    fll_en[200:210] = 1
    assert lock_time_us(time, fll_en, phase, start=0) == pytest.approx(2.10)


def test_phase_bound_is_inclusive_and_signed_both_ways():
    time, fll_en, phase = record(handoff=10, settle=10)
    phase[50], phase[60] = LOCK_PHASE_RAD, -LOCK_PHASE_RAD
    assert lock_time_us(time, fll_en, phase, start=0) == pytest.approx(0.10)
    phase[70] = -1.01 * LOCK_PHASE_RAD
    assert lock_time_us(time, fll_en, phase, start=0) == pytest.approx(0.71)


def test_too_short_a_locked_tail_is_no_lock():
    time, fll_en, phase = record(handoff=100, settle=350)
    with pytest.raises(ValueError, match="not locked"):
        lock_time_us(time, fll_en, phase, start=0, hold=100)
    assert lock_time_us(time, fll_en, phase, start=0, hold=100, missing=None) is None
    assert lock_time_us(time, fll_en, phase, start=0, hold=50) == pytest.approx(3.5)


def test_worst_of_eight_phases_in_both_orders():
    times = [3.1, 4.7, 2.2, 9.9, 1.0, 5.5, 3.3, 2.0]
    assert worst_lock_time_us(times, 25) == 9.9
    assert worst_lock_time_us(times[::-1], 25) == 9.9
    assert worst_lock_time_us([3.1, None, 2.0], 25) == 25
    assert worst_lock_time_us([None, 3.1, 2.0], 25) == 25


def test_relock_events_count_only_rises_after_handoff_without_sync():
    fll_en = [1, 1, 0, 0, 1, 1, 0, 0, 1, 0]
    sync = [1, 0, 0, 0, 0, 0, 0, 1, 0, 0]
    assert relock_events(fll_en, sync) == 1
    assert relock_events([1, 1, 1, 1], [1, 0, 0, 0]) == 0
    assert relock_events([0, 0, 1, 1], [0, 0, 0, 0]) == 0


# BAD INPUT

@pytest.mark.parametrize("arguments, message", [
    ((None, [0, 0], [0, 0], 0), "missing"),
    (([0, 1e-8], [0, 0, 0], [0, 0], 0), "differ"),
    (([0, 1e-8], [0, 2], [0, 0], 0), "0 and 1"),
    (([0, 1e-8], [0, 0], [0, 4.0], 0), "wrapped"),
    (([0, 1e-8], [0, 0], [0, np.nan], 0), "NaN"),
    (([1e-8, 0], [0, 0], [0, 0], 0), "increasing"),
    (([0, 1e-8], [0, 0], [0, 0], 5e-9), "start"),
    (([0, 1e-8], ["a", 0], [0, 0], 0), "numeric"),
])
def test_garbled_records_fail(arguments, message):
    with pytest.raises(ValueError, match=message):
        lock_time_us(*arguments, hold=1)


@pytest.mark.parametrize("times", [[], None, [1.0, -2.0], [1.0, float("nan")]])
def test_worst_rejects_bad_lock_times(times):
    with pytest.raises(ValueError):
        worst_lock_time_us(times, 25)
