"""Charge, ripple, spur and gain figures of the detector and pump bench."""
import math

import numpy

from .measure import MeasureError, _finite, _positive, _waveform, crossings

# a pump gain below this share of Icp counts as dead zone
DEAD_ZONE_GAIN = 0.5

# one-edge runs: the reference edge, the end of the window that holds its pulse, and the end of the
# leakage window after it
ONE_EDGE_S = 0.2e-9
ONE_EDGE_PULSE_END_S = ONE_EDGE_S + 0.3e-9
ONE_EDGE_STOP_S = ONE_EDGE_PULSE_END_S + 0.3e-9


def offset_label(offset_s):
    """Figure suffix of an offset: m20 for -20 ps, p5 for 5 ps, 0 for zero."""
    picoseconds = round(_finite(offset_s, "offset") * 1e12, 3)
    if picoseconds == 0:
        return "0"
    text = f"{abs(picoseconds):g}".replace(".", "p")
    return ("m" if picoseconds < 0 else "p") + text


def _integral(time, values):
    return float(numpy.trapezoid(values, time))


def edge_cycle(time, current, up, dn, vdd, edge, period, pulse_end):
    """Charge and fundamental of one reference cycle of the pump's output current around one edge.

    The run holds one reference edge. The cycle is taken from 0.1 ns before it, and after pulse_end the
    current is the mean leakage from pulse_end to the end of the run, which stands for the rest of the
    cycle. The fundamental is the complex peak amplitude at 1/period with phase zero at edge.
    """
    time, current = _waveform(time, current, "current")
    for name, level in (("up", up), ("dn", dn)):
        _, level = _waveform(time, level, name)
    vdd = _positive(vdd, "vdd")
    edge = _finite(edge, "edge")
    period = _positive(period, "period")
    pulse_end = _finite(pulse_end, "pulse_end")
    start = edge - 0.1e-9
    if not time[0] <= start < edge < pulse_end < time[-1] or pulse_end - start >= period:
        raise MeasureError(f"the run from {time[0]:.3e} to {time[-1]:.3e} s does not hold the cycle's pulse "
                           f"({start:.3e} to {pulse_end:.3e} s) and a leakage window after it")
    leak_window = time >= pulse_end
    if numpy.count_nonzero(leak_window) < 20:
        raise MeasureError("the leakage window after the pulse has fewer than 20 samples")

    # both switches pulse once and are off before the edge and through the leakage window
    widths = {}
    for name, level in (("up", numpy.asarray(up, float)), ("dn", numpy.asarray(dn, float))):
        rises = crossings(time, level, vdd / 2, "rise", hysteresis=0.1 * vdd)
        falls = crossings(time, level, vdd / 2, "fall", hysteresis=0.1 * vdd)
        if rises.size != 1 or not start < rises[0] < pulse_end:
            raise MeasureError(f"{name} rises {rises.size} times, not once inside the pulse window")
        if level[time <= start].max() > 0.1 * vdd or level[leak_window].max() > 0.1 * vdd:
            raise MeasureError(f"{name} is not low before the edge and after the pulse")
        if falls.size != 1 or not rises[0] < falls[0] < pulse_end:
            raise MeasureError(f"{name} falls {falls.size} times, not once after its rise")
        widths[name] = float(falls[0] - rises[0])

    pulse = (time >= start) & (time <= pulse_end)
    leak_time, leak_current = time[leak_window], current[leak_window]
    leakage = _integral(leak_time, leak_current) / (leak_time[-1] - leak_time[0])
    outside = period - (pulse_end - start)
    charge = _integral(time[pulse], current[pulse]) + leakage * outside

    omega = 2 * math.pi / period
    rotation = numpy.exp(-1j * omega * (time[pulse] - edge))
    inside = numpy.trapezoid(current[pulse] * rotation, time[pulse])
    # the leakage over the rest of the cycle, integrated in closed form
    rest = (numpy.exp(-1j * omega * (pulse_end - edge)) - numpy.exp(-1j * omega * (start + period - edge))) / (1j * omega)
    fundamental = 2 / period * (inside + leakage * rest)
    return {"charge": charge, "fundamental": complex(fundamental), "leakage": leakage,
            "up_width": widths["up"], "dn_width": widths["dn"]}


def window_charge(time, current, start, stop):
    """Charge of the current from start to stop, by the trapezoid over the run's own points.

    Trapezoidal integration leaves a current ringing from step to step at a held node, and a trapezoid
    over the run's points adds that ringing up to nothing.
    """
    time, current = _waveform(time, current, "current")
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the run from {time[0]:.3e} to {time[-1]:.3e} s does not cover {start:.3e} to {stop:.3e} s")
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError("fewer than 2 samples in the window")
    return _integral(time[inside], current[inside])


