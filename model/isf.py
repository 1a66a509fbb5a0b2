"""Impulse sensitivity of the ring from charge kicks, and the ring's free-running phase noise from it."""

import numpy as np


def edge_shifts(reference_edges, kicked_edges, period):
    """kicked - reference for each reference edge, matched to the nearest kicked edge."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    if reference_edges.size < 4 or kicked_edges.size < 4:
        raise ValueError(f"too few edges ({reference_edges.size} and {kicked_edges.size}) for the ISF")
    index = np.clip(np.searchsorted(kicked_edges, reference_edges), 1, kicked_edges.size - 1)
    before, after = kicked_edges[index - 1], kicked_edges[index]
    nearest = np.where(np.abs(before - reference_edges) < np.abs(after - reference_edges), before, after)
    shifts = nearest - reference_edges
    if np.any(np.abs(shifts) > period / 4):
        raise ValueError("a kicked edge moved by more than a quarter period, so the kick is not small")
    return shifts


def extract_isf(reference_edges, kicked_edges, kick_times, charge, settle_cycles=2):
    """Phases (0 to 1 after a reference edge) and h (s/C) of each kick.

    Each kick's shift is the step in kicked - reference edge times, from the edges before it to the
    edges after it, leaving settle_cycles edges on each side for the ring's amplitude to recover.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if charge == 0 or not np.isfinite(charge):
        raise ValueError(f"kick charge must be finite and non-zero, not {charge!r}")
    if kick_times.size < 2 or np.any(np.diff(kick_times) <= 0):
        raise ValueError("kick times must increase, at least two of them")
    period = float(np.median(np.diff(reference_edges)))
    shifts = edge_shifts(reference_edges, kicked_edges, period)

    phases, sensitivities = [], []
    bounds = np.concatenate([[reference_edges[0] - period], kick_times, [reference_edges[-1] + period]])
    for number, kick in enumerate(kick_times):
        start, stop = bounds[number], bounds[number + 2]
        before = (reference_edges > start + settle_cycles * period) & (reference_edges < kick)
        after = (reference_edges > kick + settle_cycles * period) & (reference_edges < stop)
        if number > 0:
            before &= reference_edges > kick_times[number - 1] + settle_cycles * period
        if not before.any() or not after.any():
            raise ValueError(f"kick {number} at {kick:.4e} s has no settled edges on both sides; space the kicks")
        last = reference_edges[reference_edges <= kick]
        if last.size == 0:
            raise ValueError(f"kick {number} comes before the first reference edge")
        phases.append(((kick - last[-1]) / period) % 1.0)
        sensitivities.append((shifts[after].mean() - shifts[before].mean()) / charge)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(sensitivities)[order]


def periodic_interpolation(phases, values, at):
    """Linear interpolation over one cycle, wrapping at 1."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    return np.interp(np.asarray(at) % 1.0, np.concatenate([phases - 1, phases, phases + 1]),
                     np.tile(values, 3))


def cycle_mean_rms(phases, values, points=480):
    """Mean and rms over one cycle of values taken at phases, interpolated as ring_phase_noise takes them.

    The kicks' phases drift against the ring's own period and can bunch where the last kicks wrap past the
    first, so a plain mean over the kicks weights the cycle unevenly.
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < 2:
        raise ValueError("phases and values must be matching vectors of two or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("phases and values must be finite")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise ValueError("phases must lie in one cycle, 0 to 1")
    order = np.argsort(phases, kind="stable")
    curve = periodic_interpolation(phases[order], values[order], np.arange(points) / points)
    return float(np.mean(curve)), float(np.sqrt(np.mean(curve ** 2)))


def ring_phase_noise(offsets_hz, f0_hz, isf_phases, isf_s_per_c, noise_phases, white, flicker_at, stages=3):
    """Free-running ring S_phi (rad^2/Hz) at offsets_hz.

    We keep the ISF in time units: h(x) is the shift of every later edge (s) per coulomb put onto a stage
    node at phase x of the cycle, positive for a delay, so Gamma / q_max = 2 pi f0 h. A Norton noise
    current at the node, with white floor W(x) and flicker part F(x, df) (one-sided, A^2/Hz), gives

        S_phi(df) = stages (2 pi f0)^2 [ <h^2 W> + <h sqrt(F(df))>^2 ] / (2 pi df)^2

    with <> the mean over the cycle. White noise folds in from every harmonic, so h^2 is averaged, while
    flicker reaches the phase only through the mean of h weighted by its modulation. Every stage node is
    taken to add the same.

    The flicker comes from BSIM-CMG's default coefficients, because the kit's model cards set no noise
    parameters. One nmos_lvt of 4 fins at 26 uA into 2 kohm gives 150 nV/rtHz at 1 kHz, 16.5 nV/rtHz at
    100 kHz and a 6.9 nV/rtHz floor (corner near 0.5 MHz). That level is the model's default, not a
    calibrated one, and the ring's close-in noise rests on it.

    noise_phases are evenly spaced over the cycle, white[k] is the floor at bias point k, and
    flicker_at(offsets) returns an array [point, offset].
    """
    noise_phases = np.asarray(noise_phases, dtype=float)
    spacing = np.diff(np.sort(noise_phases))
    if noise_phases.size < 4 or np.ptp(spacing) > 1e-6:
        raise ValueError("bias points must be four or more, evenly spaced over the cycle")
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    h = periodic_interpolation(isf_phases, isf_s_per_c, noise_phases)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker_at(offsets_hz), dtype=float)
    if white.shape != h.shape or flicker.shape != (h.size, offsets_hz.size):
        raise ValueError("noise arrays do not match the bias points and offsets")
    omega0 = 2 * np.pi * f0_hz
    white_term = np.mean(h ** 2 * white)
    flicker_term = np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    return stages * omega0 ** 2 * (white_term + flicker_term) / (2 * np.pi * offsets_hz) ** 2
