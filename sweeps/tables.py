#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.figures import finite_number, read_figures  # noqa: E402
from model.measure import PHASES, phase_spacing  # noqa: E402
LIMITS = ROOT / "signoff/pll.limits.toml"
SPACING_LIMITS = ROOT / "signoff/spacing.toml"
CHANNELS = tuple(range(8, 16))

MODEL_COLUMNS = ("corner", "channel", "band", "pw_code", "lock_time_us", "unlocked_starts", "bandwidth_mhz",
                 "phase_margin_deg", "status", "note")
SETTLING_COLUMNS = ("corner", "channel", "band", "pw_code", "step_deg", "handoff_ns", "handoff_cycles", "drift_ps",
                    "settling_spur_dbc", "model_error_pct", "settled_vtune_v", "settling_start_drift_mhz",
                    "settling_points", "settling_wall_s", "bench_cpu_s", "status", "note")
SETTLING_FIGURES = SETTLING_COLUMNS[2:-2]
SPACING_COLUMNS = ("corner", "band", "sample", "vtune_v", "f_ghz", "error_deg", "worst_pair", "status", "note")

FIGURE = re.compile(r"^(\w+) = (\S+)$")
MODEL_NOTE = re.compile(r"^(bandwidth_mhz|phase_margin_deg|lock_time_us): k = (\d+)(.*)$")
UNLOCKED = re.compile(r"(\d+) not locked within")
BAND = re.compile(r", band (\d+), PW (\d+)")
WALL = re.compile(r"^settling: \d+ s wall$")   # the settling run's own time, not a problem


class TableError(Exception):
    pass


def number(text, where):
    return finite_number(text, where, TableError)


# LIMITS

def limits(bench, path=LIMITS):
    """The specification's bounds on the figures of a bench, as (row, figure, min, max, corners)."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"no limits in {path}: {error}") from None
    bounds = []
    for row in rows:
        prefix, _, figure = row.get("figure", "").partition(".")
        if prefix != bench or row.get("stretch"):
            continue
        bounds.append((row["name"], figure, row.get("min"), row.get("max"), row.get("corners")))
    if not bounds:
        raise TableError(f"{path} holds no row on the {bench} bench")
    return bounds


def misses(values, corner, bounds):
    """Each bound that a row's figures miss, in words."""
    found = []
    for name, figure, low, high, corners in bounds:
        value = values.get(figure)
        if value is None or (corners and corner not in corners):
            continue
        if low is not None and value < low:
            found.append(f"{name} {value:g} < {low:g}")
        if high is not None and value > high:
            found.append(f"{name} {value:g} > {high:g}")
    return found


def status(values, corner, bounds):
    missed = misses(values, corner, bounds)
    return ("missed", "; ".join(missed)) if missed else ("met", "")


# MODEL BENCH

def model_log(text):
    """Per-channel figures of the model bench's command.log, and the lines that report a failure.

    Each figure line is followed by its note on stderr, which names the channel.
    """
    last, channels, problems = {}, {}, []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            last[match.group(1)] = match.group(2)
            continue
        match = MODEL_NOTE.match(line)
        if match:
            name, channel, rest = match.group(1), int(match.group(2)), match.group(3)
            if name not in last:
                raise TableError(f"a note on {name} at k = {channel} comes before any {name} figure")
            row = channels.setdefault(channel, {})
            row[name] = number(last.pop(name), f"{name} at k = {channel}")
            band = BAND.search(rest)
            if band:
                row["band"], row["pw_code"] = int(band.group(1)), int(band.group(2))
            if name == "lock_time_us":
                unlocked = UNLOCKED.search(rest)
                row["unlocked_starts"] = int(unlocked.group(1)) if unlocked else 0
            continue
        if line.startswith("model: "):
            problems.append(line[len("model: "):].strip())
    return channels, problems


def run_logs(folder, bench):
    """command.log of each corner that signoff sim left in folder, by corner."""
    logs = {}
    for path in sorted(Path(folder).glob(f"spec/{bench}/*/command.log")):
        corner = path.parent.name.split("_")[0]
        logs.setdefault(corner, []).append(path)
    return logs


def model_rows(folders, limits_path=LIMITS):
    bounds = limits("model", limits_path)
    rows = []
    for folder in folders:
        folder = Path(folder)
        corner = folder.name
        logs = run_logs(folder, "model").get(corner, [])
        if not logs:
            reason = f"no command.log under {folder}"
            rows += [{"corner": corner, "channel": k, "status": "not run", "note": reason} for k in CHANNELS]
            continue
        channels, problems = model_log(logs[0].read_text(errors="replace"))
        for k in CHANNELS:
            values = channels.get(k, {})
            row = {"corner": corner, "channel": k, **values}
            missing = [name for name in ("lock_time_us", "bandwidth_mhz", "phase_margin_deg") if name not in values]
            if missing:
                row["status"] = "failed"
                row["note"] = "; ".join(problems + [f"no {', '.join(missing)}"])
            else:
                row["status"], row["note"] = status(values, corner, bounds)
                if values.get("unlocked_starts"):
                    row["status"] = "missed"
                    row["note"] = "; ".join(filter(None, [row["note"], f"{values['unlocked_starts']} starts not locked"]))
            rows.append(row)
    return rows


