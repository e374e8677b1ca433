import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.figures import read_figures  # noqa: E402

CONFIG = "signoff/pll.toml"
CORNERS = ("tt", "slow", "fast")
RUNS = Path("build/block_tables")
OUTPUT = Path("doc/block_tables.md")
SLOW_RUN_S = 600


# BENCHES
def row_benches(config_path=CONFIG):
    """Benches whose figures a row of the configuration or its included limits reads."""
    path = ROOT / config_path
    config = tomllib.loads(path.read_text())
    rows = list(config.get("spec", []))
    include = config.get("include")
    if include:
        rows += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    return {row["figure"].split(".")[0] for row in rows if "figure" in row}


def block_benches(config_path=CONFIG):
    """Deck benches of the configuration that no row reads, in its order."""
    config = tomllib.loads((ROOT / config_path).read_text())
    rows = row_benches(config_path)
    return [bench["name"] for bench in config.get("bench", []) if "deck" in bench and bench["name"] not in rows]


# RUNS
def git_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        raise RuntimeError(f"git rev-parse failed: {commit.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit.stdout.strip() + ("-dirty" if dirty else "")


def command(bench, corner, runs=RUNS):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(runs / f"{bench}.{corner}"), "-j", "1"]


def run_one(bench, corner, commit, runs=RUNS):
    """One bench at one corner; the console, exit status and times go beside its signoff folder."""
    console = ROOT / runs / f"{bench}.{corner}.console"
    record = ROOT / runs / f"{bench}.{corner}.json"
    line = command(bench, corner, runs)
    start = time.time()
    with open(console, "w") as out:
        process = subprocess.Popen(line, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    result = {
        "bench": bench,
        "corner": corner,
        "command": " ".join(line),
        "commit": commit,
        "exit": process.returncode,
        "wall_s": round(time.time() - start, 1),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
    }
    record.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{bench} {corner}: exit {result['exit']}, {result['wall_s']} s", flush=True)
    return result


def run_all(benches, corners, jobs, runs=RUNS):
    (ROOT / runs).mkdir(parents=True, exist_ok=True)
    commit = git_commit()
    (ROOT / runs / "commit").write_text(commit + "\n")

    # longest first, so the two workers end together
    order = sorted(((bench, corner) for bench in benches for corner in corners),
                   key=lambda pair: (-EXPECTED_S.get(pair[0], 60), benches.index(pair[0]), corners.index(pair[1])))
    start = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda pair: run_one(*pair, commit, runs), order))
    (ROOT / runs / "total").write_text(json.dumps({
        "wall_s": round(time.time() - start, 1),
        "cpu_s": round(sum(result["cpu_s"] for result in results), 1),
        "jobs": jobs,
    }) + "\n")
    return results


# Rough seconds a corner, only to order the runs
EXPECTED_S = {"window_comp": 900, "ring_core": 400, "gm_cp": 300, "core_gain": 300, "sspd": 200,
              "prescaler": 200, "div2": 200, "prescaler_count": 150, "swallow_counter": 150}


# READING
UNITS = [
    ("_fc_per_v", "fC/V"), ("_v_per_rad", "V/rad"), ("_ua_per_rad", "µA/rad"), ("_vps", "V/ps"),
    ("_kohm", "kΩ"), ("_ghz", "GHz"), ("_mhz", "MHz"), ("_pct", "%"), ("_deg", "°"),
    ("_ua", "µA"), ("_ma", "mA"), ("_na", "nA"), ("_pa", "pA"), ("_mv", "mV"), ("_v", "V"),
    ("_us", "µs"), ("_ns", "ns"), ("_ps", "ps"), ("_fc", "fC"), ("_pf", "pF"),
]


def unit(name):
    """Unit from the figure's name, which every bench ends with its unit or marks as a count."""
    for suffix, text in UNITS:
        if name.endswith(suffix):
            return text
    if name in COUNTS or re.search(r"(errors|count|runs|points)(_\w+)?$", name):
        return "count"
    raise ValueError(f"no unit for the figure {name}")


