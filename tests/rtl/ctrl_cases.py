import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

CTRL, CHANNEL, BAND_OVR, PW_OVR = 0x00, 0x01, 0x02, 0x03
WIN_L, WIN_U, FLD_M, FLD_K = 0x04, 0x05, 0x06, 0x07
STATUS, BAND, LOL_COUNT = 0x08, 0x09, 0x0A
PW_TABLE = 0x10

RESET_VALUES = {
    CTRL: 0x00, CHANNEL: 0x08, BAND_OVR: 0x00, PW_OVR: 0x00, WIN_L: 0x04, WIN_U: 0x0A,
    FLD_M: 64, FLD_K: 8, STATUS: 0x82, BAND: 0x08, LOL_COUNT: 0x00,
}

# written value, read-back value
READ_WRITE = {
    CTRL: [(0x01, 0x01), (0x02, 0x02), (0x00, 0x00)],
    CHANNEL: [(k, k) for k in range(8, 16)],
    BAND_OVR: [(0xFF, 0x8F), (0x05, 0x05), (0x8A, 0x8A), (0x00, 0x00)],
    PW_OVR: [(0xFF, 0x8F), (0x03, 0x03), (0x8C, 0x8C), (0x00, 0x00)],
    WIN_L: [(0xFF, 0x0F), (0x07, 0x07), (0x04, 0x04)],
    WIN_U: [(0xFF, 0x0F), (0x0C, 0x0C), (0x0A, 0x0A)],
    FLD_M: [(0xFF, 0xFF), (0x10, 0x10), (0x40, 0x40)],
    FLD_K: [(0xFF, 0xFF), (0x03, 0x03), (0x08, 0x08)],
}

OUTPUTS = ["rdata", "band", "pw", "win", "p", "s", "sync", "fll_en", "ss_en", "dz_en",
           "vt_hold", "pd"]


def outputs_known(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


async def start(dut):
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    dut.wide.value = 0
    dut.lead.value = 0
    dut.vt_high.value = 0
    dut.vt_low.value = 0
    await Timer(1, unit="ns")
    Clock(dut.ref_d, 10, unit="ns").start(start_high=False)
    for _ in range(3):
        await RisingEdge(dut.ref_d)
    await FallingEdge(dut.ref_d)
    dut.rst_n.value = 1
    for _ in range(2):
        await FallingEdge(dut.ref_d)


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


async def cycle(dut, wide):
    """Present WIDE for one reference cycle and return FLL_EN after the sampling edge."""
    dut.wide.value = wide
    await RisingEdge(dut.ref_d)
    await ReadOnly()
    fll_en = int(dut.fll_en.value)
    await FallingEdge(dut.ref_d)
    return fll_en


@cocotb.test()
async def no_unknown_output_in_or_after_reset(dut):
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    for name in ("wide", "lead", "vt_high", "vt_low"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")
    assert outputs_known(dut) == [], "unknown before the first clock"
    assert int(dut.sync.value) == 1
    await start(dut)
    assert outputs_known(dut) == []
    for address in range(32):
        await read(dut, address)
        assert outputs_known(dut) == [], f"unknown with ADDR = {address:#04x}"


@cocotb.test()
async def reset_values(dut):
    await start(dut)
    for address, value in RESET_VALUES.items():
        assert await read(dut, address) == value, f"register {address:#04x}"
    for index in range(16):
        assert await read(dut, PW_TABLE + index) == 8
    for address in range(0x0B, 0x10):
        assert await read(dut, address) == 0
    assert int(dut.band.value) == 8
    assert int(dut.pw.value) == 8
    assert int(dut.win.value) == 4
    assert (int(dut.p.value), int(dut.s.value)) == (4, 0)
    assert int(dut.fll_en.value) == 1
    assert (int(dut.ss_en.value), int(dut.dz_en.value)) == (1, 1)
    assert (int(dut.vt_hold.value), int(dut.pd.value), int(dut.sync.value)) == (0, 0, 0)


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


@cocotb.test()
async def channel_sets_divider(dut):
    await start(dut)
    for k in range(8, 16):
        await write(dut, CHANNEL, k)
        p, s = int(dut.p.value), int(dut.s.value)
        assert (p, s) == (k // 2, k % 2)
        assert 2 * p + s == k


@cocotb.test()
async def band_and_pw_codes(dut):
    await start(dut)
    for index in range(16):
        await write(dut, PW_TABLE + index, index ^ 0x5)
    await write(dut, BAND_OVR, 0x80 | 11)
    assert int(dut.band.value) == 11
    assert await read(dut, BAND) == 11
    assert int(dut.pw.value) == 11 ^ 0x5
    await write(dut, PW_OVR, 0x80 | 13)
    assert int(dut.pw.value) == 13
    await write(dut, PW_OVR, 13)
    assert int(dut.pw.value) == 11 ^ 0x5
    await write(dut, BAND_OVR, 11)
    assert int(dut.band.value) == 8
    assert int(dut.pw.value) == 8 ^ 0x5


@cocotb.test()
async def sync_pulses_for_one_cycle(dut):
    await start(dut)
    for address, value in ((CHANNEL, 12), (CTRL, 0x80)):
        await write(dut, address, value)
        assert int(dut.sync.value) == 1
        assert await read(dut, CTRL) == 0
        await FallingEdge(dut.ref_d)
        assert int(dut.sync.value) == 0
    await write(dut, CTRL, 0x00)
    assert int(dut.sync.value) == 0


@cocotb.test()
async def modes(dut):
    await start(dut)
    await write(dut, CTRL, 0x01)
    assert (int(dut.fll_en.value), int(dut.ss_en.value), int(dut.dz_en.value)) == (1, 0, 0)
    assert int(dut.pd.value) == 0
    for _ in range(80):
        assert await cycle(dut, 0) == 1
    await write(dut, CTRL, 0x02)
    assert (int(dut.fll_en.value), int(dut.ss_en.value), int(dut.dz_en.value)) == (0, 0, 0)
    assert int(dut.pd.value) == 1
    assert await read(dut, STATUS) >> 6 == 0
    await write(dut, CTRL, 0x00)
    assert (int(dut.fll_en.value), int(dut.ss_en.value), int(dut.dz_en.value)) == (1, 1, 1)
    assert (int(dut.pd.value), int(dut.vt_hold.value)) == (0, 0)


@cocotb.test()
async def handoff_and_restore_through_registers(dut):
    await start(dut)
    await write(dut, FLD_M, 16)
    await write(dut, FLD_K, 3)
    await write(dut, WIN_L, 5)
    await write(dut, WIN_U, 12)
    await write(dut, CTRL, 0x80)
    assert await cycle(dut, 0) == 1
    for _ in range(15):
        assert await cycle(dut, 0) == 1
    assert int(dut.win.value) == 5
    assert await cycle(dut, 0) == 0
    assert int(dut.win.value) == 12
    assert await read(dut, STATUS) == 0xC1
    for _ in range(2):
        assert await cycle(dut, 1) == 0
    assert await cycle(dut, 1) == 1
    assert await read(dut, STATUS) == 0x82
    for _ in range(15):
        await cycle(dut, 0)
    await write(dut, CHANNEL, 15)
    assert int(dut.fll_en.value) == 1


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
