# Setup sweep against the bisection

import json
import math
import re
import time
from pathlib import Path

import pytest

from thaw import liberty, models, profile, sim
from thaw.characterise import LARGER
from thaw.constraints import TABLES, TIMING_TYPES, grid_of
from thaw.decks.confirmation import BIT
from thaw.decks.constraint import EDGE_NS, NEIGHBOUR_NS, PUSHOUT, STEPS, STOP_NS, levels_of, table_order
from thaw.decks.sweep import (COARSE_STEP_NS, COARSE_TRIALS, FINE_STEP_NS, FINE_TRIALS, WINDOW_NS, SweepError,
                              SweepPlan, coarse_offsets, sweep_deck, sweep_value)
from thaw.macro import TimingCut, cut_of, default_macro
from thaw.netlist import bench as benches

from test_constraints import LEVELS, SUPPLY, TEN_NINETY, printed, toy_cut

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "example"
CELL = "sky130_sram_1kbyte_1rw1r_32x256_8"
AGED = profile.Corner("85c_1v80_8y_d75", "tt", 85.0, 1.8)
TABLES_OF = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]
# The sweep lands within one fine step above the pass threshold, the bisection of a point bracketed
# around its neighbour within its last bracket above it.
BOUND_NS = FINE_STEP_NS + 2 * NEIGHBOUR_NS / 2 ** STEPS


def plan_of(kind: str = "setup", edge: str = "rise") -> SweepPlan:
    return SweepPlan(kind, edge, levels_of(kind, edge)[1], SUPPLY, 1, 1, 0.005, 0.005, 0.04, coarse_offsets(),
                     FINE_STEP_NS, FINE_TRIALS)


def session(plan: SweepPlan, threshold_ns: float, override: dict[str, float] | None = None,
            reversed_edge: bool = False) -> dict[str, float]:
    """What the deck's session prints on a flop that captures when the data's offset is at least the threshold
    (at most, with reversed_edge), with any trial's level replaced from override."""
    override = override or {}
    half = plan.supply / 2
    threshold = printed(threshold_ns * 1e-9)
    delay = 0.4657887e-9
    measured = {"reference_delay": delay, "sample_time": printed(EDGE_NS * 1e-9 + PUSHOUT * delay)}

    def trial(label: str, offset: float) -> bool:
        measured[label] = offset
        capture = offset <= threshold if reversed_edge else offset >= threshold
        level = plan.supply * (plan.captured if capture else 1 - plan.captured)
        level = measured[f"{label}_level"] = override.get(f"{label}_level", level)
        # the session's own test: gt half when the flop must capture 1, lt half when it must capture 0
        return level > half if plan.captured else level < half

    # run the coarse sweep, keeping the last failing offset before the first passing one
    fail_end, last, previous = None, True, None
    for index, offset_ns in enumerate(plan.coarse_ns):
        offset = printed(offset_ns * 1e-9)
        passed = trial(f"coarse{index}", offset)
        if passed and not last and fail_end is None:
            fail_end = previous
        last, previous = passed, offset
    if fail_end is None:
        fail_end = printed(plan.coarse_ns[0] * 1e-9)

    # run the fine sweep
    measured["fine_fail_end"] = fail_end
    for index in range(plan.fine_trials):
        trial(f"fine{index}", printed(fail_end + index * plan.fine_step_ns * 1e-9))
    return measured


# sweep window and steps
def test_fine_sweep_spans_one_coarse_step_and_the_coarse_sweep_the_window():
    offsets = coarse_offsets()
    assert len(offsets) == COARSE_TRIALS == 101
    assert (offsets[0], offsets[-1]) == WINDOW_NS == (-0.5, 0.5)
    steps = [after - before for before, after in zip(offsets, offsets[1:])]
    assert steps == pytest.approx([COARSE_STEP_NS] * (COARSE_TRIALS - 1), abs=1e-12)
    assert (FINE_TRIALS - 1) * FINE_STEP_NS == pytest.approx(COARSE_STEP_NS, abs=1e-12)


# first passing fine offset, at and just past the grid
@pytest.mark.parametrize("kind, edge", TABLES_OF)
@pytest.mark.parametrize("threshold_ns, expected_ns", [
    (-0.29537, -0.2950),  # between fine offsets
    (-0.2955, -0.2955),  # on a fine offset
    (-0.29, -0.29),  # on a coarse offset: the fine sweep's last trial
    (-0.2999, -0.2995),  # just past a coarse offset: the fine sweep's second trial
    (-0.4999, -0.4995),  # just inside the window's failing end
    (0.5, 0.5),  # on the window's passing end
])
def test_sweep_gives_the_first_passing_fine_offset(kind, edge, threshold_ns, expected_ns):
    plan = plan_of(kind, edge)
    value = sweep_value(session(plan, threshold_ns), plan, "sweep_x")
    print(f"{kind} {edge}: threshold {threshold_ns:.5f} ns, sweep {value:.5f} ns", flush=True)
    assert value == pytest.approx(expected_ns, abs=1e-9)


