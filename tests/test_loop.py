"""Closed-loop figures, model comparison, logic codes and stimulus, on signals with known answers."""
import math
from pathlib import Path

import numpy as np
import pytest

import loop
from pllbench import measure
from pllbench.loopfigures import (compared_errors, edge_counts, first_error, first_settled, held_figures,
                                  lock_phase_fit, loop_figures, model_comparison, response_figures, rise_time,
                                  start_placement, step_response, window_frequency, window_means)
from pllbench.netlist import transistor_count
from pllbench.pumpfigures import ONE_EDGE_S, ONE_EDGE_STOP_S

VDD = 0.7
PERIOD = 4e-9
PS = 1e-12
ROOT = Path(__file__).resolve().parents[1]


def clock(time_s, edges, width=2e-9, rise=20e-12):
    """Rail-to-rail clock with linear edges starting at each of edges."""
    level = np.zeros_like(time_s)
    for edge in edges:
        up = np.clip((time_s - edge) / rise, 0, 1)
        down = np.clip((time_s - edge - width) / rise, 0, 1)
        level += up - down
    return VDD * level


def table(fb_offsets, lock_from=0.0, current=-1e-3, cycles=60, pump_from=0.5 * PERIOD, vctrl=0.36):
    step = 4e-12
    time_s = np.arange(0, (cycles + 0.75) * PERIOD, step)
    ref_edges = PERIOD * np.arange(1, cycles + 1)
    fb_edges = ref_edges + np.asarray(fb_offsets)
    return {
        "time": time_s,
        "v(ref)": clock(time_s, ref_edges),
        "v(fb)": clock(time_s, fb_edges),
        "v(lock)": np.where(time_s >= lock_from, VDD, 0.0),
        "i(vdd)": np.full_like(time_s, current),
        "v(vctrl)": np.full_like(time_s, vctrl),
        "v(pfd_rst)": np.where(time_s >= pump_from, 0.0, VDD),
    }


# loop figures

def test_locked_loop_with_known_offset():
    figures = loop_figures(table(np.full(60, 10 * PS)), VDD, PERIOD)
    assert figures["locked"] == 1
    assert figures["criterion"]
    assert figures["static_phase_error"] == pytest.approx(10 * PS, abs=0.2 * PS)
    assert figures["power"] == pytest.approx(0.7e-3, rel=1e-6)
    assert figures["vctrl_settled"] == pytest.approx(0.36)
    assert figures["errors"].size == 60
    assert figures["criterion_edges"] == 40


def test_early_feedback_gives_the_same_magnitude():
    figures = loop_figures(table(np.full(60, -10 * PS)), VDD, PERIOD)
    assert figures["static_phase_error"] == pytest.approx(10 * PS, abs=0.2 * PS)
    assert figures["mean_last"] == pytest.approx(-10 * PS, abs=0.2 * PS)


def test_one_late_edge_in_the_window_breaks_lock():
    offsets = np.full(60, 5 * PS)
    offsets[55] = 40 * PS
    figures = loop_figures(table(offsets), VDD, PERIOD)
    assert figures["locked"] == 0
    assert figures["worst_error"] == pytest.approx(40 * PS, abs=0.2 * PS)


def test_late_edge_before_the_criterion_windows_is_ignored():
    offsets = np.full(60, 5 * PS)
    offsets[5] = 300 * PS
    assert loop_figures(table(offsets), VDD, PERIOD)["locked"] == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_between_the_windows_fails_the_criterion(sign):
    # 2 ps between the window means, every edge still within 25 ps
    offsets = np.concatenate([np.zeros(40), np.full(20, sign * 2 * PS)])
    figures = loop_figures(table(offsets), VDD, PERIOD)
    assert figures["edges_within"]
    assert figures["criterion_difference"] == pytest.approx(sign * 2 * PS, abs=0.2 * PS)
    assert not figures["criterion"]
    assert figures["locked"] == 0


def test_lock_low_in_the_previous_window_fails_the_criterion():
    figures = loop_figures(table(np.zeros(60), lock_from=30 * PERIOD), VDD, PERIOD)
    assert figures["lock_high"]
    assert not figures["criterion"]
    assert figures["locked"] == 0
    assert figures["lock_time"] == pytest.approx(30 * PERIOD, abs=5 * PS)


def test_lock_low_inside_the_last_window_breaks_lock():
    figures = loop_figures(table(np.zeros(60), lock_from=50 * PERIOD), VDD, PERIOD)
    assert figures["locked"] == 0
    assert figures["edges_within"]
    assert not figures["lock_high"]


def test_compared_edges_start_after_the_pump():
    figures = loop_figures(table(np.full(60, 3 * PS), pump_from=10.5 * PERIOD), VDD, PERIOD)
    assert figures["errors"].size == 50
    # crossings sit halfway up the 20 ps edges
    assert figures["compared_edges"][0] == pytest.approx(11 * PERIOD + 10 * PS, abs=1 * PS)


def test_power_scales_with_current():
    figures = loop_figures(table(np.zeros(60), current=-2e-3), VDD, PERIOD)
    assert figures["power"] == pytest.approx(1.4e-3, rel=1e-6)


@pytest.mark.parametrize("column", ["v(lock)", "v(vctrl)", "v(pfd_rst)", "i(vdd)"])
def test_missing_column_fails(column):
    data = table(np.zeros(60))
    del data[column]
    with pytest.raises(measure.MeasureError):
        loop_figures(data, VDD, PERIOD)


def test_too_short_a_run_fails():
    with pytest.raises(measure.MeasureError):
        loop_figures(table(np.zeros(30), cycles=30), VDD, PERIOD)


def test_pump_that_never_starts_fails():
    with pytest.raises(measure.MeasureError):
        loop_figures(table(np.zeros(60), pump_from=1.0), VDD, PERIOD)


def test_compared_errors_drop_an_unanswered_last_edge():
    ref_edges = PERIOD * np.arange(1, 8)
    fb_edges = ref_edges[:-1] + 7 * PS
    compared, errors = compared_errors(ref_edges, fb_edges, 2.5 * PERIOD, PERIOD)
    assert compared == pytest.approx(PERIOD * np.arange(3, 7))
    assert errors == pytest.approx(np.full(4, 7 * PS))


# settling criterion

def test_window_means_known_answer():
    errors = np.concatenate([np.full(5, 9.0), np.full(20, 1.0), np.full(20, 3.0)])
    assert window_means(errors) == pytest.approx((1.0, 3.0))
    assert window_means(errors[::-1]) == pytest.approx((2.5, 3.0))


def test_first_settled_finds_the_first_quiet_pair():
    errors = np.concatenate([np.linspace(50, 0, 30) * PS, np.zeros(50)])
    lock = np.ones(errors.size, dtype=bool)
    end = first_settled(errors, lock)
    assert end is not None
    previous, last = window_means(errors[:end])
    assert abs(last - previous) <= 1 * PS
    previous, last = window_means(errors[:end - 1])
    assert abs(last - previous) > 1 * PS


def test_first_settled_waits_for_lock():
    errors = np.zeros(80)
    lock = np.arange(80) >= 30
    assert first_settled(errors, lock) == 70
    assert first_settled(errors, np.zeros(80, dtype=bool)) is None


def test_first_settled_bad_lock_length():
    with pytest.raises(measure.MeasureError):
        first_settled(np.zeros(50), np.ones(49, dtype=bool))


# response figures and the model comparison

def decay(start, tau_cycles, count=300, settled=0.0):
    return settled + start * np.exp(-np.arange(count) / tau_cycles)


