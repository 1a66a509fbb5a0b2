#!/usr/bin/env python3
"""Output duty cycle at 5 GHz over mismatch seeds: python3 bench/buffer.py, run by signoff at one corner."""
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from pllbench import measure, netlist  # noqa: E402
from pllbench.spice import Corner, SimulationError, finished, run_deck  # noqa: E402

SEEDS = range(1, 21)
SIGMA = 0.015

# The ring runs once at the preset and its recorded output drives 20 short buffer-only runs, one a seed,
# which costs far less than a ring run for every seed. The record spans whole cycles from the block run's
# first counted rise, and the source repeats it, so the copies join on a rising crossing of vdd/2.
# The record keeps ten cycles, more than the block run counts. At the preset the ring makes them about
# 3.7 ns after en, inside the block run's stop.
RECORD_FIRST_RISE = loop.RING_FIRST_RISE
RECORD_CYCLES = 10

# Output cycles skipped while the coupling settles, then two windows of whole cycles. The coupling's time
# constant is about 2 ns at tt and 2.9 ns at ss (res and cap +20 %), 15 ring cycles, and the buffer starts
# parked with xin about 0.3 V above the level it settles to. A window spans the record exactly, so every
# window sees the same input cycles.
SETTLE_CYCLES = 80
WINDOW_CYCLES = 10
WINDOWS = 2
# The two windows must agree within this. With windows of about one time constant the residual error is
# under twice the step, so 0.05 % bounds it near 0.2 ps.
SETTLE_TOLERANCE_PCT = 0.05
# At 2 ps the duty of the nominal run and of the lowest and highest seeds at all six points agreed with
# 1 ps within 0.002 points (design notes, "Buffer runs at 2 ps").
BUFFER_STEP = "2p"

# The buffer starts disabled, as pll_ctrl leaves it until the ring runs, and en rises half a ring cycle in.
# Enabled at time 0 the operating point must put the first stage on its own trip point and the chain behind
# it in its transition, and with the narrow last PMOS at tt -40 C ngspice left that search on a diverged
# iterate. Disabled, every node sits at a rail or on the parked first stage.
EN_RISE_S = 100e-12
# spare cycles at the end of the run, for output rises that the start leaves out
SPARE_CYCLES = 5

# The seeds start where the nominal run has settled: every buffer node at its level on the record's last
# boundary in that run, with en high. Only a seed's own offset of the self-bias is then left to settle,
# not the whole way from the park's xin at vss.
SEED_SETTLE_CYCLES = 50
WARM_NODES = ("xbuf.coupled", "xbuf.xin", "xbuf.feedback_xin", "xbuf.feedback_y", "xbuf.y", "xbuf.c2", "xbuf.c3",
              "out")


class SerialBlockRuns(loop.BlockRuns):
    """The loop bench's block runs, one ngspice at a time."""

    def __init__(self, corner, icp_code):
        super().__init__(corner, icp_code, workers=1)


# measurements

def whole_cycles(time_s, voltage, level, first_rise, cycles):
    """The waveform from rising crossing first_rise (counted from 1) over that many whole cycles, with both
    ends interpolated onto the crossings and time counted from the first."""
    for name, value, least in (("first_rise", first_rise, 1), ("cycles", cycles, 1)):
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or value < least:
            raise measure.MeasureError(f"{name} must be a whole number of at least {least}, got {value!r}")
    time_s, voltage = measure._waveform(time_s, voltage, "voltage")
    level = measure._finite(level, "level")
    rises = measure.crossings(time_s, voltage, level, "rise", 0.1 * np.ptp(voltage))
    last_rise = first_rise + cycles
    if rises.size < last_rise:
        raise measure.MeasureError(f"{rises.size} rising crossings, the cut needs {last_rise}")
    start, stop = rises[first_rise - 1], rises[last_rise - 1]
    # samples at the crossings themselves would repeat a time in the PWL
    inside = (time_s > start + 1e-15) & (time_s < stop - 1e-15)
    cut_time = np.concatenate(([start], time_s[inside], [stop])) - start
    cut_voltage = np.concatenate(([level], voltage[inside], [level]))
    return cut_time, cut_voltage


