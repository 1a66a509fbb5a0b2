#!/usr/bin/env python3
"""Margin of every sign-off row with the wire loads at their schematic estimate and doubled."""
import argparse
import csv
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALES = ("1", "2")
SIGNOFF_SOURCE = "signoff run"
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]

# Figures of the benches that explain how the rows move, beside the rows themselves
EXPLAINING = {
    "model": ["preset_range", "preset_band", "vco_mid_ghz", "kvco_ghz_per_v", "icp_ua", "pump_on_time_ps",
              "jitter_ring_ps", "jitter_pump_ps"],
    "loop": ["preset_band", "vco_mid_ghz", "kvco_ghz_per_v", "pump_seed_shift_ps", "loop_offset_ps",
             "start_error_ps"],
    "standby": ["awake_ring_ghz", "awake_power_uw", "power_uw"],
}

# Rows that pass at wire_scale 1 and fail at 2, keyed by (row, corner), with the decision taken on each.
DECISIONS = {}

# Loop runs started from the preset (LOOP_START=preset) instead of an operating point, keyed by
# (bench, corner, wire_scale), with the reason
PRESET_STARTS = {}

# What else was tried where a run stopped, keyed by (bench, corner, wire_scale)
STOPPED_NOTES = {}


# settings that benches read from the environment, kept in each run's record
BENCH_ENVIRONMENT = ("LOOP_START", "OSC_FULL", "OSC_WORKERS")


class RunError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    corners: list | None
    at: dict | None = None

    def own_places(self, dropped=()):
        """Places of the row's own at settings, written as signoff writes them in values.csv."""
        places = [""]
        for name, values in sorted((self.at or {}).items()):
            if name in dropped:
                continue
            values = values if isinstance(values, list) else [values]
            places = [f"{place} {name}={value:g}".strip() for place in places for value in values]
        return places

    def limit_text(self):
        parts = []
        if self.low is not None:
            parts.append(f">= {self.low:g}")
        if self.high is not None:
            parts.append(f"<= {self.high:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


@dataclass
class Run:
    folder: Path
    record: dict | None
    values: dict
    failure: str

    @property
    def exists(self):
        return self.record is not None

    @property
    def adopted(self):
        return self.exists and self.record.get("source") == SIGNOFF_SOURCE

    @property
    def from_preset(self):
        if not self.exists:
            return False
        record = self.record
        scale = record.get("settings", {}).get("wire_scale", SCALES[0])
        asked = record.get("environment", {}).get("LOOP_START") == "preset"
        return asked or (record["bench"], record["corner"], scale) in PRESET_STARTS

    def label(self):
        record = self.record
        made_by = " (sign-off run)" if self.adopted else " (preset start)" if self.from_preset else ""
        return f"{record['bench']} {record['corner']} {record['commit']}{made_by}"


# configuration

def load_config(path):
    """Rows, benches and corner names of a sign-off configuration and the files it includes."""
    path = Path(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    specs = list(config.get("spec", []))
    benches = list(config.get("bench", []))
    corners = [corner["name"] for corner in config.get("corner", [])]
    include = config.get("include")
    if include:
        inner_specs, inner_benches, inner_corners = load_config(ROOT / include)
        specs = inner_specs + specs
        benches = inner_benches + benches
        corners = inner_corners + corners
    return specs, benches, corners


def rows_of(specs):
    rows = []
    for spec in specs:
        bench, _, figure = spec["figure"].partition(".")
        if spec.get("min") is None and spec.get("max") is None:
            raise RunError(f"row {spec['name']} has no limit")
        rows.append(Row(spec["name"], spec.get("about", ""), bench, figure, spec.get("min"), spec.get("max"),
                        spec.get("unit", ""), bool(spec.get("stretch", False)), spec.get("corners"),
                        spec.get("at")))
    return rows


def simulated_benches(benches):
    """Benches that a corner and a wire load bear on, in the order of the configuration."""
    return [bench["name"] for bench in benches if "no_corners" not in bench]


# runs

DESIGN = ["spice", "bench", "model", "rtl", "signoff"]


def git_commit():
    """The last commit that changed what a sim runs, marked dirty when those files differ from it."""
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--abbrev=7", "--"] + DESIGN, cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--"] + DESIGN, cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return commit + ("-dirty" if changed else "")


def run_sim(config, bench, corner, settings, out):
    """One signoff sim into out, which then also holds run.json (commit, exit, CPU time) and sim.log."""
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", str(config), bench, "--corner", corner, "-j", "1"]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    command += ["--out", str(out)]
    commit = git_commit()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)

    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    record = {"bench": bench, "corner": corner, "settings": {name: str(value) for name, value in settings.items()},
              "commit": commit, "exit": result.returncode, "cpu_s": round(cpu, 1),
              "wall_s": round(time.time() - started, 1), "command": " ".join(command[1:]),
              "environment": {name: os.environ[name] for name in BENCH_ENVIRONMENT if name in os.environ}}
    out = ROOT / out
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    (out / "sim.log").write_text(result.stdout + result.stderr)
    return result.returncode


