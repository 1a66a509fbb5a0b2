import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import timestep  # noqa: E402
from pllbench import measure  # noqa: E402
from pllbench.spice import SimulationError  # noqa: E402

STALLED = ('doAnalyses: TRAN:  Timestep too small; time = 1.714e-09, timestep = 5e-24: '
           'trouble with node "xbias.en_b"\n')
STALLED_AT_START = ('doAnalyses: TRAN:  Timestep too small; initial timepoint: '
                    'trouble with node "xbias.en_b"\n')
RUSAGE = "Transient timepoints = 458\nAccepted timepoints = 444\nRejected timepoints = 14\n"


# stall messages

def test_stall_gives_time_and_node():
    assert timestep.stall_summary("noise\n" + STALLED) == "stalled at 1.714 ns (xbias.en_b)"


def test_stall_at_the_first_point():
    assert timestep.stall_summary(STALLED_AT_START) == "stalled at the first time point (xbias.en_b)"


def test_no_stall_in_a_clean_log():
    assert timestep.stall_summary("f_hz = 5.17E+09\nsim_end = 6.2E-09\n") is None


# time points

def test_points_accepted_then_rejected():
    assert timestep.point_counts(RUSAGE) == (444, 14)


def test_points_missing_or_repeated_fail():
    with pytest.raises(measure.MeasureError):
        timestep.point_counts("Accepted timepoints = 444\n")
    with pytest.raises(measure.MeasureError):
        timestep.point_counts(RUSAGE + RUSAGE)


# preset

def test_preset_on_the_line_either_order():
    # 2 GHz/V through 4.9 GHz at 0.30 V: 5 GHz at 0.35 V
    assert timestep.preset(0.30, 4.9e9, 0.40, 5.1e9) == pytest.approx(0.35, abs=1e-12)
    assert timestep.preset(0.40, 5.1e9, 0.30, 4.9e9) == pytest.approx(0.35, abs=1e-12)


def test_preset_refuses_a_falling_or_flat_ring():
    with pytest.raises(measure.MeasureError):
        timestep.preset(0.30, 5.1e9, 0.40, 4.9e9)
    with pytest.raises(measure.MeasureError):
        timestep.preset(0.30, 5.0e9, 0.30, 5.1e9)
    with pytest.raises(measure.MeasureError):
        timestep.preset(0.30, float("nan"), 0.40, 5.1e9)


# deck edits

DECK = "title\n.options method=trap rshunt=1e10\n.tran 1p 6.2e-09 0 4p\n.control\nrun\n.endc\n.end\n"


def test_step_and_options_replaced_once():
    text = timestep.with_options(timestep.with_step(DECK, "2p"), ".options chgtol=1e-18")
    assert ".tran 1p 6.2e-09 0 2p\n" in text
    assert ".options chgtol=1e-18\n" in text and "rshunt" not in text
    assert "run\nrusage all\n" in timestep.with_point_counts(text)


def test_deck_without_tran_or_options_fails():
    with pytest.raises(SimulationError):
        timestep.with_step(DECK.replace(".tran 1p 6.2e-09 0 4p\n", ""), "2p")
    with pytest.raises(SimulationError):
        timestep.with_options(DECK + ".options sparse\n", ".options chgtol=1e-18")
