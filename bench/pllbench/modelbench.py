"""Model bench: filter, ring, pump and bias runs at the corner, then the phase-domain model on them."""
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import coldlock, filterfit, isf, noise, relock, sequence, transfer  # noqa: E402
from model.timeloop import LoopParameters  # noqa: E402

from . import measure, netlist  # noqa: E402
from .droop import run_droop  # noqa: E402
from .pumpcodes import logic_pump_code  # noqa: E402
from .pumpfigures import ONE_EDGE_PULSE_END_S, ONE_EDGE_S, ONE_EDGE_STOP_S, edge_cycle  # noqa: E402
from .spice import SimulationError, finished, run_deck, workers  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

REFERENCE_HZ = 250e6
HALF_N = 10
F0_HZ = 2 * HALF_N * REFERENCE_HZ
STAGES = 3
BLOCK_STEP = "1p"
# the loop bench's block runs carry this shunt, and they set the presets that the kick runs start from
RSHUNT = "1e10"

KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
KICKS = 24
# A kick's shift is read from the second edge after it, which comes within 2 to 4 % of the settled shift.
# The edge before each kick is the second after the kick before it, so that residual cancels from kick to
# kick and the kicks go two cycles apart (design notes, "Kick runs two cycles apart").
KICK_SPACING = 2
KICK_SETTLE_CYCLES = 1
WARM_UP_S = 2e-9
# en of the kick runs rises here, nine ring cycles before the first kick
RING_START_S = 0.2e-9
BIAS_POINTS = 16
NOISE_SWEEP = "dec 10 1k 1g"
WHITE_FROM_HZ = 300e6

# pump on-time at lock: detector and pump runs cut to one edge as the pump bench's are, with the 1 ps step
# and shunt of the loop bench's offset runs (design notes, "Time step of ring runs")
PUMP_STEP = "1p"
PUMP_RSHUNT = "1e10"
# the noise deck's source, sink and net current with both switches on, as a share of Icp
PUMP_POINT_SHARE = 0.2

# whether the bench also times cold lock at N = 12 and 24, which costs about 20 more ring runs
COLD_LOCK_ALL = os.environ.get("MODEL_COLD_LOCK_ALL") == "1"
TUNING_STEP_V = 0.05

# ss at 125 C settles last, at 245 ns, and a run cut to 0.45 us moves it by 0.1 ns
BIAS_START_S = 0.45e-6
BIAS_SETTLED = 0.01
PRECHARGE_WINDOW_V = 2e-3


def read_columns(path, first):
    """A wrdata file (wr_singlescale, wr_vecnames) whose first column is named first."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][0] != first:
        raise SimulationError(f"{path}: no {first} table")
    names = lines[0]
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: ragged or non-finite table")
    return {name: data[:, column] for column, name in enumerate(names)}


def levels(prefix, value, width, vdd):
    return "".join(f"V{prefix}{bit} {prefix}{bit} 0 {vdd if (value >> bit) & 1 else 0}\n" for bit in range(width))


def write_lines():
    return "set wr_singlescale\nset wr_vecnames\n"


# filter

def filter_deck(corner):
    vdd = corner.vdd
    return f"""loop filter impedance with hold and clamp open as in lock
{corner.includes()}.param vt_sigma=0
Vdd vdd 0 {{vdd}}
Vmid vmid_src 0 {vdd / 2}
Rmid vmid_src vmid 1k
Vhold hold_src 0 0
Rhold hold_src hold 100
Vclamp clamp_src 0 0
Rclamp clamp_src clamp 100
Xlpf vdd 0 vctrl vmid hold clamp lpf
* test current into vctrl, and a DC path for it far above the filter's impedance
Itest 0 vctrl dc 0 ac 1
Rdc vctrl vmid 100G
.control
ac dec 10 10k 1g
{write_lines()}let z_re = real(v(vctrl))
let z_im = imag(v(vctrl))
let r_re = real(v(vctrl) - v(xlpf.c1top))
let r_im = imag(v(vctrl) - v(xlpf.c1top))
let s_re = real(v(xlpf.c1bot))
let s_im = imag(v(xlpf.c1bot))
wrdata filter_ac.txt z_re z_im r_re r_im s_re s_im
echo "sim_end = 1"
.endc
.end
"""


def filter_values(corner):
    workdir = corner.workdir / "model"
    run_deck(filter_deck(corner), workdir, "filter_ac")
    table = read_columns(workdir / "filter_ac.txt", "frequency")
    f_hz = table["frequency"]
    impedance = table["z_re"] + 1j * table["z_im"]
    r_total, c1, c2, worst = filterfit.fit_network(f_hz, impedance)
    if worst > 0.05:
        raise SimulationError(f"the filter's impedance is off the R, C1, C2 network by {worst:.1%}")
    low = f_hz <= 1e6
    r, r_hold = filterfit.split_hold(r_total, (table["r_re"] + 1j * table["r_im"])[low],
                                     (table["s_re"] + 1j * table["s_im"])[low])
    return {"r": r, "r_hold": r_hold, "c1": c1, "c2": c2, "fit_error": worst}


def loop_parameters(corner, blocks, half_n=HALF_N, values=None):
    """LoopParameters from the filter run and the ring and pump figures in blocks."""
    values = values or filter_values(corner)
    return LoopParameters(kvco_hz_per_v=blocks["kvco_hz_per_v"], icp_a=blocks["icp_a"], r=values["r"],
                          c1=values["c1"], c2=values["c2"], r_hold=values["r_hold"], half_n=half_n,
                          reference_hz=REFERENCE_HZ, vmid=blocks["vmid_v"], f_lock_band_hz=blocks["f_mid_hz"])


def loop_gain_figures(parameters, filter_run):
    """Bandwidth, phase margin and the loop's elements, as the model takes them."""
    return {
        "bandwidth_mhz": transfer.bandwidth_hz(parameters) / 1e6,
        "phase_margin_deg": transfer.phase_margin_deg(parameters),
        "phase_margin_sampled_deg": transfer.phase_margin_sampled_deg(parameters),
        "crossover_mhz": transfer.crossover_hz(parameters) / 1e6,
        "zero_mhz": transfer.zero_hz(parameters) / 1e6,
        "crossover_over_zero": transfer.crossover_hz(parameters) / transfer.zero_hz(parameters),
        "model_kvco_ghz_per_v": parameters.kvco_hz_per_v / 1e9,
        "model_icp_ua": parameters.icp_a * 1e6,
        "r_kohm": parameters.r / 1e3,
        "c1_pf": parameters.c1 * 1e12,
        "c2_pf": parameters.c2 * 1e12,
        "r_hold_ohm": parameters.r_hold,
        "filter_fit_error_pct": filter_run["fit_error"] * 100,
    }


