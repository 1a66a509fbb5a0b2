import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import coldlock, filterfit, isf, sequence
from model.timeloop import LoopParameters

PERIOD = 200e-12
CHARGE = 1e-15


def sensitivity(phase):
    return 200.0 + 300.0 * np.sin(2 * np.pi * phase)


def kicked_run(kicks=24, spacing=4):
    reference = 1e-9 + PERIOD * np.arange(10 + kicks * spacing + 6)
    kick_times = 1e-9 + PERIOD * (6 + spacing * np.arange(kicks)) + PERIOD * np.arange(kicks) / kicks
    shifted = reference.copy()
    for kick in kick_times:
        phase = ((kick - 1e-9) / PERIOD) % 1.0
        shifted[reference > kick + PERIOD / 2] += sensitivity(phase) * CHARGE
    return reference, shifted, kick_times


# impulse sensitivity

def test_isf_recovered_from_synthetic_kicks():
    reference, kicked, kick_times = kicked_run()
    phases, h = isf.extract_isf(reference, kicked, kick_times, CHARGE)
    assert phases == pytest.approx(np.arange(24) / 24, abs=1e-9)
    assert h == pytest.approx(sensitivity(phases), rel=1e-5, abs=1e-3)


def test_isf_of_kicks_two_cycles_apart_skips_the_first_edge():
    # the first edge after a kick carries only part of its shift, and the edges after it carry all of it
    reference = 1e-9 + PERIOD * np.arange(10 + 24 * 2 + 6)
    kick_times = 1e-9 + PERIOD * (6 + 2 * np.arange(24)) + PERIOD * np.arange(24) / 24
    shifted = reference.copy()
    for kick in kick_times:
        shift = sensitivity(((kick - 1e-9) / PERIOD) % 1.0) * CHARGE
        first = np.flatnonzero(reference > kick)[0]
        shifted[first] += 0.4 * shift
        shifted[first + 1:] += shift
    phases, h = isf.extract_isf(reference, shifted, kick_times, CHARGE, settle_cycles=1)
    assert phases == pytest.approx(np.arange(24) / 24, abs=1e-9)
    assert h == pytest.approx(sensitivity(phases), rel=1e-5, abs=1e-3)
    # two settling cycles leave no edge between kicks two cycles apart
    with pytest.raises(ValueError, match="no settled edges"):
        isf.extract_isf(reference, shifted, kick_times, CHARGE, settle_cycles=2)


def test_cycle_mean_of_bunched_kicks():
    # kicks that wrap past the first bunch near 0.9, where the ISF is high; the cycle's own mean is 200
    phases = np.sort(np.concatenate([np.arange(24) / 24 * 0.98 + 0.01, [0.905]]))
    h = sensitivity(phases)
    mean, rms = isf.cycle_mean_rms(phases, h)
    assert mean == pytest.approx(200.0, abs=2.0)
    assert rms == pytest.approx(np.sqrt(200.0 ** 2 + 300.0 ** 2 / 2), rel=0.01, abs=0)
    assert abs(np.mean(h) - 200.0) > 5.0
    # the order of the samples does not matter
    assert isf.cycle_mean_rms(phases[::-1], h[::-1]) == pytest.approx((mean, rms), rel=1e-12, abs=0)
    assert isf.cycle_mean_rms(phases, -h)[0] == pytest.approx(-mean, rel=1e-12, abs=0)


def test_cycle_mean_refuses_garbled_samples():
    phases = np.arange(24) / 24
    h = sensitivity(phases)
    for bad_phases, bad_h in ((phases, h[:-1]), (phases[:1], h[:1]), (phases + 0.5, h)):
        with pytest.raises(ValueError):
            isf.cycle_mean_rms(bad_phases, bad_h)
    broken = h.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        isf.cycle_mean_rms(phases, broken)


def test_isf_sign_follows_the_charge():
    reference, kicked, kick_times = kicked_run()
    _, h = isf.extract_isf(reference, kicked, kick_times, -CHARGE)
    assert h == pytest.approx(-sensitivity(np.arange(24) / 24), rel=1e-5, abs=1e-3)


def test_isf_fails_on_crowded_kicks_or_missing_edges():
    reference, kicked, kick_times = kicked_run()
    with pytest.raises(ValueError):
        isf.extract_isf(reference, kicked, kick_times[0] + np.array([0, 1e-12, 2e-12]), CHARGE)
    with pytest.raises(ValueError):
        isf.extract_isf(reference, kicked[:3], kick_times, CHARGE)
    with pytest.raises(ValueError):
        isf.extract_isf(reference, kicked + PERIOD / 2, kick_times, CHARGE)


