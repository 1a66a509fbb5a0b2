#!/usr/bin/env python3
"""Model, loop-gain and closed-loop benches at 5 GHz: python3 bench/loop.py model|loopgain|loop, run by signoff
at one corner."""
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

from model import sequence  # noqa: E402
from pllbench import measure, netlist  # noqa: E402
from pllbench.loopfigures import (first_error, held_figures, loop_figures, model_comparison,  # noqa: E402
                                  rise_time, start_placement, step_response, window_frequency)
from pllbench.pumpcodes import logic_pump_code, pump_code_table  # noqa: E402,F401
from pllbench.pumpfigures import ONE_EDGE_PULSE_END_S, ONE_EDGE_S, ONE_EDGE_STOP_S, edge_cycle  # noqa: E402
from pllbench.spice import Corner, SimulationError, finished, run_deck, workers  # noqa: E402

REFERENCE_HZ = 250e6
HALF_N = 10
TARGET_HZ = 2 * HALF_N * REFERENCE_HZ
TUNING_STEP_V = 0.05

# Reference cycles of the loop run. The first compared edge is reference edge 17, and after the exact 100 ps
# start the criterion first held at compared edge 109 at tt and ff and 119 at ss, where the filter's zero is
# lowest and the tail after the overshoot slowest. One more 20-cycle window is added as margin, because
# near the criterion the two means close by only about a tenth of a picosecond a cycle. pll_ctrl's lock
# rises about 69 compared edges in, and the criterion needs it high over both of its windows, so no start
# brings the first hold much below edge 109. 155 cycles give 139 compared edges.
CYCLES = int(os.environ.get("LOOP_CYCLES", "155"))
PUMP_SEEDS = range(1, 21)
PUMP_SIGMA = 0.015
# The whole transistor loop takes about 40 minutes of CPU a corner, so sign-off runs the two-run form: the
# settling run with the ring and dividers behavioural, fitted to this corner's block runs, and HELD_EDGES
# compared edges on transistors alone, started in lock. LOOP_FORM=whole runs the whole transistor loop
# instead (make loop-whole).
WHOLE = os.environ.get("LOOP_FORM", "two_run") == "whole"
HELD_EDGES = 10
# The held run starts this far from the settling run's lock phase, towards ref, so that its ten edges show
# the correction while staying inside the 25 ps lock window.
PROBE_S = 10e-12
# The offset runs share nothing with the loop and run beside it, two at a time on 4 cores or more.
PUMP_WORKERS = workers(2)
LOOP_STEP = "4p"
# The ring's block runs take 2 ps. At 4 ps, the loop's step, they stalled at ring start in 21 of 21 runs at
# ff -40 C and in 1 to 8 % of the band sweeps, and at 2 ps in none of 84 (design notes, "Step control off
# under the default chgtol"). The loop's 4 ps step runs the ring about 0.1 % slower, so the loop starts
# that far below its preset and the pump pulls it in.
BLOCK_STEP = "2p"
# The pump's offset runs keep 1 ps: at 2 ps their charge moves by 11 % and at 4 ps they stall.
PUMP_STEP = "1p"
# The offset deck's settled cycle, 4.5 to 8.5 ns of the 8.6 ns run, which the pump bench checks the
# one-edge runs against. Over the nominal run and 20 seeds at ss the cycle from 8.5 ns carried the same
# charge within 0.12 %, under 0.01 ps of offset (design notes, "Offset runs of one cycle").
PUMP_SETTLED_FROM_S = 4.5e-9
PUMP_SETTLED_CYCLES = 1
PUMP_STOP_S = PUMP_SETTLED_FROM_S + PUMP_SETTLED_CYCLES / REFERENCE_HZ + 0.1e-9


def pump_tran_line():
    """The offset deck's analysis line, which the pump bench edits."""
    return f".tran 1p {PUMP_STOP_S:.4e} 0 {PUMP_STEP}"


def pump_meas_line():
    """The offset deck's charge measurement over its settled cycles, which the pump bench edits."""
    stop = PUMP_SETTLED_FROM_S + PUMP_SETTLED_CYCLES / REFERENCE_HZ
    return f"meas tran charge integ i(vout) from={PUMP_SETTLED_FROM_S:.4e} to={stop:.4e}\n"


# A 10 Gohm shunt on every node of the block runs and of the start and loop decks: the loop's operating point
# at ss -40 C fails without it, and 1e12 is not enough. It draws about 100 pA from nbias through the 8 Mohm
# filter, which holds nbias 0.8 mV low and slows the ring by 0.6 % at tt, so every block run carries it too
# and the presets match the loop.
RSHUNT = "1e10"
WORKERS = workers(3)

# The ring starts on en at RING_START_S and is counted over the six periods from rise 6. The count keeps
# an even number of periods because the divide-by-2 makes the ring's periods alternate by about 0.1 %.
# It reads slow of rises 6 to 16 by the ring's start, which is not over by rise 16 either, within 0.03 %
# over the band search's rings and 0.075 % at range 11 (design notes, "Ring block runs of six periods").
RING_START_S = 0.2e-9
RING_FIRST_RISE = 6
RING_LAST_RISE = 12
# Rise 12 comes within 15 periods of en, so the stop reaches it down to 3.4 GHz, below the band search's
# slowest trial (band 32 of the kept range, at least one range step under 5 GHz). A slower band is rerun.
RING_STOP_S = RING_START_S + 4.4e-9
# slowest ring the block runs accept, and the length of the rerun of a band that missed its cycles
RING_SLOWEST_HZ = 1e9
# A ring run pauses every RING_CHECK_S from RING_FIRST_CHECK_S and ends at the first pause after its last
# needed rise, which at 5 GHz is about 3 ns into the 4.6 ns stop. A pause and resume moved the tt ring's
# frequency by 0.002 % (ring at band 22, tt -40 C, 21 pauses against none).
RING_FIRST_CHECK_S = 1.0e-9
RING_CHECK_S = 0.1e-9

# The specification's 100 ps phase step, fb late, at the first compared edge. pll_ctrl raises osc_en on
# a rising reference edge, releases the divider START_CYCLES later and the pfd on the next falling edge,
# so the bench stretches one reference cycle in between to move the release against the ring's phase.
STEP_ERROR_S = 100e-12
STEP_TOLERANCE_S = 10e-12
START_CYCLES = 10
# From a reference edge's crossing of vdd/2 to the start of a control's ramp: the adc bridge's 1 ps,
# d_cosim's 5 ps and the rest of the reference edge up to the bridge's level (7.2 ps at ss, loop bench).
LOGIC_DELAY_S = 7.2e-12
# The divide-by-2 takes a ring edge that crosses 22 ps after the release's ramp starts at ss (19 ps at
# tt), its latency is within 0.1 ps of its final value from 25 ps on (divider release runs, 1 ps step),
# and the loop's step may move that by a step.
MINIMUM_WAIT_S = 30e-12
CONTROL_RAMP_S = 10e-12
# The start runs go on two reference cycles past the first compared edge, so that the ring is counted over
# about 60 cycles with the dividers running, from just after the release.
START_TAIL_CYCLES = 2
RING_AFTER_RELEASE_S = 0.5e-9

COSIM_LIBRARY = Path("build/cosim/pll_ctrl_cosim.so")
INPUT_BITS = ["ref_clk", "fb_clk", "rst_n", "sleep", "early", "late", "reg_we",
              "reg_addr0", "reg_addr1", "reg_addr2"] + [f"reg_wdata{i}" for i in range(8)]
OUTPUT_BITS = ([f"band{i}" for i in range(6)] + ["range0", "range1"] + [f"icp{i}" for i in range(4)]
               + [f"m{i}" for i in range(4)]
               + ["cp_en", "clamp", "hold", "osc_en", "div_rst_n", "pfd_rst", "buf_en", "lock", "lol", "cal_fail"])

ADDR_CTRL, ADDR_NDIV, ADDR_BAND = 0, 1, 3
CTRL_ENABLE_MANUAL = 0b101


