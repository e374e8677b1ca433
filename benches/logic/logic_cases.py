import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model import corners, measure
from model.closure import close_loop, drive_status, write_register
from model.edge import Loop, Status
from model.params import T_REF, VTUNE_WINDOW, channel_hz

RESULTS = "LOGIC_RESULTS"

# REGISTERS
CTRL, CHANNEL, BAND_OVR, PW_OVR = 0x00, 0x01, 0x02, 0x03
WIN_L, WIN_U, FLD_M, FLD_K = 0x04, 0x05, 0x06, 0x07
STATUS, BAND, LOL_COUNT, START = 0x08, 0x09, 0x0A, 0x0B
PW_TABLE = 0x10

LOCK_LIMIT_US = 15.0         # the specification's lock time
START_CYCLES = 2000          # 20 us, past the lock limit
HOLD_CYCLES = 200            # locked edges that end a start
WRONG_HARMONIC_CYCLES = 64   # 4K, time allowed to flag a wrong-harmonic lock
PHASES = [index / 8 for index in range(8)]


class Checks:
    """Named checks of one case, written to the results file as they are made."""

    def __init__(self, case):
        self.case = case
        self.failed = []

    def __call__(self, name, passed, detail=""):
        passed = bool(passed)
        entry = {"case": self.case, "check": name, "passed": passed, "detail": str(detail)}
        with open(os.environ[RESULTS], "a") as results:
            results.write(json.dumps(entry) + "\n")
        if not passed:
            self.failed.append(f"{name} ({detail})")
            cocotb.log.warning(f"{self.case}: {name} failed: {detail}")
        return passed


def finish(*cases):
    """Fail the test once every case has run, so one failed case does not hide the next."""
    failed = [f"{checks.case}: {name}" for checks in cases for name in checks.failed]
    if failed:
        raise AssertionError("checks failed: " + "; ".join(failed))


def parameters(name, checks):
    params = getattr(corners, name, None)
    checks(f"parameters {name} exist in model.corners", params is not None, "" if params else "missing")
    return params


# BENCH AROUND ONE LOOP

class Bench:
    """pll_ctrl closed around one edge-by-edge loop, with a record of every REF_D edge."""

    def __init__(self, dut, params, channel, divider_phase=0.0, vtune=None, ring_offset=0.0):
        self.dut = dut
        self.params = params
        self.loop_args = dict(channel=channel, divider_phase=divider_phase, vtune=vtune,
                              ring_offset=ring_offset)
        self.loop = None
        self.record = {name: [] for name in ("time", "fll_en", "sync", "ss_en", "dz_en", "vt_hold",
                                             "pd", "band", "pw", "phase", "phase_error", "vtune", "wide")}
        self.release = -T_REF / 2
        self.stop = None

    async def reset(self):
        """Reset with the model idle, then release it half a period before the first edge it counts."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        drive_status(dut, Status(False, False, False, False))
        for _ in range(3):
            await FallingEdge(dut.ref_d)
        self.loop = Loop(self.params, **self.loop_args)
        await FallingEdge(dut.ref_d)
        dut.rst_n.value = 1

    def _edge(self, loop, dut):
        controls = loop.controls
        record = self.record
        record["time"].append(loop.time - T_REF)
        for name in ("fll_en", "sync", "ss_en", "dz_en", "vt_hold", "pd"):
            record[name].append(int(getattr(controls, name)))
        record["band"].append(controls.band)
        record["pw"].append(controls.pw)
        record["phase"].append(loop.phase)
        record["phase_error"].append(loop.phase_error)
        record["vtune"].append(loop.vtune)
        record["wide"].append(int(loop.status.wide))
        return self.stop is not None and self.stop(self)

    async def run(self, cycles, stop=None):
        """Step the loop for cycles edges, or until stop(bench) holds after an edge."""
        self.stop = stop
        await close_loop(self.dut, self.loop, cycles, self._edge)
        self.stop = None

    def start(self, cycles, stop=None):
        return cocotb.start_soon(self.run(cycles, stop))

    async def write(self, address, value):
        await write_register(self.dut, address, value)

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_d)
        dut.addr.value = address
        await Timer(1, unit="ns")
        value = dut.rdata.value
        dut.addr.value = STATUS
        return int(value) if value.is_resolvable else -1

    # RECORD

    def edges(self):
        return len(self.record["time"])

    def locked_for(self, cycles, since=0):
        """True once the last cycles edges, all from since on, were locked: FLL_EN low and the
        phase within bound."""
        record = self.record
        if len(record["time"]) - since < cycles:
            return False
        return all(record["fll_en"][-index] == 0
                   and abs(record["phase_error"][-index]) <= measure.LOCK_PHASE_RAD
                   for index in range(1, cycles + 1))

    def lock_time_us(self, since=None):
        record = self.record
        first = 0 if since is None else since
        start = self.release if since is None else record["time"][since]
        return measure.lock_time_us(record["time"][first:], record["fll_en"][first:],
                                    record["phase_error"][first:], start, hold=HOLD_CYCLES,
                                    missing=None)

    def mean_error(self, cycles=100):
        """Relative error of the ring's mean frequency against the channel over the last cycles edges."""
        phase = self.record["phase"]
        half_cycles = (phase[-1] - phase[-1 - cycles]) / cycles
        return half_cycles / self.loop.channel - 1

    def relocks(self, since=0):
        return measure.relock_events(self.record["fll_en"][since:], self.record["sync"][since:])


