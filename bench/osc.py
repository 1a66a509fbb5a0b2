#!/usr/bin/env python3
"""Oscillator bench, the ring's range and band overlap: python3 bench/osc.py, run by signoff at one corner."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from pllbench import measure, oscillator  # noqa: E402
from pllbench.pumpcodes import logic_pump_code  # noqa: E402
from pllbench.spice import Corner, SimulationError, workers  # noqa: E402

WORKERS = int(os.environ.get("OSC_WORKERS", workers(3)))
# Away from the stated wire loads the sign-off reads only the range ends, and OSC_FULL=1 runs the pairs too.
FULL = os.environ.get("OSC_FULL") == "1"

# range ends at vmid, where the band search decides
LOW_END = (0b00, 63)
HIGH_END = (0b11, 0)

# (range, band) of band and band + 1 judged for overlap. Range 11 holds the least overlap everywhere. In
# the sweep of doc/osc_sweep.csv, of the present ring at tt, ss and ff, its three least pairs are bands 0
# and 1, 1 and 2, and 2 and 3 at every corner, and the next keeps only 1.08 to 1.10 times the least, so
# the overlaps of its low bands lie close together (design notes, "Oscillator sweep of the ring with
# junctions").
PAIRS = [(0b11, 0), (0b11, 1), (0b11, 2)]


def ends_only(wire_scale, full=FULL):
    """True when the bench runs only its two range-end runs."""
    return float(wire_scale) != 1.0 and not full


def corner_wire_scale():
    text = os.environ.get("SIGNOFF_WIRE_SCALE")
    if text is None:
        raise SimulationError("SIGNOFF_WIRE_SCALE is not set, so the bench can't tell which runs are read")
    return float(text)


def ring_jobs(vdd, pairs=PAIRS, only_ends=False):
    """Every ring run of the bench as (range, band, vctrl), the range ends first."""
    vmid = round(vdd / 2, 6)
    low, high = oscillator.window_ends(vdd)
    jobs = [(*LOW_END, vmid), (*HIGH_END, vmid)]
    if only_ends:
        return jobs
    for range_code, band in pairs:
        for code in (band, band + 1):
            for vctrl in (low, high):
                if (range_code, code, vctrl) not in jobs:
                    jobs.append((range_code, code, vctrl))
    return jobs


def osc_figures(frequencies, vdd, pairs=PAIRS, only_ends=False):
    """The bench's figures from {(range, band, vctrl): Hz}."""
    vmid = round(vdd / 2, 6)
    low, high = oscillator.window_ends(vdd)
    try:
        f_low = frequencies[(*LOW_END, vmid)]
        f_high = frequencies[(*HIGH_END, vmid)]
    except KeyError as error:
        raise measure.MeasureError(f"missing range end run {error.args[0]}") from error
    range_figures = {
        "f_low_ghz": oscillator._frequency(f_low, "f_low") / 1e9,
        "f_high_ghz": oscillator._frequency(f_high, "f_high") / 1e9,
    }
    if only_ends:
        return range_figures
    ends = {}
    for (range_code, band, vctrl), f_hz in frequencies.items():
        for end, level in (("low", low), ("high", high)):
            if abs(vctrl - level) < 1e-9:
                ends[(range_code, band, end)] = f_hz
    found = oscillator.overlaps(ends, pairs)
    worst, least = oscillator.least_overlap(found)
    figures = {
        **range_figures,
        "overlap_pct": least,
        "overlap_range": worst[0],
        "overlap_band": worst[1],
    }
    for range_code in sorted({pair[0] for pair in pairs}):
        figures[f"overlap_range{range_code:02b}_pct"] = min(value for pair, value in found.items()
                                                            if pair[0] == range_code)
    return figures


def main():
    corner = Corner.from_environment()
    runs = loop.BlockRuns(corner, logic_pump_code(corner.root, loop.HALF_N), workers=WORKERS)
    only_ends = ends_only(corner_wire_scale())
    jobs = ring_jobs(corner.vdd, only_ends=only_ends)
    futures = {job: runs.start_frequency(*job) for job in jobs}

    # every run is waited for, so that each stall is reported with its codes
    frequencies, failures, failed_cpu = {}, [], 0.0
    for (range_code, band, vctrl), future in futures.items():
        try:
            frequencies[(range_code, band, vctrl)] = future.result()
        except SimulationError as error:
            failed_cpu += error.cpu_s or 0.0
            failures.append(f"range {range_code:02b} band {band} vctrl {vctrl:.4f} V: {error}")
    runs.pool.shutdown()
    cpu = sum(runs.cpu_s.values()) + failed_cpu
    print(f"ring_runs = {len(jobs)}")
    print(f"ring_cpu_s = {cpu:.1f}")
    if failures:
        for failure in failures:
            print(f"osc bench: {corner.name} {corner.temp:g} C: {failure}", file=sys.stderr)
        raise SimulationError(f"{len(failures)} of {len(jobs)} ring runs failed")

    for name, value in osc_figures(frequencies, corner.vdd, only_ends=only_ends).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