def duty_windows(time_s, voltage, level, period, skip, window, count):
    """Duty (%) of each of count successive windows of window whole cycles, after skipping skip cycles.

    Cycles run from one rising crossing of level to the next, and each must last period within 10 % and hold
    exactly one falling crossing, so a missed or extra edge fails.
    """
    period = measure._positive(period, "period")
    for name, value, least in (("skip", skip, 0), ("window", window, 1), ("count", count, 1)):
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool) or value < least:
            raise measure.MeasureError(f"{name} must be a whole number of at least {least}, got {value!r}")
    time_s, voltage = measure._waveform(time_s, voltage, "voltage")
    level = measure._finite(level, "level")
    hysteresis = 0.1 * np.ptp(voltage)
    rises = measure.crossings(time_s, voltage, level, "rise", hysteresis)
    falls = measure.crossings(time_s, voltage, level, "fall", hysteresis)
    needed = skip + window * count + 1
    if rises.size < needed:
        raise measure.MeasureError(f"{rises.size} rising edges, {needed} needed")
    rises = rises[skip:needed]
    periods = np.diff(rises)
    if np.any(np.abs(periods - period) > 0.1 * period):
        bad = int(np.flatnonzero(np.abs(periods - period) > 0.1 * period)[0])
        raise measure.MeasureError(f"cycle {skip + bad + 1} lasts {periods[bad] * 1e12:.1f} ps, "
                                   f"not {period * 1e12:.1f} ps")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling edges in the cycle from {start:.6e} s")
        highs.append(inside[0] - start)
    highs = np.array(highs)
    duties = []
    for k in range(count):
        first, last = k * window, (k + 1) * window
        duties.append(100 * float(np.sum(highs[first:last]) / (rises[last] - rises[first])))
    return duties


def settled_duty(duties, tolerance=SETTLE_TOLERANCE_PCT):
    """The last window's duty, once it agrees with the one before within tolerance (percentage points)."""
    duties = measure._vector(duties, "window duties", 2)
    tolerance = measure._positive(tolerance, "tolerance")
    step = float(duties[-1] - duties[-2])
    if abs(step) > tolerance:
        raise measure.MeasureError(f"duty still moves {step:+.3f} % between its last two windows "
                                   f"(tolerance {tolerance} %)")
    return float(duties[-1]), step


def duty_extremes(duties):
    """Lowest and highest duty over the seeds, each with its seed."""
    if not duties:
        raise measure.MeasureError("no seed's duty to judge")
    values = {seed: measure._finite(value, f"seed {seed} duty") for seed, value in duties.items()}
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return {"min": values[low], "min_seed": low, "max": values[high], "max_seed": high}


def slowest_edge(time_s, voltage, level, start, stop):
    """Smallest slope magnitude (V/s) at a crossing of level, rising or falling, between start and stop."""
    time_s, voltage = measure._waveform(time_s, voltage, "voltage")
    level = measure._finite(level, "level")
    inside = np.flatnonzero((time_s >= start) & (time_s <= stop))
    if inside.size < 2:
        raise measure.MeasureError(f"fewer than two samples from {start:.4e} to {stop:.4e} s")
    time_s, voltage = time_s[inside], voltage[inside]
    above = voltage >= level
    crossing = np.flatnonzero(above[1:] != above[:-1])
    rising = above[crossing + 1]
    if not (rising.any() and (~rising).any()):
        raise measure.MeasureError("the window lacks a rising or a falling crossing")
    slopes = np.abs(np.diff(voltage)[crossing] / np.diff(time_s)[crossing])
    return float(np.min(slopes))


# decks

def record_deck(corner, blocks, stop):
    """The loop bench's ring block run at the preset, writing the buffer's input node."""
    deck = loop.vco_deck(corner, blocks["range_code"], blocks["band_code"], blocks["vctrl_v"],
                         blocks["icp_code"], stop, last_rise=RECORD_FIRST_RISE + RECORD_CYCLES)
    if deck.count(".endc") != 1:
        raise SimulationError("the ring deck has no single .endc to add the record to")
    record = "set wr_singlescale\nset wr_vecnames\nwrdata ring.txt v(oscb)\n"
    return deck.replace(".endc", record + ".endc")


