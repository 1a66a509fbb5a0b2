"""Detector and pump figures on currents and charges with known answers."""
import math

import numpy as np
import pytest

import pump
from pllbench.measure import MeasureError
from pllbench.pumpfigures import (edge_cycle, gain_segments, lock_point, nulling_offset, offset_label, spur_dbc,
                                  window_charge, worst_by_magnitude, worst_highest)

VDD = 0.7
PERIOD = 4e-9
EDGE = 0.3e-9
PULSE_END = 0.75e-9
STOP = 1.25e-9
PS = 1e-12
UA = 1e-6


def run(pulses, leakage=0.0, step=0.5e-12, up_at=EDGE + 10e-12, dn_at=EDGE + 10e-12, width=40e-12):
    """A one-edge run: current pulses (start, width, amplitude), a steady leakage, and up and dn pulses."""
    time_s = np.arange(0, STOP + step / 2, step)
    current = np.full_like(time_s, leakage)
    for start, length, amplitude in pulses:
        current[(time_s >= start) & (time_s < start + length)] += amplitude
    up = np.where((time_s >= up_at) & (time_s < up_at + width), VDD, 0.0)
    dn = np.where((time_s >= dn_at) & (time_s < dn_at + width), VDD, 0.0)
    return time_s, current, up, dn


def cycle(*args, **kwargs):
    return edge_cycle(*run(*args, **kwargs), VDD, EDGE, PERIOD, PULSE_END)


# charge and fundamental of one cycle

def test_up_pulse_gives_its_charge_and_fundamental():
    figures = cycle([(EDGE + 20e-12, 10e-12, 30 * UA)])
    assert figures["charge"] == pytest.approx(0.3e-15, rel=0.01, abs=0)
    # a short pulse has a fundamental of 2 Q / T in peak amplitude
    assert abs(figures["fundamental"]) == pytest.approx(2 * 0.3e-15 / PERIOD, rel=0.01, abs=0)
    assert figures["leakage"] == pytest.approx(0.0, abs=1e-15)


def test_switch_widths_are_not_swapped():
    time_s, current, up, _ = run([], width=40e-12)
    _, _, _, dn = run([], dn_at=EDGE + 25e-12, width=25e-12)
    figures = edge_cycle(time_s, current, up, dn, VDD, EDGE, PERIOD, PULSE_END)
    assert figures["up_width"] == pytest.approx(40e-12, abs=1e-12)
    assert figures["dn_width"] == pytest.approx(25e-12, abs=1e-12)


def test_down_pulse_gives_negative_charge():
    figures = cycle([(EDGE + 20e-12, 10e-12, -30 * UA)])
    assert figures["charge"] == pytest.approx(-0.3e-15, rel=0.01, abs=0)
    assert figures["fundamental"].real < 0


def test_leakage_fills_the_whole_cycle_and_has_no_fundamental():
    figures = cycle([], leakage=-2e-9)
    assert figures["charge"] == pytest.approx(-2e-9 * PERIOD, rel=1e-6, abs=0)
    assert figures["leakage"] == pytest.approx(-2e-9, rel=1e-6, abs=0)
    assert abs(figures["fundamental"]) < 1e-6 * 2e-9


def test_leakage_against_a_balancing_pulse_leaves_twice_the_leakage():
    # the charge of the leakage over the cycle returned at the edge: the fundamental is 2 I_L
    figures = cycle([(EDGE + 20e-12, 10e-12, 2e-9 * PERIOD / 10e-12)], leakage=-2e-9)
    assert figures["charge"] == pytest.approx(0.0, abs=1e-3 * 2e-9 * PERIOD)
    assert abs(figures["fundamental"]) == pytest.approx(4e-9, rel=0.01, abs=0)


def test_dipole_gives_the_fundamental_of_its_moment():
    # +Q then -Q 30 ps later: net zero, fundamental 2/T * omega * Q * 30 ps
    charge = 0.2e-15
    figures = cycle([(EDGE + 20e-12, 5e-12, charge / 5e-12), (EDGE + 50e-12, 5e-12, -charge / 5e-12)])
    omega = 2 * math.pi / PERIOD
    assert figures["charge"] == pytest.approx(0.0, abs=1e-20)
    assert abs(figures["fundamental"]) == pytest.approx(2 / PERIOD * omega * charge * 30e-12, rel=0.02, abs=0)


