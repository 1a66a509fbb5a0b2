import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wire_margins"
sys.path.insert(0, str(ROOT / "scripts"))

import wire_margins  # noqa: E402


def make_run(runs, corner, scale, values, log=None, commit="abc1234"):
    folder = runs / "model" / corner / f"wire{scale}"
    (folder / "spec").mkdir(parents=True)
    record = {"bench": "model", "corner": corner, "settings": {"wire_scale": scale}, "commit": commit,
              "exit": 0 if log is None else 1, "cpu_s": 250.0}
    (folder / "run.json").write_text(json.dumps(record))
    if values is not None:
        shutil.copy(CASES / values, folder / "spec" / "values.csv")
    if log is not None:
        shutil.copy(CASES / log, folder / "sim.log")
    return folder


@pytest.fixture
def runs(tmp_path):
    make_run(tmp_path, "tt", "1", "values_wire1.csv")
    make_run(tmp_path, "tt", "2", "values_wire2.csv", log="sim_wire2.log", commit="def5678")
    return tmp_path


def entry(found, row, corner="tt"):
    matches = [item for item in found["table"] if item["row"].name == row and item["corner"] == corner]
    assert len(matches) == 1
    return matches[0]


def test_margins_of_a_lower_and_an_upper_limit(runs):
    found = wire_margins.collect(CASES / "pll.toml", runs)
    phase = entry(found, "phase_margin")
    assert phase["margins"]["1"] == pytest.approx(7.5)
    assert phase["margins"]["2"] == pytest.approx(2.25)
    jitter = entry(found, "jitter")
    assert jitter["margins"]["1"] == pytest.approx(2.5)
    assert jitter["margins"]["2"] == pytest.approx(1.75)

    text = wire_margins.render(found)
    assert "     - +7.5\n     - 57.25\n     - +2.25\n     - -5.25\n" in text
    assert "     - +2.5\n     - 3.25\n     - +1.75\n     - -0.75\n" in text


def test_place_of_an_at_row_is_kept_apart_from_the_wire_scale(runs):
    found = wire_margins.collect(CASES / "pll.toml", runs)
    relock = entry(found, "relock")
    assert relock["place"] == "temp=125"
    assert relock["figures"] == {"1": 400.0, "2": 520.0}
    unrun = entry(found, "relock", "ss")
    assert unrun["place"] == "temp=125" and unrun["figures"] == {"1": "not run", "2": "not run"}


def test_lost_margin_is_listed(runs):
    text = wire_margins.render(wire_margins.collect(CASES / "pll.toml", runs))
    lost = text.split("Rows that lose their margin at 2")[1].split("Benches without runs")[0]
    assert "``relock`` at tt goes from +100 to -20 ns." in lost
    shrunk = lost.split("lose more than a quarter of their margin: ")[1].split("\n")[0]
    assert "``phase_margin`` at tt (from +7.5 to +2.25 deg)" in shrunk
    assert "relock" not in shrunk
    assert "goes from" not in shrunk


def test_missing_figure_and_missing_run(runs):
    found = wire_margins.collect(CASES / "pll.toml", runs)
    cold = entry(found, "cold_lock")
    assert cold["figures"] == {"1": 3.2, "2": "missing"}
    assert "2" not in cold["margins"]
    assert entry(found, "jitter", "ss")["figures"] == {"1": "not run", "2": "not run"}

    text = wire_margins.render(found)
    assert "   * - ``cold_lock``\n     - tt\n     - <= 5 us\n     - 3.2\n     - +1.8\n     - missing\n" in text
    assert "model bench failed" not in text
    assert "cold_lock: ngspice exit 1; doAnalyses: TRAN:  Timestep too small" in text
    assert "``osc``" in text and "   * - ``range_high``\n     - tt, ss\n     - >= 6 GHz\n     - no bench" in text
    assert "model at ss" in text


