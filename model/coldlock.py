"""Cold lock: bias start-up, pll_ctrl's calibration, then acquisition on the time loop until lock rises."""
from dataclasses import dataclass

import numpy as np

from . import sequence
from .timeloop import Controls, linear_core

# the detector flags at 60 to 120 ps over the corners, so the lowest is the slowest to show lock
FLAG_THRESHOLD_S = 60e-12
START_PHASES = 16
MAX_CYCLES = 4000


@dataclass
class ColdLock:
    bias_s: float
    calibration_cycles: int
    acquisition_cycles: int
    worst_start_phase: float
    total_s: float


def acquisition_cycles(parameters, start_phase, threshold_s=FLAG_THRESHOLD_S, max_cycles=MAX_CYCLES):
    """Reference cycles from the pump's start to lock: LOCK_CYCLES in a row with neither flag.

    The loop starts with vctrl and C1 at vmid and the kept band running at f_lock_band_hz, and the
    divider's next fb edge start_phase of a reference period after the reference edge before the pump starts.
    Returns None if lock has not risen within max_cycles.
    """
    if not 0 <= start_phase < 1:
        raise ValueError(f"start phase must be in [0, 1), not {start_phase!r}")
    core = linear_core(parameters, vctrl=parameters.vmid, flag_threshold_s=threshold_s)
    controls = Controls(ndiv=parameters.half_n, cp_en=False)
    f_start = parameters.f_lock_band_hz
    core.remaining = start_phase * f_start / parameters.reference_hz
    core.advance(controls)
    controls.cp_en = True
    clean = 0
    for cycle in range(1, max_cycles + 1):
        result = core.advance(controls)
        clean = 0 if (result.early or result.late) else clean + 1
        if clean == sequence.LOCK_CYCLES:
            return cycle
    return None


def cold_lock(parameters, calibration, bias_s, threshold_s=FLAG_THRESHOLD_S, phases=START_PHASES):
    """Worst cold lock over evenly spaced start phases of the divider against the reference."""
    if calibration.cal_fail:
        raise ValueError("calibration failed, so there is no cold lock to time")
    worst, worst_phase = -1, None
    for phase in np.arange(phases) / phases:
        cycles = acquisition_cycles(parameters, phase, threshold_s)
        if cycles is None:
            raise ValueError(f"no lock within {MAX_CYCLES} cycles from start phase {phase:.3f}")
        if cycles > worst:
            worst, worst_phase = cycles, phase
    period = 1 / parameters.reference_hz
    # the divider is released START_CYCLES after the search, and the pfd half a cycle later
    total = bias_s + (calibration.cycles + sequence.START_CYCLES + 0.5 + worst) * period
    return ColdLock(bias_s, calibration.cycles, worst, worst_phase, total)