# The start and loop decks begin from an operating point with C1 and vctrl at the preset, as sign-off runs
# them. The start deck finds no operating point at ss -40 C with R and C at -20 %, where LOOP_START=preset
# ramps the supply from 0 V with uic and the slow nodes at the preset, as the standby bench always does. That start
# runs the ring about 0.13 % slow from the 4 ps step with no code-step kick on nbias to offset it, which
# leaves the tt loop too little overshoot for the model comparison (design notes, "Model not compared at
# tt"), so it is not the sign-off start. A step or a 2 ns ramp stalled (standby decks, ss -40 C and tt).
FROM_PRESET = os.environ.get("LOOP_START", "operating_point") == "preset"
RAMP_S = 10e-9
FILTER_NODES = ("vctrl", "xpll.xlpf.c1top")
# Bias nodes that start at their level in the ring's block run, as (block run node, core node). nbias sits
# behind the 40 us filter, and delayed is the bypass timer, which would otherwise reopen the bypass onto
# nbias for about 300 ns. Every other bias node, vmid too, settles within 20 ns of the ramp.
BIAS_NODES = {
    "nbias": ("nbias", "xpll.nbias"),
    "delayed": ("xbias.delayed", "xpll.xbias.delayed"),
}


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def code_sources(prefix, value, width, vdd):
    return "".join(f"V{prefix}{i} {prefix}{i} 0 {vdd if bit else 0}\n" for i, bit in enumerate(bits(value, width)))


# block decks

def early_end(level, last_rise, stop):
    """Control lines that run the transient in pauses and end it at the first pause after rise last_rise
    of osc, or at stop."""
    if stop <= RING_FIRST_CHECK_S + RING_CHECK_S:
        return "run\n"
    return f"""let stop_rise_s = -1
let check = {RING_FIRST_CHECK_S:.4e}
stop when time > {RING_FIRST_CHECK_S:.4e}
run
meas tran stop_rise_s when v(osc)={level} rise={last_rise}
while stop_rise_s < 0 and check < {stop - RING_CHECK_S:.4e}
  delete all
  let check = check + {RING_CHECK_S:.4e}
  stop when time > $&check
  resume
  meas tran stop_rise_s when v(osc)={level} rise={last_rise}
end
delete all
if stop_rise_s < 0
  resume
end
"""


def ring_finished(result, stop):
    """Fail unless the ring run reached its last needed rise or its stop."""
    if result.get("stop_rise_s", -1) > 0:
        return
    finished(result, stop)


def vco_deck(corner, range_code, band_code, vctrl, icp_code, stop, last_rise=RING_LAST_RISE, early=True):
    band = " ".join(f"band{i}" for i in reversed(range(6)))
    analysis = early_end(corner.vdd / 2, last_rise, stop) if early else "run\n"
    return f"""vco tuning run
{corner.includes()}.param vt_sigma=0
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vdd nbias vmid bias
Vctrl vctrl_src 0 {vctrl:.6f}
Rctrl vctrl_src vctrl 1k
* The ring starts from its stopped state, because with en high at the operating point it sits at its
* mid-rail balance and the divide-by-2 on that level has no operating point at ss -40 C.
Ven en_src 0 PWL(0 0 {RING_START_S:.4e} 0 {RING_START_S + 20e-12:.4e} {{vdd}})
Ren en_src en 100
Xvco vdd 0 vctrl {band} range1 range0 en nbias osc oscb vco
{code_sources('band', band_code, 6, corner.vdd)}{code_sources('range', range_code, 2, corner.vdd)}
* the pump shares nbias and is idle with up and down low, as in the loop before the first compare
Xcp vdd 0 0 vdd 0 vdd icp3 icp2 icp1 icp0 range1 range0 vdd nbias vctrl cp
{code_sources('icp', icp_code, 4, corner.vdd)}
* next stages as loads
Xdiv2 vdd 0 osc vdd half halfb div2
Xbuf vdd 0 oscb vdd clk_out outbuf
Cload clk_out 0 10f
* pll.sp's wire loads on the nodes that this run shares with it
Cw_nbias nbias 0 {{1f*wire_scale}}
Cw_vmid vmid 0 {{1f*wire_scale}}
Cw_vctrl vctrl 0 {{1f*wire_scale}}
Cw_osc osc 0 {{1f*wire_scale}}
Cw_oscb oscb 0 {{1f*wire_scale}}
Cw_half half 0 {{1f*wire_scale}}
Cw_halfb halfb 0 {{1f*wire_scale}}
.options method=trap rshunt={RSHUNT}
.tran 1p {stop:.6e} 0 {BLOCK_STEP}
.control
{analysis}let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
{bias_echoes()}let t_first = -1
let t_last = -1
meas tran t_first when v(osc)={corner.vdd / 2} rise={RING_FIRST_RISE}
meas tran t_last when v(osc)={corner.vdd / 2} rise={RING_LAST_RISE}
if t_first > 0
  echo "t_first_s = $&t_first"
end
if t_first > 0 and t_last > t_first
  let f_hz = {RING_LAST_RISE - RING_FIRST_RISE}/(t_last - t_first)
  echo "f_hz = $&f_hz"
end
.endc
.end
"""


def rerun_stop(result):
    """Stop of the rerun of a ring run that missed its last counted rise.

    The first counted rise comes at least RING_FIRST_RISE - 1 periods after en, so a frequency taken from
    its time is never high, and the rerun reaches two periods past the last counted rise. Without that
    rise the rerun is long enough for the slowest ring accepted.
    """
    longest = RING_START_S + (RING_LAST_RISE + 2) / RING_SLOWEST_HZ
    first = result.get("t_first_s")
    if first is None or first <= RING_START_S:
        return longest
    lowest_hz = (RING_FIRST_RISE - 1) / (first - RING_START_S)
    return min(longest, RING_START_S + (RING_LAST_RISE + 2) / lowest_hz)


def bias_echoes():
    """Control lines that print the bias nodes at the ring run's operating point, before the ring starts."""
    return "".join(f"let bias_{name} = v({node})[0]\necho \"bias_{name} = $&bias_{name}\"\n"
                   for name, (node, _) in BIAS_NODES.items())


def bias_levels(result, name="ring run"):
    """The bias nodes' levels that a ring run printed."""
    missing = [key for key in BIAS_NODES if f"bias_{key}" not in result]
    if missing:
        raise SimulationError(f"{name}: no level of " + ", ".join(missing))
    return {key: result[f"bias_{key}"] for key in BIAS_NODES}


def preset_lines(vctrl, bias, release):
    """Start of a deck with uic: C1 and vctrl at the preset and the bias's slow nodes at their block-run
    levels, with the filter and nbias held by sources until release."""
    if bias is None or release is None:
        raise SimulationError("a start from the preset needs the bias levels and the hold's release")
    missing = sorted(set(BIAS_NODES) - set(bias))
    if missing:
        raise SimulationError("no preset level of " + ", ".join(missing))
    levels = [f"v({node})={vctrl:.6f}" for node in FILTER_NODES]
    levels += [f"v({BIAS_NODES[name][1]})={bias[name]:.6f}" for name in BIAS_NODES]
    switches = [f"Shold_{index} hold_filter {node} hold_gate 0 hold" for index, node in enumerate(FILTER_NODES)]
    switches.append(f"Shold_{len(FILTER_NODES)} hold_bias {BIAS_NODES['nbias'][1]} hold_gate 0 hold")
    switches = "\n".join(switches)
    return f"""* every other node starts at 0 V
.ic {' '.join(levels)}
* The filter and nbias are also held until the codes have settled. While the supply is low the clamp's
* and the bypass's pass gates conduct, which drained up to 2.9 mV from C1 and 1.8 mV from nbias.
Vhold_filter hold_filter 0 {vctrl:.6f}
Vhold_bias hold_bias 0 {bias["nbias"]:.6f}
{switches}
Vhold_gate hold_gate 0 PWL(0 1 {release:.6e} 1 {release + 10e-12:.6e} 0)
.model hold sw(vt=0.5 vh=0 ron=10 roff=1e16)
"""


