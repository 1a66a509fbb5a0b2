#!/usr/bin/env python3
"""Detector and pump bench at 5 GHz: python3 bench/pump.py, run by signoff at one corner."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from pllbench import measure  # noqa: E402
from pllbench.pumpfigures import (ONE_EDGE_PULSE_END_S, ONE_EDGE_S, ONE_EDGE_STOP_S, edge_cycle,  # noqa: E402
                                  gain_segments, lock_point, offset_label, spur_dbc, window_charge,
                                  worst_by_magnitude, worst_highest)
from pllbench.spice import Corner, SimulationError, finished, run_deck, workers  # noqa: E402

REFERENCE_HZ = loop.REFERENCE_HZ
PERIOD_S = 1 / REFERENCE_HZ
SEEDS = loop.PUMP_SEEDS
SIGMA = loop.PUMP_SIGMA
WORKERS = workers(2)
GAIN_OFFSETS_PS = (-20, -10, -5, -2, 0, 2, 5, 10, 20)

# Each run holds a single reference edge, early in the run, and the rest of its cycle is the leakage
# measured after the pulse. The first edge from the operating point moves the charge by under 0.1 % against
# the settled edges of the loop bench's offset run (tt), and the bench checks that at every corner.
EDGE_S = ONE_EDGE_S
PULSE_END_S = ONE_EDGE_PULSE_END_S
STOP_S = ONE_EDGE_STOP_S
# The one-edge run's nominal offset must match the settled cycles of the loop bench's offset run within
# the larger of these.
SETTLED_FROM_S = loop.PUMP_SETTLED_FROM_S
SETTLED_CYCLES = loop.PUMP_SETTLED_CYCLES
OFFSET_AGREEMENT_S = 0.05e-12
OFFSET_AGREEMENT_SHARE = 0.01
# below this the aligned run is too close to lock for a slope, so the second run moves by it
MINIMUM_STEP_S = 2e-12


class PairedBlockRuns(loop.BlockRuns):
    """The loop bench's block runs, two ngspice at a time like the rest of this bench."""

    def __init__(self, corner, icp_code):
        super().__init__(corner, icp_code, workers=WORKERS)


replace_once = loop.replace_once


def edge_deck(corner, seed, sigma, blocks, offset_s):
    """The loop bench's one-edge pump deck at the block runs' codes, with fb moved by offset_s."""
    return loop.pump_edge_deck(corner, seed, sigma, blocks["range_code"], blocks["icp_code"], blocks["vctrl_v"],
                               offset_s)


def edge_run(corner, seed, sigma, blocks, offset_s, name):
    workdir = corner.workdir / "edges" / name
    result, _ = loop.run_offset_deck(edge_deck(corner, seed, sigma, blocks, offset_s), workdir, name)
    finished(result, STOP_S)
    table = measure.read_table(workdir / "edge.txt")
    cycle = edge_cycle(table["time"], table["i(vout)"], table["v(up)"], table["v(dn)"], corner.vdd, EDGE_S,
                       PERIOD_S, PULSE_END_S)
    cycle["cpu_s"] = result["_cpu_s"]
    return cycle


def locked_run(corner, seed, sigma, blocks, aligned=None):
    """Lock point of one draw: a run with aligned edges, then one at the offset that its charge gives."""
    name = f"seed{seed}" if sigma else "nominal"
    if aligned is None:
        aligned = edge_run(corner, seed, sigma, blocks, 0.0, f"{name}_aligned")
    first = -aligned["charge"] / blocks["icp_a"]
    second = first if abs(first) >= MINIMUM_STEP_S else first + MINIMUM_STEP_S
    moved = edge_run(corner, seed, sigma, blocks, second, f"{name}_lock")
    lock = lock_point(second, aligned["charge"], moved["charge"], aligned["fundamental"], moved["fundamental"],
                      blocks["icp_a"])
    lock["aligned_offset"] = first
    lock["cpu_s"] = aligned["cpu_s"] + moved["cpu_s"]
    return lock


def settled_run(corner, blocks):
    """The loop bench's offset deck, nominal, with its current written out.

    Its meas integ does not follow the waveform: at ss it moved by 0.001 % where a trapezoid over the same
    points moved by 2.4 % with a change of the detector. The check takes the trapezoid, and the meas figure
    is printed beside it.
    """
    text = loop.pump_offset_deck(corner, 1, 0.0, blocks["range_code"], blocks["icp_code"], blocks["vctrl_v"])
    text = replace_once(text, loop.pump_meas_line(),
                        loop.pump_meas_line() + "set wr_singlescale\nset wr_vecnames\nwrdata settled.txt i(vout)\n")
    workdir = corner.workdir / "settled"
    result, _ = loop.run_offset_deck(text, workdir, "settled")
    finished(result, loop.PUMP_STOP_S)
    if "charge" not in result:
        raise SimulationError("settled run: no charge measured")
    table = measure.read_table(workdir / "settled.txt")
    charge = window_charge(table["time"], table["i(vout)"], SETTLED_FROM_S,
                           SETTLED_FROM_S + SETTLED_CYCLES * PERIOD_S)
    return {"charge": charge / SETTLED_CYCLES, "meas_charge": result["charge"] / SETTLED_CYCLES,
            "cpu_s": result["_cpu_s"]}


