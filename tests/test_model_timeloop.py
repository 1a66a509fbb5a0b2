import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.timeloop import Controls, Core, Filter, LoopParameters, linear_core, phase_response

PARAMETERS = LoopParameters(kvco_hz_per_v=2.36e9, icp_a=31e-6, r=11e3, c1=9e-12, c2=0.5625e-12, r_hold=300)
PERIOD = 4e-9


def flat_core(f_hz, threshold=100e-12, **keywords):
    return Core(lambda range_code, band, v: f_hz, lambda range_code, code: 30e-6, 11e3, 9e-12, 0.5625e-12, 0.0,
                0.35, flag_threshold_s=threshold, **keywords)


# filter closed forms

def test_filter_keeps_charge_and_reaches_its_split():
    network = Filter(r_total=10e3, c1=8e-12, c2=1e-12, v1=0.3, v2=0.4)
    v1, v2 = network.after(20e-6, 1e-6, held=False)
    assert 8e-12 * (v1 - 0.3) + 1e-12 * (v2 - 0.4) == pytest.approx(20e-6 * 1e-6, rel=1e-9)
    # long after, vctrl sits above C1 by I R C1 / (C1 + C2)
    assert v2 - v1 == pytest.approx(20e-6 * 10e3 * 8 / 9, rel=1e-6)


def test_filter_held_puts_the_charge_on_c2_alone():
    network = Filter(r_total=10e3, c1=8e-12, c2=1e-12, v1=0.3, v2=0.4)
    v1, v2 = network.after(20e-6, 10e-12, held=True)
    assert v1 == 0.3
    assert v2 - 0.4 == pytest.approx(20e-6 * 10e-12 / 1e-12, rel=1e-12)


def test_filter_integral_matches_numeric_integral():
    network = Filter(r_total=10e3, c1=8e-12, c2=1e-12, v1=0.3, v2=0.45)
    times = np.linspace(0, 20e-9, 20001)
    values = [network.after(-15e-6, t, held=False)[1] for t in times]
    assert network.vctrl_integral(-15e-6, 20e-9, False) == pytest.approx(np.trapezoid(values, times), rel=1e-7)


# phase response against closed forms

def test_first_correction_matches_the_impulse_response():
    error = 1e-12
    errors = phase_response(PARAMETERS, error, 2)
    assert errors[0] == pytest.approx(error, abs=1e-18)
    charge = PARAMETERS.icp_a * error
    total = PARAMETERS.c1 + PARAMETERS.c2
    tau = (PARAMETERS.r + PARAMETERS.r_hold) * PARAMETERS.c1 * PARAMETERS.c2 / total
    area = charge * PERIOD / total + PARAMETERS.c1 / total * charge / PARAMETERS.c2 * tau * (1 - np.exp(-PERIOD / tau))
    gained = PARAMETERS.kvco_hz_per_v * area / (PARAMETERS.n * PARAMETERS.reference_hz)
    assert error - errors[1] == pytest.approx(gained, rel=0.01)


def test_early_start_is_pulled_back_with_the_opposite_sign():
    late = phase_response(PARAMETERS, 1e-12, 3)
    early = phase_response(PARAMETERS, -1e-12, 3)
    assert early[0] == pytest.approx(-1e-12, abs=1e-18)
    assert early[1] > -1e-12
    assert early[1] == pytest.approx(-late[1], rel=1e-3)


def test_frequency_error_first_slip_and_final_value():
    error_hz = 50e6
    f0 = PARAMETERS.n * PARAMETERS.reference_hz
    errors = phase_response(PARAMETERS, 0.0, 600, frequency_error_hz=error_hz)
    # no pulse on the first compare, so the second edge is early by the ring's own slip
    assert errors[1] == pytest.approx(PERIOD * (f0 / (f0 + error_hz) - 1), rel=1e-6)
    # type II: the phase error settles to zero
    assert abs(errors[-1]) < 1e-15


def test_settled_vctrl_cancels_the_frequency_error():
    core = linear_core(PARAMETERS, frequency_error_hz=-40e6)
    core.remaining = 0.0
    controls = Controls(ndiv=PARAMETERS.half_n)
    for _ in range(800):
        cycle = core.advance(controls)
    assert cycle.vctrl == pytest.approx(PARAMETERS.vlock + 40e6 / PARAMETERS.kvco_hz_per_v, abs=1e-6)
    assert cycle.frequency_hz == pytest.approx(5e9, rel=1e-7)


# divider, detector and controls

