import math
from pathlib import Path

import numpy
import pytest

from pllbench.measure import (
    MeasureError,
    average_power,
    crossings,
    lock_window,
    mean_frequency,
    peak_error,
    phase_errors,
    read_table,
    settling_time,
)

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9
PS = 1e-12


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def reference(count=40):
    return numpy.arange(count) * PERIOD + 1e-9


def test_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# read_table

def test_read_table_wrdata_layout():
    table = read_table(CASES / "clock_table.txt")
    assert list(table) == ["time", "v(ref)", "v(fb)", "i(vdd)"]
    assert table["time"].size == 41
    assert table["time"][1] == pytest.approx(10 * PS)
    assert table["v(ref)"][6] == pytest.approx(0.7)
    assert table["v(fb)"][6] == 0.0
    assert table["i(vdd)"][6] == pytest.approx(-1.2e-3)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " time v(out)\n",
    " time v(out)\n 0.0 0.1\n",
    " time v(out)\n 0.0 0.1\n 1e-12 abc\n",
    " time v(out)\n 0.0 0.1\n 1e-12 0.2 0.3\n",
    " time v(out)\n 0.0 0.1\n 1e-12\n",
    " time v(out)\n 0.0 0.1 0.2\n 1e-12 0.2 0.3\n",
    " time v(out) time v(in)\n 0 0.1 0 0.2\n 1e-12 0.1 1e-12 0.2\n",
    " 0.0 0.1\n 1e-12 0.2\n 2e-12 0.3\n",
    " v-sweep v(out)\n 0.0 0.1\n 0.1 0.2\n",
    " time\n 0.0\n 1e-12\n",
    " time v(out)\n 0.0 0.1\n 2e-12 0.2\n 1e-12 0.3\n",
    " time v(out)\n 0.0 0.1\n 1e-12 0.2\n 1e-12 0.3\n",
    " time v(out)\n 0.0 0.1\n 1e-12 nan\n",
], ids=["empty", "blank", "header only", "one row", "word", "long row", "short row", "unnamed column",
        "no singlescale", "no header", "not time", "time alone", "time reversed",
        "time repeated", "nan"])
def test_read_table_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, text))


# crossings

def test_crossings_sine_rise_and_fall():
    frequency = 5e9
    time = numpy.linspace(0, 2e-9, 20001)
    voltage = 0.35 + 0.35 * numpy.sin(2 * math.pi * frequency * time + 0.3)
    rises = crossings(time, voltage, 0.35, "rise")
    falls = crossings(time, voltage, 0.35, "fall")
    offset = 0.3 / (2 * math.pi * frequency)
    assert rises == pytest.approx(numpy.arange(1, 11) / frequency - offset, abs=0.01 * PS)
    assert falls == pytest.approx((numpy.arange(10) + 0.5) / frequency - offset, abs=0.01 * PS)


def test_crossings_interpolate_between_samples():
    time = [0.0, 10 * PS, 20 * PS, 30 * PS]
    voltage = [0.0, 0.7, 0.7, 0.0]
    assert crossings(time, voltage, 0.175, "rise") == pytest.approx([2.5 * PS])
    assert crossings(time, voltage, 0.175, "fall") == pytest.approx([27.5 * PS])


def test_crossings_case_file():
    table = read_table(CASES / "clock_table.txt")
    time = table["time"]
    assert crossings(time, table["v(ref)"], 0.35) == pytest.approx([55 * PS, 255 * PS])
    assert crossings(time, table["v(fb)"], 0.35) == pytest.approx([75 * PS, 275 * PS])
    assert crossings(time, table["v(ref)"], 0.35, "fall") == pytest.approx([155 * PS, 355 * PS])