# no crossing in the window
@pytest.mark.parametrize("threshold_ns, outcome", [(-0.5, "passes"), (0.5001, "fails"), (2.0, "fails")])
def test_sweep_without_a_crossing_fails(threshold_ns, outcome):
    with pytest.raises(SweepError, match=f"deck sweep_x: the coarse sweep {outcome} at every offset from -0.5000 "
                                         "to 0.5000 ns and never turns from failing to passing"):
        sweep_value(session(plan_of(), threshold_ns), plan_of(), "sweep_x")


# two crossings, a dip either side of the crossing, and a sweep that turns the wrong way
@pytest.mark.parametrize("override, times", [
    ({"coarse40_level": 0.0}, 3),  # -0.1 ns fails after the crossing at -0.29 ns
    ({"coarse5_level": SUPPLY}, 3),  # -0.45 ns passes before it
    ({"coarse5_level": SUPPLY, "coarse6_level": SUPPLY, "coarse40_level": 0.0}, 5),
    ({"coarse0_level": SUPPLY}, 2),  # the window's failing end passes
])
def test_coarse_sweep_with_more_than_one_crossing_fails(override, times):
    with pytest.raises(SweepError, match=f"deck sweep_x: the coarse sweep changes between failing and passing "
                                         f"{times} times"):
        sweep_value(session(plan_of(), -0.29537, override), plan_of(), "sweep_x")


def test_sweep_that_turns_from_passing_to_failing_fails():
    with pytest.raises(SweepError, match=r"deck sweep_x: the coarse sweep changes between failing and passing 1 "
                                         r"times \(at -0.2900 ns\), not once from failing to passing"):
        sweep_value(session(plan_of(), -0.29537, reversed_edge=True), plan_of(), "sweep_x")


@pytest.mark.parametrize("key, level, times", [
    ("fine3_level", SUPPLY, 3),
    ("fine15_level", 0.0, 3),
    ("fine0_level", SUPPLY, 2),  # the coarse sweep's last failing offset passes when tried again
    ("fine20_level", 0.0, 2),  # its first passing offset fails
])
def test_fine_sweep_with_more_than_one_crossing_fails(key, level, times):
    # the threshold falls between fine trials 9 and 10
    with pytest.raises(SweepError, match=f"deck sweep_x: the fine sweep changes between failing and passing "
                                         f"{times} times"):
        sweep_value(session(plan_of(), -0.29537, {key: level}), plan_of(), "sweep_x")


# a level on the midpoint fails, as in the session
@pytest.mark.parametrize("kind, edge", TABLES_OF)
def test_level_on_the_midpoint_fails_like_the_session(kind, edge):
    plan = plan_of(kind, edge)
    measured = session(plan, -0.2950, {"fine10_level": SUPPLY / 2})
    assert sweep_value(measured, plan, "sweep_x") == pytest.approx(-0.2945, abs=1e-9)


# missing or garbled trials
@pytest.mark.parametrize("key", ["reference_delay", "sample_time", "coarse0", "coarse57_level", "coarse100_level",
                                 "fine_fail_end", "fine3", "fine20_level"])
def test_missing_trial_fails_naming_it(key):
    measured = session(plan_of(), -0.29537)
    del measured[key]
    with pytest.raises(SweepError, match=f"deck sweep_x: no {key} in the output"):
        sweep_value(measured, plan_of(), "sweep_x")


