import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "outbuf.sp"
FAULT = ROOT / "tests" / "faults" / "outbuf_last_pmos_narrow.patch"
DEVICE = re.compile(r"^(N\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\w+)\s.*\bnfin=(\d+)", re.I)


def devices(text):
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, _, model, fins = match.groups()
            found[name] = {"drain": drain, "gate": gate, "source": source, "model": model, "fins": int(fins)}
    return found


def pull_up(found, node):
    rows = [row for row in found.values() if row["drain"] == node and row["model"].startswith("pmos")]
    if len(rows) != 1:
        raise AssertionError(f"{len(rows)} pmos drive {node}")
    return rows[0]


def test_devices_are_read():
    found = devices("Nb4p out c3 vdd vdd pmos_lvt l=20n nfin=24 delvtrand=0\n* comment\nCc in xin 20f\n")
    assert found == {"Nb4p": {"drain": "out", "gate": "c3", "source": "vdd", "model": "pmos_lvt", "fins": 24}}
    with pytest.raises(AssertionError):
        pull_up(found, "c3")


def test_buffer_fault_applies():
    result = subprocess.run(["git", "apply", "--check", str(FAULT)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_buffer_fault_gives_the_last_pmos_the_fins_of_the_stage_before():
    text = FAULT.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    removed = [line[1:] for line in text.splitlines() if line.startswith("-N")]
    added = [line[1:] for line in text.splitlines() if line.startswith("+N")]
    assert len(removed) == 1 and len(added) == 1

    netlist = NETLIST.read_text()
    assert removed[0] in netlist.splitlines()
    found = devices(netlist)
    last = pull_up(found, "out")
    before = pull_up(found, last["gate"])
    assert devices(removed[0]) and list(devices(removed[0]).values())[0] == last
    narrowed = list(devices(added[0]).values())[0]
    assert narrowed == dict(last, fins=before["fins"])
    assert narrowed["fins"] < last["fins"]
