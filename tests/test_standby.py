"""Standby window powers, settling criterion, control checks and deck, on signals with known answers."""
from pathlib import Path

import numpy as np
import pytest

import standby
from pllbench import droop, measure
from pllbench.spice import Corner, SimulationError

VDD = 0.7
PERIOD = 4e-9
PS = 1e-12


def clock(time_s, edges, width=2e-9, rise=20e-12):
    level = np.zeros_like(time_s)
    for edge in edges:
        level += np.clip((time_s - edge) / rise, 0, 1) - np.clip((time_s - edge - width) / rise, 0, 1)
    return VDD * level


# window powers

def test_window_powers_of_a_steady_current():
    time_s = np.linspace(0, 100e-9, 1001)
    powers = standby.window_powers(time_s, np.full_like(time_s, 1e-3), VDD, 10e-9, 20e-9, 4)
    assert powers == pytest.approx([0.7e-3] * 4, rel=1e-9, abs=0)


def test_window_powers_follow_a_current_step_in_time_order():
    time_s = np.linspace(0, 100e-9, 10001)
    current = np.where(time_s < 50e-9, 2e-3, 1e-4)
    powers = standby.window_powers(time_s, current, VDD, 10e-9, 20e-9, 4)
    # windows 10-30, 30-50, 50-70, 70-90 ns
    assert powers == pytest.approx([1.4e-3, 1.4e-3, 70e-6, 70e-6], rel=1e-3, abs=0)


def test_window_powers_take_half_of_a_window_across_the_step():
    time_s = np.linspace(0, 100e-9, 10001)
    current = np.where(time_s < 40e-9, 2e-3, 0.0)
    powers = standby.window_powers(time_s, current, VDD, 30e-9, 20e-9, 1)
    assert powers[0] == pytest.approx(0.7e-3, rel=1e-3, abs=0)


@pytest.mark.parametrize("start, length, count", [(10e-9, 20e-9, 5), (-1e-9, 20e-9, 1), (10e-9, 0.0, 2),
                                                  (10e-9, 20e-9, 0), (10e-9, 20e-9, 2.0)])
def test_window_powers_refuse_windows_outside_or_empty(start, length, count):
    time_s = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        standby.window_powers(time_s, np.full_like(time_s, 1e-3), VDD, start, length, count)


def test_window_powers_refuse_a_current_of_the_wrong_sign():
    time_s = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        standby.window_powers(time_s, np.full_like(time_s, -1e-3), VDD, 0.0, 20e-9, 2)


# settling criterion

def test_settled_power_is_the_window_after_the_first_pair_that_agrees():
    settled = standby.settled_power([10.0, 5.0, 2.0, 1.0, 1.005, 0.999], 0.01)
    assert settled["window"] == 4
    assert settled["previous"] == 1.0
    assert settled["last"] == 1.005
    assert settled["power"] == 0.999
    assert settled["difference"] == pytest.approx(0.005 / 1.005)


def test_settled_power_skips_a_halving():
    settled = standby.settled_power([2.0, 1.0, 1.0, 0.998], 0.01)
    assert settled["window"] == 2
    assert settled["power"] == 0.998


@pytest.mark.parametrize("powers, sign", [([1.0, 1.009, 0.5], 1), ([1.009, 1.0, 0.5], -1)])
def test_settled_power_holds_in_both_orders_with_the_sign_of_the_step(powers, sign):
    settled = standby.settled_power(powers, 0.01)
    assert settled["window"] == 1
    assert settled["power"] == 0.5
    assert np.sign(settled["difference"]) == sign


def test_settled_power_takes_the_fraction_of_the_later_window():
    # 1.0 to 1.0101 is 1.0 % of the later window and 1.01 % of the earlier one
    assert standby.settled_power([1.0, 1.0101, 1.0], 0.01)["window"] == 1
    with pytest.raises(measure.MeasureError):
        standby.settled_power([1.0101, 1.0, 1.0], 0.01)


