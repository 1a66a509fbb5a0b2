#!/usr/bin/env python3
"""Ring, pump offset and 20-cycle loop runs at maximum steps of 1 to 5 ps, written to doc/timestep.rst."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from pllbench import measure  # noqa: E402
from pllbench.loopfigures import compared_errors  # noqa: E402
from pllbench.spice import Corner, SimulationError, finished, run_deck  # noqa: E402

WORK = ROOT / "build" / "timestep"
DOCUMENT = ROOT / "doc" / "timestep.rst"

# the .options line of every transient deck before the step control was mended
OLD_OPTIONS = ".options method=trap rshunt=1e10"

RING_STEPS = ("1p", "2p", "3p", "4p", "5p")
PUMP_STEPS = ("0.5p", "1p", "2p", "3p", "4p", "5p")
LOOP_STEPS = ("2p", "3p", "4p", "5p")
LOOP_CYCLES = 20

# corner of the locked limits, and the parameters moved from it
CORNERS = {
    "tt": ("tt", {}),
    "ff, R and C +20 %": ("ff", {"res_scale": 1.2, "cap_scale": 1.2}),
}

# range, band and the offset of vctrl from vmid of each corner's ring case, and of the second run
# that brackets 5 GHz for the loop's preset
RING_CASES = {
    "tt": ("01", 32, 0.0, -0.05),
    "ff, R and C +20 %": ("10", 31, 0.05, 0.0),
}


# corners

def corner_files(label, folder):
    """Header and cell netlist of a corner, written as signoff writes them for a bench."""
    name, overrides = CORNERS[label]
    return Corner.from_limits(ROOT, name, overrides, folder, label=label)


# decks

def with_step(text, step):
    """The deck with the maximum step of its one .tran line replaced."""
    text, count = re.subn(r"^(\.tran 1p \S+ 0) \S+$", lambda match: f"{match.group(1)} {step}", text,
                          flags=re.M)
    if count != 1:
        raise SimulationError(f"{count} .tran lines with a maximum step, not one")
    return text


def with_options(text, options):
    text, count = re.subn(r"^\.options .*$", options, text, flags=re.M)
    if count != 1:
        raise SimulationError(f"{count} .options lines, not one")
    return text


def with_point_counts(text):
    """Print the accepted and rejected time points after the run."""
    text, count = re.subn(r"^run$", "run\nrusage all", text, count=1, flags=re.M)
    if count != 1:
        raise SimulationError("the deck has no run line")
    return text


def options_line(text):
    lines = [line for line in text.splitlines() if line.startswith(".options")]
    if len(lines) != 1:
        raise SimulationError(f"{len(lines)} .options lines, not one")
    return lines[0]


# figures

STALL = re.compile(r"Timestep too small; (?:time = ([-+0-9.eE]+)|(initial timepoint))"
                   r"(?:, timestep = [-+0-9.eE]+)?: trouble with node \"([^\"]+)\"")


def stall_summary(text):
    """Where a run stopped, from ngspice's message, or None when it names no stall."""
    match = STALL.search(text)
    if not match:
        return None
    where = "the first time point" if match.group(2) else f"{float(match.group(1)) * 1e9:.3f} ns"
    return f"stalled at {where} ({match.group(3)})"


def point_counts(log_text):
    """Accepted and rejected time points of a run with rusage, both required."""
    counts = {}
    for key in ("Accepted", "Rejected"):
        found = re.findall(rf"^\s*{key} timepoints\s*=\s*(\d+)\s*$", log_text, flags=re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"{len(found)} lines of {key.lower()} time points, not one")
        counts[key.lower()] = int(found[0])
    return counts["accepted"], counts["rejected"]


def preset(vctrl_a, f_a, vctrl_b, f_b, target=loop.TARGET_HZ):
    """vctrl for target on the line through two ring runs."""
    for value, name in ((vctrl_a, "vctrl_a"), (f_a, "f_a"), (vctrl_b, "vctrl_b"), (f_b, "f_b")):
        measure._finite(value, name)
    if vctrl_a == vctrl_b or f_a == f_b:
        raise measure.MeasureError("the two runs need different vctrl and frequency")
    slope = (f_b - f_a) / (vctrl_b - vctrl_a)
    if slope <= 0:
        raise measure.MeasureError(f"the ring's frequency falls with vctrl ({slope:.3e} Hz/V)")
    return vctrl_a + (target - f_a) / slope


