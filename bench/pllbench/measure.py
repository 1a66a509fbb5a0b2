"""Edge, phase, lock and power measurements on ngspice transient results."""

import math
from pathlib import Path

import numpy


class MeasureError(ValueError):
    """A measurement input is missing, garbled or too short."""


def _vector(values, name, minimum=1):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} values, has {array.size}")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def _increasing(values, name, minimum=1):
    array = _vector(values, name, minimum)
    if numpy.any(numpy.diff(array) <= 0):
        raise MeasureError(f"{name} must increase strictly")
    return array


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, got {value!r}")
    return number


def _positive(value, name):
    number = _finite(value, name)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {value!r}")
    return number


def _waveform(time, values, name):
    time = _increasing(time, "time", 2)
    values = _vector(values, name, 2)
    if values.size != time.size:
        raise MeasureError(f"{name} has {values.size} samples, time has {time.size}")
    return time, values


def read_table(path):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into {name: array}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not 'time' (set wr_vecnames)")
    if len(names) < 2:
        raise MeasureError(f"{path} has no vector beside time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        # Without wr_singlescale every vector gets its own time column, and a complex vector
        # writes its name twice, so both show up here.
        raise MeasureError(f"{path}: repeated column {', '.join(repeated)} (set wr_singlescale, real vectors only)")

    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data rows, needs at least 2")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {number}: {len(row)} values for {len(names)} columns")
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: non-numeric value ({error})") from error
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds a non-finite value")

    # Points closer than the printed precision come out equal, so decks should set numdgt high.
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase (raise numdgt if points merged)")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def crossings(time, voltage, level, edge="rise", hysteresis=0.0):
    """Interpolated times where voltage crosses level on the given edge, with re-arm hysteresis."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, voltage = _waveform(time, voltage, "voltage")
    level = _finite(level, "level")
    hysteresis = _finite(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise MeasureError("hysteresis must be zero or positive")

    # Falling edges are rising edges of the mirrored signal
    if edge == "fall":
        voltage, level = -voltage, -level

    before, after = voltage[:-1], voltage[1:]
    candidates = numpy.flatnonzero((before < level) & (after >= level))
    armed_samples = numpy.flatnonzero(voltage < level - hysteresis)

    found = []
    last_segment = -1
    for segment in candidates:
        # a crossing counts once the signal has been past level - h since the last one
        position = numpy.searchsorted(armed_samples, segment, side="right")
        if position == 0 or armed_samples[position - 1] <= last_segment:
            continue
        start, stop = voltage[segment], voltage[segment + 1]
        fraction = (level - start) / (stop - start)
        found.append(time[segment] + fraction * (time[segment + 1] - time[segment]))
        last_segment = segment
    return numpy.array(found, dtype=float)


def mean_frequency(edges):
    """Mean frequency from the first to the last edge."""
    edges = _increasing(edges, "edges", 2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def _check_reference(ref_edges, period):
    period = _positive(period, "period")
    ref_edges = _increasing(ref_edges, "ref_edges")
    spacing = numpy.diff(ref_edges)
    if numpy.any((spacing < 0.5 * period) | (spacing > 1.5 * period)):
        raise MeasureError("reference edges are not spaced by one period (missing edge or wrong period)")
    return ref_edges, period


def _nearest(ref_edges, fb_edges):
    """Index of the nearest feedback edge and the signed error fb - ref for each reference edge."""
    if fb_edges.size == 1:
        index = numpy.zeros(ref_edges.size, dtype=int)
    else:
        after = numpy.clip(numpy.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
        before = after - 1
        early = numpy.abs(fb_edges[before] - ref_edges) <= numpy.abs(fb_edges[after] - ref_edges)
        index = numpy.where(early, before, after)
    return index, fb_edges[index] - ref_edges


def phase_errors(ref_edges, fb_edges, period):
    """Signed error fb - ref of the nearest feedback edge for every reference edge (positive when fb is late)."""
    ref_edges, period = _check_reference(ref_edges, period)
    fb_edges = _increasing(fb_edges, "fb_edges")
    _, errors = _nearest(ref_edges, fb_edges)
    slipped = numpy.flatnonzero(numpy.abs(errors) >= period / 2)
    if slipped.size:
        raise MeasureError(
            f"{slipped.size} reference edges have no feedback edge within half a period "
            f"(first at {ref_edges[slipped[0]]:.6e} s)")
    return errors


def lock_window(ref_edges, fb_edges, period, cycles=20, tolerance=25e-12):
    """Lock figures over the last `cycles` compared reference edges."""
    ref_edges, period = _check_reference(ref_edges, period)
    fb_edges = _increasing(fb_edges, "fb_edges")
    tolerance = _positive(tolerance, "tolerance")
    if not isinstance(cycles, (int, numpy.integer)) or isinstance(cycles, bool) or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, got {cycles!r}")
    cycles = int(cycles)

    # The run may stop before the last reference edge's feedback edge arrives. Drop that one
    # edge only, so that a feedback clock which stops early still shows as a failure.
    if ref_edges[-1] > fb_edges[-1] + period / 2:
        ref_edges = ref_edges[:-1]
    if ref_edges.size < cycles:
        raise MeasureError(f"{ref_edges.size} compared edges, fewer than {cycles}")
    ref_edges = ref_edges[-cycles:]

    index, errors = _nearest(ref_edges, fb_edges)
    # a skipped or extra feedback edge breaks the one-to-one pairing even when errors look small
    paired = bool(numpy.all(numpy.diff(index) == 1))
    worst = int(numpy.argmax(numpy.abs(errors)))
    return {
        "edges_within": paired and bool(numpy.all(numpy.abs(errors) <= tolerance)),
        "static_phase_error": abs(float(numpy.mean(errors))),
        "worst_error": abs(float(errors[worst])),
        "worst_error_signed": float(errors[worst]),
        "errors": errors,
    }


def average_power(time, current, vdd, start, stop):
    """Mean of vdd * current over [start, stop]; current is positive when the supply delivers it (negate i(vdd))."""
    time, current = _waveform(time, current, "current")
    if numpy.ndim(vdd) == 0:
        supply = _positive(vdd, "vdd")
    else:
        time, supply = _waveform(time, vdd, "vdd")
    start, stop = _finite(start, "start"), _finite(stop, "stop")
    if stop <= start:
        raise MeasureError(f"empty power window [{start}, {stop}]")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"power window [{start}, {stop}] lies outside the data [{time[0]}, {time[-1]}]")

    power = supply * current
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(grid, time, power)
    energy = numpy.sum(numpy.diff(grid) * (samples[1:] + samples[:-1])) / 2
    average = float(energy) / (stop - start)
    if average < 0:
        raise MeasureError(f"negative supply power {average:.4e} W (pass the current the supply delivers, -i(vdd))")
    return average


def settling_time(times, errors, band, start):
    """Time after start from which |error| stays within band to the end (linear between samples)."""
    times, errors = _waveform(times, errors, "errors")
    band = _positive(band, "band")
    start = _finite(start, "start")

    after = times >= start
    if not numpy.any(after):
        raise MeasureError(f"no sample at or after start {start}")
    times, errors = times[after], errors[after]
    outside = numpy.flatnonzero(numpy.abs(errors) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == errors.size - 1:
        raise MeasureError(f"error never settles within {band:.4e}, last sample {errors[-1]:.4e}")

    # entry into the band between the last sample outside and the next one
    edge = math.copysign(band, errors[last])
    fraction = (edge - errors[last]) / (errors[last + 1] - errors[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return entry - start


def peak_error(errors):
    """Largest error magnitude."""
    return float(numpy.max(numpy.abs(_vector(errors, "errors"))))
