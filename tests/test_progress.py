"""Progress lines of long runs, read from ngspice's decks and logs."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import progress  # noqa: E402


def test_spice_numbers_keep_their_scale():
    assert progress.spice_number("4p") == pytest.approx(4e-12)
    assert progress.spice_number("5.61e-07") == pytest.approx(5.61e-7)
    assert progress.spice_number("2n") == pytest.approx(2e-9)
    assert progress.spice_number("1ns") == pytest.approx(1e-9)
    with pytest.raises(ValueError):
        progress.spice_number("late")


def test_stop_time_is_the_second_field_of_tran():
    deck = "title\n.options method=trap\n.tran 1p 5.610000e-07 0 4p uic\n.end\n"
    assert progress.stop_time(deck) == pytest.approx(5.61e-7)
    with pytest.raises(ValueError):
        progress.stop_time("title\n.op\n.end\n")


def test_simulated_time_is_the_last_reference_value():
    tail = " Reference value :  1.20000e-09\r Reference value :  2.40000e-09\r"
    assert progress.simulated_time(tail) == pytest.approx(2.4e-9)
    with pytest.raises(ValueError):
        progress.simulated_time("Circuit: title\n")


def write_run(folder, name, stop, log_text, age_s=0.0):
    (folder / f"{name}.sp").write_text(f"t\n.tran 1p {stop} 0 4p\n.end\n")
    log = folder / f"{name}.log"
    log.write_text(log_text)
    when = os.path.getmtime(log) - age_s
    os.utime(log, (when, when))


def test_progress_lines_report_running_decks_only(tmp_path):
    corner = tmp_path / "loop" / "tt"
    corner.mkdir(parents=True)
    write_run(corner, "loop", "400n", " Reference value :  1.00000e-07\r")
    write_run(corner, "start", "40n", " Reference value :  4.00000e-08\r\nsim_end = 4e-08\n")
    write_run(corner, "pump", "12n", " Reference value :  3.00000e-09\r", age_s=600)
    (corner / "orphan.log").write_text(" Reference value :  1e-9\r")
    (corner / "filter_ac.sp").write_text("t\n.ac dec 10 1k 1g\n.end\n")
    (corner / "filter_ac.log").write_text("Circuit: t\n")
    since = os.path.getmtime(corner / "loop.log") - 60
    lines = progress.progress_lines(tmp_path, since)
    assert lines == ["loop/tt/loop: 100.00 of 400.00 ns (25 %)"]


def test_progress_lines_say_when_a_log_has_no_time_yet(tmp_path):
    write_run(tmp_path, "loop", "400n", "Circuit: goulockringpll closed loop\n")
    lines = progress.progress_lines(tmp_path, 0)
    assert lines == ["loop: no reference value in the log yet"]


def test_main_returns_the_command_exit_code(tmp_path):
    assert progress.main(["--folder", str(tmp_path), "--", sys.executable, "-c", "raise SystemExit(3)"]) == 3
    with pytest.raises(SystemExit):
        progress.main(["--folder", str(tmp_path)])
