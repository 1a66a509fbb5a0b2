"""Figures of the closed-loop run and of its comparison with the model."""
import numpy as np

from . import measure

COLUMNS = ("time", "v(ref)", "v(fb)", "v(lock)", "i(vdd)", "v(vctrl)", "v(pfd_rst)")

# settled when two successive 20-cycle means of fb - ref agree within 1 ps with lock high
CRITERION_CYCLES = 20
CRITERION_TOLERANCE = 1e-12
# settling time is taken to 5 ps of the settled mean
SETTLE_BAND = 5e-12


def compared_errors(ref_edges, fb_edges, pump_start, period):
    """fb - ref of every reference edge from the first one after pump_start, each paired with its nearest fb edge."""
    ref_edges = measure._increasing(ref_edges, "ref_edges")
    fb_edges = measure._increasing(fb_edges, "fb_edges")
    compared = ref_edges[ref_edges > pump_start]
    # the run may stop before the last reference edge's feedback edge arrives
    if compared.size and compared[-1] > fb_edges[-1] + period / 2:
        compared = compared[:-1]
    if compared.size < 2:
        raise measure.MeasureError(f"{compared.size} reference edges after the pump starts")
    return compared, measure.phase_errors(compared, fb_edges, period)


def window_means(errors, cycles=CRITERION_CYCLES):
    """Means of the two last successive windows of cycles errors (previous, last)."""
    errors = measure._vector(errors, "errors", 2 * cycles)
    return float(np.mean(errors[-2 * cycles:-cycles])), float(np.mean(errors[-cycles:]))


def first_settled(errors, lock_high, cycles=CRITERION_CYCLES, tolerance=CRITERION_TOLERANCE):
    """Number of compared edges after which the criterion first holds, or None."""
    errors = measure._vector(errors, "errors", 1)
    lock_high = np.asarray(lock_high, dtype=bool)
    if lock_high.shape != errors.shape:
        raise measure.MeasureError("lock_high needs one value for every error")
    for end in range(2 * cycles, errors.size + 1):
        previous, last = window_means(errors[:end], cycles)
        if abs(last - previous) <= tolerance and lock_high[end - 2 * cycles:end].all():
            return end
    return None


def loop_figures(table, vdd, period, cycles=CRITERION_CYCLES, tolerance=25e-12):
    """locked is 1 when every feedback edge of the last cycles is within tolerance, lock stays high and
    the settling criterion holds."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise measure.MeasureError("loop table lacks " + ", ".join(missing))
    time_s = table["time"]
    level = vdd / 2
    ref_edges = measure.crossings(time_s, table["v(ref)"], level, "rise", hysteresis=0.1 * vdd)
    fb_edges = measure.crossings(time_s, table["v(fb)"], level, "rise", hysteresis=0.1 * vdd)
    # the pump acts from the pfd's release
    pump_starts = measure.crossings(time_s, table["v(pfd_rst)"], level, "fall")
    if pump_starts.size != 1:
        raise measure.MeasureError(f"pfd_rst falls {pump_starts.size} times, not once")
    if len(ref_edges) < 2 * cycles + 1:
        raise measure.MeasureError(f"{len(ref_edges)} reference edges, fewer than {2 * cycles + 1}")
    window = measure.lock_window(ref_edges, fb_edges, period, cycles=cycles, tolerance=tolerance)
    compared, errors = compared_errors(ref_edges, fb_edges, pump_starts[0], period)
    if errors.size < 2 * cycles:
        raise measure.MeasureError(f"{errors.size} compared edges, fewer than {2 * cycles}")

    # lock sampled over each compared cycle, from its reference edge to the next
    lock = table["v(lock)"]
    lock_high = np.array([bool(np.min(lock[(time_s >= edge) & (time_s <= edge + period)]) > level)
                          if np.any((time_s >= edge) & (time_s <= edge + period)) else False
                          for edge in compared])
    previous, last = window_means(errors, cycles)
    difference = last - previous
    lock_window_high = bool(lock_high[-2 * cycles:].all())
    criterion = bool(abs(difference) <= CRITERION_TOLERANCE and lock_window_high)
    start, stop = ref_edges[-cycles - 1], ref_edges[-1]
    inside = (time_s >= start) & (time_s <= stop)
    lock_last = bool(np.min(lock[inside]) > level)
    lock_rises = measure.crossings(time_s, lock, level, "rise")
    return {
        "locked": int(window["edges_within"] and lock_last and criterion),
        "edges_within": bool(window["edges_within"]),
        "lock_high": lock_last,
        "static_phase_error": window["static_phase_error"],
        "worst_error": window["worst_error"],
        "power": measure.average_power(time_s, -table["i(vdd)"], vdd, start, stop),
        "lock_time": float(lock_rises[0]) if len(lock_rises) else None,
        "errors": errors,
        "compared_edges": compared,
        "mean_previous": previous,
        "mean_last": last,
        "criterion_difference": difference,
        "criterion": criterion,
        "criterion_edges": first_settled(errors, lock_high, cycles),
        "vctrl_settled": float(np.mean(table["v(vctrl)"][inside])),
    }


def response_figures(errors, period, band=SETTLE_BAND, settled_cycles=CRITERION_CYCLES):
    """Settled mean, settling time and peak error of one phase response (fb - ref of each compared edge).

    The settling time runs from the first compared edge until the error stays within band of the mean of
    the last settled_cycles edges, interpolated between edges. The peak error is the largest magnitude of
    error minus that mean, and the overshoot the largest excursion past the mean on the side away from
    the start.
    """
    errors = measure._vector(errors, "errors", settled_cycles + 2)
    period = measure._positive(period, "period")
    settled = float(np.mean(errors[-settled_cycles:]))
    offsets = errors - settled
    times = period * np.arange(errors.size)
    direction = np.sign(offsets[0]) or 1.0
    return {
        "settled": settled,
        "settle_time": measure.settling_time(times, offsets, band, 0.0),
        "peak": float(np.max(np.abs(offsets))),
        "overshoot": float(max(0.0, np.max(-direction * offsets))),
    }


def model_comparison(transistor, model, period, band=SETTLE_BAND):
    """Settling time and peak error of the transistor and model responses, and their differences in %."""
    transistor = measure._vector(transistor, "transistor errors", 2)
    model = measure._vector(model, "model errors", 2)
    if transistor.size != model.size:
        raise measure.MeasureError(f"{transistor.size} transistor edges against {model.size} model edges")
    ours = response_figures(transistor, period, band)
    theirs = response_figures(model, period, band)
    if ours["settle_time"] <= 0 or ours["peak"] <= 0:
        raise measure.MeasureError("the transistor response has no transient to compare")
    return {
        "settle_transistor": ours["settle_time"],
        "settle_model": theirs["settle_time"],
        "peak_transistor": ours["peak"],
        "peak_model": theirs["peak"],
        "overshoot_transistor": ours["overshoot"],
        "overshoot_model": theirs["overshoot"],
        "settled_transistor": ours["settled"],
        "settled_model": theirs["settled"],
        "settle_error_pct": 100 * abs(theirs["settle_time"] - ours["settle_time"]) / ours["settle_time"],
        "peak_error_pct": 100 * abs(theirs["peak"] - ours["peak"]) / ours["peak"],
    }
