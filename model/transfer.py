"""Loop transfers of the charge-pump PLL in the continuous phase domain."""
import control
import numpy as np
from scipy.optimize import brentq


def s_of(f_hz):
    return 2j * np.pi * np.asarray(f_hz, dtype=float)


def filter_impedance(parameters, f_hz):
    """Z = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))), R including the hold switch."""
    s = s_of(f_hz)
    r = parameters.r + parameters.r_hold
    c1, c2 = parameters.c1, parameters.c2
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop_gain(parameters, f_hz):
    """G = icp Z kvco / (N s), with kvco in Hz/V.

    The detector and pump give icp / 2 pi amperes a radian and the ring 2 pi kvco / s radians a volt.
    The detector's sampling is left out, which holds while the bandwidth is far below the reference
    (about a twentieth here). phase_margin_sampled_deg shows what its half period of delay costs.
    """
    s = s_of(f_hz)
    return parameters.icp_a * filter_impedance(parameters, f_hz) * parameters.kvco_hz_per_v / (parameters.n * s)


def open_loop_system(parameters, delay_s=0.0):
    """G as a python-control transfer function, optionally with a first-order Pade delay."""
    r = parameters.r + parameters.r_hold
    c1, c2 = parameters.c1, parameters.c2
    gain = parameters.icp_a * parameters.kvco_hz_per_v / parameters.n
    numerator = [gain * r * c1, gain]
    denominator = [(c1 + c2) * r * c1 * c2 / (c1 + c2), c1 + c2, 0.0, 0.0]
    system = control.tf(numerator, denominator)
    if delay_s > 0:
        system = system * control.tf(*control.pade(delay_s, 1))
    return system


def reference_transfer(parameters, f_hz):
    """Reference (or divider) phase to output phase: N G / (1 + G), low-pass."""
    gain = open_loop_gain(parameters, f_hz)
    return parameters.n * gain / (1 + gain)


def pump_transfer(parameters, f_hz):
    """Pump noise current to output phase (rad/A): 2 pi / icp times the reference transfer."""
    return 2 * np.pi / parameters.icp_a * reference_transfer(parameters, f_hz)


def resistor_transfer(parameters, f_hz):
    """Noise voltage in series with R to output phase (rad/V), band-pass.

    The source drives vctrl through the divider C1 / (C1 + C2) / (1 + s R Cs), and the loop suppresses
    what the ring integrates from it by 1 / (1 + G).
    """
    s = s_of(f_hz)
    r = parameters.r + parameters.r_hold
    c1, c2 = parameters.c1, parameters.c2
    divider = c1 / (c1 + c2) / (1 + s * r * c1 * c2 / (c1 + c2))
    gain = open_loop_gain(parameters, f_hz)
    return divider * 2 * np.pi * parameters.kvco_hz_per_v / s / (1 + gain)


def ring_transfer(parameters, f_hz):
    """Free-running ring phase to output phase: 1 / (1 + G), high-pass."""
    return 1 / (1 + open_loop_gain(parameters, f_hz))


def crossover_hz(parameters):
    magnitude = lambda f: abs(open_loop_gain(parameters, f)) - 1
    return 10 ** brentq(lambda log_f: magnitude(10 ** log_f), 3, 10, xtol=1e-12)


def zero_hz(parameters):
    """The filter's zero, 1 / (2 pi R C1), with the hold switch in R."""
    return 1 / (2 * np.pi * (parameters.r + parameters.r_hold) * parameters.c1)


def phase_margin_deg(parameters):
    gain_margin, phase_margin, gain_crossover, phase_crossover = control.margin(open_loop_system(parameters))
    return float(phase_margin)


def phase_margin_sampled_deg(parameters):
    """Phase margin with the detector's half reference period of delay."""
    delay = 0.5 / parameters.reference_hz
    crossover = crossover_hz(parameters)
    angle = np.angle(open_loop_gain(parameters, crossover), deg=True)
    return float(180 + angle - 360 * crossover * delay)


def bandwidth_hz(parameters):
    """Closed-loop -3 dB bandwidth: where |G / (1 + G)| last falls through 1 / sqrt 2."""
    closed = lambda f: abs(reference_transfer(parameters, f)) / parameters.n - 1 / np.sqrt(2)
    grid = np.logspace(3, 10, 1401)
    above = np.flatnonzero(closed(grid) >= 0)
    if above.size == 0 or above[-1] == grid.size - 1:
        raise ValueError("closed-loop gain does not fall through -3 dB between 1 kHz and 10 GHz")
    low, high = grid[above[-1]], grid[above[-1] + 1]
    return brentq(closed, low, high, xtol=1e-6)
