#!/usr/bin/env python3
"""Runs and stalls of the decks in which the ring starts from its cut state, written to doc/wake_counts.rst.

python3 scripts/wake_counts.py sims [--out FOLDER] [--option NAME ...] [--deck NAME ...] [--condition NAME ...]
python3 scripts/wake_counts.py report [--out FOLDER]
"""
import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import standby  # noqa: E402
from pllbench import measure  # noqa: E402
from pllbench.spice import Corner, SimulationError, log_problems, spiceinit, write_once  # noqa: E402

WORK = ROOT / "build" / "wake_counts"
RESULTS = WORK / "results.jsonl"
PRESETS = WORK / "presets.json"
DOCUMENT = ROOT / "doc" / "wake_counts.rst"

PERIOD = 1 / loop.REFERENCE_HZ
# Each deck is cut 16 ns after the ring's start (or its wake), which is about 80 cycles of the ring at
# 5 GHz and holds every stall recorded so far (24.77 and 25.0 ns in start decks whose ring starts at 24 ns).
AFTER_WAKE_S = 16e-9
# three ngspice runs at a time, one thread each
WORKERS = 3
TIMEOUT_S = 3600

# label: corner of the locked limits and the parameters moved from it
CONDITIONS = {
    "tt -40 C": ("tt", {"temp": -40}),
    "tt 125 C": ("tt", {"temp": 125}),
    "ss -40 C": ("ss", {"temp": -40}),
    "ss 125 C": ("ss", {"temp": 125}),
    "ff -40 C": ("ff", {"temp": -40}),
    "ff 125 C": ("ff", {"temp": 125}),
    "ss R C 0.8 -40 C": ("ss", {"temp": -40, "res_scale": 0.8, "cap_scale": 0.8}),
    "ss R C 0.8 125 C": ("ss", {"temp": 125, "res_scale": 0.8, "cap_scale": 0.8}),
    "ff R C 1.2 -40 C": ("ff", {"temp": -40, "res_scale": 1.2, "cap_scale": 1.2}),
    "ff R C 1.2 125 C": ("ff", {"temp": 125, "res_scale": 1.2, "cap_scale": 1.2}),
}

# name: maximum step and the extra .options words
OPTIONS = {
    "4 ps": ("4p", ""),
    "4 ps, chgtol=1e-16": ("4p", "chgtol=1e-16"),
    "2 ps": ("2p", ""),
}

DECKS = ("start", "loop", "standby", "wake")

# the wake deck sleeps this many cycles after its first start and wakes after this many in standby
SLEEP_AFTER_CYCLES = 2
STANDBY_CYCLES = 1


def use_folder(folder):
    """Keep the runs, presets and results under folder instead of build/wake_counts."""
    global WORK, RESULTS, PRESETS
    WORK = Path(folder).resolve()
    RESULTS = WORK / "results.jsonl"
    PRESETS = WORK / "presets.json"


def start_of(deck):
    """How a deck starts: the start and loop decks as the loop bench does (LOOP_START), the core decks of the
    standby bench always from the preset."""
    return "preset" if deck in ("standby", "wake") or loop.FROM_PRESET else "operating point"