def supply_lines():
    """The core's supply ramped from 0 V, and the bench's own supply for its reference driver, steady
    so that the first reference edge is whole."""
    return f"""Vdd vdd 0 PWL(0 0 {RAMP_S:.4e} {{vdd}})
Vbench vbench 0 {{vdd}}
"""


def start_lines(vctrl, bias, release, from_preset, vdd, parked=False):
    """Supplies, initial conditions and .tran suffix of the start and loop decks: an operating point with the
    filter at the preset, or a ramp from 0 V with uic and the preset held until release."""
    if from_preset:
        return supply_lines(), preset_lines(vctrl, bias, release), " uic"
    steady = """Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
"""
    levels = f".ic {' '.join(f'v({node})={vctrl:.6f}' for node in FILTER_NODES)}\n"
    if parked:
        levels += f".nodeset {' '.join(f'v({node})={level * vdd:.6f}' for node, level in BUFFER_PARKED.items())}\n"
    return steady, levels, ""


# The output buffer is disabled at the operating point (buf_en low), so its chain is parked with y high.
# With the chain sized for the duty, gmin and source stepping found no operating point of the start deck
# at ss -40 C without these node sets. With them it finds one at 10 of 11 corners, temperatures and passive
# crossings, all but ss -40 C with R and C at -20 %. The loop deck, with d_cosim in place of the start
# deck's file of controls, finds its operating point at all 11 without them and none at ss with them, so
# it takes none (design notes, "Operating point with the duty-sized buffer"). Since the park holds xin at
# vss, xin is set there too: without it the start deck at ss -40 C found none again once the third stage's
# nmos went to four fins (design notes, "Start deck's operating point with xin parked low").
BUFFER_PARKED = {"xpll.xbuf.y": 1, "xpll.xbuf.xin": 0, "xpll.xbuf.c2": 0, "xpll.xbuf.c3": 1, "clk_out": 0}


def hold_release(osc_edge, period=1 / REFERENCE_HZ):
    """Half a reference cycle before the logic starts the ring, after its last code step."""
    return (osc_edge - 0.5) * period


def pump_deck(corner, range_code, icp_code, vctrl):
    return f"""pump current run
{corner.includes()}.param vt_sigma=0
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vdd nbias vmid bias
Xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 range1 range0 vdd nbias vctrl cp
Vout vctrl 0 {vctrl}
Vup up 0 {{up_level}}
Vupb upb 0 {{vdd-up_level}}
Vdn dn 0 {{dn_level}}
Vdnb dnb 0 {{vdd-dn_level}}
{code_sources('icp', icp_code, 4, corner.vdd)}{code_sources('range', range_code, 2, corner.vdd)}
.param up_level=0 dn_level=0
.options rshunt={RSHUNT}
.control
alterparam up_level={corner.vdd}
reset
op
let i_up = i(vout)
echo "i_up_a = $&i_up"
alterparam up_level=0
alterparam dn_level={corner.vdd}
reset
op
let i_dn = -i(vout)
echo "i_dn_a = $&i_dn"
echo "sim_end = 1"
.endc
.end
"""


def seeded_header(corner, seed):
    """The corner header with its mismatch seed replaced, since a later seed line does not take."""
    text = corner.header.read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith(".option seed")]
    if len(lines) == len(text.splitlines()):
        raise SimulationError("the corner header sets no seed")
    return "\n".join(lines) + f"\n.option seed={seed}\n"


def offset_run_name(seed, sigma):
    return f"pump_seed{seed}" if sigma else "pump_nominal"


def pump_offset_deck(corner, seed, sigma, range_code, icp_code, vctrl):
    return f"""pump static offset run, seed {seed}
{seeded_header(corner, seed)}.include {corner.netlist}
.param vt_sigma={sigma}
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Xbias vdd 0 vdd nbias vmid bias

* ref and fb from one source, each through 100 ohm and its own inverter pair, so they are aligned
Vclk clk_src 0 PULSE(0 {{vdd}} 1n 15p 15p 1.985n 4n)
Rref clk_src ref_a 100
{netlist.inverter_pair('ref', 'ref_a', 'ref_b', 'ref')}
Rfb clk_src fb_a 100
{netlist.inverter_pair('fb', 'fb_a', 'fb_b', 'fb')}
Cw_ref ref 0 {{1f*wire_scale}}
Cw_fb fb 0 {{1f*wire_scale}}

Xpfd vdd 0 ref fb 0 up upb dn dnb early late pfd
Xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 range1 range0 vdd nbias vctrl cp
{code_sources('icp', icp_code, 4, corner.vdd)}{code_sources('range', range_code, 2, corner.vdd)}
* the filter holds vctrl at the lock point over a few cycles, so a source stands in for it
Vout vctrl 0 {vctrl:.6f}
* The operating point starts from Newton, with gmin and source stepping behind it. Since the junction
* terms, gmin stepping from the start failed for 1 of 21 draws at ss -40 C and Newton first for none of 63
* at tt, ss and ff (design notes, "Offset runs' operating point").
.options method=trap rshunt={RSHUNT}
{pump_tran_line()}
.control
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
{pump_meas_line()}set wr_singlescale
set wr_vecnames
wrdata {offset_run_name(seed, sigma)}.txt i(vout)
.endc
.end
"""


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise SimulationError(f"the loop bench's pump offset deck no longer holds {old.strip()!r} once")
    return text.replace(old, new)


def pump_edge_deck(corner, seed, sigma, range_code, icp_code, vctrl, offset_s):
    """The pump offset deck cut to one reference edge, with fb moved by offset_s.

    Only sources and the analysis change, so every device draws the same mismatch as in that deck.
    """
    text = pump_offset_deck(corner, seed, sigma, range_code, icp_code, vctrl)
    text = replace_once(text, "Vclk clk_src 0 PULSE(0 {vdd} 1n 15p 15p 1.985n 4n)",
                        f"Vclk clk_src 0 PULSE(0 {{vdd}} {ONE_EDGE_S:.6e} 15p 15p 1.985n 4n)")
    text = replace_once(text, "Rfb clk_src fb_a 100\n",
                        f"Vfb fb_src 0 PULSE(0 {{vdd}} {ONE_EDGE_S + offset_s:.6e} 15p 15p 1.985n 4n)\n"
                        "Rfb fb_src fb_a 100\n")
    text = replace_once(text, pump_tran_line(), f".tran 1p {ONE_EDGE_STOP_S:.6e} 0 {PUMP_STEP}")
    text = replace_once(text, ".control\nrun\n", ".control\nsave i(vout) v(up) v(dn)\nrun\n")
    return replace_once(text, pump_meas_line(),
                        "set wr_singlescale\nset wr_vecnames\nwrdata edge.txt i(vout) v(up) v(dn)\n")


START_BITS = ([f"band{i}" for i in range(6)] + ["range0", "range1"] + [f"icp{i}" for i in range(4)]
              + [f"m{i}" for i in range(4)] + ["cp_en", "clamp", "hold", "osc_en", "div_rst_n", "pfd_rst", "buf_en"])


def start_controls(path, blocks, period, osc_en_at, release):
    """d_source file of the logic's outputs through a manual start, as d_cosim drives them in the loop."""
    held = {f"band{i}": bit for i, bit in enumerate(bits(blocks["band_code"], 6))}
    held.update({f"range{i}": bit for i, bit in enumerate(bits(blocks["range_code"], 2))})
    held.update({f"icp{i}": bit for i, bit in enumerate(bits(blocks["icp_code"], 4))})
    held.update({f"m{i}": bit for i, bit in enumerate(bits(HALF_N, 4))})
    held.update({"cp_en": 0, "clamp": 0, "hold": 0, "osc_en": 0, "div_rst_n": 0, "pfd_rst": 1, "buf_en": 0})
    started = dict(held, cp_en=1, osc_en=1, buf_en=1)
    released = dict(started, div_rst_n=1)
    # d_cosim's outputs are low until its first reference edge, as in the loop. From an operating point the
    # range step then kicks nbias by about 80 uV at ss, which its 8 Mohm filter holds for the whole run, so
    # the start run must begin from the same state.
    low = {name: 0 for name in START_BITS}
    lines = ["* time " + " ".join(START_BITS)]
    for time_s, row in ((0.0, low), (period + LOGIC_DELAY_S, held), (osc_en_at, started), (release, released)):
        lines.append(f"{time_s:.6e} " + " ".join(f"{row[name]}s" for name in START_BITS))
    Path(path).write_text("\n".join(lines) + "\n")


