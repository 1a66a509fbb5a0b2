import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
import wire_margins  # noqa: E402


def make_run(runs, bench, crossing, values, log=None):
    corner, settings = crossings.CROSSINGS[crossing]
    folder = runs / bench / crossing
    (folder / "spec").mkdir(parents=True)
    record = {"bench": bench, "corner": corner, "settings": {name: str(value) for name, value in settings.items()},
              "commit": "abc1234", "exit": 0, "cpu_s": 400.0}
    (folder / "run.json").write_text(json.dumps(record))
    if values is not None:
        shutil.copy(CASES / values, folder / "spec" / "values.csv")
    if log is not None:
        shutil.copy(CASES / log, folder / "sim.log")
    return folder


@pytest.fixture
def runs(tmp_path):
    make_run(tmp_path, "model", "ss_hot", "values_model.csv", log="sim_model.log")
    make_run(tmp_path, "standby", "ss_hot", "values_standby.csv")
    return tmp_path


def entries(found, crossing, row):
    return [entry for entry in found["entries"] if entry["crossing"] == crossing and entry["row"].name == row]


def test_figures_and_margins_at_a_crossing(runs):
    found = crossings.collect(CASES / "pll.toml", runs)
    (phase,) = entries(found, "ss_hot", "phase_margin")
    assert phase["figure"] == 54.5 and phase["place"] == ""
    assert phase["row"].margin(phase["figure"]) == pytest.approx(-0.5)
    (standby,) = entries(found, "ss_hot", "standby_power")
    assert standby["row"].margin(standby["figure"]) == pytest.approx(-990.5)
    (jitter,) = entries(found, "ss_hot", "jitter")
    assert jitter["row"].margin(jitter["figure"]) == pytest.approx(1.75)

    text = crossings.render(found)
    assert "   * - ``ss_hot``\n     - ``phase_margin``\n     - >= 55 deg\n     - 54.5\n     - -0.5\n" in text
    assert "     - ``jitter``\n     - <= 5 ps\n     - 3.25\n     - +1.75\n     - model ss abc1234\n" in text
    assert "``phase_margin`` at ``ss_hot`` (54.5 deg)" in text
    assert "``jitter`` at ``ss_hot``" not in text


def test_missing_rows_runs_and_stops(runs):
    found = crossings.collect(CASES / "pll.toml", runs)
    (relock,) = entries(found, "ss_hot", "relock")
    assert relock["figure"] == "missing" and relock["place"] == ""
    (later,) = entries(found, "tt_cold_low", "standby_power")
    assert later["figure"] == "not run"
    assert not any(entry["row"].name == "range_high" for entry in found["entries"])

    text = crossings.render(found)
    assert "relock: ngspice exit 1; Error: Transient op failed, timestep too small" in text
    assert "model at ``tt_cold_low``" in text and "standby at ``ff_passives_high``" in text


def test_settings_of_each_crossing():
    assert crossings.CROSSINGS["ss_hot"] == ("ss", {"vdd": 0.665, "temp": 125, "res_scale": 1.2, "cap_scale": 1.2})
    assert crossings.CROSSINGS["tt_cold_low"][1]["temp"] == -40
    assert crossings.CROSSINGS["ff_hot_low"][1]["vdd"] == 0.665
    assert crossings.CROSSINGS["ss_passives_low"][1]["res_scale"] == 0.8
    assert crossings.CROSSINGS["ff_passives_high"][1]["cap_scale"] == 1.2


def test_garbled_values_fail(tmp_path):
    make_run(tmp_path, "standby", "ss_hot", "values_garbled.csv")
    with pytest.raises(wire_margins.RunError, match="not a number"):
        crossings.collect(CASES / "pll.toml", tmp_path)
    output = tmp_path / "crossings.rst"
    code = crossings.main(["--config", str(CASES / "pll.toml"), "--runs", str(tmp_path), "report", "--output",
                           str(output)])
    assert code == 1 and not output.exists()


def test_loop_bench_at_a_passive_crossing_and_not_run_elsewhere(runs):
    make_run(runs, "loop", "ss_passives_low", "values_loop.csv")
    found = crossings.collect(CASES / "pll.toml", runs)
    (lock,) = entries(found, "ss_passives_low", "lock")
    assert lock["figure"] == 1 and lock["row"].margin(lock["figure"]) == 0
    (offset,) = entries(found, "ss_passives_low", "static_phase_error")
    assert offset["row"].margin(offset["figure"]) == pytest.approx(17.5)
    (elsewhere,) = entries(found, "ff_passives_high", "static_phase_error")
    assert elsewhere["figure"] == "not run"

    text = crossings.render(found)
    assert ("     - ``static_phase_error``\n     - <= 25 ps\n     - 7.5\n     - +17.5\n     - loop ss abc1234\n"
            in text)
    assert ("The runs behind this copy are the model bench at ``ss_hot`` (commit abc1234); the standby bench at "
            "``ss_hot`` (commit abc1234); the loop bench at ``ss_passives_low`` (commit abc1234).") in text
    assert "loop at ``ff_passives_high``" in text


def test_runs_sentence_names_the_benches_with_no_run(tmp_path):
    make_run(tmp_path, "loop", "ff_passives_high", "values_loop.csv")
    found = crossings.collect(CASES / "pll.toml", tmp_path)
    sentence = crossings.runs_sentence(found["runs"])
    assert sentence == ("The runs behind this copy are the loop bench at ``ff_passives_high`` (commit abc1234). "
                        "The model and standby benches have no run here, so their figures read \"not run\".")


def test_sims_run_the_loop_at_the_passive_crossings_alone(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(crossings, "run_sim", lambda config, bench, corner, settings, out: calls.append((bench, out.name)))
    assert crossings.main(["--runs", str(tmp_path), "sims", "--bench", "loop"]) == 0
    assert calls == [("loop", "ss_passives_low"), ("loop", "ff_passives_high")]


def test_stopped_rows_carry_the_bench_s_own_reason(tmp_path):
    folder = make_run(tmp_path, "loop", "ff_passives_high", None)
    (folder / "sim.log").write_text("row lock, not measured: 1 of 1 runs gave no value: at ff, no line 'locked = "
                                    "number' was printed\n")
    logs = folder / "spec" / "loop" / "ff_x"
    logs.mkdir(parents=True)
    (logs / "command.log").write_text("locked = 1\nloop bench: the model is not compared: no overshoot\n")
    text = crossings.render(crossings.collect(CASES / "pll.toml", tmp_path))
    assert "no line 'locked = number' was printed. The bench reported: the model is not compared: no overshoot." in text
