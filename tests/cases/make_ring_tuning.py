#!/usr/bin/env python3
"""Ring tuning table at tt from the vco testbench, for the plant of the logic bench."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "bench" / "vco_tb.sp"
RING = ROOT / "spice" / "vco.sp"
TABLE = ROOT / "tests" / "cases" / "ring_tuning_tt.csv"

VDD = 0.70
WINDOW_MARGIN = 0.20
RANGE_CODES = (0, 1, 2, 3)
BAND_CODES = (0, 16, 32, 48, 63)
VCTRL_POINTS = (WINDOW_MARGIN, VDD / 2, VDD - WINDOW_MARGIN)

# Frequency from rising edges 6 to 22 of the ring's output, after start-up
FIRST_EDGE = 6
LAST_EDGE = 22

# speed of each range code against the period estimate below, on the slow side
RANGE_SPEEDS = (0.62, 0.88, 1.15, 1.3)
PARAMETERS = ("band_code", "range_code", "vctrl_v", "tstop")


def header():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models can't be found")
    models = Path(pdk) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    osdi = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    for path in (models, osdi, TESTBENCH, RING):
        if not path.is_file():
            raise RuntimeError(f"missing {path}")
    text = (f".include {models}\n.option seed=1\n.temp 25\n.param vdd={VDD:.2f}\n"
            ".param res_scale=1.0 cap_scale=1.0 wire_scale=1.0\n"
            f".include {RING}\n")
    spiceinit = f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n"
    return text, spiceinit


def stop_time(range_code, band_code, stretch):
    """Long enough for the measured edges, from a rough period that grows linearly with band code."""
    period = (80e-12 + 3.5e-12 * band_code) / RANGE_SPEEDS[range_code]
    return 0.5e-9 + (LAST_EDGE + 1) * period * 1.05 * stretch


def circuit(bench_text):
    """The testbench up to its control block, whose measurements the table replaces."""
    lines = bench_text.splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower().startswith(".control"):
            return lines[:index]
    raise RuntimeError(f"{TESTBENCH} has no control block")


def deck(circuit_lines, include_text, range_code, band_code, vctrl, tstop):
    values = {"band_code": f"{band_code}", "range_code": f"{range_code}", "vctrl_v": f"{vctrl:.4f}",
              "tstop": f"{tstop:.4e}"}
    found = set()
    body = []
    for line in circuit_lines[1:]:
        if line.lower().startswith(".param"):
            for name, value in values.items():
                line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
                if count:
                    found.add(name)
        body.append(line)
    missing = set(PARAMETERS) - found
    if missing:
        raise RuntimeError(f"{TESTBENCH} no longer sets {', '.join(sorted(missing))}")
    control = f"""
.control
set num_threads=1
run
let t_first = -1
let t_last = -1
meas tran t_first when v(out)={VDD / 2} rise={FIRST_EDGE}
meas tran t_last when v(out)={VDD / 2} rise={LAST_EDGE}
let sim_end = time[length(time) - 1]
echo "sim_end = $&sim_end"
if t_first > 0 and t_last > t_first
  let f_ghz = {LAST_EDGE - FIRST_EDGE}/(t_last - t_first)/1e9
  echo "f_ghz = $&f_ghz"
else
  echo "no oscillation measured"
end
.endc
.end
"""
    return f"{circuit_lines[0]}\n{include_text}" + "\n".join(body) + "\n" + control


def simulate(point, workdir, circuit_lines, include_text):
    range_code, band_code, vctrl = point
    name = f"r{range_code}_b{band_code}_v{round(vctrl * 1000)}"
    for stretch in (1.0, 2.0):
        tstop = stop_time(range_code, band_code, stretch)
        (workdir / f"{name}.sp").write_text(deck(circuit_lines, include_text, range_code, band_code,
                                                 vctrl, tstop))
        log_path = workdir / f"{name}.log"
        with open(log_path, "w") as log:
            process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log,
                                     stderr=subprocess.STDOUT, timeout=1800)
        log_text = log_path.read_text(errors="replace")
        end = re.search(r"^sim_end = ([-+0-9.eE]+)\s*$", log_text, re.M)
        if (process.returncode != 0 or re.search(r"aborted|timestep too small", log_text, re.I)
                or not end or float(end.group(1)) < 0.999 * tstop):
            raise RuntimeError(f"{name}: the analysis did not finish (exit {process.returncode}), see {log_path}")
        singular = len(re.findall(r"singular matrix", log_text, re.I))
        match = re.search(r"^f_ghz = ([-+0-9.eE]+)\s*$", log_text, re.M)
        if match:
            return point, float(match.group(1)) * 1e9, singular
        if "no oscillation measured" not in log_text:
            raise RuntimeError(f"{name}: no frequency and no error line in {log_path}")
    raise RuntimeError(f"{name}: no oscillation measured even with a doubled stop time")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "ring_tuning")
    parser.add_argument("--output", type=Path, default=TABLE)
    arguments = parser.parse_args()

    include_text, spiceinit = header()
    arguments.workdir.mkdir(parents=True, exist_ok=True)
    (arguments.workdir / ".spiceinit").write_text(spiceinit)
    circuit_lines = circuit(TESTBENCH.read_text())

    points = [(range_code, band_code, vctrl) for range_code in RANGE_CODES
              for band_code in BAND_CODES for vctrl in VCTRL_POINTS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda point: simulate(point, arguments.workdir, circuit_lines, include_text),
                                points))

    lines = ["# generated by make tuning-table (tests/cases/make_ring_tuning.py) from the circuit of bench/vco_tb.sp and "
             f"spice/vco.sp at tt (TT, 0.70 V, 25 C, passives 1.0), ring frequency over output edges {FIRST_EDGE} to {LAST_EDGE}, do not edit by hand",
             "range_code,band_code,vctrl_v,f_hz"]
    for (range_code, band_code, vctrl), frequency, _ in results:
        lines.append(f"{range_code},{band_code},{vctrl:.4f},{frequency:.6e}")
    arguments.output.write_text("\n".join(lines) + "\n")
    print(f"wrote {len(results)} points to {arguments.output}")

    # Reported, not fatal. They come at the operating point from internal nodes of the ring's band and
    # load capacitors, and gmin stepping clears them before the transient.
    singular = [f"range {point[0]} band {point[1]} vctrl {point[2]:.2f}" for point, _, count in results if count]
    if singular:
        print(f"warning: ngspice reported a singular matrix in {len(singular)} of {len(results)} runs: "
              + "; ".join(singular[:4]) + (" ..." if len(singular) > 4 else ""), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        sys.exit(f"error: {error}")
