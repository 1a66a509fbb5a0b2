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


def make_run(runs, bench, crossing, values, log=None, commands=()):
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
    for point, command_log in commands:
        (folder / "spec" / bench / point).mkdir(parents=True)
        shutil.copy(CASES / command_log, folder / "spec" / bench / point / "command.log")
    return folder


@pytest.fixture
def runs(tmp_path):
    make_run(tmp_path, "model", "ss_hot", "values_model.csv", log="sim_model.log")
    make_run(tmp_path, "standby", "ss_hot", "values_standby.csv")
    return tmp_path


@pytest.fixture
def blocks(tmp_path):
    point = "ss_cap_scale_1.2_res_scale_1.2_temp_125.0_vdd_0.665"
    make_run(tmp_path, "osc", "ss_hot", "values_osc.csv",
             commands=[(point, "command_osc.log"), (point + "_wire_scale_2.0", "command_osc_wire2.log")])
    make_run(tmp_path, "pump", "ss_hot", "values_pump.csv")
    make_run(tmp_path, "buffer", "ss_hot", "values_buffer.csv")
    return tmp_path


def entries(found, crossing, row):
    return [entry for entry in found["entries"] if entry["crossing"] == crossing and entry["row"].name == row]


def section(text, title):
    start = text.index(f"{title}\n")
    following = text.find("\n---", start + len(title) + 5)
    return text[start:following if following > 0 else len(text)]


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
    assert "     - ``jitter``\n     - <= 5 ps\n     - 3.25\n     - +1.75\n     - model ss_hot abc1234\n" in text


def test_oscillator_pump_and_buffer_rows(blocks):
    found = crossings.collect(CASES / "pll.toml", blocks)
    (low,) = entries(found, "ss_hot", "range_low")
    assert low["figure"] == 2.71 and low["place"] == ""
    assert low["row"].margin(low["figure"]) == pytest.approx(0.29)
    (spur,) = entries(found, "ss_hot", "reference_spur")
    assert spur["row"].margin(spur["figure"]) == pytest.approx(6.25)
    (duty,) = entries(found, "ss_hot", "duty_low")
    assert duty["row"].margin(duty["figure"]) == pytest.approx(1.125)
    (duty_high,) = entries(found, "ss_hot", "duty_high")
    assert duty_high["row"].margin(duty_high["figure"]) == pytest.approx(1.5)

    text = crossings.render(found)
    assert ("     - ``reference_spur``\n     - <= -35 dBc\n     - -41.25\n     - +6.25\n"
            "     - pump ss_hot abc1234\n") in text
    assert "     - ``duty_low``\n     - >= 47 %\n     - 48.12\n     - +1.125\n     - buffer ss_hot abc1234\n" in text


def test_doubled_wires_judged_where_the_crossing_run_gives_a_value(blocks):
    found = crossings.collect(CASES / "pll.toml", blocks)
    (doubled,) = entries(found, "ss_hot", "range_high_wire2x")
    assert doubled["place"] == "wire_scale=2" and doubled["figure"] == 5.93
    assert doubled["row"].margin(doubled["figure"]) == pytest.approx(-0.07)
    (elsewhere,) = entries(found, "ff_hot_low", "range_high_wire2x")
    assert elsewhere["place"] == "wire_scale=2" and elsewhere["figure"] == "not run"

    text = crossings.render(found)
    assert ("   * - ``ss_hot`` wire_scale=2\n     - ``range_high_wire2x``\n     - >= 6 GHz\n     - 5.93\n"
            "     - -0.07\n") in text
    assert "the band overlap and every other bench were not run with doubled wires" in text


def test_a_missed_row_is_listed_at_its_crossing(blocks):
    text = crossings.render(crossings.collect(CASES / "pll.toml", blocks))
    shortfalls = section(text, "Rows missed or not measured")
    assert ("At ``ss_hot`` (slow devices, hot):\n\n.. list-table::" in shortfalls)
    assert ("   * - ``range_high_wire2x`` wire_scale=2\n     - >= 6 GHz\n     - 5.93\n     - missed by 0.07 GHz\n"
            "     - osc ss_hot abc1234\n") in shortfalls
    here = shortfalls[:shortfalls.index("At ``tt_cold_low``")]
    assert "``duty_low``" not in here and "``range_low``" not in here
    assert "The loop bench is not run at this crossing, so these rows are not measured: ``lock``" in shortfalls
    assert ("At ``ss_passives_low`` (slow devices with R and C 20 % low):\n\nThe model bench has no run here, "
            "so these rows are not measured:") in shortfalls


def test_a_crossing_with_nothing_missed_says_so(tmp_path):
    make_run(tmp_path, "osc", "ss_hot", "values_osc.csv")
    text = crossings.render(crossings.collect(CASES / "pll_osc.toml", tmp_path))
    shortfalls = section(text, "Rows missed or not measured")
    assert "At ``ss_hot`` (slow devices, hot) every row was measured and none was missed." in shortfalls
    assert ("At ``tt_cold_low`` (typical devices, cold, low supply):\n\nThe osc bench has no run here, so these "
            "rows are not measured: ``range_low``, ``band_overlap``.") in shortfalls


def test_bench_figures_come_from_the_crossing_point(blocks):
    text = crossings.render(crossings.collect(CASES / "pll.toml", blocks))
    assert "Other figures of the oscillator bench (osc) at the crossings, from the same runs:" in text
    assert "   * - ``ss_hot``\n     - 3\n     - 1\n     - 31.5\n     - 26\n" in text


