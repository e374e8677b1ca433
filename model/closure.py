import json
import os
import shutil
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from . import measure
from .edge import Controls, Loop
from .params import T_REF, Parameters

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/pll_fld.sv", "rtl/pll_ctrl.sv"]
CASES = "MODEL_COLD_START_CASES"
RESULTS = "MODEL_COLD_START_RESULTS"

# REGISTERS
CTRL, CHANNEL, BAND_OVR, PW_OVR = 0x00, 0x01, 0x02, 0x03
FLD_M, STATUS, LOL_COUNT = 0x06, 0x08, 0x0A

COLD_CYCLES = 2500   # 25 us, past the 15 us limit
SETTLED_CYCLES = 200  # a start ends early once locked this long

CONTROL_PORTS = ["band", "pw", "win", "p", "s", "sync", "fll_en", "ss_en", "dz_en", "vt_hold", "pd"]


# CLOSING THE LOOP

def read_controls(dut):
    values = {}
    for name in CONTROL_PORTS:
        value = getattr(dut, name).value
        if not value.is_resolvable:
            raise ValueError(f"pll_ctrl output {name} is unknown ({value})")
        values[name] = int(value)
    flags = {name: bool(values[name]) for name in ["sync", "fll_en", "ss_en", "dz_en", "vt_hold", "pd"]}
    return Controls(band=values["band"], pw=values["pw"], win=values["win"], p=values["p"], s=values["s"],
                    **flags)


def drive_status(dut, status):
    dut.wide.value = int(status.wide)
    dut.lead.value = int(status.lead)
    dut.vt_high.value = int(status.vt_high)
    dut.vt_low.value = int(status.vt_low)


async def close_loop(dut, loop, cycles, on_edge=None):
    """Step the loop at every ref_d rising edge and drive pll_ctrl's inputs from it.

    The controls are read 1 ns after the edge, where pll_ctrl's outputs have
    settled, and the status is held until the next edge samples it. A true return
    from on_edge(loop, dut) ends the loop early.
    """
    for _ in range(cycles):
        await RisingEdge(dut.ref_d)
        await Timer(1, unit="ns")
        drive_status(dut, loop.step(read_controls(dut)))
        if on_edge is not None and on_edge(loop, dut):
            return


async def write_register(dut, address, value):
    await FallingEdge(dut.ref_d)
    dut.addr.value = address
    dut.wdata.value = value
    dut.we.value = 1
    await FallingEdge(dut.ref_d)
    dut.we.value = 0
    dut.addr.value = STATUS


# COLD START

async def _one_cold_start(dut, params, case):
    dut.rst_n.value = 0
    dut.we.value = 0
    dut.addr.value = STATUS
    dut.wdata.value = 0
    drive_status(dut, Loop(params).status)
    for _ in range(3):
        await FallingEdge(dut.ref_d)

    loop = Loop(params, channel=case["channel"], divider_phase=case["divider_phase"], vtune=case.get("vtune"),
                ring_offset=case.get("ring_offset", 0.0))
    record = {name: [] for name in ["time", "fll_en", "sync", "band", "vt_hold", "lock", "lol", "phase_error",
                                    "vtune", "ring_hz", "wide"]}
    settled = [0]

    def on_edge(loop, dut):
        status = int(dut.rdata.value) if dut.rdata.value.is_resolvable else 0
        controls = loop.controls
        record["time"].append(loop.time - T_REF)
        record["fll_en"].append(int(controls.fll_en))
        record["sync"].append(int(controls.sync))
        record["band"].append(controls.band)
        record["vt_hold"].append(int(controls.vt_hold))
        record["lock"].append(status & 1)
        record["lol"].append((status >> 3) & 1)
        record["phase_error"].append(loop.phase_error)
        record["vtune"].append(loop.vtune)
        record["ring_hz"].append(loop.ring_hz)
        record["wide"].append(int(loop.status.wide))
        locked = not controls.fll_en and abs(loop.phase_error) <= measure.LOCK_PHASE_RAD
        settled[0] = settled[0] + 1 if locked else 0
        return settled[0] >= case.get("settled_cycles", SETTLED_CYCLES)

    # Reset is released at a falling edge, half a period before the first edge it counts.
    await FallingEdge(dut.ref_d)
    dut.rst_n.value = 1
    release = -T_REF / 2
    closing = cocotb.start_soon(close_loop(dut, loop, case.get("cycles", COLD_CYCLES), on_edge))

    # writes wait out the two-stage reset synchroniser
    for _ in range(2):
        await FallingEdge(dut.ref_d)
    for address, value in case.get("writes", []):
        await write_register(dut, address, value)
    await closing

    dut.addr.value = LOL_COUNT
    await Timer(1, unit="ns")
    lol_count = int(dut.rdata.value) if dut.rdata.value.is_resolvable else -1
    dut.addr.value = STATUS
    return {"case": case, "release": release, "record": record, "lol_count": lol_count}


@cocotb.test()
async def cold_start_cases(dut):
    """Cold starts listed in the file named by MODEL_COLD_START_CASES."""
    job = json.loads(Path(os.environ[CASES]).read_text())
    params = Parameters.from_json(job["params"])
    cocotb.start_soon(Clock(dut.ref_d, 10, unit="ns").start(start_high=False))
    results = []
    for case in job["cases"]:
        results.append(await _one_cold_start(dut, params, case))
    Path(os.environ[RESULTS]).write_text(json.dumps(results))


def cold_starts(params, cases, folder, sources=None):
    """Run cold starts of pll_ctrl around the model in one Icarus run, and return one result a case.

    Each case is a dict with channel, divider_phase and optionally vtune,
    ring_offset, cycles and writes (register address and value pairs written
    after reset). sources replaces the RTL files of pll_ctrl.
    """
    from cocotb_tools.runner import get_results, get_runner

    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    job = folder / "cases.json"
    job.write_text(json.dumps({"params": params.to_json(), "cases": list(cases)}))
    output = folder / "results.json"

    runner = get_runner("icarus")
    sources = sources or [ROOT / path for path in RTL]
    runner.build(sources=sources, hdl_toplevel="pll_ctrl", build_dir=folder,
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    # The runner exits when a cocotb test fails, so that is turned back into an error.
    failure = RuntimeError(f"the cold-start simulation failed, see {folder / 'sim.log'}")
    try:
        xml = runner.test(hdl_toplevel="pll_ctrl", test_module="model.closure", test_dir=ROOT, build_dir=folder,
                          results_xml=str(folder / "results.xml"), seed=1, log_file=folder / "sim.log",
                          extra_env={CASES: str(job), RESULTS: str(output)})
    except SystemExit:
        raise failure from None
    total, failed = get_results(xml)
    if total != 1 or failed or not output.is_file():
        raise failure

    results = json.loads(output.read_text())
    for result in results:
        record = result["record"]
        result["lock_time_us"] = measure.lock_time_us(record["time"], record["fll_en"], record["phase_error"],
                                                      result["release"], hold=result["case"].get(
                                                          "settled_cycles", SETTLED_CYCLES), missing=None)
        result["relocks"] = measure.relock_events(record["fll_en"], record["sync"])
    return results


def cold_start(params, channel, divider_phase, folder=None, **case):
    """One cold start: its lock time in us (None if it never locked) and its record.

    With vtune left out the loop filter starts discharged, at 0 V.
    """
    if folder is None:
        folder = ROOT / "build" / "cold_start" / f"k{channel}_{divider_phase:.3f}"
    return cold_starts(params, [dict(channel=channel, divider_phase=divider_phase, **case)], folder)[0]
