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
SLOW_RUN_S = 600  # runs over ten minutes are named in the tables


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


def run_one(bench, corner, commit, runs=RUNS, jobs=1):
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
        "end": round(time.time(), 1),
        "jobs": jobs,
    }
    record.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{bench} {corner}: exit {result['exit']}, {result['wall_s']} s", flush=True)
    return result


def run_all(benches, corners, jobs, runs=RUNS, resume=False):
    """Every bench at every corner, or with resume only those without a record of a finished run."""
    (ROOT / runs).mkdir(parents=True, exist_ok=True)
    commit = git_commit()

    # longest first, so the two workers end together
    order = sorted(((bench, corner) for bench in benches for corner in corners),
                   key=lambda pair: (-EXPECTED_S.get(pair[0], 60), benches.index(pair[0]), corners.index(pair[1])))
    if resume:
        order = [pair for pair in order if not (ROOT / runs / f"{pair[0]}.{pair[1]}.json").is_file()]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda pair: run_one(*pair, commit, runs, jobs), order))


# Rough seconds a corner, only to order the runs
EXPECTED_S = {"window_comp": 900, "ring_core": 400, "gm_cp": 300, "core_gain": 300, "sspd": 200,
              "prescaler": 200, "div2": 200, "prescaler_count": 150, "swallow_counter": 150}


# FIGURES
# Each bench's figures in the order of its table, as (name printed, description, unit).
# A figure that a run does not print, or prints garbled, fails that run's column.
def vco_tune_figures():
    rows = []
    for band in (0, 8, 15):
        for tag, volts in (("000", "0"), ("090", "0.9"), ("130", "1.3"), ("170", "1.7"), ("250", "2.5")):
            rows.append((f"ia_ua_v{tag}_b{band}", f"ITUNE_A, band {band}, VTUNE {volts} V", "µA"))
            rows.append((f"il_ua_v{tag}_b{band}", f"ITUNE_L, band {band}, VTUNE {volts} V", "µA"))
        rows.append((f"steer_min_step_na_b{band}", f"smallest step of ITUNE_A − ITUNE_L over the sweep, band {band}", "nA"))
        rows.append((f"i_vdda_ua_b{band}", f"VDDA current at VMID, band {band}", "µA"))
    return rows + [
        ("t_preset_ns", "VT_HOLD preset of 45 pF from 2.5 V to VMID + 10 mV", "ns"),
        ("vtune_held", "VTUNE held by VT_HOLD", "V"),
    ]


def window_comp_figures():
    rows = []
    for code in range(16):
        rows.append((f"win_up_{code:02d}", f"window at WIN = {code}, REF first", "ns"))
        rows.append((f"win_dn_{code:02d}", f"window at WIN = {code}, FB first", "ns"))
    rows += [(f"wide_errors_{code:02d}", f"steps with WIDE out of order, WIN = {code}", "count") for code in range(16)]
    return rows + [
        ("lead_errors", "cycles with LEAD wrong or changing at the read, every code", "count"),
        ("i_vddd_ua", "VDDD current at WIN = 4", "µA"),
        ("timing_runs", "runs written for the output timing", "count"),
        ("lead_setup_ns", "LEAD change to the next REF rising edge, shortest", "ns"),
        ("lead_hold_ns", "REF rising edge to the next LEAD change, shortest", "ns"),
        ("wide_setup_ns", "WIDE change to the next REF rising edge, shortest", "ns"),
        ("wide_hold_ns", "REF rising edge to the next WIDE change, shortest", "ns"),
        ("lead_changes", "LEAD changes in the timing runs", "count"),
        ("wide_changes", "WIDE changes in the timing runs", "count"),
    ]


