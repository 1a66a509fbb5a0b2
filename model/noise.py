"""Noise sources of the loop, each as the one-sided output phase spectrum S_phi (rad^2/Hz) it adds.

L(f) = S_phi(f) / 2 throughout, and device spectra are one-sided (A^2/Hz or V^2/Hz) as .noise gives them.
"""
import numpy as np

from . import transfer

BOLTZMANN = 1.380649e-23
JITTER_BAND_HZ = (10e3, 100e6)
REFERENCE_FLOOR_DBC = -150.0
# The divider is an estimate, not a run: a TSPC stage and a counter retimed by the ring, taken to add
# a floor equal to the reference's at the detector.
DIVIDER_FLOOR_DBC = -150.0


def offsets_hz(points=400):
    return np.logspace(np.log10(JITTER_BAND_HZ[0]), np.log10(JITTER_BAND_HZ[1]), points)


def dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi) / 2)


def jitter_s(f_hz, s_phi, f0_hz):
    """sigma = sqrt(2 integral L df) / (2 pi f0) over the sampled band, with L = S_phi / 2."""
    f_hz = np.asarray(f_hz, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f_hz.shape != s_phi.shape or f_hz.size < 2 or np.any(np.diff(f_hz) <= 0):
        raise ValueError("jitter_s needs matching, increasing frequency and spectrum arrays")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise ValueError("phase spectrum must be finite and not negative")
    return np.sqrt(2 * np.trapezoid(s_phi / 2, f_hz)) / (2 * np.pi * f0_hz)


def floor_transfer(parameters, f_hz, floor_dbc):
    """A flat floor at the reference, carried by the reference transfer."""
    s_in = 2 * 10 ** (floor_dbc / 10)
    return s_in * np.abs(transfer.reference_transfer(parameters, f_hz)) ** 2


def resistor_noise(parameters, f_hz, temperature_c):
    """4 k T R in series with C1, with the hold switch's resistance taken as thermal too."""
    density = 4 * BOLTZMANN * (temperature_c + 273.15) * (parameters.r + parameters.r_hold)
    return density * np.abs(transfer.resistor_transfer(parameters, f_hz)) ** 2


def gated_current(white, flicker, duty):
    """Mean spectrum of a noise current switched on for a share duty of each reference cycle.

    White noise keeps duty of its density, because the gating aliases every band down. Flicker lies far
    below the reference, so only the gate's mean passes it, which keeps duty squared.
    """
    return duty * np.asarray(white) + duty ** 2 * np.asarray(flicker)


def pump_noise(parameters, f_hz, current_psd):
    return np.asarray(current_psd) * np.abs(transfer.pump_transfer(parameters, f_hz)) ** 2


def frequency_noise(parameters, f_hz, hz_per_v, voltage_psd):
    """A voltage moving the ring's frequency: S_phi,free = (df/dv)^2 S_v / f^2, then the ring transfer."""
    f_hz = np.asarray(f_hz, dtype=float)
    free = hz_per_v ** 2 * np.asarray(voltage_psd) / f_hz ** 2
    return free * np.abs(transfer.ring_transfer(parameters, f_hz)) ** 2


def split_spectrum(f_hz, psd, floor_from_hz):
    """White floor (the mean above floor_from_hz) and the flicker rest, clipped at zero."""
    f_hz = np.asarray(f_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    top = f_hz >= floor_from_hz
    if not top.any():
        raise ValueError(f"no spectrum point at or above {floor_from_hz} Hz for the white floor")
    white = psd[..., top].mean(axis=-1)
    flicker = np.clip(psd - white[..., None] if psd.ndim > 1 else psd - white, 0, None)
    return white, flicker


def interpolate_log(f_from, values, f_to):
    """Log-log interpolation of a positive spectrum (zero stays zero)."""
    values = np.asarray(values, dtype=float)
    floor = 1e-300
    return np.exp(np.interp(np.log(f_to), np.log(f_from), np.log(np.maximum(values, floor)))) * (
        np.interp(np.log(f_to), np.log(f_from), (values > 0).astype(float)) > 0.5)
