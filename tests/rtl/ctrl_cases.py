import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

CTRL, CHANNEL, BAND_OVR, PW_OVR = 0x00, 0x01, 0x02, 0x03
WIN_L, WIN_U, FLD_M, FLD_K = 0x04, 0x05, 0x06, 0x07
STATUS, BAND, LOL_COUNT, START = 0x08, 0x09, 0x0A, 0x0B
PW_TABLE = 0x10

RESET_VALUES = {
    CTRL: 0x00, CHANNEL: 0x08, BAND_OVR: 0x00, PW_OVR: 0x00, WIN_L: 0x07, WIN_U: 0x0B,
    FLD_M: 160, FLD_K: 8, STATUS: 0x00, BAND: 0x08, LOL_COUNT: 0x00, START: 100,
}

# written value, read-back value
READ_WRITE = {
    CTRL: [(0x01, 0x01), (0x81, 0x01), (0x00, 0x00)],
    CHANNEL: [(k, k) for k in range(8, 16)],
    BAND_OVR: [(0xFF, 0x8F), (0x05, 0x05), (0x8A, 0x8A), (0x00, 0x00)],
    PW_OVR: [(0xFF, 0x8F), (0x03, 0x03), (0x8C, 0x8C), (0x00, 0x00)],
    WIN_L: [(0xFF, 0x0F), (0x07, 0x07), (0x04, 0x04)],
    WIN_U: [(0xFF, 0x0F), (0x0C, 0x0C), (0x0A, 0x0A)],
    FLD_M: [(0xFF, 0xFF), (0x10, 0x10), (0xC8, 0xC8)],
    FLD_K: [(0xFF, 0x0F), (0x03, 0x03), (0x08, 0x08)],
    START: [(0xFF, 0xFF), (0x00, 0x00), (0x64, 0x64)],
}

OUTPUTS = ["rdata", "band", "pw", "win", "p", "s", "sync", "fll_en", "ss_en", "dz_en",
           "vt_hold", "pd"]

# Cycles of one band-search decision, SYNC edge included
DECISION = 66
SEARCH_LONGEST = 5 * DECISION
TREF = 10e-9


def listed_pw_table():
    """PW_TABLE reset codes in the order pll_ctrl.sv lists them, band 0 first."""
    text = (Path(__file__).resolve().parents[2] / "rtl" / "pll_ctrl.sv").read_text()
    match = re.search(r"localparam logic \[63:0\] PW_TABLE = \{([^}]*)\}", text)
    assert match, "PW_TABLE reset values not found"
    return [int(word.split("'d")[1]) for word in match.group(1).split(",")]


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


def bit(dut, name):
    return int(getattr(dut, name).value)


def enables(dut):
    return tuple(bit(dut, name) for name in ("fll_en", "ss_en", "dz_en", "vt_hold", "pd"))


async def start(dut, start_cycles=None):
    """Start the reference, then reset."""
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    Clock(dut.ref_d, 10, unit="ns").start(start_high=False)
    await reset(dut, start_cycles)


async def reset(dut, start_cycles=None):
    """Hold reset for three edges and return at the first falling edge with reset released.

    The start wait counts from the next rising edge, and a START value given here is written
    in that cycle.
    """
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    for name in ("wide", "lead", "vt_high", "vt_low"):
        getattr(dut, name).value = 0
    for _ in range(3):
        await RisingEdge(dut.ref_d)
    await FallingEdge(dut.ref_d)
    dut.rst_n.value = 1
    for _ in range(2):
        await FallingEdge(dut.ref_d)
    if start_cycles is not None:
        await write(dut, START, start_cycles)


async def write(dut, address, value):
    dut.addr.value = address
    dut.wdata.value = value
    dut.we.value = 1
    await FallingEdge(dut.ref_d)
    dut.we.value = 0


async def read(dut, address):
    dut.addr.value = address
    await Timer(1, unit="ns")
    return int(dut.rdata.value)


async def cycle(dut, wide=0, lead=None):
    """Present WIDE (and LEAD) for one reference cycle and return FLL_EN after the sampling edge."""
    dut.wide.value = wide
    if lead is not None:
        dut.lead.value = lead
    await RisingEdge(dut.ref_d)
    await ReadOnly()
    fll_en = bit(dut, "fll_en")
    await FallingEdge(dut.ref_d)
    return fll_en


async def until(dut, condition, limit):
    """Wait at falling edges until condition(dut) holds; return the cycles spent."""
    for cycles in range(limit + 1):
        if condition(dut):
            return cycles
        await FallingEdge(dut.ref_d)
    raise AssertionError(f"condition not met within {limit} cycles")


