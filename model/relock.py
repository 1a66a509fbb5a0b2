"""Relock after standby: the filter as the droop leaves it, then pll_ctrl's wake sequence on the time loop."""
from dataclasses import dataclass

import numpy as np

from . import sequence
from .timeloop import Controls, linear_core

# Sleep crosses two flops, so the logic leaves standby on the third reference edge after sleep falls
# (sleep falling just after an edge, the worst case).
SYNC_CYCLES = 3
RELOCK_WINDOW_S = 20e-12
# the error must then stay inside the window for this many compared edges
HOLD_CYCLES = 64
MAX_CYCLES = 600
START_PHASES = 16
# The first fb edge after the divider's release comes at least this late: the divide-by-2 takes the first
# ring edge about 20 ps after the release and fb follows 42 to 49 ps later (start runs, tt and ss).
DIVIDER_LATENCY_S = 70e-12


@dataclass
class Relock:
    cycles: int
    start_error_s: float
    errors: np.ndarray
    total_s: float


def wake_core(parameters, c1_droop_v, vctrl_droop_v):
    """The loop at its lock point, with C1 and vctrl low by the droop, as it stands at the pfd's release."""
    for name, value in (("c1_droop_v", c1_droop_v), ("vctrl_droop_v", vctrl_droop_v)):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite, not {value!r}")
    core = linear_core(parameters, vctrl=parameters.vlock - vctrl_droop_v)
    core.filter.v1 = parameters.vlock - c1_droop_v
    return core


def settled_edge(errors, window_s=RELOCK_WINDOW_S, hold_cycles=HOLD_CYCLES):
    """First compared edge from which every error stays within window_s, followed by at least hold_cycles.

    An edge that compared nothing (NaN) counts as outside. Returns None if no such edge exists.
    """
    errors = np.asarray(errors, dtype=float)
    outside = ~(np.abs(errors) <= window_s)
    last = np.flatnonzero(outside)
    first = 0 if last.size == 0 else int(last[-1]) + 1
    if errors.size - first < hold_cycles:
        return None
    return first


def relock_from(parameters, c1_droop_v, vctrl_droop_v, start_error_s, max_cycles=MAX_CYCLES,
                window_s=RELOCK_WINDOW_S, hold_cycles=HOLD_CYCLES):
    """Relock from one start: fb's first edge after the release start_error_s after the release's edge.

    The divider is released on a reference edge with the pfd held, and the pfd on the next falling edge,
    so the fb edge a whole count later is compared first. Returns the compared edge from which the error
    stays within window_s, counted from 0 at the first compared edge, and the errors.
    """
    if not np.isfinite(start_error_s) or not 0 <= start_error_s < 0.5 / parameters.reference_hz:
        raise ValueError(f"start error must be within half a reference period, not {start_error_s!r}")
    core = wake_core(parameters, c1_droop_v, vctrl_droop_v)
    controls = Controls(ndiv=parameters.half_n, pfd_rst=True)
    core.remaining = start_error_s * core.frequency(controls)
    core.advance(controls)
    controls.pfd_rst = False
    errors = np.empty(int(max_cycles))
    for index in range(errors.size):
        result = core.advance(controls)
        errors[index] = np.nan if result.phase_error_s is None else result.phase_error_s
    return settled_edge(errors, window_s, hold_cycles), errors


def relock(parameters, c1_droop_v, vctrl_droop_v, phases=START_PHASES, latency_s=DIVIDER_LATENCY_S,
           max_cycles=MAX_CYCLES):
    """Worst relock over start errors spread across one ring period after the divider's latency.

    The time runs from sleep's fall to the compared edge from which the error stays within 20 ps: the
    synchroniser, START_CYCLES with the ring and pump running, the half cycle to the pfd's release and the
    half cycle to the first compared edge, then the compared edges.
    """
    ring_period = 1 / parameters.f_lock_band_hz
    worst = None
    for phase in np.arange(phases) / phases:
        start = latency_s + phase * ring_period
        edge, errors = relock_from(parameters, c1_droop_v, vctrl_droop_v, start, max_cycles)
        if edge is None:
            raise ValueError(f"no relock within {max_cycles} cycles from a start of {start * 1e12:.1f} ps")
        if worst is None or edge > worst.cycles:
            worst = Relock(edge, start, errors, 0.0)
    period = 1 / parameters.reference_hz
    worst.total_s = (SYNC_CYCLES + sequence.START_CYCLES + 1 + worst.cycles) * period
    return worst
