#!/usr/bin/env python3
"""Logic bench: pll_ctrl's cocotb cases, closed around the model and alone, and the Icarus reset test."""

import argparse
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "pll_ctrl.sv"
CASES = ROOT / "tests" / "cocotb"
RESET_BENCH = CASES / "reset_tb.sv"
MODULES = ("loop_cases", "pll_ctrl_cases")


class BenchError(RuntimeError):
    pass


def expected_cases(module_name, test_filter=None):
    """Names of the cases a module defines, so that a run which stops early is never read as a pass."""
    sys.path.insert(0, str(CASES))
    try:
        module = __import__(module_name)
    except Exception as error:
        raise BenchError(f"can't import {module_name}: {error}") from error
    names = []
    for value in vars(module).values():
        if type(value).__name__ == "TestGenerator":
            names += [test.name for test in value.generate_tests()]
    if not names:
        raise BenchError(f"{module_name} defines no cases")
    if test_filter:
        names = [name for name in names if re.search(test_filter, name)]
    return names


def read_results(path):
    """(name, passed) for each case in a cocotb results file."""
    if not path.is_file():
        raise BenchError(f"no results file {path}: the simulation did not run")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"garbled results file {path}: {error}") from error
    cases = []
    for case in tree.iter("testcase"):
        reasons = [child.get("message") or child.tag for child in case if child.tag in ("failure", "error", "skipped")]
        cases.append((case.get("name"), not reasons, "; ".join(reasons)))
    return cases


def run_cocotb(workdir, test_filter=None):
    from cocotb_tools import runner as runner_module

    runner = runner_module.get_runner("icarus")
    build = workdir / "build"
    try:
        runner.build(sources=[RTL], hdl_toplevel="pll_ctrl", build_dir=build, timescale=("1ns", "1ps"),
                     always=True, log_file=workdir / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"Icarus build of {RTL.name} failed ({error}), see {workdir / 'build.log'}") from error

    outcome = []
    for module in MODULES:
        expected = expected_cases(module, test_filter)
        if not expected:
            continue
        results = workdir / f"{module}.xml"
        try:
            runner.test(hdl_toplevel="pll_ctrl", test_module=module, build_dir=build, test_dir=workdir,
                        results_xml=results.name, log_file=workdir / f"{module}.log",
                        test_filter=test_filter, seed=1,
                        extra_env={"PYTHONPATH": os.pathsep.join([str(CASES), str(ROOT)])})
        except SystemExit as error:
            if error.code:
                raise BenchError(f"the simulator stopped with {error.code} in {module}, "
                                 f"see {workdir / (module + '.log')}") from error
        cases = read_results(results)
        names = [name.split(".")[-1] for name, _, _ in cases]
        missing = [name for name in expected if name.split(".")[-1] not in names]
        if missing:
            raise BenchError(f"{module}: no result for {', '.join(missing)}")
        outcome += [(f"{module}.{name.split('.')[-1]}", passed, reason) for name, passed, reason in cases]
    return outcome


def run_reset_test(workdir):
    for path in (RTL, RESET_BENCH):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    binary = workdir / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(binary), str(RTL), str(RESET_BENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    (workdir / "reset_tb.log").write_text(run.stdout + run.stderr)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or "reset test finished" not in run.stdout or not unknowns:
        raise BenchError(f"the reset test did not finish, see {workdir / 'reset_tb.log'}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown output"):
            print(line)
    return int(unknowns.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", type=Path,
                        default=Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR")
                        else ROOT / "build" / "logic")
    parser.add_argument("--filter", help="run only the cases whose names match this pattern")
    arguments = parser.parse_args()
    workdir = arguments.workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    outcome = run_cocotb(workdir, arguments.filter)
    reset_unknowns = run_reset_test(workdir)

    for name, passed, reason in outcome:
        print(f"pass {name}" if passed else f"FAIL {name}: {reason[:300]}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"cases = {len(outcome)}")
    print(f"failures = {sum(not passed for _, passed, _ in outcome)}")
    print(f"reset_unknowns = {reset_unknowns}")
    print(f"CPU time {cpu:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
