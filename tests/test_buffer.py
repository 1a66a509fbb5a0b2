"""Buffer bench measurements and decks, on signals with known answers."""
from pathlib import Path

import numpy as np
import pytest

import buffer
from pllbench import measure
from pllbench.spice import Corner

VDD = 0.7
PERIOD = 200e-12
PS = 1e-12


def pulses(time_s, rises, falls, edge=20 * PS):
    """Trapezoid pulses crossing vdd/2 at the given rises and falls."""
    level = np.zeros_like(time_s)
    for rise, fall in zip(rises, falls):
        level += np.clip((time_s - rise) / edge + 0.5, 0, 1) - np.clip((time_s - fall) / edge + 0.5, 0, 1)
    return VDD * level


def skewed_clock(duties, period=PERIOD, step=PS, start=50 * PS):
    """One cycle a duty (%), in order, with a last rise that closes the last cycle."""
    rises = start + period * np.arange(len(duties) + 1)
    falls = rises + period * np.array(list(duties) + [50.0]) / 100
    time_s = np.arange(0, rises[-1] + period, step)
    return time_s, pulses(time_s, rises, falls)


def clock(duty, cycles, period=PERIOD):
    return skewed_clock([duty] * cycles, period)


# whole cycles of the ring record

def test_whole_cycles_cut_from_crossing_to_crossing():
    time_s = np.linspace(0, 3e-9, 30001)
    voltage = VDD / 2 + 0.3 * np.sin(2 * np.pi * 5e9 * time_s)
    cut_time, cut_voltage = buffer.whole_cycles(time_s, voltage, VDD / 2, 2, 10)
    assert cut_time[0] == 0
    assert cut_time[-1] == pytest.approx(10 * PERIOD, rel=1e-6)
    assert cut_voltage[0] == cut_voltage[-1] == VDD / 2
    assert np.all(np.diff(cut_time) > 0)
    # the cut starts on the second rising crossing, one period in, where the wave rises
    assert cut_voltage[1] > VDD / 2


def test_whole_cycles_keep_the_waveform_between_the_ends():
    time_s = np.linspace(0, 3e-9, 30001)
    voltage = VDD / 2 + 0.3 * np.sin(2 * np.pi * 5e9 * time_s)
    cut_time, cut_voltage = buffer.whole_cycles(time_s, voltage, VDD / 2, 1, 3)
    expected = VDD / 2 + 0.3 * np.sin(2 * np.pi * 5e9 * (cut_time + PERIOD))
    assert cut_voltage == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("first_rise, cycles", [(1, 20), (0, 3), (1, 0), (1.0, 3), (True, 3)])
def test_whole_cycles_refuse_a_cut_that_does_not_fit(first_rise, cycles):
    time_s = np.linspace(0, 3e-9, 30001)
    voltage = VDD / 2 + 0.3 * np.sin(2 * np.pi * 5e9 * time_s)
    with pytest.raises(measure.MeasureError):
        buffer.whole_cycles(time_s, voltage, VDD / 2, first_rise, cycles)


def test_whole_cycles_refuse_a_flat_or_garbled_record():
    time_s = np.linspace(0, 3e-9, 3001)
    with pytest.raises(measure.MeasureError):
        buffer.whole_cycles(time_s, np.full_like(time_s, VDD), VDD / 2, 1, 2)
    with pytest.raises(measure.MeasureError):
        buffer.whole_cycles(time_s, np.full(10, VDD), VDD / 2, 1, 2)
    with pytest.raises(measure.MeasureError):
        buffer.whole_cycles(time_s[::-1], np.zeros_like(time_s), VDD / 2, 1, 2)


# duty windows

@pytest.mark.parametrize("duty", [50.0, 47.0, 25.0, 62.5])
def test_duty_windows_of_a_known_clock(duty):
    time_s, voltage = clock(duty, 30)
    windows = buffer.duty_windows(time_s, voltage, VDD / 2, PERIOD, 5, 10, 2)
    assert windows == pytest.approx([duty, duty], abs=1e-3)