def filter_deck(corner, vctrl):
    return f"""filter impedance at the reference frequency
{corner.includes()}.param vt_sigma=0
Vdd vdd 0 {{vdd}}
Vmid vmid 0 {{vdd/2}}
Vhold hold 0 0
Vclamp clamp 0 0
Xlpf vdd 0 vctrl vmid hold clamp lpf
Cw_vctrl vctrl 0 {{1f*wire_scale}}
* sets the operating point at the lock preset, far above the filter's impedance at fref
Vset vset 0 {vctrl:.6f}
Rset vset vctrl 1e9
Iac 0 vctrl dc 0 ac 1
.options rshunt={loop.RSHUNT}
.ac lin 1 {REFERENCE_HZ:.6e} {REFERENCE_HZ:.6e}
.control
run
let z_ohm = mag(v(vctrl))
echo "z_ohm = $&z_ohm"
echo "sim_end = 1"
.endc
.end
"""


def filter_impedance(corner, vctrl):
    result, _ = run_deck(filter_deck(corner, vctrl), corner.workdir / "filter", "filter")
    if not 0 < result.get("z_ohm", 0) < 1e6:
        raise SimulationError(f"filter impedance at fref is {result.get('z_ohm')}")
    return result["z_ohm"], result["_cpu_s"]


def main():
    corner = Corner.from_environment()
    loop.BlockRuns = PairedBlockRuns
    blocks = loop.block_figures(corner)
    icp = blocks["icp_a"]
    impedance, filter_cpu = filter_impedance(corner, blocks["vctrl_v"])
    print(f"filter_impedance_ohm = {impedance:.2f}")

    gain_offsets = [offset * 1e-12 for offset in GAIN_OFFSETS_PS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # the loop bench's own offset run, nominal only, to check the one-edge runs against
        check = pool.submit(settled_run, corner, blocks)
        gain = {offset: pool.submit(edge_run, corner, 1, 0.0, blocks, offset, f"gain_{offset_label(offset)}")
                for offset in gain_offsets}
        # The pool starts jobs in order, so the aligned run is under way before this job waits for it.
        nominal = pool.submit(lambda: locked_run(corner, 1, 0.0, blocks, aligned=gain[0.0].result()))
        seeds = {seed: pool.submit(locked_run, corner, seed, SIGMA, blocks) for seed in SEEDS}
        nominal = nominal.result()
        locks = {seed: future.result() for seed, future in seeds.items()}
        cycles = {offset: future.result() for offset, future in gain.items()}
        settled = check.result()

    # one-edge runs against the settled cycles of the loop bench's offset run
    settled_offset = -settled["charge"] / icp
    difference = nominal["aligned_offset"] - settled_offset
    print(f"loop_offset_ps_nominal = {-settled['meas_charge'] / icp * 1e12:.3f}")
    print(f"settled_offset_ps_nominal = {settled_offset * 1e12:.3f}")
    print(f"aligned_offset_ps_nominal = {nominal['aligned_offset'] * 1e12:.3f}")
    if abs(difference) > max(OFFSET_AGREEMENT_S, OFFSET_AGREEMENT_SHARE * abs(settled_offset)):
        raise SimulationError(f"the one-edge run's offset is {difference * 1e12:.3f} ps off the settled cycles "
                              f"of the loop bench's offset run")

    # reset pulse, the width of up with aligned edges
    print(f"reset_pulse_ps = {cycles[0.0]['up_width'] * 1e12:.2f}")

    # gain around zero offset
    segments, dead_zone = gain_segments(list(cycles), [cycle["charge"] for cycle in cycles.values()], icp)
    for offset, cycle in sorted(cycles.items()):
        print(f"charge_fc_{offset_label(offset)} = {cycle['charge'] * 1e15:.4f}")
    for segment in segments:
        print(f"gain_ua_{offset_label(segment['low'])}_{offset_label(segment['high'])} = "
              f"{segment['gain'] * 1e6:.3f}")
    print(f"dead_zone_ps = {dead_zone * 1e12:.1f}")

    # static offset and spur of every draw in lock
    kvco = blocks["kvco_hz_per_v"]
    spurs = {}
    for seed, lock in locks.items():
        spur = spur_dbc(lock["fundamental"], impedance, kvco, REFERENCE_HZ)
        spurs[f"seed{seed}"] = spur["spur_dbc"]
        print(f"static_offset_ps_seed{seed} = {lock['offset'] * 1e12:.3f}")
        print(f"ripple_uv_seed{seed} = {spur['ripple'] * 1e6:.3f}")
    nominal_spur = spur_dbc(nominal["fundamental"], impedance, kvco, REFERENCE_HZ)
    print(f"static_offset_ps_nominal = {nominal['offset'] * 1e12:.3f}")
    print(f"spur_dbc_nominal = {nominal_spur['spur_dbc']:.2f}")
    worst_offset_name, worst_offset = worst_by_magnitude({f"seed{seed}": lock["offset"] for seed, lock in locks.items()})
    _, worst_shift = worst_by_magnitude({f"seed{seed}": lock["offset"] - nominal["offset"]
                                        for seed, lock in locks.items()})
    worst_spur_name, worst_spur = worst_highest(spurs)
    print(f"static_offset_ps = {abs(worst_offset) * 1e12:.3f}")
    print(f"static_offset_worst_seed = {worst_offset_name.removeprefix('seed')}")
    print(f"offset_seed_shift_ps = {abs(worst_shift) * 1e12:.3f}")
    print(f"spur_worst_seed = {worst_spur_name.removeprefix('seed')}")
    print(f"spur_dbc = {worst_spur:.2f}")

    runs_cpu = (sum(lock["cpu_s"] for lock in locks.values()) + nominal["cpu_s"]
                + sum(cycle["cpu_s"] for offset, cycle in cycles.items() if offset != 0.0))
    print(f"edge_runs_cpu_s = {runs_cpu:.1f}")
    print(f"settled_run_cpu_s = {settled['cpu_s']:.1f}")
    print(f"pump_cpu_s = {sum(blocks['runs'].cpu_s.values()) + filter_cpu + runs_cpu + settled['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