def test_missing_rows_runs_and_stops(runs):
    found = crossings.collect(CASES / "pll.toml", runs)
    (relock,) = entries(found, "ss_hot", "relock")
    assert relock["figure"] == "missing" and relock["place"] == ""
    (later,) = entries(found, "tt_cold_low", "standby_power")
    assert later["figure"] == "not run"
    assert not any(entry["row"].name == "phase_margin_passive_low_ss" for entry in found["entries"])

    text = crossings.render(found)
    assert "relock: ngspice exit 1; Error: Transient op failed, timestep too small" in text
    assert "   * - ``relock``\n     - <= 500 ns\n     - missing\n     - not measured: relock: ngspice exit 1;" in text
    assert "model at ``tt_cold_low``" in text and "standby at ``ff_passives_high``" in text
    assert "osc at ``ss_hot``" in text and "loop at ``ss_hot``" not in text


def test_a_started_run_without_its_record_is_unfinished(tmp_path):
    (tmp_path / "pump" / "ff_hot_low" / "spec").mkdir(parents=True)
    found = crossings.collect(CASES / "pll.toml", tmp_path)
    (spur,) = entries(found, "ff_hot_low", "reference_spur")
    assert spur["figure"] == "unfinished"
    text = crossings.render(found)
    assert "The pump run here had not ended when this copy was made, so these rows are not measured" in text
    assert "Started but not ended when this copy was made: pump at ``ff_hot_low``." in text
    assert ("The model, standby, osc, pump, buffer and loop benches have no finished run here, so their figures "
            "read \"not run\" or \"unfinished\".") in text


def test_settings_of_each_crossing():
    assert crossings.CROSSINGS["ss_hot"] == ("ss", {"vdd": 0.665, "temp": 125, "res_scale": 1.2, "cap_scale": 1.2})
    assert crossings.CROSSINGS["tt_cold_low"][1]["temp"] == -40
    assert crossings.CROSSINGS["ff_hot_low"][1]["vdd"] == 0.665
    assert crossings.CROSSINGS["ss_passives_low"][1]["res_scale"] == 0.8
    assert crossings.CROSSINGS["ff_passives_high"][1]["cap_scale"] == 1.2


def test_places_read_alike_however_the_numbers_are_written():
    assert crossings.tidy("wire_scale=2.0") == crossings.tidy("wire_scale=2") == "wire_scale=2"
    assert crossings.tidy("ss temp=-40.0 vdd=0.665") == "ss temp=-40 vdd=0.665"


@pytest.mark.parametrize("bench, values, message", [("standby", "values_garbled.csv", "not a number"),
                                                    ("buffer", "values_buffer_garbled.csv", "4 fields")])
def test_garbled_values_fail(tmp_path, bench, values, message):
    make_run(tmp_path, bench, "ss_hot", values)
    with pytest.raises(wire_margins.RunError, match=message):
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
    assert ("     - ``static_phase_error``\n     - <= 25 ps\n     - 7.5\n     - +17.5\n"
            "     - loop ss_passives_low abc1234\n" in text)
    assert ("The runs behind this copy are of commit abc1234: the model and standby benches at ``ss_hot`` and the "
            "loop bench at ``ss_passives_low``.") in text
    assert "loop at ``ff_passives_high``" in text


def test_runs_sentence_names_the_benches_with_no_run(tmp_path):
    make_run(tmp_path, "loop", "ff_passives_high", "values_loop.csv")
    found = crossings.collect(CASES / "pll.toml", tmp_path)
    sentence = crossings.runs_sentence(found["runs"])
    assert sentence == ("The runs behind this copy are of commit abc1234: the loop bench at ``ff_passives_high``. "
                        "The model, standby, osc, pump and buffer benches have no finished run here, so their "
                        "figures read \"not run\".")


def test_sims_run_every_block_bench_at_every_crossing_and_the_loop_at_the_passive_ones(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(crossings, "run_sim",
                        lambda config, bench, corner, settings, out: calls.append((bench, out.name)))
    assert crossings.main(["--runs", str(tmp_path), "sims", "--bench", "loop"]) == 0
    assert calls == [("loop", "ss_passives_low"), ("loop", "ff_passives_high")]

    calls.clear()
    assert crossings.main(["--runs", str(tmp_path), "sims"]) == 0
    for bench in ("model", "standby", "osc", "pump", "buffer"):
        assert [crossing for name, crossing in calls if name == bench] == list(crossings.CROSSINGS)
    assert len(calls) == 27


def test_stopped_rows_carry_the_bench_s_own_reason(tmp_path):
    folder = make_run(tmp_path, "loop", "ff_passives_high", None)
    (folder / "sim.log").write_text("row lock, not measured: 1 of 1 runs gave no value: at ff, no line 'locked = "
                                    "number' was printed\n")
    logs = folder / "spec" / "loop" / "ff_x"
    logs.mkdir(parents=True)
    (logs / "command.log").write_text("locked = 1\nloop bench: the model is not compared: no overshoot\n")
    text = crossings.render(crossings.collect(CASES / "pll.toml", tmp_path))
    assert "no line 'locked = number' was printed. The bench reported: the model is not compared: no overshoot." in text
    cpu = section(text, "CPU time")
    assert "   * - ``ff_passives_high``\n     - loop\n     - abc1234\n     - 400\n     - no\n" in cpu
    shortfalls = section(text, "Rows missed or not measured")
    assert ("   * - ``lock``\n     - >= 1\n     - missing\n     - not measured: no line 'locked = number' was printed. "
            "The bench reported: the model is not compared: no overshoot.\n") in shortfalls