def test_duty_windows_give_the_high_share_not_the_low():
    time_s, voltage = clock(40.0, 30)
    assert buffer.duty_windows(time_s, VDD - voltage, VDD / 2, PERIOD, 5, 10, 1) == pytest.approx([60.0], abs=1e-3)
    assert buffer.duty_windows(time_s, voltage, VDD / 2, PERIOD, 5, 10, 1) == pytest.approx([40.0], abs=1e-3)


def test_duty_windows_skip_the_settling_cycles_and_keep_time_order():
    duties = [30.0] * 4 + [45.0] * 3 + [55.0] * 3
    time_s, voltage = skewed_clock(duties)
    windows = buffer.duty_windows(time_s, voltage, VDD / 2, PERIOD, 4, 3, 2)
    assert windows == pytest.approx([45.0, 55.0], abs=1e-3)


def test_duty_windows_weigh_each_cycle_by_its_time():
    duties = [40.0, 60.0, 40.0, 60.0]
    time_s, voltage = skewed_clock(duties)
    assert buffer.duty_windows(time_s, voltage, VDD / 2, PERIOD, 0, 4, 1) == pytest.approx([50.0], abs=1e-3)


def test_duty_windows_fail_on_a_missing_pulse():
    time_s, voltage = clock(50.0, 30)
    gone = (time_s > 50 * PS + 12.5 * PERIOD) & (time_s < 50 * PS + 13.7 * PERIOD)
    voltage = np.where(gone, 0.0, voltage)
    with pytest.raises(measure.MeasureError, match="lasts"):
        buffer.duty_windows(time_s, voltage, VDD / 2, PERIOD, 5, 10, 2)


def test_duty_windows_fail_at_the_wrong_period():
    time_s, voltage = clock(50.0, 30)
    with pytest.raises(measure.MeasureError):
        buffer.duty_windows(time_s, voltage, VDD / 2, 2 * PERIOD, 5, 10, 2)


def test_duty_windows_fail_on_a_glitch_inside_a_cycle():
    time_s, voltage = clock(50.0, 30)
    # a shallow dip through vdd/2 inside one high phase, too small to re-arm a rising edge
    dip = (time_s > 50 * PS + 20.2 * PERIOD) & (time_s < 50 * PS + 20.3 * PERIOD)
    voltage = np.where(dip, VDD / 2 - 0.02, voltage)
    with pytest.raises(measure.MeasureError, match="falling edges"):
        buffer.duty_windows(time_s, voltage, VDD / 2, PERIOD, 5, 10, 2)


@pytest.mark.parametrize("skip, window, count", [(25, 10, 2), (-1, 10, 1), (0, 0, 1), (0, 10, 0), (0, 10.0, 1)])
def test_duty_windows_refuse_too_few_or_garbled_counts(skip, window, count):
    time_s, voltage = clock(50.0, 30)
    with pytest.raises(measure.MeasureError):
        buffer.duty_windows(time_s, voltage, VDD / 2, PERIOD, skip, window, count)


def test_duty_windows_refuse_a_flat_or_garbled_output():
    time_s, voltage = clock(50.0, 30)
    with pytest.raises(measure.MeasureError):
        buffer.duty_windows(time_s, np.zeros_like(time_s), VDD / 2, PERIOD, 0, 10, 1)
    with pytest.raises(measure.MeasureError):
        buffer.duty_windows(time_s, voltage[:-5], VDD / 2, PERIOD, 0, 10, 1)
    with pytest.raises(measure.MeasureError):
        buffer.duty_windows(time_s, np.where(time_s > 1e-9, np.nan, voltage), VDD / 2, PERIOD, 0, 10, 1)


# settling check

def test_settled_duty_is_the_last_window():
    assert buffer.settled_duty([48.00, 48.03], 0.05) == pytest.approx((48.03, 0.03))


@pytest.mark.parametrize("duties, step", [([48.0, 48.04], 0.04), ([48.04, 48.0], -0.04)])
def test_settled_duty_holds_in_both_orders_with_the_sign_of_the_step(duties, step):
    duty, found = buffer.settled_duty(duties, 0.05)
    assert duty == duties[-1]
    assert found == pytest.approx(step)


@pytest.mark.parametrize("duties", [[48.0, 48.1], [48.1, 48.0], [47.0, 48.0, 48.1]])
def test_settled_duty_fails_while_the_duty_moves(duties):
    with pytest.raises(measure.MeasureError, match="still moves"):
        buffer.settled_duty(duties, 0.05)