FIGURES = {
    "bias": [
        ("ib_ua", "output current", "µA"),
        ("ib_spread_pct", "spread of the eight output currents", "%"),
        ("vmid_v", "VMID", "V"),
        ("vth_hi_v", "VTH_HI", "V"),
        ("vth_lo_v", "VTH_LO", "V"),
        ("idd_ua", "VDDA current, outputs loaded", "µA"),
        ("iown_ua", "VDDA current, own", "µA"),
        ("port_min_v", "lowest output port voltage", "V"),
        ("ib_comp_pct", "output current change over the port at 0.5 to 1.7 V", "%"),
        ("ib_m40_ua", "output current at −40 °C", "µA"),
        ("ib_125_ua", "output current at 125 °C", "µA"),
        ("vmid_temp_mv", "VMID change over −40 to 125 °C", "mV"),
        ("vth_hi_temp_mv", "VTH_HI change over −40 to 125 °C", "mV"),
        ("vth_lo_temp_mv", "VTH_LO change over −40 to 125 °C", "mV"),
        ("ib_supply_pct", "output current change over VDDA 2.375 to 2.625 V", "%"),
        ("vmid_supply_mv", "VMID change over VDDA 2.375 to 2.625 V", "mV"),
        ("t_start_us", "start-up to 90 % of the output current", "µs"),
        ("ib_pd_ua", "output current in power-down", "µA"),
        ("idd_pd_ua", "VDDA current in power-down", "µA"),
        ("vmid_pd", "VMID in power-down", "V"),
        ("t_restart_us", "restart after power-down to 90 % of the output current", "µs"),
        ("t_preset_up_ns", "VMID preset of 45 pF through 3 kΩ, rising", "ns"),
        ("t_preset_down_ns", "VMID preset of 45 pF through 3 kΩ, falling", "ns"),
        ("preset_err_mv", "preset error against VMID", "mV"),
    ],
    "vco_tune": vco_tune_figures(),
    "ring_core": [
        ("f_ghz", "frequency, band 8 at VMID", "GHz"),
        ("swing_ph_v", "PH swing, single-ended", "V"),
        ("swing_div_v", "divide-by-2 tap swing, single-ended", "V"),
        ("swing_stage_v", "stage swing, single-ended", "V"),
        ("i_vdda_ma", "VDDA current with vco_tune", "mA"),
        ("vce_stage_max", "highest HBT Vce, stage", "V"),
        ("vce_buffer_max", "highest HBT Vce, phase buffer", "V"),
        ("vce_tap_max", "highest HBT Vce, tap", "V"),
        ("vtune_v", "VTUNE", "V"),
        ("f_m40_ghz", "frequency at −40 °C", "GHz"),
        ("f_27_ghz", "frequency at 27 °C", "GHz"),
        ("f_125_ghz", "frequency at 125 °C", "GHz"),
        ("drift_cold_pct", "frequency at −40 °C against 27 °C", "%"),
        ("drift_hot_pct", "frequency at 125 °C against 27 °C", "%"),
    ],
    "div2": [
        ("f_max_ghz", "highest input below which every point divides by 2 (the sweep ends at 8 GHz)", "GHz"),
        ("slope_rise_vps", "zero-crossing slope at 1.5 GHz out, rising", "V/ps"),
        ("slope_fall_vps", "zero-crossing slope at 1.5 GHz out, falling", "V/ps"),
        ("swing_v", "output swing, single-ended", "V"),
        ("top_v", "output high level against VDDA", "V"),
        ("i_vdda_ma", "VDDA current", "mA"),
        ("vce_max_v", "highest HBT Vce", "V"),
        ("vbc_max_v", "highest HBT Vbc of the hold pairs", "V"),
        ("tail_min_v", "lowest tail voltage", "V"),
        ("v_ib_v", "IB input voltage", "V"),
        ("self_swing_v", "output swing with no input", "V"),
        ("f_self_ghz", "self-oscillation with no input, input-equivalent", "GHz"),
    ],
    "prescaler": [
        ("f_max_ghz_div2", "highest input below which every point divides by 2 (the sweep ends at 3.6 GHz)", "GHz"),
        ("f_max_ghz_div3", "highest input below which every point divides by 3 (the sweep ends at 3.6 GHz)", "GHz"),
        ("mc_max_ns_1g85", "latest MC change after CLKO rising at 1.85 GHz (0 where none works)", "ns"),
        ("mc_max_ns_2g35", "latest MC change after CLKO rising at 2.35 GHz (0 where none works)", "ns"),
        ("mc_max_ns_2g9", "latest MC change after CLKO rising at 2.9 GHz (0 where none works)", "ns"),
        ("i_vdda_ma", "VDDA current at 2.35 GHz", "mA"),
        ("i_vddd_ma", "VDDD current at 2.35 GHz", "mA"),
        ("t_rise_ps", "CLKO rise, 10 to 90 %", "ps"),
        ("t_fall_ps", "CLKO fall, 90 to 10 %", "ps"),
        ("vce_max_v", "highest HBT Vce", "V"),
        ("v_ib_v", "IB input voltage", "V"),
        ("tail_headroom_v", "tail headroom", "V"),
    ],
    "swallow_counter": [
        ("f_clk_ghz", "clock rate in the bench", "GHz"),
        ("period_errors", "FB period errors over k = 8 to 15", "count"),
        ("restart_errors", "first FB after SYNC not N cycles later", "count"),
        ("late_restarts", "channels whose first CLK edge after SYNC was not counted", "count"),
        ("fb_delay_ns", "CLK to FB", "ns"),
        ("mc_rise_delay_ns", "CLK to MC rising", "ns"),
        ("mc_fall_delay_ns", "CLK to MC falling", "ns"),
        ("sync_to_count_ns", "SYNC fall to the first counted CLK edge", "ns"),
        ("recovery_missed_ns", "latest CLK edge after SYNC fall that was missed", "ns"),
        ("recovery_counted_ns", "earliest CLK edge after SYNC fall that was counted", "ns"),
        ("i_vddd_ua", "VDDD current", "µA"),
    ],
    "ref_buffer": [
        ("ref_d_rise_ps", "REF to REF_D delay, rising", "ps"),
        ("ref_d_fall_ps", "REF to REF_D delay, falling", "ps"),
        ("ref_a_rise_ps", "REF to REF_A delay, rising", "ps"),
        ("ref_a_fall_ps", "REF to REF_A delay, falling", "ps"),
        ("ref_a_edge_rise_ps", "REF_A rising edge, 20 to 80 %", "ps"),
        ("ref_a_edge_fall_ps", "REF_A falling edge, 80 to 20 %", "ps"),
        ("ref_d_edge_rise_ps", "REF_D rising edge, 20 to 80 %", "ps"),
        ("ref_a_high_ns", "REF_A high time", "ns"),
        ("idda_ua", "VDDA current", "µA"),
        ("iddd_ua", "VDDD current", "µA"),
        ("static_na", "static current of both supplies", "nA"),
    ],
    "pfd": [
        ("dz_up_ns", "dead zone, UP", "ns"),
        ("dz_dn_ns", "dead zone, DN", "ns"),
        ("up_in_zone_ns", "largest UP width inside the dead zone", "ns"),
        ("dn_in_zone_ns", "largest DN width inside the dead zone", "ns"),
        ("w_up_dz_e1p5_ns", "UP width at 1.5 ns lead with the dead zone", "ns"),
        ("w_up_dz_e3_ns", "UP width at 3 ns lead with the dead zone", "ns"),
        ("w_dn_dz_em3_ns", "DN width at 3 ns lag with the dead zone", "ns"),
        ("i_vddd_ua", "VDDD current", "µA"),
        ("up_wrong_side_ns", "largest UP width with FB first, DZ_EN low", "ns"),
        ("dn_wrong_side_ns", "largest DN width with REF first, DZ_EN low", "ns"),
        ("raw_min_ns", "UP_RAW width at zero error, the reset pulse", "ns"),
        ("w_up_e0p25_ns", "UP width at 0.25 ns lead, DZ_EN low", "ns"),
        ("w_up_e0p5_ns", "UP width at 0.5 ns lead, DZ_EN low", "ns"),
        ("w_up_e1_ns", "UP width at 1 ns lead, DZ_EN low", "ns"),
        ("w_dn_em0p5_ns", "DN width at 0.5 ns lag, DZ_EN low", "ns"),
        ("w_up_e3_ns", "UP width at 3 ns lead, DZ_EN low", "ns"),
    ],
    "fll_cp": [
        ("i_up_ma", "up current", "mA"),
        ("i_dn_ma", "down current", "mA"),
        ("mismatch_pct", "up − down mismatch", "%"),
        ("q_up_0p3_fc", "charge of a 0.3 ns UP pulse", "fC"),
        ("q_up_0p5_fc", "charge of a 0.5 ns UP pulse", "fC"),
        ("q_up_1_fc", "charge of a 1 ns UP pulse", "fC"),
        ("q_up_2_fc", "charge of a 2 ns UP pulse", "fC"),
        ("q_up_5_fc", "charge of a 5 ns UP pulse", "fC"),
        ("q_dn_0p3_fc", "charge of a 0.3 ns DN pulse", "fC"),
        ("q_dn_0p5_fc", "charge of a 0.5 ns DN pulse", "fC"),
        ("q_dn_1_fc", "charge of a 1 ns DN pulse", "fC"),
        ("q_dn_2_fc", "charge of a 2 ns DN pulse", "fC"),
        ("q_dn_5_fc", "charge of a 5 ns DN pulse", "fC"),
        ("q_up_intercept_fc", "charge beyond current times width, up", "fC"),
        ("q_dn_intercept_fc", "charge beyond current times width, down", "fC"),
        ("q_en_fall_fc", "charge step as EN falls", "fC"),
        ("q_en_low_pulses_fc", "charge of 2 ns UP and DN with EN low", "fC"),
        ("q_en_rise_fc", "charge step as EN rises", "fC"),
        ("comp_low_v", "OUT compliance for a 10 % current change, low end", "V"),
        ("comp_high_v", "OUT compliance for a 10 % current change, high end", "V"),
        ("i_up_at_0v_ma", "up current with OUT at 0 V", "mA"),
        ("i_up_at_vdd_ma", "up current with OUT at VDDA", "mA"),
        ("i_dn_at_0v_ma", "down current with OUT at 0 V", "mA"),
        ("i_dn_at_vdd_ma", "down current with OUT at VDDA", "mA"),
        ("leak_na", "leakage with EN low, OUT 0.9 to 1.7 V", "nA"),
        ("leak_rail_na", "leakage with EN low, OUT 0 V to VDDA", "nA"),
        ("ivdda_idle_ua", "VDDA current, idle", "µA"),
    ],
    "vtune_monitor": [
        ("vt_high_on_v", "VT_HIGH on", "V"),
        ("vt_high_off_v", "VT_HIGH off", "V"),
        ("vt_low_on_v", "VT_LOW on", "V"),
        ("vt_low_off_v", "VT_LOW off", "V"),
        ("hyst_high_mv", "hysteresis, VT_HIGH", "mV"),
        ("hyst_low_mv", "hysteresis, VT_LOW", "mV"),
        ("decide_high_ns", "decision time at 100 mV overdrive, VT_HIGH", "ns"),
        ("decide_low_ns", "decision time at 100 mV overdrive, VT_LOW", "ns"),
        ("rail_error_v", "largest output error at VTUNE = 0 or VDDA", "V"),
        ("idda_ua", "VDDA current", "µA"),
        ("iddd_na", "VDDD current", "nA"),
    ],
    "sspd": [
        ("in_swing_mv", "input swing, single-ended", "mV"),
        ("s_pp_mv", "held differential, peak to peak", "mV"),
        ("slope_fall_v_per_rad", "S-curve slope at the falling (locking) zero", "V/rad"),
        ("slope_rise_v_per_rad", "S-curve slope at the rising zero", "V/rad"),
        ("zero_fall_deg", "phase of the falling zero", "°"),
        ("zero_rise_deg", "phase of the rising zero", "°"),
        ("pedestal_cm_mv", "common-mode pedestal", "mV"),
        ("pedestal_diff_mv", "differential pedestal", "mV"),
        ("droop_p_mv", "droop over 9.6 ns, one side", "mV"),
        ("droop_diff_mv", "differential droop over 9.6 ns", "mV"),
        ("kick_cm_mv", "common-mode kick on the input", "mV"),
        ("kick_diff_mv", "differential kick on the input", "mV"),
    ],
    "gm_cp": [
        ("q_step_pw0_fc_per_v", "charge per held volt, stepped holds, PW = 0", "fC/V"),
        ("q_step_pw8_fc_per_v", "charge per held volt, stepped holds, PW = 8", "fC/V"),
        ("q_step_pw15_fc_per_v", "charge per held volt, stepped holds, PW = 15", "fC/V"),
        ("q_step_pw8_0v9_fc_per_v", "same at PW = 8 with VTUNE at 0.9 V", "fC/V"),
        ("q_step_pw8_1v7_fc_per_v", "same at PW = 8 with VTUNE at 1.7 V", "fC/V"),
        ("q_step_zero_fc", "charge at zero held difference, PW = 8", "fC"),
        ("tau_pw0_ns", "pulse width at PW = 0 in this bench", "ns"),
        ("tau_pw8_ns", "pulse width at PW = 8 in this bench", "ns"),
        ("tau_pw15_ns", "pulse width at PW = 15 in this bench", "ns"),
        ("fit_points_min", "fewest cycles in a stepped fit", "count"),
        ("gm_us", "static gm", "µS"),
        ("i_p300_ua", "static output current at +0.3 V", "µA"),
        ("i_m300_ua", "static output current at −0.3 V", "µA"),
        ("gain_p300_pct", "static gain at +0.3 V against small signal", "%"),
        ("gain_m300_pct", "static gain at −0.3 V against small signal", "%"),
        ("offset_mv", "static input offset, systematic", "mV"),
        ("comp_low_v", "OUT compliance for a 10 % current change at ±0.2 V, low end", "V"),
        ("comp_high_v", "OUT compliance for a 10 % current change at ±0.2 V, high end", "V"),
        ("leak_pa", "leakage with PULSE low, OUT 0.9 to 1.7 V", "pA"),
        ("leak_rail_pa", "leakage with PULSE low, OUT 0 to 2.5 V", "pA"),
        ("ivdda_ua", "VDDA current, without IB", "µA"),
    ],
    "loop_filter": [
        ("r1_kohm", "R1, from the real part of the admittance at 300 MHz", "kΩ"),
        ("c1_pf", "C1, from C1 + C2 at 1 kHz less C2", "pF"),
        ("c2_pf", "C2, at 10 GHz", "pF"),
        ("fz_mhz", "zero fz", "MHz"),
        ("fp_mhz", "pole fp", "MHz"),
        ("fpeak_mhz", "frequency of the phase peak", "MHz"),
        ("phase_peak_deg", "phase of the impedance at its peak", "°"),
        ("z_5mhz_kohm", "impedance at 5 MHz", "kΩ"),
    ],
    "level_up": [
        ("tpd_rise_ps", "delay, rising", "ps"),
        ("tpd_fall_ps", "delay, falling", "ps"),
        ("skew_ps", "falling less rising delay", "ps"),
        ("in100_ps", "input width of the 100 ps pulse", "ps"),
        ("err80_ps", "output width less input width, 80 ps pulse", "ps"),
        ("err100_ps", "output width less input width, 100 ps pulse", "ps"),
        ("err150_ps", "output width less input width, 150 ps pulse", "ps"),
        ("err200_ps", "output width less input width, 200 ps pulse", "ps"),
        ("err300_ps", "output width less input width, 300 ps pulse", "ps"),
        ("idd_static_ua", "static VDDA current", "µA"),
        ("iddd_static_ua", "static current from VDDA into VDDD", "µA"),
    ],
    "core_gain": [
        ("beta_cp_ua_per_rad", "βcp at k = 15, PW 8", "µA/rad"),
        ("slope_fall_v_per_rad", "S-curve slope at the falling zero", "V/rad"),
        ("q_gain_fc_per_v", "charge per held volt", "fC/V"),
        ("tau_pul_ns", "pulse width", "ns"),
        ("zero_fall_deg", "phase of the falling zero", "°"),
        ("q_pp_fc", "charge per cycle, peak to peak", "fC"),
        ("s_pp_mv", "held differential, peak to peak", "mV"),
        ("i_vdda_ma", "VDDA current", "mA"),
    ],
    "window_comp": window_comp_figures(),
    "prescaler_count": [
        ("f_count_max_ghz", "highest input below which every FB period holds 15 input periods, k = 15 (the sweep ends at 3.2 GHz)", "GHz"),
    ],
}


