#!/usr/bin/env python3
"""Pump start bench at one corner, code, range and vctrl: python3 bench/pump_start.py --help."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

from pllbench import measure  # noqa: E402
from pllbench.pumpfigures import window_charge  # noqa: E402
from pllbench.spice import Corner, SimulationError, finished, run_deck  # noqa: E402

DECK = ROOT / "bench" / "pump_start_tb.sp"
PERIOD = 4e-9
START_CYCLES = 10

# deck timing: cp_en on the falling reference edge at 3 ns, the release start_cycles later
ENABLE_S = 3e-9
WINDOW_LEAD_S = 0.5e-9
FIRST_EDGES = 4
SETTLED_EDGE = 11

# Dump counts as settled when it moved by at most this over the reference cycle before the first compared
# edge. Near lock the balancing amplifier runs the source array on its weak side, so its current moves by
# about 2 % for 0.5 mV of dump (n kT/q about 26 mV at -40 C). The settled edge's own level is no reference
# for this, because the running pulses themselves move dump by up to 1.3 mV (ss).
SETTLED_DUMP_V = 0.5e-3

PARAMETER_LINES = {
    "start_cycles": re.compile(r"^\.param start_cycles=\S+$", re.M),
    "codes": re.compile(r"^\.param icp_code=\S+ range_code=\S+ vctrl_v=\S+$", re.M),
}


def first_edge(start_cycles):
    """Time of the first compared reference edge, the rise after the pfd's release."""
    return ENABLE_S + start_cycles * PERIOD + PERIOD / 2


def deck_text(corner, icp_code, range_code, vctrl, start_cycles=START_CYCLES, template=None):
    """The pump start deck with the corner included and its parameters set."""
    if not (isinstance(icp_code, int) and 0 <= icp_code <= 15):
        raise SimulationError(f"pump code {icp_code!r} is not 0 to 15")
    if not (isinstance(range_code, int) and 0 <= range_code <= 3):
        raise SimulationError(f"range {range_code!r} is not 0 to 3")
    if not (isinstance(start_cycles, int) and start_cycles >= 1):
        raise SimulationError(f"start cycles {start_cycles!r} is not a positive whole number")
    text = DECK.read_text() if template is None else template
    replacements = {
        "start_cycles": f".param start_cycles={start_cycles}",
        "codes": f".param icp_code={icp_code} range_code={range_code} vctrl_v={vctrl:.6f}",
    }
    for key, pattern in PARAMETER_LINES.items():
        text, count = pattern.subn(replacements[key], text)
        if count != 1:
            raise SimulationError(f"the pump start deck holds {count} {key} parameter lines, not one")
    title, rest = text.split("\n", 1)
    return f"{title}\n{corner.includes()}{rest}"


def start_figures(time, current, dump, vctrl, start_cycles=START_CYCLES):
    """Dump against vctrl and each cycle's charge at the first compared edges and at the settled edge."""
    edge = first_edge(start_cycles)
    time, current = measure._waveform(time, current, "current")
    _, dump = measure._waveform(time, dump, "dump")
    _, vctrl = measure._waveform(time, vctrl, "vctrl")
    edges = list(range(FIRST_EDGES)) + [SETTLED_EDGE]
    last = edge + SETTLED_EDGE * PERIOD
    if not time[0] <= ENABLE_S or last - WINDOW_LEAD_S + PERIOD > time[-1]:
        raise measure.MeasureError(f"the run from {time[0]:.3e} to {time[-1]:.3e} s does not reach compared "
                                   f"edge {SETTLED_EDGE + 1}")

    def offset(when):
        return float(np.interp(when, time, dump) - np.interp(when, time, vctrl))

    charges = {}
    for index in edges:
        start = edge + index * PERIOD - WINDOW_LEAD_S
        charges[index] = window_charge(time, current, start, start + PERIOD)
    settled_charge = charges[SETTLED_EDGE]
    if settled_charge == 0:
        raise measure.MeasureError("the settled edge carries no charge")
    figures = {f"q{index + 1}_fc": 1e15 * charges[index] for index in edges}
    for index in range(FIRST_EDGES):
        figures[f"q{index + 1}_ratio"] = charges[index] / settled_charge
    figures["dump_standby_mv"] = 1e3 * offset(ENABLE_S)
    figures["dump_first_mv"] = 1e3 * offset(edge)
    figures["dump_settled_mv"] = 1e3 * offset(edge + SETTLED_EDGE * PERIOD)
    figures["dump_drift_mv"] = figures["dump_settled_mv"] - 1e3 * offset(edge + (SETTLED_EDGE - 1) * PERIOD)
    figures["dump_error_mv"] = figures["dump_first_mv"] - figures["dump_settled_mv"]
    figures["dump_step_mv"] = figures["dump_first_mv"] - 1e3 * offset(edge - PERIOD)
    figures["worst_ratio_error_pct"] = 100 * max(abs(figures[f"q{index + 1}_ratio"] - 1)
                                                 for index in range(FIRST_EDGES))
    figures["dump_settled"] = int(abs(figures["dump_step_mv"]) <= 1e3 * SETTLED_DUMP_V)
    return figures


def window_end(vdd, name):
    """vctrl for a window end by name, or a level in volts."""
    ends = {"low": 0.2, "mid": vdd / 2, "high": vdd - 0.2}
    if name in ends:
        return ends[name]
    try:
        return float(name)
    except ValueError as error:
        raise SimulationError(f"vctrl {name!r} is neither low, mid, high nor a level in volts") from error


def run_case(corner_name, icp_code, range_code, vctrl_name, folder, start_cycles=START_CYCLES):
    folder = Path(folder)
    corner = Corner.from_limits(ROOT, corner_name, {}, folder)
    vctrl = window_end(corner.vdd, vctrl_name)
    deck = deck_text(corner, icp_code, range_code, vctrl, start_cycles)
    result, _ = run_deck(deck, folder, "pump_start")
    stop = first_edge(start_cycles) + SETTLED_EDGE * PERIOD + PERIOD
    finished(result, stop)
    table = measure.read_table(folder / "pump_start.txt")
    for name in ("i(vout)", "v(xcp.dump)", "v(vctrl)"):
        if name not in table:
            raise measure.MeasureError(f"the pump start table lacks {name}")
    figures = start_figures(table["time"], table["i(vout)"], table["v(xcp.dump)"], table["v(vctrl)"],
                            start_cycles)
    figures.update({"icp_code": icp_code, "range_code": range_code, "vctrl_v": vctrl,
                    "start_cycles": start_cycles, "cpu_s": result["_cpu_s"]})
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--code", type=int, required=True, help="pump code, 0 to 15")
    parser.add_argument("--range", type=lambda text: int(text, 2), required=True, help="range bits, 00 to 11")
    parser.add_argument("--vctrl", required=True, help="low (0.2 V), mid, high (vdd - 0.2 V) or volts")
    parser.add_argument("--start-cycles", type=int, default=START_CYCLES)
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args()
    figures = run_case(args.corner, args.code, args.range, args.vctrl, args.out, args.start_cycles)
    print(f"corner = {args.corner}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"pump start bench: {error}", file=sys.stderr)
        sys.exit(1)