def error_pct(value, reference):
    if value is None or reference is None:
        return None
    return 100 * (value - reference) / reference


# runs

def run(text, folder, name, stop):
    """One deck; a stall or any other failure comes back as its summary instead of figures."""
    text = with_point_counts(text)
    try:
        result, log_text = run_deck(text, folder, name)
        finished(result, stop)
    except SimulationError as error:
        log = folder / f"{name}.log"
        log_text = log.read_text(errors="replace") if log.is_file() else ""
        summary = stall_summary(log_text) or stall_summary(str(error)) or str(error)[:120]
        return {"failure": summary, "cpu_s": error.cpu_s, "points": None}
    return {"failure": None, "cpu_s": result["_cpu_s"], "points": point_counts(log_text), "result": result}


def ring_runs(corner, icp_code, records):
    range_bits, band, offset, bracket = RING_CASES[corner.name]
    vmid = corner.vdd / 2
    vctrl = vmid + offset
    stop = loop.RING_STOP_S
    deck = loop.vco_deck(corner, int(range_bits, 2), band, vctrl, icp_code, stop, early=False)
    rows = []
    for setting, text in (("old", with_options(deck, OLD_OPTIONS)), ("bench", deck)):
        for step in RING_STEPS:
            name = f"ring_{setting}_{step}"
            outcome = run(with_step(text, step), corner.workdir / "ring", name, stop)
            frequency = outcome["result"].get("f_hz") if outcome["failure"] is None else None
            if outcome["failure"] is None and frequency is None:
                outcome["failure"] = "no frequency measured"
            rows.append({"setting": setting, "step": step, "f_hz": frequency, **outcome})
            print(f"{corner.name} ring {setting} {step}: {outcome['failure'] or f'{frequency / 1e9:.5f} GHz'}",
                  file=sys.stderr)
    for row in rows:
        reference = next(other["f_hz"] for other in rows if other["setting"] == row["setting"]
                         and other["step"] == "1p")
        row["error_pct"] = error_pct(row["f_hz"], reference)
    records["ring"][corner.name] = {"case": (range_bits, band, vctrl), "rows": rows}

    # second run at 1 ps for the loop's preset
    reference = next(row for row in rows if row["setting"] == "bench" and row["step"] == "1p")
    bracket_deck = loop.vco_deck(corner, int(range_bits, 2), band, vmid + bracket, icp_code, stop, early=False)
    other = run(with_step(bracket_deck, "1p"),
                corner.workdir / "ring", "ring_bracket_1p", stop)
    if reference["f_hz"] is None or other["failure"] is not None or "f_hz" not in other["result"]:
        raise SimulationError(f"{corner.name}: no preset, the 1 ps ring runs failed")
    return preset(vctrl, reference["f_hz"], vmid + bracket, other["result"]["f_hz"]), other["cpu_s"]


def pump_runs(corner, icp_code, vctrl, records):
    range_bits, _, _, _ = RING_CASES[corner.name]
    deck = loop.pump_offset_deck(corner, 1, 0.0, int(range_bits, 2), icp_code, vctrl)
    rows = []
    for step in PUMP_STEPS:
        outcome = run(with_step(deck, step), corner.workdir / "pump", f"pump_{step}", 12.6e-9)
        charge = outcome["result"].get("charge") if outcome["failure"] is None else None
        if outcome["failure"] is None and charge is None:
            outcome["failure"] = "no charge measured"
        rows.append({"step": step, "charge": charge, **outcome})
        print(f"{corner.name} pump {step}: {outcome['failure'] or f'{charge:.4e} C'}", file=sys.stderr)
    reference = next(row["charge"] for row in rows if row["step"] == "1p")
    for row in rows:
        row["error_pct"] = error_pct(row["charge"], reference)
    records["pump"][corner.name] = rows