class BandResponder:
    """Drives WIDE and LEAD as a ring whose band b is (b - centre) * spacing off the channel.

    The time error grows by the frequency error each cycle from the last SYNC, and WIDE is set
    once it passes the window. This stands in for the analog side in unit tests only.
    """

    def __init__(self, dut, centre, spacing=0.09, window=1.3e-9):
        self.dut = dut
        self.centre = centre
        self.spacing = spacing
        self.window = window
        self.since_sync = 0
        self.running = True

    def error(self, band):
        return (band - self.centre) * self.spacing

    async def run(self):
        dut = self.dut
        while self.running:
            await RisingEdge(dut.ref_d)
            await ReadOnly()
            self.since_sync = 0 if bit(dut, "sync") else self.since_sync + 1
            error = self.error(bit(dut, "band"))
            await FallingEdge(dut.ref_d)
            if self.running:
                dut.lead.value = int(error < 0)
                dut.wide.value = int(self.since_sync * abs(error) * TREF > self.window)


async def search(dut, centre, spacing=0.09):
    """Run one band search against a BandResponder and return (band, cycles, SYNC pulses)."""
    responder = BandResponder(dut, centre, spacing)
    cocotb.start_soon(responder.run())
    pulses = 0
    cycles = 0
    while True:
        await FallingEdge(dut.ref_d)
        pulses += bit(dut, "sync")
        cycles += 1
        if int(dut.rdata.value) >> 6 == 2:
            break
        assert enables(dut)[:2] == (0, 0)
        assert bit(dut, "vt_hold") == 1
        assert cycles <= SEARCH_LONGEST
    responder.running = False
    dut.wide.value = 0
    dut.lead.value = 0
    await FallingEdge(dut.ref_d)
    return bit(dut, "band"), cycles, pulses


async def searched(dut, centre=5.2):
    """Reset, skip the start wait, and finish the band search; return the band."""
    await start(dut, start_cycles=0)
    dut.addr.value = STATUS
    band, _, _ = await search(dut, centre)
    return band


async def hand_off(dut, quiet_limit=16):
    await write(dut, FLD_M, quiet_limit)
    for _ in range(quiet_limit + 4):
        if await cycle(dut, 0) == 0:
            break
    assert bit(dut, "fll_en") == 0
    assert (await read(dut, STATUS)) & 0xC1 == 0xC1


# RESET AND REGISTERS

