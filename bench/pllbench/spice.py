"""Running ngspice decks for the command benches, one thread a run."""
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path


def spiceinit():
    """One thread a run, and the kit's compiled BSIM-CMG model.

    ngspice's reference value lines stay on, because scripts/progress.py reads the transient's time from them.
    """
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set, so the kit's device model can't be found")
    model = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not model.is_file():
        raise SimulationError(f"missing {model}")
    return f"set num_threads=1\nset ng_nomodcheck\nset numdgt=15\nosdi {model}\n"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*(?:(?:from|at)=.*)?$")


# A meas that finds no crossing leaves its vector as it was, and every deck checks its values
FAILED_MEAS = re.compile(r"^\s*meas\s+tran\s+\w+\s+.*\bfailed!\s*$", re.I)
STEPPING_WARNING = re.compile(r"^\s*Warning:\s+(dynamic gmin|true gmin|source) stepping failed\s*$", re.I)


def workers(most):
    """Parallel ngspice runs for a bench: at most `most`, and at most half the cores this process may use,
    because signoff runs as many benches at once as there are cores."""
    if isinstance(most, bool) or not isinstance(most, int) or most < 1:
        raise ValueError(f"most must be a whole number of at least 1, got {most!r}")
    return max(1, min(most, len(os.sched_getaffinity(0)) // 2))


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


def run_deck(text, workdir, name, timeout_s=5400):
    """Write and run one deck in workdir; fail on any error or an unfinished analysis."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_once(workdir / ".spiceinit", spiceinit())
    (workdir / f"{name}.sp").write_text(text)
    return _ngspice(workdir, name, timeout_s)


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
    result["_wall_s"] = time.time() - wall
    return result, log_text

def finished(result, stop_time):
    """Fail unless the transient reached its stop time."""
    if result.get("sim_end", 0.0) < 0.999 * stop_time:
        raise SimulationError(f"transient ended at {result.get('sim_end')} s, before {stop_time} s")
