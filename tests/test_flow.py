"""Flow bench: STA, route and cell reports with known figures, the worst corner, and broken reports."""
import shutil
from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def corner_figures(setup_ns, hold_ns, derate_pct=5.0):
    return {"setup_ns": setup_ns, "hold_ns": hold_ns, "derate_pct": derate_pct, "power_mw": 0.1}


# STA report of one corner

def test_sta_report_gives_its_slacks_in_ns_and_its_power_in_mw():
    figures = flow.read_sta_report(case("sta_slow.rpt"), "slow")
    assert figures["setup_ns"] == pytest.approx(0.011749)
    assert figures["hold_ns"] == pytest.approx(0.062345)
    assert figures["derate_pct"] == 5
    assert figures["power_mw"] == pytest.approx(0.078180)


def test_sta_report_in_ns_gives_the_same_slacks():
    text = case("sta_slow.rpt").replace("time_unit ps", "time_unit ns")
    text = text.replace("worst slack max 11.749", "worst slack max 0.011749")
    text = text.replace("worst slack min 62.345", "worst slack min 0.062345")
    figures = flow.read_sta_report(text, "slow")
    assert figures["setup_ns"] == pytest.approx(0.011749)
    assert figures["hold_ns"] == pytest.approx(0.062345)


def test_negative_slack_keeps_its_sign():
    text = case("sta_slow.rpt").replace("worst slack max 11.749", "worst slack max -105.504")
    assert flow.read_sta_report(text, "slow")["setup_ns"] == pytest.approx(-0.105504)


@pytest.mark.parametrize("old, new", [
    ("sta finished", ""),
    ("worst slack max 11.749\n", ""),
    ("worst slack min 62.345", "worst slack min nan-ish"),
    ("worst slack max 11.749", "worst slack max 11.749\nworst slack max 20.000"),
    ("time_unit ps", "time_unit fs"),
    ("time_unit ps\n", ""),
    ("derate_pct 5\n", ""),
    ("corner slow", "corner fast"),
    ("Total                5.1515e-05", "Sum                  5.1515e-05"),
])
def test_garbled_sta_report_fails(old, new):
    text = case("sta_slow.rpt")
    assert old in text
    with pytest.raises(flow.ReportError):
        flow.read_sta_report(text.replace(old, new), "slow")


def test_unclocked_registers_fail():
    text = case("sta_slow.rpt").replace("Group   ", "Warning: There are 34 unclocked register/latch pins.\nGroup   ", 1)
    with pytest.raises(flow.ReportError, match="unclocked"):
        flow.read_sta_report(text, "slow")


def test_unconstrained_endpoint_outside_the_synchronisers_fails():
    text = case("sta_slow.rpt").replace("There are 3 unconstrained", "There are 4 unconstrained")
    text = text.replace("  sleep_meta$_DFF_PN0_/D", "  sleep_meta$_DFF_PN0_/D\n  fb_count[0]$_DFFE_PN0P_/D")
    with pytest.raises(flow.ReportError, match="fb_count"):
        flow.read_sta_report(text, "slow")


def test_short_list_of_unconstrained_endpoints_fails():
    text = case("sta_slow.rpt").replace("There are 3 unconstrained", "There are 5 unconstrained")
    with pytest.raises(flow.ReportError):
        flow.read_sta_report(text, "slow")


# worst of the corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_is_taken_over_both_corners_in_either_order(order):
    values = {"slow": corner_figures(-0.030, 0.060), "fast": corner_figures(0.270, 0.025)}
    worst = flow.worst_of({name: values[name] for name in order})
    assert worst["setup_slack_ns"] == pytest.approx(-0.030)
    assert worst["hold_slack_ns"] == pytest.approx(0.025)
    assert worst["derate_pct"] == 5


def test_corners_with_different_derates_fail():
    with pytest.raises(flow.ReportError):
        flow.worst_of({"slow": corner_figures(0.1, 0.1, 5.0), "fast": corner_figures(0.1, 0.1, 0.0)})


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_of({})


# route log

def test_route_violations_come_from_the_last_pass():
    assert flow.read_route_log(case("route.log")) == 0


def test_route_violations_add_drc_and_antenna_nets():
    text = case("route.log").replace("Number of violations = 0.", "Number of violations = 3.")
    text = text[::-1].replace(".snoitaloiv ten 0 dnuoF", ".snoitaloiv ten 2 dnuoF", 1)[::-1]
    assert flow.read_route_log(text) == 5


@pytest.mark.parametrize("old", ["[INFO DRT-0198] Complete detail routing.", "[INFO DRT-0199]", "[INFO ANT-0002]"])
def test_incomplete_route_log_fails(old):
    text = "\n".join(line for line in case("route.log").splitlines() if old not in line)
    with pytest.raises(flow.ReportError):
        flow.read_route_log(text)


# cell usage

def test_cell_usage_leaves_out_fill_and_tap_cells():
    count, area = flow.read_cell_usage(case("final_report.log"))
    assert count == 2817 - 1598 - 128
    assert area == pytest.approx(304.20 - 162.89 - 3.73)


@pytest.mark.parametrize("old, new", [("  Total ", "  Sum "), ("Cell type report:", "Cell report:"),
                                      ("Inverter                                 87", "Inverter  eighty-seven")])
def test_garbled_cell_usage_fails(old, new):
    with pytest.raises(flow.ReportError):
        flow.read_cell_usage(case("final_report.log").replace(old, new))


# whole run folder

def run_folder(tmp_path):
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for corner in flow.CORNERS:
        shutil.copy(CASES / f"sta_{corner}.rpt", reports / f"7_sta_{corner}.rpt")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "final_report.log", logs / "6_report.log")
    return reports, logs


def test_run_folder_gives_every_figure(tmp_path):
    run_folder(tmp_path)
    _, figures = flow.read_flow(tmp_path)
    assert figures["setup_slack_ns"] == pytest.approx(0.011749)
    assert figures["hold_slack_ns"] == pytest.approx(0.028699)
    assert figures["route_violations"] == 0
    assert figures["derate_pct"] == 5
    assert figures["cell_count"] == 1091
    assert figures["power_fast_mw"] > figures["power_slow_mw"]


@pytest.mark.parametrize("missing", ["reports/7_sta_fast.rpt", "logs/5_2_route.log", "logs/6_report.log"])
def test_missing_report_fails(tmp_path, missing):
    reports, logs = run_folder(tmp_path)
    folder, name = missing.split("/")
    ((reports if folder == "reports" else logs) / name).unlink()
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read_flow(tmp_path)
