#!/usr/bin/env python3
"""Run a command and print, once a minute, how far each ngspice run under a folder has come."""
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

REFERENCE = re.compile(r"Reference value\s*:\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")
TRAN = re.compile(r"^\s*\.tran\s+(\S+)\s+(\S+)", re.I | re.M)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TAIL_BYTES = 4096


def spice_number(text):
    """A SPICE number with an optional scale letter (4p, 5.6e-07, 1n)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)[a-zA-Z]*", text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


def stop_time(deck_text):
    """Stop time of a deck's .tran line."""
    match = TRAN.search(deck_text)
    if not match:
        raise ValueError("the deck has no .tran line")
    return spice_number(match.group(2))


def simulated_time(log_tail):
    """Last reference value that ngspice printed, the transient's present time."""
    found = REFERENCE.findall(log_tail)
    if not found:
        raise ValueError("no reference value in the log yet")
    return float(found[-1])


def read_tail(path, size=TAIL_BYTES):
    with open(path, "rb") as handle:
        handle.seek(0, 2)
        handle.seek(max(0, handle.tell() - size))
        return handle.read().decode(errors="replace")


def progress_lines(folder, since):
    """One line for each deck under folder whose log changed since the last report."""
    lines = []
    for log in sorted(Path(folder).rglob("*.log")):
        deck = log.with_suffix(".sp")
        if not deck.is_file() or log.stat().st_mtime < since:
            continue
        name = log.relative_to(folder).with_suffix("")
        text = deck.read_text(errors="replace")
        if not TRAN.search(text):
            continue
        try:
            stop = stop_time(text)
            tail = read_tail(log)
            if "sim_end" in tail:
                continue
            present = simulated_time(tail)
        except (OSError, ValueError) as error:
            lines.append(f"{name}: {error}")
            continue
        lines.append(f"{name}: {present * 1e9:.2f} of {stop * 1e9:.2f} ns ({100 * present / stop:.0f} %)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path("build"), help="where the runs' decks and logs are")
    parser.add_argument("--every", type=float, default=60.0, help="seconds between reports")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    arguments = parser.parse_args(argv)
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if not command:
        parser.error("no command given")

    start = time.time()
    process = subprocess.Popen(command)
    last = start
    while True:
        try:
            return process.wait(timeout=arguments.every)
        except subprocess.TimeoutExpired:
            pass
        now = time.time()
        minutes = (now - start) / 60
        lines = progress_lines(arguments.folder, last) if arguments.folder.is_dir() else []
        last = now
        if not lines:
            lines = ["no ngspice run has written since the last report"]
        for line in lines:
            print(f"[{minutes:5.1f} min] {line}", file=sys.stderr, flush=True)


if __name__ == "__main__":
    sys.exit(main())
