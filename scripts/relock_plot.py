#!/usr/bin/env python3
"""Relock transient of the phase-domain model at tt 125 C, drawn into doc/relock.png."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from model import relock, sequence  # noqa: E402
from pllbench import modelbench  # noqa: E402
from pllbench.droop import run_droop  # noqa: E402
from pllbench.measure import MeasureError  # noqa: E402
from pllbench.spice import Corner, SimulationError  # noqa: E402

CORNER = "tt"
TEMPERATURE_C = 125
WORK = ROOT / "build" / "relock_plot"
PLOT = ROOT / "doc" / "relock.png"
# compared edges drawn after the one from which the error stays inside the window
AFTER_EDGES = 24


class SerialBlockRuns(loop.BlockRuns):
    """The loop bench's block runs, one ngspice at a time."""

    def __init__(self, corner, icp_code):
        super().__init__(corner, icp_code, workers=1)


def wake_runs(parameters, c1_droop_v, vctrl_droop_v):
    """Errors of every start phase that relock.relock tries, and the worst of them."""
    ring_period = 1 / parameters.f_lock_band_hz
    starts = relock.DIVIDER_LATENCY_S + np.arange(relock.START_PHASES) / relock.START_PHASES * ring_period
    runs = [relock.relock_from(parameters, c1_droop_v, vctrl_droop_v, start) for start in starts]
    if any(edge is None for edge, _ in runs):
        raise SimulationError("a start phase did not relock within the model's cycle limit")
    worst = relock.relock(parameters, c1_droop_v, vctrl_droop_v)
    return runs, worst


def main():
    corner = Corner.from_limits(ROOT, CORNER, {"temp": TEMPERATURE_C}, WORK, f"{CORNER}_temp_{TEMPERATURE_C}")
    loop.BlockRuns = SerialBlockRuns
    blocks = loop.block_figures(corner)
    parameters = modelbench.loop_parameters(corner, blocks)
    droop = run_droop(corner, blocks["range_code"], blocks["icp_code"], blocks["vctrl_v"], WORK / "droop")
    c1_droop_v, vctrl_droop_v = droop["droop_c1_release_mv"] * 1e-3, droop["droop_vctrl_mv"] * 1e-3
    runs, worst = wake_runs(parameters, c1_droop_v, vctrl_droop_v)

    # compared edge k comes after the synchroniser, the start cycles and the pfd's half-cycle release
    period = 1 / parameters.reference_hz
    first_edge = (relock.SYNC_CYCLES + sequence.START_CYCLES + 1) * period
    edges = min(worst.cycles + AFTER_EDGES, worst.errors.size)
    time_ns = (first_edge + np.arange(edges) * period) * 1e9

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    for _, errors in runs:
        axes.plot(time_ns, errors[:edges] * 1e12, "-", color="0.75", linewidth=0.8)
    axes.plot(time_ns, worst.errors[:edges] * 1e12, ".-", markersize=3, color="tab:blue",
              label=f"worst start, {worst.start_error_s * 1e12:.0f} ps")
    window_ps = relock.RELOCK_WINDOW_S * 1e12
    axes.axhspan(-window_ps, window_ps, color="0.92", zorder=0)
    axes.axvline(worst.total_s * 1e9, color="tab:red", linewidth=0.8,
                 label=f"within {window_ps:.0f} ps from {worst.total_s * 1e9:.0f} ns")
    axes.set_xlim(0, time_ns[-1] + period * 1e9)
    axes.set_xlabel("time from sleep falling (ns)")
    axes.set_ylabel("fb - ref (ps)")
    axes.set_title(f"Relock after 20 µs of standby at {CORNER}, {TEMPERATURE_C} °C, phase-domain model, "
                   f"the 16 start phases in grey", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=80)

    print(f"relock_ns = {worst.total_s * 1e9:.1f}")
    print(f"relock_cycles = {worst.cycles}")
    print(f"relock_start_error_ps = {worst.start_error_s * 1e12:.1f}")
    print(f"droop_c1_mv = {droop['droop_c1_mv']:.4f}")
    print(f"droop_c1_release_mv = {droop['droop_c1_release_mv']:.4f}")
    print(f"droop_vctrl_mv = {droop['droop_vctrl_mv']:.4f}")
    print(f"kvco_ghz_per_v = {parameters.kvco_hz_per_v / 1e9:.4f}")
    print(f"icp_ua = {parameters.icp_a * 1e6:.3f}")
    print(f"r_kohm = {parameters.r / 1e3:.3f}")
    print(f"c1_pf = {parameters.c1 * 1e12:.3f}")
    print(f"c2_pf = {parameters.c2 * 1e12:.4f}")
    print(f"blocks_cpu_s = {sum(blocks['runs'].cpu_s.values()):.1f}")
    print(f"droop_cpu_s = {droop['cpu_s']:.1f}")
    print(f"{PLOT.name}: {PLOT.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ValueError) as error:
        print(f"relock plot: {error}", file=sys.stderr)
        sys.exit(1)
