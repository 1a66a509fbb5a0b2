"""Closed-loop figures, reference stimulus and transistor count, on signals with known answers."""
import numpy as np
import pytest

import loop
from pllbench import measure
from pllbench.loopfigures import loop_figures
from pllbench.netlist import transistor_count

VDD = 0.7
PERIOD = 4e-9


def clock(time_s, edges, width=2e-9, rise=20e-12):
    """Rail-to-rail clock with linear edges starting at each of edges."""
    level = np.zeros_like(time_s)
    for edge in edges:
        up = np.clip((time_s - edge) / rise, 0, 1)
        down = np.clip((time_s - edge - width) / rise, 0, 1)
        level += up - down
    return VDD * level


def table(fb_offsets, lock_from=0.0, current=-1e-3, cycles=30):
    step = 2e-12
    time_s = np.arange(0, (cycles + 0.75) * PERIOD, step)
    ref_edges = PERIOD * np.arange(1, cycles + 1)
    fb_edges = ref_edges + np.asarray(fb_offsets)
    return {
        "time": time_s,
        "v(ref)": clock(time_s, ref_edges),
        "v(fb)": clock(time_s, fb_edges),
        "v(lock)": np.where(time_s >= lock_from, VDD, 0.0),
        "i(vdd)": np.full_like(time_s, current),
    }


def test_locked_loop_with_known_offset():
    figures = loop_figures(table(np.full(30, 10e-12)), VDD, PERIOD)
    assert figures["locked"] == 1
    assert figures["static_phase_error"] == pytest.approx(10e-12, abs=0.2e-12)
    assert figures["power"] == pytest.approx(0.7e-3, rel=1e-6)


def test_early_feedback_gives_the_same_magnitude():
    figures = loop_figures(table(np.full(30, -10e-12)), VDD, PERIOD)
    assert figures["static_phase_error"] == pytest.approx(10e-12, abs=0.2e-12)


def test_one_late_edge_in_the_window_breaks_lock():
    offsets = np.full(30, 5e-12)
    offsets[25] = 40e-12
    figures = loop_figures(table(offsets), VDD, PERIOD)
    assert figures["locked"] == 0
    assert figures["worst_error"] == pytest.approx(40e-12, abs=0.2e-12)


def test_late_edge_before_the_window_is_ignored():
    offsets = np.full(30, 5e-12)
    offsets[5] = 300e-12
    assert loop_figures(table(offsets), VDD, PERIOD)["locked"] == 1


def test_lock_low_inside_the_window_breaks_lock():
    figures = loop_figures(table(np.zeros(30), lock_from=20 * PERIOD), VDD, PERIOD)
    assert figures["locked"] == 0
    assert figures["edges_within"]
    assert figures["lock_time"] == pytest.approx(20 * PERIOD, abs=3e-12)


def test_power_scales_with_current():
    figures = loop_figures(table(np.zeros(30), current=-2e-3), VDD, PERIOD)
    assert figures["power"] == pytest.approx(1.4e-3, rel=1e-6)


def test_missing_column_fails():
    data = table(np.zeros(30))
    del data["v(lock)"]
    with pytest.raises(measure.MeasureError):
        loop_figures(data, VDD, PERIOD)


def test_too_short_a_run_fails():
    with pytest.raises(measure.MeasureError):
        loop_figures(table(np.zeros(12), cycles=12), VDD, PERIOD)


def test_reference_step_moves_later_edges_only():
    text = loop.reference_pwl(6, PERIOD, VDD, step_cycle=4, step=100e-12)
    values = [float(word) for word in text.split()]
    times = np.array(values[0::2])
    levels = np.array(values[1::2])
    rising = times[1:][(levels[1:] > VDD / 2) & (levels[:-1] < VDD / 2)]
    gaps = np.diff(rising)
    assert gaps[:2] == pytest.approx([PERIOD, PERIOD], abs=1e-15)
    assert gaps[2] == pytest.approx(PERIOD + 100e-12, abs=1e-15)
    assert gaps[3:] == pytest.approx([PERIOD] * len(gaps[3:]), abs=1e-15)


def test_register_stimulus_bits(tmp_path):
    path = tmp_path / "registers.txt"
    names, done = loop.stimulus(path, [(3, 0b01100001)], PERIOD)
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    write = rows[2]
    state = dict(zip(names, (word[0] for word in write[1:])))
    assert float(write[0]) == pytest.approx(2.5 * PERIOD)
    assert state["reg_we"] == "1" and state["rst_n"] == "1"
    assert [state[f"reg_addr{i}"] for i in range(3)] == ["1", "1", "0"]
    assert [state[f"reg_wdata{i}"] for i in range(8)] == ["1", "0", "0", "0", "0", "1", "1", "0"]
    assert done == pytest.approx(3.5 * PERIOD)


NETLIST = """
.subckt leaf a b vss
Nfirst a b vss vss nmos_lvt l=20n nfin=2
Nsecond b a vss vss nmos_lvt l=20n nfin=2
Cw a vss 1f
.ends leaf
.subckt middle a vss
Xone a n1 vss leaf
Xtwo n1 a vss leaf
Nthird a n1 vss vss pmos_lvt l=20n
+ nfin=4
.ends middle
.subckt top a vss
Xm a vss middle
Xl a x vss leaf
.ends top
"""


def test_transistor_count_expands_instances():
    assert transistor_count(NETLIST, "leaf") == 2
    assert transistor_count(NETLIST, "middle") == 5
    assert transistor_count(NETLIST, "top") == 7


def test_transistor_count_unknown_subcircuit_fails():
    with pytest.raises(KeyError):
        transistor_count(NETLIST.replace("Xl a x vss leaf", "Xl a x vss missing"), "top")


def test_figures_read_plain_and_measure_lines():
    from pllbench.spice import figures
    log = "\n".join([
        "f_hz = 5.0E+09",
        "charge              =  4.01795e-16 from=  4.50000e-09 to=  1.25000e-08",
        "t_first             =  1.88215e-09",
        "i_up_a = ",
        "note: nothing = here",
        "f_hz = 5.1E+09",
    ])
    values = figures(log)
    assert values["f_hz"] == pytest.approx(5.1e9)
    assert values["charge"] == pytest.approx(4.01795e-16)
    assert values["t_first"] == pytest.approx(1.88215e-9)
    assert "i_up_a" not in values and "nothing" not in values


def test_seeded_header_replaces_the_seed(tmp_path):
    from pllbench.spice import Corner, SimulationError
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.pm\n.option seed=1 \n.temp 25\n")
    corner = Corner("tt", 0.7, 25, header, header, tmp_path, tmp_path)
    text = loop.seeded_header(corner, 7)
    assert ".option seed=7" in text and "seed=1" not in text
    header.write_text("* tt\n.temp 25\n")
    with pytest.raises(SimulationError):
        loop.seeded_header(corner, 7)
