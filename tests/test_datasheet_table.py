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


def test_readme_cell_is_the_worst_of_its_corner_in_both_orders():
    for points in ([("ss temp=-40", 58.1), ("ss temp=125", 56.2), ("tt", 62.0)],
                   [("ss temp=125", 56.2), ("ss temp=-40", 58.1), ("tt", 62.0)]):
        assert sheet.corner_cell(PM, points, "ss") == "56.2 (temp=125)"
        assert sheet.corner_cell(PM, points, "tt") == "62"
        assert sheet.corner_cell(PM, points, "ff") == "--"
    for points in ([("ff temp=-40", 13.0), ("ff temp=125", 16.3)], [("ff temp=125", 16.3), ("ff temp=-40", 13.0)]):
        assert sheet.corner_cell(SPE, points, "ff") == "16.3 (temp=125)"


def test_readme_table_replaces_only_its_block():
    values = {"static_phase_error": [("tt", 13.3), ("ss", 13.9), ("ff", 16.3)]}
    stretch = dict(PM, name="jitter_stretch", stretch=True)
    block = sheet.readme_table([SPE, stretch], values, {}, "a test run")
    assert "| static_phase_error | ≤ 25 ps | 13.3 | 13.9 | 16.3 | met |" in block
    assert "jitter_stretch" not in block
    readme = f"# title\n\nbefore\n{sheet.README_BEGIN}\nold table\n{sheet.README_END}\nafter\n"
    updated = sheet.replace_block(readme, block)
    assert updated.startswith("# title\n\nbefore\n") and updated.endswith("\nafter\n")
    assert "old table" not in updated and "13.9" in updated


def test_readme_without_markers_fails():
    with pytest.raises(sheet.TableError):
        sheet.replace_block("# title\nno markers\n", "block")
    swapped = f"{sheet.README_END}\n{sheet.README_BEGIN}\n"
    with pytest.raises(sheet.TableError):
        sheet.replace_block(swapped, "block")


def test_row_with_both_bounds_takes_the_nearer():
    band = {"name": "bandwidth_passive_low_ss", "figure": "model.bandwidth_mhz", "min": 6, "max": 15, "unit": "MHz"}
    assert sheet.margin(band, 6.5) == pytest.approx(0.5)
    assert sheet.margin(band, 14.0) == pytest.approx(1.0)
    assert sheet.margin(band, 16.0) == pytest.approx(-1.0)
    assert sheet.limit_text(band) == "6 to 15 MHz"
    for points in ([("ss", 6.5), ("ff", 14.0)], [("ff", 14.0), ("ss", 6.5)]):
        assert sheet.worst(band, points) == ("ss", 6.5)


def test_loop_figures_name_their_run():
    assert sheet.source({"name": "power", "figure": "loop.power_mw"}) == "loop bench, held run, schematic"
    assert "settling" in sheet.source({"name": "model_peak", "figure": "loop.peak_error_pct"})
    assert sheet.source({"name": "duty_low", "figure": "buffer.duty_min_pct"}) == "buffer bench, schematic"
