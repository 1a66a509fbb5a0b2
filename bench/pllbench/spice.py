"""Running ngspice decks for the command benches, one thread a run."""
import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

def spiceinit():
    """One thread a run, and the kit's compiled BSIM-CMG model."""
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set, so the kit's device model can't be found")
    model = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not model.is_file():
        raise SimulationError(f"missing {model}")
    return f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=15\nosdi {model}\n"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(?:(?:from|at)=.*)?$")


# A meas that finds no crossing leaves its vector as it was, and every deck checks its values
FAILED_MEAS = re.compile(r"^\s*meas\s+tran\s+\w+\s+.*\bfailed!\s*$", re.I)
STEPPING_WARNING = re.compile(r"^\s*Warning:\s+(dynamic gmin|true gmin|source) stepping failed\s*$", re.I)


class SimulationError(RuntimeError):
    def __init__(self, message, cpu_s=None):
        super().__init__(message)
        self.cpu_s = cpu_s


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path
    root: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: missing " + ", ".join(missing))
        corner = cls(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                     temp=float(os.environ["SIGNOFF_TEMP"]), header=Path(os.environ["SIGNOFF_HEADER"]),
                     netlist=Path(os.environ["SIGNOFF_NETLIST"]), workdir=Path(os.environ["SIGNOFF_DIR"]),
                     root=Path.cwd())
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        return corner

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"

    @classmethod
    def from_limits(cls, root, name, overrides, folder, label=None):
        """A corner of the locked limits with some of its parameters moved, written as signoff writes one
        for a bench: a header with the kit's models and the corner's parameters, and the listed cells."""
        import tomllib

        root, folder = Path(root), Path(folder)
        limits = tomllib.loads((root / "signoff" / "pll.limits.toml").read_text())
        rows = [row for row in limits["corner"] if row["name"] == name]
        if len(rows) != 1:
            raise SimulationError(f"corner {name} is not in the limits")
        row = rows[0]
        params = dict(row["params"])
        moved = dict(overrides)
        vdd = float(moved.pop("vdd", row["vdd"]))
        temp = float(moved.pop("temp", row["temp"]))
        unknown = set(moved) - set(params)
        if unknown:
            raise SimulationError("unknown corner parameters " + ", ".join(sorted(unknown)))
        params.update(moved)
        if not os.environ.get("PDK_ROOT"):
            raise SimulationError("PDK_ROOT is not set")
        models = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / f"7nm_{row['process'].upper()}.pm"
        if not models.is_file():
            raise SimulationError(f"missing {models}")

        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        lines = [f"* {label or name}", f".include {models}", ".option seed=1", f".temp {temp:g}",
                 f".param vdd={vdd:g}"] + [f".param {key}={value}" for key, value in params.items()]
        header.write_text("\n".join(lines) + "\n")
        config = tomllib.loads((root / "signoff" / "pll.toml").read_text())
        netlist = folder / "cells.spice"
        netlist.write_text("".join((root / cell["schematic"]).read_text() + "\n" for cell in config["cell"]))
        return cls(name=label or name, vdd=vdd, temp=temp, header=header, netlist=netlist, workdir=folder,
                   root=root)


def figures(log_text):
    """Every 'name = number' line of a log, the last value of each name."""
    values = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def log_problems(log_text):
    """Lines of an ngspice log that void the run."""
    # A gmin or source stepping that fails is only a warning when a later method finds the operating
    # point, and a failure of them all still ends in an error line.
    return [line for line in log_text.splitlines()
            if re.search(r"\berror\b|timestep too small|aborted|failed|no convergence", line, re.I)
            and "measure" not in line.lower() and not STEPPING_WARNING.match(line)
            and not FAILED_MEAS.match(line)]


def write_once(path, text):
    """Write path whole through a rename, and only when it differs.

    Runs share a folder's .spiceinit, and an ngspice that starts while another thread truncates and
    rewrites it in place reads no osdi line and loses every device model.
    """
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return
    temporary = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


