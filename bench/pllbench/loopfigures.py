"""Figures of the closed-loop run and of its comparison with the model."""
import numpy as np

from . import measure

COLUMNS = ("time", "v(ref)", "v(fb)", "v(lock)", "i(vdd)", "v(vctrl)", "v(pfd_rst)")

# settled when two successive 20-cycle means of fb - ref agree within 1 ps with lock high
CRITERION_CYCLES = 20
CRITERION_TOLERANCE = 1e-12
# settling time is taken to 5 ps of the settled mean
SETTLE_BAND = 5e-12
# An overshoot under the criterion's 1 ps is within the settled mean's own spread, so it can't be compared.
OVERSHOOT_FLOOR = CRITERION_TOLERANCE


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


def first_error(table, vdd, period):
    """fb - ref at the first compared reference edge, the one after the pfd's release."""
    missing = [name for name in ("time", "v(ref)", "v(fb)", "v(pfd_rst)") if name not in table]
    if missing:
        raise measure.MeasureError("loop table lacks " + ", ".join(missing))
    time_s = table["time"]
    ref_edges = measure.crossings(time_s, table["v(ref)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    fb_edges = measure.crossings(time_s, table["v(fb)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    pump_starts = measure.crossings(time_s, table["v(pfd_rst)"], vdd / 2, "fall")
    if pump_starts.size != 1:
        raise measure.MeasureError(f"pfd_rst falls {pump_starts.size} times, not once")
    return float(compared_errors(ref_edges, fb_edges, pump_starts[0], period)[1][0])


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


def response_figures(errors, period, band=SETTLE_BAND, settled_cycles=CRITERION_CYCLES,
                     overshoot_floor=OVERSHOOT_FLOOR):
    """Settled mean, settling time and overshoot of one phase response (fb - ref of each compared edge).

    The settling time runs from the first compared edge until the error stays within band of the mean of
    the last settled_cycles edges, interpolated between edges. The overshoot is the largest error of the
    opposite sign to the step (the first edge's error from that mean), measured from the mean. A response
    that never passes its mean by more than overshoot_floor still has a settling time, and its overshoot
    is None.
    """
    errors = measure._vector(errors, "errors", settled_cycles + 2)
    period = measure._positive(period, "period")
    settled = float(np.mean(errors[-settled_cycles:]))
    offsets = errors - settled
    if offsets[0] == 0:
        raise measure.MeasureError("the response starts at its settled mean, so it has no step")
    times = period * np.arange(errors.size)
    direction = np.sign(offsets[0])
    overshoot = float(np.max(-direction * offsets))
    return {
        "settled": settled,
        "step": float(offsets[0]),
        "settle_time": measure.settling_time(times, offsets, band, 0.0),
        "overshoot": overshoot if overshoot > overshoot_floor else None,
        "overshoot_past_mean": overshoot,
        "overshoot_edge": int(np.argmax(-direction * offsets)),
    }


def model_comparison(transistor, model, period, band=SETTLE_BAND):
    """Settling time and overshoot of the transistor and model responses, and their differences in %.

    The settling times are compared whatever the overshoot. peak_error_pct is None, with its reason in
    peak_unmeasured, when either response stays within the overshoot floor of its settled mean.
    """
    transistor = measure._vector(transistor, "transistor errors", 2)
    model = measure._vector(model, "model errors", 2)
    if transistor.size != model.size:
        raise measure.MeasureError(f"{transistor.size} transistor edges against {model.size} model edges")
    ours = response_figures(transistor, period, band)
    theirs = response_figures(model, period, band)
    if np.sign(ours["step"]) != np.sign(theirs["step"]):
        raise measure.MeasureError("the transistor and model responses start on opposite sides")
    if ours["settle_time"] <= 0:
        raise measure.MeasureError("the transistor response has no transient to compare")
    flat = [name for name, figures in (("transistor", ours), ("model", theirs)) if figures["overshoot"] is None]
    peak = None
    if not flat:
        peak = 100 * abs(theirs["overshoot"] - ours["overshoot"]) / ours["overshoot"]
    return {
        "settle_transistor": ours["settle_time"],
        "settle_model": theirs["settle_time"],
        "overshoot_transistor": ours["overshoot_past_mean"],
        "overshoot_model": theirs["overshoot_past_mean"],
        "settled_transistor": ours["settled"],
        "settled_model": theirs["settled"],
        "settle_error_pct": 100 * abs(theirs["settle_time"] - ours["settle_time"]) / ours["settle_time"],
        "peak_error_pct": peak,
        "peak_unmeasured": (f"the {' and '.join(flat)} response has no overshoot past its settled mean "
                            f"above {OVERSHOOT_FLOOR * 1e12:.1f} ps") if flat else None,
    }


def window_frequency(edges, start, stop, minimum_edges=10):
    """Mean frequency of the edges between start and stop, from the first to the last of them."""
    edges = measure._increasing(edges, "edges", 2)
    start = measure._finite(start, "start")
    stop = measure._finite(stop, "stop")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < minimum_edges:
        raise measure.MeasureError(f"{inside.size} edges between {start:.4e} and {stop:.4e} s, "
                                   f"fewer than {minimum_edges}")
    return measure.mean_frequency(inside)


def start_placement(osc_edges, half_edges, fb_edges, release, compared_edge, target, minimum_wait):
    """Delay of the divider's release that puts the first compared fb edge target after its reference edge.

    The edges come from a start run whose divider is released at release, and compared_edge is the first
    compared reference edge for that release. The divide-by-2 takes the first ring edge at least
    minimum_wait after its release, fb rises on it after a fixed latency, and the compared fb edge is the
    next one, a whole count later. So the error is the wait from the release to the taken ring edge plus
    a fixed offset, and a release delayed by delay takes a later ring edge of the same run.
    """
    osc_edges = measure._increasing(osc_edges, "osc_edges", 2)
    half_edges = measure._increasing(half_edges, "half_edges")
    fb_edges = measure._increasing(fb_edges, "fb_edges")
    release = measure._finite(release, "release")
    compared_edge = measure._finite(compared_edge, "compared_edge")
    target = measure._finite(target, "target")
    minimum_wait = measure._finite(minimum_wait, "minimum_wait")

    halves = half_edges[half_edges > release]
    if halves.size == 0:
        raise measure.MeasureError("the divide-by-2 never switched after its release")
    taken = osc_edges[(osc_edges > release) & (osc_edges < halves[0])]
    if taken.size == 0:
        raise measure.MeasureError("no ring edge between the release and the divide-by-2's first edge")
    taken = taken[-1]
    fbs = fb_edges[fb_edges > taken]
    if fbs.size < 2:
        raise measure.MeasureError(f"{fbs.size} fb edges after the taken ring edge, the start run needs 2")
    if fb_edges[(fb_edges > release) & (fb_edges <= taken)].size:
        raise measure.MeasureError("fb rose between the release and the taken ring edge")

    first_error = float(fbs[1] - compared_edge)
    offset = first_error - (taken - release)
    wait = target - offset
    later = osc_edges[osc_edges > taken]
    if later.size == 0:
        raise measure.MeasureError("the start run ends before the ring edge after the taken one")
    ring_period = float(later[0] - taken)
    if not minimum_wait <= wait < minimum_wait + ring_period:
        raise measure.MeasureError(
            f"a start error of {target * 1e12:.1f} ps needs a wait of {wait * 1e12:.1f} ps from the release to "
            f"the taken ring edge, outside {minimum_wait * 1e12:.1f} to "
            f"{(minimum_wait + ring_period) * 1e12:.1f} ps")

    # the first ring edge that leaves the wanted wait after a release delayed by at least zero
    delays = osc_edges - release - wait
    delay = float(np.min(delays[delays >= 0]))
    waits = osc_edges - release - delay
    predicted = float(np.min(waits[waits >= minimum_wait]) + offset)
    return {
        "delay": delay,
        "wait": wait,
        "latency": float(fbs[0] - taken),
        "first_error": first_error,
        "first_wait": float(taken - release),
        "ring_period": ring_period,
        "predicted": predicted,
    }


def step_response(errors, edges, settled_cycles=CRITERION_CYCLES):
    """The settling run's first edges as a fraction of its step, 1 at the first compared edge and 0 at
    the settled mean of its last settled_cycles edges."""
    errors = measure._vector(errors, "settling errors", max(edges, settled_cycles) + 1)
    settled = float(np.mean(errors[-settled_cycles:]))
    step = errors[0] - settled
    if abs(step) <= OVERSHOOT_FLOOR:
        raise measure.MeasureError("the settling run starts at its settled mean, so it has no step response")
    return (errors[:edges] - settled) / step


def lock_phase_fit(errors, response):
    """The lock phase that a run from errors[0] approaches along the settling run's step response.

    Each edge is taken as lock + (errors[0] - lock) * response, so the least-squares lock phase is
    sum((e - e0 r)(1 - r)) / sum((1 - r)^2). Returns the lock phase and the rms of what is left.
    """
    errors = measure._vector(errors, "errors", 3)
    response = measure._vector(response, "response", 3)
    if errors.size != response.size:
        raise measure.MeasureError(f"{errors.size} errors against {response.size} response edges")
    if response[0] != 1:
        raise measure.MeasureError("the step response must start at 1")
    weight = 1 - response
    if np.sum(weight ** 2) <= 0.01:
        raise measure.MeasureError("the step response hardly moves over the run, so no lock phase is fitted")
    lock = float(np.sum((errors - errors[0] * response) * weight) / np.sum(weight ** 2))
    residual = errors - (lock + (errors[0] - lock) * response)
    return lock, float(np.sqrt(np.mean(residual ** 2)))


def edge_counts(osc_edges, fb_edges):
    """Ring edges in each feedback period, from one fb edge up to and including the next."""
    osc_edges = measure._increasing(osc_edges, "osc_edges", 2)
    fb_edges = measure._increasing(fb_edges, "fb_edges", 2)
    if osc_edges[0] > fb_edges[0] or osc_edges[-1] < fb_edges[-1]:
        raise measure.MeasureError("the ring's edges do not span the feedback edges")
    return np.array([np.count_nonzero((osc_edges > start) & (osc_edges <= stop))
                     for start, stop in zip(fb_edges[:-1], fb_edges[1:])])


def held_figures(table, vdd, period, ring_edges, response, tolerance=25e-12, residual_tolerance=2e-12):
    """Figures of a transistor run started in lock, over as many compared edges as response has.

    count_right holds when every feedback period spans ring_edges ring edges. The correction is right
    when the errors follow the settling run's step response towards a lock phase within tolerance, to
    residual_tolerance rms. held is 1 when both hold and every compared edge is within tolerance.
    """
    missing = [name for name in ("time", "v(ref)", "v(fb)", "v(xpll.osc)", "i(vdd)", "v(pfd_rst)")
               if name not in table]
    if missing:
        raise measure.MeasureError("run table lacks " + ", ".join(missing))
    response = measure._vector(response, "response", 3)
    edges = response.size
    time_s = table["time"]
    level = vdd / 2
    crossing = {name: measure.crossings(time_s, table[f"v({name})"], level, "rise", hysteresis=0.1 * vdd)
                for name in ("ref", "fb", "xpll.osc")}
    pump_starts = measure.crossings(time_s, table["v(pfd_rst)"], level, "fall")
    if pump_starts.size != 1:
        raise measure.MeasureError(f"pfd_rst falls {pump_starts.size} times, not once")
    compared, errors = compared_errors(crossing["ref"], crossing["fb"], pump_starts[0], period)
    if errors.size < edges:
        raise measure.MeasureError(f"{errors.size} compared edges, fewer than {edges}")
    compared, errors = compared[:edges], errors[:edges]

    fed_back = compared + errors
    counts = edge_counts(crossing["xpll.osc"], fed_back)
    lock, residual = lock_phase_fit(errors, response)
    within = bool(np.all(np.abs(errors) <= tolerance))
    correction = bool(residual <= residual_tolerance and abs(lock) <= tolerance)
    count_right = bool(np.all(counts == ring_edges))
    return {
        "held": int(count_right and correction and within),
        "count_right": count_right,
        "counts": counts,
        "within": within,
        "correction_right": correction,
        "lock_phase": lock,
        "residual": residual,
        "errors": errors,
        "mean_error": float(np.mean(errors)),
        "power": measure.average_power(time_s, -table["i(vdd)"], vdd, compared[0], compared[-1]),
    }


def rise_time(time_s, level, vdd, after, edges=3):
    """Median 20 to 80 % rise time of the first edges rising edges after time after."""
    time_s, level = measure._waveform(time_s, level, "edge waveform")
    vdd = measure._positive(vdd, "vdd")
    middles = measure.crossings(time_s, level, vdd / 2, "rise", hysteresis=0.1 * vdd)
    middles = middles[middles > after][:edges]
    if middles.size < edges:
        raise measure.MeasureError(f"{middles.size} rising edges after {after:.4e} s, {edges} needed")
    times = []
    for middle in middles:
        # the edge's own stretch: back to its last sample under 20 % and on to its first over 80 %
        index = int(np.searchsorted(time_s, middle))
        low = index
        while low > 0 and level[low] > 0.2 * vdd:
            low -= 1
        high = index
        while high < level.size - 1 and level[high] < 0.8 * vdd:
            high += 1
        if level[low] > 0.2 * vdd or level[high] < 0.8 * vdd:
            raise measure.MeasureError(f"the edge at {middle:.4e} s does not swing from 20 to 80 %")
        span = slice(low, high + 1)
        times.append(np.interp(0.8 * vdd, level[span], time_s[span]) - np.interp(0.2 * vdd, level[span], time_s[span]))
    return float(np.median(times))
