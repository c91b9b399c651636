# ngspice runner tests

import json
import math
import re

import pytest

from thaw import sim
from thaw.sim import SimulationError, cache_key, expand_includes, run_deck, run_decks

RC_DECK = """rc step
v1 in 0 pulse(0 1 1n 1p 1p 100n 200n)
r1 in out {r}
{capacitor}
.tran 1p 10n
.measure tran tdel trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.end
"""


def rc_deck(r="1k", capacitor="c1 out 0 1p"):
    return RC_DECK.format(r=r, capacitor=capacitor)


def cache_files(cache_dir):
    return sorted(cache_dir.glob("*.json")) if cache_dir.exists() else []


def run_folders(workdir):
    return sorted(path.parent for path in workdir.glob("*/deck.sp"))


def test_rc_delay_matches_hand_value(tmp_path):
    print("RC step: 50% delay against R*C*ln2")
    result = run_deck(rc_deck(), "rc", tmp_path / "work", None)
    expected = 1e3 * 1e-12 * math.log(2)
    print(f"measured {result['tdel']:.4e} s, hand {expected:.4e} s")
    assert result["tdel"] == pytest.approx(expected, rel=0.01)


def test_control_block_figures(tmp_path):
    print("figures from meas and echo in a .control block")
    deck = """control figures
v1 in 0 pulse(0 1 1n 1p 1p 100n 200n)
r1 in out 1k
c1 out 0 1p
.tran 1p 10n
.control
run
meas tran vmax max v(out)
let half = vmax/2
echo half = $&half
.endc
.end
"""
    result = run_deck(deck, "control", tmp_path / "work", None)
    print(result)
    assert result["vmax"] == pytest.approx(1.0, rel=1e-3)
    assert result["half"] == pytest.approx(result["vmax"] / 2, rel=1e-4)


def test_failed_measure_raises(tmp_path):
    print("measure that never triggers must fail and name the deck")
    deck = rc_deck().replace(".end\n", ".measure tran never when v(out)=2\n.end\n")
    with pytest.raises(SimulationError) as caught:
        run_deck(deck, "rc_never", tmp_path / "work", tmp_path / "cache")
    print(caught.value)
    assert "rc_never" in str(caught.value)
    assert "never" in str(caught.value)
    assert cache_files(tmp_path / "cache") == []


@pytest.mark.parametrize("line", ["x1 in out nosuch", "r2 in out"])
def test_syntax_error_raises(tmp_path, line):
    print(f"deck with the bad line '{line}' must fail")
    deck = rc_deck().replace(".tran", f"{line}\n.tran")
    with pytest.raises(SimulationError) as caught:
        run_deck(deck, "bad_line", tmp_path / "work", tmp_path / "cache")
    print(caught.value)
    assert "bad_line" in str(caught.value)
    assert cache_files(tmp_path / "cache") == []


