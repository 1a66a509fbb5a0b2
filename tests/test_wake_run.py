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


def test_wake_checks():
    rows = [{"error": 100e-12, "up": 130e-12, "dn": 30e-12}] + [{"error": 10e-12, "up": 0, "dn": 0}] * 25
    good = wake_run.wake_checks(rows, 0.0, 0.0, 0.30, 0.31)
    assert not good["stale"] and good["shrinks"] and good["direction"]
    # vctrl falling after a late fb is the wrong way
    assert not wake_run.wake_checks(rows, 0.0, 0.0, 0.31, 0.30)["direction"]
    # a pulse before the first compared edge, or a net pulse off the error, is stale
    assert wake_run.wake_checks(rows, 20e-12, 0.0, 0.30, 0.31)["stale"]
    stale_first = [{"error": 100e-12, "up": 200e-12, "dn": 30e-12}] + rows[1:]
    assert wake_run.wake_checks(stale_first, 0.0, 0.0, 0.30, 0.31)["stale"]
    # an early fb pumps down, and vctrl must fall
    early = [{"error": -100e-12, "up": 30e-12, "dn": 130e-12}] + [{"error": -10e-12, "up": 0, "dn": 0}] * 25
    assert wake_run.wake_checks(early, 0.0, 0.0, 0.31, 0.30)["direction"]
    growing = [{"error": 100e-12, "up": 130e-12, "dn": 30e-12}] + [{"error": 150e-12, "up": 0, "dn": 0}] * 25
    assert not wake_run.wake_checks(growing, 0.0, 0.0, 0.30, 0.31)["shrinks"]


def test_too_few_compared_edges_fail():
    with pytest.raises(measure.MeasureError):
        wake_run.compared_pulses(synthetic_table([5e-12] * 5), VDD, release=0.5 * PERIOD)


def test_wake_deck_starts_at_the_preset_with_no_bias_wait(tmp_path, monkeypatch):
    library = tmp_path / "ctrl.so"
    library.write_text("")
    blocks = {"range_code": 1, "band_code": 24, "vctrl_v": 0.374, "bias_v": {"nbias": 0.3246, "delayed": 0.7}}
    corner = wake_run.Corner("tt", 0.7, 25, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, ROOT)
    decks = []

    def stop_at_the_deck(text, workdir, name):
        decks.append(text)
        raise wake_run.SimulationError("deck only")

    monkeypatch.setattr(wake_run.loop, "COSIM_LIBRARY", library)
    monkeypatch.setattr(wake_run.loop, "block_figures", lambda corner: blocks)
    monkeypatch.setattr(wake_run, "run_deck", stop_at_the_deck)
    with pytest.raises(wake_run.SimulationError, match="deck only"):
        wake_run.wake(corner)
    (deck,) = decks
    assert ".ic v(vctrl)=0.374000 v(xpll.xlpf.c1top)=0.374000 v(xpll.nbias)=0.324600" in deck
    assert " uic\n" in deck and "rshunt" not in deck
    # sleep after the 3 writes (CTRL on edge 5, 4.5 cycles in), 1.5 cycles to the ring, the 10.5 to the
    # pfd's release and the awake run
    rows = (tmp_path / "registers.txt").read_text().splitlines()
    sleep_at = (2.5 + 2 + 12 + wake_run.AWAKE_RUN_CYCLES) * wake_run.PERIOD
    assert float(rows[-2].split()[0]) == pytest.approx(sleep_at)
    assert float(rows[3].split()[0]) == pytest.approx(2.5 * wake_run.PERIOD)