def loop_gain(corner, blocks):
    """The loop-gain bench: the filter's AC run on the block runs' Kvco and Icp, with no noise or kick runs."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    filter_run = filter_values(corner)
    figures = loop_gain_figures(loop_parameters(corner, blocks, values=filter_run), filter_run)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["filter_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


# ring

def ring_netlist(corner, blocks, pump=True, enable="vdd"):
    band = " ".join(f"band{bit}" for bit in reversed(range(6)))
    vdd = corner.vdd
    shared = f"""* the pump shares nbias and is idle with up and down low
Xcp vdd 0 0 vdd 0 vdd icp3 icp2 icp1 icp0 range1 range0 vdd nbias vctrl cp
{levels('icp', blocks['icp_code'], 4, vdd)}""" if pump else ""
    return f"""Xvco vdd 0 vctrl {band} range1 range0 {enable} nbias osc oscb vco
{levels('band', blocks['band_code'], 6, vdd)}{levels('range', blocks['range_code'], 2, vdd)}{shared}
* next stages as loads
Xdiv2 vdd 0 osc vdd half halfb div2
Xbuf vdd 0 oscb vdd clk_out outbuf
Cload clk_out 0 10f
"""


def kick_times(period):
    return WARM_UP_S + period * (KICK_SPACING * np.arange(KICKS) + np.arange(KICKS) / KICKS)


def kick_source(charge, period):
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for start in kick_times(period):
        points.append(f"{start:.9e} 0 {start + KICK_WIDTH / 2:.9e} {peak:.6e} {start + KICK_WIDTH:.9e} 0")
    return "PWL(" + " ".join(points) + ")"


def ring_transient_deck(corner, blocks, charge, stop):
    period = 1 / F0_HZ
    return f"""ring with charge kicks on its first stage node
{corner.includes()}.param vt_sigma=0
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vdd nbias vmid bias
Vctrl vctrl_src 0 {blocks['vctrl_v']:.6f}
Rctrl vctrl_src vctrl 1k
* The ring starts from its stopped state, as the loop bench's block runs do: with en high at the operating
* point it sits at its mid-rail balance, which had no operating point at ss -40 C with the present bias.
Ven en_src 0 PWL(0 0 {RING_START_S:.4e} 0 {RING_START_S + 20e-12:.4e} {{vdd}})
Ren en_src en 100
{ring_netlist(corner, blocks, enable="en")}* kicks of {charge:.3e} C, one a cycle of KICK_SPACING, each later in its cycle
Ikick 0 xvco.ring1 {kick_source(charge, period)}
.options method=trap rshunt={RSHUNT}
.tran 1p {stop:.6e} 0 {BLOCK_STEP}
.control
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
{write_lines()}wrdata ring.txt v(osc) v(xvco.ring1) v(xvco.ring2) v(xvco.ring3) v(nbias) v(xvco.vp) v(xvco.vn)
.endc
.end
"""


def ring_transients(corner, blocks):
    period = 1 / F0_HZ
    stop = kick_times(period)[-1] + (KICK_SPACING + 2) * period

    def one(name_charge):
        name, charge = name_charge
        workdir = corner.workdir / "model" / name
        result, _ = run_deck(ring_transient_deck(corner, blocks, charge, stop), workdir, name)
        finished(result, stop)
        return name, (measure.read_table(workdir / "ring.txt"), result["_cpu_s"])

    # the unkicked run carries a zero kick so that both runs share breakpoints
    with ThreadPoolExecutor(max_workers=workers(2)) as pool:
        runs = dict(pool.map(one, [("ring_still", 0.0), ("ring_kicked", KICK_CHARGE)]))
    return {name: table for name, (table, _) in runs.items()} | {"cpu_s": sum(cpu for _, cpu in runs.values())}


def ring_isf(still, kicked, vdd):
    level = vdd / 2
    reference = measure.crossings(still["time"], still["v(osc)"], level, "rise", hysteresis=0.1 * vdd)
    moved = measure.crossings(kicked["time"], kicked["v(osc)"], level, "rise", hysteresis=0.1 * vdd)
    reference = reference[reference > WARM_UP_S / 2]
    moved = moved[moved > WARM_UP_S / 2]
    phases, h = isf.extract_isf(reference, moved, kick_times(1 / F0_HZ), KICK_CHARGE,
                                settle_cycles=KICK_SETTLE_CYCLES)
    return phases, h, reference


def bias_points(still, reference_edges):
    """Stage voltages at BIAS_POINTS even phases of one cycle, taken from the edge of the last full cycle."""
    start, stop = reference_edges[-3], reference_edges[-2]
    times = start + (stop - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    voltages = {node: np.interp(times, still["time"], still[f"v(xvco.{node})"]) for node in ("ring1", "ring2", "ring3")}
    inside = (still["time"] >= start) & (still["time"] <= stop)
    lines = {node: float(np.mean(still[f"v(xvco.{node})"][inside])) for node in ("vp", "vn")}
    return np.arange(BIAS_POINTS) / BIAS_POINTS, voltages, float(np.mean(still["v(nbias)"][inside])), lines


def ring_noise_deck(corner, blocks, voltages, nbias, lines):
    runs = []
    for point in range(BIAS_POINTS):
        runs.append(f"alter vring1 dc = {voltages['ring1'][point]:.6f}\n"
                    f"alter vring2 dc = {voltages['ring2'][point]:.6f}\n"
                    f"alter vring3 dc = {voltages['ring3'][point]:.6f}\n"
                    f"noise v(meter) vctrl {NOISE_SWEEP}\nsetplot previous\n"
                    f"wrdata ring_point{point}.txt onoise_spectrum\n")
    return f"""ring stage node noise at bias points across the cycle
{corner.includes()}.param vt_sigma=0
Vdd vdd 0 {{vdd}}
* bias and tuning lines held at their mean in the ring run, so that their noise is counted apart
Vnbias nbias 0 dc {nbias:.6f}
Vctrl vctrl 0 dc {blocks['vctrl_v']:.6f} ac 1
Vvp xvco.vp 0 dc {lines['vp']:.6f}
Vvn xvco.vn 0 dc {lines['vn']:.6f}
{ring_netlist(corner, blocks, pump=False)}* stage nodes held at the cycle's voltages; the meter reads the first node's Norton noise current
Vring1 xvco.ring1 0 dc 0
Hmeter meter 0 Vring1 1
Vring2 xvco.ring2 0 dc 0
Vring3 xvco.ring3 0 dc 0
* The band capacitors' internal nodes leave the operating point singular without a shunt. Its
* 1e10 ohm adds 1.7e-30 A^2/Hz a node, eight decades under the stage noise.
.options sparse rshunt=1e10
* The ring is enabled, so en_b is low. Without the hint Newton from the previous point went to nan at
* one point of tt, 0.665 V and -40 C, and every fallback started from there (model bench at that crossing);
* with it the other points' spectra moved by 3e-10 at most.
.nodeset v(xvco.en_b)=0
.control
{write_lines()}{''.join(runs)}echo "sim_end = 1"
.endc
.end
"""


def ring_tuning_deck(corner, blocks, voltages, nbias):
    return f"""noise of the ring's tuning and starve bias lines
{corner.includes()}.param vt_sigma=0
Vdd vdd 0 {{vdd}}
Vnbias nbias 0 dc {nbias:.6f} ac 1
Vctrl vctrl 0 dc {blocks['vctrl_v']:.6f} ac 1
{ring_netlist(corner, blocks, pump=False)}Vring1 xvco.ring1 0 dc {voltages['ring1'][0]:.6f}
Vring2 xvco.ring2 0 dc {voltages['ring2'][0]:.6f}
Vring3 xvco.ring3 0 dc {voltages['ring3'][0]:.6f}
.options sparse rshunt=1e10
.control
{write_lines()}noise v(xvco.vp) vctrl {NOISE_SWEEP}
setplot previous
wrdata vp_vctrl.txt inoise_spectrum onoise_spectrum
noise v(xvco.vp) vnbias {NOISE_SWEEP}
setplot previous
wrdata vp_nbias.txt inoise_spectrum onoise_spectrum
noise v(xvco.vn) vctrl {NOISE_SWEEP}
setplot previous
wrdata vn_vctrl.txt inoise_spectrum onoise_spectrum
echo "sim_end = 1"
.endc
.end
"""


def ring_noise(corner, blocks, voltages, nbias, lines):
    workdir = corner.workdir / "model" / "ring_noise"
    run_deck(ring_noise_deck(corner, blocks, voltages, nbias, lines), workdir, "ring_noise")
    spectra = []
    f_hz = None
    for point in range(BIAS_POINTS):
        table = read_columns(workdir / f"ring_point{point}.txt", "frequency")
        f_hz = table["frequency"]
        spectra.append(table["onoise_spectrum"] ** 2)
    return {"f_hz": f_hz, "psd": np.array(spectra)}


def ring_tuning(corner, blocks, voltages, nbias):
    """Noise of vp and vn referred to vctrl, and the ring's frequency gain from nbias.

    vp sets both starve currents and vn only the nmos ones, so noise that reaches vn alone (its mirror)
    moves the frequency half as much and is counted at a quarter of its power.
    """
    workdir = corner.workdir / "model" / "ring_tuning"
    run_deck(ring_tuning_deck(corner, blocks, voltages, nbias), workdir, "ring_tuning")
    vp = read_columns(workdir / "vp_vctrl.txt", "frequency")
    vp_nbias = read_columns(workdir / "vp_nbias.txt", "frequency")
    vn = read_columns(workdir / "vn_vctrl.txt", "frequency")
    both = vp["inoise_spectrum"] ** 2
    mirror = np.clip(vn["inoise_spectrum"] ** 2 - both, 0, None)
    # vp moves with vctrl and with nbias; the ratio of the input-referred densities is the gain ratio
    nbias_gain = float(vp["inoise_spectrum"][0] / vp_nbias["inoise_spectrum"][0])
    return {"f_hz": vp["frequency"], "vctrl_psd": both + mirror / 4,
            "hz_per_v_nbias": blocks["kvco_hz_per_v"] * nbias_gain}


# pump

def pump_noise_deck(corner, blocks, nbias):
    vdd = corner.vdd
    return f"""pump output current noise with both switches on and the dump node at its level in lock
{corner.includes()}.param vt_sigma=0
Vdd vdd 0 {{vdd}}
Vnbias nbias 0 dc {nbias:.6f} ac 1
Xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 range1 range0 vdd nbias vctrl cp
{levels('icp', blocks['icp_code'], 4, vdd)}{levels('range', blocks['range_code'], 2, vdd)}
* switches off first, as between the pulses in lock, where the amplifier balances the source on dump
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vout vctrl 0 dc {blocks['vctrl_v']:.6f}
Hmeter meter 0 Vout 1
* Both switches on leave dump to leakage and the amplifier without feedback, so the source ran at 3 to 4
* times the sink. In lock Cdump holds dump through a pulse at the level that the amplifier balances
* between pulses, 57 mV above vctrl at tt (held at vctrl itself the source gave 82 uA). This source takes
* that level from the first operating point, where its 1e15 ohm leaves dump free.
Vdump dump_src 0 dc 0
Rdump dump_src xcp.dump 1e15 noisy=0
.options sparse
.control
op
let dump_level = v(xcp.dump)
set dump_v = "$&dump_level"
echo "pump_dump_v = $dump_v"
alter vdump dc = $dump_v
alter rdump 1e-3

