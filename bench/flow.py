#!/usr/bin/env python3
"""Flow bench: pll_ctrl through the stock OpenROAD flow for ASAP7, and STA of the routed design."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
STAGE = Path("asap7") / "pll_ctrl" / "base"
TIME_UNITS_NS = {"ps": 1e-3, "ns": 1.0}

# Inputs that the RTL synchronises are false paths, so their first flops may end no constrained path.
SYNCHRONISER_STAGES = ("early_meta", "late_meta", "sleep_meta")


class ReportError(RuntimeError):
    pass


def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"unparsed {what}: {text!r}") from None


def single_match(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def read_sta_report(text, corner):
    """Slacks in ns, the derate and the total power in mW from one corner's STA report."""
    if not text.rstrip().endswith("sta finished"):
        raise ReportError(f"STA report of the {corner} corner did not finish")
    named = single_match(r"^corner (\S+)$", text, "corner")
    if named != corner:
        raise ReportError(f"STA report names corner {named}, expected {corner}")

    unit = single_match(r"^time_unit (\S+)$", text, "time unit")
    if unit not in TIME_UNITS_NS:
        raise ReportError(f"unknown time unit {unit!r}")
    scale = TIME_UNITS_NS[unit]

    setup = number(single_match(r"^worst slack max (\S+)$", text, "setup slack"), "setup slack") * scale
    hold = number(single_match(r"^worst slack min (\S+)$", text, "hold slack"), "hold slack") * scale
    derate = number(single_match(r"^derate_pct (\S+)$", text, "derate"), "derate")

    power_line = single_match(r"^Total((?:\s+\S+){4})\s+100\.0%$", text, "total power")
    power_w = number(power_line.split()[-1], "total power")

    if re.search(r"unclocked register", text):
        raise ReportError(f"check_setup finds unclocked registers at the {corner} corner")
    loose = [line.strip() for line in unconstrained_endpoints(text)
             if not line.strip().startswith(SYNCHRONISER_STAGES)]
    if loose:
        raise ReportError(f"unconstrained endpoints at the {corner} corner: {', '.join(loose)}")

    return {"setup_ns": setup, "hold_ns": hold, "derate_pct": derate, "power_mw": power_w * 1e3}


def unconstrained_endpoints(text):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        found = re.match(r"Warning: There (?:are|is) (\d+) unconstrained endpoints?\.", line)
        if found:
            count = int(found.group(1))
            listed = lines[index + 1:index + 1 + count]
            if len(listed) != count or not all(entry.startswith("  ") for entry in listed):
                raise ReportError("garbled list of unconstrained endpoints")
            return listed
    return []


def worst_of(corners):
    """Worst setup and hold slack over the corners, and the derate that every corner applied."""
    if not corners:
        raise ReportError("no corner timed")
    derates = {figures["derate_pct"] for figures in corners.values()}
    if len(derates) != 1:
        raise ReportError(f"corners were timed with different derates: {sorted(derates)}")
    return {
        "setup_slack_ns": min(figures["setup_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_ns"] for figures in corners.values()),
        "derate_pct": derates.pop(),
    }


def read_route_log(text):
    """DRC violations after the last detailed-route pass plus the antenna nets of its last check."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError("detailed routing did not complete")
    drc = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text, re.M)
    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.M)
    if not drc:
        raise ReportError("no violation count in the route log")
    if not antenna:
        raise ReportError("no antenna check in the route log")
    return int(drc[-1]) + int(antenna[-1])


def read_cell_usage(text):
    """Cell count and area of the logic, the final report's cells without fill and tap cells."""
    table = re.search(r"^Cell type report:\s+Count\s+Area$(.*?)^\s+Total\s+(\d+)\s+(\S+)$", text, re.M | re.S)
    if not table:
        raise ReportError("no cell type report in the final report")
    count = int(table.group(2))
    area = number(table.group(3), "total area")
    for line in table.group(1).strip("\n").splitlines():
        row = re.match(r"^\s+(.+?)\s+(\d+)\s+(\S+)$", line)
        if not row:
            raise ReportError(f"unparsed cell type line: {line!r}")
        if row.group(1) in ("Fill cell", "Tap cell"):
            count -= int(row.group(2))
            area -= number(row.group(3), "cell area")
    if count <= 0 or area <= 0:
        raise ReportError("the cell type report holds no logic")
    return count, area


def read_flow(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    corners = {corner: read_sta_report(read_text(reports / f"7_sta_{corner}.rpt"), corner) for corner in CORNERS}
    figures = worst_of(corners)
    figures["route_violations"] = read_route_log(read_text(logs / "5_2_route.log"))
    figures["cell_count"], figures["area_um2"] = read_cell_usage(read_text(logs / "6_report.log"))
    for corner in CORNERS:
        figures[f"power_{corner}_mw"] = corners[corner]["power_mw"]
    return corners, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", type=Path,
                        default=Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR")
                        else ROOT / "build" / "flow")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    arguments = parser.parse_args()
    work = arguments.workdir.resolve()

    start = time.monotonic()
    if not arguments.reports_only:
        work.mkdir(parents=True, exist_ok=True)
        log = work.parent / f"{work.name}.log"
        with open(log, "w") as output:
            run = subprocess.run(["bash", str(RUN), str(work)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        if run.returncode != 0:
            tail = log.read_text(errors="replace").splitlines()[-20:]
            raise ReportError(f"flow/run.sh stopped with {run.returncode}, see {log}:\n" + "\n".join(tail))
    wall = time.monotonic() - start

    corners, figures = read_flow(work)
    for corner, values in corners.items():
        print(f"{corner}: setup {values['setup_ns']:.4f} ns, hold {values['hold_ns']:.4f} ns, "
              f"power {values['power_mw']:.4f} mW")
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:g}")
    print(f"cell_count = {figures['cell_count']}")
    print(f"area_um2 = {figures['area_um2']:.2f}")
    for corner in CORNERS:
        print(f"power_{corner}_mw = {figures[f'power_{corner}_mw']:.4f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time {children.ru_utime + children.ru_stime:.1f} s, wall time {wall:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