def repeated_record(cut_time, cut_voltage, stop):
    """The record of whole cycles laid end to end from time 0 until past stop.

    The record must start at time 0 and end at the level it starts at, so each copy joins the last on
    its first point.
    """
    cut_time, cut_voltage = measure._waveform(cut_time, cut_voltage, "record")
    stop = measure._positive(stop, "stop")
    if cut_time[0] != 0.0:
        raise measure.MeasureError(f"the record starts at {cut_time[0]:.4e} s, not at 0")
    if abs(cut_voltage[-1] - cut_voltage[0]) > 1e-6:
        raise measure.MeasureError("the record ends at another level than it starts")
    span = cut_time[-1]
    copies = int(np.ceil(stop / span))
    times = [cut_time] + [cut_time[1:] + k * span for k in range(1, copies)]
    voltages = [cut_voltage] + [cut_voltage[1:]] * (copies - 1)
    return np.concatenate(times), np.concatenate(voltages)


def pwl_text(time_s, voltage, per_line=8):
    """Points of a behavioural pwl(), comma separated, per_line to a continuation line."""
    points = [f"{t:.9e}, {v:.6f}" for t, v in zip(time_s, voltage)]
    lines = [", ".join(points[k:k + per_line]) for k in range(0, len(points), per_line)]
    return ",\n+ ".join(lines)


def warm_state(table, span):
    """Every warm node's level on the last record boundary of a run, at least a tenth of the record before
    its end."""
    time_s = measure._increasing(table["time"], "time", 2)
    span = measure._positive(span, "record span")
    boundary = np.floor((time_s[-1] - 0.1 * span) / span) * span
    if boundary <= 0:
        raise measure.MeasureError(f"the run of {time_s[-1]:.4e} s holds no whole record")
    state = {}
    for node in WARM_NODES:
        name = f"v({node})"
        if name not in table:
            raise measure.MeasureError(f"the run lacks {name}")
        values = measure._vector(table[name], name, time_s.size)
        state[node] = float(np.interp(boundary, time_s, values))
    return state


def start_lines(warm):
    """en from the park as pll_ctrl raises it, or held high with the buffer at a warm state."""
    if warm is None:
        return f"Ven en_src 0 PWL(0 0 {EN_RISE_S:.4e} 0 {EN_RISE_S + 15e-12:.4e} {{vdd}})\n"
    missing = [node for node in WARM_NODES if node not in warm]
    if missing:
        raise SimulationError("no warm level of " + ", ".join(missing))
    levels = " ".join(f"v({node})={warm[node]:.6f}" for node in WARM_NODES)
    return f"Ven en_src 0 {{vdd}}\n.ic {levels}\n"


def buffer_deck(corner, seed, sigma, cut_time, cut_voltage, stop, warm=None):
    saved = " ".join(["v(in)", "v(out)"] + [f"v({node})" for node in WARM_NODES if node != "out"])
    return f"""outbuf on the recorded ring waveform, seed {seed}
{loop.seeded_header(corner, seed)}.include {corner.netlist}
.param vt_sigma={sigma}
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}

* The recorded node already carries a buffer and its wire, so the source drives it with no resistance.
* A behavioural source replays the record. A PWL source sets a breakpoint at every point and cuts the
* step after each, which took 4.4 times the time points.
Bin in 0 V=pwl(time,
+ {pwl_text(*repeated_record(cut_time, cut_voltage, stop))})

* en through 100 ohm and an inverter pair on the bench supply
{start_lines(warm)}Ren en_src en_a 100
{netlist.inverter_pair('en', 'en_a', 'en_b', 'en')}
Cw_en en 0 {{0.5f*wire_scale}}

Xbuf vdd 0 in en out outbuf
Cw_out out 0 {{1f*wire_scale}}
Cload out 0 10f

.options method=trap
.tran 1p {stop:.6e} 0 {BUFFER_STEP}
.control
save {saved}
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
set wr_singlescale
set wr_vecnames
wrdata buffer.txt {saved}
.endc
.end
"""


# bench

def record_ring(corner, blocks):
    stop = loop.RING_STOP_S
    result, _ = run_deck(record_deck(corner, blocks, stop), corner.workdir / "ring", "ring")
    loop.ring_finished(result, stop)
    table = measure.read_table(corner.workdir / "ring" / "ring.txt")
    cut_time, cut_voltage = whole_cycles(table["time"], table["v(oscb)"], corner.vdd / 2, RECORD_FIRST_RISE,
                                         RECORD_CYCLES)
    return cut_time, cut_voltage, result["_cpu_s"]


