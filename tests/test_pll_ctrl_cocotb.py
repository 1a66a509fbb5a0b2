"""Runs the cocotb cases of pll_ctrl under Icarus Verilog."""

import sys
from pathlib import Path

from cocotb_tools import runner as runner_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cocotb"


def test_pll_ctrl_cocotb(tmp_path):
    sys.path.insert(0, str(CASES))
    runner = runner_module.get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "pll_ctrl.sv"],
        hdl_toplevel="pll_ctrl",
        build_dir=tmp_path / "build",
        timescale=("1ns", "1ps"),
        always=True,
    )
    results = runner.test(
        hdl_toplevel="pll_ctrl",
        test_module="pll_ctrl_cases",
        build_dir=tmp_path / "build",
        test_dir=tmp_path,
    )
    failures = runner_module.get_results(results)[1]
    assert failures == 0, f"{failures} cocotb case(s) failed, see {results}"