def nulling_offset(time, current, start, cycles, period, icp, offset=0.0):
    """Offset (fb - ref) that nulls the pump's net charge, from whole cycles of a run made at offset.

    The charge per cycle over cycles from start is taken by window_charge and removed at the pump gain
    Icp, so a run near lock gives the lock point to first order.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise MeasureError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    start = _finite(start, "start")
    period = _positive(period, "period")
    icp = _positive(icp, "icp")
    offset = _finite(offset, "offset")
    charge = window_charge(time, current, start, start + cycles * period)
    return offset - charge / cycles / icp


def lock_point(offset_b, charge_0, charge_b, fundamental_0, fundamental_b, icp):
    """Offset of zero net charge and the current's fundamental there, from runs at offsets 0 and offset_b.

    Both are taken as linear in the offset between the two runs, which lie a few ps apart around the
    lock point. A slope outside half to twice Icp means a dead zone or a wrong run, and fails.
    """
    offset_b = _finite(offset_b, "offset_b")
    if offset_b == 0:
        raise MeasureError("the second run must be at a non-zero offset")
    charge_0 = _finite(charge_0, "charge_0")
    charge_b = _finite(charge_b, "charge_b")
    icp = _positive(icp, "icp")
    for name, value in (("fundamental_0", fundamental_0), ("fundamental_b", fundamental_b)):
        if not numpy.isfinite(complex(value)):
            raise MeasureError(f"{name} must be finite")
    slope = (charge_b - charge_0) / offset_b
    if not 0.5 * icp < slope < 2 * icp:
        raise MeasureError(f"pump gain {slope * 1e6:.2f} uA between offsets 0 and {offset_b * 1e12:.2f} ps "
                           f"is not within half to twice Icp ({icp * 1e6:.2f} uA)")
    lock = -charge_0 / slope
    fundamental = complex(fundamental_0) + (complex(fundamental_b) - complex(fundamental_0)) * lock / offset_b
    return {"offset": lock, "fundamental": fundamental, "slope": slope}


def spur_dbc(fundamental, impedance_ohm, kvco_hz_per_v, reference_hz):
    """Reference spur of the ring from the control ripple, by narrowband FM.

    A ripple of amplitude A at fref deviates the ring by Kvco*A, so the modulation index is Kvco*A/fref and
    each sideband sits at 20 log10(Kvco*A/(2 fref)) below the carrier.
    """
    amplitude = abs(complex(fundamental)) * _positive(impedance_ohm, "impedance_ohm")
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise MeasureError(f"ripple amplitude must be positive, got {amplitude!r}")
    index = _positive(kvco_hz_per_v, "kvco_hz_per_v") * amplitude / _positive(reference_hz, "reference_hz")
    return {"ripple": amplitude, "spur_dbc": 20 * math.log10(index / 2)}


def gain_segments(offsets, charges, icp):
    """Pump gain (charge per cycle over offset) between successive offsets, and the dead zone.

    The dead zone is the total width of the segments whose gain is below DEAD_ZONE_GAIN of Icp, so it is
    resolved to the spacing of the offsets.
    """
    icp = _positive(icp, "icp")
    try:
        pairs = sorted((_finite(offset, "offset"), _finite(charge, "charge"))
                       for offset, charge in zip(offsets, charges, strict=True))
    except ValueError as error:
        raise MeasureError(f"offsets and charges do not pair up: {error}") from error
    if len(pairs) < 3:
        raise MeasureError(f"the gain needs at least 3 offsets, has {len(pairs)}")
    if any(low[0] == high[0] for low, high in zip(pairs, pairs[1:])):
        raise MeasureError("an offset is repeated")
    segments = []
    for (low, charge_low), (high, charge_high) in zip(pairs, pairs[1:]):
        segments.append({"low": low, "high": high, "gain": (charge_high - charge_low) / (high - low)})
    dead_zone = sum(segment["high"] - segment["low"] for segment in segments
                    if segment["gain"] < DEAD_ZONE_GAIN * icp)
    return segments, dead_zone


def worst_by_magnitude(values):
    """Name and value of the entry of largest magnitude."""
    if not values:
        raise MeasureError("no values to take the worst of")
    checked = {name: _finite(value, name) for name, value in values.items()}
    name = max(checked, key=lambda key: abs(checked[key]))
    return name, checked[name]


def worst_highest(values):
    """Name and value of the highest entry."""
    if not values:
        raise MeasureError("no values to take the worst of")
    checked = {name: _finite(value, name) for name, value in values.items()}
    name = max(checked, key=checked.get)
    return name, checked[name]