@pytest.mark.parametrize("duties", [[48.0], [], [48.0, float("nan")], ["a", "b"]])
def test_settled_duty_refuses_too_few_or_garbled_windows(duties):
    with pytest.raises(measure.MeasureError):
        buffer.settled_duty(duties, 0.05)


# extremes over the seeds

@pytest.mark.parametrize("duties", [{1: 47.5, 2: 50.2, 3: 49.0}, {1: 50.2, 2: 47.5, 3: 49.0}])
def test_duty_extremes_in_both_orders(duties):
    extremes = buffer.duty_extremes(duties)
    assert extremes["min"] == 47.5
    assert extremes["max"] == 50.2
    assert duties[extremes["min_seed"]] == 47.5
    assert duties[extremes["max_seed"]] == 50.2


@pytest.mark.parametrize("duties", [{}, {1: float("nan"), 2: 48.0}, {1: None}])
def test_duty_extremes_refuse_missing_or_garbled_duties(duties):
    with pytest.raises(measure.MeasureError):
        buffer.duty_extremes(duties)


# first stage edge

def ramps(rise_rate, fall_rate, cycles=4):
    """Triangle-like wave between 0 and VDD with the given rising and falling rates (V/s)."""
    time_s, voltage, now = [0.0], [0.0], 0.0
    for _ in range(cycles):
        for rate, target in ((rise_rate, VDD), (fall_rate, 0.0)):
            now += VDD / rate
            time_s.append(now)
            voltage.append(target)
            now += 50 * PS
            time_s.append(now)
            voltage.append(target)
    fine = np.arange(0, now, 0.5 * PS)
    return fine, np.interp(fine, time_s, voltage)


@pytest.mark.parametrize("rise_rate, fall_rate", [(30e9, 60e9), (60e9, 30e9)])
def test_slowest_edge_in_both_orders(rise_rate, fall_rate):
    time_s, voltage = ramps(rise_rate, fall_rate)
    assert buffer.slowest_edge(time_s, voltage, VDD / 2, 0, time_s[-1]) == pytest.approx(30e9, rel=1e-6)


def test_slowest_edge_of_a_factor_two():
    time_s, voltage = ramps(15e9, 30e9)
    assert buffer.slowest_edge(time_s, voltage, VDD / 2, 0, time_s[-1]) == pytest.approx(15e9, rel=1e-6)


def test_slowest_edge_refuses_an_empty_window_or_a_single_edge():
    time_s, voltage = ramps(30e9, 30e9)
    with pytest.raises(measure.MeasureError):
        buffer.slowest_edge(time_s, voltage, VDD / 2, 2 * time_s[-1], 3 * time_s[-1])
    with pytest.raises(measure.MeasureError):
        buffer.slowest_edge(time_s, np.full_like(time_s, VDD), VDD / 2, 0, time_s[-1])
    rising_only = time_s < VDD / 30e9 + 10 * PS
    with pytest.raises(measure.MeasureError):
        buffer.slowest_edge(time_s[rising_only], voltage[rising_only], VDD / 2, 0, time_s[-1])


# one seed's figures

def seed_table(duty_early, duty_late, input_duty=47.0):
    cycles = buffer.SETTLE_CYCLES + buffer.WINDOWS * buffer.WINDOW_CYCLES + 2
    duties = [duty_early] * (cycles - buffer.WINDOW_CYCLES - 2) + [duty_late] * (buffer.WINDOW_CYCLES + 2)
    time_s, out = skewed_clock(duties)
    _, ring = skewed_clock([input_duty] * cycles)
    return {"time": time_s, "v(out)": out, "v(in)": ring, "v(xbuf.y)": VDD - out}


def test_seed_figures_of_a_settled_run():
    figures = buffer.seed_figures(seed_table(48.5, 48.5), VDD, PERIOD)
    assert figures["duty"] == pytest.approx(48.5, abs=1e-3)
    assert figures["input_duty"] == pytest.approx(47.0, abs=1e-3)
    assert figures["step"] == pytest.approx(0.0, abs=1e-3)
    assert figures["slew"] == pytest.approx(VDD / 20e-12, rel=1e-3)