def test_crossings_hysteresis_rejects_glitch():
    # a shallow dip after the first rise and a shallow bump after the last fall
    time = numpy.arange(10.0)
    voltage = numpy.array([0.0, 0.35, 0.7, 0.3, 0.7, 0.7, 0.35, 0.0, 0.4, 0.0])
    assert crossings(time, voltage, 0.35, "rise").size == 3
    assert crossings(time, voltage, 0.35, "rise", hysteresis=0.1) == pytest.approx([1.0, 7.875])
    assert crossings(time, voltage, 0.35, "fall").size == 3
    assert crossings(time, voltage, 0.35, "fall", hysteresis=0.1) == pytest.approx([2.875, 6.0])


def test_crossings_first_edge_needs_far_side():
    time = numpy.arange(4.0)
    voltage = [0.33, 0.7, 0.0, 0.7]
    assert crossings(time, voltage, 0.35) == pytest.approx([0.02 / 0.37, 2.5])
    assert crossings(time, voltage, 0.35, hysteresis=0.1) == pytest.approx([2.5])


def test_crossings_flat_signal_has_none():
    assert crossings([0.0, 1.0, 2.0], [0.1, 0.1, 0.1], 0.35).size == 0


@pytest.mark.parametrize("arguments", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "up", 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise", 0.0),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise", 0.0),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], 0.5, "rise", 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "rise", -0.1),
    ([0.0], [0.0], 0.5, "rise", 0.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "half", "rise", 0.0),
    ([], [], 0.5, "rise", 0.0),
])
def test_crossings_bad_input(arguments):
    with pytest.raises(MeasureError):
        crossings(*arguments)


# mean_frequency

def test_mean_frequency():
    assert mean_frequency(numpy.arange(11) * 200 * PS) == pytest.approx(5e9)
    assert mean_frequency([0.0, 1.0, 3.0]) == pytest.approx(2 / 3)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [0.0, math.nan], [[0.0, 1.0]]])
def test_mean_frequency_bad_input(edges):
    with pytest.raises(MeasureError):
        mean_frequency(edges)


# phase_errors

def test_phase_errors_sign():
    ref = reference(10)
    assert phase_errors(ref, ref + 10 * PS, PERIOD) == pytest.approx(numpy.full(10, 10 * PS))
    assert phase_errors(ref, ref - 7 * PS, PERIOD) == pytest.approx(numpy.full(10, -7 * PS))


def test_phase_errors_each_edge():
    ref = reference(5)
    offsets = numpy.array([300, -40, 12, -3, 0.5]) * PS
    assert phase_errors(ref, ref + offsets, PERIOD) == pytest.approx(offsets)


def test_phase_errors_ignores_spare_feedback_edges():
    ref = reference(5)
    fb = numpy.concatenate(([ref[0] - PERIOD], ref + 5 * PS, [ref[-1] + PERIOD]))
    assert phase_errors(ref, fb, PERIOD) == pytest.approx(numpy.full(5, 5 * PS))


@pytest.mark.parametrize("case", ["missing", "late end", "empty", "half period", "wrong period",
                                  "reference gap", "unsorted"])
def test_phase_errors_bad_input(case):
    ref = reference(10)
    fb = ref + 5 * PS
    period = PERIOD
    if case == "missing":
        fb = numpy.delete(fb, 4)
    elif case == "late end":
        fb = fb[:-1]
    elif case == "empty":
        fb = numpy.array([])
    elif case == "half period":
        fb = ref + PERIOD / 2
    elif case == "wrong period":
        period = PERIOD / 2
    elif case == "reference gap":
        ref = numpy.delete(ref, 4)
        fb = numpy.delete(fb, 4)
    elif case == "unsorted":
        fb = fb[::-1]
    with pytest.raises(MeasureError):
        phase_errors(ref, fb, period)


# lock_window

def test_lock_window_locked():
    ref = reference(40)
    result = lock_window(ref, ref + 5 * PS, PERIOD)
    assert result["edges_within"] is True
    assert result["static_phase_error"] == pytest.approx(5 * PS)
    assert result["worst_error"] == pytest.approx(5 * PS)
    assert result["errors"].size == 20