# READING
def read_run(path, names):
    """The named figures of one bench log, each printed as 'name = number'."""
    figures = read_figures(path, "|".join(re.escape(name) for name in names))
    return dict(zip(names, figures.require(names)))


def run_logs(bench, corner, runs=RUNS):
    """The deck's log and, for a bench with a post script, that script's output."""
    folder = ROOT / runs / f"{bench}.{corner}" / "spec" / bench / corner
    return [path for path in (folder / "run.log", folder / "post.log") if path.is_file()]


def failure_reason(console, exit_status):
    """The last line of signoff's output that names a problem, else its last line."""
    lines = [line.strip() for line in console.splitlines() if line.strip()]
    problems = [line for line in lines if re.search(r"error|fail|abort|time-?out|timed out|not found|warning", line, re.I)]
    reason = problems[-1] if problems else (lines[-1] if lines else "no output")
    return f"exit status {exit_status}, {reason}"


def read_corner(bench, corner, runs=RUNS):
    """Figures of one run, the reason it counts as failed (None if it passed) and its record."""
    names = [name for name, _, _ in FIGURES[bench]]
    record_path = ROOT / runs / f"{bench}.{corner}.json"
    if not record_path.is_file():
        started = (ROOT / runs / f"{bench}.{corner}.console").is_file()
        return {}, "started, but stopped before it ended" if started else "not run", None
    record = json.loads(record_path.read_text())
    console_path = ROOT / runs / f"{bench}.{corner}.console"
    console = console_path.read_text(errors="replace") if console_path.is_file() else ""
    record["source"] = source(ROOT / runs / f"{bench}.{corner}")

    figures, problems, missing = {}, [], []
    paths = run_logs(bench, corner, runs)
    if record["exit"] != 0:
        problems.append(failure_reason(console, record["exit"]))
    if not paths:
        problems.append("no log")
    for name in names:
        for path in paths:
            try:
                figures.update(read_run(path, [name]))
                break
            except ValueError as problem:
                if "missing" not in str(problem):
                    problems.append(str(problem).replace(str(ROOT) + "/", ""))
                    break
        else:
            missing.append(name)
    if paths and missing:
        problems.append(f"printed no {', '.join(missing)}")
    return figures, "; ".join(problems) or None, record


