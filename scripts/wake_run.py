#!/usr/bin/env python3
"""A transistor wake from the held standby state and its relock, written to doc/wake_run.rst (make wake-run)."""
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
from model import relock as model_relock  # noqa: E402
from pllbench import measure, modelbench  # noqa: E402
from pllbench.droop import TEMPERATURE_C, run_droop, sample  # noqa: E402
from pllbench.spice import Corner, SimulationError, finished, run_deck  # noqa: E402

PERIOD = standby.PERIOD
WORK = ROOT / "build" / "wake"
DOCUMENT = ROOT / "doc" / "wake_run.rst"

# The logic is enabled and put to sleep at once, so that it enters standby through its own PARK state
# after four cycles of START with the pfd held. The bench holds the filter and nbias at the levels that
# 20 us of standby leave until HELD_EDGE and a half, when the logic has been in standby for a cycle.
SLEEP_EDGE = 6
HELD_EDGE = 11
WAKE_EDGE = 13
# A reference phase step inside the logic's start cycles, with the pfd held, moves the ring's phase at the
# divider's release and so the start error, which otherwise follows from the ring's frequency over the start.
PHASE_STEP_EDGE = 20
# the relock limit of the specification, from sleep's fall, which is also where the run ends
RELOCK_LIMIT_S = 500e-9
RELOCK_WINDOW_S = 20e-12
# the error must stay inside the window from the relock edge to the end of the run, over at least this many
# compared edges
RELOCK_HOLD_EDGES = 16

# the first compared edge's net pump pulse must equal its phase error within this
PULSE_TOLERANCE_S = 5e-12
SHOWN_EDGES = 12
# buffer at the wake, from osc_en's rise
BUFFER_WINDOW_S = 20e-9

FILTER_NODES = {"vctrl": "v(vctrl)", "xpll.xlpf.c1top": "v(xlpf.c1top)", "xpll.xlpf.c1bot": "v(xlpf.c1bot)"}
SAVED = standby.SAVED + ["v(xpll.up)", "v(xpll.dn)", "v(xpll.xbuf.xin)", "v(clk_out)"]


# measurements

def pulse_widths(time_s, level, vdd, start, stop):
    """Total time a switch signal is above vdd/2 between start and stop."""
    time_s, level = measure._waveform(time_s, level, "switch signal")
    if stop <= start:
        raise measure.MeasureError("the window ends before it starts")
    grid = np.linspace(start, stop, 4001)
    high = np.interp(grid, time_s, level) > vdd / 2
    return float(np.count_nonzero(high[:-1]) * (grid[1] - grid[0]))


