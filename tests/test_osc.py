"""Band overlap, range ends and the sweep record, on frequencies with known answers."""
import math
from pathlib import Path

import pytest

import osc
from pllbench import oscillator
from pllbench.measure import MeasureError

GHZ = 1e9
VDD = 0.7
ROOT = Path(__file__).resolve().parents[1]


def ring(range_code, band, vctrl):
    """A made-up ring: 8 % tuning across the window, bands 4 % apart, ranges 40 % apart."""
    return 3 * GHZ * (1 + 0.4 * range_code) * (1 + 0.27 * (vctrl - 0.35)) / (1 + 0.04 * band)


# one pair

def test_pair_overlap_known_answer():
    # step 0.3 GHz at both ends, overlap 5.3 - 5.0 = 0.3 GHz
    assert oscillator.pair_overlap(5.0 * GHZ, 5.6 * GHZ, 4.7 * GHZ, 5.3 * GHZ) == pytest.approx(100.0)
    # both bands tune 0.36 GHz, so they overlap by 0.06 GHz of the same step
    assert oscillator.pair_overlap(5.0 * GHZ, 5.36 * GHZ, 4.7 * GHZ, 5.06 * GHZ) == pytest.approx(20.0)


def test_pair_overlap_takes_the_mean_step_of_both_ends():
    # steps 0.2 and 0.4 GHz, overlap 0.2 GHz
    assert oscillator.pair_overlap(5.0 * GHZ, 5.6 * GHZ, 4.8 * GHZ, 5.2 * GHZ) == pytest.approx(200 / 3)


def test_pair_overlap_is_negative_for_a_gap():
    assert oscillator.pair_overlap(5.0 * GHZ, 5.24 * GHZ, 4.7 * GHZ, 4.94 * GHZ) == pytest.approx(-20.0)


def test_pair_overlap_fails_with_the_bands_swapped():
    with pytest.raises(MeasureError, match="not slower"):
        oscillator.pair_overlap(4.7 * GHZ, 5.3 * GHZ, 5.0 * GHZ, 5.6 * GHZ)


def test_pair_overlap_fails_with_the_window_ends_swapped():
    with pytest.raises(MeasureError, match="tune up"):
        oscillator.pair_overlap(5.6 * GHZ, 5.0 * GHZ, 5.3 * GHZ, 4.7 * GHZ)


@pytest.mark.parametrize("value", [None, "abc", math.nan, math.inf, 0.0, -5 * GHZ])
def test_pair_overlap_fails_on_a_garbled_frequency(value):
    with pytest.raises(MeasureError):
        oscillator.pair_overlap(5.0 * GHZ, value, 4.7 * GHZ, 5.3 * GHZ)


# several pairs

def window(pairs):
    low, high = oscillator.window_ends(VDD)
    return {(range_code, code, end): ring(range_code, code, vctrl)
            for range_code, band in pairs for code in (band, band + 1)
            for end, vctrl in (("low", low), ("high", high))}


def test_overlaps_of_the_made_up_ring():
    found = oscillator.overlaps(window([(0, 31), (2, 7)]), [(0, 31), (2, 7)])
    # tuning 8.1 % of f against a 4 % step of 1 + 0.04 b
    for range_code, band in found:
        fast = 1 / (1 + 0.04 * band)
        slow = 1 / (1 + 0.04 * (band + 1))
        expected = 100 * (slow * 1.0405 - fast * 0.9595) / ((fast - slow) * 1.0)
        assert found[(range_code, band)] == pytest.approx(expected, rel=1e-9)


def test_overlaps_fail_on_a_missing_run():
    frequencies = window([(1, 15)])
    del frequencies[(1, 16, "high")]
    with pytest.raises(MeasureError, match="missing"):
        oscillator.overlaps(frequencies, [(1, 15)])


@pytest.mark.parametrize("pair", [(4, 0), (0, 63), (-1, 3)])
def test_overlaps_fail_on_a_pair_outside_the_codes(pair):
    with pytest.raises(MeasureError):
        oscillator.overlaps(window([(0, 0)]), [pair])


def test_overlaps_fail_with_no_pairs():
    with pytest.raises(MeasureError):
        oscillator.overlaps({}, [])


@pytest.mark.parametrize("order", [1, -1])
def test_least_overlap_in_both_orders(order):
    found = {(0, 31): 45.0, (1, 15): 22.5, (3, 47): 60.0}
    found = dict(list(found.items())[::order])
    assert oscillator.least_overlap(found) == ((1, 15), 22.5)