def core_lines(reference):
    """The bench's reference driver, on its own supply, and the core as pll.sp wires it into 10 fF."""
    band = " ".join(f"band{i}" for i in reversed(range(6)))
    return f"""Vref ref_src 0 PWL({reference})
Rref ref_src ref_a 100
{netlist.inverter_pair('ref', 'ref_a', 'ref_b', 'ref')}
Cref_b ref_b 0 1f

Xpll vdd 0 ref clk_out fb early late {band} range1 range0 icp3 icp2 icp1 icp0 m3 m2 m1 m0
+ vdd cp_en clamp hold osc_en div_rst_n pfd_rst buf_en vctrl pll
Cload clk_out 0 10f
"""


def start_deck(corner, top, controls_file, stop, vctrl, bias=None, release=None, from_preset=None, table="start.txt"):
    """The core as pll.sp wires it, with the loop's reference and the logic's outputs from a file through the
    loop's own bridges, started as the loop is."""
    supplies, initial, uic = start_lines(vctrl, bias, release, FROM_PRESET if from_preset is None else from_preset,
                                         corner.vdd, parked=True)
    period = 1 / REFERENCE_HZ
    digital = " ".join(f"d_{name}" for name in START_BITS)
    nodes = " ".join(START_BITS)
    return f"""goulockringpll start run, the core with the logic's outputs from a file
{corner.includes()}.include {top}
.param vt_sigma=0
{supplies}
{core_lines(reference_pwl(int(stop / period) + 1, period, corner.vdd))}
* The controls step through the loop's dac bridges, since a PWL source on div_rst_n stalls at the
* release with the loop's step.
Actrl [{digital}] controls
.model controls d_source(input_file="{controls_file}")
Aout [{digital}] [{nodes}] drive
.model drive dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=10e-12 t_fall=10e-12)

{initial}.options method=trap rshunt={RSHUNT}
.tran 1p {stop:.6e} 0 {LOOP_STEP}{uic}
.control
save v(xpll.osc) v(xpll.half) v(fb)
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
set wr_singlescale
set wr_vecnames
wrdata {table} v(xpll.osc) v(xpll.half) v(fb)
.endc
.end
"""


def start_run(corner, blocks, osc_edge, vctrl, name):
    """The start deck at one preset: edges of the ring, the divide-by-2 and fb, and its timing."""
    period = 1 / REFERENCE_HZ
    # The controls step at the loop's own times, since this deck with PWL controls and the ring started
    # at 1 ns stalled at ss.
    osc_en_at = osc_edge * period + LOGIC_DELAY_S
    release = osc_en_at + START_CYCLES * period
    stop = release + (1 + START_TAIL_CYCLES) * period + 0.6e-9
    workdir = corner.workdir / "start"
    workdir.mkdir(parents=True, exist_ok=True)
    start_controls(workdir / "controls.txt", blocks, period, osc_en_at, release)
    deck = start_deck(corner, corner.root / "spice" / "pll.sp", (workdir / "controls.txt").resolve(), stop,
                      vctrl, blocks["bias_v"], hold_release(osc_edge, period), table=f"{name}.txt")
    result, _ = run_deck(deck, workdir, name)
    finished(result, stop)
    table = measure.read_table(workdir / f"{name}.txt")
    level = corner.vdd / 2
    edges = {key: measure.crossings(table["time"], table[f"v({node})"], level, "rise", hysteresis=0.1 * corner.vdd)
             for key, node in (("osc", "xpll.osc"), ("half", "xpll.half"), ("fb", "fb"))}
    # The ring is counted from one reference cycle after osc_en, past its start, up to the release, and
    # from just after the release, where the dividers run as they will in the loop, to the end.
    before = window_frequency(edges["osc"], osc_en_at + period, release)
    after = window_frequency(edges["osc"], release + RING_AFTER_RELEASE_S, stop)
    return {"edges": edges, "release": release, "stop": stop, "cpu_s": result["_cpu_s"],
            "ring_before_hz": before, "ring_hz": after,
            "fb_rise_s": rise_time(table["time"], table["v(fb)"], corner.vdd, release)}


def exact_preset(vctrl, ring_hz, kvco, vdd):
    """The preset control voltage that puts the ring of the start deck at the target frequency."""
    exact = vctrl + (TARGET_HZ - ring_hz) / kvco
    if not 0.2 <= exact <= vdd - 0.2:
        raise SimulationError(f"the exact preset {exact:.5f} V is outside the window")
    return exact


def exact_start(corner, blocks, osc_edge):
    """The exact preset, and the start run at it that places the first compared edge.

    A first start run at the block runs' preset gives the ring's frequency at the loop's own step, and the
    preset is moved by its error over Kvco. A second start run at that preset holds the divider in reset
    while the ring runs START_CYCLES reference cycles from osc_en, as the logic does, and then releases it,
    so it gives the ring's phase at the release and the divider's latency for the placement.
    """
    first = start_run(corner, blocks, osc_edge, blocks["vctrl_v"], "start_preset")
    vctrl = exact_preset(blocks["vctrl_v"], first["ring_hz"], blocks["kvco_hz_per_v"], corner.vdd)
    exact = start_run(corner, blocks, osc_edge, vctrl, "start")
    print(f"start_ring_block_preset_ghz = {first['ring_hz'] / 1e9:.6f}")
    print(f"start_ring_before_release_ghz = {first['ring_before_hz'] / 1e9:.6f}")
    print(f"block_preset_error_pct = {100 * (first['ring_hz'] - TARGET_HZ) / TARGET_HZ:.4f}")
    print(f"preset_correction_mv = {(vctrl - blocks['vctrl_v']) * 1e3:.4f}")
    print(f"vctrl_exact_v = {vctrl:.6f}")
    print(f"start_ring_exact_ghz = {exact['ring_hz'] / 1e9:.6f}")
    print(f"start_preset_error_pct = {100 * (exact['ring_hz'] - TARGET_HZ) / TARGET_HZ:.4f}")
    print(f"start_cpu_s = {first['cpu_s'] + exact['cpu_s']:.1f}")
    return dict(exact, vctrl=vctrl, cpu_s=first["cpu_s"] + exact["cpu_s"])


def placed_start(start, target):
    """The reference delay that gives the exact start run's first compared edge its target error."""
    period = 1 / REFERENCE_HZ
    edges, release = start["edges"], start["release"]
    # in the loop the release ramp starts LOGIC_DELAY_S after its reference edge, a period before the
    # first compared one
    compared = release - LOGIC_DELAY_S + period
    placement = start_placement(edges["osc"], edges["half"], edges["fb"], release, compared, target,
                                MINIMUM_WAIT_S)
    placement["vctrl"] = start["vctrl"]
    print(f"start_target_ps = {target * 1e12:.3f}")
    print(f"start_run_error_ps = {placement['first_error'] * 1e12:.3f}")
    print(f"start_run_wait_ps = {placement['first_wait'] * 1e12:.3f}")
    print(f"divider_latency_ps = {placement['latency'] * 1e12:.3f}")
    print(f"start_delay_ps = {placement['delay'] * 1e12:.3f}")
    print(f"start_wait_ps = {placement['wait'] * 1e12:.3f}")
    print(f"start_error_predicted_ps = {placement['predicted'] * 1e12:.3f}")
    return placement


def start_figures(corner, blocks, osc_edge, target=STEP_ERROR_S):
    """The exact preset and the placement of a start of target error, from the two start runs."""
    placement = placed_start(exact_start(corner, blocks, osc_edge), target)
    return placement