def test_runs_are_named_by_bench_corner_and_commit(runs):
    text = wire_margins.render(wire_margins.collect(CASES / "pll.toml", runs))
    assert "     - model tt abc1234, model tt def5678\n" in text


def test_garbled_values_fail(tmp_path):
    make_run(tmp_path, "tt", "1", "values_garbled.csv")
    with pytest.raises(wire_margins.RunError, match="not a number"):
        wire_margins.collect(CASES / "pll.toml", tmp_path)
    output = tmp_path / "report.rst"
    code = wire_margins.main(["--config", str(CASES / "pll.toml"), "--runs", str(tmp_path), "report",
                              "--output", str(output)])
    assert code == 1
    assert not output.exists()


def test_bad_header_and_unreadable_record_fail(tmp_path):
    folder = make_run(tmp_path, "tt", "1", "values_wire1.csv")
    (folder / "spec" / "values.csv").write_text("row,value\nphase_margin,62.5\n")
    with pytest.raises(wire_margins.RunError, match="header"):
        wire_margins.collect(CASES / "pll.toml", tmp_path)
    (folder / "spec" / "values.csv").unlink()
    (folder / "run.json").write_text("{\"bench\": \"model\"")
    with pytest.raises(wire_margins.RunError, match="unreadable"):
        wire_margins.collect(CASES / "pll.toml", tmp_path)


def test_figure_from_another_netlist_fails(tmp_path):
    folder = make_run(tmp_path, "tt", "1", "values_wire1.csv")
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("62.5,deg,schematic", "62.5,deg,layout"))
    with pytest.raises(wire_margins.RunError, match="not the schematic"):
        wire_margins.collect(CASES / "pll.toml", tmp_path)


def test_bench_figures_come_from_the_base_run(tmp_path):
    folder = make_run(tmp_path, "tt", "1", "values_wire1.csv")
    base = folder / "spec" / "model" / "tt_wire_scale_1.0"
    hot = folder / "spec" / "model" / "tt_temp_125_wire_scale_1.0"
    base.mkdir(parents=True)
    hot.mkdir(parents=True)
    (base / "command.log").write_text("vco_mid_ghz = 5.04113\npump_on_time_ps = 39.3531\nnote = text\n")
    (hot / "command.log").write_text("vco_mid_ghz = 5.0949\npump_on_time_ps = 44.034\n")
    run = wire_margins.read_run(folder)
    assert wire_margins.bench_figures(run, ["vco_mid_ghz", "pump_on_time_ps", "kvco_ghz_per_v"]) == {
        "vco_mid_ghz": 5.04113, "pump_on_time_ps": 39.3531}

    (base / "command.log").write_text("vco_mid_ghz = 5.04 GHz\n")
    with pytest.raises(wire_margins.RunError, match="not a number"):
        wire_margins.bench_figures(run, ["vco_mid_ghz"])


def test_unmeasured_rows_are_grouped_by_place_and_reason():
    log = (
        "row phase_margin, not measured: 1 of 1 runs gave no value: at ss res_scale=0.8, the command of bench "
        "model exited with 1: model bench failed: pump_noise: ngspice exit 1; timestep too small; see x/command.log\n"
        "row jitter, not measured: 1 of 1 runs gave no value: at ss res_scale=0.8, the command of bench "
        "model exited with 1: model bench failed: pump_noise: ngspice exit 1; timestep too small; see x/command.log\n"
        "row relock, not measured: 1 of 1 runs gave no value: at ss res_scale=0.8 temp=125, no line "
        "'relock_ns = number' was printed (only: preset_range, preset_band)\n")
    assert wire_margins.failure_text(log) == (
        "phase_margin, jitter at ss res_scale=0.8: pump_noise: ngspice exit 1; timestep too small. "
        "relock at ss res_scale=0.8 temp=125: no line 'relock_ns = number' was printed.")
    assert wire_margins.failure_text("row jitter, met on the schematic: 2.6 ps (at most 5) at tt\n") == ""
