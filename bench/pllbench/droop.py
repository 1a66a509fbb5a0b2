"""Standby droop: pump, filter and bias with C1 floating on the hold switch, then reconnected."""
import re
from pathlib import Path

import numpy as np

from . import measure
from .spice import SimulationError, finished, run_deck

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
# pll_ctrl releases the pfd START_CYCLES and a half after the wake edge that closes the hold switch
START_CYCLES = 10
TEMPERATURE_C = 125
STANDBY_S = 20e-6
SLEEP_S = 20e-9
CONTROL_EDGE_S = 10e-12
# The step is cut through the control edges and grows to MAX_STEP in standby, where only leakage moves.
# At 200 ps the figures agreed with 1 ns within 1 % for five times the CPU (ff, 125 C), and 5 ns is
# compared with 1 ns in the design notes ("Droop run at a 5 ns step").
MAX_STEP = "5n"
CHGTOL = "1e-16"

SAVED = ["v(vctrl)", "v(xlpf.c1top)", "v(xlpf.c1bot)", "v(xcp.dump)", "v(hold)", "v(cp_en)"]


def timeline(sleep_s=SLEEP_S, standby_s=STANDBY_S):
    """Times of the park edge, the wake edge, the pfd's release and the end of the run."""
    wake = sleep_s + standby_s
    release = wake + (START_CYCLES + 0.5) * PERIOD
    return {"sleep": sleep_s, "wake": wake, "release": release, "stop": release + 2e-9}


def hot_header(corner, folder, temperature=TEMPERATURE_C):
    """The corner's header with its temperature replaced."""
    text = Path(corner.header).read_text()
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"^\s*\.temp\b", line, re.I)]
    if len(found) != 1:
        raise SimulationError(f"{corner.header}: expected one .temp line, found {len(found)}")
    lines[found[0]] = f".temp {temperature}"
    path = Path(folder) / f"header_{temperature}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def edge_pwl(level_before, level_after, when, vdd):
    before, after = vdd * level_before, vdd * level_after
    return f"PWL(0 {before} {when:.9e} {before} {when + CONTROL_EDGE_S:.9e} {after})"


def pulse_pwl(low, high, start, stop, vdd):
    """A control that steps at start and steps back at stop, as the logic drives it through standby."""
    first, second = vdd * low, vdd * high
    return (f"PWL(0 {first} {start:.9e} {first} {start + CONTROL_EDGE_S:.9e} {second} "
            f"{stop:.9e} {second} {stop + CONTROL_EDGE_S:.9e} {first})")


def code_lines(prefix, value, width, vdd):
    return "".join(f"V{prefix}{bit} {prefix}{bit} 0 {vdd if (value >> bit) & 1 else 0}\n" for bit in range(width))


def droop_deck(header, netlist, vdd, range_code, icp_code, vctrl, times):
    return f"""pump, filter and bias through 20 us of standby with C1 floating, then the wake
.include {header}
.include {netlist}
.param vt_sigma=0
Vdd vdd 0 {{vdd}}

Xbias vdd 0 vdd nbias vmid bias
Xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 range1 range0 cp_en nbias vctrl cp
Xlpf vdd 0 vctrl vmid hold clamp lpf
{code_lines('icp', icp_code, 4, vdd)}{code_lines('range', range_code, 2, vdd)}
* the pfd is held cleared throughout, so up and dn stay low
Vup up_src 0 0
Rup up_src up 100
Vupb upb_src 0 {{vdd}}
Rupb upb_src upb 100
Vdn dn_src 0 0
Rdn dn_src dn 100
Vdnb dnb_src 0 {{vdd}}
Rdnb dnb_src dnb 100

* pll_ctrl parks the pump and opens C1's switch on one edge, and closes it and biases the pump on the wake edge
Vhold hold_src 0 {pulse_pwl(0, 1, times['sleep'], times['wake'], vdd)}
Rhold hold_src hold 100
Vcp_en cp_en_src 0 {pulse_pwl(1, 0, times['sleep'], times['wake'], vdd)}
Rcp_en cp_en_src cp_en 100
Vclamp clamp_src 0 0
Rclamp clamp_src clamp 100

* wires between blocks, as in pll.sp
Cw_nbias nbias 0 {{1f*wire_scale}}
Cw_vmid vmid 0 {{1f*wire_scale}}
Cw_up up 0 {{1f*wire_scale}}
Cw_upb upb 0 {{1f*wire_scale}}
Cw_dn dn 0 {{1f*wire_scale}}
Cw_dnb dnb 0 {{1f*wire_scale}}
Cw_vctrl vctrl 0 {{1f*wire_scale}}

* No shunt: 10 Gohm on vctrl or C1 would leak about as much as C1 may lose. The operating point holds
* vctrl and C1's top plate at the lock point, and the transient releases them.
.ic v(vctrl)={vctrl:.6f} v(xlpf.c1top)={vctrl:.6f}
.options method=trap chgtol={CHGTOL}
.tran 1p {times['stop']:.9e} 0 {MAX_STEP}
.control
save {' '.join(SAVED)}
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
let c1_f = @c.xlpf.c1[capacitance]
let c2_f = @c.xlpf.c2[capacitance]
echo "c1_f = $&c1_f"
echo "c2_f = $&c2_f"
set wr_singlescale
set wr_vecnames
wrdata droop.txt {' '.join(SAVED)}
.endc
.end
"""