def loop_run(corner, vctrl, step):
    period = 1 / loop.REFERENCE_HZ
    library = ROOT / loop.COSIM_LIBRARY
    if not library.is_file():
        raise SimulationError(f"missing {library}: run 'make cosim' first")
    range_bits, band, _, _ = RING_CASES[corner.name]
    stop = (LOOP_CYCLES + 1) * period
    folder = corner.workdir / f"loop_{step}"
    folder.mkdir(parents=True, exist_ok=True)
    stimulus_file = folder / "registers.txt"
    loop.stimulus(stimulus_file, loop.register_writes(int(range_bits, 2), band), period)
    deck = loop.loop_deck(corner, library, stimulus_file, stop, vctrl, LOOP_CYCLES, ROOT / "spice" / "pll.sp", step)
    outcome = run(deck, folder, "loop", stop)
    row = {"step": step, **outcome}
    if outcome["failure"] is None:
        table = measure.read_table(folder / "loop.txt")
        level = corner.vdd / 2
        ref_edges = measure.crossings(table["time"], table["v(ref)"], level, "rise", hysteresis=0.1 * corner.vdd)
        fb_edges = measure.crossings(table["time"], table["v(fb)"], level, "rise", hysteresis=0.1 * corner.vdd)
        releases = measure.crossings(table["time"], table["v(pfd_rst)"], level, "fall")
        if releases.size != 1:
            raise measure.MeasureError(f"pfd_rst falls {releases.size} times, not once")
        _, errors = compared_errors(ref_edges, fb_edges, releases[0], period)
        row.update(edges=errors.size, first_error=errors[0], last_error=errors[-1],
                   vctrl_end=float(table["v(vctrl)"][-1]))
    print(f"{corner.name} loop {step}: {outcome['failure'] or 'done'}", file=sys.stderr)
    return row


# document

def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with local changes" if dirty else "")


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def figure(value, form, missing="--"):
    return missing if value is None else format(value, form)


def points(row):
    return "--" if row["points"] is None else f"{row['points'][0]}, {row['points'][1]}"


def write_document(records, bench_options, total_cpu, pending):
    ring_rows = []
    for corner, record in records["ring"].items():
        range_bits, band, vctrl = record["case"]
        for row in record["rows"]:
            setting = "before" if row["setting"] == "old" else "bench"
            ring_rows.append([corner, f"{range_bits}, {band}, {vctrl:.4f} V", setting, row["step"],
                              row["failure"] or f"{row['f_hz'] / 1e9:.5f} GHz", figure(row["error_pct"], "+.3f"),
                              points(row), figure(row["cpu_s"], ".1f")])
    pump_rows = [[corner, row["step"], row["failure"] or f"{row['charge'] * 1e15:.4f} fC",
                  figure(row["error_pct"], "+.2f"), points(row), figure(row["cpu_s"], ".1f")]
                 for corner, rows in records["pump"].items() for row in rows]
    loop_rows = []
    for corner, record in records["loop"].items():
        for row in sorted(record["rows"], key=lambda row: float(row["step"].rstrip("p"))):
            done = row["failure"] is None
            loop_rows.append([corner, f"{record['preset']:.5f} V", row["step"], row["failure"] or "completed",
                              row["edges"] if done else "--",
                              f"{row['first_error'] * 1e12:.2f}" if done else "--",
                              f"{row['last_error'] * 1e12:.2f}" if done else "--",
                              figure(row.get("vctrl_end"), ".5f") if done else "--",
                              points(row), figure(row["cpu_s"], ".1f")])

    text = f""".. Generated by scripts/timestep.py (make timestep); edit the script, not this file.

Time step of the transistor runs
================================

ngspice integrates with the trapezoidal rule and picks each step from a truncation-error estimate on
every device charge. A charge's tolerance is reltol times the larger of the charge and chgtol, divided
by the step. With the default chgtol of 1e-14 C that floor is about 2.5 uA at a 4 ps step, while the
charges of the kit's FinFETs are 1e-17 to 1e-14 C, so the estimate never limited a step. Every run took
its maximum step at every point, through every edge, and a run that met a time point at which Newton's
iteration converged at no step stopped with "timestep too small". ngspice then names the first node in
its own list that fails the 1 uV test, which is why the bias's enable inverter showed in so many runs.
With chgtol at 1e-16 C the estimate cuts the step through the edges and the ring runs complete at 1 to
5 ps, and at 1e-18 C the pump offset runs do too, but the closed loop then costs three to six times its
CPU, more than a sign-off run can give it. The benches keep the default chgtol, so the stalls stay open.

The runs here take the benches' own decks (ring block run, pump offset run and closed loop from
bench/loop.py) at the corner's header and cells, one ngspice at a time, and change only the maximum
step. "before" is the same ring deck with the earlier line ``{OLD_OPTIONS}``. Errors are taken against
the 1 ps run of the same setting.

Setting under test: ``{bench_options}``

Corners
-------

{table(["Corner", "Process", "Supply", "Temperature", "R and C scale"],
       [[label, CORNERS[label][0], f"{records['corners'][label].vdd:.3f} V", f"{records['corners'][label].temp:.0f} C",
         records['scales'][label]] for label in CORNERS])}

Ring block runs
---------------

The ring case at ff with R and C at +20 % is the run that stalled the model bench's tuning, and the tt
case is the band that the search keeps for 5 GHz at vmid. Points are the accepted and rejected time
points of the run.

{table(["Corner", "Range, band, vctrl", "Setting", "Step", "Result", "Error (%)", "Points", "CPU (s)"],
       ring_rows)}

Pump offset runs
----------------

The nominal pump offset run (seed 1, no mismatch) at the loop's preset gives the net charge into vctrl
over two reference cycles. The bench runs them at {loop.PUMP_STEP.replace('p', ' ps')}, and the error is
against the 1 ps run.

{table(["Corner", "Step", "Charge", "Error (%)", "Points", "CPU (s)"], pump_rows)}

Closed loop, 20 cycles
----------------------

The whole transistor loop with pll_ctrl in d_cosim for {LOOP_CYCLES} reference cycles, started at the
preset from the 1 ps ring runs. The phase errors are fb - ref at the first and the last compared edge.

{table(["Corner", "Preset", "Step", "Result", "Edges", "First (ps)", "Last (ps)", "vctrl end (V)", "Points",
        "CPU (s)"], loop_rows)}

These runs took {total_cpu:.0f} s of CPU in all, from {revision()}.
""" + ("" if not pending else "\nNot run yet: " + ", ".join(pending) + ".\n")
    DOCUMENT.write_text(text)