def test_divider_first_edge_one_ring_period_after_release():
    core = flat_core(5e9)
    held = Controls(ndiv=10, cp_en=False, div_rst_n=False)
    assert core.advance(held).fb_edges == []
    cycle = core.advance(Controls(ndiv=10, cp_en=False))
    assert cycle.fb_edges == pytest.approx([0.2e-9], abs=1e-18)
    assert core.advance(Controls(ndiv=10, cp_en=False)).fb_edges == pytest.approx([0.2e-9], abs=1e-18)
    fast = flat_core(5e9)
    fast.advance(held)
    edges = fast.advance(Controls(ndiv=6, cp_en=False)).fb_edges
    assert np.diff(edges) == pytest.approx([12 / 5e9], abs=1e-18)


def test_flags_follow_the_threshold_and_the_sign():
    for threshold, expected in ((150e-12, True), (250e-12, False)):
        core = flat_core(5e9, threshold=threshold)
        core.advance(Controls(ndiv=10, cp_en=False, div_rst_n=False))
        core.advance(Controls(ndiv=10, cp_en=False))
        cycle = core.advance(Controls(ndiv=10))
        assert cycle.phase_error_s == pytest.approx(200e-12, abs=1e-15)
        assert (cycle.late, cycle.early) == (expected, False)
    # the pump raises vctrl on a late fb
    assert cycle.vctrl > 0.35

    # fb 200 ps ahead of the first compared reference edge, after the detector's release on the falling edge
    core = flat_core(5e9, threshold=150e-12)
    core.advance(Controls(ndiv=10, cp_en=False, div_rst_n=False))
    core.advance(Controls(ndiv=10, cp_en=False))
    core.remaining = 19.0
    assert core.advance(Controls(ndiv=10, cp_en=False)).fb_edges == pytest.approx([3.8e-9], abs=1e-18)
    cycle = core.advance(Controls(ndiv=10))
    assert cycle.phase_error_s == pytest.approx(-200e-12, abs=1e-15)
    assert (cycle.early, cycle.late) == (True, False)
    assert cycle.vctrl < 0.35


def test_no_compare_without_cp_en_or_with_pfd_reset():
    for controls in (Controls(ndiv=10, cp_en=False), Controls(ndiv=10, pfd_rst=True)):
        core = flat_core(5e9)
        cycle = core.advance(controls)
        assert cycle.phase_error_s is None and not cycle.early and not cycle.late
        assert cycle.vctrl == 0.35


def test_clamp_and_hold():
    core = flat_core(5e9, vctrl=0.1, c1_voltage=0.0)
    cycle = core.advance(Controls(ndiv=10, cp_en=False, clamp=True))
    assert (cycle.vctrl, cycle.c1_voltage) == (0.35, 0.35)

    core = flat_core(5e9, vctrl=0.3, c1_voltage=0.2)
    core.advance(Controls(ndiv=10, cp_en=False, div_rst_n=False, hold=True))
    core.advance(Controls(ndiv=10, cp_en=False, hold=True))
    cycle = core.advance(Controls(ndiv=10, hold=True))
    assert cycle.c1_voltage == 0.2
    assert cycle.vctrl - 0.3 == pytest.approx(30e-6 * 200e-12 / 0.5625e-12, rel=1e-9)


def test_stopped_ring_gives_no_edges():
    core = flat_core(5e9)
    cycle = core.advance(Controls(ndiv=10, osc_en=False, cp_en=False))
    assert cycle.fb_edges == [] and cycle.frequency_hz == 0.0


# bad inputs

@pytest.mark.parametrize("field,value", [("c1", -9e-12), ("icp_a", float("nan")), ("r_hold", -1.0),
                                         ("half_n", 2.5), ("kvco_hz_per_v", 0.0)])
def test_bad_parameters_fail(field, value):
    values = dict(kvco_hz_per_v=2.36e9, icp_a=31e-6, r=11e3, c1=9e-12, c2=0.5625e-12, r_hold=300)
    values[field] = value
    with pytest.raises(ValueError):
        LoopParameters(**values)


def test_bad_tuning_or_start_fails():
    core = Core(lambda range_code, band, v: float("nan"), lambda range_code, code: 30e-6,
                11e3, 9e-12, 0.5625e-12, 0.0, 0.35)
    with pytest.raises(ValueError):
        core.advance(Controls())
    with pytest.raises(ValueError):
        phase_response(PARAMETERS, 3e-9, 10)
    with pytest.raises(ValueError):
        phase_response(PARAMETERS, 1e-12, 0)