def ringing(start, tau_cycles=10, count=300, settled=0.0, edges_per_turn=8):
    """A damped response whose extremes fall on edges: start e^(-k/tau) cos(2 pi k / edges_per_turn)."""
    index = np.arange(count)
    return settled + start * np.exp(-index / tau_cycles) * np.cos(2 * np.pi * index / edges_per_turn)


@pytest.mark.parametrize("sign", [1, -1])
def test_response_figures_of_a_damped_response(sign):
    figures = response_figures(ringing(sign * 100 * PS, settled=-11 * PS), PERIOD)
    assert figures["settled"] == pytest.approx(-11 * PS, abs=0.01 * PS)
    assert figures["step"] == pytest.approx(sign * 100 * PS)
    # the first swing past the mean is edge 4, 100 e^-0.4
    assert figures["overshoot"] == pytest.approx(100 * math.exp(-0.4) * PS, rel=1e-9)
    assert figures["overshoot_edge"] == 4
    # edge 28 (100 e^-2.8 = 6.08 ps) is the last outside 5 ps, and edge 29 is 100 e^-2.9 cos(pi/4) inside
    outside = 100 * math.exp(-2.8)
    inside = 100 * math.exp(-2.9) * math.cos(math.pi / 4)
    assert figures["settle_time"] == pytest.approx((28 + (outside - 5) / (outside - inside)) * PERIOD, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_response_figures_overshoot_on_the_far_side(sign):
    errors = sign * np.concatenate([[80, 40, 0, -30, -10, -2], np.zeros(30)]) * PS
    figures = response_figures(errors, PERIOD)
    assert figures["overshoot"] == pytest.approx(30 * PS)
    assert figures["overshoot_edge"] == 3
    # the last edge outside 5 ps is edge 4 (-10), entering the band two thirds of the way to edge 5
    assert figures["settle_time"] == pytest.approx((4 + 5 / 8) * PERIOD)


def test_response_figures_a_peak_on_the_step_side_is_no_overshoot():
    errors = np.concatenate([[60, 90, 20, -7, -2], np.zeros(30)]) * PS
    assert response_figures(errors, PERIOD)["overshoot"] == pytest.approx(7 * PS)


@pytest.mark.parametrize("sign", [1, -1])
def test_response_figures_of_a_monotone_response_settle_without_overshoot(sign):
    errors = decay(sign * 100 * PS, 10, settled=12 * PS)
    figures = response_figures(errors, PERIOD)
    assert figures["overshoot"] is None
    assert figures["overshoot_past_mean"] < 1e-3 * PS
    # 100 e^(-k/10) falls to 5 ps at k = 10 ln 20, with the settled mean taken over the last 20 edges
    assert figures["settle_time"] == pytest.approx(10 * math.log(20) * PERIOD, rel=0.01)
    assert figures["step"] == pytest.approx(sign * 100 * PS, rel=1e-6)


def test_response_figures_an_overshoot_under_the_floor_is_none():
    errors = np.concatenate([[100, 50, 20, -0.5, 0], np.zeros(30)]) * PS
    figures = response_figures(errors, PERIOD)
    assert figures["overshoot"] is None
    assert figures["overshoot_past_mean"] == pytest.approx(0.5 * PS)
    assert figures["settle_time"] == pytest.approx((2 + 15 / 20.5) * PERIOD)


@pytest.mark.parametrize("errors", [
    np.zeros(40),
    np.zeros(10),
    np.concatenate([np.zeros(30), [np.nan]]),
    np.concatenate([[80 * PS], np.zeros(20), [40 * PS]]),
    "garbled",
])
def test_response_figures_garbled_fails(errors):
    with pytest.raises(measure.MeasureError):
        response_figures(errors, PERIOD)


def test_model_comparison_known_answers_both_orders():
    slow = ringing(100 * PS, tau_cycles=20)
    fast = ringing(100 * PS, tau_cycles=10)
    big, small = 100 * math.exp(-0.2), 100 * math.exp(-0.4)
    ours_slow = model_comparison(slow, fast, PERIOD)
    assert ours_slow["overshoot_transistor"] == pytest.approx(big * PS)
    assert ours_slow["overshoot_model"] == pytest.approx(small * PS)
    assert ours_slow["peak_error_pct"] == pytest.approx(100 * (big - small) / big, rel=1e-5)
    ours_fast = model_comparison(fast, slow, PERIOD)
    assert ours_fast["peak_error_pct"] == pytest.approx(100 * (big - small) / small, rel=1e-5)
    settle_slow = response_figures(slow, PERIOD)["settle_time"]
    settle_fast = response_figures(fast, PERIOD)["settle_time"]
    assert settle_slow > 1.5 * settle_fast
    assert ours_slow["settle_error_pct"] == pytest.approx(100 * (settle_slow - settle_fast) / settle_slow)
    assert ours_fast["settle_error_pct"] == pytest.approx(100 * (settle_slow - settle_fast) / settle_fast)


def test_model_comparison_identical_responses():
    response = ringing(90 * PS, tau_cycles=12)
    result = model_comparison(response, response.copy(), PERIOD)
    assert result["settle_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["peak_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_model_comparison_of_a_monotone_response_gives_settling_and_fails_only_the_peak():
    ringing_model = ringing(100 * PS, tau_cycles=10)
    monotone = decay(100 * PS, 10)
    result = model_comparison(monotone, ringing_model, PERIOD)
    settle_monotone = response_figures(monotone, PERIOD)["settle_time"]
    settle_ringing = response_figures(ringing_model, PERIOD)["settle_time"]
    assert result["settle_error_pct"] == pytest.approx(
        100 * abs(settle_ringing - settle_monotone) / settle_monotone)
    assert result["peak_error_pct"] is None
    assert "transistor" in result["peak_unmeasured"] and "model" not in result["peak_unmeasured"]


def test_model_comparison_names_a_flat_model_response():
    result = model_comparison(ringing(100 * PS), decay(100 * PS, 10), PERIOD)
    assert result["peak_error_pct"] is None
    assert "model response" in result["peak_unmeasured"]
    assert result["settle_error_pct"] > 0


def test_model_comparison_fails_on_opposite_steps():
    with pytest.raises(measure.MeasureError):
        model_comparison(ringing(100 * PS), ringing(-100 * PS), PERIOD)


def test_model_comparison_fails_on_unequal_lengths_or_nan():
    with pytest.raises(measure.MeasureError):
        model_comparison(ringing(80 * PS), ringing(80 * PS, count=200), PERIOD)
    model = ringing(80 * PS)
    model[50] = np.nan
    with pytest.raises(measure.MeasureError):
        model_comparison(ringing(80 * PS), model, PERIOD)
    with pytest.raises(measure.MeasureError):
        model_comparison("garbled", ringing(80 * PS), PERIOD)


def test_model_comparison_needs_a_transient():
    with pytest.raises(measure.MeasureError):
        model_comparison(np.zeros(60), ringing(80 * PS, count=60), PERIOD)


# the ring's frequency in the start run

def test_window_frequency_counts_only_the_edges_inside():
    edges = np.concatenate([1e-9 + 250 * PS * np.arange(20), 6e-9 + 200 * PS * np.arange(50)])
    assert window_frequency(edges, 6e-9, 20e-9) == pytest.approx(5e9)
    assert window_frequency(edges, 0.5e-9, 5.9e-9) == pytest.approx(4e9)


@pytest.mark.parametrize("edges, start, stop", [
    (200 * PS * np.arange(50), 5e-9, 6e-9),
    (200 * PS * np.arange(50)[::-1], 0.0, 10e-9),
    ("garbled", 0.0, 10e-9),
    (200 * PS * np.arange(50), float("nan"), 10e-9),
])
def test_window_frequency_too_few_or_garbled_edges_fail(edges, start, stop):
    with pytest.raises(measure.MeasureError):
        window_frequency(edges, start, stop)


@pytest.mark.parametrize("ring_hz, moved_mv", [(4.99e9, 4.0), (5.01e9, -4.0)])
def test_exact_preset_moves_vctrl_by_the_error_over_kvco(ring_hz, moved_mv):
    assert loop.exact_preset(0.35, ring_hz, 2.5e9, 0.7) == pytest.approx(0.35 + moved_mv * 1e-3)


def test_exact_preset_outside_the_window_fails():
    with pytest.raises(loop.SimulationError, match="window"):
        loop.exact_preset(0.21, 5.1e9, 2.5e9, 0.7)


# start placement

RING = 200 * PS


def start_edges_of(release=100 * PS, taken=230 * PS, latency=60 * PS):
    osc = 30 * PS + RING * np.arange(41)
    return {"osc_edges": osc, "half_edges": np.array([taken + 20 * PS, taken + 420 * PS]),
            "fb_edges": np.array([taken + latency, taken + latency + PERIOD]), "release": release,
            "compared_edge": release - 8 * PS + PERIOD}


def test_start_placement_known_answer():
    # taken edge 130 ps after the release, compared fb edge 198 ps late, so a fixed 68 ps
    placement = start_placement(**start_edges_of(), target=100 * PS, minimum_wait=10 * PS)
    assert placement["first_error"] == pytest.approx(198 * PS)
    assert placement["first_wait"] == pytest.approx(130 * PS)
    assert placement["latency"] == pytest.approx(60 * PS)
    assert placement["ring_period"] == pytest.approx(RING)
    assert placement["wait"] == pytest.approx(32 * PS)
    assert placement["delay"] == pytest.approx(98 * PS)
    assert placement["predicted"] == pytest.approx(100 * PS)


def test_start_placement_takes_the_next_ring_edge_for_a_larger_error():
    placement = start_placement(**start_edges_of(), target=250 * PS, minimum_wait=10 * PS)
    assert placement["wait"] == pytest.approx(182 * PS)
    assert placement["delay"] == pytest.approx(148 * PS)
    assert placement["predicted"] == pytest.approx(250 * PS)


@pytest.mark.parametrize("target, minimum_wait", [(100 * PS, 40 * PS), (300 * PS, 10 * PS)])
def test_start_placement_out_of_reach_fails(target, minimum_wait):
    with pytest.raises(measure.MeasureError):
        start_placement(**start_edges_of(), target=target, minimum_wait=minimum_wait)


@pytest.mark.parametrize("change", [
    {"half_edges": np.array([50 * PS])},
    {"fb_edges": np.array([290 * PS])},
    {"fb_edges": np.array([150 * PS, 290 * PS, 290 * PS + PERIOD])},
    {"osc_edges": np.array([30 * PS, 30 * PS])},
    {"osc_edges": np.array([30 * PS, 60 * PS])},
    {"release": float("nan")},
    {"half_edges": "garbled"},
])
def test_start_placement_garbled_fails(change):
    edges = start_edges_of()
    edges.update(change)
    with pytest.raises(measure.MeasureError):
        start_placement(**edges, target=100 * PS, minimum_wait=10 * PS)


# pump code of the logic

PUMP_FUNCTION = """
  function automatic logic [3:0] pump_code(input logic [3:0] half_n);
    case (half_n)
      4'd6:    pump_code = 4'd3;
      4'd10:   pump_code = 4'd11;  // N = 20
      default: pump_code = 4'd7;
    endcase
  endfunction
"""


def test_pump_code_table_of_the_logic():
    table = loop.pump_code_table((ROOT / "rtl" / "pll_ctrl.sv").read_text())
    assert set(range(6, 13)) <= set(table)
    assert loop.logic_pump_code(ROOT, 10) == table[10]


def test_pump_code_table_known_answer():
    assert loop.pump_code_table(PUMP_FUNCTION) == {6: 3, 10: 11, None: 7}


@pytest.mark.parametrize("text", [
    "",
    PUMP_FUNCTION.replace("pump_code(", "pump_gain("),
    PUMP_FUNCTION.replace("4'd10:   pump_code = 4'd11;", "4'd10:   pump_code = half_n + 1;"),
    PUMP_FUNCTION.replace("4'd6:    pump_code = 4'd3;", "4'd10:   pump_code = 4'd3;"),
    PUMP_FUNCTION.replace("4'd11", "4'd19"),
    PUMP_FUNCTION.replace("case (half_n)", "").replace("endcase", ""),
], ids=["empty", "renamed", "expression", "repeated", "too wide", "no case"])
def test_pump_code_table_garbled_fails(text):
    with pytest.raises(loop.SimulationError):
        loop.pump_code_table(text)


def test_logic_code_reads_the_driven_bits():
    time_s = np.linspace(0, 10e-9, 101)
    data = {"time": time_s}
    for bit, level in enumerate([0, 0, 0, 1]):
        data[f"v(icp{bit})"] = np.where(time_s > 2e-9, level * VDD, VDD / 2)
    assert loop.logic_code(data, VDD, 3e-9) == 8
    data["v(icp0)"] = np.where(time_s > 6e-9, VDD, 0.0)
    assert loop.logic_code(data, VDD, 6.5e-9) == 9
    with pytest.raises(measure.MeasureError):
        loop.logic_code(data, VDD, 3e-9)


def test_first_error_is_the_edge_after_the_pump_starts():
    offsets = np.full(60, 5 * PS)
    offsets[:3] = [300 * PS, 180 * PS, 102 * PS]
    assert first_error(table(offsets, pump_from=2.5 * PERIOD), VDD, PERIOD) == pytest.approx(102 * PS, abs=0.2 * PS)
    data = table(offsets)
    del data["v(pfd_rst)"]
    with pytest.raises(measure.MeasureError):
        first_error(data, VDD, PERIOD)


def start_table(osc_en_at, release_at, cycles=20):
    time_s = np.arange(0, (cycles + 0.75) * PERIOD, 4e-12)
    ramp = loop.CONTROL_RAMP_S
    return {
        "time": time_s,
        "v(ref)": clock(time_s, PERIOD * np.arange(1, cycles + 1)),
        "v(osc_en)": VDD * np.clip((time_s - osc_en_at) / ramp, 0, 1),
        "v(div_rst_n)": VDD * np.clip((time_s - release_at) / ramp, 0, 1),
    }


def test_start_edges_follow_their_reference_edges():
    # the test clock crosses vdd/2 10 ps after each edge's start
    ref_6, ref_16 = 6 * PERIOD + 10 * PS, 16 * PERIOD + 10 * PS
    delays = loop.start_edges(start_table(ref_6 + 7 * PS, ref_16 + 9 * PS), VDD, PERIOD, 6)
    assert delays["osc_en"] == pytest.approx(7 * PS, abs=0.1 * PS)
    assert delays["div_rst_n"] == pytest.approx(9 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("osc_en_at, release_at", [
    (5 * PERIOD + 17 * PS, 16 * PERIOD + 17 * PS),
    (6 * PERIOD + 17 * PS, 15 * PERIOD + 17 * PS),
    (6 * PERIOD + 17 * PS, 17 * PERIOD + 17 * PS),
    (6 * PERIOD + 17 * PS, 30 * PERIOD),
])
def test_start_edges_on_other_reference_edges_fail(osc_en_at, release_at):
    with pytest.raises(measure.MeasureError):
        loop.start_edges(start_table(osc_en_at, release_at), VDD, PERIOD, 6)


def test_reference_stretch_delays_one_edge_and_every_later_one():
    text = loop.reference_pwl(12, PERIOD, VDD, delay=37 * PS, delayed_edge=10)
    values = [float(word) for word in text.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    middles = (times[1:] + times[:-1]) / 2
    rising = middles[(levels[1:] > VDD / 2) & (levels[:-1] < VDD / 2)]
    falling = middles[(levels[1:] < VDD / 2) & (levels[:-1] > VDD / 2)]
    expected = PERIOD * np.arange(1, 13) + np.where(np.arange(1, 13) >= 10, 37 * PS, 0.0)
    assert rising == pytest.approx(expected, abs=1e-15)
    assert falling == pytest.approx(expected + PERIOD / 2, abs=1e-15)
    assert np.all(np.diff(times) > 0)


def test_start_controls_begin_low_and_step_as_the_logic(tmp_path):
    path = tmp_path / "controls.txt"
    blocks = {"band_code": 0b011110, "range_code": 1, "icp_code": 8}
    loop.start_controls(path, blocks, PERIOD, 24.0072e-9, 56.0072e-9)
    rows = [line.split() for line in path.read_text().splitlines()]
    names = rows[0][2:]
    assert names == loop.START_BITS
    states = [dict(zip(names, (word[0] for word in row[1:]))) for row in rows[1:]]
    times = [float(row[0]) for row in rows[1:]]
    assert times == pytest.approx([0.0, PERIOD + loop.LOGIC_DELAY_S, 24.0072e-9, 56.0072e-9])
    # every output low at the operating point, as d_cosim's are before its first evaluation
    assert set(states[0].values()) == {"0"}
    held = states[1]
    assert [held[f"band{i}"] for i in range(6)] == ["0", "1", "1", "1", "1", "0"]
    assert (held["range0"], held["range1"]) == ("1", "0")
    assert [held[f"icp{i}"] for i in range(4)] == ["0", "0", "0", "1"]
    assert [held[f"m{i}"] for i in range(4)] == ["0", "1", "0", "1"]
    assert (held["pfd_rst"], held["osc_en"], held["cp_en"], held["div_rst_n"]) == ("1", "0", "0", "0")
    assert (states[2]["osc_en"], states[2]["cp_en"], states[2]["buf_en"], states[2]["div_rst_n"]) == ("1",) * 3 + ("0",)
    assert (states[3]["div_rst_n"], states[3]["pfd_rst"]) == ("1", "1")


# stimulus

def test_reference_is_periodic():
    text = loop.reference_pwl(6, PERIOD, VDD)
    values = [float(word) for word in text.split()]
    times = np.array(values[0::2])
    levels = np.array(values[1::2])
    rising = times[1:][(levels[1:] > VDD / 2) & (levels[:-1] < VDD / 2)]
    assert rising.size == 6
    assert np.diff(rising) == pytest.approx([PERIOD] * 5, abs=1e-15)


def test_register_writes_leave_the_pump_code_to_the_logic():
    writes = loop.register_writes(1, 35)
    assert [address for address, _ in writes] == [1, 3, 0]
    assert dict(writes) == {1: 10, 3: 0b01100011, 0: 0b101}
    # taken on edges 3 to 5, so osc_en rises on edge 6 (24 ns in the loop bench)
    assert loop.osc_edge_of(writes) == 6


def test_register_stimulus_bits(tmp_path):
    path = tmp_path / "registers.txt"
    names, done = loop.stimulus(path, [(3, 0b01100001)], PERIOD)
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    write = rows[2]
    state = dict(zip(names, (word[0] for word in write[1:])))
    assert float(write[0]) == pytest.approx(2.5 * PERIOD)
    assert state["reg_we"] == "1" and state["rst_n"] == "1"
    assert [state[f"reg_addr{i}"] for i in range(3)] == ["1", "1", "0"]
    assert [state[f"reg_wdata{i}"] for i in range(8)] == ["1", "0", "0", "0", "0", "1", "1", "0"]
    assert done == pytest.approx(3.5 * PERIOD)


NETLIST = """
.subckt leaf a b vss
Nfirst a b vss vss nmos_lvt l=20n nfin=2
Nsecond b a vss vss nmos_lvt l=20n nfin=2
Cw a vss 1f
.ends leaf
.subckt middle a vss
Xone a n1 vss leaf
Xtwo n1 a vss leaf
Nthird a n1 vss vss pmos_lvt l=20n
+ nfin=4
.ends middle
.subckt top a vss
Xm a vss middle
Xl a x vss leaf
.ends top
"""


def test_transistor_count_expands_instances():
    assert transistor_count(NETLIST, "leaf") == 2
    assert transistor_count(NETLIST, "middle") == 5
    assert transistor_count(NETLIST, "top") == 7


def test_transistor_count_unknown_subcircuit_fails():
    with pytest.raises(KeyError):
        transistor_count(NETLIST.replace("Xl a x vss leaf", "Xl a x vss missing"), "top")


def test_figures_read_plain_and_measure_lines():
    from pllbench.spice import figures
    log = "\n".join([
        "f_hz = 5.0E+09",
        "charge              =  4.01795e-16 from=  4.50000e-09 to=  1.25000e-08",
        "t_first             =  1.88215e-09",
        "i_up_a = ",
        "note: nothing = here",
        "f_hz = 5.1E+09",
    ])
    values = figures(log)
    assert values["f_hz"] == pytest.approx(5.1e9)
    assert values["charge"] == pytest.approx(4.01795e-16)
    assert values["t_first"] == pytest.approx(1.88215e-9)
    assert "i_up_a" not in values and "nothing" not in values


def test_seeded_header_replaces_the_seed(tmp_path):
    from pllbench.spice import Corner, SimulationError
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.option seed=1 \n.temp 25\n")
    corner = Corner("tt", 0.7, 25, header, header, tmp_path, tmp_path)
    text = loop.seeded_header(corner, 7)
    assert ".option seed=7" in text and "seed=1" not in text
    header.write_text("* tt\n.temp 25\n")
    with pytest.raises(SimulationError):
        loop.seeded_header(corner, 7)


def test_log_problems_pass_a_stepping_that_a_later_method_mends():
    from pllbench.spice import log_problems
    mended = "\n".join(["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                        "Warning: True gmin stepping failed", "Note: Source stepping completed"])
    assert log_problems(mended) == []
    failed = mended + "\nWarning: source stepping failed\nError: Transient op failed, timestep too small\n"
    assert log_problems(failed) == ["Error: Transient op failed, timestep too small"]
    assert log_problems("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09") != []
    assert log_problems("Error: measure  t_last  :  out of interval") == []
    assert log_problems(" meas tran t_last when v(osc)=0.35 rise=16 failed!") == []
    assert log_problems("Error: no such vector v(osc)") != []


def test_write_once_replaces_whole_and_leaves_equal_text(tmp_path):
    from pllbench.spice import write_once
    path = tmp_path / ".spiceinit"
    write_once(path, "set num_threads=1\nosdi model.osdi\n")
    assert path.read_text() == "set num_threads=1\nosdi model.osdi\n"
    before = path.stat().st_ino
    write_once(path, "set num_threads=1\nosdi model.osdi\n")
    assert path.stat().st_ino == before
    write_once(path, "osdi other.osdi\n")
    assert path.read_text() == "osdi other.osdi\n"
    assert path.stat().st_ino != before
    assert sorted(entry.name for entry in tmp_path.iterdir()) == [".spiceinit"]


@pytest.mark.parametrize("cores, most, count", [(8, 3, 3), (8, 2, 2), (4, 3, 2), (2, 3, 1), (1, 2, 1), (3, 3, 1)])
def test_worker_counts_follow_the_cores_the_process_may_use(monkeypatch, cores, most, count):
    from pllbench import spice
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: set(range(cores)))
    assert spice.workers(most) == count


@pytest.mark.parametrize("most", [0, -1, 2.0, True, "3"])
def test_worker_count_refuses_a_garbled_bound(most):
    from pllbench import spice
    with pytest.raises(ValueError):
        spice.workers(most)


def test_ring_runs_take_2_ps_and_pump_runs_keep_1_ps(tmp_path):
    from pllbench.spice import Corner
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 \n.temp 25\n")
    corner = Corner("tt", 0.7, 25, header, header, tmp_path, tmp_path)
    ring = loop.vco_deck(corner, 1, 33, 0.35, 8, loop.RING_STOP_S)
    assert f".tran 1p {loop.RING_STOP_S:.6e} 0 2p\n" in ring
    assert loop.LOOP_STEP == "4p"
    # en low at the operating point and raised at RING_START_S
    assert "Ven en_src 0 PWL(0 0 2.0000e-10 0 2.2000e-10 {vdd})" in ring
    # six periods from rise 6, reached by the stop down to 3.4 GHz
    assert "meas tran t_first when v(osc)=0.35 rise=6\n" in ring
    assert "meas tran t_last when v(osc)=0.35 rise=12\n" in ring
    assert "let f_hz = 6/(t_last - t_first)\n" in ring
    assert loop.RING_STOP_S == pytest.approx(0.2e-9 + 4.4e-9)
    # the loop's wire loads on the nodes the run shares with pll.sp
    for node in ("nbias", "vmid", "vctrl", "osc", "oscb", "half", "halfb"):
        assert f"Cw_{node} {node} 0 {{1f*wire_scale}}" in ring
    pump = loop.pump_offset_deck(corner, 3, 0.015, 1, 8, 0.35)
    assert ".tran 1p 8.6000e-09 0 1p\n" in pump
    assert loop.pump_tran_line() + "\n" in pump


def test_ring_run_ends_at_the_first_pause_after_its_last_counted_rise(tmp_path):
    from pllbench.spice import Corner
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 \n.temp 25\n")
    corner = Corner("tt", 0.7, 25, header, header, tmp_path, tmp_path)
    ring = loop.vco_deck(corner, 1, 33, 0.35, 8, loop.RING_STOP_S)
    control = ring[ring.index(".control"):]
    assert "stop when time > 1.0000e-09\nrun\n" in control
    assert "meas tran stop_rise_s when v(osc)=0.35 rise=12\n" in control
    # pauses every 0.1 ns up to one pause before the stop, then the rest of the run if the rise never came
    assert f"check < {loop.RING_STOP_S - 0.1e-9:.4e}" in control
    assert "stop when time > $&check\n  resume\n" in control
    assert "end\ndelete all\nif stop_rise_s < 0\n  resume\nend\n" in control
    # the frequency is measured after the run, on the rises it counts
    assert control.index("if stop_rise_s < 0") < control.index("meas tran t_last when v(osc)=0.35 rise=12")
    record = loop.vco_deck(corner, 1, 33, 0.35, 8, loop.RING_STOP_S, last_rise=16)
    assert "meas tran stop_rise_s when v(osc)=0.35 rise=16\n" in record
    whole = loop.vco_deck(corner, 1, 33, 0.35, 8, loop.RING_STOP_S, early=False)
    assert ".control\nrun\nlet sim_end" in whole and "stop when" not in whole
    short = loop.vco_deck(corner, 1, 33, 0.35, 8, 1.05e-9)
    assert ".control\nrun\nlet sim_end" in short and "stop when" not in short


def test_ring_run_finishes_at_its_last_counted_rise_or_at_its_stop():
    loop.ring_finished({"sim_end": 3.0e-9, "stop_rise_s": 2.98e-9}, 4.6e-9)
    loop.ring_finished({"sim_end": 4.6e-9}, 4.6e-9)
    for result in ({"sim_end": 3.0e-9}, {"sim_end": 3.0e-9, "stop_rise_s": -1.0}, {}):
        with pytest.raises(loop.SimulationError):
            loop.ring_finished(result, 4.6e-9)


# pump offset runs

def offset_table(path, charge_per_cycle, ringing=2e-6):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    time_s = np.arange(0, 12.6e-9 + 0.5e-12, 1e-12)
    current = np.zeros_like(time_s)
    for edge in (1e-9, 5e-9, 9e-9):
        current[(time_s >= edge) & (time_s < edge + 20e-12)] = charge_per_cycle / 20e-12
    current += ringing * np.where(np.arange(time_s.size) % 2 == 0, 1.0, -1.0)
    rows = ["time i(vout)"] + [f"{t:.6e} {i:.6e}" for t, i in zip(time_s, current)]
    Path(path).write_text("\n".join(rows) + "\n")


def offset_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=1\n.param vdd=0.665\n")
    return loop.Corner("ss", 0.665, -40, header, header, tmp_path, tmp_path)


def test_offset_deck_writes_its_current_and_keeps_the_lines_the_pump_bench_edits(tmp_path):
    corner = offset_corner(tmp_path)
    nominal = loop.pump_offset_deck(corner, 1, 0.0, 1, 8, 0.35)
    seeded = loop.pump_offset_deck(corner, 4, 0.015, 1, 8, 0.35)
    assert "wrdata pump_nominal.txt i(vout)\n" in nominal
    assert "wrdata pump_seed4.txt i(vout)\n" in seeded
    assert loop.pump_meas_line() == "meas tran charge integ i(vout) from=4.5000e-09 to=8.5000e-09\n"
    for line in (".control\nrun\n", loop.pump_meas_line(),
                 "Vclk clk_src 0 PULSE(0 {vdd} 1n 15p 15p 1.985n 4n)", "Rfb clk_src fb_a 100\n"):
        assert nominal.count(line) == 1


def one_edge_table(path, cycle_charge, leakage=-0.2e-9, vdd=0.665):
    """A one-edge run's written current, up and dn: a 20 ps pulse at the edge carrying the cycle's charge
    less the leakage over the rest of the cycle."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    step = 0.5e-12
    time_s = np.arange(0, ONE_EDGE_STOP_S + step / 2, step)
    index = np.rint(time_s / step).astype(int)
    first = int(round(ONE_EDGE_S / step))
    current = np.full_like(time_s, leakage)
    current[(index >= first) & (index < first + 40)] += (cycle_charge - leakage * PERIOD) / 20e-12
    up = np.where((time_s > ONE_EDGE_S) & (time_s < ONE_EDGE_S + 45e-12), vdd, 0.0)
    dn = np.where((time_s > ONE_EDGE_S + 5e-12) & (time_s < ONE_EDGE_S + 50e-12), vdd, 0.0)
    rows = ["time i(vout) v(up) v(dn)"] + [f"{t:.6e} {i:.6e} {u:.6e} {d:.6e}"
                                           for t, i, u, d in zip(time_s, current, up, dn)]
    Path(path).write_text("\n".join(rows) + "\n")


def test_offsets_remove_each_draws_edge_charge_at_icp(tmp_path, monkeypatch):
    corner = offset_corner(tmp_path)
    icp = 25e-6
    charges = {"nominal": 0.25e-15, "seed1": -0.05e-15, "seed2": 0.4e-15}
    decks = {}

    def fake_run(text, workdir, name):
        draw = Path(workdir).name
        decks[draw] = text
        one_edge_table(Path(workdir) / "edge.txt", charges[draw])
        return {"sim_end": ONE_EDGE_STOP_S, "_cpu_s": 1.0}, ""

    monkeypatch.setattr(loop, "run_deck", fake_run)
    offsets, cpu_s = loop.pump_offsets(corner, 1, 8, 0.35, icp, [1, 2], workers=1)
    assert cpu_s == pytest.approx(3.0)
    for name, charge in charges.items():
        assert offsets[name] == pytest.approx(-charge / icp, rel=0.01)
    # a net up charge of 0.25 fC at 25 uA is nulled with fb 10 ps early
    assert offsets["nominal"] == pytest.approx(-10e-12, rel=0.01)
    assert ".option seed=2" in decks["seed2"] and ".param vt_sigma=0.015" in decks["seed2"]
    assert ".param vt_sigma=0.0\n" in decks["nominal"]
    for text in decks.values():
        assert f".tran 1p {ONE_EDGE_STOP_S:.6e} 0 {loop.PUMP_STEP}" in text
        assert "Vfb fb_src 0 PULSE(0 {vdd} 2.000000e-10" in text


def test_offset_run_without_its_current_fails(tmp_path, monkeypatch):
    corner = offset_corner(tmp_path)
    monkeypatch.setattr(loop, "run_deck", lambda text, workdir, name: ({"sim_end": ONE_EDGE_STOP_S,
                                                                        "_cpu_s": 1.0}, ""))
    with pytest.raises(measure.MeasureError):
        loop.pump_offsets(corner, 1, 8, 0.35, 25e-6, [1], workers=1)


def test_offset_run_that_stops_early_fails(tmp_path, monkeypatch):
    corner = offset_corner(tmp_path)

    def fake_run(text, workdir, name):
        one_edge_table(Path(workdir) / "edge.txt", 0.1e-15)
        return {"sim_end": 0.6e-9, "_cpu_s": 1.0}, ""

    monkeypatch.setattr(loop, "run_deck", fake_run)
    with pytest.raises(loop.SimulationError):
        loop.pump_offsets(corner, 1, 8, 0.35, 25e-6, [1], workers=1)


def test_offsets_need_a_positive_icp(tmp_path, monkeypatch):
    corner = offset_corner(tmp_path)
    monkeypatch.setattr(loop, "run_deck", lambda *args: pytest.fail("no run without Icp"))
    with pytest.raises(measure.MeasureError):
        loop.pump_offsets(corner, 1, 8, 0.35, 0.0, [1], workers=1)


# start at the preset with uic

PRESET_BIAS = {"nbias": 0.3246, "delayed": 0.6999}


def deck_corner(tmp_path):
    from pllbench.spice import Corner
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 25\n")
    return Corner("tt", 0.7, 25, header, header, tmp_path, tmp_path)


def test_ring_run_prints_the_bias_at_its_operating_point(tmp_path):
    ring = loop.vco_deck(deck_corner(tmp_path), 1, 24, 0.35, 8, loop.RING_STOP_S)
    assert 'let bias_nbias = v(nbias)[0]\necho "bias_nbias = $&bias_nbias"\n' in ring
    assert 'let bias_delayed = v(xbias.delayed)[0]\necho "bias_delayed = $&bias_delayed"\n' in ring


def test_bias_levels_of_a_ring_run():
    assert loop.bias_levels({"f_hz": 5e9, "bias_nbias": 0.32, "bias_delayed": 0.7}) == {"nbias": 0.32, "delayed": 0.7}
    with pytest.raises(loop.SimulationError, match="delayed"):
        loop.bias_levels({"f_hz": 5e9, "bias_nbias": 0.32})


def test_preset_lines_set_the_filter_and_the_bias_and_hold_nbias():
    text = loop.preset_lines(0.374, PRESET_BIAS, 22e-9)
    assert (".ic v(vctrl)=0.374000 v(xpll.xlpf.c1top)=0.374000 v(xpll.nbias)=0.324600 "
            "v(xpll.xbias.delayed)=0.699900\n") in text
    assert "Vhold_filter hold_filter 0 0.374000\nVhold_bias hold_bias 0 0.324600\n" in text
    assert ("Shold_0 hold_filter vctrl hold_gate 0 hold\nShold_1 hold_filter xpll.xlpf.c1top hold_gate 0 hold\n"
            "Shold_2 hold_bias xpll.nbias hold_gate 0 hold\n") in text
    assert "Vhold_gate hold_gate 0 PWL(0 1 2.200000e-08 1 2.201000e-08 0)\n" in text
    with pytest.raises(loop.SimulationError, match="nbias"):
        loop.preset_lines(0.374, {"delayed": 0.7}, 22e-9)


def test_hold_release_is_half_a_cycle_before_the_ring_starts():
    assert loop.hold_release(6) == pytest.approx(22e-9)
    assert loop.hold_release(7) == pytest.approx(26e-9)
    writes = loop.register_writes(1, 24)
    # after the last code write (BAND on edge 4, CTRL on edge 5) and before osc_en on edge 6
    assert 5 * PERIOD < loop.hold_release(loop.osc_edge_of(writes)) < 6 * PERIOD


def start_and_loop_decks(tmp_path, **start):
    corner = deck_corner(tmp_path)
    top = tmp_path / "pll.sp"
    yield loop.start_deck(corner, top, tmp_path / "controls.txt", 60e-9, 0.374, PRESET_BIAS, 22e-9, **start)
    yield loop.loop_deck(corner, tmp_path / "ctrl.so", tmp_path / "registers.txt", 80e-9, 0.374, 20, top, "4p",
                         bias=PRESET_BIAS, release=22e-9, **start)


def test_start_and_loop_decks_from_the_preset_ramp_the_supply_with_uic_and_keep_the_shunt(tmp_path):
    for deck in start_and_loop_decks(tmp_path, from_preset=True):
        assert "Vdd vdd 0 PWL(0 0 1.0000e-08 {vdd})\nVbench vbench 0 {vdd}\n" in deck
        assert ".ic v(vctrl)=0.374000 v(xpll.xlpf.c1top)=0.374000 v(xpll.nbias)=0.324600" in deck
        assert f".options method=trap rshunt={loop.RSHUNT}\n" in deck
        assert [line for line in deck.splitlines() if line.startswith(".tran")][0].endswith(" 4p uic")
        assert deck.count(".ic ") == 1


def test_start_and_loop_decks_for_sign_off_start_from_an_operating_point(tmp_path):
    parked = (".nodeset v(xpll.xbuf.y)=0.700000 v(xpll.xbuf.xin)=0.000000 v(xpll.xbuf.c2)=0.000000 "
              "v(xpll.xbuf.c3)=0.700000 v(clk_out)=0.000000\n")
    for which, deck in zip(("start", "loop"), start_and_loop_decks(tmp_path, from_preset=False)):
        assert "Vdd vdd 0 {vdd}\nVbench vbench 0 {vdd}\n" in deck
        assert ".ic v(vctrl)=0.374000 v(xpll.xlpf.c1top)=0.374000\n" in deck
        assert (parked in deck) == (which == "start")
        assert "nbias)=" not in deck and "Vhold" not in deck
        assert f".options method=trap rshunt={loop.RSHUNT}\n" in deck
        assert [line for line in deck.splitlines() if line.startswith(".tran")][0].endswith(" 4p")
    assert loop.FROM_PRESET is False


def test_a_start_from_the_preset_needs_the_bias_presets(tmp_path):
    with pytest.raises(loop.SimulationError, match="bias levels"):
        loop.loop_deck(deck_corner(tmp_path), tmp_path / "ctrl.so", tmp_path / "registers.txt", 80e-9, 0.374, 20,
                       tmp_path / "pll.sp", "4p", from_preset=True)


def test_block_runs_keep_the_bias_levels_of_each_ring_run(tmp_path, monkeypatch):
    levels = {0.35: 0.3250, 0.374: 0.3240}

    def fake_run(text, workdir, name):
        vctrl = float(name.split("_v")[-1]) / 1e6
        return {"sim_end": 1.0, "f_hz": 5e9, "bias_nbias": levels[vctrl], "bias_delayed": 0.7, "_cpu_s": 1.0}, ""

    monkeypatch.setattr(loop, "run_deck", fake_run)
    runs = loop.BlockRuns(deck_corner(tmp_path), 8, workers=1)
    assert runs.bias_levels(1, 24, 0.374) == {"nbias": 0.3240, "delayed": 0.7}
    assert runs.bias_levels(1, 24, 0.35) == {"nbias": 0.3250, "delayed": 0.7}
    assert runs.bias_levels(1, 24, 0.3740000001)["nbias"] == 0.3240


def slow_ring(f_hz, stops):
    """A ring run that makes its cycles only when the deck runs past its last counted rise at f_hz."""
    def fake_run(text, workdir, name):
        stop = float(text.split(".tran 1p ")[1].split()[0])
        stops.append(stop)
        result = {"sim_end": stop, "bias_nbias": 0.32, "bias_delayed": 0.7, "_cpu_s": 1.0}
        # the ring's rises come half a period after en and then one a period
        first = loop.RING_START_S + (loop.RING_FIRST_RISE - 0.5) / f_hz
        if stop > first:
            result["t_first_s"] = first
        if stop > loop.RING_START_S + (loop.RING_LAST_RISE - 0.5) / f_hz:
            result["f_hz"] = f_hz
        return result, ""
    return fake_run


@pytest.mark.parametrize("f_hz", [1.3e9, 2.1e9, 2.5e9])
def test_a_slow_ring_is_rerun_to_two_periods_past_its_last_counted_rise(tmp_path, monkeypatch, f_hz):
    stops = []
    monkeypatch.setattr(loop, "run_deck", slow_ring(f_hz, stops))
    runs = loop.BlockRuns(deck_corner(tmp_path), 8, workers=1)
    assert runs.vco_frequency(0, 63, 0.3675) == f_hz
    # the sixth rise at 5.5 periods gives 5 / 5.5 of f, so the rerun reaches 14 periods over that
    assert stops == [loop.RING_STOP_S, pytest.approx(loop.RING_START_S + 14 * 5.5 / 5 / f_hz)]
    assert stops[1] > loop.RING_START_S + (loop.RING_LAST_RISE - 0.5) / f_hz


def test_a_ring_without_its_first_counted_rise_is_rerun_for_the_slowest_ring(tmp_path, monkeypatch):
    stops = []
    monkeypatch.setattr(loop, "run_deck", slow_ring(1.05e9, stops))
    runs = loop.BlockRuns(deck_corner(tmp_path), 8, workers=1)
    assert runs.vco_frequency(0, 63, 0.3675) == 1.05e9
    assert stops == [loop.RING_STOP_S, pytest.approx(loop.RING_START_S + 14e-9)]


@pytest.mark.parametrize("result, stop", [
    ({}, 14.2e-9),
    ({"t_first_s": 0.1e-9}, 14.2e-9),
    ({"t_first_s": 0.2e-9 + 2.5e-9}, 0.2e-9 + 14 * 2.5e-9 / 5),
    ({"t_first_s": 0.2e-9 + 10e-9}, 14.2e-9),
])
def test_rerun_stop_known_answers(result, stop):
    assert loop.rerun_stop(result) == pytest.approx(stop)


def test_a_ring_below_the_slowest_accepted_fails(tmp_path, monkeypatch):
    stops = []
    monkeypatch.setattr(loop, "run_deck", slow_ring(0.9e9, stops))
    runs = loop.BlockRuns(deck_corner(tmp_path), 8, workers=1)
    with pytest.raises(loop.SimulationError, match="no valid frequency"):
        runs.vco_frequency(0, 63, 0.3675)
    assert len(stops) == 2


# held run of the two-run form

RESPONSE = np.array([1.0, 0.8, 0.55, 0.3, 0.1, -0.05, -0.12, -0.1, -0.06, -0.02])


def held_table(errors, ring_edges=20, current=-2e-3):
    """A run started in lock: ref every period, fb at the errors, and a ring of ring_edges a period."""
    errors = np.asarray(errors)
    step = 2e-12
    cycles = errors.size + 2
    time_s = np.arange(0, (cycles + 1.5) * PERIOD, step)
    ref_edges = PERIOD * np.arange(1, cycles + 1)
    compared = ref_edges[1:1 + errors.size]
    fb_edges = np.concatenate(([ref_edges[0]], compared + errors, [ref_edges[-1]]))
    ring = np.arange(0.1 * PERIOD, time_s[-1] - PERIOD / ring_edges, PERIOD / ring_edges)
    return {
        "time": time_s,
        "v(ref)": clock(time_s, ref_edges),
        "v(fb)": clock(time_s, fb_edges),
        "v(xpll.osc)": clock(time_s, ring, width=PERIOD / ring_edges / 2, rise=5e-12),
        "i(vdd)": np.full_like(time_s, current),
        "v(pfd_rst)": np.where(time_s >= 1.5 * PERIOD, 0.0, VDD),
    }


def test_step_response_known_answer():
    errors = np.concatenate((100 * PS * RESPONSE + 5 * PS, np.full(30, 5 * PS)))
    assert step_response(errors, 10) == pytest.approx(RESPONSE, abs=1e-9)


def test_step_response_without_a_step_fails():
    with pytest.raises(measure.MeasureError):
        step_response(np.full(40, 5 * PS), 10)


@pytest.mark.parametrize("lock", [12 * PS, -7 * PS])
def test_lock_phase_fit_known_answer(lock):
    start = lock - 10 * PS
    errors = lock + (start - lock) * RESPONSE
    fitted, residual = lock_phase_fit(errors, RESPONSE)
    assert fitted == pytest.approx(lock, abs=1e-15)
    assert residual == pytest.approx(0, abs=1e-15)


RUNAWAY = 2 * PS - 10 * PS * 1.3 ** np.arange(10)


def test_lock_phase_fit_of_a_wrong_sign_correction_leaves_a_residual():
    # fb starts 10 ps early of its lock and runs away instead of coming back
    _, residual = lock_phase_fit(RUNAWAY, RESPONSE)
    assert residual > 2 * PS


@pytest.mark.parametrize("errors, response", [
    (np.zeros(10), np.ones(10)),
    (np.zeros(9), RESPONSE),
    (np.zeros(10), RESPONSE * 0.5),
    (np.full(10, np.nan), RESPONSE),
])
def test_lock_phase_fit_garbled_fails(errors, response):
    with pytest.raises(measure.MeasureError):
        lock_phase_fit(errors, response)


def test_edge_counts_known_answer():
    ring = np.arange(0.05, 100.0, 1.0)
    assert list(edge_counts(ring, [10.0, 30.0, 49.0])) == [20, 19]


def test_edge_counts_need_the_ring_to_span_the_feedback():
    with pytest.raises(measure.MeasureError):
        edge_counts(np.arange(20.0, 40.0), [10.0, 30.0])


def test_held_figures_of_a_run_in_lock():
    lock = 11 * PS
    errors = lock + (lock - 10 * PS - lock) * RESPONSE
    figures = held_figures(held_table(errors), VDD, PERIOD, 20, RESPONSE)
    assert figures["held"] == 1
    assert figures["count_right"] and figures["within"] and figures["correction_right"]
    assert figures["lock_phase"] == pytest.approx(lock, abs=0.1 * PS)
    assert figures["errors"][0] == pytest.approx(1 * PS, abs=0.1 * PS)
    assert figures["power"] == pytest.approx(1.4e-3, rel=1e-6)


def test_held_figures_catch_a_wrong_count():
    errors = 11 * PS - 10 * PS * RESPONSE
    figures = held_figures(held_table(errors, ring_edges=19), VDD, PERIOD, 20, RESPONSE)
    assert not figures["count_right"]
    assert figures["held"] == 0


def test_held_figures_catch_a_wrong_sign_correction():
    figures = held_figures(held_table(RUNAWAY), VDD, PERIOD, 20, RESPONSE)
    assert not figures["correction_right"]
    assert figures["held"] == 0


def test_held_figures_catch_an_edge_outside_the_window():
    errors = 11 * PS + 20 * PS * RESPONSE
    figures = held_figures(held_table(errors), VDD, PERIOD, 20, RESPONSE)
    assert not figures["within"]
    assert figures["held"] == 0


def test_held_figures_missing_ring_fails():
    data = held_table(11 * PS - 10 * PS * RESPONSE)
    del data["v(xpll.osc)"]
    with pytest.raises(measure.MeasureError):
        held_figures(data, VDD, PERIOD, 20, RESPONSE)


def test_held_figures_too_few_edges_fail():
    data = held_table((11 * PS - 10 * PS * RESPONSE)[:5])
    with pytest.raises(measure.MeasureError):
        held_figures(data, VDD, PERIOD, 20, RESPONSE)


def test_behavioural_top_swaps_the_ring_dividers_and_buffer():
    text = (ROOT / "spice" / "pll.sp").read_text()
    top = loop.behavioural_top(text, 0.36, 2.0e9, -0.375, 11.6e-12)
    lines = top.splitlines()
    assert not any(line.startswith(("Xvco ", "Xdiv2 ", "Xbuf ")) for line in lines)
    divider = [line for line in lines if line.startswith("Xdivn ")]
    assert len(divider) == 1
    assert "divider_model" in divider[0] and "n=20" in divider[0] and "c0=-0.375000" in divider[0]
    assert "v0=0.360000" in divider[0] and "kvco=2.000000e+09" in divider[0]
    # tanh(g x) from 20 to 80 % over 11.6 ps at 250 MHz of fb
    gain = float(divider[0].split("gain=")[1].split()[0])
    assert gain == pytest.approx(2 * math.atanh(0.6) / (11.6e-12 * 2 * math.pi * 250e6), rel=1e-3)


def test_behavioural_top_of_a_top_without_the_ring_fails():
    text = "\n".join(line for line in (ROOT / "spice" / "pll.sp").read_text().splitlines()
                     if not line.startswith("Xvco "))
    with pytest.raises(loop.SimulationError):
        loop.behavioural_top(text, 0.36, 2.0e9, 0.0, 11.6e-12)


@pytest.mark.parametrize("rise", [10e-12, 20e-12])
def test_rise_time_of_linear_edges(rise):
    time_s = np.arange(0, 40e-9, 1e-12)
    level = clock(time_s, [5e-9, 15e-9, 25e-9, 35e-9], width=5e-9, rise=rise)
    # 20 to 80 % of a linear edge is 0.6 of it
    assert rise_time(time_s, level, VDD, 10e-9) == pytest.approx(0.6 * rise, rel=0.02)


def test_rise_time_takes_the_edges_after_its_start():
    time_s = np.arange(0, 40e-9, 1e-12)
    level = clock(time_s, [5e-9], width=5e-9, rise=50e-12) + clock(time_s, [15e-9, 25e-9, 35e-9], width=5e-9)
    assert rise_time(time_s, level, VDD, 10e-9) == pytest.approx(12e-12, rel=0.02)


def test_rise_time_with_too_few_edges_fails():
    time_s = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        rise_time(time_s, clock(time_s, [15e-9, 25e-9]), VDD, 10e-9)


def test_rise_time_of_an_edge_short_of_the_rail_fails():
    time_s = np.arange(0, 40e-9, 1e-12)
    level = 0.7 * clock(time_s, [15e-9, 25e-9, 35e-9], width=5e-9)
    with pytest.raises(measure.MeasureError):
        rise_time(time_s, level, VDD, 10e-9)


@pytest.mark.parametrize("untouched, target, delay", [
    (190e-12, -14e-12, 204e-12),
    (-322.5e-12, 0.8e-12, -323.3e-12),
])
def test_held_delay_moves_the_reference_either_way(untouched, target, delay):
    assert loop.held_delay(untouched, target, PERIOD) == pytest.approx(delay, abs=1e-18)


@pytest.mark.parametrize("untouched", [1.2e-9, -1.2e-9, float("nan")])
def test_held_delay_beyond_a_quarter_period_fails(untouched):
    with pytest.raises(loop.SimulationError):
        loop.held_delay(untouched, 0.0, PERIOD)


def test_offset_run_retries_a_failed_operating_point_once_with_the_node_set(tmp_path, monkeypatch, capsys):
    corner = offset_corner(tmp_path)
    deck = loop.pump_offset_deck(corner, 20, 0.015, 1, 8, 0.35)
    assert loop.OFFSET_HINT not in deck
    texts = []

    def fake_run(text, workdir, name):
        texts.append(text)
        if len(texts) == 1:
            raise loop.SimulationError(f"{name}: ngspice exit 1; Error: The operating point could not be simulated "
                                  "successfully.")
        return {"sim_end": 8.6e-9, "_cpu_s": 1.0}, ""

    monkeypatch.setattr(loop, "run_deck", fake_run)
    result, _ = loop.run_offset_deck(deck, tmp_path, "pump_seed20")
    assert result["sim_end"] == 8.6e-9
    assert texts[0] == deck
    assert texts[1] == deck.replace(f".options method=trap rshunt={loop.RSHUNT}\n",
                                    f".options method=trap rshunt={loop.RSHUNT}\n{loop.OFFSET_HINT}")
    assert "pump_seed20_op_retried = 1" in capsys.readouterr().out


def test_offset_run_does_not_retry_other_failures_and_stops_when_both_fail(tmp_path, monkeypatch):
    corner = offset_corner(tmp_path)
    deck = loop.pump_offset_deck(corner, 1, 0.015, 1, 8, 0.35)
    calls = []

    def stalled(text, workdir, name):
        calls.append(text)
        raise loop.SimulationError(f"{name}: timestep too small at 3.2 ns")

    monkeypatch.setattr(loop, "run_deck", stalled)
    with pytest.raises(loop.SimulationError, match="timestep too small"):
        loop.run_offset_deck(deck, tmp_path, "pump_seed1")
    assert len(calls) == 1

    def no_operating_point(text, workdir, name):
        calls.append(text)
        raise loop.SimulationError(f"{name}: The operating point could not be simulated successfully.")

    calls.clear()
    monkeypatch.setattr(loop, "run_deck", no_operating_point)
    with pytest.raises(loop.SimulationError, match="operating point"):
        loop.run_offset_deck(deck, tmp_path, "pump_seed1")
    assert len(calls) == 2 and loop.OFFSET_HINT in calls[1]


def test_offset_hint_needs_the_single_options_line():
    with pytest.raises(loop.SimulationError):
        loop.with_offset_hint("title\n.tran 1p 1n\n.end\n")