def source(folder):
    """What signoff simulated, from the netlists it wrote into the run folder."""
    netlists = Path(folder) / "netlists"
    schematics = sorted(path.name.removesuffix(".schematic.spice") for path in netlists.glob("*.schematic.spice"))
    extractions = sorted(path.stem for path in netlists.glob("*.spice") if not path.name.endswith(".schematic.spice"))
    kit = [name for name in schematics if name.startswith("sg13g2_")]
    parts = []
    if extractions:
        parts.append(f"extraction of {', '.join(extractions)}")
    if len(schematics) > len(kit):
        parts.append(f"schematic of {', '.join(name for name in schematics if name not in kit)}")
    if kit:
        parts.append("the kit's standard cells")
    return ", ".join(parts) or None


# WRITING
def number(value, unit):
    if unit == "count":
        return f"{value:.0f}"
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}·10^{int(exponent)}"
    return text.replace("-", "−")


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def bench_table(bench, runs=RUNS):
    """Markdown of one bench: its table, its failed runs with their reasons, and what it simulated."""
    results = {corner: read_corner(bench, corner, runs) for corner in CORNERS}
    lines = [f"## {bench}", ""]
    sources = {record["source"] for _, _, record in results.values() if record and record.get("source")}
    if sources:
        lines += [f"Simulated: {'; '.join(sorted(sources))}.", ""]

    status = ["passed" if problem is None else "failed" for _, problem, _ in results.values()]
    lines += ["| figure | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS),
              "| run | | " + " | ".join(status) + " |"]
    for name, description, unit in FIGURES[bench]:
        cells = [number(figures[name], unit) if name in figures else "—" for figures, _, _ in results.values()]
        lines.append(f"| {description} | {unit} | " + " | ".join(cells) + " |")
    lines.append("")

    notes = [f"- {corner}: {problem}" for corner, (_, problem, _) in results.items() if problem]
    slow = [f"- {corner}: {minutes(record['wall_s'])} minutes" for corner, (_, _, record) in results.items()
            if record and record["wall_s"] > SLOW_RUN_S]
    if notes:
        lines += ["Failed runs:", "", *notes, ""]
    if slow:
        lines += [f"Runs over {SLOW_RUN_S // 60} minutes:", "", *slow, ""]
    return lines, results


