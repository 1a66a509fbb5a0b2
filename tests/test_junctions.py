import re
from pathlib import Path

import pytest

import buffer
import loop
from pllbench import modelbench, netlist
from pllbench.spice import Corner

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = sorted((ROOT / "spice").glob("*.sp"))
DECKS = sorted((ROOT / "bench").glob("*.sp"))
DEVICE = re.compile(r"^N\w+\s.*\b[np]mos_\w+\s", re.M)

STACK = """* two stacks and an inverter
.subckt cell vdd vss a b out
Nupper out a mid vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Nlower mid b vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej=0 psej={3*fin_perimeter} pdej=0
Cw_mid mid vss {0.15f*wire_scale}
Np out a vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}
.ends cell
"""


def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n")
    return Corner("tt", 0.7, 25, header, tmp_path / "cells.spice", tmp_path, ROOT)


def test_fin_figures_follow_the_pitches():
    diffusion = 54e-9 - 20e-9
    assert netlist.FIN_AREA == pytest.approx(7e-9 * diffusion)
    assert netlist.FIN_PERIMETER == pytest.approx(2 * (7e-9 + diffusion))
    values = dict(word.split("=") for word in netlist.FIN_PARAMETERS.split()[1:])
    assert float(values["fin_area"]) == pytest.approx(netlist.FIN_AREA)
    assert float(values["fin_perimeter"]) == pytest.approx(netlist.FIN_PERIMETER)


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_every_netlist_states_the_fin_figures_once(path):
    assert path.read_text().splitlines().count(netlist.FIN_PARAMETERS) == 1


@pytest.mark.parametrize("path", NETLISTS + DECKS, ids=lambda path: path.name)
def test_every_device_line_carries_its_junctions(path):
    assert netlist.junction_problems(path.read_text(), path.name) == []


def test_the_netlists_and_decks_hold_devices():
    assert len(NETLISTS) == 9
    assert sum(len(DEVICE.findall(path.read_text())) for path in NETLISTS + DECKS) > 500


def test_generated_decks_carry_junctions(tmp_path):
    here = corner(tmp_path)
    decks = [loop.pump_offset_deck(here, 1, 0.015, 1, 8, 0.35), loop.core_lines("0 0 1n 0.7"),
             modelbench.bias_start_deck(here),
             buffer.buffer_deck(here, 1, 0.015, [0.0, 0.5e-9, 1e-9], [0.35, 0.7, 0.35], 2e-9)]
    for deck in decks:
        assert len(DEVICE.findall(deck)) >= 4
        assert netlist.junction_problems(deck) == []


def test_inverter_pair_has_full_junctions():
    text = netlist.inverter_pair("ref", "a", "b", "ref")
    assert "nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter}" in text
    assert netlist.junction_problems(text) == []


def test_a_stack_shares_its_inner_node_once():
    assert netlist.junction_problems(STACK) == []
    doubled = STACK.replace("adej=0 psej={3*fin_perimeter} pdej=0",
                            "adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}")
    assert [problem.split(": ")[1] for problem in netlist.junction_problems(doubled)] == [
        "adej={3*fin_area}, expected adej=0", "pdej={3*fin_perimeter}, expected pdej=0"]


@pytest.mark.parametrize("upper, lower", [(2, 5), (5, 2)])
def test_the_wider_device_carries_the_inner_node(upper, lower):
    text = (f"Nupper out a mid vss nmos_lvt l=20n nfin={upper}\n"
            f"Nlower mid b vss vss nmos_lvt l=20n nfin={lower}\n"
            "Vsupply vdd 0 0.7\n")
    written = netlist.with_junctions(text)
    assert netlist.junction_problems(written) == []
    wider, narrower = ("Nlower", "Nupper") if lower > upper else ("Nupper", "Nlower")
    lines = {line.split()[0]: line for line in written.splitlines()}
    side = {"Nupper": "asej", "Nlower": "adej"}
    assert f"{side[wider]}={{{max(upper, lower)}*fin_area}}" in lines[wider]
    assert f"{side[narrower]}=0 " in lines[narrower]


def test_nodes_that_are_no_stack_get_full_junctions():
    text = """.subckt cell vdd vss a b out mid
Nport out a mid vss nmos_lvt l=20n nfin=2
Nport_low mid b vss vss nmos_lvt l=20n nfin=2
Nmixed x a vss vss nmos_lvt l=20n nfin=2
Nmixed_p x a vdd vdd pmos_lvt l=20n nfin=2
Nresistor y a vss vss nmos_lvt l=20n nfin=2
Nresistor_top out b y vss nmos_lvt l=20n nfin=2
R y vss 1k
.ends cell
"""
    written = netlist.with_junctions(text)
    assert written.count("asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter}") == 6
    assert netlist.junction_problems(written) == []


def test_missing_wrong_or_garbled_terms_fail():
    line = "Nb4p out c3 vdd vdd pmos_lvt l=20n nfin=24 {} delvtrand=0"
    assert netlist.junction_problems(line.format("")) == ["netlist line 1 (Nb4p): no asej, adej, psej, pdej"]
    wrong = netlist.junction_terms(8)
    assert len(netlist.junction_problems(line.format(wrong))) == 4
    garbled = netlist.junction_terms(24).replace("{24*fin_area}", "5.7e-15", 1)
    assert netlist.junction_problems(line.format(garbled)) == [
        "netlist line 1 (Nb4p): asej=5.7e-15, expected asej={24*fin_area}"]
    assert netlist.junction_problems("Nb4p out c3 vdd vdd pmos_lvt l=20n") == ["netlist line 1 (Nb4p): no whole nfin"]


def test_writing_the_terms_twice_changes_nothing():
    text = (ROOT / "spice" / "outbuf.sp").read_text()
    assert netlist.with_junctions(text) == text
    bare = re.sub(r" (asej|adej|psej|pdej)=\S+", "", text)
    assert netlist.junction_problems(bare) and netlist.with_junctions(bare) == text