def test_lock_window_static_error_is_magnitude():
    ref = reference(40)
    offsets = numpy.where(numpy.arange(40) % 2, 2, -10) * PS
    result = lock_window(ref, ref + offsets, PERIOD)
    assert result["static_phase_error"] == pytest.approx(4 * PS)
    assert result["worst_error_signed"] == pytest.approx(-10 * PS)
    assert result["edges_within"] is True


@pytest.mark.parametrize("first, second", [(3, -8), (-8, 3), (8, -3), (-3, 8)])
def test_lock_window_worst_in_both_orders(first, second):
    ref = reference(30)
    offsets = numpy.zeros(30)
    offsets[-5], offsets[-2] = first * PS, second * PS
    result = lock_window(ref, ref + offsets, PERIOD)
    larger = first if abs(first) > abs(second) else second
    assert result["worst_error"] == pytest.approx(abs(larger) * PS)
    assert result["worst_error_signed"] == pytest.approx(larger * PS)
    assert result["edges_within"] is True


def test_lock_window_uses_last_cycles_only():
    ref = reference(40)
    offsets = numpy.where(numpy.arange(40) < 20, 900, 2) * PS
    assert lock_window(ref, ref + offsets, PERIOD)["edges_within"] is True
    assert lock_window(ref, ref + offsets, PERIOD, cycles=21)["edges_within"] is False


def test_lock_window_tolerance_edge():
    ref = reference(30)
    offsets = numpy.full(30, 5 * PS)
    offsets[-1] = -26 * PS
    assert lock_window(ref, ref + offsets, PERIOD)["edges_within"] is False
    assert lock_window(ref, ref + offsets, PERIOD, tolerance=26.5 * PS)["edges_within"] is True


def test_lock_window_run_ends_before_last_feedback_edge():
    ref = reference(30)
    fb = (ref + 5 * PS)[:-1]
    result = lock_window(ref, fb, PERIOD)
    assert result["edges_within"] is True
    assert result["errors"].size == 20


def test_lock_window_feedback_stops():
    ref = reference(30)
    fb = (ref + 5 * PS)[:-3]
    result = lock_window(ref, fb, PERIOD)
    assert result["edges_within"] is False
    assert result["worst_error"] > PERIOD / 2


def test_lock_window_slipped_feedback_edge():
    ref = reference(30)
    fb = numpy.delete(ref + 5 * PS, 25)
    result = lock_window(ref, fb, PERIOD)
    assert result["edges_within"] is False


def test_lock_window_extra_feedback_edge():
    ref = reference(30)
    fb = numpy.sort(numpy.append(ref + 5 * PS, ref[25] + PERIOD / 2))
    result = lock_window(ref, fb, PERIOD)
    assert result["edges_within"] is False
    assert result["worst_error"] == pytest.approx(5 * PS)


@pytest.mark.parametrize("case", ["short", "empty fb", "bad cycles", "text cycles", "bad tolerance", "bad period"])
def test_lock_window_bad_input(case):
    ref = reference(30)
    fb = ref + 5 * PS
    arguments = {"cycles": 20, "tolerance": 25 * PS, "period": PERIOD}
    if case == "short":
        arguments["cycles"] = 31
    elif case == "empty fb":
        fb = numpy.array([])
    elif case == "bad cycles":
        arguments["cycles"] = 0
    elif case == "text cycles":
        arguments["cycles"] = "20"
    elif case == "bad tolerance":
        arguments["tolerance"] = -1 * PS
    elif case == "bad period":
        arguments["period"] = 0.0
    with pytest.raises(MeasureError):
        lock_window(ref, fb, **arguments)


# average_power

def test_average_power_case_file():
    table = read_table(CASES / "clock_table.txt")
    power = average_power(table["time"], -table["i(vdd)"], 0.7, 0.0, 400 * PS)
    assert power == pytest.approx(0.7 * 1.01e-3)