def test_settled_power_uses_the_stated_tolerance():
    powers = [1.0, 1.02, 1.02]
    with pytest.raises(measure.MeasureError):
        standby.settled_power(powers, 0.01)
    assert standby.settled_power(powers, 0.05)["window"] == 1


def test_settled_power_fails_when_the_power_keeps_falling():
    with pytest.raises(measure.MeasureError, match="never settles"):
        standby.settled_power([8.0, 4.0, 2.0, 1.0, 0.5], 0.01)


def test_settled_power_needs_a_window_after_the_criterion():
    with pytest.raises(measure.MeasureError):
        standby.settled_power([8.0, 4.0, 2.0, 2.0], 0.01)


@pytest.mark.parametrize("powers", [[1.0, 1.0], [1.0, float("nan"), 1.0, 1.0], [1.0, "x", 1.0],
                                    [0.0, 0.0, 0.0], [-1.0, -1.0, -1.0], [[1.0, 1.0, 1.0]]])
def test_settled_power_refuses_garbled_powers(powers):
    with pytest.raises(measure.MeasureError):
        standby.settled_power(powers, 0.01)


@pytest.mark.parametrize("tolerance", [0.0, -0.01, float("nan"), "x"])
def test_settled_power_refuses_a_bad_tolerance(tolerance):
    with pytest.raises(measure.MeasureError):
        standby.settled_power([1.0, 1.0, 1.0], tolerance)


# edges and controls

def test_first_edge_finds_the_requested_edge_after_a_time():
    time_s = np.linspace(0, 20e-9, 20001)
    level = clock(time_s, [2e-9, 6e-9, 10e-9], width=1e-9, rise=10e-12)
    assert standby.first_edge(time_s, level, VDD, "rise", 3e-9) == pytest.approx(6e-9 + 5e-12, abs=1e-13)
    assert standby.first_edge(time_s, level, VDD, "fall", 3.5e-9) == pytest.approx(7e-9 + 5e-12, abs=1e-13)
    with pytest.raises(measure.MeasureError):
        standby.first_edge(time_s, level, VDD, "rise", 11e-9)


def standby_table(time_s, **changes):
    table = {"time": time_s}
    for name, high in standby.STANDBY_LEVELS.items():
        table[name] = np.full_like(time_s, VDD if high else 0.0)
    table.update(changes)
    return table


def test_controls_held_passes_the_standby_levels():
    time_s = np.linspace(0, 100e-9, 1001)
    standby.controls_held(standby_table(time_s), VDD, 10e-9, 90e-9)


@pytest.mark.parametrize("name", ["v(hold)", "v(osc_en)"])
def test_controls_held_fails_on_a_control_that_toggles(name):
    time_s = np.linspace(0, 100e-9, 1001)
    high = standby.STANDBY_LEVELS[name]
    level = np.where((time_s > 50e-9) & (time_s < 52e-9), 0.0 if high else VDD, VDD if high else 0.0)
    table = standby_table(time_s, **{name: level})
    with pytest.raises(measure.MeasureError, match=name.replace("(", r"\(").replace(")", r"\)")):
        standby.controls_held(table, VDD, 10e-9, 90e-9)
    # outside the window it does not count
    standby.controls_held(table, VDD, 60e-9, 90e-9)


def test_controls_held_fails_on_a_missing_control_or_an_empty_window():
    time_s = np.linspace(0, 100e-9, 1001)
    table = standby_table(time_s)
    del table["v(cp_en)"]
    with pytest.raises(measure.MeasureError):
        standby.controls_held(table, VDD, 10e-9, 90e-9)
    with pytest.raises(measure.MeasureError):
        standby.controls_held(standby_table(time_s), VDD, 200e-9, 300e-9)


# awake figures

def awake_table(offset, cycles=12, current=-2e-3):
    time_s = np.arange(0, (cycles + 1) * PERIOD, 2e-12)
    ref_edges = PERIOD * np.arange(1, cycles + 1)
    return {"time": time_s, "v(ref)": clock(time_s, ref_edges), "v(fb)": clock(time_s, ref_edges + offset),
            "i(vdd)": np.full_like(time_s, current)}