def sample(table, name, when):
    time_s = table["time"]
    if name not in table:
        raise measure.MeasureError(f"the droop table lacks {name}")
    if not time_s[0] <= when <= time_s[-1]:
        raise measure.MeasureError(f"{when:.4e} s is outside the run ({time_s[0]:.4e} to {time_s[-1]:.4e} s)")
    return float(np.interp(when, time_s, table[name]))


def droop_figures(table, c1, c2, times, guard_s=1e-9):
    """Droop of vctrl and of C1 over standby and the filter charge lost, positive for a loss.

    C1 is taken just before the park edge and just before the wake edge, and vctrl just before the park edge
    and at the pfd's release, when C1 has been back on vctrl for START_CYCLES and a half.
    """
    for name, value in (("c1", c1), ("c2", c2)):
        if not np.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"{name} must be a positive capacitance, not {value!r}")
    if not times["sleep"] < times["wake"] < times["release"]:
        raise measure.MeasureError("the park, wake and release times are out of order")
    before = times["sleep"] - guard_s
    floating = times["wake"] - guard_s

    def plate(when):
        return sample(table, "v(xlpf.c1top)", when) - sample(table, "v(xlpf.c1bot)", when)

    c1_before, c1_floating, c1_release = plate(before), plate(floating), plate(times["release"])
    vctrl_before = sample(table, "v(vctrl)", before)
    vctrl_floating = sample(table, "v(vctrl)", floating)
    vctrl_release = sample(table, "v(vctrl)", times["release"])
    charge_before = c1 * c1_before + c2 * vctrl_before
    charge_release = c1 * c1_release + c2 * vctrl_release
    return {
        "vctrl_before_v": vctrl_before,
        "droop_c1_mv": 1e3 * (c1_before - c1_floating),
        "droop_vctrl_floating_mv": 1e3 * (vctrl_before - vctrl_floating),
        "droop_vctrl_mv": 1e3 * (vctrl_before - vctrl_release),
        "droop_c1_release_mv": 1e3 * (c1_before - c1_release),
        "charge_lost_fc": 1e15 * (charge_before - charge_release),
        "plate_mv": 1e3 * sample(table, "v(xlpf.c1bot)", floating),
        "dump_offset_mv": 1e3 * (sample(table, "v(xcp.dump)", times["release"]) - vctrl_release),
    }


def run_droop(corner, range_code, icp_code, vctrl, folder=None, temperature=TEMPERATURE_C):
    """The droop run at the corner's process and supply and at temperature; returns its figures."""
    workdir = Path(folder) if folder is not None else corner.workdir / "droop"
    header = hot_header(corner, workdir, temperature)
    times = timeline()
    deck = droop_deck(header, corner.netlist, corner.vdd, range_code, icp_code, vctrl, times)
    result, _ = run_deck(deck, workdir, "droop")
    finished(result, times["stop"])
    for name in ("c1_f", "c2_f"):
        if name not in result:
            raise SimulationError(f"droop run: no {name} printed")
    table = measure.read_table(workdir / "droop.txt")
    figures = droop_figures(table, result["c1_f"], result["c2_f"], times)
    figures.update({"c1_f": result["c1_f"], "c2_f": result["c2_f"], "cpu_s": result["_cpu_s"],
                    "temperature_c": temperature, "times": times})
    return figures
