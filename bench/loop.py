#!/usr/bin/env python3
"""Closed-loop bench at 5 GHz: block runs choose the presets, then the whole transistor loop runs."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import measure, netlist
from pllbench.loopfigures import loop_figures
from pllbench.spice import Corner, SimulationError, finished, run_deck

REFERENCE_HZ = 250e6
TARGET_HZ = 5e9
N_DIVIDE = 20
# Icp x Kvco of the plan's loop (32 uA at 2.3 GHz/V), which sets the crossover at 6.1 MHz
LOOP_GAIN_PRODUCT = 32e-6 * 2.3e9

CYCLES = int(os.environ.get("LOOP_CYCLES", "120"))
PUMP_SEEDS = range(1, 21)
PUMP_SIGMA = 0.015
BEHAVIOURAL = os.environ.get("LOOP_BEHAVIOURAL") == "1"
STEP_CYCLE = 12
STEP_S = 100e-12
MAX_STEP = os.environ.get("LOOP_MAX_STEP", "4p")
STEPS = [MAX_STEP] + [step for step in ("2p", "1p") if float(step[:-1]) < float(MAX_STEP[:-1])]
# block runs stop with "timestep too small" at 2 ps and above, so they keep to 1 ps
BLOCK_STEP = "1p"

COSIM_LIBRARY = Path("build/cosim/pll_ctrl_cosim.so")
INPUT_BITS = ["ref_clk", "fb_clk", "rst_n", "sleep", "early", "late", "reg_we",
              "reg_addr0", "reg_addr1", "reg_addr2"] + [f"reg_wdata{i}" for i in range(8)]
OUTPUT_BITS = ([f"band{i}" for i in range(6)] + ["range0", "range1"] + [f"icp{i}" for i in range(4)]
               + [f"m{i}" for i in range(4)]
               + ["cp_en", "clamp", "hold", "osc_en", "div_rst_n", "pfd_rst", "buf_en", "lock", "lol", "cal_fail"])


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def code_sources(prefix, value, width, vdd):
    return "".join(f"V{prefix}{i} {prefix}{i} 0 {vdd if bit else 0}\n" for i, bit in enumerate(bits(value, width)))


def vco_deck(corner, range_code, band_code, vctrl, stop=6e-9):
    band = " ".join(f"band{i}" for i in reversed(range(6)))
    return f"""vco tuning run
{corner.includes()}.param vt_sigma=0
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vdd nbias vmid bias
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 1k
Xvco vdd 0 vctrl {band} range1 range0 vdd nbias osc oscb vco
{code_sources('band', band_code, 6, corner.vdd)}{code_sources('range', range_code, 2, corner.vdd)}
* the pump shares nbias and is idle with up and down low, as in the loop before the first compare
Xcp vdd 0 0 vdd 0 vdd icp3 icp2 icp1 icp0 range1 range0 vdd nbias vctrl cp
{code_sources('icp', 8, 4, corner.vdd)}
* next stages as loads
Xdiv2 vdd 0 osc vdd half halfb div2
Xbuf vdd 0 oscb vdd clk_out outbuf
Cload clk_out 0 10f
.options method=trap
.tran 1p {stop} 0 {BLOCK_STEP}
.control
run
meas tran t_first when v(osc)={corner.vdd / 2} rise=6
meas tran t_last when v(osc)={corner.vdd / 2} rise=16
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
let f_hz = 10/(t_last - t_first)
echo "f_hz = $&f_hz"
.endc
.end
"""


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
Nref1p ref_b ref_a vbench vbench pmos_lvt l=20n nfin=2
Nref1n ref_b ref_a 0 0 nmos_lvt l=20n nfin=2
Nref2p ref ref_b vbench vbench pmos_lvt l=20n nfin=4
Nref2n ref ref_b 0 0 nmos_lvt l=20n nfin=4
Rfb clk_src fb_a 100
Nfb1p fb_b fb_a vbench vbench pmos_lvt l=20n nfin=2
Nfb1n fb_b fb_a 0 0 nmos_lvt l=20n nfin=2
Nfb2p fb fb_b vbench vbench pmos_lvt l=20n nfin=4
Nfb2n fb fb_b 0 0 nmos_lvt l=20n nfin=4
Cw_ref ref 0 {{1f*wire_scale}}
Cw_fb fb 0 {{1f*wire_scale}}

Xpfd vdd 0 ref fb 0 up upb dn dnb early late pfd
Xcp vdd 0 up upb dn dnb icp3 icp2 icp1 icp0 range1 range0 vdd nbias vctrl cp
{code_sources('icp', icp_code, 4, corner.vdd)}{code_sources('range', range_code, 2, corner.vdd)}
* the filter holds vctrl at the lock point over a few cycles, so a source stands in for it
Vout vctrl 0 {vctrl:.6f}
.options method=trap rshunt=1e10
.tran 1p 12.6n 0 {BLOCK_STEP}
.control
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
meas tran charge integ i(vout) from=4.5n to=12.5n
.endc
.end
"""


