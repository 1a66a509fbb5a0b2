import sys
from pathlib import Path

import control
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import noise, transfer
from model.timeloop import LoopParameters, phase_response

PLAN = LoopParameters(kvco_hz_per_v=2.3e9, icp_a=32e-6, r=11e3, c1=9e-12, c2=0.5625e-12, r_hold=0.0)
WITH_HOLD = LoopParameters(kvco_hz_per_v=2.3e9, icp_a=32e-6, r=10e3, c1=9e-12, c2=0.5625e-12, r_hold=1e3)


def test_open_loop_gain_limits():
    total = PLAN.c1 + PLAN.c2
    low = 1e3
    expected = PLAN.icp_a * PLAN.kvco_hz_per_v / (PLAN.n * total * (2 * np.pi * low) ** 2)
    assert abs(transfer.open_loop_gain(PLAN, low)) == pytest.approx(expected, rel=1e-3)
    assert np.angle(transfer.open_loop_gain(PLAN, low), deg=True) == pytest.approx(-180, abs=0.1)
    high = 10e9
    expected = PLAN.icp_a * PLAN.kvco_hz_per_v / (PLAN.n * PLAN.c2 * (2 * np.pi * high) ** 2)
    assert abs(transfer.open_loop_gain(PLAN, high)) == pytest.approx(expected, rel=1e-3)


def test_hold_switch_adds_to_r():
    f = np.logspace(4, 9, 11)
    assert np.allclose(transfer.open_loop_gain(WITH_HOLD, f), transfer.open_loop_gain(PLAN, f), rtol=1e-12)


def test_best_phase_margin_of_c1_over_c2_of_16():
    # crossover at the geometric mean of zero and pole gives atan((b - 1) / (2 sqrt b)), b = 1 + C1/C2
    b = 1 + PLAN.c1 / PLAN.c2
    r = PLAN.r
    omega = 1 / (r * np.sqrt(PLAN.c1 * PLAN.c1 * PLAN.c2 / (PLAN.c1 + PLAN.c2)))
    unit = LoopParameters(kvco_hz_per_v=1.0, icp_a=1.0, r=r, c1=PLAN.c1, c2=PLAN.c2, r_hold=0.0)
    icp = 1 / abs(transfer.open_loop_gain(unit, omega / (2 * np.pi))) / PLAN.kvco_hz_per_v
    tuned = LoopParameters(kvco_hz_per_v=PLAN.kvco_hz_per_v, icp_a=icp, r=r, c1=PLAN.c1, c2=PLAN.c2, r_hold=0.0)
    assert transfer.crossover_hz(tuned) == pytest.approx(omega / (2 * np.pi), rel=1e-6)
    assert transfer.phase_margin_deg(tuned) == pytest.approx(np.degrees(np.arctan((b - 1) / (2 * np.sqrt(b)))),
                                                             abs=0.01)
    assert transfer.phase_margin_deg(tuned) == pytest.approx(62.73, abs=0.01)


def test_zero_includes_the_hold_switch():
    assert transfer.zero_hz(WITH_HOLD) == pytest.approx(1 / (2 * np.pi * 11e3 * 9e-12), rel=1e-12)
    assert transfer.zero_hz(WITH_HOLD) == pytest.approx(1.6077e6, rel=1e-4)
    # at the best margin the crossover sits sqrt(1 + C1/C2) above the zero
    omega = 1 / (PLAN.r * np.sqrt(PLAN.c1 * PLAN.c1 * PLAN.c2 / (PLAN.c1 + PLAN.c2)))
    assert omega / (2 * np.pi) / transfer.zero_hz(PLAN) == pytest.approx(np.sqrt(17), rel=1e-9)


def test_phase_margin_against_its_closed_form():
    omega = 2 * np.pi * transfer.crossover_hz(PLAN)
    cs = PLAN.c1 * PLAN.c2 / (PLAN.c1 + PLAN.c2)
    expected = np.degrees(np.arctan(omega * PLAN.r * PLAN.c1) - np.arctan(omega * PLAN.r * cs))
    assert transfer.phase_margin_deg(PLAN) == pytest.approx(expected, abs=0.01)
    # the sampled figure loses exactly 360 fc T / 2
    assert transfer.phase_margin_sampled_deg(PLAN) == pytest.approx(
        expected - 360 * transfer.crossover_hz(PLAN) * 2e-9, abs=0.01)


def test_bandwidth_of_the_second_order_limit():
    # C2 negligible: omega_n^2 = icp kvco / (N C1), 2 zeta omega_n = omega_n^2 R C1
    thin = LoopParameters(kvco_hz_per_v=2.3e9, icp_a=32e-6, r=11e3, c1=9e-12, c2=9e-20, r_hold=0.0)
    omega_n = np.sqrt(thin.icp_a * thin.kvco_hz_per_v / (thin.n * thin.c1))
    zeta = omega_n * thin.r * thin.c1 / 2
    a = 2 * zeta ** 2 + 1
    expected = omega_n * np.sqrt(a + np.sqrt(a ** 2 + 1)) / (2 * np.pi)
    assert transfer.bandwidth_hz(thin) == pytest.approx(expected, rel=1e-3)


