"""Figures of the closed-loop run: lock, static phase error and supply power over the last cycles."""
import numpy as np

from . import measure

COLUMNS = ("time", "v(ref)", "v(fb)", "v(lock)", "i(vdd)")


def loop_figures(table, vdd, period, cycles=20, tolerance=25e-12):
    """locked is 1 when every feedback edge of the last cycles is within tolerance and lock stays high."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise measure.MeasureError("loop table lacks " + ", ".join(missing))
    time_s = table["time"]
    level = vdd / 2
    ref_edges = measure.crossings(time_s, table["v(ref)"], level, "rise", hysteresis=0.1 * vdd)
    fb_edges = measure.crossings(time_s, table["v(fb)"], level, "rise", hysteresis=0.1 * vdd)
    window = measure.lock_window(ref_edges, fb_edges, period, cycles=cycles, tolerance=tolerance)
    if len(ref_edges) < cycles + 1:
        raise measure.MeasureError(f"{len(ref_edges)} reference edges, fewer than {cycles + 1}")
    start, stop = ref_edges[-cycles - 1], ref_edges[-1]
    inside = (time_s >= start) & (time_s <= stop)
    if not inside.any():
        raise measure.MeasureError("no lock samples inside the window")
    lock_high = bool(np.min(table["v(lock)"][inside]) > level)
    lock_rises = measure.crossings(time_s, table["v(lock)"], level, "rise")
    return {
        "locked": int(window["edges_within"] and lock_high),
        "edges_within": bool(window["edges_within"]),
        "lock_high": lock_high,
        "static_phase_error": window["static_phase_error"],
        "worst_error": window["worst_error"],
        "power": measure.average_power(time_s, -table["i(vdd)"], vdd, start, stop),
        "lock_time": float(lock_rises[0]) if len(lock_rises) else None,
    }
