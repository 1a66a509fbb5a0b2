"""cocotb cases for pll_ctrl on a feedback clock of fixed period: reset, registers, manual start, lock
monitor, standby, and the search's sequencing."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from plant import Registers, read

REF_PERIOD_PS = 4000
# cycles from the start edge (ring on, pump biased, pfd held) to the divider's release
START_CYCLES = 10
FB_DELAY_PS = 100

ADDR_CTRL, ADDR_NDIV, ADDR_ICP, ADDR_BAND, ADDR_STATUS = range(5)
CTRL_ENABLE, CTRL_RESTART, CTRL_MANUAL = 0x01, 0x02, 0x04
STATUS_LOCK, STATUS_LOL, STATUS_CAL_DONE, STATUS_CAL_FAIL, STATUS_ERR = 0x01, 0x02, 0x04, 0x08, 0x10

OUTPUTS = ["reg_rdata", "band", "range", "icp", "ndiv", "cp_en", "clamp", "hold", "osc_en",
           "div_rst_n", "pfd_rst", "buf_en", "lock", "lol", "cal_fail"]

RESET_VALUES = {"band": 32, "range": 1, "icp": 8, "ndiv": 10, "cp_en": 0, "clamp": 0, "hold": 0,
                "osc_en": 0, "div_rst_n": 0, "pfd_rst": 1, "buf_en": 0, "lock": 0, "lol": 0,
                "cal_fail": 0}


def now_ps():
    return get_sim_time("ps")


class Bench:
    """Reference clock, a feedback clock gated by div_rst_n, and the register port."""

    def __init__(self, dut):
        self.dut = dut
        self.registers = Registers(dut)
        self.fb_period_ps = REF_PERIOD_PS
        self.edges = {}
        self.phase_ps = 0

    async def start(self):
        dut = self.dut
        for name in ["fb_clk", "sleep", "early", "late", "reg_we", "reg_addr", "reg_wdata"]:
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        await Timer(1, "ns")
        Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start(start_high=True)
        cocotb.start_soon(self._feedback())
        await RisingEdge(dut.ref_clk)
        self.phase_ps = now_ps() % REF_PERIOD_PS
        await Timer(3 * REF_PERIOD_PS + 1000, "ps")
        dut.rst_n.value = 1
        await FallingEdge(dut.ref_clk)

    async def _feedback(self):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await Timer(FB_DELAY_PS, "ps")
        while True:
            period = self.fb_period_ps
            if period and int(dut.div_rst_n.value):
                dut.fb_clk.value = 1
                await Timer(period // 2, "ps")
                dut.fb_clk.value = 0
                await Timer(period - period // 2, "ps")
            else:
                dut.fb_clk.value = 0
                await Timer(REF_PERIOD_PS, "ps")

    async def write(self, address, data):
        await self.registers.write(address, data)

    async def read_register(self, address):
        return await self.registers.read(address)

    def watch(self, *names):
        """Record the time of every change of each named output."""
        for name in names:
            self.edges[name] = []
            cocotb.start_soon(self._watch(name))

    async def _watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            self.edges[name].append((now_ps(), read(signal)))

    def first(self, name, value, after=0):
        for time, level in self.edges[name]:
            if time >= after and level == value:
                return time
        return None

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)
        await FallingEdge(self.dut.ref_clk)

    async def manual_start(self):
        await self.write(ADDR_NDIV, 10)
        await self.write(ADDR_BAND, 0x60)
        await self.write(ADDR_CTRL, CTRL_ENABLE | CTRL_MANUAL)

    async def until_lock(self, limit=200):
        for _ in range(limit):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            if read(self.dut.lock):
                await FallingEdge(self.dut.ref_clk)
                return
        raise AssertionError("lock did not rise")

    async def flag_cycles(self, offsets, signal="early"):
        """Raise early (or late) for one cycle at each listed offset, in cycles from now."""
        pin = getattr(self.dut, signal)
        position = 0
        for offset in offsets:
            await self.cycles(offset - position)
            pin.value = 1
            await self.cycles(1)
            pin.value = 0
            position = offset + 1


@cocotb.test()
async def reset_outputs_known(dut):
    """Every output is 0 or 1 and at its reset value while rst_n is low, clocks running or not."""
    for name in ["ref_clk", "fb_clk", "sleep", "early", "late", "reg_we", "reg_addr", "reg_wdata"]:
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(1, "ns")

    Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start()
    Clock(dut.fb_clk, REF_PERIOD_PS, unit="ps").start()
    for step in range(6):
        await Timer(REF_PERIOD_PS // 2 + 300, "ps")
        unknown = [name for name in OUTPUTS if any(c not in "01" for c in str(getattr(dut, name).value))]
        assert not unknown, f"unknown outputs in reset at step {step}: {unknown}"
        for name, expected in RESET_VALUES.items():
            assert read(getattr(dut, name)) == expected, f"{name} is {read(getattr(dut, name))} in reset"


@cocotb.test()
async def registers_and_refused_ndiv(dut):
    bench = Bench(dut)
    await bench.start()

    assert await bench.read_register(ADDR_NDIV) == 10
    assert await bench.read_register(ADDR_ICP) == 8
    assert await bench.read_register(ADDR_BAND) == 0x60

    for refused in (5, 13, 0x86):
        await bench.write(ADDR_NDIV, refused)
        assert read(dut.ndiv) == 10 and read(dut.icp) == 8
        assert await bench.read_register(ADDR_STATUS) & STATUS_ERR
    await bench.write(ADDR_STATUS, STATUS_ERR)
    assert not await bench.read_register(ADDR_STATUS) & STATUS_ERR

    # pump code table, round(8 N / 20)
    for half_n, code in [(6, 5), (7, 6), (8, 6), (9, 7), (10, 8), (11, 9), (12, 10)]:
        await bench.write(ADDR_NDIV, half_n)
        assert (read(dut.ndiv), read(dut.icp)) == (half_n, code)
    assert not await bench.read_register(ADDR_STATUS) & STATUS_ERR

    await bench.write(ADDR_ICP, 3)
    assert read(dut.icp) == 3

    # restart calibration reads back for one cycle only
    await bench.write(ADDR_CTRL, CTRL_MANUAL | CTRL_RESTART)
    assert await bench.read_register(ADDR_CTRL) == CTRL_MANUAL

    # automatic mode owns BAND and starts a search at range 10, band 32, pump biased and pfd held
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    await bench.write(ADDR_BAND, 0x9f)
    assert (read(dut.range), read(dut.band)) == (2, 32)
    await bench.cycles(4)
    assert (read(dut.osc_en), read(dut.div_rst_n), read(dut.clamp), read(dut.cp_en), read(dut.pfd_rst)) == (1, 1, 1, 1, 1)
    assert not await bench.read_register(ADDR_STATUS) & STATUS_CAL_DONE

    await bench.write(ADDR_CTRL, CTRL_MANUAL)
    await bench.write(ADDR_BAND, 0x9f)
    assert (read(dut.range), read(dut.band)) == (2, 31)
    assert await bench.read_register(5) == 0


@cocotb.test()
async def manual_start_sequence(dut):
    bench = Bench(dut)
    await bench.start()
    bench.watch("osc_en", "buf_en", "div_rst_n", "pfd_rst", "cp_en", "lock")

    await bench.manual_start()
    await bench.cycles(START_CYCLES + 4)

    osc_on = bench.first("osc_en", 1)
    divider_on = bench.first("div_rst_n", 1)
    pump_on = bench.first("pfd_rst", 0)
    assert osc_on is not None and (osc_on - bench.phase_ps) % REF_PERIOD_PS == 0, "osc_en off the rising edge"
    assert bench.first("buf_en", 1) == osc_on
    assert bench.first("cp_en", 1) == osc_on, "pump not biased with the ring"
    assert divider_on == osc_on + START_CYCLES * REF_PERIOD_PS, "divider not released after the pump's start"
    assert pump_on == divider_on + REF_PERIOD_PS // 2, "pfd not released on the following falling edge"
    assert (read(dut.hold), read(dut.clamp), read(dut.band), read(dut.range)) == (0, 0, 32, 1)

    await bench.until_lock()
    lock_time = bench.first("lock", 1)
    assert lock_time - pump_on == 63 * REF_PERIOD_PS + REF_PERIOD_PS // 2, \
        f"lock {(lock_time - pump_on) / REF_PERIOD_PS} cycles after the pfd's release"
    assert await bench.read_register(ADDR_STATUS) & STATUS_LOCK

    await bench.write(ADDR_CTRL, 0)
    await bench.cycles(1)
    assert (read(dut.osc_en), read(dut.div_rst_n), read(dut.pfd_rst), read(dut.cp_en),
            read(dut.buf_en), read(dut.hold), read(dut.lock)) == (0, 0, 1, 0, 0, 0, 0)


@cocotb.test()
async def flag_restarts_lock_count(dut):
    bench = Bench(dut)
    await bench.start()
    bench.watch("pfd_rst", "lock")
    await bench.manual_start()
    await bench.cycles(START_CYCLES + 3)
    pump_on = bench.first("pfd_rst", 0)

    await bench.flag_cycles([30], signal="late")
    await bench.until_lock()
    cycles = (bench.first("lock", 1) - pump_on) / REF_PERIOD_PS
    assert cycles > 64 + 25, f"lock after {cycles} cycles despite a flagged cycle"


@cocotb.test()
async def loss_of_lock_by_flags(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.manual_start()
    await bench.until_lock()

    # three flagged cycles in sixteen are tolerated
    await bench.flag_cycles([0, 5, 10])
    await bench.cycles(20)
    assert read(dut.lock) == 1 and read(dut.lol) == 0

    # four are not
    await bench.flag_cycles([0, 4, 8, 12], signal="late")
    await bench.cycles(4)
    assert read(dut.lock) == 0 and read(dut.lol) == 1
    status = await bench.read_register(ADDR_STATUS)
    assert status & STATUS_LOL and not status & STATUS_LOCK

    # lol is sticky through relock and clears when written with 1
    await bench.until_lock()
    assert read(dut.lol) == 1
    await bench.write(ADDR_STATUS, STATUS_LOL)
    assert read(dut.lol) == 0 and read(dut.lock) == 1


async def run_with_feedback_period(dut, period_ps, windows=5):
    bench = Bench(dut)
    await bench.start()
    await bench.manual_start()
    await bench.until_lock()
    bench.fb_period_ps = period_ps
    await bench.cycles(windows * 256)
    return bench


@cocotb.test()
@cocotb.parametrize(period_ps=[3995, 3984, 4015])
async def feedback_count_in_tolerance(dut, period_ps):
    # 256.3, 257.0 and 255.0 edges a window
    await run_with_feedback_period(dut, period_ps)
    assert read(dut.lock) == 1 and read(dut.lol) == 0


@cocotb.test()
@cocotb.parametrize(period_ps=[3968, 4031])
async def loss_of_lock_at_tolerance(dut, period_ps):
    # 258.1 and 254.0 edges a window
    await run_with_feedback_period(dut, period_ps)
    assert read(dut.lock) == 0 and read(dut.lol) == 1


@cocotb.test()
async def loss_of_lock_by_count(dut):
    # 259 edges a window, with early and late still clean
    await run_with_feedback_period(dut, 3953)
    assert read(dut.lock) == 0 and read(dut.lol) == 1


@cocotb.test()
async def loss_of_lock_slow_feedback(dut):
    # 253 edges a window
    await run_with_feedback_period(dut, 4048)
    assert read(dut.lock) == 0 and read(dut.lol) == 1


@cocotb.test()
async def loss_of_lock_dead_feedback(dut):
    # The stand-in pfd flags stay clean here, so lock may rise again after each zero count.
    bench = Bench(dut)
    await bench.start()
    await bench.manual_start()
    await bench.until_lock()
    bench.watch("lock")
    bench.fb_period_ps = None
    await bench.cycles(3 * 256)
    assert bench.first("lock", 0) is not None and read(dut.lol) == 1


@cocotb.test()
async def standby_and_wake(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.write(ADDR_NDIV, 11)
    await bench.write(ADDR_BAND, 0x9d)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_MANUAL)
    await bench.until_lock()
    await bench.cycles(300)
    codes = [read(dut.band), read(dut.range), read(dut.icp), read(dut.ndiv)]
    bench.watch("osc_en", "buf_en", "div_rst_n", "pfd_rst", "cp_en", "hold", "lock")

    sleep_time = now_ps()
    dut.sleep.value = 1
    await bench.cycles(4)
    pump_off = bench.first("pfd_rst", 1, sleep_time)
    assert pump_off is not None and pump_off - sleep_time <= 3 * REF_PERIOD_PS
    assert bench.first("lock", 0, sleep_time) == pump_off
    assert bench.first("cp_en", 0, sleep_time) == pump_off
    assert bench.first("hold", 1, sleep_time) == pump_off
    for name in ("osc_en", "buf_en", "div_rst_n"):
        assert bench.first(name, 0, sleep_time) == pump_off + REF_PERIOD_PS, f"{name} not stopped a cycle later"

    await bench.cycles(100)
    assert [read(dut.band), read(dut.range), read(dut.icp), read(dut.ndiv)] == codes
    assert read(dut.lol) == 0

    wake_time = now_ps()
    dut.sleep.value = 0
    await bench.cycles(START_CYCLES + 6)
    osc_on = bench.first("osc_en", 1, wake_time)
    assert bench.first("buf_en", 1, wake_time) == osc_on
    assert bench.first("hold", 0, wake_time) == osc_on
    assert bench.first("cp_en", 1, wake_time) == osc_on
    assert bench.first("div_rst_n", 1, wake_time) == osc_on + START_CYCLES * REF_PERIOD_PS
    pump_on = bench.first("pfd_rst", 0, wake_time)
    assert pump_on == osc_on + START_CYCLES * REF_PERIOD_PS + REF_PERIOD_PS // 2

    await bench.until_lock()
    relock = bench.first("lock", 1, wake_time)
    assert relock - pump_on == 15 * REF_PERIOD_PS + REF_PERIOD_PS // 2, \
        f"relock {(relock - pump_on) / REF_PERIOD_PS} cycles after the pfd's release"
    assert [time for time, level in bench.edges["lock"] if level == 1] == [relock]

    # the first two windows after wake are ignored, then the count holds lock
    await bench.cycles(4 * 256)
    assert read(dut.lock) == 1 and read(dut.lol) == 0


@cocotb.test()
async def wake_needs_clean_cycles(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.manual_start()
    await bench.until_lock()
    bench.watch("pfd_rst", "lock")

    dut.sleep.value = 1
    await bench.cycles(20)
    wake_time = now_ps()
    dut.sleep.value = 0
    await bench.cycles(START_CYCLES + 6)
    pump_on = bench.first("pfd_rst", 0, wake_time)
    await bench.flag_cycles([6])
    await bench.until_lock()
    cycles = (bench.first("lock", 1, wake_time) - pump_on) / REF_PERIOD_PS
    assert cycles > 16 + 6, f"relock after {cycles} cycles despite a flagged cycle"
    assert read(dut.lol) == 0


@cocotb.test()
async def cold_standby_needs_full_count(dut):
    """A standby entered before lock gives no fast relock."""
    bench = Bench(dut)
    await bench.start()
    bench.watch("pfd_rst", "lock")
    await bench.manual_start()
    await bench.cycles(START_CYCLES + 20)
    dut.sleep.value = 1
    await bench.cycles(20)
    wake_time = now_ps()
    dut.sleep.value = 0
    await bench.until_lock()
    pump_on = bench.first("pfd_rst", 0, wake_time)
    assert bench.first("lock", 1, wake_time) - pump_on == 63 * REF_PERIOD_PS + REF_PERIOD_PS // 2


# With fb_clk at exactly the reference period every window counts its own length, so the search keeps
# range 11, clears every band bit and then keeps band 1 over band 0 on the tie (64 + 64 is not below 128).
SEARCH_CYCLES = 64 + 2 * (8 + 32 + 8) + 3 * (8 + 32 + 8) + 4 * (8 + 64 + 8)


async def automatic_start(bench, half_n=10):
    await bench.write(ADDR_NDIV, half_n)
    await bench.write(ADDR_CTRL, CTRL_ENABLE)


@cocotb.test()
async def search_on_fixed_feedback(dut):
    bench = Bench(dut)
    await bench.start()
    bench.watch("clamp", "div_rst_n", "pfd_rst", "lock")
    await automatic_start(bench)
    await bench.cycles(SEARCH_CYCLES + START_CYCLES + 4)

    clamp_on = bench.first("clamp", 1)
    clamp_off = bench.first("clamp", 0, clamp_on)
    assert (clamp_off - clamp_on) / REF_PERIOD_PS == SEARCH_CYCLES
    assert bench.first("div_rst_n", 0, clamp_on) == clamp_off, "divider not restarted as the clamp opens"
    assert bench.first("div_rst_n", 1, clamp_off) == clamp_off + START_CYCLES * REF_PERIOD_PS
    assert bench.first("pfd_rst", 0) == clamp_off + START_CYCLES * REF_PERIOD_PS + REF_PERIOD_PS // 2
    assert read(dut.cp_en)
    assert (read(dut.range), read(dut.band), read(dut.cal_fail)) == (3, 1, 0)
    status = await bench.read_register(ADDR_STATUS)
    assert status & STATUS_CAL_DONE and not status & STATUS_CAL_FAIL

    await bench.until_lock()
    assert bench.first("lock", 1) - bench.first("pfd_rst", 0) == 63 * REF_PERIOD_PS + REF_PERIOD_PS // 2


@cocotb.test()
async def sleep_during_search_searches_again(dut):
    bench = Bench(dut)
    await bench.start()
    bench.watch("clamp", "pfd_rst")
    await automatic_start(bench)
    await bench.cycles(200)
    dut.sleep.value = 1
    await bench.cycles(20)
    assert (read(dut.clamp), read(dut.osc_en), read(dut.hold), read(dut.cp_en)) == (0, 0, 1, 0)
    assert not bench.first("pfd_rst", 0)

    wake = now_ps()
    dut.sleep.value = 0
    await bench.cycles(4)
    clamp_on = bench.first("clamp", 1, wake)
    assert clamp_on is not None and (read(dut.range), read(dut.band)) == (2, 32), "no fresh search on wake"
    await bench.cycles(SEARCH_CYCLES)
    assert (bench.first("clamp", 0, clamp_on) - clamp_on) / REF_PERIOD_PS == SEARCH_CYCLES


@cocotb.test()
async def ndiv_write_in_standby_searches_on_wake(dut):
    bench = Bench(dut)
    await bench.start()
    bench.watch("clamp")
    await automatic_start(bench)
    await bench.until_lock(limit=SEARCH_CYCLES + 100)
    dut.sleep.value = 1
    await bench.cycles(10)
    await bench.write(ADDR_NDIV, 11)
    assert not await bench.read_register(ADDR_STATUS) & STATUS_CAL_DONE
    assert not read(dut.clamp) and not read(dut.osc_en), "searched while asleep"

    wake = now_ps()
    dut.sleep.value = 0
    await bench.cycles(4)
    assert bench.first("clamp", 1, wake) is not None, "no search on wake after the NDIV write"


@cocotb.test()
async def refused_ndiv_leaves_the_loop(dut):
    bench = Bench(dut)
    await bench.start()
    bench.watch("clamp")
    await automatic_start(bench)
    await bench.until_lock(limit=SEARCH_CYCLES + 100)
    searched = bench.first("clamp", 0)
    await bench.write(ADDR_NDIV, 13)
    await bench.cycles(4)
    assert read(dut.lock) and not read(dut.clamp) and read(dut.ndiv) == 10
    assert bench.first("clamp", 1, searched) is None


@cocotb.test()
async def manual_to_automatic_searches(dut):
    bench = Bench(dut)
    await bench.start()
    bench.watch("clamp")
    await bench.manual_start()
    await bench.until_lock()
    switched = now_ps()
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    await bench.cycles(2)
    assert read(dut.clamp) and read(dut.pfd_rst) and not read(dut.lock)
    assert bench.first("clamp", 1, switched) is not None

    # and back: manual codes run the loop again at once, with the search's codes writable
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_MANUAL)
    await bench.cycles(3)
    assert not read(dut.clamp) and read(dut.cp_en)
    await bench.write(ADDR_BAND, 0x60)
    assert (read(dut.range), read(dut.band)) == (1, 32)
