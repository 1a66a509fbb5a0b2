"""pll_ctrl's calibration sequence, step by step in reference cycles, for the model and the benches.

The logic bench checks that the RTL takes the decisions and the cycle counts written here.
"""
from dataclasses import dataclass, field

REFERENCE_HZ = 250e6

PRECHARGE_CYCLES = 64
SETTLE_CYCLES = 8
# each count crosses from the fb_clk domain in a fixed slot, so a search always takes the same time
HANDOVER_CYCLES = 8
COARSE_WINDOW = 32
FINE_WINDOW = 64
LOCK_CYCLES = 64
# the pump is biased with the pfd held for this many cycles before the divider is released
START_CYCLES = 10
# the tuning reaches about 6 % of f either side of vmid, so a residual of 4 counts in 64 is out of reach
FAIL_COUNTS = 4

MID_BAND = 32
BAND_BITS = 6
RANGE_BITS = 2


@dataclass
class Step:
    range_code: int
    band_code: int
    window: int
    count: int
    kept: bool


@dataclass
class Calibration:
    range_code: int
    band_code: int
    count: int
    window: int
    cal_fail: bool
    cycles: int
    steps: list = field(default_factory=list)


def edge_count(f_hz, half_n, window, reference_hz=REFERENCE_HZ):
    """Feedback edges in a window of reference cycles for a ring at f_hz: floor(window f / (N fref))."""
    if f_hz < 0 or half_n < 1 or window < 1:
        raise ValueError(f"edge_count needs f >= 0, half_n >= 1 and window >= 1 ({f_hz}, {half_n}, {window})")
    return int(window * f_hz / (2 * half_n * reference_hz))


def window_for_band_bit(bit):
    return COARSE_WINDOW if bit >= 3 else FINE_WINDOW


def calibrate(count):
    """Range, then band, then the neighbour check, as pll_ctrl runs them with the clamp closed.

    count(range_code, band_code, window) gives the feedback edges over window reference cycles. A count
    above the window means the ring is fast. Range codes run faster as they rise and band codes slower,
    so a fast count clears a range bit and keeps a band bit (more capacitance).
    """
    steps = []
    cycles = PRECHARGE_CYCLES

    def measure(range_code, band_code, window):
        nonlocal cycles
        cycles += SETTLE_CYCLES + window + HANDOVER_CYCLES
        value = count(range_code, band_code, window)
        if not isinstance(value, int) or value < 0:
            raise ValueError(f"count gave {value!r} for range {range_code} band {band_code}")
        return value

    # range at mid band, most significant bit first: keep a bit while the ring is not fast
    range_code = 0
    for bit in reversed(range(RANGE_BITS)):
        trial = range_code | (1 << bit)
        value = measure(trial, MID_BAND, COARSE_WINDOW)
        kept = value <= COARSE_WINDOW
        steps.append(Step(trial, MID_BAND, COARSE_WINDOW, value, kept))
        if kept:
            range_code = trial

    # band, most significant bit first: keep a bit while the ring is still fast
    band_code = 0
    last = None
    for bit in reversed(range(BAND_BITS)):
        trial = band_code | (1 << bit)
        window = window_for_band_bit(bit)
        value = measure(range_code, trial, window)
        kept = value > window
        steps.append(Step(range_code, trial, window, value, kept))
        if kept:
            band_code = trial
        last = (trial, value, kept)

    # The search ends between the fast code band_code and the slow code band_code + 1. The last trial
    # was one of them, so only the other is counted, and the nearer of the two is kept.
    trial, value, kept = last
    if kept:
        fast, fast_count = band_code, value
        if fast == (1 << BAND_BITS) - 1:
            slow, slow_count = None, None
        else:
            slow = fast + 1
            slow_count = measure(range_code, slow, FINE_WINDOW)
            steps.append(Step(range_code, slow, FINE_WINDOW, slow_count, False))
    else:
        slow, slow_count = trial, value
        fast = band_code
        fast_count = measure(range_code, fast, FINE_WINDOW)
        steps.append(Step(range_code, fast, FINE_WINDOW, fast_count, False))

    if slow is None or fast_count - FINE_WINDOW < FINE_WINDOW - slow_count:
        band_code, final = fast, fast_count
    else:
        band_code, final = slow, slow_count
    cal_fail = abs(final - FINE_WINDOW) >= FAIL_COUNTS
    return Calibration(range_code, band_code, final, FINE_WINDOW, cal_fail, cycles, steps)
