#!/usr/bin/env python3
"""A transistor wake from standby at one corner, written to doc/wake_run.rst (make wake-run)."""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import standby  # noqa: E402
from pllbench import measure  # noqa: E402
from pllbench.spice import Corner, SimulationError, finished, run_deck  # noqa: E402

PERIOD = standby.PERIOD
WORK = ROOT / "build" / "wake"
DOCUMENT = ROOT / "doc" / "wake_run.rst"

# reference cycles the loop runs before sleep, long enough to settle after its start as in the loop bench
# (the criterion held by compared edge 135 at ss), then cycles in standby and after sleep falls
AWAKE_RUN_CYCLES = 150
STANDBY_CYCLES = 12
AFTER_CYCLES = 40

# the first compared edge's net pump pulse must equal its phase error within this
PULSE_TOLERANCE_S = 5e-12
# compared edges over which the correction is judged
SHOWN_EDGES = 12
LATE_EDGES = (10, 20)

SAVED = standby.SAVED + ["v(xpll.up)", "v(xpll.dn)"]


# measurements

def pulse_widths(time_s, level, vdd, start, stop):
    """Total time a switch signal is above vdd/2 between start and stop."""
    time_s, level = measure._waveform(time_s, level, "switch signal")
    if stop <= start:
        raise measure.MeasureError("the window ends before it starts")
    grid = np.linspace(start, stop, 4001)
    high = np.interp(grid, time_s, level) > vdd / 2
    return float(np.count_nonzero(high[:-1]) * (grid[1] - grid[0]))