# block runs

class BlockRuns:
    """Ring and pump runs at the corner, each distinct run made once and shared by every caller."""

    def __init__(self, corner, icp_code, workers=WORKERS):
        self.corner = corner
        self.icp_code = icp_code
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.lock = threading.Lock()
        self.futures = {}
        self.cpu_s = {}
        self.levels = {}

    def _submit(self, key, job):
        with self.lock:
            if key not in self.futures:
                self.futures[key] = self.pool.submit(job)
            return self.futures[key]

    def _ring(self, range_code, band_code, vctrl):
        name = f"vco_r{range_code}_b{band_code}_v{round(vctrl * 1e6)}"
        stop = RING_STOP_S
        # a band too slow to make its cycles in time is rerun once, long enough for its last counted rise
        for attempt in range(2):
            result, _ = run_deck(vco_deck(self.corner, range_code, band_code, vctrl, self.icp_code, stop),
                                 self.corner.workdir / "blocks", name)
            ring_finished(result, stop)
            self.cpu_s[name] = self.cpu_s.get(name, 0.0) + result["_cpu_s"]
            if "f_hz" in result:
                break
            stop = rerun_stop(result)
        if "f_hz" not in result or not RING_SLOWEST_HZ < result["f_hz"] < 30e9:
            raise SimulationError(f"{name}: no valid frequency ({result.get('f_hz')})")
        self.levels[(range_code, band_code, vctrl)] = bias_levels(result, name)
        return result["f_hz"]

    def start_frequency(self, range_code, band_code, vctrl):
        vctrl = round(float(vctrl), 6)
        return self._submit(("ring", range_code, band_code, vctrl),
                            lambda: self._ring(range_code, band_code, vctrl))

    def vco_frequency(self, range_code, band_code, vctrl):
        """Settled ring frequency (Hz) at the corner with its bias, idle pump and next stages."""
        return self.start_frequency(range_code, band_code, vctrl).result()

    def bias_levels(self, range_code, band_code, vctrl):
        """The bias nodes at that ring run's operating point."""
        self.vco_frequency(range_code, band_code, vctrl)
        return self.levels[(range_code, band_code, round(float(vctrl), 6))]

    def count(self, range_code, band_code, window):
        """Feedback edges that the logic counts over window reference cycles with vctrl at vmid."""
        f_hz = self.vco_frequency(range_code, band_code, self.corner.vdd / 2)
        return sequence.edge_count(f_hz, HALF_N, window)

    def pump_current(self, range_code, icp_code, vctrl):
        def job():
            result, _ = run_deck(pump_deck(self.corner, range_code, icp_code, vctrl),
                                 self.corner.workdir / "blocks", f"pump_r{range_code}_code{icp_code}")
            self.cpu_s[f"pump_code{icp_code}"] = result["_cpu_s"]
            return result
        return self._submit(("pump", range_code, icp_code, round(vctrl, 6)), job).result()