def pump_offsets(corner, range_code, icp_code, vctrl, icp, seeds):
    """Static offset (fb - ref) that nulls the pump's net charge per cycle, nominal and for each seed."""
    runs = [("nominal", 1, 0.0)] + [(f"seed{seed}", seed, PUMP_SIGMA) for seed in seeds]

    def one(run):
        name, seed, sigma = run
        result, _ = run_deck(pump_offset_deck(corner, seed, sigma, range_code, icp_code, vctrl),
                             corner.workdir / "pump", f"pump_{name}")
        finished(result, 12.6e-9)
        if "charge" not in result:
            raise SimulationError(f"pump run {name}: no charge measured")
        return name, -result["charge"] / 2 / icp

    # two runs at a time, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, runs))


def vco_frequency(corner, range_code, band_code, vctrl, tag):
    result, _ = run_deck(vco_deck(corner, range_code, band_code, vctrl), corner.workdir / "blocks",
                         f"vco_r{range_code}_b{band_code}_{tag}")
    if "f_hz" not in result or not 1e9 < result["f_hz"] < 20e9:
        raise SimulationError(f"vco run r{range_code} b{band_code}: no valid frequency ({result.get('f_hz')})")
    return result["f_hz"]


def choose_band(corner):
    """Band search at vmid, as the logic does it, on the vco with its bias and next stages."""
    vmid = corner.vdd / 2
    for range_code in (1, 0, 2, 3):
        low = vco_frequency(corner, range_code, 63, vmid, "mid")
        high = vco_frequency(corner, range_code, 0, vmid, "mid")
        if low <= TARGET_HZ <= high:
            break
    else:
        raise SimulationError("no range brackets 5 GHz at vmid")
    # higher band code is slower: keep the last code still at or above 5 GHz, then its nearer neighbour
    first, last = 0, 63
    while last - first > 1:
        middle = (first + last) // 2
        if vco_frequency(corner, range_code, middle, vmid, "mid") >= TARGET_HZ:
            first = middle
        else:
            last = middle
    f_first = vco_frequency(corner, range_code, first, vmid, "mid")
    f_last = vco_frequency(corner, range_code, last, vmid, "mid")
    if abs(f_first - TARGET_HZ) <= abs(f_last - TARGET_HZ):
        return range_code, first, f_first
    return range_code, last, f_last


def choose_control(corner, range_code, band_code, f_mid):
    vmid = corner.vdd / 2
    delta = 0.05
    f_low = vco_frequency(corner, range_code, band_code, vmid - delta, "low")
    f_high = vco_frequency(corner, range_code, band_code, vmid + delta, "high")
    kvco = (f_high - f_low) / (2 * delta)
    if kvco <= 0:
        raise SimulationError(f"Kvco is not positive ({kvco})")
    vctrl = vmid + (TARGET_HZ - f_mid) / kvco
    if not 0.2 <= vctrl <= corner.vdd - 0.2:
        raise SimulationError(f"preset control voltage {vctrl:.3f} V is outside the window")
    return vctrl, kvco


def choose_pump_code(corner, range_code, vctrl, kvco):
    result, _ = run_deck(pump_deck(corner, range_code, 8, vctrl), corner.workdir / "blocks", "pump_code8")
    # The sink is the matched unit array; the source is balanced to it by the dump amplifier only
    # while both currents flow, so a held up level says nothing and the sink sets Icp.
    icp8 = result["i_dn_a"]
    if not 5e-6 < icp8 < 200e-6:
        raise SimulationError(f"pump current at code 8 is {icp8}")
    code = min(15, max(1, round(8 * LOOP_GAIN_PRODUCT / (icp8 * kvco))))
    return code, icp8 * code / 8, result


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


