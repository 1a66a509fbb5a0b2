import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from pllbench import modelbench  # noqa: E402
from pllbench.spice import Corner, SimulationError  # noqa: E402


def test_kick_source_carries_the_charge_at_each_kick():
    period = 200e-12
    text = modelbench.kick_source(1e-15, period)
    values = [float(value) for value in re.findall(r"[-+0-9.e]+", text)]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(modelbench.KICKS * 1e-15, rel=1e-6, abs=0)
    starts = times[1::3]
    assert starts == pytest.approx(modelbench.kick_times(period), abs=1e-17)
    # each kick sits one step later in its cycle than the one before
    phases = ((starts - modelbench.WARM_UP_S) / period) % 1
    assert np.diff(phases) == pytest.approx(np.full(modelbench.KICKS - 1, 1 / modelbench.KICKS), abs=1e-6)


def test_kick_layout_leaves_a_settled_edge_on_both_sides_of_every_kick():
    from model import isf
    period = 1 / modelbench.F0_HZ
    kicks = modelbench.kick_times(period)
    stop = kicks[-1] + (modelbench.KICK_SPACING + 2) * period
    # a ring up to 2 % off 5 GHz (the preset puts it within 0.1 %), with its edges anywhere in the kicks' cycle
    for ring_period in (0.98 * period, period, 1.02 * period):
        for start in (0.05, 0.5, 0.95):
            reference = np.arange(modelbench.WARM_UP_S / 2 + start * ring_period, stop, ring_period)
            shifted = reference.copy()
            for kick in kicks:
                shifted[reference > kick] += 0.5e-12
            phases, h = isf.extract_isf(reference, shifted, kicks, modelbench.KICK_CHARGE,
                                        settle_cycles=modelbench.KICK_SETTLE_CYCLES)
            assert h == pytest.approx(np.full(modelbench.KICKS, 0.5e-12 / modelbench.KICK_CHARGE), rel=1e-6, abs=0)
    assert 20 <= modelbench.KICKS <= 50


def test_settle_time_of_a_known_step():
    time_s = np.linspace(0, 1e-6, 1001)
    values = 0.35 * (1 - np.exp(-time_s / 50e-9))
    expected = -50e-9 * np.log(2e-3 / 0.35)
    assert modelbench.settle_time(time_s, values, 0.35, 2e-3) == pytest.approx(expected, abs=1.1e-9)


def test_settle_time_fails_when_the_run_ends_first():
    time_s = np.linspace(0, 1e-6, 1001)
    with pytest.raises(SimulationError):
        modelbench.settle_time(time_s, time_s * 1e5, 0.35, 2e-3)