@pytest.mark.parametrize("key", ["reference_delay", "coarse12_level", "coarse21", "fine7_level", "fine_fail_end"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_garbled_level_or_offset_fails(key, value):
    measured = session(plan_of(), -0.29537)
    measured[key] = value
    with pytest.raises(SweepError, match=f"deck sweep_x: {key} is {value!r}, no number"):
        sweep_value(measured, plan_of(), "sweep_x")


# trials off the plan
@pytest.mark.parametrize("key, message", [
    ("coarse30", "coarse trial 30 tried"),
    ("fine4", "fine trial 4 tried"),
    ("fine_fail_end", "the fine sweep starts at"),
])
def test_trial_off_the_plan_fails(key, message):
    measured = session(plan_of(), -0.29537)
    measured[key] += 1e-12
    with pytest.raises(SweepError, match=f"deck sweep_x: {message}"):
        sweep_value(measured, plan_of(), "sweep_x")


# sampling time from the reference trial, just inside and just past its limits
def test_sampling_time_out_of_range_fails():
    plan = plan_of()
    late = (STOP_NS - EDGE_NS) / PUSHOUT * 1e-9
    for delay, good in [(0.0, False), (-1e-12, False), (1e-15, True), (late * 0.9999, True), (late * 1.0001, False)]:
        measured = session(plan, -0.29537)
        measured["reference_delay"] = delay
        measured["sample_time"] = EDGE_NS * 1e-9 + PUSHOUT * delay
        if good:
            assert sweep_value(measured, plan, "sweep_x") == pytest.approx(-0.2950, abs=1e-9)
        else:
            with pytest.raises(SweepError, match="deck sweep_x: (clock-to-output delay|sampling time)"):
                sweep_value(measured, plan, "sweep_x")
    measured = session(plan, -0.29537)
    measured["sample_time"] *= 1.0001
    with pytest.raises(SweepError, match="does not follow from the reference delay"):
        sweep_value(measured, plan, "sweep_x")


def render_sweep(kind: str, edge: str, row: int = 1, column: int = 1):
    bench = benches.flop_bench(toy_cut(), "clk0", "addr0[0]", LEVELS)
    return sweep_deck(cell="toy", corner="tt_025C_1v80", bench=bench,
                      netlist=Path("bench.sp"), model_lines=["* models"], supply=SUPPLY, temperature=25.0,
                      thresholds=TEN_NINETY, kind=kind, edge=edge, related_ns=[0.005, 0.05, 0.4],
                      constrained_ns=[0.01, 0.1, 0.3], row=row, column=column)


# sweep deck: one transient per trial, one name per trial
@pytest.mark.parametrize("kind, edge", TABLES_OF)
def test_sweep_deck_runs_one_transient_per_trial(kind, edge):
    text, plan = render_sweep(kind, edge)
    trials = len(re.findall(r"^tran ", text, re.MULTILINE))
    measures = re.findall(r"^meas tran (\S+)", text, re.MULTILINE)
    echoes = re.findall(r'^echo "(\w+) = ', text, re.MULTILINE)
    print(f"{kind} {edge}: {trials} transients, {len(measures)} measures", flush=True)
    assert trials == 1 + COARSE_TRIALS + FINE_TRIALS == 123
    assert len(set(measures + echoes)) == len(measures + echoes) == 2 * trials + 1
    compare = "gt" if plan.captured else "lt"
    assert len(re.findall(rf"^if coarse\d+_level {compare} \$half$", text, re.MULTILINE)) == COARSE_TRIALS
    assert re.findall(r"^vtie_\d+ .*$", text, re.MULTILINE) == ["vtie_1 en_a 0 1.8", "vtie_2 en_c 0 0"]

    # the reference trial takes the data transition of the row's first point in the bisection order
    assert {point.name: point for point in table_order(3, 3)}["p11"].reference == "p12"
    assert plan.reference_constrained_ns == 0.3
    ramps = re.findall(r"^set ramp = (\S+)$", text, re.MULTILINE)
    assert [float(ramp) for ramp in ramps] == pytest.approx([0.3e-9 / 0.8, 0.1e-9 / 0.8])
    assert ("let width" in text) == (kind == "hold")


def test_sweep_deck_refuses_a_point_off_the_table():
    with pytest.raises(ValueError, match=r"no point \(1, 3\) in a 3 by 3 table"):
        render_sweep("setup", "rise", 1, 3)
    with pytest.raises(ValueError, match="no constraint table setup middle"):
        render_sweep("setup", "middle")


# sweep on the CI build's bench against its written Liberty
@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    bench_file = BUILD / "bench" / AGED.name / f"{CELL}_bench_addr0_{BIT}.sp"
    written_file = BUILD / "liberty" / f"{CELL}_{AGED.name}.lib"
    window_file = BUILD / "cut" / AGED.name / LARGER / f"{CELL}.sp"
    summary_file = BUILD / "report" / "summary.json"
    missing = [str(path) for path in (bench_file, written_file, window_file, summary_file) if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; build the CI sample first (python3 -m thaw run --ci)")

    # rebuild port 0's bench from the cut and the window netlist's levels, as the run did
    print(f"sweep {AGED.name}: cutting the macro", flush=True)
    macro = default_macro(CELL)
    shipped = liberty.read_shipped(macro.liberty)
    timing = TimingCut(macro, shipped, cut_of(macro, shipped))
    port = timing.ports[0]
    levels = {pin: float(level) for pin, level in timing.start.items()}
    levels |= benches.netlist_levels(window_file, AGED.supply)
    bench = benches.flop_bench(timing.cut, port.clock, f"{port.address}[{BIT}]", levels)

    # check it against the bench the run wrote and reported
    facts = json.loads(summary_file.read_text())["corners"][AGED.name]["constraints"]["benches"][port.clock]
    assert (facts["data"], facts["flop"], facts["output"]) == (bench.data, bench.flop, bench.output)
    assert Path(facts["netlist"]) == bench_file.resolve()
    assert {key: facts[key] for key in bench.counts} == bench.counts
    header = [line.split() for line in bench_file.read_text().splitlines() if line.lower().startswith(".subckt")]
    assert header == [[".subckt", bench.cut.cell, *bench.cut.ports]]

    # read the written setup tables, on the shipped template's grid
    written = liberty.read_shipped(written_file)
    assert (written.header.nom_voltage, written.header.nom_temperature) == (AGED.supply, AGED.temperature)
    group = written.cell.timing(port.address, port.clock, TIMING_TYPES["setup"])
    assert group is not None, f"{written_file} has no {TIMING_TYPES['setup']} of {port.address} to {port.clock}"
    related, constrained = grid_of(timing)
    row, column = len(related) // 2, len(constrained) // 2
    assert (related[row], constrained[column]) == (0.005, 0.005)
    tables = {edge: group.tables[TABLES[edge]] for edge in ("rise", "fall")}
    for table in tables.values():
        assert list(table.index_1) == related and list(table.index_2) == constrained

    # sweep the centre point
    text, plan = sweep_deck(cell=macro.name, corner=AGED.name, bench=bench, netlist=bench_file.resolve(),
                            model_lines=models.section_lines(AGED.process), supply=AGED.supply,
                            temperature=AGED.temperature, thresholds=timing.thresholds, kind="setup", edge="rise",
                            related_ns=related, constrained_ns=constrained, row=row, column=column)
    name = f"sweep_{AGED.name}_{port.address}_setup_rise"
    print(f"sweep {AGED.name}: {name}, {COARSE_TRIALS} coarse and {FINE_TRIALS} fine trials", flush=True)
    started = time.monotonic()
    measured = sim.run_deck(text, name, tmp_path_factory.mktemp("work"), None)
    elapsed = time.monotonic() - started
    value = sweep_value(measured, plan, name)
    print(f"sweep {AGED.name}: {value:.6f} ns in {elapsed:.1f} s", flush=True)
    reference = json.loads(summary_file.read_text())["corners"][AGED.name]["constraints"]["bench_reference_ns"]
    return {"value": value, "rise": float(tables["rise"].values[row][column]),
            "fall": float(tables["fall"].values[row][column]), "delay": measured["reference_delay"] * 1e9,
            "written_delay": reference[f"{port.clock} setup rise"][row]}


def test_sweep_samples_where_the_bisection_did(swept):
    # The summary gives the bisection's reference delay to six decimals in ns.
    print(f"reference delay: sweep {swept['delay']:.7f} ns, bisection {swept['written_delay']:.6f} ns", flush=True)
    assert abs(swept["delay"] - swept["written_delay"]) <= 0.5e-6 + 1e-12


def test_sweep_agrees_with_the_written_setup(swept):
    # the centre is bracketed around its neighbour, as BOUND_NS takes it
    assert {point.name: point for point in table_order(3, 3)}["p11"].neighbour is not None
    difference = swept["value"] - swept["rise"]
    print(f"setup rise at the centre: sweep {swept['value']:.6f} ns, written {swept['rise']:.6f} ns, "
          f"difference {difference * 1e3:.4f} ps, bound {BOUND_NS * 1e3:.4f} ps", flush=True)
    assert abs(difference) <= BOUND_NS


def test_bound_catches_a_doubled_value(swept):
    difference = swept["value"] - 2 * swept["rise"]
    print(f"doubled written value {2 * swept['rise']:.6f} ns, difference {difference * 1e3:.4f} ps", flush=True)
    assert abs(difference) > BOUND_NS


def test_bound_catches_the_other_edge(swept):
    difference = swept["value"] - swept["fall"]
    print(f"written setup fall {swept['fall']:.6f} ns, difference {difference * 1e3:.4f} ps", flush=True)
    assert abs(difference) > BOUND_NS