def test_trapezoid_ringing_leaves_no_charge():
    time_s, current, up, dn = run([(EDGE + 20e-12, 10e-12, 30 * UA)], step=1e-12)
    ringing = current + 3 * UA * np.where(np.arange(time_s.size) % 2 == 0, 1.0, -1.0)
    figures = edge_cycle(time_s, ringing, up, dn, VDD, EDGE, PERIOD, PULSE_END)
    assert figures["charge"] == pytest.approx(0.3e-15, rel=0.02, abs=0)


def test_switch_that_never_pulses_fails():
    time_s, current, up, _ = run([(EDGE + 20e-12, 10e-12, 30 * UA)])
    with pytest.raises(MeasureError, match="dn rises 0 times"):
        edge_cycle(time_s, current, up, np.zeros_like(time_s), VDD, EDGE, PERIOD, PULSE_END)


def test_switch_still_on_after_the_pulse_fails():
    with pytest.raises(MeasureError, match="up is not low"):
        cycle([], width=0.6e-9)


def test_run_too_short_for_the_leakage_window_fails():
    time_s, current, up, dn = run([])
    keep = time_s < PULSE_END + 5e-12
    with pytest.raises(MeasureError, match="leakage window"):
        edge_cycle(time_s[keep], current[keep], up[keep], dn[keep], VDD, EDGE, PERIOD, PULSE_END)