@pytest.mark.parametrize("offset", [10 * PS, -30 * PS])
def test_awake_figures_of_a_locked_loop(offset):
    figures = standby.awake_figures(awake_table(offset), VDD, 2 * PERIOD, 10 * PERIOD)
    assert figures["power"] == pytest.approx(1.4e-3, rel=1e-6, abs=0)
    assert figures["ring_hz"] == pytest.approx(5e9, rel=1e-6, abs=0)
    assert figures["phase_error"] == pytest.approx(offset, abs=0.1 * PS)


def test_awake_figures_fail_on_a_slipped_feedback():
    table = awake_table(0.0)
    time_s = table["time"]
    # fb at 262.5 MHz drifts out of its reference cycle
    edges = np.arange(1, 13) * PERIOD * 0.95
    table["v(fb)"] = clock(time_s, edges, width=1.9e-9)
    with pytest.raises(measure.MeasureError):
        standby.awake_figures(table, VDD, 2 * PERIOD, 11 * PERIOD)


# stimulus and deck

def test_sleep_stimulus_keeps_the_writes_and_adds_sleep(tmp_path):
    path = tmp_path / "registers.txt"
    writes = [(1, 10), (0, 5)]
    done = standby.sleep_stimulus(path, writes, PERIOD, [(100e-9, 1)])
    assert done == pytest.approx((2.5 + 2) * PERIOD)
    lines = path.read_text().splitlines()
    names = lines[0].split()[2:]
    rows = [line.split() for line in lines[1:]]
    times = [float(row[0]) for row in rows]
    assert times[0] == 0.0
    assert times[1] == pytest.approx(1.5 * PERIOD)
    assert times[2] == pytest.approx(2.5 * PERIOD)
    assert times[-1] == pytest.approx(100e-9)
    sleep = names.index("sleep") + 1
    assert [row[sleep] for row in rows] == ["0s"] * (len(rows) - 1) + ["1s"]
    # the last row keeps rst_n high and the port idle
    assert rows[-1][1:] == rows[-2][1:sleep] + ["1s"] + rows[-2][sleep + 1:]


def test_sleep_stimulus_refuses_sleep_before_the_writes_end(tmp_path):
    with pytest.raises(SimulationError):
        standby.sleep_stimulus(tmp_path / "registers.txt", [(1, 10)], PERIOD, [(10e-9, 1)])


def test_core_deck_starts_at_the_preset_without_a_shunt(tmp_path):
    corner = Corner(name="tt", vdd=VDD, temp=25.0, header=tmp_path / "header.spice",
                    netlist=tmp_path / "cells.spice", workdir=tmp_path, root=Path("."))
    blocks = {"range_code": 1, "band_code": 24, "vctrl_v": 0.33, "bias_v": {"nbias": 0.3246, "delayed": 0.7}}
    deck = standby.core_deck(corner, tmp_path / "ctrl.so", tmp_path / "registers.txt", 500e-9, blocks,
                             standby.SAVED, "standby.txt")
    lowered = deck.lower()
    assert "rshunt" not in lowered
    assert " uic" in lowered
    assert "vdd vdd 0 pwl(0 0 1.0000e-08 {vdd})" in lowered
    assert ("\n.ic v(vctrl)=0.330000 v(xpll.xlpf.c1top)=0.330000 v(xpll.nbias)=0.324600 "
            "v(xpll.xbias.delayed)=0.700000\n") in lowered
    # nbias held until half a cycle before the ring starts on reference edge 6
    assert "vhold_gate hold_gate 0 pwl(0 1 2.200000e-08 1 2.201000e-08 0)" in lowered
    # nothing but the logic drives the core's controls
    for control in ("cp_en", "clamp", "hold", "osc_en", "div_rst_n", "pfd_rst", "buf_en"):
        assert not any(line.split()[0].lower().startswith("v") and control in line.split()[1:3]
                       for line in deck.splitlines() if line.strip())


