"""Run store of the benches' ngspice runs, on a tiny RC deck and on keys of made-up decks."""
import json
import threading

import pytest

from pllbench import spice
from pllbench.spice import NotKept, SimulationError, run_deck, run_key

RC_DECK = """rc step
.include {values}
V1 in 0 PULSE(0 1 0.1n 1p 1p 10n 20n)
R1 in out {{r}}
C1 out 0 1p
.tran 5p 3n
.control
run
let sim_end = time[length(time)-1]
echo "sim_end = $&sim_end"
meas tran t_half when v(out)=0.5 rise=1
{extra}.endc
.end
"""


@pytest.fixture
def runs(tmp_path, monkeypatch):
    """Every ngspice batch run started, with the store in tmp_path."""
    monkeypatch.setenv("SPICE_RUN_STORE", str(tmp_path / "store"))
    monkeypatch.delenv("SPICE_REUSE", raising=False)
    started = []
    popen = spice.subprocess.Popen

    def counted(argv, *args, **kwargs):
        if "-b" in argv:
            started.append(kwargs.get("cwd"))
        return popen(argv, *args, **kwargs)

    monkeypatch.setattr(spice.subprocess, "Popen", counted)
    return started


def rc_deck(folder, r="1k", extra="", comment=""):
    values = folder / "values.spice"
    values.write_text(f"* RC values{comment}\n.param r={r}\n")
    return RC_DECK.format(values=values, extra=extra)


def test_same_deck_twice_runs_once(tmp_path, runs):
    first, _ = run_deck(rc_deck(tmp_path), tmp_path / "a", "rc")
    second, log_text = run_deck(rc_deck(tmp_path), tmp_path / "b", "rc")
    assert len(runs) == 1
    # 1 kohm into 1 pF reaches half way ln 2 tau after the step at 0.1 ns
    assert first["t_half"] == pytest.approx(0.1e-9 + 0.693e-9, rel=0.02)
    assert second["t_half"] == first["t_half"]
    assert second["_cpu_s"] == 0.0 and second["_reused_cpu_s"] == first["_cpu_s"] > 0
    assert first["_reused_cpu_s"] == 0.0
    assert (tmp_path / "b" / "rc.log").read_text() == log_text


def test_changed_include_reruns(tmp_path, runs):
    first, _ = run_deck(rc_deck(tmp_path), tmp_path / "a", "rc")
    second, _ = run_deck(rc_deck(tmp_path, r="2k"), tmp_path / "a", "rc")
    assert len(runs) == 2
    assert second["t_half"] - 0.1e-9 == pytest.approx(2 * (first["t_half"] - 0.1e-9), rel=0.01)


def test_comment_in_include_is_reused(tmp_path, runs):
    run_deck(rc_deck(tmp_path), tmp_path / "a", "rc")
    run_deck(rc_deck(tmp_path, comment=", second copy"), tmp_path / "a", "rc")
    assert len(runs) == 1


def test_reuse_off_runs_again(tmp_path, runs, monkeypatch):
    run_deck(rc_deck(tmp_path), tmp_path / "a", "rc")
    monkeypatch.setenv("SPICE_REUSE", "0")
    result, _ = run_deck(rc_deck(tmp_path), tmp_path / "a", "rc")
    assert len(runs) == 2 and result["_cpu_s"] > 0


@pytest.mark.parametrize("change", [("C1 out 0 1p", "C1 out 0 1p\nD1 out 0 nosuchmodel"),
                                    ('echo "sim_end = $&sim_end"', 'echo "sim_end = none"')])
def test_failed_run_is_not_kept(tmp_path, runs, change):
    # one deck names a missing model, the other never prints a number for sim_end
    deck = rc_deck(tmp_path).replace(*change)
    for _ in range(2):
        with pytest.raises(SimulationError):
            run_deck(deck, tmp_path / "a", "rc")
    assert len(runs) == 2
    assert not [path for path in (tmp_path / "store").iterdir() if not path.name.endswith(".lock")]