def compared_pulses(table, vdd, release, period=PERIOD, minimum=RELOCK_HOLD_EDGES):
    """Phase error and up and down pulse widths at each reference edge after the detector's release."""
    time_s = table["time"]
    ref_edges = measure.crossings(time_s, table["v(ref)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    fb_edges = measure.crossings(time_s, table["v(fb)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    ref_edges = ref_edges[(ref_edges > release) & (ref_edges + period / 2 < time_s[-1])]
    if ref_edges.size < minimum:
        raise measure.MeasureError(f"only {ref_edges.size} compared reference edges after the release")
    errors = measure.phase_errors(ref_edges, fb_edges, period)
    rows = []
    for edge, error in zip(ref_edges, errors):
        start, stop = edge - period / 2, edge + period / 2
        rows.append({"ref": float(edge), "error": float(error),
                     "up": pulse_widths(time_s, table["v(xpll.up)"], vdd, start, stop),
                     "dn": pulse_widths(time_s, table["v(xpll.dn)"], vdd, start, stop)})
    return rows


def relock_edge(errors, window_s=RELOCK_WINDOW_S, hold_edges=RELOCK_HOLD_EDGES):
    """Index of the first compared edge from which every error stays within window_s to the last one, or None
    when the error is outside at the end or has been inside for fewer than hold_edges."""
    errors = measure._vector(errors, "phase errors")
    window_s = measure._positive(window_s, "relock window")
    if not isinstance(hold_edges, (int, np.integer)) or isinstance(hold_edges, bool) or hold_edges < 1:
        raise measure.MeasureError(f"hold must be a positive whole number of edges, got {hold_edges!r}")
    outside = np.flatnonzero(np.abs(errors) > window_s)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return first if errors.size - first >= hold_edges else None


def first_fb_after(time_s, fb, vdd, after):
    """First rising fb crossing after time after, the divider's first output edge after its release."""
    edges = measure.crossings(time_s, fb, vdd / 2, "rise", hysteresis=0.1 * vdd)
    edges = edges[edges > after]
    if not edges.size:
        raise measure.MeasureError(f"no fb edge after {after:.4e} s")
    return float(edges[0])


def buffer_wake(time_s, xin, out, vdd, start, length=BUFFER_WINDOW_S):
    """Highest xin and the count of out's crossings of vdd/2, either way, in length from start."""
    time_s, xin = measure._waveform(time_s, xin, "xin")
    _, out = measure._waveform(time_s, out, "clk_out")
    length = measure._positive(length, "window")
    stop = start + length
    if start < time_s[0] or stop > time_s[-1]:
        raise measure.MeasureError(f"the window {start:.4e} to {stop:.4e} s is outside the run")
    inside = (time_s >= start) & (time_s <= stop)
    edges = [edge for kind in ("rise", "fall") for edge in measure.crossings(time_s, out, vdd / 2, kind)
             if start <= edge <= stop]
    return {"xin_max": float(np.max(xin[inside])), "edges": len(edges),
            "first_edge": float(min(edges)) if edges else None}


def wake_checks(rows, quiet_up, quiet_dn, wake_s, tolerance=PULSE_TOLERANCE_S, limit_s=RELOCK_LIMIT_S):
    """The two claims of the run: no stale pulse, and the relock within the limit after the wake."""
    first = rows[0]
    net = first["up"] - first["dn"]
    stale = quiet_up > 0 or quiet_dn > 0 or abs(net - first["error"]) > tolerance
    edge = relock_edge([row["error"] for row in rows])
    relock_s = None if edge is None else rows[edge]["ref"] - wake_s
    return {"net_first": net, "stale": bool(stale), "relock_edge": edge, "relock_s": relock_s,
            "relocked": relock_s is not None and relock_s <= limit_s}


# held state

def held_levels(droop):
    """vctrl and both plates of C1 just before the droop run's wake edge."""
    table = measure.read_table(droop["folder"] / "droop.txt")
    when = droop["times"]["wake"] - 1e-9
    return {node: sample(table, name, when) for node, name in FILTER_NODES.items()}


def held_lines(levels, bias, release):
    """Start of a deck with uic: the filter at its held levels and nbias at its block-run level, all held by
    sources until release, which comes once the logic is in standby."""
    nodes = dict(levels)
    nodes.update({loop.BIAS_NODES["nbias"][1]: bias["nbias"]})
    initial = [f"v({node})={level:.7f}" for node, level in nodes.items()]
    initial.append(f"v({loop.BIAS_NODES['delayed'][1]})={bias['delayed']:.6f}")
    lines = [f".ic {' '.join(initial)}"]
    for index, (node, level) in enumerate(nodes.items()):
        lines.append(f"Vheld_{index} held_{index} 0 {level:.7f}")
        lines.append(f"Sheld_{index} held_{index} {node} held_gate 0 held")
    lines.append(f"Vheld_gate held_gate 0 PWL(0 1 {release:.6e} 1 {release + 10e-12:.6e} 0)")
    lines.append(".model held sw(vt=0.5 vh=0 ron=10 roff=1e16)")
    return "\n".join(lines) + "\n"


def wake_deck(corner, library, stimulus_file, stop, levels, bias, release, step=standby.STEP, delay=0.0):
    cycles = int(np.ceil(stop / PERIOD)) + 1
    vectors = " ".join(SAVED)
    return f"""goulockringpll core woken from the held standby state, transistors with pll_ctrl in d_cosim
{corner.includes()}.include {corner.root / "spice" / "pll.sp"}
.param vt_sigma=0

* the core's supply feeds nothing else
{loop.supply_lines()}
* reference with real edges through a source resistance and two inverters
{loop.core_lines(loop.reference_pwl(cycles, PERIOD, corner.vdd, delay, PHASE_STEP_EDGE if delay else None))}
* control logic
{loop.logic_lines(library, stimulus_file)}
* every other node starts at 0 V, and the bench's holds stand in for 20 us of standby
{held_lines(levels, bias, release)}.options method=trap
.tran 1p {stop:.6e} 0 {step} uic
.control
save {vectors}
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
set wr_singlescale
set wr_vecnames
wrdata wake.txt {vectors}
.endc
.end
"""


# model

def model_from(parameters, droop, start_error_s):
    """The model's relock from the transistors' start error and from its own worst start, with the droop at
    the pfd's release as the model bench takes it."""
    c1_v, vctrl_v = droop["droop_c1_release_mv"] * 1e-3, droop["droop_vctrl_mv"] * 1e-3
    edge, errors = model_relock.relock_from(parameters, c1_v, vctrl_v, start_error_s)
    if edge is None:
        raise measure.MeasureError(f"the model does not relock from {start_error_s * 1e12:.1f} ps")
    worst = model_relock.relock(parameters, c1_v, vctrl_v)
    return {"edge": edge, "first_error": float(errors[0]), "worst": worst}


# run

def wake(corner, delay=0.0):
    library = (ROOT / loop.COSIM_LIBRARY).resolve()
    if not library.is_file():
        raise SimulationError(f"missing {library}: run 'make cosim' first")
    blocks = loop.block_figures(corner)
    droop = run_droop(corner, blocks["range_code"], blocks["icp_code"], blocks["vctrl_v"])
    droop["folder"] = corner.workdir / "droop"
    levels = held_levels(droop)
    parameters = modelbench.loop_parameters(corner, blocks)

    writes = loop.register_writes(blocks["range_code"], blocks["band_code"])
    sleep_s = (SLEEP_EDGE + 0.5) * PERIOD
    wake_s = (WAKE_EDGE + 0.5) * PERIOD
    release_s = (HELD_EDGE + 0.5) * PERIOD
    stop = wake_s + RELOCK_LIMIT_S
    stimulus = corner.workdir / "registers.txt"
    standby.sleep_stimulus(stimulus, writes, PERIOD, [(sleep_s, 1), (wake_s, 0)])
    deck = wake_deck(corner, library, stimulus, stop, levels, blocks["bias_v"], release_s, delay=delay)
    result, _ = run_deck(deck, corner.workdir, "wake")
    finished(result, stop)
    table = measure.read_table(corner.workdir / "wake.txt")

    vdd, time_s = corner.vdd, table["time"]
    standby_s = standby.first_edge(time_s, table["v(osc_en)"], vdd, "fall", sleep_s)
    if standby_s > release_s:
        raise measure.MeasureError("the logic is not in standby when the bench's holds release")
    standby.controls_held(table, vdd, standby_s + 0.1 * PERIOD, wake_s)
    ring_on = standby.first_edge(time_s, table["v(osc_en)"], vdd, "rise", wake_s)
    pump_on = standby.first_edge(time_s, table["v(cp_en)"], vdd, "rise", wake_s)
    divider_on = standby.first_edge(time_s, table["v(div_rst_n)"], vdd, "rise", wake_s)
    release = standby.first_edge(time_s, table["v(pfd_rst)"], vdd, "fall", wake_s)
    rows = compared_pulses(table, vdd, release)
    quiet = (min(pump_on, release), rows[0]["ref"] - PERIOD / 2)
    quiet_up = pulse_widths(time_s, table["v(xpll.up)"], vdd, *quiet) if quiet[1] > quiet[0] else 0.0
    quiet_dn = pulse_widths(time_s, table["v(xpll.dn)"], vdd, *quiet) if quiet[1] > quiet[0] else 0.0
    checks = wake_checks(rows, quiet_up, quiet_dn, wake_s)

    # the model's start: fb's first edge after the reference edge that releases the divider
    ref_edges = measure.crossings(time_s, table["v(ref)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    divider_edge = float(ref_edges[np.argmin(np.abs(ref_edges - divider_on))])
    start_error = first_fb_after(time_s, table["v(fb)"], vdd, divider_on) - divider_edge
    model = model_from(parameters, droop, start_error)
    model["relock_s"] = rows[0]["ref"] - wake_s + model["edge"] * PERIOD

    buffer = buffer_wake(time_s, table["v(xpll.xbuf.xin)"], table["v(clk_out)"], vdd, ring_on)
    cpu = {"blocks": sum(blocks["runs"].cpu_s.values()), "droop": droop["cpu_s"], "wake": result["_cpu_s"]}
    return {"blocks": blocks, "droop": droop, "levels": levels, "cpu": cpu, "sleep": sleep_s,
            "standby": standby_s, "held": release_s, "wake": wake_s, "ring_on": ring_on, "pump_on": pump_on,
            "divider_on": divider_on, "release": release, "rows": rows, "quiet_up": quiet_up,
            "quiet_dn": quiet_dn, "checks": checks, "start_error": start_error, "model": model,
            "buffer": buffer, "delay": delay}


# document

def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if done.returncode:
        raise SimulationError("no git revision")
    return done.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def phase_step_text(delay):
    if not delay:
        return ""
    return (f" Every reference edge from edge {PHASE_STEP_EDGE} on, in the logic's start cycles, comes "
            f"{delay * 1e12:.0f} ps late.")


def document(corner, found):
    rows, checks, model, droop = found["rows"], found["checks"], found["model"], found["droop"]
    levels, buffer, cpu = found["levels"], found["buffer"], found["cpu"]
    wake_s = found["wake"]
    verdict = "passes" if checks["relocked"] else "fails"
    if checks["relock_s"] is None:
        relock_text = (f"The error does not stay within {RELOCK_WINDOW_S * 1e12:.0f} ps by the end of the run, "
                       f"{RELOCK_LIMIT_S * 1e9:.0f} ns after the wake, so the relock fails.")
    else:
        relock_text = (f"The error stays within {RELOCK_WINDOW_S * 1e12:.0f} ps from compared edge "
                       f"{checks['relock_edge'] + 1} on, {checks['relock_s'] * 1e9:.1f} ns after sleep falls, "
                       f"so the relock {verdict} against {RELOCK_LIMIT_S * 1e9:.0f} ns.")
    first_edge = "no edge" if buffer["first_edge"] is None else \
        f"the first {(buffer['first_edge'] - found['ring_on']) * 1e12:.0f} ps after osc_en"
    lines = [
        ".. Generated by scripts/wake_run.py (make wake-run); edit the script, not this file.",
        "",
        "Transistor wake from standby",
        "============================",
        "",
        f"The whole core with pll_ctrl in d_cosim at {corner.name} ({corner.vdd:g} V, {corner.temp:g} °C) is "
        "woken from the state that 20 µs of standby leave. The logic sets the codes of the corner's preset, is",
        "enabled and put to sleep at once, and enters standby through its own park state after four cycles with",
        "the pfd held. Until a cycle into standby the bench holds vctrl and both plates of C1 at the levels that",
        "the droop run gives just before its wake edge, and nbias at its block-run level. Sleep then falls two",
        f"cycles later.{phase_step_text(found['delay'])} The run is from commit {revision()} (schematic) and took {sum(cpu.values()):.0f} s of CPU "
        f"(block runs {cpu['blocks']:.0f} s, droop {cpu['droop']:.0f} s, wake {cpu['wake']:.0f} s).",
        "",
        "================================  ==========  ===========",
        "Held node                         Level (V)   Preset (V)",
        "================================  ==========  ===========",
    ]
    for node, level in levels.items():
        preset = 0.0 if node.endswith("c1bot") else found["blocks"]["vctrl_v"]
        lines.append(f"{node:<32}  {level:.7f}   {preset:.5f}")
    lines += [
        "================================  ==========  ===========",
        "",
        "================================================  ============",
        "Event                                             Time (ns)",
        "================================================  ============",
        f"sleep asserted                                    {found['sleep'] * 1e9:.2f}",
        f"ring stopped (osc_en falls)                       {found['standby'] * 1e9:.2f}",
        f"bench holds released                              {found['held'] * 1e9:.2f}",
        f"sleep released (the wake)                         {wake_s * 1e9:.2f}",
        f"ring started (osc_en rises)                       {found['ring_on'] * 1e9:.2f}",
        f"pump biased (cp_en rises)                         {found['pump_on'] * 1e9:.2f}",
        f"divider released (div_rst_n rises)                {found['divider_on'] * 1e9:.2f}",
        f"detector released (pfd_rst falls)                 {found['release'] * 1e9:.2f}",
        f"first compared reference edge                     {rows[0]['ref'] * 1e9:.2f}",
        "================================================  ============",
        "",
        f"From the pump's bias to half a cycle before the first compared edge, up is high for "
        f"{found['quiet_up'] * 1e12:.1f} ps and down for",
        f"{found['quiet_dn'] * 1e12:.1f} ps. At the first compared edge the net pump pulse (up less down) is "
        f"{checks['net_first'] * 1e12:.1f} ps against a phase",
        f"error of {rows[0]['error'] * 1e12:.1f} ps (fb - ref), so "
        + ("no stale pulse is pumped." if not checks["stale"] else "a stale pulse is pumped."),
        "",
        f"The divider's first edge comes {found['start_error'] * 1e12:.1f} ps after the reference edge that "
        f"releases it. {relock_text}",
        f"From the same start and the droop at the pfd's release (C1 {droop['droop_c1_release_mv']:.4f} mV and "
        f"vctrl {droop['droop_vctrl_mv']:.4f} mV low), the model",
        f"gives a first error of {model['first_error'] * 1e12:.1f} ps and stays within "
        f"{RELOCK_WINDOW_S * 1e12:.0f} ps from compared edge {model['edge'] + 1} on, "
        f"{model['relock_s'] * 1e9:.1f} ns after sleep falls on this run's",
        f"timeline. Its worst start ({model['worst'].start_error_s * 1e12:.1f} ps) gives "
        f"{model['worst'].total_s * 1e9:.0f} ns as the model bench counts it, with three synchroniser cycles.",
        "",
        f"The output buffer's xin reaches at most {buffer['xin_max']:.3f} V in the {BUFFER_WINDOW_S * 1e9:.0f} ns "
        f"after osc_en rises, and clk_out crosses vdd/2",
        f"{buffer['edges']} times there, {first_edge}.",
        "",
        "====  ==========  =======  =======  ========",
        "Edge  Error (ps)  Up (ps)  Dn (ps)  Net (ps)",
        "====  ==========  =======  =======  ========",
    ]
    shown = list(range(min(SHOWN_EDGES, len(rows))))
    if checks["relock_edge"] is not None:
        shown += [k for k in range(checks["relock_edge"] - 1, checks["relock_edge"] + 2) if k not in shown]
    shown += [len(rows) - 1] if len(rows) - 1 not in shown else []
    for index in shown:
        row = rows[index]
        lines.append(f"{index + 1:<4}  {row['error'] * 1e12:>10.1f}  {row['up'] * 1e12:>7.1f}  "
                     f"{row['dn'] * 1e12:>7.1f}  {(row['up'] - row['dn']) * 1e12:>8.1f}")
    lines += ["====  ==========  =======  =======  ========", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--temp", type=float, default=TEMPERATURE_C)
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the runs")
    parser.add_argument("--reference-delay", type=float, default=0.0,
                        help="reference phase step in ps inside the start cycles, to move the start error")
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    args = parser.parse_args(argv)
    corner = Corner.from_limits(ROOT, args.corner, {"temp": args.temp}, args.work / f"{args.corner}_{args.temp:g}")
    found = wake(corner, args.reference_delay * 1e-12)
    args.document.write_text(document(corner, found))
    checks, model, buffer = found["checks"], found["model"], found["buffer"]
    relock_ns = float("nan") if checks["relock_s"] is None else checks["relock_s"] * 1e9
    print(f"wake_start_error_ps = {found['start_error'] * 1e12:.1f}")
    print(f"wake_first_error_ps = {found['rows'][0]['error'] * 1e12:.1f}")
    print(f"wake_relock_ns = {relock_ns:.1f}")
    print(f"model_first_error_ps = {model['first_error'] * 1e12:.1f}")
    print(f"model_relock_ns = {model['relock_s'] * 1e9:.1f}")
    print(f"buffer_xin_max_v = {buffer['xin_max']:.4f}")
    print(f"buffer_edges = {buffer['edges']}")
    print(f"cpu_s = {sum(found['cpu'].values()):.0f}")
    print(f"wake run: stale pulse {checks['stale']}, relocked within {RELOCK_LIMIT_S * 1e9:.0f} ns "
          f"{checks['relocked']}")
    return 0 if not checks["stale"] and checks["relocked"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"wake run failed: {error}", file=sys.stderr)
        sys.exit(1)