# whole run

def step_level(time_s, rise=None, fall=None, edge=10e-12):
    """0 to VDD at rise and back at fall, with linear edges; None leaves that edge out."""
    level = np.ones_like(time_s) if rise is None else np.clip((time_s - rise) / edge, 0, 1)
    if fall is not None:
        level = level - np.clip((time_s - fall) / edge, 0, 1)
    return VDD * np.clip(level, 0, 1)


def run_table(standby_fall=17 * PERIOD, hold_drop=None):
    cycles = 40
    time_s = np.arange(0, cycles * PERIOD, 4e-12)
    ref_edges = PERIOD * np.arange(1, cycles)
    fb_edges = PERIOD * np.arange(5, 17) - 10 * PS
    # awake 2 mA, then one standby window each of 1.1, 1.0, 0.999 and 0.998 mA from the entry
    current = np.where(time_s < 16 * PERIOD + 20 * PS, 2e-3, 1.2e-3)
    for index, amperes in enumerate([1.1e-3, 1.0e-3, 0.999e-3, 0.998e-3]):
        start = 17 * PERIOD + index * 5 * PERIOD
        current = np.where(time_s >= start, amperes, current)
    hold = step_level(time_s, rise=16 * PERIOD)
    if hold_drop is not None:
        hold = np.where((time_s > hold_drop) & (time_s < hold_drop + 100 * PS), 0.0, hold)
    return {
        "time": time_s,
        "i(vdd)": -current,
        "v(ref)": clock(time_s, ref_edges),
        "v(fb)": clock(time_s, fb_edges),
        "v(vctrl)": np.full_like(time_s, 0.33),
        "v(cp_en)": step_level(time_s, rise=3 * PERIOD, fall=16 * PERIOD),
        "v(pfd_rst)": VDD - step_level(time_s, rise=5.5 * PERIOD, fall=16 * PERIOD),
        "v(hold)": hold,
        "v(clamp)": np.zeros_like(time_s),
        "v(osc_en)": step_level(time_s, rise=4 * PERIOD, fall=standby_fall),
        "v(buf_en)": step_level(time_s, rise=4 * PERIOD, fall=17 * PERIOD),
        "v(div_rst_n)": step_level(time_s, rise=5 * PERIOD, fall=17 * PERIOD),
    }


def test_standby_figures_of_a_known_run(monkeypatch):
    monkeypatch.setattr(standby, "AWAKE_CYCLES", 4)
    monkeypatch.setattr(standby, "WINDOW_CYCLES", 5)
    monkeypatch.setattr(standby, "STANDBY_WINDOWS", 4)
    figures = standby.standby_figures(run_table(), VDD, 2.5 * PERIOD, 14.5 * PERIOD)
    assert figures["pump_start"] == pytest.approx(5.5 * PERIOD + 5 * PS, abs=PS)
    assert figures["pump_stop"] == pytest.approx(16 * PERIOD + 5 * PS, abs=PS)
    assert figures["hold"] == pytest.approx(16 * PERIOD + 5 * PS, abs=PS)
    assert figures["standby"] == pytest.approx(17 * PERIOD + 5 * PS, abs=PS)
    assert figures["awake"]["power"] == pytest.approx(1.4e-3, rel=1e-6, abs=0)
    assert figures["awake"]["ring_hz"] == pytest.approx(5e9, rel=1e-6, abs=0)
    assert figures["awake"]["phase_error"] == pytest.approx(-10 * PS, abs=0.1 * PS)
    # windows start 5 ps after the 1.1 mA step, so the first holds 5 ps of the 1.2 mA before it
    assert figures["powers"][1] == pytest.approx(0.7e-3, rel=1e-3, abs=0)
    assert figures["settled"]["window"] == 2
    assert figures["settled"]["power"] == pytest.approx(0.998e-3 * VDD, rel=1e-3, abs=0)


