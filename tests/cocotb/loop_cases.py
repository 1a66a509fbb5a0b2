"""pll_ctrl closed around the phase-domain model of the analog core, with the ring tuned from the tt table."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer

from plant import (ADDR_BAND, ADDR_CTRL, ADDR_NDIV, ADDR_STATUS, CTRL_ENABLE, CTRL_MANUAL, CTRL_RESTART,
                   REF_PERIOD_PS, REFERENCE_HZ, VMID, Plant, Recorder, Registers, RingTuning,
                   check_calibration, now_ps, read, scale_for_band, sequence)

STATUS_CAL_DONE = 0x04

# a search takes at most 624 cycles; these bound every wait so that a case never hangs
SEARCH_LIMIT = 700
LOCK_LIMIT = 2500
FLAG_THRESHOLD_S = 100e-12


class Loop:
    def __init__(self, dut, tuning, dead=False):
        self.dut = dut
        self.plant = Plant(dut, tuning, dead=dead)
        self.recorder = Recorder(dut)
        self.registers = Registers(dut)
        self.checked = 0

    async def start(self):
        dut = self.dut
        for name in ("fb_clk", "sleep", "early", "late", "reg_we", "reg_addr", "reg_wdata"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        await Timer(1, "ns")
        Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start(start_high=True)
        cocotb.start_soon(self.plant.run())
        cocotb.start_soon(self.recorder.run())
        await Timer(3 * REF_PERIOD_PS + 1000, "ps")
        dut.rst_n.value = 1
        await FallingEdge(dut.ref_clk)

    async def until(self, condition, limit, what):
        for _ in range(limit):
            await FallingEdge(self.dut.ref_clk)
            await ReadOnly()
            if condition():
                await Timer(1, "ps")
                return now_ps()
        raise AssertionError(f"{what} not within {limit} cycles")

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.ref_clk)

    async def enable(self, half_n):
        await self.registers.write(ADDR_NDIV, half_n)
        await self.registers.write(ADDR_CTRL, CTRL_ENABLE)
        return now_ps()

    def check_calibrations(self, half_n, dead=False):
        """Check each search not yet checked against calibrate(); assert on any problem."""
        problems = []
        for record in self.recorder.calibrations[self.checked:]:
            if record.end_ps is None:
                continue
            found, notes = check_calibration(record, self.plant.tuning, half_n, dead=dead)
            for note in notes:
                self.dut._log.info(f"note: {note}")
            self.dut._log.info(f"search from {record.start_ps / 1e6:.3f} us: range {record.range_code} band "
                               f"{record.band_code} cal_fail {record.cal_fail}, "
                               f"{len(record.measurements)} counts {[m.count for m in record.measurements]}")
            problems += found
            self.checked += 1
        assert not problems, "; ".join(problems)

    def check_locked(self, lock_ps, half_n, clean_cycles=64):
        """The model agrees that the loop is locked at N fref where pll_ctrl says so."""
        cycles = [cycle for edge, _, cycle in self.plant.history
                  if lock_ps - clean_cycles * REF_PERIOD_PS < edge < lock_ps]
        target = 2 * half_n * REFERENCE_HZ
        errors = [abs(cycle.phase_error_s) for cycle in cycles if cycle.phase_error_s is not None]
        assert len(errors) >= clean_cycles - 4, f"only {len(errors)} compared edges in the {clean_cycles} cycles before lock"
        assert max(errors) < FLAG_THRESHOLD_S, f"phase error up to {max(errors) * 1e12:.0f} ps before lock"
        frequency = cycles[-1].frequency_hz
        assert abs(frequency / target - 1) < 2e-3, f"ring at {frequency / 1e9:.4f} GHz at lock, N fref {target / 1e9} GHz"

    async def cold_lock(self, half_n):
        enabled = await self.enable(half_n)
        lock_ps = await self.until(lambda: read(self.dut.lock), LOCK_LIMIT, "lock")
        self.check_calibrations(half_n)
        self.check_locked(lock_ps, half_n)
        assert await self.registers.read(ADDR_STATUS) & STATUS_CAL_DONE, "cal_done not set in STATUS"
        self.dut._log.info(f"N = {2 * half_n}: lock {(lock_ps - enabled) / 1e6:.3f} us after enable")
        return lock_ps


def tuning_table():
    return RingTuning()


@cocotb.test(timeout_time=100, timeout_unit="us")
@cocotb.parametrize(half_n=[6, 10, 12])
async def cold_lock(dut, half_n):
    loop = Loop(dut, tuning_table())
    await loop.start()
    await loop.cold_lock(half_n)
    assert len(loop.recorder.calibrations) == 1


@cocotb.test(timeout_time=100, timeout_unit="us")
@cocotb.parametrize(band_code=[0, 63])
async def target_at_band_end(dut, band_code):
    table = tuning_table()
    scale = scale_for_band(table, 10, band_code)
    dut._log.info(f"tuning scaled by {scale:.3f} to put 5 GHz at band {band_code}")
    loop = Loop(dut, table.scaled(scale))
    await loop.start()
    await loop.cold_lock(10)
    assert read(dut.band) == band_code, f"kept band {read(dut.band)}"


@cocotb.test(timeout_time=100, timeout_unit="us")
@cocotb.parametrize(side=["slow", "fast"])
async def calibration_out_of_reach(dut, side):
    table = tuning_table()
    target = 20 * REFERENCE_HZ
    if side == "slow":
        scale = 0.8 * target / table(3, 0, VMID)
    else:
        scale = 1.25 * target / table(0, 63, VMID)
    loop = Loop(dut, table.scaled(scale))
    await loop.start()
    enabled = await loop.enable(10)
    failed = await loop.until(lambda: read(dut.cal_fail), SEARCH_LIMIT, "cal_fail")
    loop.check_calibrations(10)
    await loop.cycles(300)
    assert read(dut.cal_fail) and read(dut.clamp) and not read(dut.cp_en) and not read(dut.lock)
    assert not loop.recorder.pump_rises, "the pump ran after a failed search"
    dut._log.info(f"cal_fail {(failed - enabled) / REF_PERIOD_PS:.1f} cycles after enable")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def dead_ring(dut):
    loop = Loop(dut, tuning_table(), dead=True)
    await loop.start()
    enabled = await loop.enable(10)
    failed = await loop.until(lambda: read(dut.cal_fail), SEARCH_LIMIT, "cal_fail with fb_clk stopped")
    loop.check_calibrations(10, dead=True)
    await loop.cycles(300)
    assert read(dut.cal_fail) and not read(dut.cp_en) and not loop.recorder.pump_rises
    dut._log.info(f"cal_fail {(failed - enabled) / REF_PERIOD_PS:.1f} cycles after enable")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def standby_and_wake(dut):
    loop = Loop(dut, tuning_table())
    await loop.start()
    await loop.cold_lock(10)
    await loop.cycles(300)
    codes = [read(dut.band), read(dut.range), read(dut.icp), read(dut.ndiv)]
    searches = len(loop.recorder.calibrations)

    dut.sleep.value = 1
    await loop.cycles(500)
    assert read(dut.hold) and not read(dut.osc_en) and not read(dut.lock)
    assert [read(dut.band), read(dut.range), read(dut.icp), read(dut.ndiv)] == codes

    wake = now_ps()
    dut.sleep.value = 0
    lock_ps = await loop.until(lambda: read(dut.lock), 400, "lock after wake")
    assert len(loop.recorder.calibrations) == searches, "a search ran on wake"
    assert [read(dut.band), read(dut.range), read(dut.icp), read(dut.ndiv)] == codes
    pump_ps = next(time for time in loop.recorder.pump_rises if time > wake)
    clean = [cycle for edge, _, cycle in loop.plant.history if pump_ps < edge < lock_ps]
    assert (lock_ps - pump_ps) / REF_PERIOD_PS >= 15.5, "lock rose before 16 cycles with the pump on"
    assert not any(cycle.early or cycle.late for cycle in clean[-17:-1]), "flags in the 16 cycles before lock"
    loop.check_locked(lock_ps, 10, clean_cycles=16)
    dut._log.info(f"relock {(lock_ps - pump_ps) / REF_PERIOD_PS:.1f} cycles after the pfd's release, "
                  f"{(lock_ps - wake) / 1e3:.0f} ns after wake")

    await loop.cycles(600)
    assert read(dut.lock) and not read(dut.lol)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def ndiv_write_while_locked(dut):
    loop = Loop(dut, tuning_table())
    await loop.start()
    await loop.cold_lock(10)
    await loop.cycles(100)
    await loop.registers.write(ADDR_NDIV, 11)
    written = now_ps()
    assert read(dut.clamp) and not read(dut.lock) and read(dut.pfd_rst), "no search on the NDIV write's edge"
    lock_ps = await loop.until(lambda: read(dut.lock), LOCK_LIMIT, "relock at N = 22")
    assert len(loop.recorder.calibrations) == 2
    assert loop.recorder.calibrations[1].start_ps == written - REF_PERIOD_PS // 2
    loop.check_calibrations(11)
    loop.check_locked(lock_ps, 11)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def restart_bit_while_locked(dut):
    loop = Loop(dut, tuning_table())
    await loop.start()
    await loop.cold_lock(10)
    await loop.registers.write(ADDR_CTRL, CTRL_ENABLE | CTRL_RESTART)
    assert read(dut.clamp) and not read(dut.lock) and read(dut.pfd_rst), "no search on the restart's edge"
    lock_ps = await loop.until(lambda: read(dut.lock), LOCK_LIMIT, "relock after restart")
    assert len(loop.recorder.calibrations) == 2
    loop.check_calibrations(10)
    loop.check_locked(lock_ps, 10)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def pushed_off_lock(dut):
    # The ring slows by 10 %, past the reach of the control window, as a large drift would.
    table = tuning_table()
    loop = Loop(dut, table)
    await loop.start()
    await loop.cold_lock(10)
    await loop.cycles(300)
    kicked = now_ps()
    loop.plant.retune(table.scaled(0.9))
    await loop.until(lambda: read(dut.lol), 300, "lol after the push")
    assert len(loop.recorder.calibrations) == 2, "calibration did not restart on lol"
    lol_ps = loop.recorder.lol_rises[-1] - REF_PERIOD_PS // 2
    assert loop.recorder.calibrations[1].start_ps == lol_ps, "the search did not start on the edge that raised lol"
    lock_ps = await loop.until(lambda: read(dut.lock), LOCK_LIMIT, "relock after lol")
    loop.check_calibrations(10)
    loop.check_locked(lock_ps, 10)
    assert read(dut.lol), "lol is sticky"
    dut._log.info(f"lol {(lol_ps - kicked) / REF_PERIOD_PS:.1f} cycles after the push")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def manual_codes_lock(dut):
    table = tuning_table()
    expected = sequence.calibrate(lambda range_code, band_code, window: sequence.edge_count(
        table(range_code, band_code, VMID), 10, window))
    loop = Loop(dut, table)
    await loop.start()
    await loop.registers.write(ADDR_NDIV, 10)
    await loop.registers.write(ADDR_BAND, (expected.range_code << 6) | expected.band_code)
    await loop.registers.write(ADDR_CTRL, CTRL_ENABLE | CTRL_MANUAL)
    lock_ps = await loop.until(lambda: read(dut.lock), LOCK_LIMIT, "lock in manual codes")
    assert not loop.recorder.calibrations and not read(dut.clamp)
    assert not await loop.registers.read(ADDR_STATUS) & STATUS_CAL_DONE
    loop.check_locked(lock_ps, 10)