# SETTLING SWEEP

def settling_log(text):
    """Figures and reported problems of one settling run's command.log."""
    values, problems = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = number(match.group(2), match.group(1))
        elif line.startswith("settling: ") and not WALL.match(line):
            problems.append(line[len("settling: "):].strip())
    return values, problems


def run_name(folder):
    """Corner and channel of a run folder named CORNER.kK."""
    match = re.fullmatch(r"(\w+)\.k(\d+)", Path(folder).name)
    if not match:
        raise TableError(f"{folder} is not named CORNER.kK")
    return match.group(1), int(match.group(2))


def settling_rows(folders, not_run="", limits_path=LIMITS):
    bounds = limits("loop", limits_path)
    rows = []
    for folder in folders:
        corner, channel = run_name(folder)
        row = {"corner": corner, "channel": channel}
        logs = run_logs(folder, "settling").get(corner, [])
        if not logs:
            row.update(status="not run", note=not_run or f"no command.log under {folder}")
            rows.append(row)
            continue
        values, problems = settling_log(logs[0].read_text(errors="replace"))
        if values.get("channel", channel) != channel:
            raise TableError(f"{logs[0]} is a run at k = {values['channel']:g}, not {channel}")
        row.update({name: values[name] for name in SETTLING_FIGURES if name in values})
        for name in ("band", "pw_code", "settling_points"):
            if name in row:
                row[name] = int(row[name])
        missing = [name for name in ("drift_ps", "model_error_pct") if name not in values]
        if problems or missing:
            row["status"] = "failed"
            row["note"] = "; ".join(problems + ([f"no {', '.join(missing)}"] if missing else []))
        else:
            row["status"], row["note"] = status(values, corner, bounds)
        rows.append(row)
    return rows


# SPACING IN BANDS

def spacing_name(folder):
    """Corner, band and sample of a run folder named CORNER_band_B_sample_N."""
    match = re.fullmatch(r"(\w+?)_band_(\d+)_sample_(\d+)", Path(folder).name)
    if not match:
        raise TableError(f"{folder} is not named CORNER_band_B_sample_N")
    return match.group(1), int(match.group(2)), int(match.group(3))


def spacing_run(folder):
    """VTUNE, frequency, worst spacing error and its phase pair of one spacing_band run."""
    wanted = r"vtune_v|f_ghz|tcross_\d|tperiod"
    try:
        figures = read_figures(Path(folder) / "run.log", wanted)
        vtune, frequency, *crossing, period = figures.require(
            ["vtune_v", "f_ghz"] + [f"tcross_{phase}" for phase in range(PHASES)] + ["tperiod"])
        result = phase_spacing(crossing, period)
    except ValueError as error:
        return {}, str(error)
    worst = int(abs(result.spacing_deg - 360 / PHASES).argmax())
    return {"vtune_v": vtune, "f_ghz": frequency, "error_deg": result.error_deg,
            "worst_pair": f"PH{worst}-PH{(worst + 1) % PHASES}"}, ""


def spacing_rows(folder, limits_path=SPACING_LIMITS):
    """One row a band and sample of the spacing_band runs that signoff left under folder."""
    bounds = limits("spacing_band", limits_path)
    runs = sorted(Path(folder).glob("spec/spacing_band/*"), key=lambda path: spacing_name(path)[1:])
    if not runs:
        raise TableError(f"no spacing_band run under {folder}")
    rows = []
    for run in runs:
        corner, band, sample = spacing_name(run)
        values, problem = spacing_run(run)
        row = {"corner": corner, "band": band, "sample": sample, **values}
        if problem:
            row.update(status="failed", note=problem)
        else:
            row["status"], row["note"] = status(values, corner, bounds)
        rows.append(row)
    return rows


# TABLE

def cell(value):
    if isinstance(value, float):
        return f"{value:.5g}"
    return "" if value is None else str(value)


def write_table(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([cell(row.get(name)) for name in columns])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="tables.py")
    parser.add_argument("sweep", choices=("model", "settling", "spacing"))
    parser.add_argument("table")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--not-run", default="", help="reason given for a settling run that left no log")
    options = parser.parse_args(arguments)
    try:
        if options.sweep == "model":
            rows, columns = model_rows(options.folders), MODEL_COLUMNS
        elif options.sweep == "spacing":
            rows, columns = [row for folder in options.folders for row in spacing_rows(folder)], SPACING_COLUMNS
        else:
            rows, columns = settling_rows(options.folders, options.not_run), SETTLING_COLUMNS
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 2
    Path(options.table).parent.mkdir(parents=True, exist_ok=True)
    write_table(options.table, columns, rows)
    failed = [row for row in rows if row["status"] != "met"]
    print(f"{options.table}: {len(rows)} rows, {len(failed)} not met", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