# kept runs

STORE_FORMAT = 1
ROOT = Path(__file__).resolve().parents[2]
INCLUDE = re.compile(r"""^\s*\.(include|inc|lib)\s+("[^"]*"|'[^']*'|\S+)\s*(\S*)""", re.I)
QUOTED = re.compile(r'(\w+)\s*=\s*"([^"]*)"')
NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])")
# control commands that write files under names of their own, or read or run what the key can't see
UNKEPT_COMMANDS = {"wrs2p", "wrnodev", "hardcopy", "gnuplot", "shell", "source", "load", "edit", "codemodel",
                   "osdi", "pre_osdi", "cd", "setcs", "fft_save", "spec_save"}
EXPRESSION_COMMANDS = {"if", "else", "elseif", "while", "dowhile", "repeat", "let", "end", "meas", "measure"}

_version = {}
_version_lock = threading.Lock()


class NotKept(Exception):
    """A deck that reads or writes something the run store can't key or restore."""


def store_folder():
    return Path(os.environ.get("SPICE_RUN_STORE") or ROOT / "build" / "spice_runs")


def ngspice_version():
    with _version_lock:
        if "text" not in _version:
            done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
            text = done.stdout.strip()
            if done.returncode != 0 or "ngspice" not in text.lower():
                raise NotKept("ngspice -v gave no version")
            _version["text"] = text
        return _version["text"]


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def _find(word, folders):
    path = Path(word.strip("\"'"))
    for candidate in [path] if path.is_absolute() else [folder / path for folder in folders]:
        if candidate.is_file():
            return candidate
    raise NotKept(f"no file {word}")


def _expanded(text, folders, title, depth=0):
    """Lines of a deck with every included file written in place and every comment line left out."""
    if depth > 20:
        raise NotKept("includes nest more than 20 deep")
    lines = []
    for number, line in enumerate(text.splitlines()):
        stripped = line.strip()
        if title and number == 0:
            lines.append(stripped)
            continue
        if not stripped or stripped.startswith("*"):
            continue
        match = INCLUDE.match(line)
        # a one-word .lib inside a library opens a section and reads nothing
        if match and (match[1].lower() != "lib" or match[3]):
            path = _find(match[2], folders)
            if match[3]:
                lines.append(f".lib section {match[3]}")
            lines += _expanded(path.read_text(errors="replace"), [path.parent] + folders, False, depth + 1)
            continue
        word = stripped.split()[0].lower()
        if word == ".model":
            # d_source input files and the d_cosim library by their contents
            line = QUOTED.sub(lambda found: f'{found[1]}="sha256:{file_digest(_find(found[2], folders))}"', line)
        elif word in (".temp", ".param", ".option", ".options"):
            # signoff writes the corner's temperature as 125 or 125.0, which ngspice reads alike
            line = NUMBER.sub(lambda found: repr(float(found[0])), line)
        lines.append(line.rstrip())
    return lines


def _cards(lines):
    cards = []
    for line in lines:
        stripped = line.lstrip()
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:].strip()
        else:
            cards.append(line)
    return cards


def _instance_of(card):
    words = re.sub(r"\s*=\s*", "=", card).split()[1:]
    lowered = [word.lower() for word in words]
    if "params:" in lowered:
        words = words[:lowered.index("params:")]
    words = [word for word in words if "=" not in word]
    return words[-1].lower() if words else None


