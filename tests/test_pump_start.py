"""Pump start figures and deck on waveforms with known answers."""
from pathlib import Path

import numpy as np
import pytest

import pump_start
from pllbench import measure
from pllbench.spice import SimulationError

PERIOD = 4e-9
STEP = 10e-12
PULSE = 100e-12
VCTRL = 0.2


def waveforms(charges, offset_of_time, start_cycles=8, stop=90e-9):
    """Pulses of the given charge (C) at compared edges {index: charge} and dump at vctrl + offset(t)."""
    time = np.arange(0, stop, STEP)
    current = np.zeros_like(time)
    edge = pump_start.first_edge(start_cycles)
    for index, charge in charges.items():
        start = edge + index * PERIOD
        inside = (time >= start) & (time < start + PULSE)
        current[inside] = charge / (np.count_nonzero(inside) * STEP)
    vctrl = np.full_like(time, VCTRL)
    return time, current, vctrl + offset_of_time(time), vctrl


def figures_of(charges, offset_of_time=lambda time: np.full_like(time, 0.05), start_cycles=8, stop=90e-9):
    time, current, dump, vctrl = waveforms(charges, offset_of_time, start_cycles, stop)
    return pump_start.start_figures(time, current, dump, vctrl, start_cycles)


# charges

def test_charges_of_each_compared_edge():
    found = figures_of({0: 1e-15, 1: 2e-15, 2: 3e-15, 3: 4e-15, 11: 10e-15})
    # the trapezoid spreads a 10-sample pulse over one extra step
    assert [found[f"q{k}_fc"] for k in (1, 2, 3, 4, 12)] == pytest.approx([1, 2, 3, 4, 10], rel=0.11)
    assert found["q1_ratio"] == pytest.approx(0.1, rel=1e-6)
    assert found["q4_ratio"] == pytest.approx(0.4, rel=1e-6)


def test_edges_follow_the_start_cycles():
    found = figures_of({0: 3e-15, 11: 6e-15}, start_cycles=9, stop=95e-9)
    assert pump_start.first_edge(9) == pytest.approx(41e-9)
    assert found["q1_ratio"] == pytest.approx(0.5, rel=1e-6)
    assert found["q2_fc"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.9, 1.05), (1.05, 0.9)])
def test_worst_ratio_in_either_order(first, second):
    settled = 2e-15
    found = figures_of({0: first * settled, 1: second * settled, 2: settled, 3: settled, 11: settled})
    assert found["worst_ratio_error_pct"] == pytest.approx(10.0, rel=1e-6)


def test_worst_ratio_counts_a_reversed_charge():
    found = figures_of({0: -0.5e-15, 1: 1e-15, 2: 1e-15, 3: 1e-15, 11: 1e-15})
    assert found["worst_ratio_error_pct"] == pytest.approx(150.0, rel=1e-6)


# dump

def test_dump_falling_through_the_start():
    found = figures_of({k: 1e-15 for k in (0, 1, 2, 3, 11)}, lambda time: 0.1 - 1e6 * time)
    assert found["dump_standby_mv"] == pytest.approx(97.0, abs=0.01)
    assert found["dump_first_mv"] == pytest.approx(63.0, abs=0.01)
    assert found["dump_settled_mv"] == pytest.approx(19.0, abs=0.01)
    assert found["dump_drift_mv"] == pytest.approx(-4.0, abs=0.01)
    assert found["dump_error_mv"] == pytest.approx(44.0, abs=0.01)
    assert found["dump_step_mv"] == pytest.approx(-4.0, abs=0.01)
    assert found["dump_settled"] == 0


def settling_offset(final_step):
    """dump 40 mV above vctrl, then final_step over the cycle before the first compared edge at 37 ns."""
    return lambda time: 0.04 + final_step * np.clip((time - 33e-9) / 4e-9, 0, 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_dump_settled_within_its_tolerance(sign):
    step = sign * 0.8 * pump_start.SETTLED_DUMP_V
    found = figures_of({k: 1e-15 for k in (0, 1, 2, 3, 11)}, settling_offset(step))
    assert found["dump_step_mv"] == pytest.approx(1e3 * step, abs=1e-6)
    assert found["dump_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["dump_settled"] == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_dump_outside_its_tolerance(sign):
    step = sign * 1.2 * pump_start.SETTLED_DUMP_V
    found = figures_of({k: 1e-15 for k in (0, 1, 2, 3, 11)}, settling_offset(step))
    assert found["dump_settled"] == 0


def test_dump_moved_by_the_pulses_alone_is_settled():
    found = figures_of({k: 1e-15 for k in (0, 1, 2, 3, 11)}, lambda time: np.where(time < 38e-9, 0.021, 0.020))
    assert found["dump_error_mv"] == pytest.approx(1.0, abs=1e-6)
    assert found["dump_step_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["dump_settled"] == 1


# inputs that must fail

def test_run_too_short_for_the_settled_edge():
    with pytest.raises(measure.MeasureError):
        figures_of({0: 1e-15, 11: 1e-15}, stop=83e-9)


def test_settled_edge_without_charge():
    with pytest.raises(measure.MeasureError):
        figures_of({0: 1e-15})


def test_garbled_waveforms():
    time, current, dump, vctrl = waveforms({0: 1e-15, 11: 1e-15}, lambda time: np.zeros_like(time))
    current[100] = np.nan
    with pytest.raises(measure.MeasureError):
        pump_start.start_figures(time, current, dump, vctrl)
    with pytest.raises(measure.MeasureError):
        pump_start.start_figures(time, current[:-1], dump, vctrl)
    with pytest.raises(measure.MeasureError):
        pump_start.start_figures(time[::-1], current, dump, vctrl)


# deck and window ends

class FakeCorner:
    def includes(self):
        return ".include header.spice\n.include cells.spice\n"


def test_deck_sets_code_range_vctrl_and_start():
    text = pump_start.deck_text(FakeCorner(), 12, 3, 0.465, start_cycles=10)
    lines = text.splitlines()
    assert lines[0].startswith("pump start bench")
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert ".param icp_code=12 range_code=3 vctrl_v=0.465000" in lines
    assert ".param start_cycles=10" in lines
    assert "icp_code=8" not in text


@pytest.mark.parametrize("code, range_code", [(16, 0), (-1, 0), (5, 4), (5.0, 0)])
def test_deck_refuses_codes_out_of_range(code, range_code):
    with pytest.raises(SimulationError):
        pump_start.deck_text(FakeCorner(), code, range_code, 0.2)


def test_deck_without_its_parameter_line():
    template = Path(pump_start.DECK).read_text().replace(".param start_cycles=10\n", "")
    with pytest.raises(SimulationError):
        pump_start.deck_text(FakeCorner(), 5, 0, 0.2, template=template)


def test_window_ends():
    assert pump_start.window_end(0.665, "low") == pytest.approx(0.2)
    assert pump_start.window_end(0.665, "high") == pytest.approx(0.465)
    assert pump_start.window_end(0.665, "0.31") == pytest.approx(0.31)
    with pytest.raises(SimulationError):
        pump_start.window_end(0.665, "top")