def adopt(config, runs, signoff_folder, commit):
    """Split a whole sign-off run into wire_scale 1 runs, one for each bench and corner.

    The sign-off run already judged every row at the schematic's own wire loads, so its values stand for the
    runs at 1 and only the runs at 2 need their own sims. Its CPU time is the whole run's, not a bench's."""
    signoff_folder = Path(signoff_folder)
    values_path = signoff_folder / "spec" / "values.csv"
    if not values_path.exists():
        raise RunError(f"{values_path}: missing")
    specs, benches, corners = load_config(config)
    bench_of = {row.name: row.bench for row in rows_of(specs)}
    with open(values_path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_HEADER:
        raise RunError(f"{values_path}: header is not {','.join(VALUE_HEADER)}")
    body = [line for line in lines[1:] if line]
    for number, line in enumerate(body, start=2):
        if len(line) != len(VALUE_HEADER) or line[0] not in bench_of or not line[1].split():
            raise RunError(f"{values_path}:{number}: not a row of {config}: {','.join(line)}")

    written = []
    for bench in simulated_benches(benches):
        for corner in corners:
            folder = ROOT / run_folder(runs, bench, corner, SCALES[0])
            if folder.exists():
                raise RunError(f"{folder}: already holds a run")
            # a row judged at its own wire load has no figure at 1 in the sign-off run
            own = [line for line in body if bench_of[line[0]] == bench and line[1].split()[0] == corner
                   and not any(word.startswith("wire_scale=") for word in line[1].split()[1:])]
            (folder / "spec").mkdir(parents=True)
            with open(folder / "spec" / "values.csv", "w", newline="") as handle:
                csv.writer(handle, lineterminator="\n").writerows([VALUE_HEADER] + own)

            # the bench's own logs, for the figures that explain the rows
            logs = signoff_folder / "spec" / bench
            places = sorted(path for path in logs.glob("*") if path.name == corner or path.name.startswith(corner + "_"))
            for place in places:
                if (place / "command.log").exists():
                    (folder / "spec" / bench / place.name).mkdir(parents=True)
                    shutil.copy(place / "command.log", folder / "spec" / bench / place.name / "command.log")

            record = {"bench": bench, "corner": corner, "settings": {"wire_scale": SCALES[0]}, "commit": commit,
                      "exit": 0 if own else 1, "cpu_s": None, "source": SIGNOFF_SOURCE,
                      "command": f"run {config}, from {values_path.name} of the whole run"}
            (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
            (folder / "sim.log").write_text("" if own else "the sign-off run left no values for this bench and corner\n")
            written.append(folder)
    return written


def where_key(where, dropped):
    """The corner and the settings of a values.csv place, less the settings that the run itself was asked for."""
    words = where.split()
    if not words:
        raise RunError("empty place in values.csv")
    kept = [word for word in words[1:] if word.partition("=")[0] not in dropped]
    return " ".join(kept)


def read_values(path, dropped=()):
    """values.csv as {(row, place): (value, unit, netlist)}; anything unreadable raises RunError."""
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_HEADER:
        raise RunError(f"{path}: header is not {','.join(VALUE_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUE_HEADER):
            raise RunError(f"{path}:{number}: {len(line)} fields")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: value {text!r} of row {row} is not a number") from None
        if value != value:
            raise RunError(f"{path}:{number}: value of row {row} is nan")
        values[(row, where_key(where, dropped))] = (value, unit, netlist)
    return values


UNMEASURED = re.compile(r"^row (\S+), not measured: .*?gave no value: at ([^,]+), (.*)$")


def shorten(reason, limit=220):
    reason = reason.split("; see ")[0].split(" (only: ")[0]
    if "bench failed: " in reason:
        reason = reason.split("bench failed: ", 1)[1]
    reason = reason.rstrip(". ")
    return reason[:limit].rstrip() + (" ..." if len(reason) > limit else ".")


def failure_text(log):
    """Why rows went unmeasured, one sentence for each place and reason, with the rows it took out."""
    groups = {}
    for line in log.splitlines():
        found = UNMEASURED.match(line.strip())
        if found:
            row, place, reason = found.groups()
            groups.setdefault((place, shorten(reason)), []).append(row)
    if groups:
        return " ".join(f"{', '.join(rows)} at {place}: {reason}" for (place, reason), rows in groups.items())
    for line in log.splitlines():
        if "exited with" in line or "bench failed: " in line:
            return shorten(line.split("exited with", 1)[-1])
    return ""


def read_run(folder):
    """A run's record, its row values and the reason it stopped, if it did."""
    folder = Path(folder)
    if not (folder / "run.json").exists():
        return Run(folder, None, {}, "")
    try:
        record = json.loads((folder / "run.json").read_text())
        for key in ("bench", "corner", "commit", "exit", "cpu_s"):
            record[key]
        if record["cpu_s"] is None and record.get("source") != SIGNOFF_SOURCE:
            raise KeyError("cpu_s is empty")
    except (ValueError, KeyError) as error:
        raise RunError(f"{folder / 'run.json'}: unreadable ({error})") from None
    log = (folder / "sim.log").read_text() if (folder / "sim.log").exists() else ""
    values_path = folder / "spec" / "values.csv"
    dropped = tuple(record.get("settings", {}))
    values = read_values(values_path, dropped) if values_path.exists() else {}
    failure = failure_text(log)
    if not failure and record.get("source") == SIGNOFF_SOURCE and not values:
        failure = log.strip().rstrip(".") + "." if log.strip() else "the sign-off run left no values."
    if not values_path.exists() and not failure:
        failure = f"the sim left no values (exit {record['exit']})"
    return Run(folder, record, values, failure)


def bench_figures(run, names):
    """Figures that the bench printed in its run at the run's own settings, by name."""
    if not run.exists:
        return {}
    logs = sorted((run.folder / "spec" / run.record["bench"]).glob("*/command.log"), key=lambda path: len(str(path)))
    if not logs:
        return {}
    figures = {}
    for line in logs[0].read_text().splitlines():
        name, equals, text = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                figures[name.strip()] = float(text)
            except ValueError:
                raise RunError(f"{logs[0]}: {name.strip()} = {text.strip()!r} is not a number") from None
    return figures


def run_folder(runs, bench, corner, scale):
    return Path(runs) / bench / corner / f"wire{scale}"


# report

def number(value):
    return f"{value:.4g}"


def signed(value):
    return f"{value:+.4g}"


def places(row, runs):
    """The places a row was judged at in its runs, or else those of its own at settings."""
    found = {place for run in runs for (name, place) in run.values if name == row.name}
    if found:
        return sorted(found)
    dropped = {name for run in runs if run.exists for name in run.record.get("settings", {})}
    return row.own_places(dropped)


def row_entries(row, corner, run_by_scale):
    entries = []
    for place in places(row, run_by_scale.values()):
        entry = {"row": row, "corner": corner, "place": place, "figures": {}, "margins": {}}
        for scale, run in run_by_scale.items():
            if not run.exists:
                entry["figures"][scale] = "not run"
                continue
            found = run.values.get((row.name, place))
            if found is None and run.adopted and row.corners and corner not in row.corners:
                entry["figures"][scale] = "not judged"
                continue
            if found is None:
                entry["figures"][scale] = "missing"
                continue
            value, _, netlist = found
            if netlist != "schematic":
                raise RunError(f"{run.folder}: row {row.name} is from {netlist!r}, not the schematic")
            entry["figures"][scale] = value
            entry["margins"][scale] = row.margin(value)
        entries.append(entry)
    return entries


def collect(config, runs, corners=None):
    specs, benches, config_corners = load_config(config)
    rows = rows_of(specs)
    corners = corners or config_corners
    simulated = simulated_benches(benches)
    table, loaded = [], {}
    for bench in simulated:
        for corner in corners:
            loaded[(bench, corner)] = {scale: read_run(run_folder(runs, bench, corner, scale)) for scale in SCALES}
        for row in rows:
            if row.bench == bench:
                for corner in corners:
                    table.extend(row_entries(row, corner, loaded[(bench, corner)]))
    unbuilt = sorted({row.bench for row in rows} - {bench["name"] for bench in benches})
    eventless = [bench["name"] for bench in benches if "no_corners" in bench]
    return {"rows": rows, "table": table, "runs": loaded, "corners": corners, "simulated": simulated,
            "unbuilt": unbuilt, "eventless": eventless}


def where_text(entry):
    """The corner of an entry with the row's own settings, as the tables give it."""
    return entry["corner"] + (f" {entry['place']}" if entry["place"] else "")


def cell(entry, scale):
    figure = entry["figures"][scale]
    return figure if isinstance(figure, str) else number(figure)


def margin_cell(entry, scale):
    margin = entry["margins"].get(scale)
    return "" if margin is None else signed(margin)


def change_cell(entry):
    margins = entry["margins"]
    if all(scale in margins for scale in SCALES):
        return signed(margins[SCALES[1]] - margins[SCALES[0]])
    return ""


def run_cell(runs):
    labels = {run.label() for run in runs.values() if run.exists}
    return ", ".join(sorted(labels)) if labels else "none"


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text.extend(f"     - {item}".rstrip() for item in line[1:])
    return text


def lost(entry):
    margins = entry["margins"]
    return SCALES[0] in margins and SCALES[1] in margins and margins[SCALES[0]] >= 0 > margins[SCALES[1]]


def wire_loads(part):
    """Stated wire loads of the blocks or of the core netlist, counted by value."""
    counts = {}
    for path in sorted((ROOT / "spice").glob("*.sp")):
        if (path.name == "pll.sp") != (part == "core"):
            continue
        for value in re.findall(r"\{([0-9.]+[a-z]?)\*wire_scale\}", path.read_text()):
            counts[value] = counts.get(value, 0) + 1
    if not counts:
        return "no loads"
    return " and ".join(f"{count} of {value.rstrip('f')} fF" for value, count in sorted(counts.items()))


def source_sentence(found):
    """Where the figures at each wire load come from."""
    adopted = any(run_by_scale[SCALES[0]].adopted for run_by_scale in found["runs"].values())
    if not adopted:
        return ("Every figure below comes from the schematic, from a ``signoff sim`` run of its bench at the "
                "corner with ``--at wire_scale=1`` or ``2``, and names that run by bench, corner and commit.")
    return ("Every figure below comes from the schematic. The figures at 1 come from a whole ``signoff run`` "
            "of the configuration, whose values are split by bench and corner (``wire_margins.py adopt``, their "
            "runs marked as the sign-off run), and those at 2 from a ``signoff sim`` run of each bench at the corner with "
            "``--at wire_scale=2``. Each figure names its run by bench, corner and commit.")


def render(found, generator="scripts/wire_margins.py"):
    text = [f".. Generated by {generator}. Edit the script, not this file.", "",
            "Wire loads doubled", "==================", ""]
    text += [
        "The analog blocks have no layout yet, so the schematic carries a stated wire load on its nets: "
        f"{wire_loads('blocks')} inside the blocks and {wire_loads('core')} on the nets between blocks in "
        "``spice/pll.sp``, and the benches put 1 fF on the nets that their own decks build. Each of them is "
        "written as a multiple of ``wire_scale``. At 1 the loads are the "
        "schematic estimate, and at 2 every one is doubled, which stands in for the layout until there is "
        "one. " + source_sentence(found) + " The "
        "commit is the last one that changed the circuits, the benches, the model, the logic or the "
        "sign-off configuration.",
        "",
        "The margin is the distance to the limit, positive when the row is met, in the row's unit. A row "
        "with a lower and an upper limit takes the nearer one. The change is the margin at 2 less the margin "
        "at 1, so a negative change is margin lost to the wire load. A figure marked missing comes from a "
        "run that exists but gave no value for the row, \"not judged\" marks a corner at which the sign-off "
        "run does not judge the row, and \"not run\" means that the run is absent.",
        "",
    ]

    # main table
    header = ["Row", "Corner", "Limit", "At 1", "Margin", "At 2", "Margin", "Change", "Run (schematic)"]
    lines = []
    for entry in found["table"]:
        row = entry["row"]
        name = f"{row.name} (stretch)" if row.stretch else row.name
        corner = entry["corner"] + (f" {entry['place']}" if entry["place"] else "")
        runs = found["runs"][(row.bench, entry["corner"])]
        lines.append([f"``{name}``", corner, row.limit_text(), cell(entry, "1"), margin_cell(entry, "1"),
                      cell(entry, "2"), margin_cell(entry, "2"), change_cell(entry), run_cell(runs)])
    for row in found["rows"]:
        if row.bench in found["unbuilt"]:
            name = f"{row.name} (stretch)" if row.stretch else row.name
            lines.append([f"``{name}``", ", ".join(found["corners"]), row.limit_text(), "no bench", "", "no bench",
                          "", "", "none"])
    text += ["Margins", "-------", ""]
    text += list_table(header, lines, [22, 10, 10, 8, 8, 8, 8, 8, 18]) + [""]

    outside = sorted({entry["row"].name for entry in found["table"]
                      if entry["row"].corners and entry["corner"] not in entry["row"].corners})
    if outside:
        text += ["Some rows are judged at fewer corners than the table shows (" +
                 ", ".join(f"``{name}``" for name in outside) +
                 "). Their figures at the other corners are given for comparison and gate nothing.", ""]

    preset = sorted((bench, corner, scale) for (bench, corner), run_by_scale in found["runs"].items()
                    for scale, run in run_by_scale.items() if run.from_preset)
    for bench, corner, scale in preset:
        text += [f"The {bench} bench at {corner} with wire_scale {scale} started from the preset (``LOOP_START=preset``: "
                 "the supply ramped from 0 V with uic and the filter and nbias at the preset) because "
                 f"{PRESET_STARTS.get((bench, corner, scale), 'the run was asked to (LOOP_START=preset)')}. Its model comparison rows are not sign-off figures "
                 "(design notes, \"Model not compared at tt\").", ""]

    own_load = sorted({entry["row"].name for entry in found["table"] if "wire_scale" in (entry["row"].at or {})
                       and found["runs"][(entry["row"].bench, entry["corner"])][SCALES[0]].adopted})
    if own_load:
        text += ["Rows that set their own wire load (" + ", ".join(f"``{name}``" for name in own_load) + ") are "
                 "judged by the sign-off run at that load only, so they have no figure at 1 here.", ""]

    missed = [entry for entry in found["table"] if entry["margins"].get(SCALES[0], 0) < 0]
    if missed:
        text += ["These rows miss their limit already with the schematic's own wire loads: " + ", ".join(
            f"``{entry['row'].name}``{' (stretch)' if entry['row'].stretch else ''} at {where_text(entry)} "
            f"({number(entry['figures'][SCALES[0]])} {entry['row'].unit})" for entry in missed) + ".", ""]

    # explaining figures
    moved = []
    for (bench, corner), run_by_scale in found["runs"].items():
        figures = {scale: bench_figures(run, EXPLAINING.get(bench, [])) for scale, run in run_by_scale.items()}
        for name in EXPLAINING.get(bench, []):
            pair = [figures[scale].get(name) for scale in SCALES]
            if all(value is None for value in pair):
                continue
            cells = ["missing" if value is None else number(value) for value in pair]
            change = "" if None in pair else signed(pair[1] - pair[0])
            moved.append([bench, corner, f"``{name}``"] + cells + [change])
    if moved:
        text += ["Bench figures behind the rows", "-----------------------------", "",
                 "These figures of the same runs show where the doubled loads act.", ""]
        text += list_table(["Bench", "Corner", "Figure", "At 1", "At 2", "Change"], moved, [8, 6, 20, 10, 10, 10])
        text += [""]

    # runs that stopped
    stopped = []
    for (bench, corner), run_by_scale in found["runs"].items():
        for scale, run in run_by_scale.items():
            if run.exists and run.failure:
                stopped.append([bench, corner, scale, run.record["commit"], run.failure])
    if stopped:
        text += ["Runs that stopped or left rows unmeasured", "-----------------------------------------", ""]
        text += list_table(["Bench", "Corner", "wire_scale", "Commit", "What signoff reported"], stopped,
                           [8, 6, 6, 8, 60]) + [""]
        for bench, corner, scale, _, _ in stopped:
            if (bench, corner, scale) in STOPPED_NOTES:
                text += [f"{bench} at {corner}, wire_scale {scale}: {STOPPED_NOTES[(bench, corner, scale)]}", ""]

    # lost margins
    losses = [entry for entry in found["table"] if lost(entry)]
    text += ["Rows that lose their margin at 2", "--------------------------------", ""]
    if not losses:
        text += ["No row that is met with the schematic's wire loads fails with them doubled, among the runs "
                 "above.", ""]
    shrunk = [entry for entry in found["table"] if not lost(entry) and all(scale in entry["margins"] for scale in SCALES)
              and entry["margins"][SCALES[0]] > 0 and entry["margins"][SCALES[1]] >= 0
              and entry["margins"][SCALES[1]] < 0.75 * entry["margins"][SCALES[0]]]
    if shrunk:
        text += ["These rows keep their limit at 2 but lose more than a quarter of their margin: " + ", ".join(
            f"``{entry['row'].name}``{' (stretch)' if entry['row'].stretch else ''} at {where_text(entry)} "
            f"(from {signed(entry['margins'][SCALES[0]])} to "
            f"{signed(entry['margins'][SCALES[1]])} {entry['row'].unit})" for entry in shrunk) + ".", ""]
    for entry in losses:
        row = entry["row"]
        decision = DECISIONS.get((row.name, entry["corner"]), "No decision has been recorded for this row.")
        text += [f"``{row.name}`` at {where_text(entry)} goes from {signed(entry['margins']['1'])} to "
                 f"{signed(entry['margins']['2'])} {row.unit}. {decision}", ""]

    # coverage
    text += ["Benches without runs", "--------------------", ""]
    not_run = [f"{bench} at {corner}" for (bench, corner), runs in found["runs"].items()
               if not any(run.exists for run in runs.values())]
    notes = []
    if found["unbuilt"]:
        rows = [row for row in found["rows"] if row.bench in found["unbuilt"]]
        notes.append("These benches are named by rows but are not yet in the sign-off configuration, so they "
                     "have no runs: " + ", ".join(f"``{bench}``" for bench in found["unbuilt"]) + ". Their rows "
                     "are " + ", ".join(f"``{row.name}``" for row in rows) + ".")
    if not_run:
        notes.append("These benches are configured but had no run at either wire load: " + ", ".join(not_run) +
                     ".")
    if found["eventless"]:
        names = [f"``{bench}``" for bench in found["eventless"]]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        notes.append(f"The {listed} {'bench simulates' if len(names) == 1 else 'benches simulate'} no corner and "
                     "no wire, so " + ("it is" if len(names) == 1 else "they are") + " not run here.")
    text += [" ".join(notes) if notes else "Every bench in the configuration has runs.", ""]

    # cpu
    cpu_lines = []
    for (bench, corner), run_by_scale in found["runs"].items():
        for scale, run in run_by_scale.items():
            if run.exists:
                cpu = "whole run" if run.record["cpu_s"] is None else f"{run.record['cpu_s']:.0f}"
                cpu_lines.append([bench, corner, scale, run.record["commit"], cpu, "no" if run.failure else "yes"])
    if cpu_lines:
        text += ["CPU time", "--------", "",
                 "CPU time of each run, every ngspice and Python process of the sim included, with one thread to each "
                 "ngspice process. Runs taken from the whole sign-off run have no CPU figure of their own "
                 "(\"whole run\").",
                 ""]
        text += list_table(["Bench", "Corner", "wire_scale", "Commit", "CPU (s)", "Completed"], cpu_lines,
                           [10, 8, 8, 10, 8, 12]) + [""]
    return "\n".join(text).rstrip() + "\n"


# commands

def sims(config, runs, scales=SCALES):
    specs, benches, corners = load_config(config)
    failed = 0
    for bench in simulated_benches(benches):
        for corner in corners:
            for scale in scales:
                out = run_folder(runs, bench, corner, scale)
                failed += run_sim(config, bench, corner, {"wire_scale": scale}, out) != 0
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--runs", default="build/wire")
    sub = parser.add_subparsers(dest="action", required=True)
    run = sub.add_parser("run")
    run.add_argument("--bench", required=True)
    run.add_argument("--corner", required=True)
    run.add_argument("--wire", required=True, choices=SCALES)
    every = sub.add_parser("sims")
    every.add_argument("--wire", action="append", choices=SCALES, help="only these wire loads (repeat)")
    taken = sub.add_parser("adopt", help="the runs at wire_scale 1 from a whole sign-off run's folder")
    taken.add_argument("--signoff", required=True, help="the run's folder, as build/signoff/NAME")
    taken.add_argument("--commit", required=True, help="the last commit that changed what the run simulated")
    report = sub.add_parser("report")
    report.add_argument("--corners", default="")
    report.add_argument("--output", default="doc/wire_margins.rst")
    args = parser.parse_args(argv)

    if args.action == "run":
        out = run_folder(args.runs, args.bench, args.corner, args.wire)
        return run_sim(args.config, args.bench, args.corner, {"wire_scale": args.wire}, out)
    if args.action == "adopt":
        try:
            written = adopt(args.config, args.runs, args.signoff, args.commit)
        except (RunError, OSError, tomllib.TOMLDecodeError) as error:
            print(f"wire_margins: {error}", file=sys.stderr)
            return 1
        print(f"wrote {len(written)} runs at wire_scale 1 from {args.signoff}")
        return 0
    if args.action == "sims":
        # a failed sim still leaves its record, and the report prints what it left
        sims(args.config, args.runs, tuple(args.wire or SCALES))
        return 0
    try:
        found = collect(args.config, args.runs, [c for c in args.corners.split(",") if c] or None)
        text = render(found)
    except (RunError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"wire_margins: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
