import argparse
import csv
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit, loop, measure, noise  # noqa: E402
from model.closure import BAND_OVR, CHANNEL, COLD_CYCLES, cold_starts  # noqa: E402
from model.params import CHANNELS, T_REF  # noqa: E402
from model.registers import pw_table, reset_code  # noqa: E402

# The specification states jitter at the slow corner alone, and the estimate takes three to seven minutes
# of ngspice, so the other corners print no jitter figure.
JITTER_CORNERS = ("slow",)

# The lock transient is written for this channel at every corner, and doc/lock_transient.png is drawn from tt.
TRANSIENT_CHANNEL = 15
TRANSIENT_COLUMNS = ("time_s", "vtune_v", "band", "fll_en", "vt_hold", "phase_error_deg")

# Eight starting phases of the divider, spread by the golden ratio so that the
# divide-by-2 phase at the first SYNC differs at every channel, k = 8 and 16 alike.
DIVIDER_PHASES = tuple(round((index * 0.6180339887) % 1, 4) for index in range(8))


def cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def figure(name, value, note=""):
    print(f"{name} = {value:.5g}", flush=True)
    if note:
        print(f"{name}: {note}", file=sys.stderr)


def jitter(params, folder, corner, table):
    """The jitter estimate at 3.0 GHz, printed with its parts and its CPU time on stderr."""
    before = os.times()
    result = noise.estimate(params, folder / "noise", table, folder / "fit", corner)
    for line in noise.report(result, folder / "noise"):
        print(f"jitter: {line}", file=sys.stderr)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    figure("jitter_ps", result.jitter_ps(), f"model estimate, not a measurement; {cpu:.0f} s of ngspice CPU")


def lock_transient(results, channel, path):
    """Write the slowest cold start of a channel as a table against time from the release of reset.

    A start that never locked counts as the slowest. Returns the divider phase of the start written.
    """
    starts = [result for result in results if result["case"]["channel"] == channel]
    if not starts:
        raise ValueError(f"no cold start at k = {channel}")
    slowest = max(starts, key=lambda result: math.inf if result["lock_time_us"] is None else result["lock_time_us"])
    record = slowest["record"]
    columns = [record[name] for name in ("time", "vtune", "band", "fll_en", "vt_hold", "phase_error")]
    if not columns[0] or len({len(column) for column in columns}) != 1:
        raise ValueError(f"the cold start at k = {channel} left a short or ragged record")

    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(TRANSIENT_COLUMNS)
        for time_s, vtune, band, enable, hold, error in zip(*columns):
            writer.writerow([f"{time_s - slowest['release']:.4e}", f"{vtune:.5f}", band, enable, hold,
                             f"{math.degrees(error):.3f}"])
    return slowest["case"]["divider_phase"]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="loop.py model")
    parser.add_argument("--band-override", action="store_true",
                        help="write BAND_OVR with the band of the fit, for a pll_ctrl without band search")
    parser.add_argument("--channels", default=",".join(str(k) for k in CHANNELS))
    options = parser.parse_args(arguments)
    channels = [int(k) for k in options.channels.split(",")]

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "model" / corner))
    started = time.time()
    try:
        windows = (reset_code("WIN_L"), reset_code("WIN_U"))
        params = fit.parameters(corner, folder / "fit", figure, windows)
        print(f"fits: {time.time() - started:.0f} s", file=sys.stderr)
        (folder / "parameters.json").write_text(params.to_json())
        table = pw_table()

        # LOOP DYNAMICS
        dynamics_started = time.time()
        for channel in channels:
            bandwidth, margin = loop.dynamics(params, channel, table)
            band = params.band_for(channel)
            note = f"k = {channel}, band {band}, PW {table[band]}"
            figure("bandwidth_mhz", bandwidth, note)
            figure("phase_margin_deg", margin, note)
        print(f"loop dynamics: {time.time() - dynamics_started:.1f} s", file=sys.stderr)

        # COLD STARTS
        cases = []
        for channel in channels:
            writes = [(CHANNEL, channel)]
            if options.band_override:
                writes.insert(0, (BAND_OVR, 0x80 | params.band_for(channel)))
            cases += [dict(channel=channel, divider_phase=phase, writes=writes) for phase in DIVIDER_PHASES]
        cold_started, cold_cpu = time.time(), cpu_seconds()
        results = cold_starts(params, cases, folder / "cold_start")
        print(f"cold starts: {time.time() - cold_started:.0f} s, {cpu_seconds() - cold_cpu:.0f} s CPU",
              file=sys.stderr)
        if TRANSIENT_CHANNEL in channels:
            phase = lock_transient(results, TRANSIENT_CHANNEL, folder / "lock_transient.csv")
            print(f"lock transient: k = {TRANSIENT_CHANNEL}, divider phase {phase}, in lock_transient.csv",
                  file=sys.stderr)

        # JITTER
        if corner in JITTER_CORNERS:
            jitter_started = time.time()
            jitter(params, folder, corner, table)
            print(f"jitter estimate: {time.time() - jitter_started:.0f} s", file=sys.stderr)
    except (fit.FitError, noise.NoiseError, ValueError, OSError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    limit = COLD_CYCLES * T_REF * 1e6
    relocks = 0
    for channel in channels:
        starts = [result for result in results if result["case"]["channel"] == channel]
        times = [result["lock_time_us"] for result in starts]
        unlocked = sum(value is None for value in times)
        relocks += sum(result["relocks"] for result in starts)
        note = f"k = {channel}, worst of {len(times)} divider phases"
        if unlocked:
            note += f", {unlocked} not locked within {limit:g} us (counted as {limit:g})"
        figure("lock_time_us", measure.worst_lock_time_us(times, limit), note)
    figure("relock_events", relocks, "FLL_EN rising again after a handoff, over every cold start")
    print(f"model bench: {time.time() - started:.0f} s, {cpu_seconds():.0f} s CPU at {corner}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
