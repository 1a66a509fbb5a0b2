import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import wake_run  # noqa: E402
from pllbench import measure  # noqa: E402

PERIOD = 4e-9
VDD = 0.7


def square(time_s, starts, width):
    level = np.zeros_like(time_s)
    for start in starts:
        level[(time_s >= start) & (time_s < start + width)] = VDD
    return level


def test_pulse_width_of_a_known_pulse():
    time_s = np.linspace(0, 8e-9, 80001)
    level = square(time_s, [1e-9], 50e-12)
    assert wake_run.pulse_widths(time_s, level, VDD, 0, 4e-9) == pytest.approx(50e-12, abs=2e-12)
    assert wake_run.pulse_widths(time_s, level, VDD, 2e-9, 4e-9) == 0.0


def test_pulse_width_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        wake_run.pulse_widths(np.array([0.0, 1e-9, 0.5e-9]), np.zeros(3), VDD, 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        wake_run.pulse_widths(np.linspace(0, 1e-9, 10), np.zeros(10), VDD, 1e-9, 0)


def synthetic_table(errors, up_extra=0.0):
    """ref and fb edges with the given fb - ref errors, and up and down pulses a detector would give."""
    time_s = np.linspace(0, (len(errors) + 2) * PERIOD, (len(errors) + 2) * 4000 + 1)
    refs = [(k + 1) * PERIOD for k in range(len(errors))]
    reset = 30e-12
    up = np.zeros_like(time_s)
    dn = np.zeros_like(time_s)
    for ref, error in zip(refs, errors):
        fb = ref + error
        first, last = min(ref, fb), max(ref, fb)
        up[(time_s >= ref) & (time_s < last + reset + up_extra)] = VDD
        dn[(time_s >= fb) & (time_s < last + reset)] = VDD
    table = {"time": time_s, "v(ref)": square(time_s, refs, PERIOD / 2),
             "v(fb)": square(time_s, [r + e for r, e in zip(refs, errors)], PERIOD / 2),
             "v(xpll.up)": up, "v(xpll.dn)": dn}
    return table


def test_compared_pulses_net_equals_error_in_both_signs():
    errors = [100e-12, -60e-12] + [5e-12] * 20
    rows = wake_run.compared_pulses(synthetic_table(errors), VDD, release=0.5 * PERIOD)
    assert rows[0]["error"] == pytest.approx(100e-12, abs=2e-12)
    assert rows[0]["up"] - rows[0]["dn"] == pytest.approx(100e-12, abs=3e-12)
    assert rows[1]["up"] - rows[1]["dn"] == pytest.approx(-60e-12, abs=3e-12)


def test_relock_edge_is_the_first_edge_held_inside_to_the_end():
    errors = [260e-12, 120e-12, 30e-12, -19e-12, -25e-12, 15e-12] + [5e-12] * 20
    assert wake_run.relock_edge(errors) == 5
    # the sign does not matter, and a swing back outside moves the edge on
    assert wake_run.relock_edge([-e for e in errors]) == 5
    assert wake_run.relock_edge(errors[:10] + [21e-12] + errors[10:]) == 11
    # outside at the end, or inside for fewer edges than the hold, is no relock
    assert wake_run.relock_edge(errors + [30e-12]) is None
    assert wake_run.relock_edge([100e-12] + [5e-12] * 15) is None
    assert wake_run.relock_edge([100e-12] + [5e-12] * 16) == 1
    # a window of twice the size takes edge 2 (30 ps) inside
    assert wake_run.relock_edge(errors, window_s=40e-12) == 2


def test_relock_edge_rejects_garbled_input():
    for errors in ([], [np.nan] * 20, [5e-12] * 10 + [np.inf] * 10):
        with pytest.raises(measure.MeasureError):
            wake_run.relock_edge(errors)
    with pytest.raises(measure.MeasureError):
        wake_run.relock_edge([5e-12] * 20, window_s=-20e-12)
    with pytest.raises(measure.MeasureError):
        wake_run.relock_edge([5e-12] * 20, hold_edges=0)


def rows_of(errors, first_up=None, first_dn=30e-12):
    rows = [{"ref": (25 + k) * PERIOD, "error": error, "up": 0.0, "dn": 0.0} for k, error in enumerate(errors)]
    rows[0]["up"] = errors[0] + first_dn if first_up is None else first_up
    rows[0]["dn"] = first_dn
    return rows


def test_wake_checks():
    errors = [260e-12, 150e-12, 60e-12, -30e-12] + [5e-12] * 40
    wake_s = 13.5 * PERIOD
    good = wake_run.wake_checks(rows_of(errors), 0.0, 0.0, wake_s)
    assert not good["stale"] and good["relocked"] and good["relock_edge"] == 4
    assert good["relock_s"] == pytest.approx((29 - 13.5) * PERIOD)
    # a pulse before the first compared edge, or a net pulse off the error, is stale
    assert wake_run.wake_checks(rows_of(errors), 20e-12, 0.0, wake_s)["stale"]
    assert wake_run.wake_checks(rows_of(errors, first_up=400e-12), 0.0, 0.0, wake_s)["stale"]
    # an early first edge pumps down
    early = [-e for e in errors]
    assert not wake_run.wake_checks(rows_of(early, first_up=30e-12, first_dn=290e-12), 0.0, 0.0, wake_s)["stale"]
    # relocked later than the limit after the wake fails, and so does an error that never settles
    late = wake_run.wake_checks(rows_of(errors), 0.0, 0.0, wake_s, limit_s=50e-9)
    assert late["relock_s"] > 50e-9 and not late["relocked"]
    never = wake_run.wake_checks(rows_of([260e-12, -40e-12] * 30), 0.0, 0.0, wake_s)
    assert never["relock_edge"] is None and not never["relocked"]


def test_buffer_wake_counts_edges_and_the_peak():
    time_s = np.linspace(0, 30e-9, 300001)
    start = 2e-9
    # a 5 GHz square from 3 ns on: 100 cycles and 200 crossings to 22 ns, but none before it starts
    running = (time_s >= 3e-9) & (np.mod(time_s - 3e-9, 200e-12) < 100e-12)
    out = np.where(running, VDD, 0.0)
    xin = 0.35 + 0.3 * np.sin(2 * np.pi * 5e9 * time_s)
    xin[np.argmin(np.abs(time_s - 10e-9))] = 1.1
    found = wake_run.buffer_wake(time_s, xin, out, VDD, start)
    assert found["edges"] == 190
    assert found["first_edge"] == pytest.approx(3e-9, abs=1e-12)
    assert found["xin_max"] == pytest.approx(1.1)
    assert wake_run.buffer_wake(time_s, xin, out, VDD, start, length=10e-9)["edges"] == 90
    quiet = wake_run.buffer_wake(time_s, xin, np.zeros_like(time_s), VDD, start)
    assert quiet["edges"] == 0 and quiet["first_edge"] is None


def test_buffer_wake_rejects_garbled_input():
    time_s = np.linspace(0, 30e-9, 3001)
    with pytest.raises(measure.MeasureError):
        wake_run.buffer_wake(time_s, np.zeros(10), np.zeros_like(time_s), VDD, 2e-9)
    with pytest.raises(measure.MeasureError):
        wake_run.buffer_wake(time_s, np.zeros_like(time_s), np.zeros_like(time_s), VDD, 20e-9)
    with pytest.raises(measure.MeasureError):
        wake_run.buffer_wake(time_s[::-1], np.zeros_like(time_s), np.zeros_like(time_s), VDD, 2e-9)


def test_too_few_compared_edges_fail():
    with pytest.raises(measure.MeasureError):
        wake_run.compared_pulses(synthetic_table([5e-12] * 5), VDD, release=0.5 * PERIOD)


def test_wake_deck_starts_from_the_held_state(tmp_path, monkeypatch):
    library = tmp_path / "ctrl.so"
    library.write_text("")
    blocks = {"range_code": 1, "band_code": 24, "vctrl_v": 0.374, "bias_v": {"nbias": 0.3246, "delayed": 0.7},
              "icp_code": 8, "runs": None}
    corner = wake_run.Corner("tt", 0.7, 125, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, ROOT)
    droop_folder = tmp_path / "droop"
    droop_folder.mkdir()
    # vctrl 0.2923 mV and C1 0.0909 mV low at the wake edge (20 us), C1's bottom plate at -0.2012 mV
    wake_at = 20.02e-6
    times = [0.0, wake_at - 2e-9, wake_at, wake_at + 36e-9]
    (droop_folder / "droop.txt").write_text(
        " time v(vctrl) v(xlpf.c1top) v(xlpf.c1bot)\n"
        + "".join(f" {t:.9e} {0.374 - 0.0002923:.9f} {0.374 - 0.0000909 - 0.0002012:.9f} {-0.0002012:.9f}\n"
                  for t in times))
    droop = {"times": {"sleep": 20e-9, "wake": wake_at}, "cpu_s": 1.0, "droop_c1_release_mv": 0.07,
             "droop_vctrl_mv": 0.09}
    decks = []

    def stop_at_the_deck(text, workdir, name):
        decks.append(text)
        raise wake_run.SimulationError("deck only")

    monkeypatch.setattr(wake_run.loop, "COSIM_LIBRARY", library)
    monkeypatch.setattr(wake_run.loop, "block_figures", lambda corner: blocks)
    monkeypatch.setattr(wake_run, "run_droop", lambda *args: dict(droop))
    monkeypatch.setattr(wake_run.modelbench, "loop_parameters", lambda corner, blocks: None)
    monkeypatch.setattr(wake_run, "run_deck", stop_at_the_deck)
    with pytest.raises(wake_run.SimulationError, match="deck only"):
        wake_run.wake(corner)
    (deck,) = decks
    assert (".ic v(vctrl)=0.3737077 v(xpll.xlpf.c1top)=0.3737079 v(xpll.xlpf.c1bot)=-0.0002012 "
            "v(xpll.nbias)=0.3246000 v(xpll.xbias.delayed)=0.700000") in deck
    assert "Vheld_1 held_1 0 0.3737079" in deck and "Sheld_3 held_3 xpll.nbias held_gate 0 held" in deck
    assert f"PWL(0 1 {11.5 * PERIOD:.6e} 1" in deck
    assert " uic\n" in deck and "rshunt" not in deck
    # sleep rises on the falling edge after the ring's start and falls two cycles after the holds release
    rows = (tmp_path / "registers.txt").read_text().splitlines()
    assert float(rows[-2].split()[0]) == pytest.approx(6.5 * PERIOD)
    assert float(rows[-1].split()[0]) == pytest.approx(13.5 * PERIOD)
    assert rows[-2].split()[2] == "1s" and rows[-1].split()[2] == "0s"
    assert f".tran 1p {13.5 * PERIOD + 500e-9:.6e} 0 4p uic" in deck


def test_held_levels_fail_without_the_droop_table(tmp_path):
    with pytest.raises(measure.MeasureError):
        wake_run.held_levels({"folder": tmp_path, "times": {"wake": 20.02e-6}})


def test_first_fb_after_takes_the_next_rise():
    time_s = np.linspace(0, 20e-9, 200001)
    fb = square(time_s, [2e-9, 6e-9, 10e-9], 2e-9)
    assert wake_run.first_fb_after(time_s, fb, VDD, 5e-9) == pytest.approx(6e-9, abs=1e-12)
    assert wake_run.first_fb_after(time_s, fb, VDD, 1e-9) == pytest.approx(2e-9, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        wake_run.first_fb_after(time_s, fb, VDD, 11e-9)


def test_reference_phase_step_comes_in_the_start_cycles(tmp_path):
    corner = wake_run.Corner("tt", 0.7, 125, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, ROOT)
    levels = {"vctrl": 0.354, "xpll.xlpf.c1top": 0.354, "xpll.xlpf.c1bot": 0.0}
    bias = {"nbias": 0.3, "delayed": 0.7}
    arguments = (corner, tmp_path / "ctrl.so", tmp_path / "registers.txt", 600e-9, levels, bias, 46e-9)
    late = wake_run.wake_deck(*arguments, delay=35e-12)
    plain = wake_run.wake_deck(*arguments)
    # edge 20 rises 35 ps late with its 15 ps ramp, and edge 19 does not move
    assert "8.002750e-08 0 8.004250e-08" in late and "7.599250e-08 0 7.600750e-08" in late
    assert "7.999250e-08 0 8.000750e-08" in plain and "8.002750e-08" not in plain
    assert wake_run.PHASE_STEP_EDGE > wake_run.WAKE_EDGE + 3