def test_no_measurement_raises(tmp_path):
    print("deck without any measurement must fail")
    deck = rc_deck().replace(".measure", "* .measure").replace(".end\n", ".control\nrun\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="no measurement"):
        run_deck(deck, "silent", tmp_path / "work", None)


@pytest.mark.parametrize("cached", [True, False])
def test_missing_include_raises(tmp_path, cached):
    print(f"missing include, cache {'on' if cached else 'off'}")
    deck = rc_deck(capacitor=f".include {tmp_path / 'absent.inc'}")
    cache_dir = tmp_path / "cache" if cached else None
    with pytest.raises(SimulationError) as caught:
        run_deck(deck, "no_include", tmp_path / "work", cache_dir)
    print(caught.value)
    assert "no_include" in str(caught.value)
    assert cache_files(tmp_path / "cache") == []


def test_same_deck_hits_cache(tmp_path):
    print("same deck twice: second run comes from the cache")
    work, cache = tmp_path / "work", tmp_path / "cache"
    first = run_deck(rc_deck(), "rc", work, cache)
    second = run_deck(rc_deck(), "rc", work, cache)
    assert first == second
    assert len(cache_files(cache)) == 1
    assert len(run_folders(work)) == 1


def test_included_file_change_misses_cache(tmp_path):
    print("changing an included capacitor reruns ngspice")
    work, cache = tmp_path / "work", tmp_path / "cache"
    part = tmp_path / "load.inc"
    part.write_text("c1 out 0 1p\n")
    deck = rc_deck(capacitor=f'.INCLUDE "{part}"')
    before = run_deck(deck, "rc_inc", work, cache)

    part.write_text("c1 out 0 2p\n")
    after = run_deck(deck, "rc_inc", work, cache)
    print(f"delay {before['tdel']:.4e} s then {after['tdel']:.4e} s")
    assert after["tdel"] == pytest.approx(2 * before["tdel"], rel=0.01)
    assert len(cache_files(cache)) == 2
    assert len(run_folders(work)) == 2


def test_nested_include_change_misses_cache(tmp_path):
    print("changing a file included by an included file reruns ngspice")
    work, cache = tmp_path / "work", tmp_path / "cache"
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "outer.inc").write_text("* outer\n.inc inner.inc\n")
    inner = tmp_path / "lib" / "inner.inc"
    inner.write_text("c1 out 0 1p\n")
    deck = rc_deck(capacitor=f".include {tmp_path / 'lib' / 'outer.inc'}")
    before = run_deck(deck, "rc_nested", work, cache)

    inner.write_text("c1 out 0 3p\n")
    after = run_deck(deck, "rc_nested", work, cache)
    print(f"delay {before['tdel']:.4e} s then {after['tdel']:.4e} s")
    assert after["tdel"] == pytest.approx(3 * before["tdel"], rel=0.01)
    assert len(cache_files(cache)) == 2


def test_version_changes_key(tmp_path, monkeypatch):
    print("another ngspice version gives another key")
    key = cache_key(rc_deck(), tmp_path)
    monkeypatch.setattr(sim, "ngspice_version", lambda: "ngspice-0 : other")
    assert cache_key(rc_deck(), tmp_path) != key


def test_garbled_cache_raises(tmp_path):
    print("a garbled cache file must fail, not rerun or return nothing")
    cache = tmp_path / "cache"
    cache.mkdir()
    (cache / f"{cache_key(rc_deck(), tmp_path)}.json").write_text('{"measures": ')
    with pytest.raises(SimulationError, match="garbled"):
        run_deck(rc_deck(), "rc", tmp_path / "work", cache)


def test_expand_lib_section(tmp_path):
    print(".lib FILE SECTION expands only that section, recursively")
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "fast.spice").write_text("* fast body\n")
    (tmp_path / "models" / "corners.lib").write_text(
        "* corners\n.lib slow\n* slow body\n.endl slow\n"
        ".LIB fast\n.include 'fast.spice'\n.endl fast\n")
    text = expand_includes(".lib models/corners.lib FAST\nr1 a 0 1\n", tmp_path)
    print(text)
    assert "* fast body" in text
    assert "slow body" not in text
    assert "r1 a 0 1" in text

    with pytest.raises(SimulationError, match="no section typical"):
        expand_includes(".lib models/corners.lib typical\n", tmp_path)


def test_include_loop_raises(tmp_path):
    print("a file that includes itself through another must fail")
    (tmp_path / "a.inc").write_text(".include b.inc\n")
    (tmp_path / "b.inc").write_text(".include a.inc\n")
    with pytest.raises(SimulationError, match="include loop"):
        expand_includes(".include a.inc\n", tmp_path)


def test_output_parsing():
    print("name = value lines are taken, banner and statistics are not")
    stdout = """Circuit: probe
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 10014
tdel                =  6.931423e-10 targ=  1.693642e-09 trig=  1.000500e-09
Total analysis time (seconds) = 0.0477
Stack = 0 bytes.
"""
    result, problems = sim.check_output(stdout, "")
    assert result == {"tdel": 6.931423e-10}
    assert problems == []

    result, problems = sim.check_output(stdout + "old_style = failed\n", "")
    assert problems == ["old_style = failed"]

    result, problems = sim.check_output(stdout + "tdel = 7e-10\n", "")
    assert len(problems) == 1


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    print("no ngspice on PATH must fail")
    monkeypatch.setenv("PATH", str(tmp_path))
    sim.ngspice_version.cache_clear()
    try:
        with pytest.raises(SimulationError, match="not on PATH"):
            sim.ngspice_version()
        with pytest.raises(SimulationError, match="not on PATH"):
            run_deck(rc_deck(), "rc", tmp_path / "work", None)
    finally:
        sim.ngspice_version.cache_clear()


