"""calibrate() on synthetic rings whose answers are worked out by hand."""

import math
import sys
from fractions import Fraction
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import sequence  # noqa: E402

COARSE_STEP = sequence.SETTLE_CYCLES + sequence.COARSE_WINDOW + sequence.HANDOVER_CYCLES
FINE_STEP = sequence.SETTLE_CYCLES + sequence.FINE_WINDOW + sequence.HANDOVER_CYCLES


def linear_ring(offsets):
    """Edges over a window for a ring at (offset[range] - band) / 100 of the target."""
    def count(range_code, band_code, window):
        return window * (offsets[range_code] - band_code) // 100
    return count


def crossing_ring(crossing, range_factors=(1, 1, 1, 1)):
    """A ring 6 % of the target faster per band code below crossing, exactly at the target there."""
    def count(range_code, band_code, window):
        ratio = range_factors[range_code] * (1 + Fraction(6, 100) * (crossing - band_code))
        return max(0, math.floor(window * ratio))
    return count


def constant_ring(ratio):
    def count(range_code, band_code, window):
        return math.floor(window * Fraction(ratio))
    return count


def test_edge_count():
    assert sequence.edge_count(5e9, 10, 64) == 64
    assert sequence.edge_count(5.1e9, 10, 64) == 65
    assert sequence.edge_count(3e9, 6, 32) == 32
    assert sequence.edge_count(4.99e9, 12, 64) == 53
    for bad in ((-1.0, 10, 64), (5e9, 0, 64), (5e9, 10, 0)):
        with pytest.raises(ValueError):
            sequence.edge_count(*bad)


def test_kept_codes():
    # Range 10 at band 32 counts 31 of 32 and range 11 counts 37, so range 10 stays. Then band 32 is
    # slow (31), 16 and 24 fast (36, 33), 28 fast (65 of 64), 30 and 29 not above 64, and of 28 (65)
    # and 29 (64) the slow one is nearer.
    result = sequence.calibrate(linear_ring((90, 110, 130, 150)))
    assert (result.range_code, result.band_code, result.count, result.cal_fail) == (2, 29, 64, False)
    trials = [(step.range_code, step.band_code, step.window, step.count, step.kept) for step in result.steps]
    assert trials == [
        (2, 32, 32, 31, True), (3, 32, 32, 37, False),
        (2, 32, 32, 31, False), (2, 16, 32, 36, True), (2, 24, 32, 33, True),
        (2, 28, 64, 65, True), (2, 30, 64, 64, False), (2, 29, 64, 64, False),
        (2, 28, 64, 65, False),
    ]


def test_ring_exactly_on_target():
    # every window counts its own length: a range bit stays at 32 of 32, a band bit goes at 64 of 64,
    # and the tie between band 0 and band 1 goes to the slow code
    result = sequence.calibrate(constant_ring(1))
    assert (result.range_code, result.band_code, result.count, result.cal_fail) == (3, 1, 64, False)


def test_range_search_from_the_top():
    # every range fast at band 32 clears both bits; every range slow keeps both
    assert sequence.calibrate(crossing_ring(Fraction(405, 10))).range_code == 0
    assert sequence.calibrate(crossing_ring(Fraction(205, 10))).range_code == 3
    # only range 11 fast
    assert sequence.calibrate(crossing_ring(Fraction(205, 10), (1, 1, 1, 4))).range_code == 2


@pytest.mark.parametrize("fast_band", [43, 44, 19, 20])
@pytest.mark.parametrize("fraction, keeps_fast", [(Fraction(3, 10), True), (Fraction(8, 10), False)])
def test_neighbour_keeps_the_nearer(fast_band, fraction, keeps_fast):
    # The fast and slow codes count 65 and 61 at a crossing 0.3 code past the fast one, 67 and 63 at
    # 0.8. An odd fast code is the last trial and is kept, so its slow neighbour is counted; an even one
    # leaves the slow code as the last trial and is counted itself. Both orders must keep the nearer.
    result = sequence.calibrate(crossing_ring(fast_band + fraction))
    assert result.band_code == (fast_band if keeps_fast else fast_band + 1)
    assert not result.cal_fail
    last, neighbour = result.steps[-2], result.steps[-1]
    if fast_band % 2:
        assert (last.band_code, last.kept, neighbour.band_code) == (fast_band, True, fast_band + 1)
    else:
        assert (last.band_code, last.kept, neighbour.band_code) == (fast_band + 1, False, fast_band)
    assert result.count == (65 if keeps_fast else 63)
    assert result.count == (neighbour.count if keeps_fast != bool(fast_band % 2) else last.count)


def test_out_of_reach_at_both_ends():
    slow = sequence.calibrate(constant_ring(Fraction(1, 2)))
    assert (slow.range_code, slow.band_code, slow.count, slow.cal_fail) == (3, 0, 32, True)
    fast = sequence.calibrate(constant_ring(2))
    assert (fast.range_code, fast.band_code, fast.count, fast.cal_fail) == (0, 63, 128, True)
    assert len(fast.steps) == 8, "band 63 has no slow neighbour to count"


@pytest.mark.parametrize("count, fails", [(60, True), (61, False), (67, False), (68, True)])
def test_fail_threshold(count, fails):
    # a constant ring ends at band 0 when slow and at band 63 when fast, with count as its final count
    result = sequence.calibrate(constant_ring(Fraction(2 * count + 1, 128)))
    assert result.count == count
    assert result.band_code == (0 if count < 64 else 63)
    assert result.cal_fail is fails


def test_cycle_count():
    full = sequence.calibrate(linear_ring((90, 110, 130, 150)))
    assert full.cycles == sequence.PRECHARGE_CYCLES + 5 * COARSE_STEP + 4 * FINE_STEP
    top = sequence.calibrate(constant_ring(2))
    assert top.cycles == sequence.PRECHARGE_CYCLES + 5 * COARSE_STEP + 3 * FINE_STEP


@pytest.mark.parametrize("bad", [-1, 3.5, None])
def test_bad_count_fails(bad):
    with pytest.raises(ValueError):
        sequence.calibrate(lambda range_code, band_code, window: bad)