def test_read_columns_reads_and_refuses(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 1e-9\n")
    table = modelbench.read_columns(good, "frequency")
    assert table["onoise_spectrum"] == pytest.approx([2e-9, 1e-9])
    with pytest.raises(SimulationError):
        modelbench.read_columns(tmp_path / "missing.txt", "frequency")
    ragged = tmp_path / "ragged.txt"
    ragged.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4\n")
    with pytest.raises(SimulationError):
        modelbench.read_columns(ragged, "frequency")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency onoise_spectrum\n 1e3 nan\n 1e4 1e-9\n")
    with pytest.raises(SimulationError):
        modelbench.read_columns(garbled, "frequency")
    with pytest.raises(SimulationError):
        modelbench.read_columns(good, "time")


def test_table_goes_through_the_plot_reader(tmp_path):
    offsets = np.logspace(4, 8, 5)
    rows = {"ring": np.full(5, 2e-9), "pump": np.full(5, 2e-12)}
    path = tmp_path / "phase_noise.txt"
    modelbench.write_table(path, offsets, rows)
    spec = importlib.util.spec_from_file_location("plot_phase_noise", ROOT / "doc" / "plots" / "plot_phase_noise.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    table = plot.read(path)
    assert table["ring"] == pytest.approx(np.full(5, -90.0), abs=1e-3)
    assert table["pump"] == pytest.approx(np.full(5, -120.0), abs=1e-3)
    assert table["total"] == pytest.approx(np.full(5, 10 * np.log10(1e-9 + 1e-12)), abs=1e-3)


def test_cold_lock_at_another_divider_uses_its_band_gain_and_code():
    from model.timeloop import LoopParameters

    def tuning(range_code, band_code, vctrl):
        return 3.1e9 * (1 + 0.35 * range_code) * (1 - 0.012 * band_code) + 1.8e9 * (vctrl - 0.35)

    calls = []

    def counted(range_code, band_code, vctrl):
        calls.append((range_code, band_code, round(vctrl, 6)))
        return tuning(range_code, band_code, vctrl)

    blocks = {"vco_frequency": counted, "vmid_v": 0.35, "icp_a": 24e-6, "icp_code": 8}
    parameters = LoopParameters(kvco_hz_per_v=2.4e9, icp_a=24e-6, r=11e3, c1=9e-12, c2=0.5625e-12, r_hold=360)
    lock, other = modelbench.cold_lock_other(parameters, blocks, 6, 35e-9)
    assert other.n == 12
    assert other.kvco_hz_per_v == pytest.approx(1.8e9, rel=1e-9, abs=0)
    assert other.icp_a == pytest.approx(24e-6 * 5 / 8, rel=1e-12, abs=0)
    assert abs(other.f_lock_band_hz - 3e9) < 0.04 * 3e9
    start = 10.5
    assert lock.total_s == pytest.approx(35e-9 + (lock.calibration_cycles + start + lock.acquisition_cycles) * 4e-9)
    # every distinct run is made once
    assert len(calls) == len(set(calls))


# pump on-time

def pulse_train(time_s, starts, widths, edge=10e-12, high=0.7):
    """Trapezoid pulses of the given widths at half height."""
    wave = np.zeros_like(time_s)
    for start, width in zip(starts, widths):
        rise = np.clip((time_s - start + edge / 2) / edge, 0, 1)
        fall = np.clip((time_s - start - width + edge / 2) / edge, 0, 1)
        wave += high * (rise - fall)
    return wave


TIME = np.arange(0, 12.6e-9, 0.5e-12)
EDGES = np.array([1e-9, 5e-9, 9e-9])


def test_on_times_of_known_pulses_in_both_orders():
    # up first by 12 ps, then down first by 12 ps; the reset ends both together
    for lead in (12e-12, -12e-12):
        up = pulse_train(TIME, EDGES - max(lead, 0), 40e-12 + max(lead, 0) * np.ones(3))
        dn = pulse_train(TIME, EDGES - max(-lead, 0), 40e-12 + max(-lead, 0) * np.ones(3))
        both, either = modelbench.switch_on_times(TIME, up, dn, 0.35, 4.5e-9, 12.5e-9, 2)
        assert both == pytest.approx([40e-12, 40e-12], abs=0.1e-12)
        assert either == pytest.approx([52e-12, 52e-12], abs=0.1e-12)


def test_on_times_take_the_later_rise_and_the_earlier_fall():
    up = pulse_train(TIME, EDGES, [30e-12, 30e-12, 30e-12])
    dn = pulse_train(TIME, EDGES + 5e-12, [45e-12, 45e-12, 45e-12])
    both, either = modelbench.switch_on_times(TIME, up, dn, 0.35, 4.5e-9, 12.5e-9, 2)
    assert both == pytest.approx([25e-12, 25e-12], abs=0.1e-12)
    assert either == pytest.approx([50e-12, 50e-12], abs=0.1e-12)
    swapped = modelbench.switch_on_times(TIME, dn, up, 0.35, 4.5e-9, 12.5e-9, 2)
    assert swapped[0] == pytest.approx(both, abs=1e-15) and swapped[1] == pytest.approx(either, abs=1e-15)


def test_on_times_fail_on_a_missing_or_lone_pulse():
    up = pulse_train(TIME, EDGES, [40e-12] * 3)
    dn = pulse_train(TIME, EDGES[:2], [40e-12] * 2)
    with pytest.raises(ValueError):
        modelbench.switch_on_times(TIME, up, dn, 0.35, 4.5e-9, 12.5e-9, 2)
    with pytest.raises(ValueError):
        modelbench.switch_on_times(TIME, up, np.zeros_like(TIME), 0.35, 4.5e-9, 12.5e-9, 2)
    # pulses that do not overlap are no reset pulse
    late = pulse_train(TIME, EDGES + 60e-12, [40e-12] * 3)
    with pytest.raises(ValueError):
        modelbench.switch_on_times(TIME, up, late, 0.35, 4.5e-9, 12.5e-9, 2)
    with pytest.raises(ValueError):
        modelbench.switch_on_times(TIME, up, up, 0.35, 4.5e-9, 12.5e-9, 3)


def test_on_times_refuse_a_garbled_waveform():
    up = pulse_train(TIME, EDGES, [40e-12] * 3)
    broken = up.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        modelbench.switch_on_times(TIME, broken, up, 0.35, 4.5e-9, 12.5e-9, 2)
    with pytest.raises(ValueError):
        modelbench.switch_on_times(TIME, up[:-5], up, 0.35, 4.5e-9, 12.5e-9, 2)


# pump noise point

POINT = {"pump_dump_v": 0.391, "pump_source_a": 31.7e-6, "pump_sink_a": 30.9e-6, "pump_net_a": 0.8e-6}


def test_noise_point_known_answer():
    point = modelbench.noise_point(POINT, 30.9e-6, 0.334)
    assert point["dump_offset_v"] == pytest.approx(0.057)
    assert point["source_a"] == pytest.approx(31.7e-6) and point["sink_a"] == pytest.approx(30.9e-6)
    assert point["net_a"] == pytest.approx(0.8e-6)


@pytest.mark.parametrize("change", [
    # the source of an isolated dump node, and the same fault on the sink side
    {"pump_source_a": 120e-6, "pump_net_a": 89e-6}, {"pump_sink_a": 15e-6},
    {"pump_source_a": 15.4e-6}, {"pump_net_a": 9e-6}, {"pump_net_a": -9e-6},
])
def test_noise_point_off_lock_fails(change):
    with pytest.raises(SimulationError):
        modelbench.noise_point({**POINT, **change}, 30.9e-6, 0.334)


@pytest.mark.parametrize("name", list(POINT))
def test_noise_point_missing_or_garbled_fails(name):
    missing = {key: value for key, value in POINT.items() if key != name}
    with pytest.raises(SimulationError, match="printed no"):
        modelbench.noise_point(missing, 30.9e-6, 0.334)
    with pytest.raises(SimulationError):
        modelbench.noise_point({**POINT, name: float("nan")}, 30.9e-6, 0.334)


@pytest.mark.parametrize("icp", [0.0, -30e-6, float("nan")])
def test_noise_point_refuses_a_bad_icp(icp):
    with pytest.raises(SimulationError):
        modelbench.noise_point(POINT, icp, 0.334)


def test_pump_noise_deck_balances_dump_before_the_switches_close(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    corner = Corner("tt", 0.7, 25, header, header, tmp_path, tmp_path)
    deck = modelbench.pump_noise_deck(corner, {"icp_code": 8, "range_code": 1, "vctrl_v": 0.334}, 0.3256)
    control = deck[deck.index(".control"):]
    # switches off and dump free at the first operating point, then dump held there
    for line in ("Vup up 0 0\n", "Vupb upb 0 0.7\n", "Vdn dn 0 0\n", "Vdnb dnb 0 0.7\n",
                 "Rdump dump_src xcp.dump 1e15 noisy=0\n"):
        assert line in deck
    order = ["op\n", "alter vdump dc = $dump_v", "alter rdump 1e-3", "echo \"pump_source_a", "echo \"pump_sink_a",
             "echo \"pump_net_a", "noise v(meter) vnbias"]
    places = [control.index(step) for step in order]
    assert places == sorted(places)
    # both switches on at the noise analysis
    before_noise = control[:control.index("noise v(meter)")]
    last = {name: before_noise.rindex(f"alter {name} dc") for name in ("vup", "vupb", "vdn", "vdnb")}
    assert before_noise[last["vup"]:].startswith("alter vup dc = 0.7")
    assert before_noise[last["vupb"]:].startswith("alter vupb dc = 0\n")
    assert before_noise[last["vdn"]:].startswith("alter vdn dc = 0.7")
    assert before_noise[last["vdnb"]:].startswith("alter vdnb dc = 0\n")


def one_edge_run(icp, aligned_charge, leakage, stop=None):
    """A fake run_deck for the on-time runs: one pulse at the edge whose cycle charge follows the offset."""
    stop = modelbench.ONE_EDGE_STOP_S if stop is None else stop
    time_s = np.arange(0, stop + 0.25e-12, 0.5e-12)
    period = 1 / modelbench.REFERENCE_HZ

    def fake_run(text, workdir, name):
        offset = float(re.search(r"with fb (\S+) ps after ref", text).group(1)) * 1e-12
        assert f".tran 1p {modelbench.ONE_EDGE_STOP_S:.6e} 0 1p" in text
        cycle_charge = aligned_charge + icp * offset
        current = np.full_like(time_s, leakage)
        # the pulse on whole grid steps, so the grid's rounding adds no charge
        steps = np.rint(time_s / 0.5e-12).astype(int)
        first = int(round(modelbench.ONE_EDGE_S / 0.5e-12))
        current[(steps >= first) & (steps < first + 40)] += (cycle_charge - leakage * period) / 20e-12
        up = pulse_train(time_s, [modelbench.ONE_EDGE_S], [52e-12])
        dn = pulse_train(time_s, [modelbench.ONE_EDGE_S + 12e-12], [40e-12])
        Path(workdir).mkdir(parents=True, exist_ok=True)
        rows = ["time i(vout) v(upb) v(dn)"] + [f"{t:.6e} {i:.6e} {0.7 - u:.6e} {d:.6e}"
                                                for t, i, u, d in zip(time_s, current, up, dn)]
        (Path(workdir) / f"{name}.txt").write_text("\n".join(rows) + "\n")
        return {"sim_end": stop, "_cpu_s": 2.0}, ""

    return fake_run


def test_pump_on_time_nulls_the_one_edge_charge(tmp_path, monkeypatch):
    icp = 30e-6
    blocks = {"icp_a": icp, "icp_code": 8, "range_code": 1, "vctrl_v": 0.334}
    corner = Corner("tt", 0.7, 25, tmp_path, tmp_path, tmp_path, tmp_path)
    # a leakage of either sign must count over the whole cycle, not only over the run (20 and 32 aC here)
    for aligned_charge, leakage in ((0.19e-15, -5e-9), (-0.12e-15, 8e-9)):
        monkeypatch.setattr(modelbench, "run_deck", one_edge_run(icp, aligned_charge, leakage))
        run = modelbench.pump_on_time(corner, blocks)
        assert run["offset_s"] == pytest.approx(-aligned_charge / icp, rel=0.01, abs=0)
        assert abs(run["residual_s"]) < 0.05e-12
        assert run["both_s"] == pytest.approx(40e-12, abs=0.1e-12)
        assert run["either_s"] == pytest.approx(52e-12, abs=0.1e-12)
        assert run["cpu_s"] == pytest.approx(4.0)


def test_pump_on_time_fails_without_the_leakage_window(tmp_path, monkeypatch):
    icp = 30e-6
    short = modelbench.ONE_EDGE_PULSE_END_S + 2e-12
    monkeypatch.setattr(modelbench, "run_deck", one_edge_run(icp, 0.19e-15, -0.3e-9, stop=short))
    monkeypatch.setattr(modelbench, "finished", lambda result, stop: None)
    corner = Corner("tt", 0.7, 25, tmp_path, tmp_path, tmp_path, tmp_path)
    with pytest.raises(ValueError, match="leakage window|does not hold"):
        modelbench.pump_on_time(corner, {"icp_a": icp, "icp_code": 8, "range_code": 1, "vctrl_v": 0.334})


def test_loop_gain_figures_of_a_hand_computed_loop():
    # Icp 100 uA, Kvco 1 GHz/V, N 10, R 10 kohm, C1 100 pF, C2 6.25 pF: crossover 6.087 MHz, 22.47 deg and a
    # -3 dB bandwidth of 9.591 MHz by hand
    from model.timeloop import LoopParameters
    parameters = LoopParameters(kvco_hz_per_v=1e9, icp_a=100e-6, r=10e3, c1=100e-12, c2=6.25e-12, r_hold=0.0,
                                half_n=5, reference_hz=250e6, vmid=0.35, f_lock_band_hz=2.5e9)
    figures = modelbench.loop_gain_figures(parameters, {"fit_error": 0.002})
    assert figures["crossover_mhz"] == pytest.approx(6.087, abs=0.001)
    assert figures["phase_margin_deg"] == pytest.approx(22.47, abs=0.01)
    assert figures["bandwidth_mhz"] == pytest.approx(9.591, abs=0.001)
    assert figures["zero_mhz"] == pytest.approx(1 / (2 * np.pi * 10e3 * 100e-12) / 1e6, rel=1e-6, abs=0)
    assert figures["c1_pf"] == pytest.approx(100) and figures["c2_pf"] == pytest.approx(6.25)
    assert figures["filter_fit_error_pct"] == pytest.approx(0.2)


def test_loop_gain_prints_the_figures_of_its_filter_run(monkeypatch, capsys, tmp_path):
    values = {"r": 11e3, "c1": 11e-12, "c2": 0.5625e-12, "r_hold": 500.0, "fit_error": 0.001}
    monkeypatch.setattr(modelbench, "filter_values", lambda corner: values)
    blocks = {"kvco_hz_per_v": 2.5e9, "icp_a": 30e-6, "vmid_v": 0.35, "f_mid_hz": 5e9}
    figures = modelbench.loop_gain(None, blocks)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_margin_deg"]) == pytest.approx(figures["phase_margin_deg"], rel=1e-5, abs=0)
    assert float(printed["r_kohm"]) == pytest.approx(11.0)
    assert float(printed["model_icp_ua"]) == pytest.approx(30.0)
    assert 6 < figures["bandwidth_mhz"] < 15


def test_ring_noise_deck_starts_newton_with_the_ring_enabled(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    corner = Corner("tt", 0.7, 25, header, header, tmp_path, tmp_path)
    blocks = {"band_code": 22, "range_code": 1, "icp_code": 8, "vctrl_v": 0.334}
    voltages = {name: [0.35] * modelbench.BIAS_POINTS for name in ("ring1", "ring2", "ring3")}
    deck = modelbench.ring_noise_deck(corner, blocks, voltages, 0.3256, {"vp": 0.35, "vn": 0.29})
    # the enable is tied high, so its inverse is hinted low for every operating point before the analyses
    assert "Xvco vdd 0 vctrl band5 band4 band3 band2 band1 band0 range1 range0 vdd nbias osc oscb vco\n" in deck
    assert deck.index(".nodeset v(xvco.en_b)=0\n") < deck.index(".control")
    assert deck.count("noise v(meter) vctrl") == modelbench.BIAS_POINTS