def test_garbled_current_fails():
    time_s, current, up, dn = run([])
    current[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        edge_cycle(time_s, current, up, dn, VDD, EDGE, PERIOD, PULSE_END)


def test_current_of_the_wrong_length_fails():
    time_s, current, up, dn = run([])
    with pytest.raises(MeasureError, match="samples"):
        edge_cycle(time_s, current[:-3], up, dn, VDD, EDGE, PERIOD, PULSE_END)


# charge over a window

def test_window_charge_of_two_pulses_with_ringing():
    time_s, current, _, _ = run([(EDGE + 20e-12, 10e-12, 30 * UA), (EDGE + 0.2e-9, 10e-12, -10 * UA)], step=1e-12)
    ringing = current + 3 * UA * np.where(np.arange(time_s.size) % 2 == 0, 1.0, -1.0)
    assert window_charge(time_s, ringing, 0.2e-9, 1.0e-9) == pytest.approx(0.2e-15, rel=0.02, abs=0)
    assert window_charge(time_s, ringing, 0.4e-9, 1.0e-9) == pytest.approx(-0.1e-15, rel=0.04, abs=0)


# offset that nulls the charge of settled cycles

def settled_run(charge_per_cycle, step=1e-12, ringing=0.0):
    """A 12.6 ns offset run with one 20 ps pulse of the given charge after each reference edge at 1, 5, 9 ns."""
    time_s = np.arange(0, 12.6e-9 + step / 2, step)
    current = np.zeros_like(time_s)
    # each pulse on whole grid steps, so the grid's rounding adds no charge
    steps = np.rint(time_s / step).astype(int)
    width = int(round(20e-12 / step))
    for edge in (1e-9, 5e-9, 9e-9):
        first = int(round(edge / step))
        current[(steps >= first) & (steps < first + width)] = charge_per_cycle / 20e-12
    return time_s, current + ringing * np.where(np.arange(time_s.size) % 2 == 0, 1.0, -1.0)


@pytest.mark.parametrize("charge", [0.3e-15, -0.12e-15])
def test_nulling_offset_of_a_known_charge_per_cycle(charge):
    time_s, current = settled_run(charge, ringing=5 * UA)
    icp = 30 * UA
    # two cycles from 4.5 ns hold the pulses at 5 and 9 ns, so the charge per cycle is one pulse
    assert nulling_offset(time_s, current, 4.5e-9, 2, PERIOD, icp) == pytest.approx(-charge / icp, rel=0.01, abs=0)
    assert nulling_offset(time_s, current, 4.5e-9, 1, PERIOD, icp) == pytest.approx(-charge / icp, rel=0.01, abs=0)
    moved = nulling_offset(time_s, current, 4.5e-9, 2, PERIOD, icp, offset=-3 * PS)
    assert moved == pytest.approx(-3 * PS - charge / icp, rel=0.01, abs=0)


def test_nulling_offset_follows_the_trapezoid_where_the_samples_are_uneven():
    time_s, current = settled_run(0.2e-15, step=0.5e-12)
    # drop every other sample away from the pulses: the trapezoid over the kept points is unchanged
    keep = np.ones(time_s.size, dtype=bool)
    quiet = np.flatnonzero(current == 0)
    keep[quiet[::2]] = False
    keep[[0, -1]] = True
    offset = nulling_offset(time_s[keep], current[keep], 4.5e-9, 2, PERIOD, 20 * UA)
    assert offset == pytest.approx(-10 * PS, rel=0.02, abs=0)


@pytest.mark.parametrize("change", [
    {"cycles": 0}, {"cycles": 2.0}, {"cycles": True}, {"icp": 0.0}, {"icp": -30 * UA}, {"period": 0.0},
    {"start": float("nan")}, {"offset": float("inf")}, {"cycles": 3},
])
def test_nulling_offset_refuses_garbled_arguments(change):
    time_s, current = settled_run(0.2e-15)
    arguments = {"start": 4.5e-9, "cycles": 2, "period": PERIOD, "icp": 30 * UA, "offset": 0.0}
    arguments.update(change)
    with pytest.raises(MeasureError):
        nulling_offset(time_s, current, **arguments)


def test_nulling_offset_refuses_a_garbled_current():
    time_s, current = settled_run(0.2e-15)
    broken = current.copy()
    broken[6000] = np.nan
    with pytest.raises(MeasureError):
        nulling_offset(time_s, broken, 4.5e-9, 2, PERIOD, 30 * UA)
    with pytest.raises(MeasureError):
        nulling_offset(time_s, current[:-4], 4.5e-9, 2, PERIOD, 30 * UA)


def test_window_beyond_the_run_fails():
    time_s, current, _, _ = run([])
    with pytest.raises(MeasureError, match="does not cover"):
        window_charge(time_s, current, 0.2e-9, 2e-9)


# lock point

def test_lock_point_on_a_linear_pump():
    icp = 30 * UA
    # charge = icp * (offset - lock) with lock at -7 ps, fundamental linear as well
    lock = -7 * PS
    charge_0 = icp * (0 - lock)
    charge_b = icp * (-6 * PS - lock)
    found = lock_point(-6 * PS, charge_0, charge_b, 10 + 2j, 4 + 8j, icp)
    assert found["offset"] == pytest.approx(lock, rel=1e-9, abs=0)
    assert found["slope"] == pytest.approx(icp, rel=1e-9, abs=0)
    assert found["fundamental"] == pytest.approx(3 + 9j, rel=1e-9, abs=0)


def test_lock_point_sign_follows_the_charge():
    icp = 30 * UA
    found = lock_point(5 * PS, -icp * 5 * PS, 0.0, 1, 1, icp)
    assert found["offset"] == pytest.approx(5 * PS, rel=1e-9, abs=0)


def test_lock_point_in_a_dead_zone_fails():
    with pytest.raises(MeasureError, match="pump gain"):
        lock_point(-6 * PS, 1e-16, 0.99e-16, 1, 1, 30 * UA)


def test_lock_point_with_the_gain_reversed_fails():
    with pytest.raises(MeasureError, match="pump gain"):
        lock_point(-6 * PS, 1e-16, 2.8e-16, 1, 1, 30 * UA)


def test_lock_point_at_zero_step_fails():
    with pytest.raises(MeasureError, match="non-zero"):
        lock_point(0.0, 1e-16, 1e-16, 1, 1, 30 * UA)


# spur

def test_spur_of_the_architecture_ripple():
    # 3.8 mV at 250 MHz with 2.3 GHz/V is the -35 dBc of the budget
    figures = spur_dbc(3.8e-3 / 1000.0, 1000.0, 2.3e9, 250e6)
    assert figures["ripple"] == pytest.approx(3.8e-3)
    assert figures["spur_dbc"] == pytest.approx(-35.15, abs=0.01)


def test_spur_rises_6_db_for_twice_the_ripple():
    low = spur_dbc(1e-9, 1000.0, 2.3e9, 250e6)["spur_dbc"]
    high = spur_dbc(2e-9, 1000.0, 2.3e9, 250e6)["spur_dbc"]
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_spur_with_no_ripple_fails():
    with pytest.raises(MeasureError):
        spur_dbc(0.0, 1000.0, 2.3e9, 250e6)


def test_spur_with_a_missing_gain_fails():
    with pytest.raises(MeasureError):
        spur_dbc(1e-9, 1000.0, None, 250e6)


# gain and dead zone

def test_linear_pump_has_its_gain_and_no_dead_zone():
    icp = 30 * UA
    offsets = [offset * PS for offset in (-20, -10, -5, -2, 0, 2, 5, 10, 20)]
    segments, dead_zone = gain_segments(offsets, [icp * offset + 0.2e-15 for offset in offsets], icp)
    assert [segment["gain"] for segment in segments] == pytest.approx([icp] * 8, rel=1e-9, abs=0)
    assert dead_zone == 0.0


def test_dead_zone_around_zero_is_found_in_either_order():
    icp = 30 * UA
    offsets = [offset * PS for offset in (-20, -10, -5, -2, 0, 2, 5, 10, 20)]
    # no charge within 3 ps of zero
    charges = [icp * math.copysign(max(abs(offset) - 3 * PS, 0.0), offset) for offset in offsets]
    for order in (slice(None), slice(None, None, -1)):
        segments, dead_zone = gain_segments(offsets[order], charges[order], icp)
        assert dead_zone == pytest.approx(4 * PS, abs=1e-15)
        assert segments[0]["low"] == -20 * PS


def test_gain_with_a_missing_charge_fails():
    with pytest.raises(MeasureError, match="pair up"):
        gain_segments([0.0, 1 * PS, 2 * PS], [0.0, 1e-17], 30 * UA)


def test_gain_with_a_repeated_offset_fails():
    with pytest.raises(MeasureError, match="repeated"):
        gain_segments([0.0, 1 * PS, 1 * PS], [0.0, 1e-17, 2e-17], 30 * UA)


# worst of the seeds

def test_worst_offset_by_magnitude_in_either_order():
    values = {"seed1": -9 * PS, "seed2": 8 * PS}
    assert worst_by_magnitude(values) == ("seed1", -9 * PS)
    assert worst_by_magnitude(dict(reversed(list(values.items())))) == ("seed1", -9 * PS)


def test_worst_spur_is_the_highest_in_either_order():
    values = {"seed3": -80.0, "seed4": -70.0}
    assert worst_highest(values) == ("seed4", -70.0)
    assert worst_highest(dict(reversed(list(values.items())))) == ("seed4", -70.0)


def test_worst_of_nothing_or_of_a_garbled_value_fails():
    with pytest.raises(MeasureError):
        worst_highest({})
    with pytest.raises(MeasureError):
        worst_by_magnitude({"seed1": float("nan")})


def test_offset_labels():
    assert [offset_label(offset * PS) for offset in (-20, -2, 0, 5)] == ["m20", "m2", "0", "p5"]


# deck built from the loop bench's

def test_edge_deck_moves_fb_and_keeps_the_devices(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    corner = pump.Corner("tt", 0.7, 25, header, netlist, tmp_path, tmp_path)
    blocks = {"range_code": 1, "icp_code": 8, "vctrl_v": 0.334}
    deck = pump.edge_deck(corner, 7, 0.015, blocks, -5 * PS)
    original = pump.loop.pump_offset_deck(corner, 7, 0.015, 1, 8, 0.334)
    assert "Vfb fb_src 0 PULSE(0 {vdd} 1.950000e-10" in deck
    assert "Vclk clk_src 0 PULSE(0 {vdd} 2.000000e-10" in deck
    assert ".tran 1p 8.000000e-10 0 1p" in deck
    assert ".option seed=7" in deck
    devices = [line for line in original.splitlines() if line[:1] in "NX"]
    assert [line for line in deck.splitlines() if line[:1] in "NX"] == devices


def test_edge_deck_fails_when_the_loop_deck_changes(monkeypatch, tmp_path):
    monkeypatch.setattr(pump.loop, "pump_offset_deck", lambda *args: "title\nVclk clk_src 0 0\n.end\n")
    corner = pump.Corner("tt", 0.7, 25, tmp_path, tmp_path, tmp_path, tmp_path)
    with pytest.raises(pump.SimulationError, match="no longer holds"):
        pump.edge_deck(corner, 1, 0.0, {"range_code": 1, "icp_code": 8, "vctrl_v": 0.334}, 0.0)
