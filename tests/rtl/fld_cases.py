import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

WIN_LOW = 4
WIN_HIGH = 10


async def start(dut, quiet_limit=64, wide_limit=8):
    dut.clear.value = 0
    dut.wide.value = 0
    dut.win_low.value = WIN_LOW
    dut.win_high.value = WIN_HIGH
    dut.quiet_limit.value = quiet_limit
    dut.wide_limit.value = wide_limit
    dut.rst_n.value = 0
    Clock(dut.clk, 10, unit="ns").start(start_high=False)
    for _ in range(2):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    assert int(dut.fll_en.value) == 1
    assert int(dut.win.value) == WIN_LOW


async def cycle(dut, wide, clear=0):
    """Present WIDE for one reference cycle and return FLL_EN after the sampling edge."""
    dut.wide.value = wide
    dut.clear.value = clear
    await RisingEdge(dut.clk)
    await ReadOnly()
    fll_en = int(dut.fll_en.value)
    await FallingEdge(dut.clk)
    return fll_en


async def hand_off(dut, quiet_limit):
    for _ in range(quiet_limit):
        fll_en = await cycle(dut, 0)
    assert fll_en == 0


@cocotb.test()
async def handoff_after_exactly_m_quiet_cycles(dut):
    await start(dut)
    for _ in range(5):
        assert await cycle(dut, 1) == 1
    for index in range(63):
        assert await cycle(dut, 0) == 1, f"handed off after {index + 1} quiet cycles"
    assert int(dut.win.value) == WIN_LOW
    assert await cycle(dut, 0) == 0
    assert int(dut.win.value) == WIN_HIGH


@cocotb.test()
async def wide_at_cycle_m_minus_1_restarts_count(dut):
    await start(dut, quiet_limit=16)
    for _ in range(15):
        assert await cycle(dut, 0) == 1
    assert await cycle(dut, 1) == 1
    for _ in range(15):
        assert await cycle(dut, 0) == 1
    assert await cycle(dut, 0) == 0


@cocotb.test()
async def restore_after_k_consecutive_wide(dut):
    await start(dut, quiet_limit=16)
    await hand_off(dut, 16)
    for index in range(7):
        assert await cycle(dut, 1) == 0, f"restored after {index + 1} WIDE cycles"
    assert int(dut.win.value) == WIN_HIGH
    assert await cycle(dut, 1) == 1
    assert int(dut.win.value) == WIN_LOW


@cocotb.test()
async def k_minus_1_wide_then_quiet_does_not_restore(dut):
    await start(dut, quiet_limit=16)
    await hand_off(dut, 16)
    for _ in range(7):
        assert await cycle(dut, 1) == 0
    assert await cycle(dut, 0) == 0
    for _ in range(7):
        assert await cycle(dut, 1) == 0
    assert await cycle(dut, 1) == 1


@cocotb.test()
async def quiet_count_restarts_after_restore(dut):
    await start(dut, quiet_limit=16)
    await hand_off(dut, 16)
    for _ in range(8):
        await cycle(dut, 1)
    for _ in range(15):
        assert await cycle(dut, 0) == 1
    assert await cycle(dut, 0) == 0


@cocotb.test()
async def clear_restores_and_restarts(dut):
    await start(dut, quiet_limit=16)
    await hand_off(dut, 16)
    assert await cycle(dut, 0, clear=1) == 1
    for _ in range(10):
        assert await cycle(dut, 0, clear=1) == 1
    for _ in range(15):
        assert await cycle(dut, 0) == 1
    assert await cycle(dut, 0) == 0


@cocotb.test()
async def limits_of_zero_and_one_act_alike(dut):
    await start(dut, quiet_limit=0, wide_limit=0)
    for limit in (0, 1, 0):
        dut.quiet_limit.value = limit
        dut.wide_limit.value = limit
        assert await cycle(dut, 1) == 1
        assert await cycle(dut, 0) == 0
        assert await cycle(dut, 0) == 0
        assert await cycle(dut, 1) == 1