COUNTS = set()


def read_run(path, names):
    """The named figures of one bench log, each printed once as 'name = number'."""
    figures = read_figures(path, "|".join(re.escape(name) for name in names))
    return dict(zip(names, figures.require(names)))


def run_folder(bench, corner, runs=RUNS):
    return ROOT / runs / f"{bench}.{corner}"


def logs(bench, corner, runs=RUNS):
    """The deck's log and, for a bench with a post script, the log of that script."""
    folder = run_folder(bench, corner, runs) / "spec" / bench / corner
    return [path for path in (folder / "run.log", folder / "post.log") if path.is_file()]


def failure_reason(console_text, exit_status):
    lines = [line.strip() for line in console_text.splitlines() if line.strip()]
    errors = [line for line in lines if re.search(r"error|fail|abort|timed? ?out|not found", line, re.I)]
    reason = errors[-1] if errors else (lines[-1] if lines else "no output")
    return f"exit {exit_status}: {reason}"


def corner_figures(bench, corner, names, runs=RUNS):
    """Figures of one corner, or the reason the corner has none."""
    record_path = ROOT / runs / f"{bench}.{corner}.json"
    if not record_path.is_file():
        return None, "not run"
    record = json.loads(record_path.read_text())
    console = (ROOT / runs / f"{bench}.{corner}.console").read_text(errors="replace")
    found = logs(bench, corner, runs)
    if not found:
        return None, failure_reason(console, record["exit"])
    figures, problems = {}, []
    for name in names:
        for path in found:
            try:
                figures.update(read_run(path, [name]))
                break
            except ValueError as problem:
                last = problem
        else:
            problems.append(str(last).replace(str(ROOT) + "/", ""))
    if problems:
        return figures, problems[0]
    if record["exit"] != 0:
        return figures, failure_reason(console, record["exit"])
    return figures, None


# WRITING
def printed_names(path):
    """Names that a log prints exactly once as 'name = number', in order."""
    seen = {}
    pattern = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
    for line in Path(path).read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            seen.setdefault(match.group(1).lower(), []).append(match.group(2))
    return [name for name, values in seen.items() if len(set(values)) == 1]


def number(value):
    return f"{value:.4g}"


def write_tables(path, benches=None, runs=RUNS):
    benches = benches or block_benches()
    commit = (ROOT / runs / "commit").read_text().strip()
    lines = [f"Generated by doc/block_tables.py (`make block-tables`) from `signoff sim {CONFIG} BENCH --corner CORNER` "
             f"runs at commit {commit}.", "", "# Block tables", ""]
    for bench in benches:
        names = []
        for corner in CORNERS:
            for log in logs(bench, corner, runs):
                names += [name for name in printed_names(log) if name not in names]
        lines += [f"## {bench}", "", "| figure | unit | " + " | ".join(CORNERS) + " |",
                  "|---|---|" + "---|" * len(CORNERS)]
        results = {corner: corner_figures(bench, corner, names, runs) for corner in CORNERS}
        for name in names:
            try:
                text = unit(name)
            except ValueError:
                text = ""
            cells = [number(results[c][0][name]) if results[c][0] and name in results[c][0] else "" for c in CORNERS]
            lines.append(f"| {name} | {text} | " + " | ".join(cells) + " |")
        for corner in CORNERS:
            if results[corner][1]:
                lines.append(f"\n{corner} failed: {results[corner][1]}")
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


# MAIN
def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the block benches and write their tables.")
    parser.add_argument("--jobs", type=int, default=2, help="benches at a time")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only this corner (repeatable)")
    parser.add_argument("--write-only", action="store_true", help="write the tables from the runs already made")
    options = parser.parse_args(arguments)

    benches = options.bench or block_benches()
    corners = options.corner or list(CORNERS)
    if not options.write_only:
        run_all(benches, corners, options.jobs)
    if not options.bench and not options.corner:
        write_tables(ROOT / OUTPUT)


if __name__ == "__main__":
    main()
