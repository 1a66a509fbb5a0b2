"""The analog core around pll_ctrl for the logic bench, from the phase-domain model and the tt tuning table."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import sequence  # noqa: E402
from model.timeloop import Controls, Core  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "ring_tuning_tt.csv"

REFERENCE_HZ = 250e6
REF_PERIOD_PS = 4000
VMID = 0.35

# loop filter of spice/lpf.sp at tt, and the hold switch
R = 11.5e3
C1 = 11e-12
C2 = 0.5625e-12
R_HOLD = 400.0

PUMP_UNIT_A = 4e-6
RANGE_FACTORS = (0.7, 1.0, 1.4, 1.7)

ADDR_CTRL, ADDR_NDIV, ADDR_ICP, ADDR_BAND, ADDR_STATUS = range(5)
CTRL_ENABLE, CTRL_RESTART, CTRL_MANUAL = 0x01, 0x02, 0x04


class TableError(ValueError):
    pass


class RingTuning:
    """Ring frequency from the table, period linear in band code and frequency linear in vctrl."""

    def __init__(self, path=TABLE, scale=1.0):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"missing tuning table {path}")
        self.path = path
        self.scale = scale
        points = {}
        lines = path.read_text().splitlines()
        if not lines or not lines[0].startswith("# generated"):
            raise TableError(f"{path} does not start with its generated-by line")
        rows = [line for line in lines[1:] if line.strip() and not line.startswith("#")]
        if not rows or rows[0].replace(" ", "") != "range_code,band_code,vctrl_v,f_hz":
            raise TableError(f"{path} has no column line")
        for number, line in enumerate(rows[1:], start=3):
            fields = line.split(",")
            try:
                range_code, band_code, vctrl, frequency = int(fields[0]), int(fields[1]), float(fields[2]), float(fields[3])
            except (ValueError, IndexError):
                raise TableError(f"{path} line {number} can't be read: {line!r}") from None
            if len(fields) != 4 or not math.isfinite(frequency) or frequency <= 0:
                raise TableError(f"{path} line {number} is not a positive frequency: {line!r}")
            points[(range_code, band_code, vctrl)] = frequency
        self.bands = sorted({key[1] for key in points})
        self.vctrls = sorted({key[2] for key in points})
        for range_code in range(4):
            for band_code in self.bands:
                for vctrl in self.vctrls:
                    if (range_code, band_code, vctrl) not in points:
                        raise TableError(f"{path} lacks range {range_code} band {band_code} vctrl {vctrl}")
        if len(self.bands) < 2 or self.bands[0] != 0 or self.bands[-1] != 63 or len(self.vctrls) < 2:
            raise TableError(f"{path} must span band codes 0 to 63 and two control voltages at least")
        self.points = points

    def scaled(self, factor):
        other = object.__new__(RingTuning)
        other.__dict__.update(self.__dict__)
        other.scale = self.scale * factor
        return other

    def _at_band(self, range_code, band_code, vctrl):
        for low, high in zip(self.bands, self.bands[1:]):
            if band_code <= high:
                break
        fraction = (band_code - low) / (high - low)
        period = ((1 - fraction) / self.points[(range_code, low, vctrl)]
                  + fraction / self.points[(range_code, high, vctrl)])
        return 1 / period

    def __call__(self, range_code, band_code, vctrl):
        if range_code not in range(4) or band_code not in range(64) or not math.isfinite(vctrl):
            raise ValueError(f"no tuning for range {range_code} band {band_code} vctrl {vctrl}")
        voltages = self.vctrls
        index = 0
        while index < len(voltages) - 2 and vctrl > voltages[index + 1]:
            index += 1
        low, high = voltages[index], voltages[index + 1]
        f_low = self._at_band(range_code, band_code, low)
        f_high = self._at_band(range_code, band_code, high)
        return self.scale * (f_low + (f_high - f_low) * (vctrl - low) / (high - low))


def pump_current(range_code, icp_code):
    return icp_code * PUMP_UNIT_A * RANGE_FACTORS[range_code]


def make_core(tuning):
    return Core(tuning, pump_current, R, C1, C2, R_HOLD, VMID, reference_hz=REFERENCE_HZ)


# Checks of one calibration against model.sequence

def ideal_count(tuning, range_code, band_code, window, half_n):
    """Feedback edges a ring at vmid gives over a window, as a real number."""
    return window * tuning(range_code, band_code, VMID) / (2 * half_n * REFERENCE_HZ)


def window_of_step(step):
    return sequence.COARSE_WINDOW if step <= 4 else sequence.FINE_WINDOW


# pll_ctrl's clamp opens on the edge of its last decision, releases the divider START_CYCLES edges later
# and the pfd on the falling edge after that
START_CYCLES = sequence.START_CYCLES + 0.5


@dataclass
class Measurement:
    range_code: int
    band_code: int
    window: int
    count: int


@dataclass
class CalibrationRecord:
    start_ps: int
    measurements: list = field(default_factory=list)
    end_ps: int = None
    pump_ps: int = None
    range_code: int = None
    band_code: int = None
    cal_fail: bool = None


def check_calibration(record, tuning, half_n, dead=False):
    """Problems (a list of strings, empty when the RTL took calibrate()'s decisions) and notes."""
    problems, notes = [], []
    if record.end_ps is None:
        return [f"calibration started at {record.start_ps} ps never ended"], notes

    # replay calibrate() on the RTL's own counts: the same trials, codes, verdict and length
    replay = iter(record.measurements)
    mismatch = []

    def rtl_count(range_code, band_code, window):
        measured = next(replay, None)
        if measured is None:
            mismatch.append(f"calibrate() asks for range {range_code} band {band_code} after the RTL stopped")
            return window
        if (measured.range_code, measured.band_code, measured.window) != (range_code, band_code, window):
            mismatch.append(f"calibrate() counts range {range_code} band {band_code} over {window}, the RTL "
                            f"range {measured.range_code} band {measured.band_code} over {measured.window}")
        return measured.count

    expected = sequence.calibrate(rtl_count)
    problems += mismatch[:1]
    if next(replay, None) is not None:
        problems.append("the RTL counted more codes than calibrate()")
    outcome = (record.range_code, record.band_code, record.cal_fail)
    if outcome != (expected.range_code, expected.band_code, expected.cal_fail):
        problems.append(f"RTL kept range {outcome[0]} band {outcome[1]} cal_fail {outcome[2]}, calibrate() on "
                        f"its counts range {expected.range_code} band {expected.band_code} cal_fail {expected.cal_fail}")

    # every count is the ideal one to within an edge; a slow or dead ring may read zero
    for measured in record.measurements:
        if dead:
            if measured.count != 0:
                problems.append(f"dead ring counted {measured.count} at band {measured.band_code}")
            continue
        ideal = ideal_count(tuning, measured.range_code, measured.band_code, measured.window, half_n)
        if measured.count == 0 and ideal < measured.window / 2:
            notes.append(f"range {measured.range_code} band {measured.band_code} read zero (ideal {ideal:.1f})")
        elif not math.floor(ideal) <= measured.count <= math.ceil(ideal):
            problems.append(f"range {measured.range_code} band {measured.band_code} counted {measured.count} "
                            f"over {measured.window}, ideal {ideal:.2f}")

    # length from clamp closing to the pump
    if not expected.cal_fail:
        if record.pump_ps is None:
            problems.append("the pfd was never released after a good search")
        else:
            cycles = (record.pump_ps - record.start_ps) / REF_PERIOD_PS
            if cycles != expected.cycles + START_CYCLES:
                problems.append(f"clamp to the pfd's release took {cycles} cycles, calibrate() gives {expected.cycles} "
                                f"+ {START_CYCLES} for the start")
    elif (record.end_ps - record.start_ps) / REF_PERIOD_PS != expected.cycles:
        problems.append(f"failed search took {(record.end_ps - record.start_ps) / REF_PERIOD_PS} cycles, "
                        f"calibrate() gives {expected.cycles}")

    # against the ideal counts, a different result is allowed only through a count within an edge of a threshold
    if not dead:
        ideal = sequence.calibrate(lambda range_code, band_code, window: sequence.edge_count(
            tuning(range_code, band_code, VMID), half_n, window))
        if (ideal.range_code, ideal.band_code, ideal.cal_fail) != outcome:
            notes.append(f"ideal counts keep range {ideal.range_code} band {ideal.band_code}, the RTL range "
                         f"{outcome[0]} band {outcome[1]}: a count sat within one edge of a decision threshold")
    return problems, notes


def scale_for_band(tuning, half_n, band_code, low=0.1, high=5.0):
    """The tuning scale nearest 1 at which calibrate() keeps band_code without cal_fail, with every ideal
    count of the search at least 1.5 edges from its decision, the neighbour check clear of its own and the
    kept count within 2 of the window."""
    steps = range(round((low - 1) / 0.002), round((high - 1) / 0.002) + 1)
    for scale in sorted((1 + step * 0.002 for step in steps), key=lambda value: abs(value - 1)):
        scaled = tuning.scaled(scale)
        margins = []

        def count(range_code, band_code, window):
            ideal = ideal_count(scaled, range_code, band_code, window, half_n)
            margins.append(abs(ideal - (window + 0.5)))
            return int(ideal)

        result = sequence.calibrate(count)
        search = margins[:sequence.RANGE_BITS + sequence.BAND_BITS]
        if result.band_code != band_code or result.cal_fail or min(search) < 1.5 \
                or abs(result.count - sequence.FINE_WINDOW) > 2:
            continue
        # the neighbour check compares a sum of two counts, each within an edge of its ideal
        fast = ideal_count(scaled, result.range_code, min(band_code, 62), sequence.FINE_WINDOW, half_n)
        slow = ideal_count(scaled, result.range_code, min(band_code, 62) + 1, sequence.FINE_WINDOW, half_n)
        if band_code == 63 or abs(fast + slow - 2 * sequence.FINE_WINDOW + 0.5) >= 2.5:
            return scale
    raise ValueError(f"no scale of the tuning puts N = {2 * half_n} at band {band_code}")


# cocotb side

def read(signal):
    value = signal.value
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def now_ps():
    return int(get_sim_time("ps"))


class Plant:
    """Reference clock edges in, fb_clk, early and late out, one model cycle a reference cycle."""

    def __init__(self, dut, tuning, dead=False):
        self.dut = dut
        self.tuning = tuning
        self.core = make_core(tuning)
        self.dead = dead
        self.history = []

    def retune(self, tuning):
        # the core caches each band's line, so the cache goes with the old tuning
        self.tuning = tuning
        self.core.tuning = tuning
        self.core.lines = {}

    def controls(self):
        dut = self.dut
        return Controls(band=read(dut.band), range_code=read(dut.range), icp=read(dut.icp), ndiv=read(dut.ndiv),
                        cp_en=bool(read(dut.cp_en)), clamp=bool(read(dut.clamp)), hold=bool(read(dut.hold)),
                        osc_en=bool(read(dut.osc_en)), div_rst_n=bool(read(dut.div_rst_n)),
                        pfd_rst=bool(read(dut.pfd_rst)))

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            edge = now_ps()
            controls = self.controls()
            cycle = self.core.advance(controls)
            self.history.append((edge, controls, cycle))
            await Timer(1, "ps")
            dut.early.value = int(cycle.early)
            dut.late.value = int(cycle.late)
            if self.dead or not cycle.fb_edges or cycle.frequency_hz <= 0:
                continue
            width = max(1, round(1e12 * controls.ndiv / cycle.frequency_hz))
            for time in cycle.fb_edges:
                cocotb.start_soon(self._pulse(max(1, round(time * 1e12) - 1), width))

    async def _pulse(self, delay_ps, width_ps):
        await Timer(delay_ps, "ps")
        self.dut.fb_clk.value = 1
        await Timer(width_ps, "ps")
        self.dut.fb_clk.value = 0


class Recorder:
    """Each search the RTL runs: its trials and counts, its result and when the pump started."""

    def __init__(self, dut):
        self.dut = dut
        self.calibrations = []
        self.lock_rises = []
        self.lol_rises = []
        self.pump_rises = []

    async def run(self):
        dut = self.dut
        previous = {"lock": 0, "lol": 0, "pfd_run": 0}
        ending = None
        while True:
            await FallingEdge(dut.ref_clk)
            await ReadOnly()
            time = now_ps()
            current = self.calibrations[-1] if self.calibrations else None
            if ending is not None:
                ending.range_code, ending.band_code = read(dut.range), read(dut.band)
                ending.cal_fail = bool(read(dut.cal_fail))
                ending = None
            if current is not None and current.end_ps is None and read(dut.measure_done):
                current.measurements.append(Measurement(read(dut.range), read(dut.band),
                                                        window_of_step(read(dut.cal_step)),
                                                        read(dut.measured_count)))
                if read(dut.search_end) and not read(dut.cal_request):
                    current.end_ps = time + REF_PERIOD_PS // 2
                    ending = current
            if read(dut.search_begin):
                self.calibrations.append(CalibrationRecord(start_ps=time + REF_PERIOD_PS // 2))
            for name, rises in (("lock", self.lock_rises), ("lol", self.lol_rises)):
                level = read(getattr(dut, name))
                if level and not previous[name]:
                    rises.append(time)
                previous[name] = level
            # pfd_rst falls on this falling edge, so it is read after the edge
            level = 1 - read(dut.pfd_rst)
            if level and not previous["pfd_run"]:
                self.pump_rises.append(time)
                if current is not None and current.end_ps is not None and current.pump_ps is None \
                        and time > current.end_ps:
                    current.pump_ps = time
            previous["pfd_run"] = level


class Registers:
    def __init__(self, dut):
        self.dut = dut

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 1
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.ref_clk)
        self.dut.reg_addr.value = address
        await Timer(1, "ps")
        return read(self.dut.reg_rdata)
