"""R, C1, C2 and the hold switch's resistance from an AC run of the loop filter."""
import numpy as np
from scipy.optimize import least_squares


def network_impedance(f_hz, r_total, c1, c2):
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    return (1 + s * r_total * c1) / (s * (c1 + c2) * (1 + s * r_total * c1 * c2 / (c1 + c2)))


def fit_network(f_hz, impedance):
    """Least squares of log Z against the R, C1, C2 network; returns (r_total, c1, c2, worst relative error)."""
    f_hz = np.asarray(f_hz, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if f_hz.shape != impedance.shape or f_hz.size < 6:
        raise ValueError("the filter fit needs six or more matching frequency and impedance points")
    if not (np.all(np.isfinite(impedance)) and np.all(impedance != 0)):
        raise ValueError("the filter impedance holds a zero or non-finite point")

    # start from the asymptotes: C1 + C2 at the bottom, C2 at the top, the zero from the middle
    total = np.abs(1 / (2j * np.pi * f_hz[0] * impedance[0]))
    c2 = np.abs(1 / (2j * np.pi * f_hz[-1] * impedance[-1]))
    c1 = max(total - c2, c2)
    r_total = np.min(np.abs(impedance))

    def residual(logs):
        model = network_impedance(f_hz, *np.exp(logs))
        error = np.log(model / impedance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log([r_total, c1, c2]), x_scale=1.0, xtol=1e-14, ftol=1e-14)
    r_total, c1, c2 = np.exp(result.x)
    worst = float(np.max(np.abs(network_impedance(f_hz, r_total, c1, c2) / impedance - 1)))
    return float(r_total), float(c1), float(c2), worst


def split_hold(r_total, across_resistor, across_switch):
    """r and r_hold from the voltages across R and across the switch, which carry the same current."""
    ratio = np.abs(np.asarray(across_switch)) / np.abs(np.asarray(across_resistor))
    ratio = float(np.median(ratio))
    if not np.isfinite(ratio) or ratio < 0:
        raise ValueError(f"hold switch to resistor voltage ratio is {ratio!r}")
    r = r_total / (1 + ratio)
    return r, r_total - r
