#!/usr/bin/env python3
"""Standby power of the whole core and the droop of C1: python3 bench/standby.py, run by signoff at one corner."""
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from pllbench import measure  # noqa: E402
from pllbench.droop import run_droop  # noqa: E402
from pllbench.spice import Corner, SimulationError, finished, run_deck  # noqa: E402

PERIOD = 1 / loop.REFERENCE_HZ
# The loop's 4 ps step throughout, so that the ring runs at its presets' discretisation. At 20 ps the
# quiet start costs a fifth as much, but the run stalled where the ring and pump start (trap and gear).
STEP = loop.LOOP_STEP

# awake: the logic's start cycles, then RUN_CYCLES with the pump running before sleep is asserted
RUN_CYCLES = 7
AWAKE_CYCLES = 4

# standby: successive windows of whole reference cycles from the logic's entry into standby, read once two
# successive windows agree. Windows of two cycles, since the ring is stopped and the level then drifts by
# well under 1 % in 8 ns; two spare windows follow the three that the criterion needs at the earliest.
WINDOW_CYCLES = 2
STANDBY_WINDOWS = 6
SETTLE_TOLERANCE = 0.01
# or 0.5 uW, 1 % of the 50 uW budget, since a level of 15 to 20 uW still drifts by about 1 % a window
SETTLE_FLOOR_W = 0.5e-6

SAVED = ["i(vdd)", "v(ref)", "v(fb)", "v(vctrl)", "v(cp_en)", "v(pfd_rst)", "v(hold)", "v(clamp)",
         "v(osc_en)", "v(buf_en)", "v(div_rst_n)"]

# control levels that pll_ctrl holds in standby
STANDBY_LEVELS = {"v(cp_en)": 0, "v(pfd_rst)": 1, "v(hold)": 1, "v(clamp)": 0, "v(osc_en)": 0,
                  "v(buf_en)": 0, "v(div_rst_n)": 0}


class SerialBlockRuns(loop.BlockRuns):
    """The loop bench's block runs, one ngspice at a time, since this bench runs beside the loop bench."""

    def __init__(self, corner, icp_code):
        super().__init__(corner, icp_code, workers=1)


# stimulus

def sleep_stimulus(path, writes, period, sleep_events):
    """The loop bench's register file with sleep changed at each (time, level)."""
    names, writes_done = loop.stimulus(path, writes, period)
    lines = Path(path).read_text().splitlines()
    rows = [[float(line.split()[0])] + line.split()[1:] for line in lines[1:]]
    column = 1 + names.index("sleep")
    for when, level in sorted(sleep_events):
        if when <= rows[-1][0]:
            raise SimulationError(f"sleep change at {when:.4e} s comes before the register writes end")
        row = [when] + rows[-1][1:]
        row[column] = f"{level}s"
        rows.append(row)
    text = [lines[0]] + [f"{row[0]:.6e} " + " ".join(row[1:]) for row in rows]
    Path(path).write_text("\n".join(text) + "\n")
    return writes_done


# deck

def core_deck(corner, library, stimulus_file, stop, blocks, saved, output, step=STEP):
    """The whole core with pll_ctrl in d_cosim, started at the loop's preset from the block figures."""
    vdd = corner.vdd
    cycles = int(np.ceil(stop / PERIOD)) + 1
    top = corner.root / "spice" / "pll.sp"
    vectors = " ".join(saved)
    writes = loop.register_writes(blocks["range_code"], blocks["band_code"])
    release = loop.hold_release(loop.osc_edge_of(writes), PERIOD)
    return f"""goulockringpll core from the preset into standby, transistors with pll_ctrl in d_cosim
{corner.includes()}.include {top}
.param vt_sigma=0

* the core's supply feeds nothing else
{loop.supply_lines()}
* reference with real edges through a source resistance and two inverters
{loop.core_lines(loop.reference_pwl(cycles, PERIOD, vdd))}
* control logic
{loop.logic_lines(library, stimulus_file)}
* The preset stands in for the clamp's precharge and the search that the automatic start would take
* 700 cycles for.
{loop.preset_lines(blocks["vctrl_v"], blocks["bias_v"], release)}* no shunt, because 10 Gohm on vctrl or C1 leaks as much as C1 may lose in standby
.options method=trap
.tran 1p {stop:.6e} 0 {step} uic
.control
save {vectors}
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
set wr_singlescale
set wr_vecnames
wrdata {output} {vectors}
.endc
.end
"""


# measurements

