#!/usr/bin/env python3
"""Every block bench at the crossings of supply, temperature and passives."""
import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wire_margins  # noqa: E402
from wire_margins import RunError, list_table, load_config, number, read_run, rows_of, run_sim, signed  # noqa: E402

# Corners of the specification's ranges (0.7 V +-5 %, -40 to 125 C, passives +-20 %) that the three
# sign-off corners leave out. ff is already at 125 C, so its hot crossing moves the supply alone.
CROSSINGS = {
    "ss_hot": ("ss", {"vdd": 0.665, "temp": 125, "res_scale": 1.2, "cap_scale": 1.2}),
    "tt_cold_low": ("tt", {"vdd": 0.665, "temp": -40, "res_scale": 1.0, "cap_scale": 1.0}),
    "ff_hot_low": ("ff", {"vdd": 0.665, "temp": 125, "res_scale": 0.8, "cap_scale": 0.8}),
    "ss_passives_low": ("ss", {"vdd": 0.665, "temp": -40, "res_scale": 0.8, "cap_scale": 0.8}),
    "ff_passives_high": ("ff", {"vdd": 0.735, "temp": 125, "res_scale": 1.2, "cap_scale": 1.2}),
}
ABOUT = {
    "ss_hot": "slow devices, hot",
    "tt_cold_low": "typical devices, cold, low supply",
    "ff_hot_low": "fast devices, hot, low supply",
    "ss_passives_low": "slow devices with R and C 20 % low",
    "ff_passives_high": "fast devices with R and C 20 % high",
}
BENCHES = ("model", "standby", "osc", "pump", "buffer", "loop")
# The loop bench is the longest by far, so make crossings runs it at the passive crossings alone.
PASSIVE_CROSSINGS = ("ss_passives_low", "ff_passives_high")
SIMS = {bench: tuple(CROSSINGS) for bench in BENCHES} | {"loop": PASSIVE_CROSSINGS}
EXPLAINING = dict(
    wire_margins.EXPLAINING,
    loop=wire_margins.EXPLAINING["loop"] + ["vctrl_preset_v", "loop_preset_error_pct", "criterion_first_edges",
                                            "lock_time_ns", "power_mw"],
    osc=["overlap_range", "overlap_band", "overlap_range11_pct", "ring_runs"],
    pump=["preset_band", "kvco_ghz_per_v", "icp_ua", "filter_impedance_ohm", "reset_pulse_ps", "dead_zone_ps",
          "static_offset_ps", "offset_seed_shift_ps", "spur_dbc_nominal", "spur_worst_seed"],
    buffer=["preset_band", "ring_ghz", "input_duty_pct", "nominal_duty_pct", "duty_min_seed", "duty_max_seed",
            "settle_step_max_pct", "first_stage_edge_min_mv_ps"],
)
BENCH_NAMES = {"model": "model bench", "standby": "standby bench", "osc": "oscillator bench (osc)",
               "pump": "detector and pump bench (pump)", "buffer": "output buffer bench (buffer)",
               "loop": "loop bench"}


def run_folder(runs, bench, crossing):
    return Path(runs) / bench / crossing


def tidy(place):
    """A place as name=value words with numbers in their shortest form, so 2.0 and 2 read alike."""
    words = []
    for word in place.split():
        name, equals, value = word.partition("=")
        try:
            value = f"{float(value):g}"
        except ValueError:
            pass
        words.append(f"{name}{equals}{value}")
    return " ".join(words)


def run_values(run):
    return {(row, tidy(place)): found for (row, place), found in run.values.items()}


def row_places(row, values, crossing):
    """Places of a row in a crossing run: those in its values, or else the row's own settings that the
    crossing leaves standing."""
    found = sorted({place for (name, place) in values if name == row.name})
    if found:
        return found
    return [tidy(place) for place in row.own_places(tuple(CROSSINGS[crossing][1]))]


def unmeasured_reasons(run):
    """The reason signoff gave for each row that a run left unmeasured, by row."""
    if not run.exists or not (run.folder / "sim.log").exists():
        return {}
    reasons = {}
    for line in (run.folder / "sim.log").read_text().splitlines():
        found = wire_margins.UNMEASURED.match(line.strip())
        if found:
            name, _, reason = found.groups()
            reasons[name] = wire_margins.shorten(reason)
    return reasons