def _used_subcircuits(cards):
    """The title, the top-level cards and the subcircuits that are instantiated, in order of name, or None.

    Benches hold different cell lists and a cell that no instance reaches changes nothing, so it is left
    out of the key. Anything unusual (a name defined twice, a nested definition, an unknown instance)
    keeps every card as it stands.
    """
    top, blocks, block, control = [], {}, None, False
    for card in cards[1:]:
        words = card.split()
        first = words[0].lower() if words else ""
        if block is None and first == ".control":
            control = True
        if control:
            top.append(card)
            control = first != ".endc"
            continue
        if first == ".subckt":
            if block is not None or len(words) < 2 or words[1].lower() in blocks:
                return None
            block = blocks[words[1].lower()] = [card]
        elif first == ".ends":
            if block is None:
                return None
            block.append(card)
            block = None
        else:
            (top if block is None else block).append(card)
    if block is not None:
        return None

    wanted = [_instance_of(card) for card in top if card[:1].lower() == "x"]
    used = set()
    while wanted:
        name = wanted.pop()
        if name not in blocks:
            return None
        if name not in used:
            used.add(name)
            wanted += [_instance_of(card) for card in blocks[name][1:] if card[:1].lower() == "x"]
    return cards[:1] + top + [card for name in sorted(used) for card in blocks[name]]


def _outputs(cards):
    """Files that the deck's control section writes, by their names in workdir."""
    outputs, control = [], False
    for card in cards:
        words = card.split()
        first = words[0].lower() if words else ""
        if first in (".control", ".endc"):
            control = first == ".control"
        elif control and first in ("wrdata", "write"):
            if len(words) < 2 or Path(words[1]).is_absolute() or ".." in Path(words[1]).parts:
                raise NotKept(f"{first} writes where it can't be restored by name")
            outputs.append(words[1])
        elif control and first in UNKEPT_COMMANDS:
            raise NotKept(f"the deck runs {first}")
        elif control and ">" in card and first not in EXPRESSION_COMMANDS:
            raise NotKept("the deck redirects a command's output to a file")
    return outputs


def run_key(text, workdir):
    """Hash of everything that decides a run, and the files that it writes."""
    init = spiceinit()
    cards = _cards(_expanded(text, [Path(workdir).resolve()], True))
    outputs = _outputs(cards)
    cards = _used_subcircuits(cards) or cards
    parts = [f"run store {STORE_FORMAT}", ngspice_version(), init]
    parts += [file_digest(line.split(None, 1)[1].strip()) for line in init.splitlines() if line.startswith("osdi ")]
    parts.append("\n".join(cards))
    return hashlib.sha256("\0".join(parts).encode()).hexdigest(), outputs


def _record_check(record):
    return hashlib.sha256(json.dumps({key: value for key, value in record.items() if key != "check"},
                                     sort_keys=True).encode()).hexdigest()


def _kept_result(folder, key):
    """A kept run's CPU time, log text and files, checked whole; raises ValueError on any fault."""
    record = json.loads((folder / "run.json").read_text())
    if not isinstance(record, dict) or record.get("check") != _record_check(record):
        raise ValueError("its check sum does not match")
    if record.get("format") != STORE_FORMAT or record.get("key") != key:
        raise ValueError("it belongs to another key or format")
    cpu_s, log_text, outputs = record.get("cpu_s"), record.get("log"), record.get("outputs")
    if not isinstance(cpu_s, (int, float)) or not math.isfinite(cpu_s) or cpu_s < 0:
        raise ValueError(f"CPU time {cpu_s!r}")
    if not isinstance(log_text, str) or log_problems(log_text) or "sim_end" not in figures(log_text):
        raise ValueError("its log is not that of a finished run")
    if not isinstance(outputs, dict):
        raise ValueError("no list of written files")
    for name, digest in outputs.items():
        path = folder / "files" / hashlib.sha256(name.encode()).hexdigest()
        if not path.is_file() or file_digest(path) != digest:
            raise ValueError(f"its copy of {name} is missing or changed")
    return float(cpu_s), log_text, list(outputs)


def _restore(folder, workdir, name, log_text, outputs):
    write_once(workdir / f"{name}.log", log_text)
    for output in outputs:
        target = workdir / output
        temporary = target.with_name(f"{target.name}.{os.getpid()}.{threading.get_ident()}")
        shutil.copyfile(folder / "files" / hashlib.sha256(output.encode()).hexdigest(), temporary)
        os.replace(temporary, target)


