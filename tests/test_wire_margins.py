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
    assert "``relock`` at tt temp=125 goes from +100 to -20 ns." in lost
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


def signoff_folder(tmp_path, values="signoff_values.csv"):
    folder = tmp_path / "signoff"
    (folder / "spec" / "model" / "tt").mkdir(parents=True)
    (folder / "spec" / "model" / "ss").mkdir(parents=True)
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    (folder / "spec" / "model" / "tt" / "command.log").write_text("vco_mid_ghz = 5.04\n")
    (folder / "spec" / "model" / "ss" / "command.log").write_text("vco_mid_ghz = 4.98\n")
    return folder


def test_adopted_signoff_run_gives_the_figures_at_1(tmp_path):
    runs = tmp_path / "runs"
    wire_margins.adopt(CASES / "pll.toml", runs, signoff_folder(tmp_path), "fed4321")
    make_run(runs, "tt", "2", "values_wire2.csv", log="sim_wire2.log", commit="def5678")
    found = wire_margins.collect(CASES / "pll.toml", runs)

    # each corner keeps its own figures, the hot row its place
    assert entry(found, "phase_margin", "tt")["figures"]["1"] == 62.5
    assert entry(found, "phase_margin", "ss")["figures"]["1"] == 58.0
    assert entry(found, "jitter", "ss")["margins"]["1"] == pytest.approx(0.6)
    assert entry(found, "relock")["place"] == "temp=125"
    assert entry(found, "relock")["figures"]["1"] == 400
    assert entry(found, "cold_lock", "ss")["figures"]["1"] == "missing"
    # a row that the sign-off run judges at tt only
    assert entry(found, "power", "ss")["figures"]["1"] == "not judged"
    assert entry(found, "power", "tt")["figures"]["1"] == "missing"
    # the doubled-wire row's figure is not taken for one at 1
    assert entry(found, "jitter_wire2x")["figures"]["1"] == "missing"

    run = found["runs"][("model", "ss")]["1"]
    assert run.adopted and run.record["commit"] == "fed4321"
    assert wire_margins.bench_figures(run, ["vco_mid_ghz"]) == {"vco_mid_ghz": 4.98}

    text = wire_margins.render(found)
    assert "     - model tt def5678, model tt fed4321 (sign-off run)\n" in text
    assert "figures at 1 come from a whole ``signoff run``" in text
    assert "     - whole run\n" in text
    assert "own wire load (``jitter_wire2x``)" in text


def test_adopt_refuses_an_unknown_row_a_missing_run_and_a_second_adopt(tmp_path):
    runs = tmp_path / "runs"
    with pytest.raises(wire_margins.RunError, match="not a row"):
        wire_margins.adopt(CASES / "pll.toml", runs, signoff_folder(tmp_path, "signoff_values_unknown_row.csv"),
                           "fed4321")
    with pytest.raises(wire_margins.RunError, match="missing"):
        wire_margins.adopt(CASES / "pll.toml", runs, tmp_path / "absent", "fed4321")

    folder = tmp_path / "again"
    shutil.copytree(signoff_folder(tmp_path / "second"), folder)
    wire_margins.adopt(CASES / "pll.toml", runs, folder, "fed4321")
    with pytest.raises(wire_margins.RunError, match="already holds a run"):
        wire_margins.adopt(CASES / "pll.toml", runs, folder, "fed4321")


def test_a_sim_run_without_cpu_fails(tmp_path):
    folder = make_run(tmp_path, "tt", "1", "values_wire1.csv")
    record = json.loads((folder / "run.json").read_text())
    record["cpu_s"] = None
    (folder / "run.json").write_text(json.dumps(record))
    with pytest.raises(wire_margins.RunError, match="unreadable"):
        wire_margins.collect(CASES / "pll.toml", tmp_path)


def report_of_both_loads(runs):
    make_run(runs, "tt", "1", "values_wire1.csv")
    make_run(runs, "tt", "2", "values_wire2.csv", log="sim_wire2.log", commit="def5678")
    return wire_margins.render(wire_margins.collect(CASES / "pll.toml", runs))


def test_a_loop_run_from_the_preset_is_named_so(tmp_path, monkeypatch):
    monkeypatch.setattr(wire_margins, "PRESET_STARTS", {("model", "tt", "2"): "no operating point was found"})
    text = report_of_both_loads(tmp_path)
    assert "     - model tt abc1234, model tt def5678 (preset start)\n" in text
    assert "model bench at tt with wire_scale 2 started from the preset" in text
    assert "because no operating point was found." in text


def test_a_note_follows_the_run_that_stopped(tmp_path, monkeypatch):
    monkeypatch.setattr(wire_margins, "STOPPED_NOTES", {("model", "tt", "2"): "Tried once more, it stopped too."})
    text = report_of_both_loads(tmp_path)
    assert "model at tt, wire_scale 2: Tried once more, it stopped too." in text
    assert text.index("Runs that stopped") < text.index("Tried once more")