def until_locked(since=0):
    return lambda bench: bench.locked_for(HOLD_CYCLES, since)


async def cold_start(bench, writes=(), cycles=START_CYCLES):
    """Reset, write the registers while the start wait runs, and step until locked."""
    await bench.reset()
    task = bench.start(cycles, until_locked())
    for _ in range(2):
        await FallingEdge(bench.dut.ref_d)
    for address, value in writes:
        await bench.write(address, value)
    await task


async def check_locked(bench, checks, channel, since=None):
    """The usual expectations of a start that should lock: time, no loss of lock, band, PW."""
    lock_time_us = bench.lock_time_us(since)
    checks("locks within 15 us", lock_time_us is not None and lock_time_us <= LOCK_LIMIT_US,
           "never" if lock_time_us is None else f"{lock_time_us:.2f} us")
    relocks = bench.relocks(since or 0)
    checks("no FLL_EN rise after the handoff", relocks == 0, f"{relocks} rises")
    lol_count = await bench.read(LOL_COUNT)
    status = await bench.read(STATUS)
    checks("LOL_COUNT stays 0", lol_count == 0, f"LOL_COUNT = {lol_count}")
    checks("STATUS shows lock and no loss of lock or failure", status & 0x0F == 0x01,
           f"STATUS = {status:#04x}")
    vtune = bench.loop.vtune
    low, high = VTUNE_WINDOW
    checks("VTUNE inside the window at lock", low <= vtune <= high, f"{vtune:.3f} V")
    error = bench.mean_error()
    checks("mean ring frequency on the channel", abs(error) < 1e-4, f"{100 * error:.4f} %")
    band = bench.record["band"][-1]
    entry = await bench.read(PW_TABLE + band)
    checks("PW follows PW_TABLE[BAND]", bench.record["pw"][-1] == entry,
           f"PW {bench.record['pw'][-1]}, table {entry}")


def start_clock(dut):
    Clock(dut.ref_d, 10, unit="ns").start(start_high=False)


# COLD STARTS

@cocotb.test()
async def cold_start_every_channel(dut):
    """Every channel locks from a discharged filter within 15 us with no loss-of-lock event."""
    start_clock(dut)
    cases = []
    for channel in range(8, 16):
        checks = Checks(f"cold_start_k{channel}")
        cases.append(checks)
        phase = PHASES[(channel * 3) % 8]
        bench = Bench(dut, corners.TYPICAL, channel, divider_phase=phase)
        await cold_start(bench, writes=[(CHANNEL, channel)])
        await check_locked(bench, checks, channel)
    finish(*cases)


