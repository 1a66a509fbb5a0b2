"""Relock after standby on the time loop, against starts and droops with known answers."""
import numpy as np
import pytest

from model import relock, sequence
from model.timeloop import LoopParameters

PARAMETERS = LoopParameters(kvco_hz_per_v=2.54e9, icp_a=30.6e-6, r=11e3, c1=9e-12, c2=0.5625e-12, r_hold=363,
                            half_n=10, vmid=0.35, f_lock_band_hz=5.04e9)
PERIOD = 1 / PARAMETERS.reference_hz
PS = 1e-12


# settled edge

def test_settled_edge_is_the_first_edge_of_the_last_run_inside():
    errors = np.array([100, -30, 25, 10, -5, 2, 1, 0.5]) * PS
    assert relock.settled_edge(errors, 20 * PS, hold_cycles=5) == 3


def test_settled_edge_is_zero_when_every_edge_is_inside():
    assert relock.settled_edge(np.full(10, 5 * PS), 20 * PS, hold_cycles=10) == 0


def test_settled_edge_counts_an_edge_without_a_compare_as_outside():
    errors = np.array([5, np.nan, 5, 5, 5]) * PS
    assert relock.settled_edge(errors, 20 * PS, hold_cycles=3) == 2


def test_settled_edge_needs_the_hold_after_it():
    errors = np.array([100, 5, 5]) * PS
    assert relock.settled_edge(errors, 20 * PS, hold_cycles=3) is None


# one start

def test_a_start_inside_the_window_with_no_droop_relocks_at_once():
    edge, errors = relock.relock_from(PARAMETERS, 0.0, 0.0, 10 * PS, max_cycles=100)
    assert edge == 0
    assert errors[0] == pytest.approx(10 * PS, abs=0.5 * PS)


def test_the_first_compared_error_is_the_start():
    edge, errors = relock.relock_from(PARAMETERS, 0.0, 0.0, 150 * PS, max_cycles=200)
    assert errors[0] == pytest.approx(150 * PS, abs=1 * PS)
    assert errors[1] < errors[0]
    assert edge is not None and edge > 5


def test_a_droop_of_vctrl_slows_the_ring_and_delays_fb():
    # 2 mV low at 2.54 GHz/V is 5.1 MHz slow, so fb lands 20 ring cycles times that later: about 4 ps
    _, still = relock.relock_from(PARAMETERS, 0.0, 0.0, 20 * PS, max_cycles=100)
    _, drooped = relock.relock_from(PARAMETERS, 2e-3, 2e-3, 20 * PS, max_cycles=100)
    shift = drooped[0] - still[0]
    expected = 20 * 2e-3 * PARAMETERS.kvco_hz_per_v / PARAMETERS.f_lock_band_hz ** 2
    assert shift == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("droop", [5e-3, -5e-3])
def test_a_droop_takes_longer_than_none_from_a_start_inside(droop):
    edge_still, _ = relock.relock_from(PARAMETERS, 0.0, 0.0, 0.0, max_cycles=300)
    edge, errors = relock.relock_from(PARAMETERS, droop, droop, 0.0, max_cycles=300)
    assert edge > edge_still
    # a slow ring makes fb late and a fast one early
    assert np.sign(errors[0]) == np.sign(droop)


def test_relock_from_refuses_a_start_outside_half_a_period_or_a_bad_droop():
    with pytest.raises(ValueError):
        relock.relock_from(PARAMETERS, 0.0, 0.0, 0.6 * PERIOD)
    with pytest.raises(ValueError):
        relock.relock_from(PARAMETERS, 0.0, 0.0, -10 * PS)
    with pytest.raises(ValueError):
        relock.relock_from(PARAMETERS, float("nan"), 0.0, 100 * PS)


# worst over the start phases

def test_relock_takes_the_worst_start_and_counts_the_wake_sequence():
    result = relock.relock(PARAMETERS, 0.0, 0.0)
    cycles = [relock.relock_from(PARAMETERS, 0.0, 0.0, relock.DIVIDER_LATENCY_S + phase / PARAMETERS.f_lock_band_hz)[0]
              for phase in np.arange(relock.START_PHASES) / relock.START_PHASES]
    assert result.cycles == max(cycles)
    assert result.total_s == pytest.approx(
        (relock.SYNC_CYCLES + sequence.START_CYCLES + 1 + max(cycles)) * PERIOD)
    assert relock.DIVIDER_LATENCY_S <= result.start_error_s < relock.DIVIDER_LATENCY_S + 1 / PARAMETERS.f_lock_band_hz


def test_relock_fails_when_the_loop_never_settles():
    with pytest.raises(ValueError):
        relock.relock(PARAMETERS, 0.0, 0.0, max_cycles=20)