def test_seed_figures_fail_on_an_unsettled_run():
    with pytest.raises(measure.MeasureError, match="still moves"):
        buffer.seed_figures(seed_table(48.5, 48.7), VDD, PERIOD)


def test_seed_figures_fail_on_a_missing_vector():
    table = seed_table(48.5, 48.5)
    del table["v(xbuf.y)"]
    with pytest.raises(KeyError):
        buffer.seed_figures(table, VDD, PERIOD)


# decks

def corner_at(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.option seed=1 \n.temp 125\n.param vdd=0.7\n")
    return Corner(name="tt", vdd=VDD, temp=125.0, header=header, netlist=tmp_path / "cells.spice",
                  workdir=tmp_path, root=Path("."))


def test_buffer_deck_takes_its_seed_sigma_and_repeated_record(tmp_path):
    corner = corner_at(tmp_path)
    cut_time = np.linspace(0, 10 * PERIOD, 21)
    cut_voltage = VDD / 2 + 0.3 * np.sin(2 * np.pi * cut_time / PERIOD)
    deck = buffer.buffer_deck(corner, 7, 0.015, cut_time, cut_voltage, 16e-9)
    lines = deck.lower().splitlines()
    assert lines[0].startswith("outbuf")
    assert ".option seed=7" in lines
    assert ".option seed=1" not in deck.lower()
    assert ".param vt_sigma=0.015" in lines
    assert "bin in 0 v=pwl(time," in lines
    assert "xbuf vdd 0 in en out outbuf" in lines
    assert "cload out 0 10f" in lines
    assert "+ 0.000000000e+00, 0.350000" in deck
    # the record of 2 ns is laid down eight times to pass the 16 ns stop
    assert f"{10 * PERIOD:.9e}, 0.350000" in deck
    assert f"{80 * PERIOD:.9e}, 0.350000" in deck
    assert f"{90 * PERIOD:.9e}" not in deck
    assert f".tran 1p {16e-9:.6e} 0 {buffer.BUFFER_STEP}" in deck


def test_repeated_record_lays_copies_end_to_end_past_the_stop():
    cut_time = np.array([0.0, 1e-10, 3e-10])
    cut_voltage = np.array([0.35, 0.7, 0.35])
    times, voltages = buffer.repeated_record(cut_time, cut_voltage, 7e-10)
    assert times == pytest.approx([0.0, 1e-10, 3e-10, 4e-10, 6e-10, 7e-10, 9e-10], abs=1e-22)
    assert voltages == pytest.approx([0.35, 0.7, 0.35, 0.7, 0.35, 0.7, 0.35])
    assert np.all(np.diff(times) > 0)


def test_repeated_record_of_one_copy_when_the_stop_falls_inside_it():
    times, voltages = buffer.repeated_record(np.array([0.0, 1e-10, 3e-10]), np.array([0.35, 0.7, 0.35]), 2e-10)
    assert times == pytest.approx([0.0, 1e-10, 3e-10], abs=1e-22)
    assert voltages == pytest.approx([0.35, 0.7, 0.35])


@pytest.mark.parametrize("cut_time, cut_voltage, stop", [
    ([1e-12, 1e-10, 3e-10], [0.35, 0.7, 0.35], 1e-9),
    ([0.0, 1e-10, 3e-10], [0.35, 0.7, 0.30], 1e-9),
    ([0.0, 3e-10, 1e-10], [0.35, 0.7, 0.35], 1e-9),
    ([0.0, 1e-10, 3e-10], [0.35, 0.7], 1e-9),
    ([0.0, 1e-10, 3e-10], [0.35, 0.7, 0.35], 0.0),
])
def test_repeated_record_refuses_a_garbled_record(cut_time, cut_voltage, stop):
    with pytest.raises(measure.MeasureError):
        buffer.repeated_record(np.array(cut_time), np.array(cut_voltage), stop)


def test_record_deck_writes_the_buffer_input_of_the_ring_run(tmp_path):
    corner = corner_at(tmp_path)
    blocks = {"range_code": 1, "band_code": 32, "vctrl_v": 0.309, "icp_code": 8}
    deck = buffer.record_deck(corner, blocks, 6.2e-9)
    assert "wrdata ring.txt v(oscb)" in deck
    assert deck.index("wrdata ring.txt") < deck.index(".endc")
    assert "Xbuf vdd 0 oscb vdd clk_out outbuf" in deck
    assert "Vctrl vctrl_src 0 0.309000" in deck


def test_buffer_deck_starts_disabled_and_raises_en_through_a_driver(tmp_path):
    corner = corner_at(tmp_path)
    cut_time = np.linspace(0, 10 * PERIOD, 21)
    cut_voltage = VDD / 2 + 0.3 * np.sin(2 * np.pi * cut_time / PERIOD)
    deck = buffer.buffer_deck(corner, 7, 0.015, cut_time, cut_voltage, 16e-9)
    source = next(line for line in deck.splitlines() if line.lower().startswith("ven "))
    points = source[source.index("PWL(") + 4:source.index(")")].split()
    times = [float(value) for value in points[0::2]]
    levels = points[1::2]
    assert times[0] == 0 and levels[0] == "0" and levels[1] == "0"
    assert times[1] == pytest.approx(buffer.EN_RISE_S)
    assert levels[-1] == "{vdd}" and times[-1] > times[1]
    assert 0 < buffer.EN_RISE_S < PERIOD
    assert "ren en_src en_a 100" in deck.lower()
    assert "uic" not in deck.lower()


# warm start of the seeds

def warm_table(stop, step=1e-12):
    time_s = np.arange(0, stop + step / 2, step)
    table = {"time": time_s}
    for index, node in enumerate(buffer.WARM_NODES):
        table[f"v({node})"] = 0.1 * index + 1e8 * time_s
    return table


def test_warm_state_is_taken_on_the_last_record_boundary():
    # a 2.05 ns run of a 1 ns record: the boundary at 2 ns lies within a tenth of the record of the end
    state = buffer.warm_state(warm_table(2.05e-9), 1e-9)
    assert list(state) == list(buffer.WARM_NODES)
    for index, node in enumerate(buffer.WARM_NODES):
        assert state[node] == pytest.approx(0.1 * index + 0.1)
    state = buffer.warm_state(warm_table(2.5e-9), 1e-9)
    assert state["xbuf.xin"] == pytest.approx(0.1 + 0.2)


def test_warm_state_refuses_a_short_run_or_a_missing_node():
    with pytest.raises(measure.MeasureError):
        buffer.warm_state(warm_table(1.05e-9), 1e-9)
    table = warm_table(3e-9)
    del table["v(xbuf.xin)"]
    with pytest.raises(measure.MeasureError, match="xin"):
        buffer.warm_state(table, 1e-9)
    with pytest.raises(measure.MeasureError):
        buffer.warm_state(warm_table(3e-9), 0.0)


def test_seed_deck_starts_warm_with_en_high_and_the_nominal_deck_from_the_park(tmp_path):
    corner = corner_at(tmp_path)
    cut_time = np.linspace(0, 10 * PERIOD, 21)
    cut_voltage = VDD / 2 + 0.3 * np.sin(2 * np.pi * cut_time / PERIOD)
    warm = {node: 0.01 * (index + 1) for index, node in enumerate(buffer.WARM_NODES)}
    deck = buffer.buffer_deck(corner, 7, 0.015, cut_time, cut_voltage, 12e-9, warm)
    assert "Ven en_src 0 {vdd}\n" in deck
    assert ".ic v(xbuf.coupled)=0.010000 v(xbuf.xin)=0.020000" in deck
    assert "v(out)=0.080000\n" in deck
    assert "uic" not in deck.lower()
    park = buffer.buffer_deck(corner, 1, 0.0, cut_time, cut_voltage, 12e-9)
    assert ".ic" not in park and "Ven en_src 0 PWL(0 0 " in park
    # both write the nodes that a warm start reads
    for text in (deck, park):
        assert all(f"v({node})" in text.split("wrdata buffer.txt")[1].splitlines()[0] for node in buffer.WARM_NODES)
    with pytest.raises(buffer.SimulationError, match="c3"):
        buffer.buffer_deck(corner, 7, 0.015, cut_time, cut_voltage, 12e-9,
                           {node: 0.3 for node in buffer.WARM_NODES if node != "xbuf.c3"})
