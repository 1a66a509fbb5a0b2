import csv
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import transfer
from model.timeloop import LoopParameters

CROSSINGS = ROOT / "tests" / "cases" / "passive_crossings_loop.csv"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# kept above the 55 deg limit, and the bandwidth limits
MARGIN_DEG = 58
BANDWIDTH_MHZ = (6, 15)


def spice_number(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def filter_values(deck):
    """Nominal R, C1 and C2 of the filter, from lines such as `C1 c1top c1bot {11p*cap_scale}`."""
    values = {}
    for name, scale in (("Rz", "res_scale"), ("C1", "cap_scale"), ("C2", "cap_scale")):
        found = re.findall(rf"^{name}\s+\S+\s+\S+\s+\{{(\S+)\*{scale}\}}\s*$", deck, flags=re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one {name} line scaled by {scale}, found {len(found)}")
        values[name] = spice_number(found[0])
    return values["Rz"], values["C1"], values["C2"]


def crossings():
    lines = [line for line in CROSSINGS.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    assert len(rows) == 4
    return [{key: value if key == "corner" else float(value) for key, value in row.items()} for row in rows]


def parameters(row, r, c1, c2):
    return LoopParameters(kvco_hz_per_v=row["kvco_ghz_per_v"] * 1e9, icp_a=row["icp_ua"] * 1e-6, r=r, c1=c1, c2=c2,
                          r_hold=row["r_hold_ohm"])


def test_spice_numbers():
    assert spice_number("11.5k") == pytest.approx(11.5e3)
    assert spice_number("0.5625p") == pytest.approx(0.5625e-12)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    for garbled in ("", "11x", "k11", "1.2.3p"):
        with pytest.raises(ValueError):
            spice_number(garbled)


def test_filter_lines_missing_or_doubled_fail():
    deck = "Rz a b {11k*res_scale}\nC1 b c {9p*cap_scale}\nC2 a 0 {0.5p*cap_scale}\n"
    assert filter_values(deck) == pytest.approx((11e3, 9e-12, 0.5e-12))
    with pytest.raises(ValueError):
        filter_values(deck.replace("C2 a 0 {0.5p*cap_scale}\n", ""))
    with pytest.raises(ValueError):
        filter_values(deck + "C2 a 0 {5p*cap_scale}\n")
    with pytest.raises(ValueError):
        filter_values(deck.replace("{9p*cap_scale}", "{9p*res_scale}"))


def test_recorded_crossings_reproduce_their_figures():
    for row in crossings():
        loop = parameters(row, row["r_kohm"] * 1e3, row["c1_pf"] * 1e-12, row["c2_pf"] * 1e-12)
        assert transfer.phase_margin_deg(loop) == pytest.approx(row["phase_margin_deg"], abs=0.01)
        assert transfer.bandwidth_hz(loop) / 1e6 == pytest.approx(row["bandwidth_mhz"], abs=0.01)


def test_filter_deck_holds_margin_at_the_crossings():
    r, c1, c2 = filter_values((ROOT / "spice" / "lpf.sp").read_text())
    for row in crossings():
        loop = parameters(row, r * row["res_scale"], c1 * row["cap_scale"], c2 * row["cap_scale"])
        where = f"{row['corner']} {row['temp']:g} C, R and C x{row['res_scale']}"
        assert transfer.phase_margin_deg(loop) >= MARGIN_DEG, where
        assert BANDWIDTH_MHZ[0] <= transfer.bandwidth_hz(loop) / 1e6 <= BANDWIDTH_MHZ[1], where


def test_former_filter_misses_the_margin_at_the_slow_crossing():
    # C1 9p, C2 0.5625p, R 11k gave 54.90 deg at ss 125 C in the design review's run
    slow_hot = [row for row in crossings() if row["corner"] == "ss" and row["temp"] == 125][0]
    loop = parameters(slow_hot, 11e3 * 0.8, 9e-12 * 0.8, 0.5625e-12 * 0.8)
    assert transfer.phase_margin_deg(loop) == pytest.approx(54.90, abs=0.02)