def test_standby_figures_fail_when_the_logic_never_enters_standby(monkeypatch):
    monkeypatch.setattr(standby, "STANDBY_WINDOWS", 4)
    with pytest.raises(measure.MeasureError):
        standby.standby_figures(run_table(standby_fall=None), VDD, 2.5 * PERIOD, 14.5 * PERIOD)


def test_standby_figures_fail_when_a_control_leaves_standby(monkeypatch):
    monkeypatch.setattr(standby, "WINDOW_CYCLES", 5)
    monkeypatch.setattr(standby, "STANDBY_WINDOWS", 4)
    with pytest.raises(measure.MeasureError, match="hold"):
        standby.standby_figures(run_table(hold_drop=30 * PERIOD), VDD, 2.5 * PERIOD, 14.5 * PERIOD)


def test_standby_figures_fail_when_the_run_is_too_short(monkeypatch):
    monkeypatch.setattr(standby, "WINDOW_CYCLES", 5)
    monkeypatch.setattr(standby, "STANDBY_WINDOWS", 6)
    with pytest.raises(measure.MeasureError, match="before the last window"):
        standby.standby_figures(run_table(), VDD, 2.5 * PERIOD, 14.5 * PERIOD)


def test_settled_power_takes_the_floor_at_a_low_level():
    # 0.3 uW is 1.5 % of 19.7 uW, outside the tolerance but inside a 0.5 uW floor
    powers = [30e-6, 20e-6, 19.7e-6, 19.5e-6]
    settled = standby.settled_power(powers, 0.01, 0.5e-6)
    assert settled["window"] == 2
    assert settled["power"] == 19.5e-6
    with pytest.raises(measure.MeasureError, match="never settles"):
        standby.settled_power(powers, 0.01, 0.1e-6)


def test_settled_power_refuses_a_floor_that_is_not_positive():
    with pytest.raises(measure.MeasureError):
        standby.settled_power([1.0, 1.0, 1.0], 0.01, 0.0)


# droop of C1 and vctrl

C1 = 9e-12
C2 = 0.5625e-12


def droop_table(c1_loss, vctrl_loss, release_loss, times, before=0.33, plate=-0.2e-3):
    """C1 and vctrl at before, C1 losing c1_loss and vctrl vctrl_loss over standby, vctrl release_loss low at
    the release with C1 back on it."""
    time_s = np.linspace(0, times["stop"], 200001)
    floating = (time_s >= times["sleep"]) & (time_s < times["wake"])
    fraction = np.clip((time_s - times["sleep"]) / (times["wake"] - times["sleep"]), 0, 1)
    bottom = np.where(floating, plate * fraction, 0.0)
    vctrl = before - vctrl_loss * fraction
    vctrl = np.where(time_s >= times["wake"], before - release_loss, vctrl)
    top = np.where(time_s >= times["wake"], before - release_loss, before - c1_loss * fraction + bottom)
    return {"time": time_s, "v(vctrl)": vctrl, "v(xlpf.c1top)": top, "v(xlpf.c1bot)": bottom,
            "v(xcp.dump)": vctrl + 1e-3}


