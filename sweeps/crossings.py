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



# ROWS
def load_rows(config_path=CONFIG):
    """Rows of the configuration and of every file it includes, by name."""
    rows, seen, path = {}, set(), config_path
    while path and path not in seen:
        seen.add(path)
        config = tomllib.loads((ROOT / path).read_text())
        for row in config.get("spec", []):
            if "figure" in row and not row.get("stretch"):
                rows.setdefault(row["name"], row)
        path = config.get("include")
    return rows


def bench_rows(bench, rows):
    return {name: row for name, row in rows.items() if row["figure"].split(".")[0] == bench}


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    if "max" in row:
        return f"<= {row['max']:g}"
    raise ValueError(f"row {row['name']} has no limit")


def worst(row, values):
    """The value of a row that lies furthest on the failing side of its limits."""
    if not values:
        raise ValueError(f"row {row['name']}: no value")
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    return min(values) if "min" in row else max(values)


def holds(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def read_values(path):
    """Values of each row from a run's spec/values.csv, as signoff judged them."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} not found")
    reader = csv.DictReader(io.StringIO(path.read_text()))
    if not reader.fieldnames or not {"row", "value"} <= set(reader.fieldnames):
        raise ValueError(f"{path}: no row and value columns")
    values = {}
    for number, line in enumerate(reader, 2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}:{number}: {line['row']} = {line['value']} is not a number") from None
        if value != value or value in (float("inf"), -float("inf")):
            raise ValueError(f"{path}:{number}: {line['row']} = {line['value']} is not finite")
        values.setdefault(line["row"], []).append(value)
    return values


# RUNS READ BACK
def read_record(bench, corner, runs=RUNS):
    """The run's record, or None with the reason it has none."""
    base = ROOT / folder(bench, corner, runs)
    record_path = base.with_name(base.name + ".json")
    if not record_path.is_file():
        started = base.with_name(base.name + ".console").is_file()
        return None, "started, but stopped before it ended" if started else "not run"
    return json.loads(record_path.read_text()), None


def run_problem(bench, corner, record, runs=RUNS):
    if record["exit"] == 0:
        return None
    base = ROOT / folder(bench, corner, runs)
    console = base.with_name(base.name + ".console")
    text = console.read_text(errors="replace") if console.is_file() else ""
    verdict = [line.strip() for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if verdict:
        return f"exit status {record['exit']}, {verdict[-1].removeprefix(f'{bench} {corner}: ')}"
    return tables.failure_reason(text, record["exit"])


def corner_lines(bench, corner, rows, runs=RUNS):
    """CSV lines of one bench at one crossing: each row judged, else each figure printed."""
    record, reason = read_record(bench, corner, runs)
    lines = []

    def line(figure, value, unit, limit="", status="no row", row="", note=""):
        return {"bench": bench, "corner": corner, "figure": figure, "row": row,
                "value": "" if value is None else f"{value:.6g}", "unit": unit,
                "limit": limit, "status": status, "note": note}

    def failed(note):
        return line("run", None, "", status="failed", note=note)

    if record is None:
        return [failed(reason)]
    spec = ROOT / folder(bench, corner, runs) / "spec"
    problem = run_problem(bench, corner, record, runs)

    judged = bench_rows(bench, rows)
    if judged:
        try:
            values = read_values(spec / "values.csv")
        except ValueError as error:
            values = {}
            lines.append(failed(str(error).replace(str(ROOT) + "/", "")))
        for name, row in judged.items():
            figure, unit, limit = row["figure"].split(".", 1)[1], row.get("unit", ""), limit_text(row)
            if name not in values:
                lines.append(line(figure, None, unit, limit, "failed", name, "not measured"))
                continue
            value = worst(row, values[name])
            lines.append(line(figure, value, unit, limit, "met" if holds(row, value) else "missed", name))

        # signoff sim exits 1 when a row misses, so only an exit that no missed row explains fails the run
        statuses = {entry["status"] for entry in lines}
        if problem and statuses != {"met", "missed"} and statuses != {"missed"}:
            lines.insert(0, failed(problem))
        return lines

    if bench not in tables.FIGURES:
        raise ValueError(f"no figures listed for the bench {bench}")
    if problem:
        lines.append(failed(problem))
    logs = [path for path in (spec / bench / corner / "run.log", spec / bench / corner / "post.log") if path.is_file()]
    if not logs:
        return lines + [failed("no log")]
    for name, _, unit in tables.FIGURES[bench]:
        value, note = None, "not printed"
        for path in logs:
            try:
                value = tables.read_run(path, [name])[name]
                break
            except ValueError as error:
                if "missing" not in str(error):
                    note = str(error).replace(str(ROOT) + "/", "")
                    break
        lines.append(line(name, None, unit, status="failed", note=note) if value is None else line(name, value, unit))
    return lines


# WRITING
FIELDS = ["bench", "corner", "figure", "row", "value", "unit", "limit", "status", "note"]


def write_csv(path, lines, header):
    out = io.StringIO()
    out.write(f"# {header}\n")
    writer = csv.DictWriter(out, FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(lines)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(out.getvalue())


def read_csv(path):
    """Lines of a crossing table, with every status one of the known ones and every value a number."""
    text = Path(path).read_text().splitlines()
    body = [line for line in text if not line.startswith("#")]
    reader = csv.DictReader(body)
    if reader.fieldnames != FIELDS:
        raise ValueError(f"{path}: columns {reader.fieldnames} are not {FIELDS}")
    lines = []
    for number, line in enumerate(reader, 2):
        if None in line or None in line.values():
            raise ValueError(f"{path}: line {number} has {len(line)} fields")
        if line["status"] not in STATUSES:
            raise ValueError(f"{path}: line {number} has the status {line['status']!r}")
        if line["value"]:
            try:
                float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: line {number} has the value {line['value']!r}") from None
        elif line["status"] != "failed":
            raise ValueError(f"{path}: line {number} has no value but is not failed")
        lines.append(line)
    return lines


def write_tables(benches, corner_names, runs=RUNS, output=OUTPUT, ring_output=RING_OUTPUT):
    rows = load_rows()
    commits = set()
    for bench in benches:
        for corner in corner_names:
            record, _ = read_record(bench, corner, runs)
            if record:
                commits.add(record["commit"])
    header = (f"Generated by sweeps/crossings.py with `make crossings` from the runs at commit "
              f"{' and '.join(sorted(commits)) or 'none'}")
    ring, others = [], []
    for bench in benches:
        for corner in corner_names:
            (ring if bench == "ring" else others).extend(corner_lines(bench, corner, rows, runs))
    write_csv(ROOT / output, others, header)
    if "ring" in benches:
        write_csv(ROOT / ring_output, ring, header)
    return ring + others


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
    lines = write_tables(BENCHES, corners())
    missed = [line for line in lines if line["status"] in ("missed", "failed")]
    for line in missed:
        print(f"{line['bench']} {line['corner']} {line['row'] or line['figure']}: {line['status']} {line['value']} {line['note']}")


if __name__ == "__main__":
    main()