@cocotb.test()
async def no_unknown_output_in_or_after_reset(dut):
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    for name in ("wide", "lead", "vt_high", "vt_low"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")
    assert unknown_outputs(dut) == [], "unknown before the first clock"
    assert bit(dut, "sync") == 1
    await start(dut)
    assert unknown_outputs(dut) == []
    for address in range(32):
        await read(dut, address)
        assert unknown_outputs(dut) == [], f"unknown with ADDR = {address:#04x}"


@cocotb.test()
async def reset_values(dut):
    await start(dut)
    for address, value in RESET_VALUES.items():
        assert await read(dut, address) == value, f"register {address:#04x}"
    table = listed_pw_table()
    assert len(table) == 16
    for index in range(16):
        assert await read(dut, PW_TABLE + index) == table[index]
    for address in range(0x0C, 0x10):
        assert await read(dut, address) == 0
    assert bit(dut, "band") == 8
    assert bit(dut, "pw") == table[8]
    assert bit(dut, "win") == RESET_VALUES[WIN_L]
    assert (bit(dut, "p"), bit(dut, "s")) == (4, 0)
    assert enables(dut) == (0, 0, 1, 1, 0)
    assert bit(dut, "sync") == 1


@cocotb.test()
async def write_and_read_every_register(dut):
    await start(dut)
    for address, pairs in READ_WRITE.items():
        for written, expected in pairs:
            await write(dut, address, written)
            assert await read(dut, address) == expected, f"{written:#04x} to {address:#04x}"
    for index in range(16):
        await write(dut, PW_TABLE + index, 0xF0 | (15 - index))
    for index in range(16):
        assert await read(dut, PW_TABLE + index) == 15 - index
    for address in (STATUS, BAND, LOL_COUNT):
        before = await read(dut, address)
        await write(dut, address, 0x55)
        assert await read(dut, address) == before
    for address in range(0x0C, 0x10):
        await write(dut, address, 0x5A)
        assert await read(dut, address) == 0


@cocotb.test()
async def channel_sets_divider(dut):
    await start(dut)
    for k in range(8, 16):
        await write(dut, CHANNEL, k)
        p, s = bit(dut, "p"), bit(dut, "s")
        assert (p, s) == (k // 2, k % 2)
        assert 2 * p + s == k


@cocotb.test()
async def band_and_pw_codes(dut):
    await start(dut)
    for index in range(16):
        await write(dut, PW_TABLE + index, index ^ 0x5)
    await write(dut, BAND_OVR, 0x80 | 11)
    assert bit(dut, "band") == 11
    assert await read(dut, BAND) == 11
    assert bit(dut, "pw") == 11 ^ 0x5
    await write(dut, PW_OVR, 0x80 | 13)
    assert bit(dut, "pw") == 13
    await write(dut, PW_OVR, 13)
    assert bit(dut, "pw") == 11 ^ 0x5
    await write(dut, BAND_OVR, 11)
    assert bit(dut, "band") == 8
    assert bit(dut, "pw") == 8 ^ 0x5


# SEQUENCER

@cocotb.test()
async def start_wait_counts_start_register(dut):
    await start(dut)
    dut.addr.value = STATUS
    held = await until(dut, lambda d: int(d.rdata.value) >> 6 == 1, 200)
    assert held == 100
    assert bit(dut, "vt_hold") == 1
    await reset(dut, start_cycles=20)
    assert (await read(dut, STATUS)) >> 6 == 0
    held = await until(dut, lambda d: int(d.rdata.value) >> 6 == 1, 200)
    # the write took the first cycle of the wait
    assert held + 1 == 20
    await reset(dut)
    for _ in range(10):
        await FallingEdge(dut.ref_d)
    assert (await read(dut, STATUS)) >> 6 == 0
    assert bit(dut, "sync") == 1
    await write(dut, START, 0)
    assert (await read(dut, STATUS)) >> 6 == 1


@cocotb.test()
async def restart_during_start_wait_waits(dut):
    await start(dut, start_cycles=40)
    await write(dut, CHANNEL, 12)
    await write(dut, CTRL, 0x80)
    assert (await read(dut, STATUS)) >> 6 == 0
    assert bit(dut, "sync") == 1
    held = await until(dut, lambda d: int(d.rdata.value) >> 6 == 1, 100)
    assert held > 30


@cocotb.test()
async def search_finds_every_band(dut):
    await start(dut)
    for centre in [0.3, 2.4, 5.6, 7.45, 8.6, 12.1, 14.7, 15.2]:
        band, cycles, pulses = await _search_from_reset(dut, centre)
        assert band == min(15, max(0, round(centre))), f"centre {centre}, band {band}"
        assert cycles <= SEARCH_LONGEST
        # four more decisions and the start of acquisition
        assert pulses == 5


@cocotb.test()
async def search_tests_bands_0_and_15(dut):
    await start(dut)
    for centre, expected in [(-0.8, 0), (-3.0, 0), (0.45, 0), (0.55, 1), (14.45, 14),
                             (14.55, 15), (15.8, 15), (18.0, 15)]:
        band, _, _ = await _search_from_reset(dut, centre)
        assert band == expected, f"centre {centre}"


async def _search_from_reset(dut, centre):
    await reset(dut, start_cycles=0)
    dut.addr.value = STATUS
    return await search(dut, centre)


@cocotb.test()
async def search_outputs_and_decision_timing(dut):
    await start(dut, start_cycles=0)
    dut.addr.value = STATUS
    responder = BandResponder(dut, 5.2)
    cocotb.start_soon(responder.run())
    bands = []
    sync_cycles = []
    for index in range(SEARCH_LONGEST + 4):
        if bit(dut, "sync"):
            sync_cycles.append(index)
            bands.append(bit(dut, "band"))
        await FallingEdge(dut.ref_d)
    responder.running = False
    assert bands == [8, 4, 6, 5, 6, 5]
    spacing = [b - a for a, b in zip(sync_cycles, sync_cycles[1:])]
    assert spacing[:4] == [DECISION] * 4
    assert spacing[4] < DECISION
    assert bit(dut, "band") == 5
    assert enables(dut) == (1, 1, 1, 0, 0)


@cocotb.test()
async def band_override_skips_search(dut):
    await start(dut, start_cycles=0)
    await write(dut, BAND_OVR, 0x80 | 3)
    await write(dut, CHANNEL, 11)
    assert bit(dut, "sync") == 1
    assert enables(dut) == (1, 1, 1, 0, 0)
    assert bit(dut, "band") == 3
    await FallingEdge(dut.ref_d)
    assert bit(dut, "sync") == 0
    assert (await read(dut, STATUS)) >> 6 == 2


# ACQUISITION

@cocotb.test()
async def rail_steps_band_after_32_cycles(dut):
    band = await searched(dut, centre=5.2)
    assert band == 5
    dut.vt_high.value = 1
    for _ in range(2 + 31):
        await FallingEdge(dut.ref_d)
        assert bit(dut, "band") == 5
    await FallingEdge(dut.ref_d)
    assert bit(dut, "band") == 6
    assert bit(dut, "sync") == 1
    dut.vt_high.value = 0
    dut.vt_low.value = 1
    for _ in range(2 + 31):
        await FallingEdge(dut.ref_d)
    dut.vt_low.value = 0
    await FallingEdge(dut.ref_d)
    assert bit(dut, "band") == 5
    assert bit(dut, "fll_en") == 1


@cocotb.test()
async def band_override_holds_the_band(dut):
    await start(dut, start_cycles=0)
    await write(dut, BAND_OVR, 0x80 | 15)
    await write(dut, CTRL, 0x80)
    dut.vt_high.value = 1
    for _ in range(400):
        await cycle(dut, 1, 1)
    assert bit(dut, "band") == 15
    assert (await read(dut, STATUS)) & 0x04 == 0
    assert enables(dut) == (1, 1, 1, 0, 0)


@cocotb.test()
async def fll_only_steps_on_rail_but_not_on_timer(dut):
    await searched(dut, centre=5.2)
    await write(dut, CTRL, 0x01)
    for _ in range(400):
        assert await cycle(dut, 1, 1) == 1
    assert bit(dut, "band") == 5
    dut.vt_low.value = 1
    for _ in range(2 + 32):
        await FallingEdge(dut.ref_d)
    assert bit(dut, "band") == 4
    assert enables(dut) == (1, 0, 0, 0, 0)


@cocotb.test()
async def short_rail_does_not_step(dut):
    await searched(dut, centre=5.2)
    for _ in range(3):
        dut.vt_low.value = 1
        for _ in range(31):
            await FallingEdge(dut.ref_d)
        dut.vt_low.value = 0
        await FallingEdge(dut.ref_d)
    for _ in range(3):
        await FallingEdge(dut.ref_d)
    assert bit(dut, "band") == 5


@cocotb.test()
async def timeout_steps_band_by_lead(dut):
    await searched(dut, centre=5.2)
    for lead, expected in ((1, 6), (0, 5)):
        for index in range(299):
            assert await cycle(dut, 1, lead) == 1
            assert bit(dut, "band") == expected - (1 if lead else -1), f"stepped at {index}"
        await cycle(dut, 1, lead)
        assert bit(dut, "band") == expected
        assert bit(dut, "sync") == 1


@cocotb.test()
async def timer_held_while_fld_counts(dut):
    await searched(dut, centre=5.2)
    await write(dut, FLD_M, 128)
    for _ in range(6):
        for _ in range(100):
            assert await cycle(dut, 0) == 1
        assert await cycle(dut, 1, 1) == 1
    assert bit(dut, "band") == 5
    for _ in range(127):
        assert await cycle(dut, 0) == 1
    assert await cycle(dut, 0) == 0


@cocotb.test()
async def failure_only_past_band_15(dut):
    await searched(dut, centre=15.6)
    assert bit(dut, "band") == 15
    dut.vt_high.value = 1
    for _ in range(2 + 32):
        await FallingEdge(dut.ref_d)
    assert (await read(dut, STATUS)) & 0x04 == 0x04
    assert enables(dut) == (1, 0, 0, 0, 0)
    dut.vt_high.value = 0
    for _ in range(400):
        assert await cycle(dut, 0) == 1
    assert (await read(dut, STATUS)) & 0xC7 == 0x86
    assert bit(dut, "band") == 15
    await write(dut, CTRL, 0x80)
    assert (await read(dut, STATUS)) & 0x04 == 0
    assert bit(dut, "vt_hold") == 1


@cocotb.test()
async def failure_only_past_band_0(dut):
    await searched(dut, centre=-2.0)
    assert bit(dut, "band") == 0
    for _ in range(300):
        await cycle(dut, 1, 0)
    assert (await read(dut, STATUS)) & 0x04 == 0x04
    assert bit(dut, "band") == 0
    assert enables(dut) == (1, 0, 0, 0, 0)


# LOSS OF LOCK

async def tracking(dut, fld_k=8):
    await start(dut, start_cycles=0)
    await write(dut, BAND_OVR, 0x85)
    await write(dut, FLD_K, fld_k)
    await write(dut, CTRL, 0x80)
    await hand_off(dut)


@cocotb.test()
async def loss_of_lock_on_k_within_2k(dut):
    await tracking(dut)
    # five WIDE and two quiet cycles, as the FB edge walks round a wrong harmonic
    pattern = [1, 1, 1, 1, 1, 0, 0] * 2
    for index, wide in enumerate(pattern):
        fll_en = await cycle(dut, wide)
        wides = sum(pattern[:index + 1])
        assert fll_en == (1 if wides >= 8 else 0), f"cycle {index}"
        if fll_en:
            break
    assert (await read(dut, STATUS)) & 0xCB == 0x8A
    assert await read(dut, LOL_COUNT) == 1


@cocotb.test()
async def no_loss_of_lock_below_k(dut):
    await tracking(dut)
    # seven WIDE in every 16 cycles never reaches K = 8
    pattern = ([1, 0] * 7 + [0, 0]) * 6
    for index, wide in enumerate(pattern):
        assert await cycle(dut, wide) == 0, f"restored at cycle {index}"
    assert (await read(dut, STATUS)) & 0x08 == 0
    assert await read(dut, LOL_COUNT) == 0


@cocotb.test()
async def loss_of_lock_window_slides(dut):
    await tracking(dut, fld_k=4)
    # four WIDE spread over 2K + 1 cycles, then four within exactly 2K
    for wide in [1, 0, 0, 1, 0, 1, 0, 0, 1]:
        assert await cycle(dut, wide) == 0
    for _ in range(10):
        assert await cycle(dut, 0) == 0
    for wide in [1, 0, 1, 0, 0, 1, 0]:
        assert await cycle(dut, wide) == 0
    assert await cycle(dut, 1) == 1


@cocotb.test()
async def loss_of_lock_counts_and_clears(dut):
    await tracking(dut)
    for event in range(1, 4):
        for _ in range(8):
            await cycle(dut, 1)
        assert bit(dut, "fll_en") == 1
        assert await read(dut, LOL_COUNT) == event
        await hand_off(dut)
    assert (await read(dut, STATUS)) & 0x08 == 0x08
    await write(dut, CTRL, 0x80)
    assert await read(dut, LOL_COUNT) == 0
    assert (await read(dut, STATUS)) & 0x08 == 0


# MODES

@cocotb.test()
async def fll_only_mode(dut):
    await start(dut, start_cycles=0)
    await write(dut, BAND_OVR, 0x85)
    await write(dut, CTRL, 0x81)
    assert enables(dut) == (1, 0, 0, 0, 0)
    for _ in range(300):
        assert await cycle(dut, 0) == 1
    assert (await read(dut, STATUS)) & 0x01 == 0
    await write(dut, CTRL, 0x00)
    assert enables(dut) == (1, 1, 1, 0, 0)
    await hand_off(dut)


@cocotb.test()
async def power_down_keeps_registers(dut):
    await start(dut, start_cycles=0)
    await write(dut, BAND_OVR, 0x85)
    await write(dut, CHANNEL, 13)
    await write(dut, START, 12)
    await hand_off(dut)
    await write(dut, CTRL, 0x02)
    assert enables(dut) == (0, 0, 0, 0, 1)
    assert bit(dut, "sync") == 1
    assert (await read(dut, STATUS)) >> 6 == 0
    for _ in range(50):
        await cycle(dut, 1)
    assert enables(dut) == (0, 0, 0, 0, 1)
    for address, value in ((BAND_OVR, 0x85), (CHANNEL, 13), (START, 12), (FLD_M, 16)):
        assert await read(dut, address) == value
    await write(dut, CTRL, 0x00)
    assert enables(dut) == (0, 0, 1, 1, 0)
    held = await until(dut, lambda d: bit(d, "fll_en") == 1, 40)
    assert held == 12
    assert bit(dut, "band") == 5


@cocotb.test()
async def sync_pulses_for_one_cycle(dut):
    await start(dut, start_cycles=0)
    await write(dut, BAND_OVR, 0x85)
    for address, value in ((CHANNEL, 12), (CTRL, 0x80)):
        await write(dut, address, value)
        assert bit(dut, "sync") == 1
        assert await read(dut, CTRL) == 0
        await FallingEdge(dut.ref_d)
        assert bit(dut, "sync") == 0
    await write(dut, CTRL, 0x00)
    assert bit(dut, "sync") == 0


@cocotb.test()
async def monitor_flags_reach_status(dut):
    await start(dut)
    dut.vt_high.value = 1
    await FallingEdge(dut.ref_d)
    assert (await read(dut, STATUS) >> 4) & 3 == 0
    await FallingEdge(dut.ref_d)
    assert (await read(dut, STATUS) >> 4) & 3 == 1
    dut.vt_high.value = 0
    dut.vt_low.value = 1
    for _ in range(2):
        await FallingEdge(dut.ref_d)
    assert (await read(dut, STATUS) >> 4) & 3 == 2