def slug(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise SimulationError("no git commit to record")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "bench"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return found.stdout.strip() + ("+" if dirty else "")


def corner_of(label, folder):
    name, overrides = CONDITIONS[label]
    return Corner.from_limits(ROOT, name, overrides, folder, label=label)


# deck text

def with_step(text, step):
    """The deck with the maximum step of its one .tran line replaced."""
    text, count = re.subn(r"^(\.tran 1p \S+ 0) \S+((?: uic)?)$",
                          lambda match: f"{match.group(1)} {step}{match.group(2)}", text, flags=re.M)
    if count != 1:
        raise SimulationError(f"{count} .tran lines with a maximum step, not one")
    return text


def with_options(text, extra):
    if not extra:
        return text
    text, count = re.subn(r"^(\.options .*)$", lambda match: f"{match.group(1)} {extra}", text, flags=re.M)
    if count != 1:
        raise SimulationError(f"{count} .options lines, not one")
    return text


def saving(text, vectors):
    """The deck with vectors added to its save and wrdata lines."""
    for keyword in ("save", "wrdata"):
        text, count = re.subn(rf"^({keyword} .*)$", lambda match: match.group(1) + " " + " ".join(vectors),
                              text, flags=re.M)
        if count != 1:
            raise SimulationError(f"{count} {keyword} lines, not one")
    return text


# decks, each cut AFTER_WAKE_S after the ring's start

def osc_en_time(writes):
    """The logic raises osc_en on the reference edge after CTRL's write, 1.5 cycles after that write."""
    return loop.osc_edge_of(writes) * PERIOD + loop.LOGIC_DELAY_S


def blocks_of(preset):
    """The block figures that the deck builders read, from a stored preset."""
    return {"range_code": preset["range"], "band_code": preset["band"], "icp_code": preset["icp_code"],
            "vctrl_v": preset["vctrl"], "bias_v": preset["bias"]}


def start_run(corner, preset, folder):
    blocks = blocks_of(preset)
    writes = loop.register_writes(preset["range"], preset["band"])
    osc_en_at = osc_en_time(writes)
    stop = osc_en_at + AFTER_WAKE_S
    release = osc_en_at + loop.START_CYCLES * PERIOD
    loop.start_controls(folder / "controls.txt", blocks, PERIOD, osc_en_at, release)
    deck = loop.start_deck(corner, ROOT / "spice" / "pll.sp", (folder / "controls.txt").resolve(), stop,
                           preset["vctrl"], preset["bias"], loop.hold_release(loop.osc_edge_of(writes), PERIOD))
    return deck, stop, [osc_en_at], "start.txt", "v(xpll.osc)"


def loop_run(corner, preset, folder):
    library = (ROOT / loop.COSIM_LIBRARY).resolve()
    if not library.is_file():
        raise SimulationError(f"missing {library}: run 'make cosim' first")
    writes = loop.register_writes(preset["range"], preset["band"])
    loop.stimulus(folder / "registers.txt", writes, PERIOD)
    osc_en_at = osc_en_time(writes)
    stop = osc_en_at + AFTER_WAKE_S
    cycles = int(stop / PERIOD) + 1
    deck = loop.loop_deck(corner, library, folder / "registers.txt", stop, preset["vctrl"], cycles,
                          ROOT / "spice" / "pll.sp", loop.LOOP_STEP, bias=preset["bias"],
                          release=loop.hold_release(loop.osc_edge_of(writes), PERIOD))
    return saving(deck, ["v(xpll.osc)"]), stop, [osc_en_at], "loop.txt", "v(xpll.osc)"


def core_run(corner, preset, folder, wake):
    """The standby bench's deck up to the ring's start, or with wake, through a short standby and the wake."""
    library = (ROOT / loop.COSIM_LIBRARY).resolve()
    if not library.is_file():
        raise SimulationError(f"missing {library}: run 'make cosim' first")
    writes = loop.register_writes(preset["range"], preset["band"])
    osc_en_at = osc_en_time(writes)
    events, starts = [], [osc_en_at]
    stop = osc_en_at + AFTER_WAKE_S
    if wake:
        # sleep and its release on falling reference edges; each crosses two flops before the logic acts
        sleep_s = (round(osc_en_at / PERIOD) + SLEEP_AFTER_CYCLES + 0.5) * PERIOD
        wake_s = sleep_s + (3 + STANDBY_CYCLES) * PERIOD
        events = [(sleep_s, 1), (wake_s, 0)]
        starts.append(wake_s + 2.5 * PERIOD)
        stop = starts[-1] + AFTER_WAKE_S
    standby.sleep_stimulus(folder / "registers.txt", writes, PERIOD, events)
    saved = ["v(osc_en)", "v(xpll.osc)"]
    deck = standby.core_deck(corner, library, folder / "registers.txt", stop, blocks_of(preset), saved,
                             "core.txt")
    return deck, stop, starts, "core.txt", "v(xpll.osc)"


BUILDERS = {
    "start": start_run,
    "loop": loop_run,
    "standby": lambda corner, preset, folder: core_run(corner, preset, folder, wake=False),
    "wake": lambda corner, preset, folder: core_run(corner, preset, folder, wake=True),
}


# outcome of one run

STALL = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)
STALL_NODE = re.compile(r"trouble with node \"?([^\"\s]+)\"?", re.I)
NO_OPERATING_POINT = re.compile(r"operating point could not be simulated|transient op failed", re.I)
OUTCOMES = ("ran", "stalled", "no OP", "failed")