def test_average_power_interpolates_window_ends():
    time = [0.0, 1.0, 2.0]
    current = [0.0, 2.0, 0.0]
    assert average_power(time, current, 1.0, 0.5, 1.5) == pytest.approx(1.5)
    assert average_power(time, current, 0.7, 0.0, 1.0) == pytest.approx(0.7)
    assert average_power(time, current, 0.7, 0.25, 0.75) == pytest.approx(0.7)


def test_average_power_supply_vector():
    time = numpy.linspace(0, 1e-9, 11)
    supply = numpy.linspace(0.6, 0.8, 11)
    assert average_power(time, numpy.full(11, 2e-3), supply, 0.0, 1e-9) == pytest.approx(1.4e-3)


@pytest.mark.parametrize("start, stop", [(0.5, 0.5), (0.8, 0.2), (-0.1, 0.5), (0.5, 2.1), (math.nan, 1.0), (None, 1.0)])
def test_average_power_bad_window(start, stop):
    with pytest.raises(MeasureError):
        average_power([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.7, start, stop)


def test_average_power_rejects_supply_sign():
    table = read_table(CASES / "clock_table.txt")
    with pytest.raises(MeasureError):
        average_power(table["time"], table["i(vdd)"], 0.7, 0.0, 400 * PS)


@pytest.mark.parametrize("vdd", [0.0, -0.7, math.nan, [0.7, 0.7]])
def test_average_power_bad_supply(vdd):
    with pytest.raises(MeasureError):
        average_power([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], vdd, 0.0, 1.0)


# settling_time

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_exponential(sign):
    tau = 50e-9
    times = numpy.arange(0, 1e-6, PERIOD)
    errors = sign * 100 * PS * numpy.exp(-times / tau)
    assert settling_time(times, errors, 10 * PS, 0.0) == pytest.approx(tau * math.log(10), rel=0.01)


def test_settling_time_counts_from_start():
    times = numpy.arange(0, 1e-6, PERIOD)
    errors = numpy.where(times < 400e-9, 0.0, 100 * PS * numpy.exp(-(times - 400e-9) / 50e-9))
    assert settling_time(times, errors, 10 * PS, 400e-9) == pytest.approx(50e-9 * math.log(10), rel=0.01)


def test_settling_time_late_excursion():
    times = numpy.arange(11.0)
    assert settling_time(times, [0, 5, 0, 0, -3, 0, 0, 0, 0, 0, 0], 1.0, 0.0) == pytest.approx(4 + 2 / 3)
    assert settling_time(times, [0, -3, 0, 0, 5, 0, 0, 0, 0, 0, 0], 1.0, 0.0) == pytest.approx(4.8)


def test_settling_time_already_settled():
    assert settling_time([0.0, 1.0, 2.0], [0.5, -0.5, 0.1], 1.0, 0.0) == 0.0


@pytest.mark.parametrize("arguments", [
    ([0.0, 1.0, 2.0], [0.0, 0.0, 2.0], 1.0, 0.0),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.0, 0.0),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 1.0, 3.0),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], 1.0, 0.0),
    ([0.0, 1.0, 2.0], [0.0, 0.0], 1.0, 0.0),
    ([0.0, 1.0, 1.0], [0.0, 0.0, 0.0], 1.0, 0.0),
])
def test_settling_time_bad_input(arguments):
    with pytest.raises(MeasureError):
        settling_time(*arguments)


# peak_error

def test_peak_error_both_orders():
    assert peak_error([3 * PS, -8 * PS, 5 * PS]) == pytest.approx(8 * PS)
    assert peak_error([-3 * PS, 8 * PS, -5 * PS]) == pytest.approx(8 * PS)
    assert peak_error([8 * PS, -3 * PS]) == pytest.approx(8 * PS)


@pytest.mark.parametrize("errors", [[], [1.0, math.nan], [math.inf], "abc"])
def test_peak_error_bad_input(errors):
    with pytest.raises(MeasureError):
        peak_error(errors)