def total_cpu(records, extra):
    cpu = extra
    for group in ("ring", "loop"):
        for record in records[group].values():
            cpu += sum(row["cpu_s"] or 0.0 for row in record["rows"])
    return cpu + sum(row["cpu_s"] or 0.0 for rows in records["pump"].values() for row in rows)


def main():
    records = {"ring": {}, "pump": {}, "loop": {}, "corners": {}, "scales": {}}
    corners, presets = {}, {}
    bracket_cpu = 0.0
    for label in CORNERS:
        corner = corner_files(label, WORK / re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_"))
        corners[label] = corner
        records["corners"][label] = corner
        header = corner.header.read_text()
        scales = [re.search(rf"^\.param {key}=(\S+)$", header, flags=re.M).group(1) for key in ("res_scale", "cap_scale")]
        records["scales"][label] = ", ".join(scales)
    bench_options = options_line(loop.vco_deck(corners["tt"], 1, 32, 0.35, 8, loop.RING_STOP_S))
    icp_code = loop.logic_pump_code(ROOT, loop.HALF_N)

    # block runs of both corners first, then the loops with the longest-run steps spread over the list
    pending = [f"{label} loop {step}" for step in LOOP_STEPS for label in CORNERS]
    for label, corner in corners.items():
        presets[label], cpu = ring_runs(corner, icp_code, records)
        bracket_cpu += cpu or 0.0
        pump_runs(corner, icp_code, presets[label], records)
        write_document(records, bench_options, total_cpu(records, bracket_cpu), pending)
    for step in ("4p", "2p", "5p", "3p"):
        for label, corner in corners.items():
            record = records["loop"].setdefault(label, {"preset": presets[label], "rows": []})
            record["rows"].append(loop_run(corner, presets[label], step))
            pending.remove(f"{label} loop {step}")
            write_document(records, bench_options, total_cpu(records, bracket_cpu), pending)
    print(f"timestep runs: {total_cpu(records, bracket_cpu):.0f} s of CPU, written to {DOCUMENT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