* each current alone, then both switches on as through the reset pulse
alter vup dc = {vdd}
alter vupb dc = 0
op
let source = i(vout)
echo "pump_source_a = $&source"
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
op
let sink = -i(vout)
echo "pump_sink_a = $&sink"
alter vup dc = {vdd}
alter vupb dc = 0
op
let net = i(vout)
echo "pump_net_a = $&net"

{write_lines()}noise v(meter) vnbias {NOISE_SWEEP}
setplot previous
wrdata pump_noise.txt onoise_spectrum inoise_spectrum
echo "sim_end = 1"
.endc
.end
"""


def pump_lock_deck(corner, blocks, offset_s, name):
    vdd = corner.vdd
    period = 1 / REFERENCE_HZ
    ref_delay = ONE_EDGE_S
    fb_delay = ONE_EDGE_S + offset_s
    return f"""detector and pump with fb {offset_s * 1e12:.3f} ps after ref
{corner.includes()}.param vt_sigma=0
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Xbias vdd 0 vdd nbias vmid bias

* ref and fb each through 100 ohm and its own inverter pair
Vref ref_src 0 PULSE(0 {{vdd}} {ref_delay:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})
Rref ref_src ref_a 100
{netlist.inverter_pair('ref', 'ref_a', 'ref_b', 'ref')}
Vfb fb_src 0 PULSE(0 {{vdd}} {fb_delay:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})
Rfb fb_src fb_a 100
{netlist.inverter_pair('fb', 'fb_a', 'fb_b', 'fb')}
Cw_ref ref 0 {{1f*wire_scale}}
Cw_fb fb 0 {{1f*wire_scale}}