def test_plan_loop_figures():
    # the architecture's figures for the plan's values
    assert transfer.bandwidth_hz(PLAN) / 1e6 == pytest.approx(9.25, abs=0.05)
    assert transfer.phase_margin_deg(PLAN) == pytest.approx(62.7, abs=0.1)
    assert transfer.crossover_hz(PLAN) / 1e6 == pytest.approx(6.1, abs=0.05)
    closed = abs(transfer.reference_transfer(PLAN, transfer.bandwidth_hz(PLAN))) / PLAN.n
    assert closed == pytest.approx(1 / np.sqrt(2), rel=1e-4)


def test_reference_and_pump_transfer_limits():
    assert abs(transfer.reference_transfer(PLAN, 1e3)) == pytest.approx(PLAN.n, rel=1e-4)
    assert abs(transfer.reference_transfer(PLAN, 5e9)) < 1e-3
    assert abs(transfer.pump_transfer(PLAN, 1e3)) == pytest.approx(2 * np.pi * PLAN.n / PLAN.icp_a, rel=1e-4)


def test_ring_transfer_limits():
    low = 1e3
    assert abs(transfer.ring_transfer(PLAN, low)) == pytest.approx(1 / abs(transfer.open_loop_gain(PLAN, low)),
                                                                  rel=1e-3)
    assert abs(transfer.ring_transfer(PLAN, 5e9)) == pytest.approx(1, abs=1e-3)


def test_resistor_transfer_limits():
    low = 1e3
    expected = 2 * np.pi * PLAN.n * PLAN.c1 * 2 * np.pi * low / PLAN.icp_a
    assert abs(transfer.resistor_transfer(PLAN, low)) == pytest.approx(expected, rel=1e-2)
    high = 5e9
    expected = 2 * np.pi * PLAN.kvco_hz_per_v / (PLAN.r * PLAN.c2 * (2 * np.pi * high) ** 2)
    assert abs(transfer.resistor_transfer(PLAN, high)) == pytest.approx(expected, rel=1e-2)


def test_time_loop_follows_the_continuous_loop():
    # an fb-late start is a reference step, so the error follows the step response of 1 / (1 + G)
    errors = phase_response(PLAN, 100e-12, 80)
    period = 1 / PLAN.reference_hz
    times = np.arange(80) * period
    _, expected = control.step_response(control.feedback(1, transfer.open_loop_system(PLAN)), times)
    expected = 100e-12 * expected
    crossing = np.argmax(errors < 0)
    assert crossing == pytest.approx(np.argmax(expected < 0), abs=1)
    assert errors.min() == pytest.approx(expected.min(), rel=0.15)


# jitter and noise sources

def test_jitter_of_a_flat_floor():
    f = noise.offsets_hz()
    s_phi = np.full_like(f, 2 * 10 ** (-100 / 10))
    expected = np.sqrt(2 * 1e-10 * (100e6 - 10e3)) / (2 * np.pi * 5e9)
    assert noise.jitter_s(f, s_phi, 5e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(4.501e-12, rel=1e-3)


def test_jitter_of_a_free_ring_slope():
    f = noise.offsets_hz(4000)
    a = 1e3
    s_phi = 2 * a / f ** 2
    expected = np.sqrt(2 * a * (1 / 10e3 - 1 / 100e6)) / (2 * np.pi * 5e9)
    assert noise.jitter_s(f, s_phi, 5e9) == pytest.approx(expected, rel=1e-3)


def test_jitter_rejects_bad_spectra():
    f = noise.offsets_hz(10)
    with pytest.raises(ValueError):
        noise.jitter_s(f, np.full(9, 1e-12), 5e9)
    with pytest.raises(ValueError):
        noise.jitter_s(f, np.full(10, np.nan), 5e9)
    with pytest.raises(ValueError):
        noise.jitter_s(f[::-1], np.full(10, 1e-12), 5e9)


def test_gated_current_keeps_duty_of_white_and_duty_squared_of_flicker():
    assert noise.gated_current(1.0, 0.0, 0.01) == pytest.approx(0.01)
    assert noise.gated_current(0.0, 1.0, 0.01) == pytest.approx(1e-4)


def test_resistor_noise_is_4ktr_through_its_transfer():
    f = np.array([1e6])
    density = 4 * noise.BOLTZMANN * 300.0 * 11e3
    assert noise.resistor_noise(WITH_HOLD, f, 300.0 - 273.15) == pytest.approx(
        density * abs(transfer.resistor_transfer(WITH_HOLD, f)) ** 2, rel=1e-12)


def test_frequency_noise_far_out_is_free_running():
    f = np.array([2e9])
    expected = (1e8) ** 2 * 1e-16 / f ** 2
    assert noise.frequency_noise(PLAN, f, 1e8, 1e-16) == pytest.approx(expected, rel=2e-3)


def test_floor_through_the_reference_transfer():
    f = np.array([1e3])
    assert noise.dbc(noise.floor_transfer(PLAN, f, -150)) == pytest.approx(-150 + 20 * np.log10(20), abs=0.01)


def test_split_spectrum_finds_floor_and_flicker():
    f = np.logspace(3, 9, 61)
    psd = 1e-22 + 1e-16 / f
    white, flicker = noise.split_spectrum(f, psd, 5e8)
    assert white == pytest.approx(1e-22, rel=0.01)
    assert flicker[0] == pytest.approx(1e-19, rel=0.01)
    with pytest.raises(ValueError):
        noise.split_spectrum(f, psd, 5e9)