def collect(config, runs):
    specs, _, _ = load_config(config)
    # rows that set their own passives are crossings already, judged in sign-off
    rows = [row for row in rows_of(specs) if row.bench in BENCHES
            and not {"res_scale", "cap_scale"} & set(row.at or {})]
    entries, loaded = [], {}
    for crossing in CROSSINGS:
        for bench in BENCHES:
            run = read_run(run_folder(runs, bench, crossing))
            loaded[(bench, crossing)] = run
            values = run_values(run)
            for row in rows:
                if row.bench != bench:
                    continue
                for place in row_places(row, values, crossing):
                    found = values.get((row.name, place))
                    if not run.exists:
                        figure = "unfinished" if run.folder.exists() else "not run"
                    elif found is None:
                        figure = "missing"
                    elif found[2] != "schematic":
                        raise RunError(f"{run.folder}: row {row.name} is from {found[2]!r}, not the schematic")
                    else:
                        figure = found[0]
                    entries.append({"crossing": crossing, "row": row, "place": place, "figure": figure,
                                    "run": run})
    return {"entries": entries, "runs": loaded}


def missed(entry):
    figure = entry["figure"]
    return not isinstance(figure, str) and entry["row"].margin(figure) < 0


def run_label(run, crossing):
    return f"{run.record['bench']} {crossing} {run.record['commit']}" if run.exists else "none"


def bench_notes(run):
    """The bench's own words on what it left out ("loop bench: ..." lines of its log), after a space."""
    logs = sorted((run.folder / "spec" / run.record["bench"]).glob("*/command.log"), key=lambda path: len(str(path)))
    if not logs:
        return ""
    prefix = f"{run.record['bench']} bench: "
    notes = [line[len(prefix):].strip() for line in logs[0].read_text().splitlines() if line.startswith(prefix)]
    return "".join(f" The bench reported: {note}." for note in notes)