@cocotb.test()
async def band_centre_offsets(dut):
    """k = 15 with the band centre 2.7 % slow and 2 % fast, over eight divider phases."""
    start_clock(dut)
    params = corners.TYPICAL
    centre = params.ring_hz(params.band_for(15), params.vmid_v)
    cases = []
    for offset_pct in (-2.7, 2.0):
        ring_offset = channel_hz(15) * (1 + offset_pct / 100) / centre - 1
        for phase in PHASES:
            checks = Checks(f"k15_centre_{offset_pct:+.1f}pct_phase_{phase:.3f}")
            cases.append(checks)
            bench = Bench(dut, params, 15, divider_phase=phase, ring_offset=ring_offset)
            await cold_start(bench, writes=[(CHANNEL, 15)])
            await check_locked(bench, checks, 15)
    finish(*cases)


@cocotb.test()
async def fast_corner_band_0(dut):
    """k = 8 at the fast corner, where only band 0 holds the channel: the search must test it."""
    start_clock(dut)
    checks = Checks("k8_fast_band_0")
    params = parameters("FAST", checks)
    if params is not None:
        bench = Bench(dut, params, 8, divider_phase=0.4)
        await cold_start(bench, writes=[(CHANNEL, 8)])
        await check_locked(bench, checks, 8)
        checks("band 0 chosen", bench.record["band"][-1] == 0, f"band {bench.record['band'][-1]}")
    finish(checks)


@cocotb.test()
async def slow_corner_long_fld(dut):
    """FLD_M = 128 at the slow corner: the acquisition timer must not fire while the FLD counts."""
    start_clock(dut)
    checks = Checks("k15_slow_fld_m_128")
    params = parameters("SLOW", checks)
    if params is not None:
        bench = Bench(dut, params, 15, divider_phase=0.7)
        await cold_start(bench, writes=[(FLD_M, 128), (CHANNEL, 15)])
        await check_locked(bench, checks, 15)
        record = bench.record
        search_end = max(index for index, hold in enumerate(record["vt_hold"]) if hold) + 1
        steps = sum(record["sync"][search_end + 1:])
        checks("no band step or restart during acquisition", steps == 0, f"{steps} SYNC pulses")
    finish(checks)


# SEARCH FAILURE

@cocotb.test()
async def unreachable_channel(dut):
    """A channel beyond the last band: failure in STATUS, then FLL-only held at that band."""
    start_clock(dut)
    params = corners.TYPICAL
    # every band 45 % slow misses 3.0 GHz, and every band 70 % fast misses 1.6 GHz
    cases = []
    for channel, ring_offset, edge_band in ((15, -0.45, 15), (8, 0.70, 0)):
        checks = Checks(f"unreachable_k{channel}")
        cases.append(checks)
        bench = Bench(dut, params, channel, divider_phase=0.2, ring_offset=ring_offset)
        await bench.reset()
        entered = []

        def fll_only_at_edge(bench):
            record = bench.record
            if (record["fll_en"][-1] and not record["ss_en"][-1] and not record["dz_en"][-1]
                    and not record["vt_hold"][-1] and record["band"][-1] == edge_band):
                entered.append(bench.edges())
            return bool(entered)

        task = bench.start(START_CYCLES, fll_only_at_edge)
        for _ in range(2):
            await FallingEdge(dut.ref_d)
        await bench.write(CHANNEL, channel)
        await task
        checks("FLL-only entered at the edge band", entered, f"band {bench.record['band'][-1]}")
        status = await bench.read(STATUS)
        checks("STATUS shows the search failure", status & 0x04, f"STATUS = {status:#04x}")
        held_from = bench.edges()
        await bench.run(300)
        record = bench.record
        held = all(record["fll_en"][index] and not record["ss_en"][index] and not record["dz_en"][index]
                   and not record["sync"][index] and record["band"][index] == edge_band
                   for index in range(held_from, bench.edges()))
        checks("FLL-only held for 300 cycles", held)
        status = await bench.read(STATUS)
        checks("failure still shown", status & 0x07 == 0x06, f"STATUS = {status:#04x}")
    finish(*cases)


# WRONG HARMONIC