def outcome(log_path, stop):
    """ran, stalled ("timestep too small" in the transient, or a transient that ended before stop), no OP
    (gmin and source stepping and the transient operating point all failed) or failed (any other error).

    A missing or empty log is an error, never a run.
    """
    log_path = Path(log_path)
    if not log_path.is_file():
        raise SimulationError(f"missing log {log_path}")
    text = log_path.read_text(errors="replace")
    if not text.strip():
        raise SimulationError(f"empty log {log_path}")
    ends = re.findall(r"^\s*sim_end\s*=\s*([-+0-9.eE]+)\s*$", text, flags=re.M)
    end = float(ends[-1]) if ends else None
    stall = STALL.search(text)
    if stall:
        line = first_line(text, STALL)
        node = STALL_NODE.search(line)
        return {"outcome": "stalled", "end_s": float(stall.group(1)), "reason": line,
                "node": node.group(1) if node else ""}
    problems = log_problems(text)
    if NO_OPERATING_POINT.search(text):
        return {"outcome": "no OP", "end_s": end, "reason": first_line(text, NO_OPERATING_POINT)}
    if problems:
        return {"outcome": "failed", "end_s": end, "reason": problems[0].strip()}
    if end is None or end < 0.999 * stop:
        return {"outcome": "stalled", "end_s": end, "reason": "the transient ended before its stop time"}
    return {"outcome": "ran", "end_s": end, "reason": ""}


def first_line(text, pattern):
    for line in text.splitlines():
        if pattern.search(line):
            return line.strip()
    return ""