def crossing_list(crossings):
    if len(crossings) == len(CROSSINGS):
        return "all five crossings"
    names = [f"``{crossing}``" for crossing in crossings]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def word_list(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def runs_sentence(runs):
    """Which benches ran at which crossings and commits, and which have no run here."""
    by_commit = {}
    for bench in BENCHES:
        for crossing in CROSSINGS:
            run = runs[(bench, crossing)]
            if run.exists:
                by_commit.setdefault(run.record["commit"], {}).setdefault(bench, []).append(crossing)
    parts = []
    for commit, benches in by_commit.items():
        groups = {}
        for bench, crossings in benches.items():
            groups.setdefault(tuple(crossings), []).append(bench)
        parts.append(f"of commit {commit}: " + word_list(
            f"the {word_list(names)} bench{'es' if len(names) > 1 else ''} at {crossing_list(crossings)}"
            for crossings, names in groups.items()))
    text = "The runs behind this copy are " + "; and ".join(parts) + "." if parts else "No run is behind this copy."
    absent = [bench for bench in BENCHES if not any(runs[(bench, crossing)].exists for crossing in CROSSINGS)]
    if absent:
        started = any(runs[(bench, crossing)].folder.exists() for bench in absent for crossing in CROSSINGS)
        text += (f" The {word_list(absent)} bench{'es have' if len(absent) > 1 else ' has'} no finished run here, "
                 f"so {'their' if len(absent) > 1 else 'its'} figures read "
                 + ("\"not run\" or \"unfinished\"." if started else "\"not run\"."))
    return text


def opening():
    return (
        "The sign-off corners pair slow devices with cold, low supply and high R and C, and fast devices "
        "with hot, high supply and low R and C. The specification allows every other pairing within "
        "0.7 V ±5 %, -40 to 125 °C and passives ±20 %. Before the corners count as closed, every block "
        "bench runs once at the five crossings below: the oscillator bench (osc), the detector and pump bench "
        "(pump), the output buffer bench (buffer), the model bench, the phase-domain loop fed from transistor "
        "runs of the blocks, and the standby bench of the whole core. The loop bench, the closed loop on "
        "transistors, runs once at the two passive crossings alone, because it is the longest bench by far. "
        "These runs are made by hand (``make crossings``) and are not part of CI. Every figure comes from the "
        "schematic, from a ``signoff sim`` run of its bench at the stated corner and settings, and names the "
        "run by bench, crossing and commit. The commit of a run is the last one that changed the circuits, "
        "the benches, the model, the logic or the sign-off configuration.")


def conditions():
    return (
        "The crossing's temperature replaces a row's own list of temperatures, so the oscillator and buffer "
        "rows, judged at -40 and 125 °C in sign-off, are judged once here, and ``relock`` runs at the "
        "crossing's temperature rather than at 125 °C. Rows that set their own R and C are passive crossings "
        "already, judged in sign-off, and are left out. The wire loads are at their schematic estimate, except "
        "in ``range_high_wire2x``, whose own settings double every wire load: the oscillator bench runs a "
        "second point at each crossing with ``wire_scale=2``, and that row is judged there. At the doubled "
        "load the bench simulates the two range ends alone, so the band overlap and every other bench were "
        "not run with doubled wires at the crossings (the sign-off corners with doubled wires are in \"Wire "
        "loads doubled\").")


def loop_start():
    return (
        "The loop bench runs here as sign-off runs it, started from an operating point, and every one of its "
        "rows is judged. Earlier copies started it from the preset (``LOOP_START=preset``), because its start "
        "deck found no operating point at ss -40 °C with R and C at -20 % before the output buffer's input "
        "was parked (design notes, \"Start deck's operating point with xin parked low\"). A run from the "
        "preset places no 100 ps start, so its model comparison rows are not measured.")


def row_name(row):
    return f"{row.name} (stretch)" if row.stretch else row.name


def figure_cell(figure):
    return figure if isinstance(figure, str) else number(figure)


def shortfalls(found, crossing):
    """What the section on missed rows says of one crossing."""
    entries = [entry for entry in found["entries"] if entry["crossing"] == crossing]
    table, absent = [], {}
    reasons = {}
    for entry in entries:
        row, figure, run = entry["row"], entry["figure"], entry["run"]
        place = f" {entry['place']}" if entry["place"] else ""
        if figure in ("not run", "unfinished"):
            absent.setdefault((row.bench, figure), []).append(f"``{row.name}``{place}")
            continue
        if figure == "missing":
            if run.folder not in reasons:
                reasons[run.folder] = unmeasured_reasons(run)
            why = reasons[run.folder].get(row.name) or run.failure or "the run gave no value for the row."
            why += bench_notes(run)
            table.append([f"``{row_name(row)}``{place}", row.limit_text(), "missing", "not measured: " + why,
                          run_label(run, crossing)])
        elif missed(entry):
            table.append([f"``{row_name(row)}``{place}", row.limit_text(), number(figure),
                          f"missed by {number(-row.margin(figure))} {row.unit}".rstrip(), run_label(run, crossing)])
    text = []
    for (bench, figure), names in absent.items():
        if figure == "unfinished":
            why = f"The {bench} run here had not ended when this copy was made"
        elif crossing not in SIMS[bench]:
            why = f"The {bench} bench is not run at this crossing"
        else:
            why = f"The {bench} bench has no run here"
        text.append(f"{why}, so these rows are not measured: {', '.join(names)}.")
    if not table and not text:
        return [f"At ``{crossing}`` ({ABOUT[crossing]}) every row was measured and none was missed.", ""]
    lines = [f"At ``{crossing}`` ({ABOUT[crossing]}):", ""]
    if table:
        lines += list_table(["Row", "Limit", "Figure", "Shortfall", "Run (schematic)"], table, [22, 12, 8, 40, 18])
        lines += [""]
    elif {bench for bench, _ in absent} != {entry["row"].bench for entry in entries}:
        lines += ["Every row of the runs here was measured and none was missed.", ""]
    if text:
        lines += [" ".join(text), ""]
    return lines


def render(found, generator="scripts/crossings.py"):
    title = "Crossings of the block benches"
    text = [f".. Generated by {generator}. Edit the script, not this file.", "", title, "=" * len(title), ""]
    text += [opening(), "", conditions(), "", loop_start(), "", runs_sentence(found["runs"]), ""]

    settings = []
    for name, (corner, values) in CROSSINGS.items():
        settings.append([f"``{name}``", ABOUT[name], corner, f"{values['vdd']:g}", f"{values['temp']:g}",
                         f"{values['res_scale']:g}", f"{values['cap_scale']:g}"])
    text += ["Crossings", "---------", ""]
    text += list_table(["Crossing", "Pairing", "Devices", "vdd (V)", "temp (°C)", "res_scale", "cap_scale"],
                       settings, [16, 30, 8, 8, 8, 8, 8]) + [""]

    # rows
    lines = []
    for entry in found["entries"]:
        row, run, figure = entry["row"], entry["run"], entry["figure"]
        margin = "" if isinstance(figure, str) else signed(row.margin(figure))
        place = f" {entry['place']}" if entry["place"] else ""
        lines.append([f"``{entry['crossing']}``{place}", f"``{row_name(row)}``", row.limit_text(),
                      figure_cell(figure), margin, run_label(run, entry["crossing"])])
    text += ["Figures", "-------", "",
             "The margin is the distance to the limit, positive when the row is met. A figure marked missing "
             "comes from a run that exists but gave no value for the row, \"unfinished\" means that the run "
             "had not ended when this copy was made, and \"not run\" means that there is no run of the bench "
             "at that crossing.", ""]
    text += list_table(["Crossing", "Row", "Limit", "Figure", "Margin", "Run (schematic)"], lines,
                       [20, 22, 12, 10, 10, 18]) + [""]

    # shortfalls
    named = [entry["row"] for entry in found["entries"] if entry["row"].corners]
    own_corners = ""
    if named:
        rows = ", ".join(dict.fromkeys(f"``{row.name}``" for row in named))
        corners = word_list(sorted({corner for row in named for corner in row.corners}))
        own_corners = f", and rows that name their own corners ({rows}) are judged at {corners} alone"
    text += ["Rows missed or not measured", "---------------------------", "",
             "A row is missed when its figure is beyond its limit. Stretch rows gate nothing in sign-off"
             f"{own_corners}. Such rows are listed here all the same.", ""]
    for crossing in CROSSINGS:
        text += shortfalls(found, crossing)

    # explaining figures
    for bench in BENCHES:
        names = EXPLAINING[bench]
        lines = []
        for crossing in CROSSINGS:
            run = found["runs"][(bench, crossing)]
            figures = wire_margins.bench_figures(run, names)
            if figures:
                lines.append([f"``{crossing}``"] + [number(figures[name]) if name in figures else "missing"
                                                     for name in names])
        if lines:
            text += [f"Other figures of the {BENCH_NAMES[bench]} at the crossings, from the same runs:", ""]
            text += list_table(["Crossing"] + [f"``{name}``" for name in names], lines,
                               [16] + [10] * len(names)) + [""]

    stopped = [[f"``{crossing}``", bench, run.record["commit"], run.failure + bench_notes(run)]
               for (bench, crossing), run in found["runs"].items() if run.exists and run.failure]
    if stopped:
        text += ["Runs that stopped or left rows unmeasured", "-----------------------------------------", "",
                 "Each of these runs is given as signoff recorded it, with the bench's own notes.", ""]
        text += list_table(["Crossing", "Bench", "Commit", "What signoff reported"], stopped, [16, 8, 8, 60])
        text += [""]

    unfinished = [f"{bench} at ``{crossing}``" for (bench, crossing), run in found["runs"].items()
                  if not run.exists and run.folder.exists()]
    if unfinished:
        text += ["Started but not ended when this copy was made: " + ", ".join(unfinished) + ".", ""]
    missing = [f"{bench} at ``{crossing}``" for (bench, crossing), run in found["runs"].items()
               if not run.exists and not run.folder.exists() and crossing in SIMS[bench]]
    if missing:
        text += ["Not run yet: " + ", ".join(missing) + ".", ""]

    cpu = [[f"``{crossing}``", bench, run.record["commit"], f"{run.record['cpu_s']:.0f}",
            "no" if run.failure else "yes"]
           for (bench, crossing), run in found["runs"].items() if run.exists]
    if cpu:
        text += ["CPU time", "--------", "",
                 "CPU time of each run, every ngspice and Python process of the sim included.", ""]
        text += list_table(["Crossing", "Bench", "Commit", "CPU (s)", "Every row measured"], cpu,
                           [16, 8, 8, 8, 10])
        text += [""]
    return "\n".join(text).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--runs", default="build/crossings")
    sub = parser.add_subparsers(dest="action", required=True)
    run = sub.add_parser("run")
    run.add_argument("--bench", required=True, choices=BENCHES)
    run.add_argument("--crossing", required=True, choices=sorted(CROSSINGS))
    sims = sub.add_parser("sims")
    sims.add_argument("--bench", action="append", choices=BENCHES, help="only these benches (repeat)")
    report = sub.add_parser("report")
    report.add_argument("--output", default="doc/crossings.rst")
    args = parser.parse_args(argv)

    if args.action == "run":
        corner, settings = CROSSINGS[args.crossing]
        return run_sim(args.config, args.bench, corner, settings, run_folder(args.runs, args.bench, args.crossing))
    if args.action == "sims":
        # one at a time; a run that stops leaves its record for the report
        for crossing, (corner, settings) in CROSSINGS.items():
            for bench in args.bench or BENCHES:
                if crossing in SIMS[bench]:
                    run_sim(args.config, bench, corner, settings, run_folder(args.runs, bench, crossing))
        return 0
    try:
        text = render(collect(args.config, args.runs))
    except (RunError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