def test_droop_figures_of_a_known_loss():
    times = droop.timeline()
    table = droop_table(2e-3, 5e-3, 2.2e-3, times)
    figures = droop.droop_figures(table, C1, C2, times)
    assert figures["droop_c1_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["droop_vctrl_floating_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["droop_vctrl_mv"] == pytest.approx(2.2, abs=1e-6)
    assert figures["charge_lost_fc"] == pytest.approx((C1 + C2) * 2.2e-3 * 1e15, rel=1e-6, abs=0)
    assert figures["plate_mv"] == pytest.approx(-0.2, abs=0.001)
    assert figures["dump_offset_mv"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("loss", [1e-3, -1e-3])
def test_droop_figures_keep_the_sign_of_the_loss(loss):
    times = droop.timeline()
    figures = droop.droop_figures(droop_table(loss, loss, loss, times), C1, C2, times)
    assert np.sign(figures["droop_c1_mv"]) == np.sign(loss)
    assert np.sign(figures["droop_vctrl_mv"]) == np.sign(loss)
    assert np.sign(figures["charge_lost_fc"]) == np.sign(loss)


def test_droop_figures_take_c1_across_its_plates():
    # the plate falls 1 mV with the top, so C1 itself keeps its charge
    times = droop.timeline()
    table = droop_table(0.0, 0.0, 0.0, times, plate=-1e-3)
    figures = droop.droop_figures(table, C1, C2, times)
    assert figures["droop_c1_mv"] == pytest.approx(0.0, abs=1e-3)


def test_droop_figures_refuse_a_missing_vector_or_a_short_run():
    times = droop.timeline()
    table = droop_table(1e-3, 1e-3, 1e-3, times)
    del table["v(xlpf.c1bot)"]
    with pytest.raises(measure.MeasureError):
        droop.droop_figures(table, C1, C2, times)
    table = droop_table(1e-3, 1e-3, 1e-3, times)
    short = {name: values[table["time"] < times["wake"]] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        droop.droop_figures(short, C1, C2, times)


@pytest.mark.parametrize("c1", [0.0, -9e-12, float("nan")])
def test_droop_figures_refuse_a_bad_capacitance(c1):
    times = droop.timeline()
    with pytest.raises(measure.MeasureError):
        droop.droop_figures(droop_table(1e-3, 1e-3, 1e-3, times), c1, C2, times)


def test_droop_figures_refuse_times_out_of_order():
    times = droop.timeline()
    table = droop_table(1e-3, 1e-3, 1e-3, times)
    swapped = dict(times, sleep=times["wake"], wake=times["sleep"])
    with pytest.raises(measure.MeasureError):
        droop.droop_figures(table, C1, C2, swapped)


def test_droop_deck_floats_c1_for_20_us_without_a_shunt(tmp_path):
    times = droop.timeline()
    deck = droop.droop_deck(tmp_path / "header.spice", tmp_path / "cells.spice", VDD, 1, 8, 0.33, times)
    lowered = deck.lower()
    assert "rshunt" not in lowered
    assert " uic" not in lowered
    assert ".ic v(vctrl)=0.330000 v(xlpf.c1top)=0.330000" in lowered
    assert times["wake"] - times["sleep"] == pytest.approx(20e-6)
    assert times["release"] - times["wake"] == pytest.approx(10.5 * PERIOD)
    # hold rises and cp_en falls on the park edge, and both return on the wake edge
    def level(name, when):
        line = next(line for line in deck.splitlines() if line.startswith(name))
        values = [float(word) for word in line[line.index("(") + 1:line.index(")")].split()]
        return np.interp(when, values[0::2], values[1::2])

    inside = [times["sleep"] + 1e-9, times["wake"] - 1e-9]
    outside = [times["sleep"] - 1e-9, times["wake"] + 1e-9]
    assert level("Vhold", inside) == pytest.approx([VDD, VDD])
    assert level("Vhold", outside) == pytest.approx([0, 0])
    assert level("Vcp_en", inside) == pytest.approx([0, 0])
    assert level("Vcp_en", outside) == pytest.approx([VDD, VDD])
    # code 8 and range 01
    assert f"Vicp3 icp3 0 {VDD}" in deck and "Vicp0 icp0 0 0" in deck
    assert f"Vrange0 range0 0 {VDD}" in deck and "Vrange1 range1 0 0" in deck


def test_hot_header_replaces_the_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n")
    corner = Corner(name="tt", vdd=VDD, temp=25.0, header=header, netlist=tmp_path / "cells.spice",
                    workdir=tmp_path, root=Path("."))
    text = droop.hot_header(corner, tmp_path / "droop").read_text()
    assert ".temp 125" in text and ".temp 25" not in text
    assert ".param vdd=0.7" in text
    header.write_text("* tt\n.include models.pm\n")
    with pytest.raises(SimulationError):
        droop.hot_header(corner, tmp_path / "droop")