def seed_figures(table, vdd, period, settle=SETTLE_CYCLES):
    """Settled output duty, its last window step, the input's duty and the first stage's slowest edge."""
    level = vdd / 2
    windows = duty_windows(table["time"], table["v(out)"], level, period, settle, WINDOW_CYCLES, WINDOWS)
    duty, step = settled_duty(windows)
    # the input must keep the ring's period for the whole run, or the repeat of the record failed
    input_duty = duty_windows(table["time"], table["v(in)"], level, period, settle, WINDOW_CYCLES, WINDOWS)[-1]
    slew = slowest_edge(table["time"], table["v(xbuf.y)"], level, settle * period, table["time"][-1])
    return {"duty": duty, "step": step, "input_duty": input_duty, "slew": slew}


def run_seed(corner, seed, cut_time, cut_voltage, sigma=SIGMA, name=None, warm=None):
    """One buffer run: from the park with en rising as pll_ctrl raises it, or from a warm state."""
    period = cut_time[-1] / RECORD_CYCLES
    settle = SETTLE_CYCLES if warm is None else SEED_SETTLE_CYCLES
    stop = (EN_RISE_S if warm is None else 0.0) + (settle + WINDOWS * WINDOW_CYCLES + SPARE_CYCLES) * period
    workdir = corner.workdir / (name or f"seed{seed}")
    result, _ = run_deck(buffer_deck(corner, seed, sigma, cut_time, cut_voltage, stop, warm), workdir, "buffer")
    finished(result, stop)
    table = measure.read_table(workdir / "buffer.txt")
    figures = seed_figures(table, corner.vdd, period, settle)
    figures["cpu_s"] = result["_cpu_s"]
    if warm is None:
        figures["warm"] = warm_state(table, cut_time[-1])
    return figures


def main():
    wall = time.monotonic()
    corner = Corner.from_environment()
    loop.BlockRuns = SerialBlockRuns
    blocks = loop.block_figures(corner)
    blocks_cpu = sum(blocks["runs"].cpu_s.values())

    cut_time, cut_voltage, ring_cpu = record_ring(corner, blocks)
    period = cut_time[-1] / RECORD_CYCLES
    print(f"ring_ghz = {1e-9 / period:.5f}")
    print(f"ring_points = {cut_time.size}")

    nominal = run_seed(corner, SEEDS[0], cut_time, cut_voltage, sigma=0.0, name="nominal")
    runs = {seed: run_seed(corner, seed, cut_time, cut_voltage, warm=nominal["warm"]) for seed in SEEDS}
    for seed, run in runs.items():
        print(f"seed{seed}_duty_pct = {run['duty']:.3f}")
    extremes = duty_extremes({seed: run["duty"] for seed, run in runs.items()})
    buffer_cpu = nominal["cpu_s"] + sum(run["cpu_s"] for run in runs.values())

    print(f"input_duty_pct = {nominal['input_duty']:.3f}")
    print(f"nominal_duty_pct = {nominal['duty']:.3f}")
    print(f"settle_cycles = {SETTLE_CYCLES}")
    print(f"seed_settle_cycles = {SEED_SETTLE_CYCLES}")
    for node, level in nominal["warm"].items():
        print(f"warm_{node.replace('xbuf.', '')}_v = {level:.5f}")
    steps = [nominal["step"]] + [run["step"] for run in runs.values()]
    print(f"settle_step_max_pct = {max(abs(step) for step in steps):.4f}")
    print(f"first_stage_edge_min_mv_ps = {min(run['slew'] for run in runs.values()) * 1e-9:.2f}")
    print(f"duty_min_seed = {extremes['min_seed']}")
    print(f"duty_max_seed = {extremes['max_seed']}")
    print(f"duty_min_pct = {extremes['min']:.3f}")
    print(f"duty_max_pct = {extremes['max']:.3f}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"ring_cpu_s = {ring_cpu:.1f}")
    print(f"buffer_cpu_s = {buffer_cpu:.1f}")
    print(f"cpu_s = {blocks_cpu + ring_cpu + buffer_cpu:.1f}")
    print(f"wall_s = {time.monotonic() - wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"buffer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