def reference_pwl(cycles, period, vdd, step_cycle, step):
    points = ["0 0"]
    edge = 15e-12
    for k in range(1, cycles + 1):
        shift = step if k >= step_cycle else 0.0
        rise = k * period + shift
        fall = rise + period / 2
        points.append(f"{rise - edge / 2:.6e} 0 {rise + edge / 2:.6e} {vdd}")
        points.append(f"{fall - edge / 2:.6e} {vdd} {fall + edge / 2:.6e} 0")
    return " ".join(points)


def behavioural_top(text, vctrl, kvco):
    """The top level with the ring and dividers swapped for models fitted to the block runs."""
    fitted = f"f0={TARGET_HZ:.6e} v0={vctrl:.6f} kvco={kvco:.6e}"
    swaps = {
        "Xvco ": f"Xvco vdd vss vctrl osc_en osc oscb vco_model {fitted}",
        "Xdiv2 ": "",
        "Xdivn ": f"Xdivn vdd vss vctrl osc_en div_rst_n fb divider_model {fitted} n={N_DIVIDE}",
    }
    lines = []
    for line in text.splitlines():
        for prefix, replacement in swaps.items():
            if line.startswith(prefix):
                line = replacement
        lines.append(line)
    return "\n".join(lines) + "\n"


def loop_deck(corner, library, stimulus_file, stop, range_code, band_code, icp_code, vctrl, cycles, top, step):
    period = 1 / REFERENCE_HZ
    vdd = corner.vdd
    # vlnggen maps each vector onto the node list most significant bit first
    inputs = " ".join(f"d_{name}" for name in reversed(INPUT_BITS))
    outputs = " ".join(f"d_{name}" for name in reversed(OUTPUT_BITS))
    source_nodes = " ".join(f"d_{name}" for name in
                            ["rst_n", "sleep", "reg_we", "reg_addr0", "reg_addr1", "reg_addr2"]
                            + [f"reg_wdata{i}" for i in range(8)])
    analog_controls = [name for name in OUTPUT_BITS]
    bridges_out = " ".join(f"d_{name}" for name in analog_controls)
    nodes_out = " ".join(analog_controls)
    band = " ".join(f"band{i}" for i in reversed(range(6)))
    return f"""goulockringpll closed loop, transistors with pll_ctrl in d_cosim
{corner.includes()}.include {top}
.param vt_sigma=0

* supply of the PLL alone; the bench's reference drivers have their own
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}

* reference with real edges through a source resistance and two inverters
Vref ref_src 0 PWL({reference_pwl(cycles + 2, period, vdd, STEP_CYCLE, STEP_S)})
Rref ref_src ref_a 100
Nref1p ref_b ref_a vbench vbench pmos_lvt l=20n nfin=2
Nref1n ref_b ref_a 0 0 nmos_lvt l=20n nfin=2
Nref2p ref ref_b vbench vbench pmos_lvt l=20n nfin=4
Nref2n ref ref_b 0 0 nmos_lvt l=20n nfin=4
Cref_b ref_b 0 1f

Xpll vdd 0 ref clk_out fb early late {band} range1 range0 icp3 icp2 icp1 icp0 m3 m2 m1 m0
+ vdd cp_en clamp hold osc_en div_rst_n pfd_rst buf_en vctrl pll
Cload clk_out 0 10f

* control logic
Ain [ref fb early late] [d_ref_clk d_fb_clk d_early d_late] sense
.model sense adc_bridge(in_low={{0.45*vdd}} in_high={{0.55*vdd}} rise_delay=1e-12 fall_delay=1e-12)
Aregs [{source_nodes}] registers
.model registers d_source(input_file="{stimulus_file}")
Actrl [{inputs}] [{outputs}] ctrl
.model ctrl d_cosim(simulation="{library}" delay=5e-12)
Aout [{bridges_out}] [{nodes_out}] drive
.model drive dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=10e-12 t_fall=10e-12)

.ic v(vctrl)={vctrl:.6f} v(xpll.xlpf.c1top)={vctrl:.6f}
* the counter's isolated nodes leave the operating point singular at ss -40 C without a shunt;
* 1e10 ohm puts at most 70 pA on a node, against microamps of pump current
.options method=trap rshunt=1e10
.tran 1p {stop:.6e} 0 {step}
.control
save v(ref) v(fb) v(lock) v(vctrl) i(vdd) v(clk_out)
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(fb) v(lock) v(vctrl) i(vdd)
.endc
.end
"""