def test_ring_noise_of_a_flat_isf_and_white_source():
    phases = np.arange(16) / 16
    offsets = np.array([1e5, 1e6])
    white = np.full(16, 1e-22)
    s_phi = isf.ring_phase_noise(offsets, 5e9, phases, np.full(16, 2e-13), phases, white,
                                 lambda f: np.zeros((16, f.size)))
    expected = 3 * (2 * np.pi * 5e9) ** 2 * (2e-13) ** 2 * 1e-22 / (2 * np.pi * offsets) ** 2
    assert s_phi == pytest.approx(expected, rel=1e-9, abs=0)


def test_ring_flicker_needs_the_isf_mean():
    phases = np.arange(16) / 16
    offsets = np.array([1e5, 1e6])
    flicker = lambda f: np.tile(1e-17 / f, (16, 1))
    silent = np.zeros(16)
    odd = isf.ring_phase_noise(offsets, 5e9, phases, 3e-13 * np.sin(2 * np.pi * phases), phases, silent, flicker)
    assert odd == pytest.approx(np.zeros(2), abs=1e-30)
    flat = isf.ring_phase_noise(offsets, 5e9, phases, np.full(16, 2e-13), phases, silent, flicker, stages=1)
    expected = (2 * np.pi * 5e9) ** 2 * (2e-13) ** 2 * 1e-17 / offsets / (2 * np.pi * offsets) ** 2
    assert flat == pytest.approx(expected, rel=1e-9, abs=0)
    # white noise on a sine ISF keeps half its square
    white = isf.ring_phase_noise(offsets, 5e9, phases, 3e-13 * np.sin(2 * np.pi * phases), phases,
                                 np.full(16, 1e-22), lambda f: np.zeros((16, f.size)), stages=1)
    expected = (2 * np.pi * 5e9) ** 2 * (3e-13) ** 2 / 2 * 1e-22 / (2 * np.pi * offsets) ** 2
    assert white == pytest.approx(expected, rel=1e-9, abs=0)


def test_ring_noise_rejects_uneven_bias_points():
    phases = np.array([0, 0.1, 0.5, 0.9])
    with pytest.raises(ValueError):
        isf.ring_phase_noise([1e6], 5e9, phases, np.ones(4), phases, np.ones(4), lambda f: np.zeros((4, 1)))


# loop filter fit

def test_filter_fit_recovers_the_network():
    f = np.logspace(4, 10, 61)
    z = filterfit.network_impedance(f, 11.3e3, 9e-12, 0.5625e-12)
    r_total, c1, c2, worst = filterfit.fit_network(f, z)
    assert (r_total, c1, c2) == pytest.approx((11.3e3, 9e-12, 0.5625e-12), rel=1e-6, abs=0)
    assert worst < 1e-6
    r, r_hold = filterfit.split_hold(r_total, np.full(5, 11.0), np.full(5, 0.3))
    assert (r, r_hold) == pytest.approx((11e3, 300.0), rel=1e-9, abs=0)


def test_filter_fit_tells_c1_from_c2():
    f = np.logspace(4, 10, 61)
    z = filterfit.network_impedance(f, 11e3, 9e-12, 5.625e-12)
    _, c1, c2, _ = filterfit.fit_network(f, z)
    assert (c1, c2) == pytest.approx((9e-12, 5.625e-12), rel=1e-6, abs=0)


def test_filter_fit_rejects_garbled_data():
    f = np.logspace(4, 10, 61)
    z = filterfit.network_impedance(f, 11e3, 9e-12, 0.5625e-12)
    z[5] = np.nan
    with pytest.raises(ValueError):
        filterfit.fit_network(f, z)
    with pytest.raises(ValueError):
        filterfit.fit_network(f[:4], z[:4])


# cold lock

LOCKED = LoopParameters(kvco_hz_per_v=2.36e9, icp_a=31e-6, r=11e3, c1=9e-12, c2=0.5625e-12, r_hold=300)


def test_acquisition_from_exact_lock_takes_the_lock_count():
    assert coldlock.acquisition_cycles(LOCKED, 0.0) == sequence.LOCK_CYCLES


def test_acquisition_from_a_residual_takes_longer():
    offset = LoopParameters(kvco_hz_per_v=2.36e9, icp_a=31e-6, r=11e3, c1=9e-12, c2=0.5625e-12, r_hold=300,
                            f_lock_band_hz=5.1e9)
    assert coldlock.acquisition_cycles(offset, 0.5) > sequence.LOCK_CYCLES + 10
    assert coldlock.acquisition_cycles(offset, 0.5, max_cycles=60) is None


def test_cold_lock_adds_bias_calibration_start_and_acquisition():
    calibration = sequence.Calibration(1, 33, 64, 64, False, 700)
    result = coldlock.cold_lock(LOCKED, calibration, bias_s=100e-9, phases=4)
    # the start is 10 cycles with the pump biased and half a cycle to the pfd's release
    assert result.total_s == pytest.approx(100e-9 + (700 + 10.5 + result.acquisition_cycles) * 4e-9, rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        coldlock.cold_lock(LOCKED, sequence.Calibration(1, 0, 70, 64, True, 700), bias_s=100e-9)