def entry(tmp_path):
    folders = [path for path in (tmp_path / "store").iterdir() if path.is_dir()]
    assert len(folders) == 1
    return folders[0]


@pytest.mark.parametrize("garble", ["figure", "truncated", "cpu", "check"])
def test_garbled_entry_is_rerun(tmp_path, runs, garble, capsys):
    first, _ = run_deck(rc_deck(tmp_path), tmp_path / "a", "rc")
    record_path = entry(tmp_path) / "run.json"
    text = record_path.read_text()
    record = json.loads(text)
    if garble == "figure":
        record["log"] = record["log"].replace("sim_end = ", "sim_end = 9")
        record_path.write_text(json.dumps(record))
    elif garble == "truncated":
        record_path.write_text(text[: len(text) // 2])
    elif garble == "cpu":
        record["cpu_s"] = -1.0
        record["check"] = spice._record_check(record)
        record_path.write_text(json.dumps(record))
    else:
        record["check"] = "0" * 64
        record_path.write_text(json.dumps(record))
    second, _ = run_deck(rc_deck(tmp_path), tmp_path / "a", "rc")
    assert len(runs) == 2
    assert second["t_half"] == first["t_half"] and second["_cpu_s"] > 0
    assert "dropped and rerun" in capsys.readouterr().err
    # the rerun is kept again, whole
    third, _ = run_deck(rc_deck(tmp_path), tmp_path / "a", "rc")
    assert len(runs) == 2 and third["_cpu_s"] == 0.0


def test_written_file_is_kept_and_restored(tmp_path, runs):
    deck = rc_deck(tmp_path, extra="set wr_singlescale\nwrdata out.txt v(out)\n")
    run_deck(deck, tmp_path / "a", "rc")
    written = (tmp_path / "a" / "out.txt").read_text()
    assert len(written.splitlines()) > 100
    run_deck(deck, tmp_path / "b", "rc")
    assert len(runs) == 1
    assert (tmp_path / "b" / "out.txt").read_text() == written


def test_changed_copy_of_a_written_file_is_rerun(tmp_path, runs):
    deck = rc_deck(tmp_path, extra="wrdata out.txt v(out)\n")
    run_deck(deck, tmp_path / "a", "rc")
    copy = next((entry(tmp_path) / "files").iterdir())
    copy.write_text("0 0\n")
    run_deck(deck, tmp_path / "b", "rc")
    assert len(runs) == 2
    assert (tmp_path / "b" / "out.txt").read_text() == (tmp_path / "a" / "out.txt").read_text()


def test_two_benches_at_once_run_once(tmp_path, runs):
    deck = rc_deck(tmp_path)
    barrier = threading.Barrier(2)
    results = {}

    def bench(name):
        barrier.wait()
        results[name] = run_deck(deck, tmp_path / name, "rc")[0]

    threads = [threading.Thread(target=bench, args=(name,)) for name in ("a", "b")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(runs) == 1
    assert results["a"]["t_half"] == results["b"]["t_half"]
    assert sorted(result["_cpu_s"] == 0.0 for result in results.values()) == [False, True]


# keys of made-up decks

CELLS = """* The cells of bench {bench}
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin={fins}
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends inv
.subckt chain a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y vdd vss inv
.ends chain
"""
SPARE = """.subckt spare a y vdd vss
Rs a y 1k
.ends spare
"""
DECK = """chain run
.include {header}
.include {cells}
Vdd vdd 0 {{vdd}}
Xc in out vdd 0 chain
.tran 1p 1n
.control
run
.endc
.end
"""


def made_up_key(folder, bench="model", point="ff", temp="125", fins=2, spare=False, order=1, deck=DECK):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* {point}\n.option seed=1 \n.temp {temp}\n.param vdd=0.735\n")
    blocks = [CELLS.format(bench=bench, fins=fins)] + [SPARE] * spare
    (folder / "cells.spice").write_text("".join(blocks[::order]))
    return run_key(deck.format(header=folder / "header.spice", cells=folder / "cells.spice"), folder)[0]


def test_key_leaves_out_comments_and_the_temperature_format(tmp_path):
    assert (made_up_key(tmp_path / "a") == made_up_key(tmp_path / "b", bench="loop", point="ff temp=125.0",
                                                        temp="125.0"))


def test_key_follows_the_temperature(tmp_path):
    assert made_up_key(tmp_path / "a") != made_up_key(tmp_path / "b", temp="25")


def test_key_leaves_out_a_cell_that_no_instance_reaches(tmp_path):
    plain = made_up_key(tmp_path / "a")
    assert made_up_key(tmp_path / "b", spare=True) == plain
    assert made_up_key(tmp_path / "c", spare=True, order=-1) == plain


def test_key_follows_a_cell_reached_through_another(tmp_path):
    assert made_up_key(tmp_path / "a") != made_up_key(tmp_path / "b", fins=4)


def test_key_keeps_every_cell_of_a_name_defined_twice(tmp_path):
    twice = DECK.replace(".end\n", "") + SPARE + SPARE + ".end\n"
    assert made_up_key(tmp_path / "a", deck=twice) != made_up_key(tmp_path / "b", deck=twice, spare=True)


def test_instance_names():
    assert spice._instance_of("Xa n1 n2 inv") == "inv"
    assert spice._instance_of("Xa n1 n2 INV w=2 l = 3") == "inv"
    assert spice._instance_of("Xa n1 n2 inv params: w=2") == "inv"


COSIM_DECK = """cosim run
Actrl [a] source
.model source d_source(input_file="{stimulus}")
Alogic [a] [b] logic
.model logic d_cosim(simulation="{library}" delay=5e-12)
.tran 1p 1n
.control
run
.endc
.end
"""


def cosim_key(folder, stimulus, library):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.txt").write_text(stimulus)
    (folder / "logic.so").write_bytes(library)
    return run_key(COSIM_DECK.format(stimulus=folder / "stimulus.txt", library=folder / "logic.so"), folder)[0]


def test_key_follows_the_d_source_file_and_the_cosim_library(tmp_path):
    plain = cosim_key(tmp_path / "a", "0 0s\n", b"\x7fELF1")
    assert cosim_key(tmp_path / "b", "0 0s\n", b"\x7fELF1") == plain
    assert cosim_key(tmp_path / "c", "0 1s\n", b"\x7fELF1") != plain
    assert cosim_key(tmp_path / "d", "0 0s\n", b"\x7fELF2") != plain


def test_key_fails_on_a_missing_include(tmp_path):
    with pytest.raises(NotKept):
        run_key(DECK.format(header=tmp_path / "none.spice", cells=tmp_path / "none.spice"), tmp_path)


@pytest.mark.parametrize("line", ["shell touch made.txt", "print v(out) > out.txt", "wrdata {folder}/out.txt v(out)",
                                  "wrdata ../out.txt v(out)", "write"])
def test_deck_that_writes_elsewhere_is_not_kept(tmp_path, line):
    with pytest.raises(NotKept):
        run_key(rc_deck(tmp_path, extra=line.format(folder=tmp_path.resolve()) + "\n"), tmp_path)


def test_written_files_are_named(tmp_path):
    _, outputs = run_key(rc_deck(tmp_path, extra="wrdata out.txt v(out)\nwrite all.raw\nif 1 > 0\nend\n"), tmp_path)
    assert outputs == ["out.txt", "all.raw"]


def test_key_follows_the_spiceinit_and_the_ngspice_version(tmp_path, monkeypatch):
    deck = rc_deck(tmp_path)
    plain = run_key(deck, tmp_path)[0]
    init = spice.spiceinit()
    monkeypatch.setattr(spice, "spiceinit", lambda: init.replace("numdgt=15", "numdgt=10"))
    assert run_key(deck, tmp_path)[0] != plain
    monkeypatch.setattr(spice, "spiceinit", lambda: init)
    monkeypatch.setitem(spice._version, "text", "ngspice-46")
    assert run_key(deck, tmp_path)[0] != plain