def main():
    corner = Corner.from_environment()
    period = 1 / REFERENCE_HZ
    cells = corner.netlist.read_text()
    library = (corner.root / COSIM_LIBRARY).resolve()
    if not library.is_file():
        raise SimulationError(f"missing {library}: run 'make cosim' first")

    # block runs: band and range at vmid, the control voltage for 5 GHz, the pump code for the loop gain
    range_code, band_code, f_mid = choose_band(corner)
    vctrl, kvco = choose_control(corner, range_code, band_code, f_mid)
    icp_code, icp, _ = choose_pump_code(corner, range_code, vctrl, kvco)
    offsets = pump_offsets(corner, range_code, icp_code, vctrl, icp, PUMP_SEEDS)
    seed_shift = max(abs(offsets[name] - offsets["nominal"]) for name in offsets if name != "nominal")
    print(f"preset_range = {range_code}")
    print(f"preset_band = {band_code}")
    print(f"vco_mid_ghz = {f_mid / 1e9:.4f}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"icp_code = {icp_code}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"pump_nominal_offset_ps = {offsets['nominal'] * 1e12:.3f}")
    print(f"pump_seed_shift_ps = {seed_shift * 1e12:.3f}")

    # transistor loop with the logic in d_cosim, manual codes written through the register port
    writes = [(1, N_DIVIDE // 2), (3, (range_code << 6) | band_code), (2, icp_code), (0, 0b101)]
    stimulus_file = corner.workdir / "registers.txt"
    _, _ = stimulus(stimulus_file, writes, period)
    stop = (CYCLES + 1) * period
    pll_top = corner.root / "spice" / "pll.sp"
    top = pll_top
    if BEHAVIOURAL:
        # settling run of the two-run fallback: ring and dividers fitted to this corner's block runs
        top = corner.workdir / "pll_behavioural.sp"
        top.write_text((corner.root / "bench" / "behavioural.sp").read_text()
                       + behavioural_top(pll_top.read_text(), vctrl, kvco))
    print(f"loop_devices = {netlist.transistor_count(cells + (corner.root / 'spice' / 'pll.sp').read_text(), 'pll')}")

    # The kit's devices can stall a run with "timestep too small" at a coarse step. Such a run is
    # repeated at a finer step, and the step that made the figures is printed with them.
    for step in STEPS:
        deck = loop_deck(corner, library, stimulus_file, stop, range_code, band_code, icp_code, vctrl,
                         CYCLES, top, step)
        try:
            result, _ = run_deck(deck, corner.workdir, "loop")
            break
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == STEPS[-1]:
                raise
            print(f"loop run at a {step}s step stopped, repeated finer: {error}", file=sys.stderr)
    finished(result, stop)
    print(f"loop_step_ps = {float(step.rstrip('p')):.0f}")
    print(f"loop_cpu_s = {result['_cpu_s']:.1f}")
    if CYCLES <= 20:
        # timing run: too short for the lock window, so it gives its cost alone
        return
    table = measure.read_table(corner.workdir / "loop.txt")
    figures = loop_figures(table, corner.vdd, period, cycles=20)
    print(f"locked = {figures['locked']}")
    # the loop's own offset plus the worst shift that pump mismatch adds at this corner
    print(f"loop_offset_ps = {figures['static_phase_error'] * 1e12:.3f}")
    print(f"static_phase_error_ps = {(figures['static_phase_error'] + seed_shift) * 1e12:.3f}")
    print(f"worst_phase_error_ps = {figures['worst_error'] * 1e12:.3f}")
    print(f"power_mw = {figures['power'] * 1e3:.4f}")
    if figures["lock_time"] is not None:
        print(f"lock_time_ns = {figures['lock_time'] * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