def test_least_overlap_fails_when_empty():
    with pytest.raises(MeasureError):
        oscillator.least_overlap({})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pairs_of_each_range_in_both_orders(order):
    found = {(0, 1): 30.0, (0, 31): 10.0, (0, 15): 20.0, (2, 7): 5.0, (2, 8): 50.0}
    found = dict(list(found.items())[::order])
    assert oscillator.worst_pairs(found, 2) == [(0, 15), (0, 31), (2, 7), (2, 8)]


# the bench's figures

def test_osc_figures_of_the_made_up_ring():
    frequencies = {job: ring(*job) for job in osc.ring_jobs(VDD)}
    figures = osc.osc_figures(frequencies, VDD)
    assert figures["f_low_ghz"] == pytest.approx(3 / (1 + 0.04 * 63))
    assert figures["f_high_ghz"] == pytest.approx(3 * 2.2)
    # the made-up ring's share grows with the band code, so the least is the lowest pair judged
    least = min(osc.PAIRS, key=lambda pair: pair[1])
    assert (figures["overlap_range"], figures["overlap_band"])[1] == least[1]
    assert figures["overlap_pct"] == pytest.approx(min(value for name, value in figures.items()
                                                       if name.startswith("overlap_range") and
                                                       name.endswith("_pct")))


def test_osc_figures_keep_low_and_high_apart():
    frequencies = {job: ring(*job) for job in osc.ring_jobs(VDD)}
    vmid = VDD / 2
    frequencies[(*osc.LOW_END, vmid)], frequencies[(*osc.HIGH_END, vmid)] = (
        frequencies[(*osc.HIGH_END, vmid)], frequencies[(*osc.LOW_END, vmid)])
    figures = osc.osc_figures(frequencies, VDD)
    assert figures["f_low_ghz"] == pytest.approx(6.6)


def test_osc_figures_fail_without_a_range_end():
    frequencies = {job: ring(*job) for job in osc.ring_jobs(VDD)}
    del frequencies[(*osc.HIGH_END, VDD / 2)]
    with pytest.raises(MeasureError, match="range end"):
        osc.osc_figures(frequencies, VDD)


def test_ring_jobs_run_each_code_once():
    jobs = osc.ring_jobs(VDD, [(0, 31), (0, 32)])
    assert len(jobs) == len(set(jobs)) == 2 + 3 * 2



@pytest.mark.parametrize("wire_scale, full, expected", [(1.0, False, False), ("1", False, False), (2.0, False, True),
                                                        (0.5, False, True), (2.0, True, False), (1.0, True, False)])
def test_ends_only_away_from_the_stated_wires(wire_scale, full, expected):
    assert osc.ends_only(wire_scale, full) is expected


def test_ring_jobs_at_the_range_ends_only():
    vmid = VDD / 2
    assert osc.ring_jobs(VDD, only_ends=True) == [(0b00, 63, vmid), (0b11, 0, vmid)]
    full = osc.ring_jobs(VDD)
    assert full[:2] == osc.ring_jobs(VDD, only_ends=True)
    # codes 0 to 3 of range 11 at both window ends beside the two range ends
    assert len(full) == len(set(full)) == 2 + 2 * 4
    assert {(range_code, band) for range_code, band, _ in full[2:]} == {(0b11, band) for band in range(0, 4)}


def test_osc_figures_at_the_range_ends_only():
    frequencies = {job: ring(*job) for job in osc.ring_jobs(VDD, only_ends=True)}
    figures = osc.osc_figures(frequencies, VDD, only_ends=True)
    assert figures == {"f_low_ghz": pytest.approx(3 / (1 + 0.04 * 63)), "f_high_ghz": pytest.approx(3 * 2.2)}
    with pytest.raises(MeasureError, match="missing"):
        osc.osc_figures(frequencies, VDD)


def test_osc_figures_at_the_range_ends_fail_without_one():
    frequencies = {job: ring(*job) for job in osc.ring_jobs(VDD, only_ends=True)}
    del frequencies[(*osc.LOW_END, VDD / 2)]
    with pytest.raises(MeasureError, match="range end"):
        osc.osc_figures(frequencies, VDD, only_ends=True)


@pytest.mark.parametrize("text, expected", [("1.0", 1.0), ("2", 2.0)])
def test_corner_wire_scale(monkeypatch, text, expected):
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", text)
    assert osc.corner_wire_scale() == expected