def compared_pulses(table, vdd, release, period=PERIOD, count=AFTER_CYCLES):
    """Phase error and up and down pulse widths at each reference edge after the detector's release."""
    time_s = table["time"]
    ref_edges = measure.crossings(time_s, table["v(ref)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    fb_edges = measure.crossings(time_s, table["v(fb)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    ref_edges = ref_edges[(ref_edges > release) & (ref_edges + period / 2 < time_s[-1])][:count]
    if ref_edges.size < LATE_EDGES[1]:
        raise measure.MeasureError(f"only {ref_edges.size} compared reference edges after the release")
    errors = measure.phase_errors(ref_edges, fb_edges, period)
    rows = []
    for edge, error in zip(ref_edges, errors):
        start, stop = edge - period / 2, edge + period / 2
        rows.append({"ref": float(edge), "error": float(error),
                     "up": pulse_widths(time_s, table["v(xpll.up)"], vdd, start, stop),
                     "dn": pulse_widths(time_s, table["v(xpll.dn)"], vdd, start, stop)})
    return rows


def wake_checks(rows, quiet_up, quiet_dn, vctrl_first, vctrl_late, tolerance=PULSE_TOLERANCE_S):
    """The two claims of the run: no stale pulse, and a correction of the right sign."""
    first = rows[0]
    net = first["up"] - first["dn"]
    stale = quiet_up > 0 or quiet_dn > 0 or abs(net - first["error"]) > tolerance
    late = np.mean([row["error"] for row in rows[LATE_EDGES[0]:LATE_EDGES[1]]])
    shrinks = abs(late) < abs(first["error"])
    # fb late (positive error) pumps up, and the ring speeds up with vctrl
    direction = np.sign(vctrl_late - vctrl_first) == np.sign(first["error"])
    return {"net_first": net, "stale": bool(stale), "late_mean": float(late), "shrinks": bool(shrinks),
            "direction": bool(direction)}


# run

def wake(corner):
    library = (ROOT / loop.COSIM_LIBRARY).resolve()
    if not library.is_file():
        raise SimulationError(f"missing {library}: run 'make cosim' first")
    blocks = loop.block_figures(corner)
    writes = loop.register_writes(blocks["range_code"], blocks["band_code"])
    enable_s = (2.5 + len(writes) - 1) * PERIOD
    sleep_s = enable_s + (2 + loop.START_CYCLES + AWAKE_RUN_CYCLES) * PERIOD
    wake_s = sleep_s + (4 + STANDBY_CYCLES) * PERIOD
    stop = wake_s + AFTER_CYCLES * PERIOD
    stimulus = corner.workdir / "registers.txt"
    standby.sleep_stimulus(stimulus, writes, PERIOD, [(sleep_s, 1), (wake_s, 0)])
    deck = standby.core_deck(corner, library, stimulus, stop, blocks, SAVED, "wake.txt")
    result, _ = run_deck(deck, corner.workdir, "wake")
    finished(result, stop)
    table = measure.read_table(corner.workdir / "wake.txt")

    vdd, time_s = corner.vdd, table["time"]
    standby_s = standby.first_edge(time_s, table["v(osc_en)"], vdd, "fall", sleep_s)
    ring_on = standby.first_edge(time_s, table["v(osc_en)"], vdd, "rise", wake_s)
    pump_on = standby.first_edge(time_s, table["v(cp_en)"], vdd, "rise", wake_s)
    release = standby.first_edge(time_s, table["v(pfd_rst)"], vdd, "fall", wake_s)
    rows = compared_pulses(table, vdd, release)
    quiet = (min(pump_on, release), rows[0]["ref"] - PERIOD / 2)
    quiet_up = pulse_widths(time_s, table["v(xpll.up)"], vdd, *quiet) if quiet[1] > quiet[0] else 0.0
    quiet_dn = pulse_widths(time_s, table["v(xpll.dn)"], vdd, *quiet) if quiet[1] > quiet[0] else 0.0
    vctrl = table["v(vctrl)"]
    vctrl_first = float(np.interp(rows[0]["ref"] - PERIOD / 2, time_s, vctrl))
    vctrl_late = float(np.interp(rows[LATE_EDGES[1] - 1]["ref"], time_s, vctrl))
    checks = wake_checks(rows, quiet_up, quiet_dn, vctrl_first, vctrl_late)
    return {"blocks": blocks, "result": result, "sleep": sleep_s, "standby": standby_s, "wake": wake_s,
            "ring_on": ring_on, "pump_on": pump_on, "release": release, "rows": rows, "quiet": quiet,
            "quiet_up": quiet_up, "quiet_dn": quiet_dn, "vctrl_first": vctrl_first, "vctrl_late": vctrl_late,
            "checks": checks}


# document

def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if done.returncode:
        raise SimulationError("no git revision")
    return done.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def document(corner, found):
    rows, checks = found["rows"], found["checks"]
    cpu = found["result"]["_cpu_s"] + sum(found["blocks"]["runs"].cpu_s.values())
    lines = [
        ".. Generated by scripts/wake_run.py (make wake-run); edit the script, not this file.",
        "",
        "Transistor wake from standby",
        "============================",
        "",
        f"The whole core with pll_ctrl in d_cosim at {corner.name} ({corner.vdd:g} V, {corner.temp:g} °C) is "
        "brought up at 5 GHz at the codes that",
        f"the logic sets, as the standby bench does, left to lock for {AWAKE_RUN_CYCLES} reference cycles, put "
        "into standby, and woken",
        f"after {STANDBY_CYCLES} reference cycles. The run is",
        f"from commit {revision()} (schematic) and took {cpu:.0f} s of CPU, block runs included.",
        "",
        "================================================  ============",
        "Event                                             Time (ns)",
        "================================================  ============",
        f"sleep asserted                                    {found['sleep'] * 1e9:.2f}",
        f"ring stopped (osc_en falls)                       {found['standby'] * 1e9:.2f}",
        f"sleep released                                    {found['wake'] * 1e9:.2f}",
        f"ring started (osc_en rises)                       {found['ring_on'] * 1e9:.2f}",
        f"pump biased (cp_en rises)                         {found['pump_on'] * 1e9:.2f}",
        f"detector released (pfd_rst falls)                 {found['release'] * 1e9:.2f}",
        f"first compared reference edge                     {rows[0]['ref'] * 1e9:.2f}",
        "================================================  ============",
        "",
        f"From the pump's bias to half a cycle before the first compared edge, up is high for "
        f"{found['quiet_up'] * 1e12:.1f} ps and",
        f"down for {found['quiet_dn'] * 1e12:.1f} ps. At the first compared edge the net pump pulse (up less down) is "
        f"{checks['net_first'] * 1e12:.1f} ps against",
        f"a phase error of {rows[0]['error'] * 1e12:.1f} ps (fb - ref), so "
        + ("no stale pulse is pumped." if not checks["stale"] else "a stale pulse is pumped.")
        + f" The mean error over compared edges {LATE_EDGES[0] + 1} to",
        f"{LATE_EDGES[1]} is {checks['late_mean'] * 1e12:.1f} ps, and vctrl moves from "
        f"{found['vctrl_first']:.4f} V to {found['vctrl_late']:.4f} V, so the loop corrects "
        + ("in the right direction." if checks["direction"] and checks["shrinks"] else "in the wrong direction."),
        "",
        "====  ==========  =======  =======  ========",
        "Edge  Error (ps)  Up (ps)  Dn (ps)  Net (ps)",
        "====  ==========  =======  =======  ========",
    ]
    for index, row in enumerate(rows[:SHOWN_EDGES]):
        lines.append(f"{index + 1:<4}  {row['error'] * 1e12:>10.1f}  {row['up'] * 1e12:>7.1f}  "
                     f"{row['dn'] * 1e12:>7.1f}  {(row['up'] - row['dn']) * 1e12:>8.1f}")
    lines += ["====  ==========  =======  =======  ========", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    args = parser.parse_args(argv)
    corner = Corner.from_limits(ROOT, args.corner, {}, WORK / args.corner)
    found = wake(corner)
    DOCUMENT.write_text(document(corner, found))
    checks = found["checks"]
    print(f"wake run: stale pulse {checks['stale']}, error shrinks {checks['shrinks']}, "
          f"vctrl moves the right way {checks['direction']}")
    return 0 if not checks["stale"] and checks["shrinks"] and checks["direction"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError) as error:
        print(f"wake run failed: {error}", file=sys.stderr)
        sys.exit(1)