def window_powers(time_s, current, vdd, start, length, count):
    """Mean supply power over count successive windows of length from start."""
    length = measure._positive(length, "window length")
    if not isinstance(count, (int, np.integer)) or isinstance(count, bool) or count < 1:
        raise measure.MeasureError(f"window count must be a positive whole number, got {count!r}")
    return [measure.average_power(time_s, current, vdd, start + k * length, start + (k + 1) * length)
            for k in range(count)]


def settled_power(powers, tolerance=SETTLE_TOLERANCE, floor=SETTLE_FLOOR_W):
    """Power of the window after the first two successive windows that agree within tolerance of the later,
    or within floor watts."""
    powers = measure._vector(powers, "window powers", 3)
    tolerance = measure._positive(tolerance, "tolerance")
    floor = measure._positive(floor, "floor")
    if np.any(powers <= 0):
        raise measure.MeasureError("a window power is not positive")
    for index in range(1, powers.size - 1):
        previous, last = powers[index - 1], powers[index]
        if abs(last - previous) <= max(tolerance * last, floor):
            return {"window": index, "previous": float(previous), "last": float(last),
                    "difference": float((last - previous) / last), "power": float(powers[index + 1])}
    steps = ", ".join(f"{(b - a) / b:+.4f}" for a, b in zip(powers[:-2], powers[1:-1]))
    raise measure.MeasureError(f"standby power never settles within {tolerance:.3f} or {floor * 1e6:.2f} uW "
                              f"(window steps {steps})")


def first_edge(time_s, level, vdd, edge, after):
    """First crossing of vdd/2 on edge after time after."""
    found = measure.crossings(time_s, level, vdd / 2, edge)
    found = found[found > after]
    if not found.size:
        raise measure.MeasureError(f"no {edge} edge after {after:.4e} s")
    return float(found[0])


def controls_held(table, vdd, start, stop, levels=STANDBY_LEVELS):
    """Fail unless every control stays at its level (within 10 % of a rail) from start to stop."""
    time_s = table["time"]
    inside = (time_s >= start) & (time_s <= stop)
    if not inside.any():
        raise measure.MeasureError(f"no samples from {start:.4e} to {stop:.4e} s")
    for name, high in levels.items():
        if name not in table:
            raise measure.MeasureError(f"the table lacks {name}")
        level = table[name][inside]
        held = level > 0.9 * vdd if high else level < 0.1 * vdd
        if not held.all():
            raise measure.MeasureError(f"{name} leaves its standby level at {time_s[inside][~held][0]:.4e} s")