def test_corner_wire_scale_fails_when_unset(monkeypatch):
    monkeypatch.delenv("SIGNOFF_WIRE_SCALE", raising=False)
    with pytest.raises(osc.SimulationError):
        osc.corner_wire_scale()


def test_wire_margins_target_runs_the_whole_osc_bench():
    lines = (ROOT / "Makefile").read_text().split("\nwire-margins:")[1].split("\n\n")[0]
    assert "OSC_FULL=1" in lines and "wire_margins.py sims" in lines


# the sweep record

def test_failure_summary_of_a_stall():
    text = ('vco_r0_b1_v500000: ngspice exit 1; doAnalyses: TRAN:  Timestep too small; time = 1.298e-09, '
            'timestep = 5e-24: trouble with node "xbias.en_b"; run simulation(s) aborted')
    assert oscillator.failure_summary(text) == "timestep too small at 1.2980 ns (xbias.en_b)"


def test_failure_summary_keeps_any_other_message():
    assert oscillator.failure_summary("vco_r0_b1: no valid\n frequency") == "vco_r0_b1: no valid frequency"


RECORD_HEADER = ("# generated by scripts/osc_sweep.py (make osc-sweep)\n"
                 "corner,temp,wire_scale,range,band,vctrl_v,role,f_ghz,cpu_s,failure\n")


def test_read_sweep_known_rows(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(RECORD_HEADER + "tt,25,1,01,32,0.200000,window,4.812345,7.1,\n"
                    "tt,25,1,01,1,0.500000,window,,3.2,stalled at 1.298 ns\n")
    first, second = oscillator.read_sweep(path)
    assert (first["range"], first["band"], first["f_hz"]) == (1, 32, pytest.approx(4.812345e9))
    assert second["f_hz"] is None and second["failure"] == "stalled at 1.298 ns"


def test_read_sweep_keeps_a_quoted_failure_whole(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(RECORD_HEADER + 'tt,25,1,00,1,0.500000,window,,1.8,"stopped, see log"\n')
    assert oscillator.read_sweep(path)[0]["failure"] == "stopped, see log"


@pytest.mark.parametrize("text", [
    "",
    RECORD_HEADER + "tt,25,1,01,1,0.5,window,,1.8,stopped, see log\n",
    "corner,temp,wire_scale,range,band,vctrl_v,role,f_ghz,cpu_s,failure\ntt,25,1,01,32,0.2,window,4.8,7.1,\n",
    RECORD_HEADER,
    RECORD_HEADER + "tt,25,1,01,32,0.2,window,four,7.1,\n",
    RECORD_HEADER + "tt,25,1,01,32,0.2,window,,7.1,\n",
    RECORD_HEADER + "tt,25,1,01,32,0.2,window,4.8,7.1,stalled\n",
    RECORD_HEADER + "tt,25,1,01,32,0.2,guess,4.8,7.1,\n",
    RECORD_HEADER + "tt,25,1,01,32,0.2,window,-4.8,7.1,\n",
])
def test_read_sweep_fails_on_a_garbled_record(tmp_path, text):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        oscillator.read_sweep(path)


def test_read_sweep_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        oscillator.read_sweep(tmp_path / "none.csv")


def sweep_overlaps_by_condition():
    records = oscillator.read_sweep(ROOT / "doc" / "osc_sweep.csv")
    conditions = oscillator.sweep_conditions(records)
    assert len(conditions) == 3
    for condition in conditions:
        vdd = oscillator.corner_row(condition[0], ROOT)["vdd"]
        yield condition, oscillator.sweep_overlaps(records, condition, vdd)


def test_bench_pairs_hold_the_least_of_the_record():
    for _, found in sweep_overlaps_by_condition():
        pair, _ = oscillator.least_overlap(found)
        assert pair in osc.PAIRS


@pytest.mark.xfail(strict=True, reason="listed miss osc_pair_clearance: on the present ring the nearest pair "
                                       "outside the bench's keeps only 1.08 to 1.10 times the least")
def test_pairs_left_out_keep_clear_of_the_least():
    for _, found in sweep_overlaps_by_condition():
        _, least = oscillator.least_overlap(found)
        # a pair left out must keep well clear of the least, so that another temperature can't make it the least
        assert min(value for key, value in found.items() if key not in osc.PAIRS) > 1.2 * least
