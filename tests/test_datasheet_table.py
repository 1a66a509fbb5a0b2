import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table as sheet  # noqa: E402

CASES = ROOT / "tests" / "cases"
SPE = {"name": "static_phase_error", "figure": "loop.static_phase_error_ps", "max": 25, "unit": "ps"}
PM = {"name": "phase_margin", "figure": "model.phase_margin_deg", "min": 55, "unit": "deg"}


def test_margin_of_max_and_min_rows():
    assert sheet.margin(SPE, 13.0) == pytest.approx(12.0)
    assert sheet.margin(SPE, 30.0) == pytest.approx(-5.0)
    assert sheet.margin(PM, 62.0) == pytest.approx(7.0)
    assert sheet.margin(PM, 50.0) == pytest.approx(-5.0)


def test_worst_in_both_orders():
    for points in ([("tt", 13.3), ("ff", 16.3)], [("ff", 16.3), ("tt", 13.3)]):
        assert sheet.worst(SPE, points) == ("ff", 16.3)
    for points in ([("tt", 62.7), ("ff", 54.0)], [("ff", 54.0), ("tt", 62.7)]):
        assert sheet.worst(PM, points) == ("ff", 54.0)


def test_table_from_values():
    values = sheet.read_values(CASES / "datasheet_values.csv")
    text = sheet.table([SPE, PM], values, {"phase_margin": "reason"}, "a test run")
    spe = next(line for line in text.splitlines() if line.startswith("static_phase_error"))
    assert "tt 13.3, ss 13.9, ff 16.3" in spe and "+8.7 ps (ff)" in spe and " met " in spe
    pm = next(line for line in text.splitlines() if line.startswith("phase_margin"))
    assert "-1 deg (ff)" in pm and "pending" in pm


def test_missed_row_not_on_the_list():
    values = sheet.read_values(CASES / "datasheet_values.csv")
    assert sheet.status(PM, values["phase_margin"], {}) == "missed"
    assert sheet.status(PM, [], {}) == "not measured"


def test_garbled_and_missing_inputs_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nphase_margin,tt,sixty,deg,configured\n")
    with pytest.raises(sheet.TableError):
        sheet.read_values(garbled)
    wrong = tmp_path / "other.csv"
    wrong.write_text("name,value\nphase_margin,60\n")
    with pytest.raises(sheet.TableError):
        sheet.read_values(wrong)
    with pytest.raises(OSError):
        sheet.read_values(tmp_path / "absent.csv")
    with pytest.raises(sheet.TableError):
        sheet.worst(PM, [])


def test_every_row_of_the_configuration_has_a_bench():
    rows = sheet.read_rows(ROOT / "signoff" / "pll.limits.toml", ROOT / "signoff" / "pll.toml")
    assert len(rows) >= 26
    for spec in rows:
        assert sheet.source(spec)