@cocotb.test()
async def wrong_harmonic(dut):
    """A core loop pulled onto a wrong harmonic must be caught as loss of lock and the FLL restored."""
    start_clock(dut)
    params = corners.TYPICAL
    cases = []
    for channel, ring_hz, name in ((8, 1.4e9, "k8_harmonic_7"), (8, 1.8e9, "k8_harmonic_9"),
                                   (15, 0.85 * channel_hz(15), "k15_15pct_slow")):
        checks = Checks(name)
        cases.append(checks)
        band = params.band_for(channel)
        vtune = params.lock_vtune(band, channel_hz(channel))
        bench = Bench(dut, params, channel, divider_phase=0.5, vtune=vtune)
        await cold_start(bench, writes=[(BAND_OVR, 0x80 | band), (START, 0), (CHANNEL, channel)])
        locked = bench.locked_for(HOLD_CYCLES)
        checks("locked on the channel before the ring is pulled", locked)
        if locked:
            bench.loop.force_ring_hz = ring_hz
            pulled = bench.edges()
            await bench.run(WRONG_HARMONIC_CYCLES, lambda bench: bench.record["fll_en"][-1] == 1)
            restored = bench.record["fll_en"][-1] == 1
            checks("FLL_EN restored within 4K cycles", restored, f"after {bench.edges() - pulled} cycles")
            status = await bench.read(STATUS)
            lol_count = await bench.read(LOL_COUNT)
            checks("sticky loss-of-lock flag set", status & 0x08, f"STATUS = {status:#04x}")
            checks("lock cleared in STATUS", not status & 0x01, f"STATUS = {status:#04x}")
            checks("loss of lock counted", lol_count >= 1, f"LOL_COUNT = {lol_count}")
    finish(*cases)


# MODES

@cocotb.test()
async def channel_change(dut):
    """A write to CHANNEL restarts: new divider, band search, and lock at the new channel."""
    start_clock(dut)
    params = corners.TYPICAL
    checks = Checks("channel_change_12_to_9")
    bench = Bench(dut, params, 12, divider_phase=0.6)
    await cold_start(bench, writes=[(CHANNEL, 12)])
    checks("locked at k = 12", bench.lock_time_us() is not None, bench.lock_time_us())
    marks = {}
    task = bench.start(START_CYCLES, lambda bench: "change" in marks
                       and bench.locked_for(HOLD_CYCLES, marks["change"]))
    await bench.write(CHANNEL, 9)
    bench.loop.channel = 9
    change = marks["change"] = bench.edges()
    checks("P and S follow the channel", (int(dut.p.value), int(dut.s.value)) == (4, 1),
           f"P {int(dut.p.value)}, S {int(dut.s.value)}")
    await task
    record = bench.record
    checks("SYNC at the write", record["sync"][change - 1] == 1)
    checks("band search ran with VTUNE held", any(record["vt_hold"][change:]))
    checks("new band differs", record["band"][-1] != record["band"][change - 2],
           f"band {record['band'][change - 2]} to {record['band'][-1]}")
    await check_locked(bench, checks, 9, since=change)
    finish(checks)


@cocotb.test()
async def power_down_and_back(dut):
    """Power-down stops everything and keeps the registers; leaving it runs the whole start again."""
    start_clock(dut)
    params = corners.TYPICAL
    checks = Checks("power_down")
    bench = Bench(dut, params, 14, divider_phase=0.1)
    await cold_start(bench, writes=[(CHANNEL, 14), (FLD_K, 6), (START, 50)])
    checks("locked at k = 14", bench.lock_time_us() is not None, bench.lock_time_us())
    task = bench.start(100)
    await bench.write(CTRL, 0x02)
    down = bench.edges()
    await task
    record = bench.record
    quiet = all(record["pd"][index] and not record["fll_en"][index] and not record["ss_en"][index]
                and not record["dz_en"][index] for index in range(down + 1, bench.edges()))
    checks("PD high and every enable low", quiet)
    checks("ring stopped", bench.loop.ring_hz == 0, f"{bench.loop.ring_hz} Hz")
    kept = [(address, await bench.read(address)) for address in (CHANNEL, FLD_K, START)]
    checks("registers kept", kept == [(CHANNEL, 14), (FLD_K, 6), (START, 50)], kept)
    marks = {}
    task = bench.start(START_CYCLES, lambda bench: "back" in marks
                       and bench.locked_for(HOLD_CYCLES, marks["back"]))
    await bench.write(CTRL, 0x00)
    back = marks["back"] = bench.edges()
    await task
    record = bench.record
    wait = next((index for index in range(back, bench.edges()) if not record["sync"][index]), None)
    checks("start wait of START cycles before the search", wait is not None and 49 <= wait - back <= 52,
           f"{None if wait is None else wait - back} cycles")
    await check_locked(bench, checks, 14, since=back)
    finish(checks)


