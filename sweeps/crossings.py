import argparse
import csv
import importlib.util
import io
import json
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

_spec = importlib.util.spec_from_file_location("block_tables", ROOT / "doc" / "block_tables.py")
tables = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tables)

CONFIG = "sweeps/crossings.toml"
RUNS = Path("build/signoff")
OUTPUT = Path("doc/sweeps/crossings.csv")
RING_OUTPUT = Path("doc/sweeps/ring_crossings.csv")
COLUMNS = ["bench", "corner", "figure", "value", "limit", "status"]
STATUSES = ("met", "missed", "no row", "failed")

# The shortest bench of each block, the ring bench standing for ring_core
BENCHES = ["ring", "gm_cp", "core_gain", "prescaler_count", "swallow_counter", "div2", "pfd_chain", "sspd",
           "pfd", "vco_tune", "window_timing", "pulser", "level_up", "fll_cp", "ref_buffer", "vtune_monitor",
           "bias_start", "bias", "loop_filter"]


def corners(config_path=CONFIG):
    """Corners that the crossing configuration adds to the one it includes."""
    return [corner["name"] for corner in tomllib.loads((ROOT / config_path).read_text()).get("corner", [])]


# RUNS
def folder(bench, corner, runs=RUNS):
    return runs / f"cross.{bench}.{corner}"


def command(bench, corner, runs=RUNS):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder(bench, corner, runs))]


def run_one(bench, corner, commit, runs=RUNS):
    """One bench at one corner; the console and a record of exit, times and commit go beside its folder."""
    base = ROOT / folder(bench, corner, runs)
    console = base.with_name(base.name + ".console")
    record = base.with_name(base.name + ".json")
    line = command(bench, corner, runs)
    start = time.time()
    with open(console, "w") as out:
        process = subprocess.Popen(line, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    result = {
        "bench": bench,
        "corner": corner,
        "command": " ".join(line),
        "commit": commit,
        "exit": os.waitstatus_to_exitcode(status),
        "wall_s": round(time.time() - start, 1),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "start": round(start, 1),
        "end": round(time.time(), 1),
    }
    record.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{bench} {corner}: exit {result['exit']}, {result['wall_s']} s", flush=True)
    return result


def run_all(benches, corner_names, jobs, runs=RUNS, resume=False):
    (ROOT / runs).mkdir(parents=True, exist_ok=True)
    commit = tables.git_commit()

    # bench by bench in the given order, so the longest start first
    order = [(bench, corner) for bench in benches for corner in corner_names]
    if resume:
        order = [pair for pair in order if not (ROOT / runs / f"cross.{pair[0]}.{pair[1]}.json").is_file()]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda pair: run_one(*pair, commit, runs), order))


# MAIN
def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the corner crossings and tabulate them.")
    parser.add_argument("--jobs", type=int, default=2, help="benches at a time")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="only this crossing (repeatable)")
    parser.add_argument("--write-only", action="store_true", help="write the tables from the runs already made")
    parser.add_argument("--resume", action="store_true", help="run only what has no record yet")
    options = parser.parse_args(arguments)

    benches = options.bench or BENCHES
    corner_names = options.corner or corners()
    if not options.write_only:
        run_all(benches, corner_names, options.jobs, resume=options.resume)


if __name__ == "__main__":
    main()