Xpfd vdd 0 ref fb 0 up upb dn dnb early late pfd
Xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 range1 range0 vdd nbias vctrl cp
{levels('icp', blocks['icp_code'], 4, vdd)}{levels('range', blocks['range_code'], 2, vdd)}
* the filter holds vctrl at the lock point over a few cycles, so a source stands in for it
Vout vctrl 0 {blocks['vctrl_v']:.6f}
* Newton first for the operating point, as in the loop bench's offset runs
.options method=trap rshunt={PUMP_RSHUNT}
.tran 1p {ONE_EDGE_STOP_S:.6e} 0 {PUMP_STEP}
.control
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
{write_lines()}wrdata {name}.txt i(vout) v(upb) v(dn)
.endc
.end
"""


def switch_pulses(time_s, on, level, start, stop):
    """(rise, fall) of every whole pulse of on above level that lies inside start to stop."""
    rises = measure.crossings(time_s, on, level, "rise")
    falls = measure.crossings(time_s, on, level, "fall")
    pulses = []
    for index, rise in enumerate(rises):
        later = falls[falls > rise]
        if later.size == 0:
            continue
        if index + 1 < rises.size and rises[index + 1] < later[0]:
            raise measure.MeasureError(f"two rises at {rise:.4e} s without a fall between them")
        if start <= rise and later[0] <= stop:
            pulses.append((rise, later[0]))
    return np.array(pulses, dtype=float).reshape(-1, 2)


def switch_on_times(time_s, up_on, dn_on, level, start, stop, cycles):
    """Per cycle, the time both pump switches are on and the time either is on.

    up_on and dn_on rise when their switch turns on. Each of the cycles inside start to stop must hold
    exactly one up and one down pulse that overlap, whichever comes first.
    """
    up = switch_pulses(time_s, up_on, level, start, stop)
    dn = switch_pulses(time_s, dn_on, level, start, stop)
    if up.shape[0] != cycles or dn.shape[0] != cycles:
        raise measure.MeasureError(f"{up.shape[0]} up and {dn.shape[0]} down pulses, {cycles} cycles expected")
    both = np.minimum(up[:, 1], dn[:, 1]) - np.maximum(up[:, 0], dn[:, 0])
    if np.any(both <= 0):
        raise measure.MeasureError("an up pulse and its down pulse do not overlap")
    either = np.maximum(up[:, 1], dn[:, 1]) - np.minimum(up[:, 0], dn[:, 0])
    return both, either


def pump_on_time(corner, blocks):
    """Switch on-times of the detector and pump at lock, from two one-edge runs.

    The first run has aligned edges and gives the static offset that nulls the pump's charge, with the
    mean leakage after the pulse standing for the rest of the cycle (as the pump bench's one-edge runs).
    The second moves fb by that offset, so its pulse is that of the settled loop, and gives the on-times
    and the charge left over.
    """
    vdd = corner.vdd
    workdir = corner.workdir / "model" / "pump_lock"
    period = 1 / REFERENCE_HZ
    cpu_s = 0.0
    offsets = []
    for name, offset in (("pump_aligned", 0.0), ("pump_lock", None)):
        if offset is None:
            offset = offsets[0]
        result, _ = run_deck(pump_lock_deck(corner, blocks, offset, name), workdir, name)
        finished(result, ONE_EDGE_STOP_S)
        cpu_s += result["_cpu_s"]
        table = measure.read_table(workdir / f"{name}.txt")
        # the up switch is a pmos on upb, the down switch an nmos on dn
        up_on, dn_on = vdd - table["v(upb)"], table["v(dn)"]
        cycle = edge_cycle(table["time"], table["i(vout)"], up_on, dn_on, vdd, ONE_EDGE_S, period,
                           ONE_EDGE_PULSE_END_S)
        offsets.append(offset - cycle["charge"] / blocks["icp_a"])
    # fb moved by the offset must null the charge, or the pulses are not those of lock
    if abs(offsets[1] - offsets[0]) > max(0.25 * abs(offsets[0]), 1e-12):
        raise SimulationError(f"fb moved by {offsets[0] * 1e12:.2f} ps leaves {(offsets[1] - offsets[0]) * 1e12:.2f} ps "
                              "of offset")
    pulse_start = ONE_EDGE_S - 0.1e-9
    both, either = switch_on_times(table["time"], up_on, dn_on, vdd / 2, pulse_start, ONE_EDGE_PULSE_END_S, 1)
    if float(np.mean(either)) > period / 4:
        raise SimulationError(f"pump switches on for {np.mean(either) * 1e12:.1f} ps a cycle at lock")
    return {"offset_s": offsets[0], "residual_s": offsets[1] - offsets[0], "both_s": float(np.mean(both)),
            "either_s": float(np.mean(either)), "cpu_s": cpu_s}


def noise_point(result, icp, vctrl):
    """Dump level and currents of the pump noise deck, which must be those of lock.

    The source and the sink alone must each lie within PUMP_POINT_SHARE of Icp, and so must their
    difference with both switches on.
    """
    icp = float(icp)
    if not np.isfinite(icp) or icp <= 0:
        raise SimulationError(f"Icp must be positive, got {icp!r}")
    names = ("pump_dump_v", "pump_source_a", "pump_sink_a", "pump_net_a")
    missing = [name for name in names if name not in result]
    if missing:
        raise SimulationError("pump noise deck printed no " + ", ".join(missing))
    values = {name: float(result[name]) for name in names}
    if not all(np.isfinite(value) for value in values.values()):
        raise SimulationError(f"pump noise deck printed a non-finite figure: {values}")
    for name in ("pump_source_a", "pump_sink_a"):
        if abs(values[name] - icp) > PUMP_POINT_SHARE * icp:
            raise SimulationError(f"{name} {values[name] * 1e6:.2f} uA at the noise point is off Icp "
                                  f"{icp * 1e6:.2f} uA by more than {PUMP_POINT_SHARE:.0%}")
    if abs(values["pump_net_a"]) > PUMP_POINT_SHARE * icp:
        raise SimulationError(f"with both switches on the pump nets {values['pump_net_a'] * 1e6:.2f} uA "
                              f"against Icp {icp * 1e6:.2f} uA")
    return {"dump_offset_v": values["pump_dump_v"] - vctrl, "source_a": values["pump_source_a"],
            "sink_a": values["pump_sink_a"], "net_a": values["pump_net_a"]}


def pump_noise(corner, blocks, nbias):
    workdir = corner.workdir / "model" / "pump_noise"
    result, _ = run_deck(pump_noise_deck(corner, blocks, nbias), workdir, "pump_noise")
    point = noise_point(result, blocks["icp_a"], blocks["vctrl_v"])
    table = read_columns(workdir / "pump_noise.txt", "frequency")
    gain = table["onoise_spectrum"] / table["inoise_spectrum"]
    return {"f_hz": table["frequency"], "psd": table["onoise_spectrum"] ** 2,
            "a_per_v_nbias": float(gain[0]), **point}


# bias

def bias_loads(corner, enable):
    band = " ".join(f"band{bit}" for bit in reversed(range(6)))
    vdd = corner.vdd
    return f"""* the ring and pump load nbias
Xvco vdd 0 vctrl {band} range1 range0 {enable} nbias osc oscb vco
Xcp vdd 0 0 vdd 0 vdd icp3 icp2 icp1 icp0 range1 range0 {enable} nbias vctrl cp
{levels('band', 32, 6, vdd)}{levels('range', 1, 2, vdd)}{levels('icp', 8, 4, vdd)}"""


def bias_noise_deck(corner):
    return f"""filtered bias line noise
{corner.includes()}.param vt_sigma=0
Vdd vdd 0 dc {{vdd}} ac 1
Xbias vdd 0 vdd nbias vmid bias
{bias_loads(corner, 'vdd')}Rload vctrl vmid 1Meg
.options sparse
.control
{write_lines()}noise v(nbias) vdd {NOISE_SWEEP}
setplot previous
wrdata bias_noise.txt onoise_spectrum
echo "sim_end = 1"
.endc
.end
"""


def bias_noise(corner):
    workdir = corner.workdir / "model" / "bias_noise"
    run_deck(bias_noise_deck(corner), workdir, "bias_noise")
    table = read_columns(workdir / "bias_noise.txt", "frequency")
    return {"f_hz": table["frequency"], "psd": table["onoise_spectrum"] ** 2}


def bias_start_deck(corner):
    vdd = corner.vdd
    return f"""bias start-up and C1 precharge through the clamp from 0 V
{corner.includes()}.param vt_sigma=0
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
* en is high from the start and every other node starts at 0 V, so en comes up through the two
* inverters as the run begins. A PWL edge on en stalled the kit's devices ("timestep too small" on the
* inverters' nodes) at 25 or 125 C with steps of 10 to 20 ps.
Ven en_src 0 {{vdd}}
Ren en_src en_in 100
Cw_en_in en_in 0 1f
{netlist.inverter_pair('en', 'en_in', 'en_mid', 'en')}
Cw_en en 0 {{1f*wire_scale}}
Xbias vdd 0 en nbias vmid bias
Vhold hold_src 0 0
Rhold hold_src hold 100
Vclamp clamp_src 0 {vdd}
Rclamp clamp_src clamp 100
Xlpf vdd 0 vctrl vmid hold clamp lpf
* gate load of the pump and ring on nbias, as in the bias testbench; the stopped ring itself does not
* start from initial conditions
Cload_n nbias 0 30f
.ic v(vctrl)=0 v(xlpf.c1top)=0 v(xlpf.c1bot)=0
* nothing oscillates here, so gear
.options method=gear
.tran 10p {BIAS_START_S:.3e} 0 20p uic
.control
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
{write_lines()}wrdata bias_start.txt v(nbias) v(vmid) v(xlpf.c1top) v(vctrl)
.endc
.end
"""


def settle_time(time_s, values, final, window):
    """Time after which values stay within window of final."""
    outside = np.flatnonzero(np.abs(values - final) > window)
    if outside.size == 0:
        return float(time_s[0])
    if outside[-1] >= time_s.size - 2:
        raise SimulationError("the run ends before the line settles")
    return float(time_s[outside[-1] + 1])


def bias_start(corner):
    workdir = corner.workdir / "model" / "bias_start"
    result, _ = run_deck(bias_start_deck(corner), workdir, "bias_start")
    finished(result, BIAS_START_S)
    table = measure.read_table(workdir / "bias_start.txt")
    time_s = table["time"]
    tail = time_s > 0.9 * BIAS_START_S
    nbias_final = float(np.mean(table["v(nbias)"][tail]))
    vmid_final = float(np.mean(table["v(vmid)"][tail]))
    bias_s = settle_time(time_s, table["v(nbias)"], nbias_final, BIAS_SETTLED * nbias_final)
    precharge_s = settle_time(time_s, table["v(xlpf.c1top)"], vmid_final, PRECHARGE_WINDOW_V)
    return {"bias_s": bias_s, "precharge_s": precharge_s, "vmid": vmid_final}


# model

def phase_noise_table(parameters, ring, tuning_run, ring_runs, pump, bias, temperature_c, pump_on_s):
    offsets = noise.offsets_hz()
    phases, h = ring_runs["isf"]
    white, flicker = noise.split_spectrum(ring["f_hz"], ring["psd"], WHITE_FROM_HZ)

    def flicker_at(f):
        return np.array([noise.interpolate_log(ring["f_hz"], row, f) for row in flicker])

    ring_free = isf.ring_phase_noise(offsets, F0_HZ, phases, h, ring_runs["noise_phases"], white, flicker_at,
                                     stages=STAGES)
    rows = {}
    rows["ring"] = ring_free * np.abs(transfer.ring_transfer(parameters, offsets)) ** 2
    tuning = noise.interpolate_log(tuning_run["f_hz"], tuning_run["vctrl_psd"], offsets)
    rows["ring_tuning"] = noise.frequency_noise(parameters, offsets, parameters.kvco_hz_per_v, tuning)

    # The pump's .noise has both switches on, and it is counted for the whole time either switch is on at
    # lock. The offset's share, with one switch on, is so counted at about twice its noise. Its dump node is
    # held by a source, which also keeps the balancing loop out of the noise, so the source's and the
    # amplifier's noise count in full.
    duty = pump_on_s * REFERENCE_HZ
    pump_white, pump_flicker = noise.split_spectrum(pump["f_hz"], pump["psd"], WHITE_FROM_HZ)
    pump_psd = noise.gated_current(pump_white, noise.interpolate_log(pump["f_hz"], pump_flicker, offsets), duty)
    rows["pump"] = noise.pump_noise(parameters, offsets, pump_psd)

    # nbias reaches the ring's frequency and, while both switches are on, the pump's net current; the two
    # paths are added in magnitude
    line = noise.interpolate_log(bias["f_hz"], bias["psd"], offsets)
    through_ring = np.sqrt(noise.frequency_noise(parameters, offsets, tuning_run["hz_per_v_nbias"], line))
    through_pump = np.sqrt(noise.pump_noise(parameters, offsets, (pump["a_per_v_nbias"] * duty) ** 2 * line))
    rows["bias"] = (through_ring + through_pump) ** 2

    rows["resistor"] = noise.resistor_noise(parameters, offsets, temperature_c)
    rows["reference"] = noise.floor_transfer(parameters, offsets, noise.REFERENCE_FLOOR_DBC)
    rows["divider"] = noise.floor_transfer(parameters, offsets, noise.DIVIDER_FLOOR_DBC)
    return offsets, rows


def write_table(path, offsets, rows):
    names = list(rows)
    total = sum(rows.values())
    lines = ["offset_hz " + " ".join(f"{name}_dbc" for name in names) + " total_dbc"]
    for index, offset in enumerate(offsets):
        values = [noise.dbc(rows[name][index]) for name in names] + [noise.dbc(total[index])]
        lines.append(f"{offset:.6e} " + " ".join(f"{value:.3f}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def kept_band_frequency(blocks, calibration):
    if (calibration.range_code, calibration.band_code) == (blocks["range_code"], blocks["band_code"]):
        return blocks["f_mid_hz"]
    return blocks["vco_frequency"](calibration.range_code, calibration.band_code, blocks["vmid_v"])


def cold_lock_other(parameters, blocks, half_n, bias_s):
    """Cold lock at another N: the search on ring runs, then Kvco and Icp of the kept band and code."""
    vmid = blocks["vmid_v"]
    frequencies = {}

    def frequency(range_code, band_code, vctrl):
        key = (range_code, band_code, round(vctrl, 6))
        if key not in frequencies:
            frequencies[key] = blocks["vco_frequency"](range_code, band_code, vctrl)
        return frequencies[key]

    calibration = sequence.calibrate(
        lambda range_code, band_code, window: sequence.edge_count(frequency(range_code, band_code, vmid), half_n,
                                                                  window))
    if calibration.cal_fail:
        raise SimulationError(f"calibration fails at N = {2 * half_n}")
    kept = (calibration.range_code, calibration.band_code)
    with ThreadPoolExecutor(max_workers=workers(2)) as pool:
        low, high = pool.map(lambda v: frequency(*kept, v), (vmid - TUNING_STEP_V, vmid + TUNING_STEP_V))
    # the pump's DAC is of equal units, so its current follows the code
    icp = blocks["icp_a"] * logic_pump_code(ROOT, half_n) / blocks["icp_code"]
    other = LoopParameters(kvco_hz_per_v=(high - low) / (2 * TUNING_STEP_V), icp_a=icp, r=parameters.r,
                           c1=parameters.c1, c2=parameters.c2, r_hold=parameters.r_hold, half_n=half_n,
                           reference_hz=REFERENCE_HZ, vmid=vmid, f_lock_band_hz=frequency(*kept, vmid))
    return coldlock.cold_lock(other, calibration, bias_s), other


def run(corner, blocks):
    """Block runs, then the model; prints name = value lines and returns the figures."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=workers(2)) as pool:
        transients = pool.submit(ring_transients, corner, blocks)
        # the droop runs at 125 C whatever the corner, as the relock row is judged there
        quick = pool.submit(lambda: (filter_values(corner), bias_noise(corner), bias_start(corner),
                                     pump_on_time(corner, blocks),
                                     run_droop(corner, blocks["range_code"], blocks["icp_code"], blocks["vctrl_v"],
                                               corner.workdir / "model" / "droop")))
        filter_run, bias_run, start_run, on_run, droop_run = quick.result()
        runs = transients.result()
    still, kicked = runs["ring_still"], runs["ring_kicked"]
    phases, h, reference_edges = ring_isf(still, kicked, corner.vdd)
    noise_phases, voltages, nbias, lines = bias_points(still, reference_edges)

    with ThreadPoolExecutor(max_workers=workers(3)) as pool:
        ring_job = pool.submit(ring_noise, corner, blocks, voltages, nbias, lines)
        tuning_job = pool.submit(ring_tuning, corner, blocks, voltages, nbias)
        pump_job = pool.submit(pump_noise, corner, blocks, nbias)
        ring_run, tuning_run, pump_run = ring_job.result(), tuning_job.result(), pump_job.result()

    parameters = LoopParameters(kvco_hz_per_v=blocks["kvco_hz_per_v"], icp_a=blocks["icp_a"], r=filter_run["r"],
                                c1=filter_run["c1"], c2=filter_run["c2"], r_hold=filter_run["r_hold"],
                                half_n=HALF_N, reference_hz=REFERENCE_HZ, vmid=blocks["vmid_v"],
                                f_lock_band_hz=kept_band_frequency(blocks, blocks["calibration"]))
    ring_runs = {"isf": (phases, h), "noise_phases": noise_phases}
    offsets, rows = phase_noise_table(parameters, ring_run, tuning_run, ring_runs, pump_run, bias_run, corner.temp,
                                     on_run["either_s"])
    write_table(corner.workdir / f"phase_noise_{corner.name}.txt", offsets, rows)

    isf_mean, isf_rms = isf.cycle_mean_rms(phases, h)
    jitter = {name: noise.jitter_s(offsets, values, F0_HZ) for name, values in rows.items()}
    total = noise.jitter_s(offsets, sum(rows.values()), F0_HZ)
    lock = coldlock.cold_lock(parameters, blocks["calibration"], start_run["bias_s"])
    wake = relock.relock(parameters, droop_run["droop_c1_release_mv"] * 1e-3, droop_run["droop_vctrl_mv"] * 1e-3)

    figures = {
        **loop_gain_figures(parameters, filter_run),
        "jitter_ps": total * 1e12,
        "jitter_ring_ps": np.hypot(jitter["ring"], jitter["ring_tuning"]) * 1e12,
        "jitter_ring_nodes_ps": jitter["ring"] * 1e12,
        "jitter_ring_tuning_ps": jitter["ring_tuning"] * 1e12,
        "jitter_pump_ps": jitter["pump"] * 1e12,
        "jitter_pump_share_pct": 100 * (jitter["pump"] / total) ** 2,
        "pump_noise_source_ua": pump_run["source_a"] * 1e6,
        "pump_noise_sink_ua": pump_run["sink_a"] * 1e6,
        "pump_noise_net_ua": pump_run["net_a"] * 1e6,
        "pump_noise_dump_offset_mv": pump_run["dump_offset_v"] * 1e3,
        "pump_on_time_ps": on_run["either_s"] * 1e12,
        "pump_both_on_ps": on_run["both_s"] * 1e12,
        "pump_lock_offset_ps": on_run["offset_s"] * 1e12,
        "pump_lock_residual_ps": on_run["residual_s"] * 1e12,
        "pump_lock_cpu_s": on_run["cpu_s"],
        "jitter_bias_ps": jitter["bias"] * 1e12,
        "jitter_resistor_ps": jitter["resistor"] * 1e12,
        "jitter_reference_ps": np.hypot(jitter["reference"], jitter["divider"]) * 1e12,
        "phase_noise_1mhz_dbc": float(noise.dbc(np.interp(1e6, offsets, sum(rows.values())))),
        "cold_lock_us": lock.total_s * 1e6,
        "bias_start_ns": start_run["bias_s"] * 1e9,
        "precharge_ns": start_run["precharge_s"] * 1e9,
        "relock_ns": wake.total_s * 1e9,
        "relock_cycles": wake.cycles,
        "relock_start_error_ps": wake.start_error_s * 1e12,
        "droop_c1_mv": droop_run["droop_c1_mv"],
        "droop_vctrl_mv": droop_run["droop_vctrl_mv"],
        "droop_charge_lost_fc": droop_run["charge_lost_fc"],
        "droop_temperature_c": droop_run["temperature_c"],
        "droop_cpu_s": droop_run["cpu_s"],
        "calibration_cycles": lock.calibration_cycles,
        "acquisition_cycles": lock.acquisition_cycles,
        "isf_mean_s_per_fc": isf_mean * 1e-15,
        "isf_rms_s_per_fc": isf_rms * 1e-15,
        "kick_runs_cpu_s": runs["cpu_s"],
        "ring_flicker_corner_mhz": flicker_corner(ring_run) / 1e6,
        "ring_nbias_ghz_per_v": tuning_run["hz_per_v_nbias"] / 1e9,
    }
    if COLD_LOCK_ALL:
        for half_n in (6, 12):
            other, values = cold_lock_other(parameters, blocks, half_n, start_run["bias_s"])
            figures[f"cold_lock_n{2 * half_n}_us"] = other.total_s * 1e6
            figures[f"bandwidth_n{2 * half_n}_mhz"] = transfer.bandwidth_hz(values) / 1e6
            figures[f"phase_margin_n{2 * half_n}_deg"] = transfer.phase_margin_deg(values)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["model_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


def flicker_corner(ring):
    """Offset where the mean node spectrum's flicker part falls to its white floor."""
    f_hz = ring["f_hz"]
    mean = ring["psd"].mean(axis=0)
    white = mean[f_hz >= WHITE_FROM_HZ].mean()
    above = np.flatnonzero(mean > 2 * white)
    return float(f_hz[above[-1]]) if above.size else float(f_hz[0])