@cocotb.test()
async def fll_only(dut):
    """FLL-only mode: the search runs, then the divider loop alone holds the channel."""
    start_clock(dut)
    params = corners.TYPICAL
    checks = Checks("fll_only_k11")
    bench = Bench(dut, params, 11, divider_phase=0.8)
    await bench.reset()
    task = bench.start(1500)
    for _ in range(2):
        await FallingEdge(dut.ref_d)
    await bench.write(CTRL, 0x01)
    await bench.write(CHANNEL, 11)
    await task
    record = bench.record
    search_end = max(index for index, hold in enumerate(record["vt_hold"]) if hold) + 1
    held = all(record["fll_en"][index] and not record["ss_en"][index] and not record["dz_en"][index]
               for index in range(search_end + 1, bench.edges()))
    checks("FLL_EN high, SS_EN and DZ_EN low after the search", held)
    error = bench.mean_error()
    checks("mean ring frequency on the channel", abs(error) < 1e-4, f"{100 * error:.4f} %")
    wide = sum(record["wide"][-100:])
    checks("no WIDE in the last 100 cycles", wide == 0, f"{wide} cycles")
    status = await bench.read(STATUS)
    checks("STATUS shows FLL_EN, no lock and no failure", status & 0x07 == 0x02, f"STATUS = {status:#04x}")
    finish(checks)


# REGISTERS

READ_WRITE = {
    CTRL: [(0x01, 0x01), (0x00, 0x00)],
    CHANNEL: [(k, k) for k in range(8, 16)],
    BAND_OVR: [(0xFF, 0x8F), (0x05, 0x05), (0x00, 0x00)],
    PW_OVR: [(0xFF, 0x8F), (0x03, 0x03), (0x00, 0x00)],
    WIN_L: [(0xFF, 0x0F), (0x07, 0x07)],
    WIN_U: [(0xFF, 0x0F), (0x0C, 0x0C)],
    FLD_M: [(0xFF, 0xFF), (0x10, 0x10)],
    FLD_K: [(0xFF, 0x0F), (0x03, 0x03)],
    START: [(0xFF, 0xFF), (0x00, 0x00)],
}


@cocotb.test()
async def every_register(dut):
    """Every register written and read back; read-only and unused addresses ignore writes."""
    start_clock(dut)
    checks = Checks("registers")
    bench = Bench(dut, corners.TYPICAL, 8)
    await bench.reset()
    for _ in range(2):
        await FallingEdge(dut.ref_d)
    for address, pairs in READ_WRITE.items():
        for written, expected in pairs:
            await bench.write(address, written)
            value = await bench.read(address)
            checks(f"{address:#04x} reads {expected:#04x} after {written:#04x}", value == expected,
                   f"read {value:#04x}")
    for index in range(16):
        await bench.write(PW_TABLE + index, 0xA0 | (15 - index))
    table = [await bench.read(PW_TABLE + index) for index in range(16)]
    checks("PW_TABLE holds sixteen entries", table == list(range(15, -1, -1)), table)
    for address in (STATUS, BAND, LOL_COUNT, 0x0C, 0x0F):
        before = await bench.read(address)
        await bench.write(address, 0x55)
        after = await bench.read(address)
        checks(f"{address:#04x} ignores a write", after == before, f"{before:#04x} then {after:#04x}")
    await bench.write(BAND_OVR, 0x80 | 9)
    pw = int(dut.pw.value)
    checks("PW = PW_TABLE[BAND]", pw == 15 - 9, f"PW {pw}")
    await bench.write(PW_OVR, 0x80 | 2)
    checks("PW_OVR wins", int(dut.pw.value) == 2, f"PW {int(dut.pw.value)}")
    finish(checks)