def ring_started(table_path, vdd, starts, node):
    """Fail unless osc_en rises once for each start (where it is saved) and the ring then makes at least
    4 rises within 2 ns."""
    table = measure.read_table(table_path)
    if "v(osc_en)" in table:
        found = measure.crossings(table["time"], table["v(osc_en)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
        if found.size != len(starts):
            raise measure.MeasureError(f"osc_en rises {found.size} times, not {len(starts)}")
        starts = list(found)
    rises = measure.crossings(table["time"], table[node], vdd / 2, "rise", hysteresis=0.1 * vdd)
    for start in starts:
        count = int(((rises > start) & (rises < start + 2e-9)).sum())
        if count < 4:
            raise measure.MeasureError(f"the ring made {count} rises in the 2 ns after {start * 1e9:.2f} ns")


def run_ngspice(folder, name, timeout_s=TIMEOUT_S):
    write_once(folder / ".spiceinit", spiceinit())
    wall = time.time()
    with open(folder / f"{name}.log", "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout_s, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    return usage.ru_utime + usage.ru_stime, time.time() - wall


def one_run(option, deck, label, preset):
    step, extra = OPTIONS[option]
    folder = WORK / commit().rstrip("+") / slug(option) / deck / slug(label)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner_of(label, folder)
    text, stop, starts, table, node = BUILDERS[deck](corner, preset, folder)
    text = with_options(with_step(text, step), extra)
    (folder / f"{deck}.sp").write_text(text)
    cpu_s, wall_s = run_ngspice(folder, deck)
    result = outcome(folder / f"{deck}.log", stop)
    if result["outcome"] == "ran":
        try:
            ring_started(folder / table, corner.vdd, starts, node)
        except (measure.MeasureError, KeyError, OSError) as error:
            result = {"outcome": "failed", "end_s": result["end_s"], "reason": str(error)}
    result.update({"option": option, "deck": deck, "condition": label, "start": start_of(deck), "stop_s": stop,
                   "starts_s": starts, "cpu_s": round(cpu_s, 1), "wall_s": round(wall_s, 1),
                   "preset": preset, "commit": commit()})
    return result


# presets

def search_preset(label):
    """The logic's band search and preset at a condition, from the loop bench's block runs, with the bias
    levels that the decks start from."""
    folder = WORK / "presets" / slug(label)
    corner = corner_of(label, folder)
    blocks = loop.block_figures(corner)
    return {"range": blocks["range_code"], "band": blocks["band_code"], "vctrl": round(blocks["vctrl_v"], 6),
            "icp_code": blocks["icp_code"], "bias": blocks["bias_v"],
            "cpu_s": round(sum(blocks["runs"].cpu_s.values()), 1), "ring_runs": len(blocks["runs"].cpu_s)}


def bias_of(label, preset, workers):
    """The bias levels of a preset found before the decks took them, from one ring run at the preset."""
    folder = WORK / "presets" / slug(label)
    runs = loop.BlockRuns(corner_of(label, folder), preset["icp_code"], workers=workers)
    return runs.bias_levels(preset["range"], preset["band"], preset["vctrl"])


def presets(labels, workers=WORKERS):
    """Stored presets of the labels, each found once; a label whose preset fails maps to its error."""
    known = json.loads(PRESETS.read_text()) if PRESETS.is_file() else {}
    found = {}
    for label in labels:
        try:
            if label not in known:
                # the loop bench's block runs in one pool, one condition after another
                class Runs(loop.BlockRuns):
                    def __init__(self, corner, icp_code):
                        super().__init__(corner, icp_code, workers=workers)
                original, loop.BlockRuns = loop.BlockRuns, Runs
                try:
                    known[label] = search_preset(label)
                finally:
                    loop.BlockRuns = original
            elif "bias" not in known[label]:
                known[label]["bias"] = bias_of(label, known[label], workers)
            found[label] = known[label]
        except (SimulationError, measure.MeasureError) as error:
            found[label] = {"error": str(error)}
        PRESETS.parent.mkdir(parents=True, exist_ok=True)
        PRESETS.write_text(json.dumps(known, indent=1) + "\n")
    return found


def sims(options, decks, labels, workers=WORKERS):
    found = presets(labels, workers)
    jobs = [(option, deck, label) for option in options for deck in decks for label in labels]
    lock = threading.Lock()

    def job(item):
        option, deck, label = item
        try:
            if "error" in found[label]:
                raise SimulationError(f"no preset: {found[label]['error']}")
            result = one_run(option, deck, label, found[label])
        except (SimulationError, measure.MeasureError, OSError) as error:
            result = {"option": option, "deck": deck, "condition": label, "outcome": "failed",
                      "reason": str(error), "cpu_s": 0.0, "commit": commit()}
        with lock:
            with open(RESULTS, "a") as handle:
                handle.write(json.dumps(result) + "\n")
        print(f"{option} | {deck} | {label}: {result['outcome']} {result.get('end_s')} "
              f"({result['cpu_s']} s) {result.get('reason', '')}", flush=True)
        return result

    WORK.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(job, jobs))


# report

def read_results(path=None):
    path = Path(path or RESULTS)
    if not path.is_file():
        raise SimulationError(f"missing {path}: run the sims first")
    rows = [json.loads(line) for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise SimulationError(f"no runs in {path}")
    # a later run of the same commit, option, deck and condition replaces an earlier one
    latest = {}
    for row in rows:
        # runs recorded before the no OP outcome existed
        if row["outcome"] == "failed" and NO_OPERATING_POINT.search(row.get("reason", "")):
            row["outcome"] = "no OP"
        latest[(row["commit"], row["option"], row["deck"], row["condition"])] = row
    return list(latest.values())


def counts(rows):
    """Runs, stalls, runs without an operating point, failures and CPU for each commit, option and deck."""
    table = {}
    for row in rows:
        entry = table.setdefault((row["commit"], row["option"], row["deck"]),
                                 {"runs": 0, "ran": 0, "stalled": 0, "no OP": 0, "failed": 0, "cpu_s": 0.0,
                                  "start": row.get("start", "")})
        if row["outcome"] not in OUTCOMES:
            raise SimulationError(f"unknown outcome {row['outcome']!r}")
        entry["runs"] += 1
        entry[row["outcome"]] += 1
        entry["cpu_s"] += float(row.get("cpu_s", 0.0))
    return table


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def report(path=None, document=DOCUMENT):
    rows = read_results(path)
    table = counts(rows)
    first_seen = {}
    for row in rows:
        first_seen.setdefault(row["commit"], len(first_seen))

    def commit_order(commit):
        return first_seen[commit]

    lines = [".. Generated by scripts/wake_counts.py (make wake-counts). Edit the script, not this file.", "",
             "Wake counts", "===========", "",
             "Every deck in which the ring starts from its cut state is run once at each condition below, cut "
             f"{AFTER_WAKE_S * 1e9:.0f} ns after the ring's start (the wake deck after its wake), and counted as "
             "run, stalled (\"timestep too small\" or a transient that ended before its stop time), without "
             "an operating point (no OP) or failed (any other error, or a ring that did not start). The decks are built by the benches' own "
             "builders. The start and loop decks come from the loop bench and start as it does, the standby "
             "and wake decks from the standby bench's core deck, which starts from the preset. The wake deck "
             "enters standby 24 ns after the ring's first start and wakes after three reference cycles there. "
             "The range, band and preset of each condition come from the logic's band search on the loop "
             "bench's block runs there, and the bias levels that the decks start from from one ring run at the "
             "preset. Every figure is from the schematic.", "",
             "Counts", "------", ""]
    counted = []
    for (commit, option, deck), entry in sorted(table.items(), key=lambda item: (
            commit_order(item[0][0]), list(OPTIONS).index(item[0][1]), DECKS.index(item[0][2]))):
        counted.append([commit, option, deck, entry["start"], entry["runs"], entry["ran"], entry["stalled"],
                        entry["no OP"], entry["failed"], f"{entry['cpu_s'] / entry['runs']:.0f}"])
    lines += list_table(["Commit", "Step control", "Deck", "Start", "Runs", "Ran", "Stalled", "No OP", "Failed",
                         "CPU a run (s)"], counted)
    lines += ["Runs", "----", ""]
    order = {label: index for index, label in enumerate(CONDITIONS)}
    listed = []
    for row in sorted(rows, key=lambda row: (commit_order(row["commit"]), list(OPTIONS).index(row["option"]),
                                             DECKS.index(row["deck"]), order.get(row["condition"], 99))):
        preset = row.get("preset") or {}
        shown = (f"range {preset['range']:02b}, band {preset['band']}, {preset['vctrl']:.4f} V"
                 if "range" in preset else "")
        end = f"{row['end_s'] * 1e9:.3f}" if row.get("end_s") is not None else ""
        outcome_text = row["outcome"]
        if row["outcome"] in ("failed", "no OP") or (row["outcome"] == "stalled" and not row.get("node")):
            outcome_text += f" ({row.get('reason', '')})"
        listed.append([row["commit"], row["option"], row["deck"], row["condition"], shown, outcome_text, end,
                       row.get("node", ""), f"{row['cpu_s']:.0f}"])
    lines += list_table(["Commit", "Step control", "Deck", "Condition", "Preset", "Outcome", "Ended (ns)",
                         "Stall node", "CPU (s)"], listed)
    Path(document).write_text("\n".join(lines))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=("sims", "report"))
    parser.add_argument("--option", action="append", choices=list(OPTIONS))
    parser.add_argument("--deck", action="append", choices=list(DECKS))
    parser.add_argument("--condition", action="append", choices=list(CONDITIONS))
    parser.add_argument("--workers", type=int, choices=(1, 2, 3), default=WORKERS)
    parser.add_argument("--out", type=Path, help="folder of the runs and results (build/wake_counts)")
    arguments = parser.parse_args()
    if arguments.out:
        use_folder(arguments.out)
    if arguments.what == "sims":
        sims(arguments.option or ["4 ps"], arguments.deck or list(DECKS), arguments.condition or list(CONDITIONS),
             arguments.workers)
    else:
        for (commit, option, deck), entry in report().items():
            print(f"{commit} | {option} | {deck}: {entry}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"wake counts failed: {error}", file=sys.stderr)
        sys.exit(1)