def awake_figures(table, vdd, start, stop, half_n=loop.HALF_N, period=PERIOD):
    """Supply power, ring frequency from fb and mean fb - ref over the awake window."""
    time_s = table["time"]
    fb_edges = measure.crossings(time_s, table["v(fb)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    ref_edges = measure.crossings(time_s, table["v(ref)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise measure.MeasureError("too few reference or feedback edges in the awake window")
    errors = measure.phase_errors(ref_edges, fb_edges, period)
    # a fast feedback slips a cycle without ever being half a period off its nearest reference edge
    index, _ = measure._nearest(ref_edges, fb_edges)
    if np.any(np.diff(index) != 1):
        raise measure.MeasureError("the feedback slips a cycle in the awake window")
    return {
        "power": measure.average_power(time_s, -table["i(vdd)"], vdd, start, stop),
        "ring_hz": 2 * half_n * measure.mean_frequency(fb_edges[index]),
        "phase_error": float(np.mean(errors)),
    }


# bench

def run_into_standby(corner, blocks):
    library = (corner.root / loop.COSIM_LIBRARY).resolve()
    if not library.is_file():
        raise SimulationError(f"missing {library}: run 'make cosim' first")
    stimulus_file = corner.workdir / "registers.txt"
    writes = loop.register_writes(blocks["range_code"], blocks["band_code"])

    # The enable is the last write. The ring starts 1.5 cycles later and the pump START_CYCLES and a half
    # after that.
    enable_s = (2.5 + len(writes) - 1) * PERIOD
    sleep_s = enable_s + (2 + loop.START_CYCLES + RUN_CYCLES) * PERIOD
    writes_done = sleep_stimulus(stimulus_file, writes, PERIOD, [(sleep_s, 1)])
    # sleep crosses two flops, then one cycle parks the loop before standby
    stop = sleep_s + (4 + WINDOW_CYCLES * STANDBY_WINDOWS + 1) * PERIOD

    deck = core_deck(corner, library, stimulus_file, stop, blocks, SAVED, "standby.txt")
    result, _ = run_deck(deck, corner.workdir, "standby")
    finished(result, stop)
    table = measure.read_table(corner.workdir / "standby.txt")
    return table, result, writes_done, sleep_s


def standby_figures(table, vdd, writes_done, sleep_s):
    """Awake and standby figures of a run, timed from the logic's own controls."""
    time_s = table["time"]
    pump_start = first_edge(time_s, table["v(pfd_rst)"], vdd, "fall", writes_done)
    pump_stop = first_edge(time_s, table["v(cp_en)"], vdd, "fall", sleep_s)
    standby_s = first_edge(time_s, table["v(osc_en)"], vdd, "fall", sleep_s)
    awake_start = pump_stop - AWAKE_CYCLES * PERIOD
    if awake_start < pump_start:
        raise measure.MeasureError("the awake window starts before the pump runs")
    awake = awake_figures(table, vdd, awake_start, pump_stop)

    length = WINDOW_CYCLES * PERIOD
    end = standby_s + STANDBY_WINDOWS * length
    if end > time_s[-1]:
        raise measure.MeasureError(f"the run ends at {time_s[-1]:.4e} s, before the last window ({end:.4e} s)")
    controls_held(table, vdd, standby_s + 0.1 * PERIOD, end)
    powers = window_powers(time_s, -table["i(vdd)"], vdd, standby_s, length, STANDBY_WINDOWS)
    return {
        "vctrl_at_enable": float(np.interp(writes_done, time_s, table["v(vctrl)"])),
        "pump_start": pump_start,
        "pump_stop": pump_stop,
        "hold": first_edge(time_s, table["v(hold)"], vdd, "rise", sleep_s),
        "standby": standby_s,
        "awake": awake,
        "powers": powers,
        "settled": settled_power(powers),
    }


def main():
    wall = time.monotonic()
    corner = Corner.from_environment()
    loop.BlockRuns = SerialBlockRuns
    blocks = loop.block_figures(corner)
    blocks_cpu = sum(blocks["runs"].cpu_s.values())

    # The droop runs at 125 C at every corner, where leakage is worst, from the corner's own preset.
    droop = run_droop(corner, blocks["range_code"], blocks["icp_code"], blocks["vctrl_v"])
    print(f"droop_temperature_c = {droop['temperature_c']:.0f}")
    print(f"droop_vctrl_before_v = {droop['vctrl_before_v']:.5f}")
    print(f"droop_c1_mv = {droop['droop_c1_mv']:.4f}")
    print(f"droop_vctrl_floating_mv = {droop['droop_vctrl_floating_mv']:.4f}")
    print(f"droop_vctrl_mv = {droop['droop_vctrl_mv']:.4f}")
    print(f"charge_lost_fc = {droop['charge_lost_fc']:.3f}")
    print(f"droop_plate_mv = {droop['plate_mv']:.4f}")
    print(f"droop_dump_offset_mv = {droop['dump_offset_mv']:.3f}")
    print(f"droop_cpu_s = {droop['cpu_s']:.1f}")

    table, result, writes_done, sleep_s = run_into_standby(corner, blocks)
    figures = standby_figures(table, corner.vdd, writes_done, sleep_s)
    awake, settled = figures["awake"], figures["settled"]

    print(f"vctrl_at_enable_v = {figures['vctrl_at_enable']:.5f}")
    print(f"pump_start_ns = {figures['pump_start'] * 1e9:.2f}")
    print(f"awake_ring_ghz = {awake['ring_hz'] / 1e9:.5f}")
    print(f"awake_phase_error_ps = {awake['phase_error'] * 1e12:.2f}")
    print(f"awake_power_uw = {awake['power'] * 1e6:.2f}")
    print(f"sleep_ns = {sleep_s * 1e9:.2f}")
    print(f"pump_stop_ns = {figures['pump_stop'] * 1e9:.2f}")
    print(f"hold_ns = {figures['hold'] * 1e9:.2f}")
    print(f"standby_entry_ns = {figures['standby'] * 1e9:.2f}")
    for index, power in enumerate(figures["powers"]):
        print(f"window{index}_power_uw = {power * 1e6:.4f}")
    print(f"criterion_window = {settled['window']}")
    print(f"criterion_previous_uw = {settled['previous'] * 1e6:.4f}")
    print(f"criterion_last_uw = {settled['last'] * 1e6:.4f}")
    print(f"criterion_difference_pct = {100 * settled['difference']:.4f}")
    print(f"power_uw = {settled['power'] * 1e6:.4f}")
    print(f"standby_cpu_s = {result['_cpu_s']:.1f}")
    print(f"cpu_s = {blocks_cpu + droop['cpu_s'] + result['_cpu_s']:.1f}")
    print(f"wall_s = {time.monotonic() - wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"standby bench failed: {error}", file=sys.stderr)
        sys.exit(1)