def block_figures(corner):
    """The figures both benches start from, made by the logic's own search on settled ring runs."""
    vmid = corner.vdd / 2
    icp_code = logic_pump_code(corner.root, HALF_N)
    runs = BlockRuns(corner, icp_code)

    calibration = sequence.calibrate(runs.count)
    if calibration.cal_fail:
        raise SimulationError(f"the band search failed: range {calibration.range_code} band "
                              f"{calibration.band_code} counts {calibration.count} of {calibration.window}")
    range_code, band_code = calibration.range_code, calibration.band_code

    # tuning of the kept band: a line through vmid +- 50 mV, then one run at the interpolated
    # preset to take out the curvature
    for offset in (-TUNING_STEP_V, 0.0, TUNING_STEP_V):
        runs.start_frequency(range_code, band_code, vmid + offset)
    f_low = runs.vco_frequency(range_code, band_code, vmid - TUNING_STEP_V)
    f_mid = runs.vco_frequency(range_code, band_code, vmid)
    f_high = runs.vco_frequency(range_code, band_code, vmid + TUNING_STEP_V)
    kvco = (f_high - f_low) / (2 * TUNING_STEP_V)
    if kvco <= 0:
        raise SimulationError(f"Kvco is not positive ({kvco})")
    side = (f_high - f_mid) / TUNING_STEP_V if TARGET_HZ > f_mid else (f_mid - f_low) / TUNING_STEP_V
    first_guess = vmid + (TARGET_HZ - f_mid) / side
    f_guess = runs.vco_frequency(range_code, band_code, first_guess)
    vctrl = first_guess + (TARGET_HZ - f_guess) / side
    bias = runs.bias_levels(range_code, band_code, first_guess)
    if not 0.2 <= vctrl <= corner.vdd - 0.2:
        raise SimulationError(f"preset control voltage {vctrl:.4f} V is outside the window")

    pump = runs.pump_current(range_code, icp_code, vctrl)
    # The sink is the matched unit array; the source is balanced to it by the dump amplifier only
    # while both currents flow, so a held up level says nothing and the sink sets Icp.
    icp = pump["i_dn_a"]
    if not 2e-6 < icp < 200e-6:
        raise SimulationError(f"pump current at code {icp_code} is {icp}")

    print(f"preset_range = {range_code}")
    print(f"preset_band = {band_code}")
    print(f"preset_count = {calibration.count}")
    print(f"ring_runs = {len([key for key in runs.futures if key[0] == 'ring'])}")
    print(f"vco_mid_ghz = {f_mid / 1e9:.5f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vco_guess_ghz = {f_guess / 1e9:.5f}")
    print(f"vctrl_preset_v = {vctrl:.5f}")
    for name, level in bias.items():
        print(f"preset_{name}_v = {level:.6f}")
    print(f"icp_code = {icp_code}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"blocks_cpu_s = {sum(runs.cpu_s.values()):.1f}")
    return {
        "range_code": range_code,
        "band_code": band_code,
        "calibration": calibration,
        "f_mid_hz": f_mid,
        "vctrl_v": vctrl,
        "bias_v": bias,
        "vmid_v": vmid,
        "kvco_hz_per_v": kvco,
        "icp_code": icp_code,
        "icp_a": icp,
        "vco_frequency": runs.vco_frequency,
        "runs": runs,
    }


# Newton from the offset deck's own start fails now and then at ss and -40 C, at node xbias.xswitched.en_b
# after every fallback: the offset run of seed 20 with the wire loads doubled, and the pump bench's
# one-edge run of seed 3 with R and C at -20 %. A node set of that en_b low, its level with the bias
# enabled, lets both converge but fails seed 15 with the doubled loads, so neither start serves alone. A
# run whose operating point fails is run once more with the node set, and a failure of both stops the
# bench. Seed 1 at ss gives the same charge from both starts (design notes, "Offset runs at ss with the
# wires doubled").
OFFSET_HINT = ".nodeset v(xbias.xswitched.en_b)=0\n"


def with_offset_hint(text):
    options = f".options method=trap rshunt={RSHUNT}\n"
    if text.count(options) != 1:
        raise SimulationError("offset deck: no single options line for the node set")
    return text.replace(options, options + OFFSET_HINT)


def run_offset_deck(text, workdir, name):
    """run_deck, and once more with the en_b node set when the first run finds no operating point."""
    try:
        return run_deck(text, workdir, name)
    except SimulationError as error:
        if "operating point" not in str(error):
            raise
        print(f"{name}_op_retried = 1")
        return run_deck(with_offset_hint(text), workdir, name)


def pump_offsets(corner, range_code, icp_code, vctrl, icp, seeds, workers=WORKERS):
    """Static offset (fb - ref) that nulls the pump's net charge, nominal and for each seed.

    Each draw is one run of a single aligned reference edge, whose cycle's charge (the pulse, and the
    leakage after it over the rest of the cycle) is removed at Icp, as the pump bench's first run of a
    draw does. The pump bench checks that the nominal draw's offset matches the settled cycles of the
    offset deck within 0.05 ps at its corner.
    """
    runs = [("nominal", 1, 0.0)] + [(f"seed{seed}", seed, PUMP_SIGMA) for seed in seeds]
    icp = measure._positive(icp, "icp")

    def one(run):
        name, seed, sigma = run
        workdir = corner.workdir / "pump" / name
        result, _ = run_offset_deck(pump_edge_deck(corner, seed, sigma, range_code, icp_code, vctrl, 0.0),
                                    workdir, "edge")
        finished(result, ONE_EDGE_STOP_S)
        table = measure.read_table(workdir / "edge.txt")
        cycle = edge_cycle(table["time"], table["i(vout)"], table["v(up)"], table["v(dn)"], corner.vdd,
                           ONE_EDGE_S, 1 / REFERENCE_HZ, ONE_EDGE_PULSE_END_S)
        return name, (-cycle["charge"] / icp, result["_cpu_s"])

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = dict(pool.map(one, runs))
    return {name: value[0] for name, value in done.items()}, sum(value[1] for value in done.values())


# closed loop

def stimulus(path, writes, period):
    """d_source file: rst_n, sleep and the register port, changed on falling reference edges."""
    names = ["rst_n", "sleep", "reg_we"] + [f"reg_addr{i}" for i in range(3)] + [f"reg_wdata{i}" for i in range(8)]
    rows = [(0.0, {"rst_n": 0, "sleep": 0, "reg_we": 0, "addr": 0, "data": 0})]
    state = {"rst_n": 1, "sleep": 0, "reg_we": 0, "addr": 0, "data": 0}
    rows.append((1.5 * period, dict(state)))
    for index, (address, data) in enumerate(writes):
        state = {"rst_n": 1, "sleep": 0, "reg_we": 1, "addr": address, "data": data}
        rows.append(((2.5 + index) * period, dict(state)))
    state = {"rst_n": 1, "sleep": 0, "reg_we": 0, "addr": 0, "data": 0}
    rows.append(((2.5 + len(writes)) * period, dict(state)))
    lines = ["* time " + " ".join(names)]
    for time_s, row in rows:
        levels = [row["rst_n"], row["sleep"], row["reg_we"]] + bits(row["addr"], 3) + bits(row["data"], 8)
        lines.append(f"{time_s:.6e} " + " ".join(f"{level}s" for level in levels))
    Path(path).write_text("\n".join(lines) + "\n")
    return names, (2.5 + len(writes)) * period


def register_writes(range_code, band_code, half_n=HALF_N):
    """NDIV (which loads the logic's pump code), BAND, then CTRL with enable and manual codes."""
    return [(ADDR_NDIV, half_n), (ADDR_BAND, (range_code << 6) | band_code), (ADDR_CTRL, CTRL_ENABLE_MANUAL)]


def osc_edge_of(writes):
    """Reference edge on which the logic raises osc_en: the writes are taken on rising edges 3, 4 and so on,
    and CTRL, the last, enables it for the next one."""
    return len(writes) + 3


def reference_pwl(cycles, period, vdd, delay=0.0, delayed_edge=None):
    """Reference edges every period; with delayed_edge, that rising edge and every later edge come delay late."""
    points = ["0 0"]
    edge = 15e-12
    for k in range(1, cycles + 1):
        rise = k * period + (delay if delayed_edge is not None and k >= delayed_edge else 0.0)
        fall = rise + period / 2
        points.append(f"{rise - edge / 2:.6e} 0 {rise + edge / 2:.6e} {vdd}")
        points.append(f"{fall - edge / 2:.6e} {vdd} {fall + edge / 2:.6e} 0")
    return " ".join(points)


def behavioural_top(text, vctrl, kvco, count_at_release, fb_rise):
    """The top level with the ring and dividers swapped for one count fitted to the block runs.

    The output buffer is outside the loop and the count drives no ring node, so it is left out too. The
    held run on transistors gives the power.
    """
    fitted = f"f0={TARGET_HZ:.6e} v0={vctrl:.6f} kvco={kvco:.6e}"
    # tanh(g x) passes 20 to 80 % over 2 atanh(0.6) / g, and x = 2 pi count / n moves at 2 pi f0 / n
    gain = 2 * math.atanh(0.6) / (fb_rise * 2 * math.pi * TARGET_HZ / (2 * HALF_N))
    swaps = {
        "Xvco ": "",
        "Xdiv2 ": "",
        "Xdivn ": (f"Xdivn vdd vss vctrl osc_en div_rst_n fb divider_model {fitted} n={2 * HALF_N} "
                   f"c0={count_at_release:.6f} gain={gain:.3f}"),
        "Xbuf ": "",
    }
    lines = []
    for line in text.splitlines():
        for prefix, replacement in swaps.items():
            if line.startswith(prefix):
                line = replacement
        lines.append(line)
    found = [prefix for prefix in swaps if any(line.startswith(prefix) for line in text.splitlines())]
    if len(found) != len(swaps):
        raise SimulationError("the top level lacks " + ", ".join(sorted(set(swaps) - set(found))))
    return "\n".join(lines) + "\n"


SAVED = (["v(ref)", "v(fb)", "v(lock)", "v(vctrl)", "i(vdd)", "v(cp_en)", "v(pfd_rst)", "v(osc_en)", "v(div_rst_n)"]
         + [f"v(icp{i})" for i in range(4)])


def logic_lines(library, stimulus_file):
    """pll_ctrl in d_cosim between the core's sense and drive bridges, its register port from a d_source."""
    # vlnggen maps each vector onto the node list most significant bit first
    inputs = " ".join(f"d_{name}" for name in reversed(INPUT_BITS))
    outputs = " ".join(f"d_{name}" for name in reversed(OUTPUT_BITS))
    source_nodes = " ".join(f"d_{name}" for name in
                            ["rst_n", "sleep", "reg_we", "reg_addr0", "reg_addr1", "reg_addr2"]
                            + [f"reg_wdata{i}" for i in range(8)])
    bridges_out = " ".join(f"d_{name}" for name in OUTPUT_BITS)
    nodes_out = " ".join(OUTPUT_BITS)
    return f"""Ain [ref fb early late] [d_ref_clk d_fb_clk d_early d_late] sense
.model sense adc_bridge(in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=1e-12 fall_delay=1e-12)
Aregs [{source_nodes}] registers
.model registers d_source(input_file="{stimulus_file}")
Actrl [{inputs}] [{outputs}] ctrl
.model ctrl d_cosim(simulation="{library}" delay=5e-12)
Aout [{bridges_out}] [{nodes_out}] drive
.model drive dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=10e-12 t_fall=10e-12)
"""


def loop_deck(corner, library, stimulus_file, stop, vctrl, cycles, top, step, delay=0.0, delayed_edge=None, *,
              bias=None, release=None, from_preset=None, saved=SAVED, table="loop.txt"):
    supplies, initial, uic = start_lines(vctrl, bias, release, FROM_PRESET if from_preset is None else from_preset,
                                         corner.vdd)
    period = 1 / REFERENCE_HZ
    vdd = corner.vdd
    saved = " ".join(saved)
    return f"""goulockringpll closed loop, transistors with pll_ctrl in d_cosim
{corner.includes()}.include {top}
.param vt_sigma=0

* supply of the PLL alone; the bench's reference drivers have their own
{supplies}
* reference with real edges through a source resistance and two inverters
{core_lines(reference_pwl(cycles + 2, period, vdd, delay, delayed_edge))}
* control logic
{logic_lines(library, stimulus_file)}
{initial}.options method=trap rshunt={RSHUNT}
.tran 1p {stop:.6e} 0 {step}{uic}
.control
save {saved}
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
set wr_singlescale
set wr_vecnames
wrdata {table} {saved}
.endc
.end
"""


def logic_code(table, vdd, after):
    """The pump code that the logic drives on icp3..icp0, which must hold steady after time after."""
    time_s = table["time"]
    inside = time_s >= after
    if not inside.any():
        raise measure.MeasureError("no samples after the register writes")
    code = 0
    for bit in range(4):
        level = table[f"v(icp{bit})"][inside]
        high, low = level > 0.9 * vdd, level < 0.1 * vdd
        if not (high.all() or low.all()):
            raise measure.MeasureError(f"icp{bit} is not held at one rail after the writes")
        code |= int(high.all()) << bit
    return code


def start_edges(table, vdd, period, osc_edge):
    """Delays of osc_en and the divider's release after their reference edges, which must be osc_edge and
    START_CYCLES later (the logic's start as the start run mirrors it)."""
    level = vdd / 2
    ref_edges = measure.crossings(table["time"], table["v(ref)"], level, "rise", hysteresis=0.1 * vdd)
    delays = {}
    for name, edge in (("osc_en", osc_edge), ("div_rst_n", osc_edge + START_CYCLES)):
        rises = measure.crossings(table["time"], table[f"v({name})"], level, "rise", hysteresis=0.1 * vdd)
        if rises.size != 1:
            raise measure.MeasureError(f"{name} rises {rises.size} times, not once")
        if ref_edges.size < edge:
            raise measure.MeasureError(f"{ref_edges.size} reference edges, {name} needs edge {edge}")
        delay = float(rises[0] - CONTROL_RAMP_S / 2 - ref_edges[edge - 1])
        if not 0 < delay < period / 2:
            raise measure.MeasureError(f"{name} does not follow reference edge {edge} ({delay * 1e12:.1f} ps)")
        delays[name] = delay
    return delays


def loop_run(corner, blocks, vctrl, cycles, name, start_delay=0.0, count_at_release=None, saved=SAVED,
             delayed_edge=None, fb_rise=None):
    """One closed-loop deck with pll_ctrl in d_cosim: the whole core on transistors, or with the ring and
    dividers behavioural when count_at_release is given. Returns its table."""
    period = 1 / REFERENCE_HZ
    library = (corner.root / COSIM_LIBRARY).resolve()
    if not library.is_file():
        raise SimulationError(f"missing {library}: run 'make cosim' first")
    stimulus_file = corner.workdir / "registers.txt"
    _, writes_done = stimulus(stimulus_file, register_writes(blocks["range_code"], blocks["band_code"]), period)
    osc_edge = osc_edge_of(register_writes(blocks["range_code"], blocks["band_code"]))
    if delayed_edge is None:
        delayed_edge = osc_edge + START_CYCLES // 2
    stop = (cycles + 1) * period + start_delay
    pll_top = corner.root / "spice" / "pll.sp"
    top = pll_top
    if count_at_release is not None:
        top = corner.workdir / f"{name}_top.sp"
        top.write_text((corner.root / "bench" / "behavioural.sp").read_text()
                       + behavioural_top(pll_top.read_text(), blocks["vctrl_v"], blocks["kvco_hz_per_v"],
                                         count_at_release, fb_rise))

    deck = loop_deck(corner, library, stimulus_file, stop, vctrl, cycles, top, LOOP_STEP,
                     delay=start_delay, delayed_edge=delayed_edge, bias=blocks["bias_v"],
                     release=hold_release(osc_edge, period), saved=saved, table=f"{name}.txt")
    result, _ = run_deck(deck, corner.workdir, name)
    finished(result, stop)
    print(f"{name}_cycles = {cycles}")
    print(f"{name}_cpu_s = {result['_cpu_s']:.1f}")
    print(f"{name} run: {cycles} cycles, {result['_cpu_s']:.0f} s of CPU", file=sys.stderr)

    table = measure.read_table(corner.workdir / f"{name}.txt")
    code = logic_code(table, corner.vdd, writes_done + period)
    print(f"{name}_icp_code_logic = {code}")
    if code != blocks["icp_code"]:
        raise SimulationError(f"{name} run: the logic drove pump code {code}, its table gives {blocks['icp_code']}")
    delays = start_edges(table, corner.vdd, period, osc_edge)
    print(f"{name}_osc_en_delay_ps = {delays['osc_en'] * 1e12:.3f}")
    print(f"{name}_release_delay_ps = {delays['div_rst_n'] * 1e12:.3f}")
    return table


def settling_run(corner, blocks, fb_rise):
    """The settling run of the two-run form, from the specification's 100 ps step.

    The count's first fb edge comes a fixed time after the release whatever the ring's phase, so a short
    run with the count cleared to 0 gives that time, and the count held in reset then places the step.
    fb rises as fast as the transistor divider's in the start run, because the detector's null follows
    the edge (the count's first edge of about 60 ps settled the loop 29 ps early, against 10 ps late on
    transistors, loop bench at tt).
    """
    period = 1 / REFERENCE_HZ
    osc_edge = osc_edge_of(register_writes(blocks["range_code"], blocks["band_code"]))
    print(f"settling_fb_rise_ps = {fb_rise * 1e12:.3f}")
    short = loop_run(corner, blocks, blocks["vctrl_v"], osc_edge + START_CYCLES + 3, "settling_start",
                     count_at_release=0.0, fb_rise=fb_rise)
    untouched = first_error(short, corner.vdd, period)
    count = (untouched - STEP_ERROR_S) * TARGET_HZ
    print(f"settling_untouched_error_ps = {untouched * 1e12:.3f}")
    print(f"settling_count_at_release = {count:.6f}")
    return loop_run(corner, blocks, blocks["vctrl_v"], CYCLES, "settling", count_at_release=count,
                    fb_rise=fb_rise)


def whole_loop(corner, blocks, vctrl, start_delay):
    """The whole transistor loop from the exact start (make loop-whole)."""
    return loop_run(corner, blocks, vctrl, CYCLES, "loop", start_delay)


def held_delay(untouched, target, period=1 / REFERENCE_HZ):
    """How late the reference comes from the first compared edge on, so that an error of untouched
    becomes target; negative when it comes early. A quarter period either way keeps the compared edge
    clear of the detector's release half a period before it."""
    delay = untouched - target
    if not abs(delay) < period / 4:
        raise SimulationError(f"the held run's start of {target * 1e12:.1f} ps needs the reference moved by "
                              f"{delay * 1e12:.1f} ps, more than a quarter period")
    return delay


def held_run(corner, blocks, start, lock_phase):
    """Transistor run started in lock: the exact preset, with its first compared edge PROBE_S from the
    settling run's lock phase towards ref.

    The divider's release can't place an error this small (the wait to the taken ring edge is at least
    MINIMUM_WAIT_S), so the run keeps the start run's release and moves the reference from the first
    compared edge on by the difference, later or earlier.
    """
    period = 1 / REFERENCE_HZ
    osc_edge = osc_edge_of(register_writes(blocks["range_code"], blocks["band_code"]))
    target = lock_phase - math.copysign(PROBE_S, lock_phase)
    compared = start["release"] - LOGIC_DELAY_S + period
    untouched = float(measure.phase_errors(np.array([compared]), start["edges"]["fb"], period)[0])
    delay = held_delay(untouched, target, period)
    print(f"held_target_ps = {target * 1e12:.3f}")
    print(f"held_untouched_error_ps = {untouched * 1e12:.3f}")
    print(f"held_reference_delay_ps = {delay * 1e12:.3f}")
    cycles = osc_edge + START_CYCLES + HELD_EDGES + 2
    saved = SAVED + ["v(xpll.osc)"]
    return loop_run(corner, blocks, start["vctrl"], cycles, "held", delay, saved=saved,
                    delayed_edge=osc_edge + START_CYCLES + 1)


def settled_figures(table, corner, period):
    """The lock figures of a 153-cycle run, printed."""
    figures = loop_figures(table, corner.vdd, period, cycles=20)
    print(f"compared_edges = {len(figures['errors'])}")
    print(f"criterion_mean_previous_ps = {figures['mean_previous'] * 1e12:.3f}")
    print(f"criterion_mean_last_ps = {figures['mean_last'] * 1e12:.3f}")
    print(f"criterion_difference_ps = {figures['criterion_difference'] * 1e12:.3f}")
    print(f"criterion_met = {int(figures['criterion'])}")
    if figures["criterion_edges"] is not None:
        print(f"criterion_first_edges = {figures['criterion_edges']}")
    print(f"edges_within = {int(figures['edges_within'])}")
    print(f"lock_high = {int(figures['lock_high'])}")
    print(f"loop_offset_ps = {figures['static_phase_error'] * 1e12:.3f}")
    print(f"worst_phase_error_ps = {figures['worst_error'] * 1e12:.3f}")
    if figures["lock_time"] is not None:
        print(f"lock_time_ns = {figures['lock_time'] * 1e9:.2f}")
    print(f"vctrl_settled_v = {figures['vctrl_settled']:.5f}")
    return figures


def compare_with_model(corner, parameters, errors, preset_error, start_error, run):
    """Settling and peak of the run's response against the model's from the same start."""
    period = 1 / REFERENCE_HZ
    # The model's rows stand for the response to the specification's step, so a start outside it gives none.
    if abs(start_error - STEP_ERROR_S) > STEP_TOLERANCE_S:
        print(f"loop bench: start error {start_error * 1e12:.1f} ps is not {STEP_ERROR_S * 1e12:.0f} +- "
              f"{STEP_TOLERANCE_S * 1e12:.0f} ps, so the model is not compared", file=sys.stderr)
        return
    from model.timeloop import phase_response
    model_errors = phase_response(parameters, float(errors[0]), len(errors), frequency_error_hz=preset_error)
    with open(corner.workdir / "response.txt", "w") as handle:
        handle.write(f"edge {run}_ps model_ps\n")
        for index, (ours, theirs) in enumerate(zip(errors, model_errors)):
            handle.write(f"{index} {ours * 1e12:.4f} {theirs * 1e12:.4f}\n")
    # A comparison that can't be made leaves its rows unmeasured and keeps the loop's own figures.
    try:
        comparison = model_comparison(errors, model_errors, period)
    except measure.MeasureError as error:
        print(f"loop bench: the model is not compared: {error}", file=sys.stderr)
        return
    print(f"settle_time_transistor_ns = {comparison['settle_transistor'] * 1e9:.3f}")
    print(f"settle_time_model_ns = {comparison['settle_model'] * 1e9:.3f}")
    print(f"overshoot_transistor_ps = {comparison['overshoot_transistor'] * 1e12:.3f}")
    print(f"overshoot_model_ps = {comparison['overshoot_model'] * 1e12:.3f}")
    print(f"settle_error_pct = {comparison['settle_error_pct']:.2f}")
    if comparison["peak_error_pct"] is None:
        print(f"loop bench: the peaks are not compared: {comparison['peak_unmeasured']}", file=sys.stderr)
        return
    print(f"peak_error_pct = {comparison['peak_error_pct']:.2f}")


def two_run(corner, blocks, parameters, seed_shift):
    """The settling run and the held run, and the loop's figures from them, each naming its run.

    seed_shift gives the worst seed shift of the pump's offset runs once they are done.
    """
    period = 1 / REFERENCE_HZ
    writes = register_writes(blocks["range_code"], blocks["band_code"])
    start = exact_start(corner, blocks, osc_edge_of(writes))
    settling = settling_run(corner, blocks, start["fb_rise_s"])
    print("loop_run = settling run, ring and dividers behavioural")
    figures = settled_figures(settling, corner, period)
    start_error = first_error(settling, corner.vdd, period)
    print(f"start_error_ps = {start_error * 1e12:.3f}")
    # signed: positive when the fitted ring at the preset runs faster than it settles in lock
    preset_error = (blocks["vctrl_v"] - figures["vctrl_settled"]) * blocks["kvco_hz_per_v"]
    print(f"loop_preset_error_pct = {100 * preset_error / TARGET_HZ:.4f}")

    lock_phase = figures["mean_last"]
    response = step_response(figures["errors"], HELD_EDGES)
    held = held_figures(held_run(corner, blocks, start, lock_phase), corner.vdd, period, 2 * HALF_N, response)
    print("held_run = transistors alone, started in lock")
    print(f"held_start_error_ps = {held['errors'][0] * 1e12:.3f}")
    print(f"held_count_right = {int(held['count_right'])}")
    print(f"held_within = {int(held['within'])}")
    print(f"held_correction_right = {int(held['correction_right'])}")
    print(f"held_lock_phase_ps = {held['lock_phase'] * 1e12:.3f}")
    print(f"held_residual_ps = {held['residual'] * 1e12:.3f}")
    print(f"held_mean_error_ps = {held['mean_error'] * 1e12:.3f}")

    # locked needs both runs; the static phase error and the power are the transistors' own
    print(f"locked = {int(figures['locked'] and held['held'])}")
    print(f"static_phase_error_ps = {(abs(held['lock_phase']) + seed_shift()) * 1e12:.3f}")
    print(f"power_mw = {held['power'] * 1e3:.4f}")
    compare_with_model(corner, parameters, figures["errors"], preset_error, start_error, "settling")


def whole(corner, blocks, parameters, seed_shift):
    """The whole transistor loop from the exact 100 ps start, and its figures."""
    period = 1 / REFERENCE_HZ
    writes = register_writes(blocks["range_code"], blocks["band_code"])
    start = start_figures(corner, blocks, osc_edge_of(writes))
    table = whole_loop(corner, blocks, start["vctrl"], start["delay"])
    print("loop_run = whole loop on transistors")
    start_error = first_error(table, corner.vdd, period)
    print(f"start_error_ps = {start_error * 1e12:.3f}")
    shift = seed_shift()
    if CYCLES <= 20:
        # timing run: too short for the lock window, so it gives its start and its cost alone
        return
    figures = settled_figures(table, corner, period)
    print(f"locked = {figures['locked']}")
    # the loop's own offset plus the worst shift that pump mismatch adds at this corner
    print(f"static_phase_error_ps = {(figures['static_phase_error'] + shift) * 1e12:.3f}")
    print(f"power_mw = {figures['power'] * 1e3:.4f}")
    # signed: positive when the ring at the preset runs faster than it settles in lock
    preset_error = (start["vctrl"] - figures["vctrl_settled"]) * blocks["kvco_hz_per_v"]
    print(f"loop_preset_error_pct = {100 * preset_error / TARGET_HZ:.4f}")
    compare_with_model(corner, parameters, figures["errors"], preset_error, start_error, "transistor")


def main(mode):
    corner = Corner.from_environment()
    blocks = block_figures(corner)

    from pllbench import modelbench
    if mode == "model":
        modelbench.run(corner, blocks)
        return
    if mode == "loopgain":
        modelbench.loop_gain(corner, blocks)
        return

    parameters = modelbench.loop_parameters(corner, blocks)
    cells = corner.netlist.read_text()
    pll_top = corner.root / "spice" / "pll.sp"
    print(f"loop_devices = {netlist.transistor_count(cells + pll_top.read_text(), 'pll')}")
    print(f"loop_step_ps = {float(LOOP_STEP.rstrip('p')):.0f}")
    # the offset runs share nothing with the loop's runs and go on beside them
    with ThreadPoolExecutor(max_workers=1) as beside:
        pump = beside.submit(pump_offsets, corner, blocks["range_code"], blocks["icp_code"], blocks["vctrl_v"],
                             blocks["icp_a"], PUMP_SEEDS, workers=PUMP_WORKERS)
        (whole if WHOLE else two_run)(corner, blocks, parameters, lambda: seed_shift_of(pump.result()))


def seed_shift_of(done):
    """The worst shift of the static offset over the seeds, printed with the nominal offset."""
    offsets, pump_cpu = done
    seed_shift = max(abs(offsets[name] - offsets["nominal"]) for name in offsets if name != "nominal")
    print(f"pump_nominal_offset_ps = {offsets['nominal'] * 1e12:.3f}")
    print(f"pump_seed_shift_ps = {seed_shift * 1e12:.3f}")
    print(f"pump_cpu_s = {pump_cpu:.1f}")
    return seed_shift


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loopgain", "loop"):
        print("usage: loop.py model|loopgain|loop", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except (SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"{sys.argv[1]} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