def write_tables(path, benches=None, runs=RUNS):
    benches = benches or block_benches()
    unknown = [bench for bench in benches if bench not in FIGURES]
    if unknown:
        raise ValueError(f"no figures listed for the bench {', '.join(unknown)}")
    records = [json.loads(path.read_text()) | {"mtime": path.stat().st_mtime}
               for path in sorted((ROOT / runs).glob("*.json"))]
    if not records:
        raise ValueError(f"{runs}: no runs")
    run_commits = list(dict.fromkeys(record["commit"] for record in sorted(records, key=lambda r: r.get("end", r["mtime"]))))
    write_commit = git_commit()
    written = "" if [write_commit] == run_commits else f", and written by the script at commit {write_commit}"
    jobs = max(record.get("jobs", 2) for record in records)
    lines = [f"Generated by doc/block_tables.py with `make block-tables` from the bench runs at commit {' and '.join(run_commits)}{written}.",
             "", "# Block tables", "",
             f"Every table comes from `signoff sim {CONFIG} BENCH --corner CORNER` at tt, slow and fast, one ngspice "
             f"process a run and {jobs} runs at a time. These benches feed no row of the specification, so CI does not "
             "run them. A run that signoff failed, or whose log lacks a figure, is marked failed with its reason, and the "
             "figures it did print are still given.", ""]
    times = []
    for bench in benches:
        table, results = bench_table(bench, runs)
        lines += table
        times.append((bench, [record["wall_s"] if record else None for _, _, record in results.values()]))

    ends = [record.get("end", record["mtime"]) for record in records]
    span = max(ends) - min(end - record["wall_s"] for end, record in zip(ends, records))
    cpu = sum(record["cpu_s"] for record in records)
    lines += ["## Run times", "",
              f"Wall time of each run in minutes. The runs spanned {minutes(span)} minutes of wall time from the first "
              f"start to the last end and took {minutes(cpu)} core-minutes of CPU time.", "",
              "| bench | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for bench, walls in times:
        lines.append(f"| {bench} | " + " | ".join("—" if wall is None else minutes(wall) for wall in walls) + " |")
    Path(path).write_text("\n".join(lines) + "\n")


# MAIN
def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the block benches and write their tables.")
    parser.add_argument("--jobs", type=int, default=2, help="benches at a time")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only this corner (repeatable)")
    parser.add_argument("--write-only", action="store_true", help="write the tables from the runs already made")
    parser.add_argument("--resume", action="store_true", help="run only what has no record yet, after an interrupted run")
    options = parser.parse_args(arguments)

    benches = options.bench or block_benches()
    corners = options.corner or list(CORNERS)
    if not options.write_only:
        run_all(benches, corners, options.jobs, resume=options.resume)
    if not options.bench and not options.corner:
        write_tables(ROOT / OUTPUT)


if __name__ == "__main__":
    main()