def _keep(store, key, result, log_text, workdir, outputs):
    folder = store / key
    temporary = store / f".{key}.{os.getpid()}.{threading.get_ident()}"
    shutil.rmtree(temporary, ignore_errors=True)
    (temporary / "files").mkdir(parents=True)
    digests = {}
    for output in outputs:
        source = workdir / output
        if not source.is_file():
            shutil.rmtree(temporary)
            return
        copy = temporary / "files" / hashlib.sha256(output.encode()).hexdigest()
        shutil.copyfile(source, copy)
        digests[output] = file_digest(copy)
    record = {"format": STORE_FORMAT, "key": key, "cpu_s": result["_cpu_s"], "log": log_text, "outputs": digests}
    record["check"] = _record_check(record)
    (temporary / "run.json").write_text(json.dumps(record))
    shutil.rmtree(folder, ignore_errors=True)
    os.rename(temporary, folder)


def run_deck(text, workdir, name, timeout_s=5400):
    """Write and run one deck in workdir; fail on any error or an unfinished analysis.

    A run that a bench of the same build has already made is taken from the run store with its log and
    written files, as _cpu_s 0 and its first CPU time as _reused_cpu_s. SPICE_REUSE=0 runs every deck.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_once(workdir / ".spiceinit", spiceinit())
    (workdir / f"{name}.sp").write_text(text)
    if os.environ.get("SPICE_REUSE", "1") == "0":
        return _ngspice(workdir, name, timeout_s)
    try:
        key, outputs = run_key(text, workdir)
    except (NotKept, OSError) as error:
        print(f"{name}: run not kept, {error}", file=sys.stderr)
        return _ngspice(workdir, name, timeout_s)

    store = store_folder()
    store.mkdir(parents=True, exist_ok=True)
    # A second bench that reaches the same run waits here for the first one's result.
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        wall = time.time()
        folder = store / key
        if folder.is_dir():
            try:
                cpu_s, log_text, kept_outputs = _kept_result(folder, key)
            except (OSError, ValueError, UnicodeDecodeError) as error:
                print(f"{name}: kept run {key[:12]} is dropped and rerun, {error}", file=sys.stderr)
                shutil.rmtree(folder, ignore_errors=True)
            else:
                _restore(folder, workdir, name, log_text, kept_outputs)
                result = figures(log_text)
                result.update({"_cpu_s": 0.0, "_reused_cpu_s": cpu_s, "_wall_s": time.time() - wall})
                return result, log_text
        result, log_text = _ngspice(workdir, name, timeout_s)
        _keep(store, key, result, log_text, workdir, outputs)
        return result, log_text


def _ngspice(workdir, name, timeout_s):
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    wall = time.time()
    # The child's own rusage from wait4, because the bench runs decks in parallel threads and
    # RUSAGE_CHILDREN would count every run that ended meanwhile.
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                   stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout_s, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    if time.time() - wall >= timeout_s:
        raise SimulationError(f"{name}: stopped after {timeout_s} s", cpu_s)
    log_text = log.read_text(errors="replace")
    problems = log_problems(log_text)
    if process.returncode != 0 or problems:
        raise SimulationError(f"{name}: ngspice exit {process.returncode}; " + "; ".join(problems[:5]), cpu_s)
    result = figures(log_text)
    if "simulation(s) aborted" in log_text.lower() or "sim_end" not in result:
        raise SimulationError(f"{name}: the analysis did not finish (see {log})", cpu_s)
    result["_cpu_s"] = cpu_s
    result["_reused_cpu_s"] = 0.0
    result["_wall_s"] = time.time() - wall
    return result, log_text

def finished(result, stop_time):
    """Fail unless the transient reached its stop time."""
    if result.get("sim_end", 0.0) < 0.999 * stop_time:
        raise SimulationError(f"transient ended at {result.get('sim_end')} s, before {stop_time} s")