def test_run_decks_keeps_order(tmp_path):
    print("three decks on two workers come back in input order")
    resistances = [3, 1, 2]
    decks = [(f"rc_{r}k", rc_deck(r=f"{r}k")) for r in resistances]
    results = run_decks(decks, tmp_path / "work", tmp_path / "cache", jobs=2)
    delays = [result["tdel"] for result in results]
    print(delays)
    for r, delay in zip(resistances, delays):
        assert delay == pytest.approx(r * 1e3 * 1e-12 * math.log(2), rel=0.01)
    assert len(run_folders(tmp_path / "work")) == 3


@pytest.mark.parametrize("order", [("bad_a", "bad_b"), ("bad_b", "bad_a")])
def test_run_decks_raises_first_failure(tmp_path, order):
    print(f"good deck then {order[0]} and {order[1]}: the first failure is named")
    bad = rc_deck().replace(".end\n", ".measure tran never when v(out)=2\n.end\n")
    decks = [("good", rc_deck()), (order[0], bad), (order[1], bad.replace("rc step", "rc other"))]
    with pytest.raises(SimulationError) as caught:
        run_decks(decks, tmp_path / "work", tmp_path / "cache", jobs=2)
    print(caught.value)
    assert f"deck {order[0]} " in str(caught.value)
    assert len(cache_files(tmp_path / "cache")) <= 1


@pytest.mark.parametrize("order", [("bad", "good"), ("good", "bad")])
def test_run_decks_keeps_going_with_each_failure_in_its_place(tmp_path, order):
    print(f"keep_going with {order[0]} then {order[1]}: every deck runs and the failure stands in its slot")
    bad = rc_deck().replace(".end\n", ".measure tran never when v(out)=2\n.end\n")
    texts = {"good": rc_deck(), "bad": bad}
    decks = [(name, texts[name]) for name in order] + [("last", rc_deck(r="2k"))]
    results = run_decks(decks, tmp_path / "work", tmp_path / "cache", jobs=2, keep_going=True)
    failed = order.index("bad")
    assert isinstance(results[failed], SimulationError) and "deck bad " in str(results[failed])
    assert results[1 - failed]["tdel"] > 0 and results[2]["tdel"] > results[1 - failed]["tdel"]
    assert len(cache_files(tmp_path / "cache")) == 2


def test_cache_entry_records_deck(tmp_path):
    print("a cache entry names its deck and ngspice version")
    run_deck(rc_deck(), "rc", tmp_path / "work", tmp_path / "cache")
    entry = json.loads(cache_files(tmp_path / "cache")[0].read_text())
    assert entry["deck"] == "rc"
    assert entry["ngspice"] == sim.ngspice_version()
    assert set(entry["measures"]) == {"tdel"}


def test_operating_point_outcome():
    print("check_output: homotopy warnings pass only when the pseudo-transient operating point converges")
    steps = "Warning: singular matrix:  check node n1\nWarning: True gmin stepping failed\nWarning: source stepping failed\n"
    _, problems = sim.check_output("tdel = 7e-10\n", steps + "Note: Transient op finished successfully\n")
    assert problems == []
    _, problems = sim.check_output("tdel = 7e-10\n", steps)
    assert problems == ["the operating point did not converge"]


def test_run_decks_reports_each_deck(tmp_path, capsys):
    print("three decks: a line for each with its run time and the count left, then the cache hits")
    decks = [(f"rc_{r}k", rc_deck(r=f"{r}k")) for r in (1, 2, 3)]
    run_decks(decks, tmp_path / "work", tmp_path / "cache", jobs=2)
    first = capsys.readouterr().out
    done = [line for line in first.splitlines() if " done in " in line]
    assert len(done) == 3
    assert {line.split()[1] for line in done} == {"rc_1k", "rc_2k", "rc_3k"}
    assert sorted(int(line.split(", ")[1].split()[0]) for line in done) == [0, 1, 2]
    assert all(re.search(r"done in \d+\.\d s, \d of 3 left$", line) for line in done)

    run_decks(decks, tmp_path / "work", tmp_path / "cache", jobs=2)
    again = capsys.readouterr().out
    assert len([line for line in again.splitlines() if "done from cache" in line]) == 3
