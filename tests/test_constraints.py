# Setup and hold tests

import json
import math
import re
from pathlib import Path

import pytest

from thaw import profile, selection
from thaw.characterise import LEVEL_FRACTION
from thaw.checks.constraints import ConfirmationError, judge, misses
from thaw.constraints import short_of
from thaw.decks.access import ReadPort, Thresholds
from thaw.decks.confirmation import (EARLY_NS, FIRST_FALL_NS, SHORT_HIGH_NS, SHORT_LOW_NS, ConfirmationPlan,
                                     confirmation_deck)
from thaw.decks.constraint import (EDGE_NS, NEIGHBOUR_NS, PUSHOUT, STEPS, WIDE_NS, BisectionError, ConstraintPlan,
                                   constraint_deck, levels_of, passes, table_order, table_values)
from thaw.netlist.bench import BenchError, flop_bench, netlist_levels
from thaw.netlist.cut import Cut, CutDevice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "constraints"
EXAMPLE = ROOT / "missions" / "example.toml"
SUPPLY = 1.8
TEN_NINETY = Thresholds(50.0, 50.0, 50.0, 50.0, 10.0, 90.0, 10.0, 90.0)
GRID_NS = (0.005, 0.05, 0.4)
TABLES = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]


def printed(value: float) -> float:
    """A value as the session prints it, to six significant digits."""
    return float(f"{value:.5e}")


def plan_of(kind: str, edge: str, rows: int = 3, columns: int = 3) -> ConstraintPlan:
    return ConstraintPlan(kind, edge, levels_of(kind, edge)[1], tuple(table_order(rows, columns)), GRID_NS[:rows],
                          GRID_NS[:columns], SUPPLY)


def thresholds_of(kind: str) -> dict[str, float]:
    """A pass threshold per point, all different, each within the neighbour bracket of the points beside it."""
    base = 0.1234 if kind == "setup" else -0.0456
    return {f"p{row}{column}": base + 0.011 * row + 0.0037 * column for row in range(3) for column in range(3)}


def session(plan: ConstraintPlan, threshold_ns: dict[str, float], override: dict[str, float] | None = None):
    """What the deck's session prints on a flop that captures when the data's offset is at least the point's
    threshold, with any trial's level replaced from override."""
    override = override or {}
    half = plan.supply / 2
    measured, values = {}, {}

    def trial(label: str, offset: float, threshold: float) -> bool:
        measured[label] = offset
        captured = offset >= threshold * 1e-9
        level = plan.supply * (plan.captured if captured else 1 - plan.captured)
        level = measured[f"{label}_level"] = override.get(f"{label}_level", level)
        # the session's own test: gt half when the flop must capture 1, lt half when it must capture 0
        return level > half if plan.captured else level < half

    for point in plan.points:
        name = point.name
        if point.reference == name:
            delay = (0.15 + 0.01 * point.row) * 1e-9
            measured[f"{name}_reference_delay"] = delay
            measured[f"{name}_sample_time"] = printed(EDGE_NS * 1e-9 + PUSHOUT * delay)
        if point.neighbour is None:
            passing, failing = (printed(end * 1e-9) for end in WIDE_NS[plan.kind])
        else:
            base = values[point.neighbour]
            passing, failing = printed(base + NEIGHBOUR_NS * 1e-9), printed(base - NEIGHBOUR_NS * 1e-9)
        trial(f"{name}_pass_end", passing, threshold_ns[name])
        trial(f"{name}_fail_end", failing, threshold_ns[name])
        for step in range(STEPS):
            offset = printed((passing + failing) / 2)
            if trial(f"{name}_step{step}", offset, threshold_ns[name]):
                passing = offset
            else:
                failing = offset
        measured[f"{name}_value"] = values[name] = passing
    return measured


# bisection replay: every point ends on its last passing offset
@pytest.mark.parametrize("kind, edge", TABLES)
def test_replay_gives_the_last_passing_end_of_every_point(kind, edge):
    plan, thresholds = plan_of(kind, edge), thresholds_of(kind)
    measured = session(plan, thresholds)
    table = table_values(measured, plan, "constraint_x")
    print(f"{kind} {edge}: centre {table[1][1]:.5f} ns against a threshold of {thresholds['p11']:.5f} ns")
    for point in plan.points:
        value = table[point.row][point.column]
        width = WIDE_NS[kind][0] - WIDE_NS[kind][1] if point.neighbour is None else 2 * NEIGHBOUR_NS
        assert value == pytest.approx(measured[f"{point.name}_value"] * 1e9, rel=1e-12)
        assert thresholds[point.name] <= value <= thresholds[point.name] + width / 2 ** STEPS + 1e-9
    assert len({value for row in table for value in row}) == 9


# bracket ends of the first point, just inside and just outside
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_first_bracket_holds_just_inside_its_ends_only(kind):
    plan = plan_of(kind, "rise", 1, 1)
    pass_end, fail_end = WIDE_NS[kind]
    for inside in (pass_end - 1e-4, fail_end + 1e-4):
        table_values(session(plan, thresholds_of(kind) | {"p00": inside}), plan, "constraint_x")
    with pytest.raises(BisectionError, match=r"deck constraint_x: point p00: .* passing end \(0\.[56]000 ns\) fails"):
        table_values(session(plan, thresholds_of(kind) | {"p00": pass_end + 1e-4}), plan, "constraint_x")
    for outside in (fail_end, fail_end - 1e-4):
        with pytest.raises(BisectionError, match=r"deck constraint_x: point p00: .* failing end \(-0\.[56]000 ns\) "
                                                 "passes"):
            table_values(session(plan, thresholds_of(kind) | {"p00": outside}), plan, "constraint_x")


# neighbour bracket: plus and minus NEIGHBOUR_NS around the point before
def test_neighbour_bracket_holds_just_inside_its_ends_only():
    plan = plan_of("setup", "rise", 1, 2)
    first = session(plan, thresholds_of("setup"))["p00_value"] * 1e9
    for inside in (first + NEIGHBOUR_NS - 1e-4, first - NEIGHBOUR_NS + 1e-4):
        table_values(session(plan, thresholds_of("setup") | {"p01": inside}), plan, "constraint_x")
    with pytest.raises(BisectionError, match="deck constraint_x: point p01: .* passing end .* fails"):
        table_values(session(plan, thresholds_of("setup") | {"p01": first + NEIGHBOUR_NS + 1e-4}), plan, "constraint_x")
    with pytest.raises(BisectionError, match="deck constraint_x: point p01: .* failing end .* passes"):
        table_values(session(plan, thresholds_of("setup") | {"p01": first - NEIGHBOUR_NS - 1e-4}), plan, "constraint_x")

    # a bracket that is not the planned one
    measured = session(plan, thresholds_of("setup"))
    measured["p01_pass_end"] = printed((first + NEIGHBOUR_NS + 0.001) * 1e-9)
    with pytest.raises(BisectionError, match="point p01: bracket .* is not the one planned"):
        table_values(measured, plan, "constraint_x")


# a step off the midpoint, and a value other than the replay's
def test_step_off_the_midpoint_or_another_value_fails():
    plan = plan_of("setup", "rise")
    measured = session(plan, thresholds_of("setup"))
    measured["p10_step3"] *= 1 + 1e-4
    with pytest.raises(BisectionError, match="deck constraint_x: point p10: step 3 tried .* not the midpoint"):
        table_values(measured, plan, "constraint_x")

    measured = session(plan, thresholds_of("setup"))
    measured["p11_value"] *= 1 + 1e-4
    with pytest.raises(BisectionError, match="deck constraint_x: point p11: the session wrote .* where the replay"):
        table_values(measured, plan, "constraint_x")


# a missing measurement names its key
@pytest.mark.parametrize("key", ["p00_reference_delay", "p12_sample_time", "p01_fail_end", "p11_step9_level",
                                 "p21_step0", "p22_value"])
def test_missing_measurement_fails_naming_it(key):
    plan = plan_of("hold", "fall")
    measured = session(plan, thresholds_of("hold"))
    del measured[key]
    with pytest.raises(BisectionError, match=f"deck constraint_x: no {key} in the output"):
        table_values(measured, plan, "constraint_x")


# reference trial: a delay that is not positive or a sampling time past the transient
@pytest.mark.parametrize("delay", [0.0, -1e-12, 0.82e-9])
def test_reference_trial_out_of_range_fails(delay):
    plan = plan_of("setup", "fall")
    measured = session(plan, thresholds_of("setup"))
    measured["p00_reference_delay"] = delay
    measured["p00_sample_time"] = printed(EDGE_NS * 1e-9 + PUSHOUT * delay)
    with pytest.raises(BisectionError, match="point p00: (clock-to-output delay|sampling time)"):
        table_values(measured, plan, "constraint_x")


# a level exactly on the supply midpoint fails, for either captured level
@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "rise")])
def test_level_on_the_midpoint_fails_like_the_session(kind, edge):
    plan = plan_of(kind, edge)
    assert not passes(SUPPLY / 2, plan)
    assert passes(SUPPLY / 2 + 1e-6 if plan.captured else SUPPLY / 2 - 1e-6, plan)
    thresholds = thresholds_of(kind)
    plain = session(plan, thresholds)
    last = plan.points[-1].name
    step = next(step for step in range(STEPS) if passes(plain[f"{last}_step{step}_level"], plan))
    measured = session(plan, thresholds, {f"{last}_step{step}_level": SUPPLY / 2})
    table = table_values(measured, plan, "constraint_x")
    point = plan.points[-1]
    print(f"{kind} {edge} (captures {plan.captured}): {last} step {step} on the midpoint moves "
          f"{plain[f'{last}_value'] * 1e9:.5f} to {table[point.row][point.column]:.5f} ns")
    assert table[point.row][point.column] == pytest.approx(measured[f"{last}_value"] * 1e9, rel=1e-12)
    assert table[point.row][point.column] > plain[f"{last}_value"] * 1e9


# garbled level: not a number
@pytest.mark.parametrize("key", ["p01_fail_end_level", "p22_step9_level"])
def test_level_that_is_not_a_number_fails(key):
    plan = plan_of("setup", "rise")
    measured = session(plan, thresholds_of("setup"), {key: math.nan})
    with pytest.raises(BisectionError):
        table_values(measured, plan, "constraint_x")


# table order: a snake over the grid
@pytest.mark.parametrize("rows, columns", [(3, 3), (2, 3)])
def test_table_order_follows_a_neighbour_on_the_grid(rows, columns):
    order = table_order(rows, columns)
    by_name = {point.name: point for point in order}
    assert sorted((point.row, point.column) for point in order) == [(r, c) for r in range(rows) for c in range(columns)]
    assert order[0].neighbour is None and all(point.neighbour == before.name for before, point in zip(order, order[1:]))
    for point in order[1:]:
        neighbour = by_name[point.neighbour]
        assert abs(point.row - neighbour.row) + abs(point.column - neighbour.column) == 1
    for point in order:
        first = next(item for item in order if item.row == point.row)
        assert point.reference == first.name
    assert [point.reference for point in order if point.reference == point.name] == [
        f"p{row}{0 if row % 2 == 0 else columns - 1}" for row in range(rows)]


# levels of the four tables
def test_levels_of_every_table():
    assert [levels_of(kind, edge) for kind, edge in TABLES] == [(0, 1), (1, 0), (1, 0), (0, 1)]
    for kind, edge in [("removal", "rise"), ("setup", "high"), ("Setup", "rise")]:
        with pytest.raises(ValueError, match=f"no constraint table {kind} {edge}"):
            levels_of(kind, edge)


def confirmation_plan(kind: str = "setup", capture: bool = False) -> ConfirmationPlan:
    return ConfirmationPlan(kind, "rise", {"clk0": 0.2, "clk1": 0.25}, 1, 0.005, 0.005,
                            ports={"clk0": "dout0", "clk1": "dout1"},
                            expected={"dout0[0]": [1], "dout0[1]": [0], "dout1[0]": [0], "dout1[1]": [1]},
                            capture=capture)


def read_levels(right: bool, **changed: float) -> dict[str, float]:
    """Output levels of both ports, the right word or its complement."""
    plan = confirmation_plan()
    levels = {}
    for pin, (value,) in plan.expected.items():
        output, bit = pin[:-1].split("[")
        levels[f"level_{output}_{bit}_0"] = SUPPLY * (value if right else 1 - value)
    return levels | changed


def both(kind: str = "setup", written: dict | None = None, short: dict | None = None):
    plan = confirmation_plan(kind)
    return (judge(written or read_levels(True), plan, "written", SUPPLY, f"confirm_{kind}_written")
            + judge(short or read_levels(False), plan, "short", SUPPLY, f"confirm_{kind}_short"))


# confirmation: right word written, wrong word short
def test_right_word_written_and_wrong_word_short_miss_nothing():
    found = both()
    assert [(item.clock, item.condition, item.right_bits) for item in found] == [
        ("clk0", "written", 2), ("clk1", "written", 2), ("clk0", "short", 0), ("clk1", "short", 0)]
    assert misses(found) == []


# confirmation: one bit just past the 90 % and 10 % levels
@pytest.mark.parametrize("key, value", [("level_dout0_0", 1), ("level_dout1_0", 0)])
def test_one_bit_just_past_its_level_misses_the_written_read(key, value):
    limit = (1 - LEVEL_FRACTION) * SUPPLY if value else LEVEL_FRACTION * SUPPLY
    past, inside = (limit - 1e-6, limit + 1e-6) if value else (limit + 1e-6, limit - 1e-6)
    clock = "clk" + key[-3]
    missed = misses(both(written=read_levels(True, **{f"{key}_0": past})))
    assert [(item.clock, item.condition, item.right_bits) for item in missed] == [(clock, "written", 1)]
    print(missed[0].describe())
    assert misses(both(written=read_levels(True, **{f"{key}_0": inside}))) == []
    assert misses(both(written=read_levels(True, **{f"{key}_0": limit}))) != []


# confirmation: the short read gives the right word
def test_short_read_of_the_right_word_misses():
    missed = misses(both(short=read_levels(False, level_dout1_0_0=0.0, level_dout1_1_0=SUPPLY)))
    assert [(item.clock, item.condition) for item in missed] == [("clk1", "short")]
    assert "must not read the right word: MISSED" in missed[0].describe()


# confirmation classes in either order
def test_classes_in_either_order_give_the_same_misses():
    found = (both("setup", written=read_levels(True, level_dout0_1_0=SUPPLY))
             + both("hold", short=read_levels(True)))
    forward, backward = misses(found), misses(list(reversed(found)))
    assert len(forward) == 3
    assert sorted(forward, key=repr) == sorted(backward, key=repr)


# confirmation: a class that is not once written and once short
def test_class_without_both_conditions_fails():
    found = both()
    with pytest.raises(ConfirmationError, match=r"clk0 setup rise: confirmed under \['written'\]"):
        misses([item for item in found if not (item.clock == "clk0" and item.condition == "short")])
    with pytest.raises(ConfirmationError, match=r"clk1 setup rise: confirmed under \['short', 'written', 'written'\]"):
        misses(found + [found[1]])


# confirmation: a missing or unreadable level
@pytest.mark.parametrize("value", [None, "1.8", math.nan, True])
def test_missing_or_garbled_level_fails(value):
    plan = confirmation_plan()
    levels = read_levels(True)
    del levels["level_dout1_1_0"]
    with pytest.raises(ConfirmationError, match="deck confirm_x: no level_dout1_1_0 in the output"):
        judge(levels, plan, "written", SUPPLY, "confirm_x")
    with pytest.raises(ConfirmationError, match="deck confirm_x: level_dout1_1_0 is .*, not a level"):
        judge(levels | {"level_dout1_1_0": value}, plan, "written", SUPPLY, "confirm_x")
    with pytest.raises(ConfirmationError, match="deck confirm_x: no capture_clk0_delay in the output"):
        judge(read_levels(True), confirmation_plan(capture=True), "written", SUPPLY, "confirm_x")


# offset 30 % short of the written value
def test_short_of_moves_nearer_the_edge_or_past_it():
    assert short_of(0.25) == pytest.approx(0.175)
    assert short_of(-0.2) == pytest.approx(-0.26)


def fet(name: str, drain: str, gate: str, source: str, kind: str = "n", multiplier: float = 1.0) -> CutDevice:
    model, body = ("sky130_fd_pr__pfet_01v8", "vccd1") if kind == "p" else ("sky130_fd_pr__nfet_01v8", "vssd1")
    return CutDevice(name, model, (drain, gate, source, body), {"w": "0.42", "l": "0.15"}, multiplier, "kept")


def inverter(cell: str, a: str, y: str) -> list[CutDevice]:
    return [fet(f"{cell}/mp", y, a, "vccd1", "p"), fet(f"{cell}/mn", y, a, "vssd1")]


def nand(cell: str, a: str, b: str, y: str) -> list[CutDevice]:
    return [fet(f"{cell}/mp1", y, a, "vccd1", "p"), fet(f"{cell}/mp2", y, b, "vccd1", "p"),
            fet(f"{cell}/mn1", y, a, f"{cell}/x"), fet(f"{cell}/mn2", f"{cell}/x", b, "vssd1")]


def toy_cut(extra: list[CutDevice] = ()) -> Cut:
    """Clock pin through two inverters to a flop, three NAND loads on the clock net, an inverter on the flop
    output, and single gates on the loads' outputs."""
    devices = inverter("xinv1", "clk0", "clk_b") + inverter("xinv2", "clk_b", "clk_buf")
    devices += [fet("xflop/mp1", "xflop/n1", "addr0[0]", "vccd1", "p"),
                fet("xflop/mn1", "xflop/n1", "clk_buf", "vssd1"),
                fet("xflop/mp2", "a_q", "xflop/n1", "vccd1", "p"), fet("xflop/mn2", "a_q", "xflop/n1", "vssd1")]
    devices += nand("xload_a", "clk_buf", "en_a", "out_a") + nand("xload_b", "clk_buf", "en_b", "out_b")
    devices += nand("xload_c", "clk_buf", "en_c", "out_c") + inverter("xsense", "a_q", "dec_a")
    devices += [fet("xnext_a/mn", "xnext_a/y", "out_a", "vssd1"), fet("xnext_b/mn", "xnext_b/y", "out_b", "vssd1"),
                fet("xdec/mp", "xdec/y", "dec_a", "vccd1", "p")]
    devices += list(extra)
    initial = {"a_q": 0.0, "xflop/n1": 1.0, "out_b": 1.0, "en_a": 1.0}
    return Cut("toy", ["clk0", "addr0[0]", "csb0", "vccd1", "vssd1"], devices, initial, (0,), 2, 2, len(devices))


LEVELS = {"en_a": 1.0, "en_b": 1.0, "en_c": 0.0}


# flop bench: clock chain, merged loads, gate-only loads and ties
def test_flop_bench_of_a_toy_cut():
    bench = flop_bench(toy_cut(), "clk0", "addr0[0]", LEVELS)
    print(f"bench {bench.cut.cell}: {bench.counts}")
    assert (bench.flop, bench.clock_net, bench.output) == ("xflop", "clk_buf", "a_q")
    assert bench.counts == {"cells": 6, "clock_cells": 2, "load_cells": 4, "merged_cells": 3, "devices": 21,
                            "gate_loads": 3, "ties": 2}
    devices = {device.name: device for device in bench.cut.devices}
    assert not any(name.startswith("xload_b/") for name in devices)
    assert {name: devices[name].multiplier for name in devices if name.startswith("xload_")} == {
        "xload_a/mp1": 2, "xload_a/mp2": 2, "xload_a/mn1": 2, "xload_a/mn2": 2,
        "xload_c/mp1": 1, "xload_c/mp2": 1, "xload_c/mn1": 1, "xload_c/mn2": 1}
    assert all(devices[name].multiplier == 1 for name in devices if not name.startswith("xload_"))

    # gate-only loads sit on the kept copy's net with drain and source on the body
    assert devices["xnext_a/mn"].nodes == ("vssd1", "out_a", "vssd1", "vssd1")
    assert devices["xnext_b/mn"].nodes == ("vssd1", "out_a", "vssd1", "vssd1")
    assert devices["xdec/mp"].nodes == ("vccd1", "dec_a", "vccd1", "vccd1")
    assert devices["xsense/mn"].nodes == ("dec_a", "a_q", "vssd1", "vssd1")

    # the loads' other inputs are tied at their start levels
    assert bench.ties == {"en_a": 1.0, "en_c": 0.0}
    assert bench.cut.ports == ["clk0", "addr0[0]", "a_q", "en_a", "en_c", "vccd1", "vssd1"]
    # the flop's own nodes are left to the deck, which sets them per table
    assert bench.cut.initial == {}


# flop bench: a read net without a start level, a data pin on two cells
def test_flop_bench_refuses_an_unknown_level_or_a_second_data_cell():
    with pytest.raises(BenchError, match="net en_c, read by the bench of xflop, has no start level"):
        flop_bench(toy_cut(), "clk0", "addr0[0]", {"en_a": 1.0, "en_b": 1.0})
    with pytest.raises(BenchError, match=r"pin addr0\[0\] of toy drives 2 cells \(xflop, xother\)"):
        flop_bench(toy_cut([fet("xother/mn", "xother/y", "addr0[0]", "vssd1")]), "clk0", "addr0[0]", LEVELS)
    with pytest.raises(BenchError, match="cut toy has no pin clk9"):
        flop_bench(toy_cut(), "clk9", "addr0[0]", LEVELS)


# start levels of a written netlist
def test_netlist_levels_reads_ic_and_nodeset_as_fractions():
    assert netlist_levels(CASES / "levels.sp", SUPPLY) == {"xflop/q": 1.0, "en_c": 0.0, "xsense/n": 0.5}
    with pytest.raises(ValueError):
        netlist_levels(CASES / "garbled_level.sp", SUPPLY)


def render_constraint(kind: str, edge: str, related=(0.005, 0.4), constrained=(0.005, 0.05, 0.4)):
    return constraint_deck(cell="toy", corner="tt_025C_1v80", bench=flop_bench(toy_cut(), "clk0", "addr0[0]", LEVELS),
                           netlist=Path("bench.sp"), model_lines=["* models"], supply=SUPPLY, temperature=25.0,
                           thresholds=TEN_NINETY, kind=kind, edge=edge, related_ns=list(related),
                           constrained_ns=list(constrained))


# constraint deck: one transient per trial
@pytest.mark.parametrize("kind, edge", TABLES)
def test_constraint_deck_runs_one_transient_per_trial(kind, edge):
    text, plan = render_constraint(kind, edge)
    trials = len(re.findall(r"^tran ", text, re.MULTILINE))
    print(f"{kind} {edge}: {trials} transients for {len(plan.points)} points in {len(plan.related_ns)} rows")
    assert trials == len(plan.points) * (2 + STEPS) + len(plan.related_ns) == 6 * 12 + 2
    assert len(re.findall(r"_reference_delay trig", text)) == 2
    assert re.findall(r"^vtie_\d+ .*$", text, re.MULTILINE) == ["vtie_1 en_a 0 1.8", "vtie_2 en_c 0 0"]
    compare = "gt" if plan.captured else "lt"
    assert len(re.findall(rf"^if p\d\d_step\d_level {compare} \$half$", text, re.MULTILINE)) == 6 * STEPS


PORT = ReadPort("clk0", "addr0", 2, "dout0", 2, "csb0", "web0", (0,))


def render_confirmation(kind: str, edge: str, offset_ns: float, port: ReadPort = PORT):
    return confirmation_deck(cell="toy", corner="tt_025C_1v80", ports=["clk0", "addr0[0]", "addr0[1]"],
                             netlist=Path("cut.sp"), model_lines=["* models"], supply=SUPPLY, temperature=25.0,
                             thresholds=TEN_NINETY, kind=kind, edge=edge, offsets_ns={"clk0": offset_ns},
                             related_ns=0.005, constrained_ns=0.005, read_ports=[port],
                             loads_pf={"dout0[0]": 0.005, "dout0[1]": 0.005}, selected_rows=(0,), column_mux=2,
                             period_ns=10.0, low_ns=6.0, static_inputs={"csb0": 0.0}, flop_outputs={"clk0": "xflop/q"},
                             measure_tested=True)


def rising_edges(text: str, pin: str) -> int:
    source = "v" + pin.replace("[", "_").replace("]", "")
    line = next(line for line in text.splitlines() if line.startswith(f"{source} {pin} 0 pwl("))
    levels = [float(value) for value in re.findall(r"n (\S+)", line[line.index("(") + 1:-1])]
    return sum(1 for before, after in zip(levels, levels[1:]) if before == 0 and after == SUPPLY)


# confirmation deck: a pre-cycle only where the flop must hold 1
def test_confirmation_deck_captures_1_first_only_where_the_flop_holds_1():
    text, plan = render_confirmation("setup", "rise", 0.2)
    assert (plan.capture, plan.edge_ns, rising_edges(text, "clk0")) == (False, FIRST_FALL_NS + SHORT_LOW_NS, 1)
    assert "capture_clk0_delay" not in text and "tested_clk0_delay" in text
    text, plan = render_confirmation("setup", "fall", 0.2)
    assert plan.edge_ns == FIRST_FALL_NS + 2 * SHORT_LOW_NS + SHORT_HIGH_NS
    assert (plan.capture, rising_edges(text, "clk0"), rising_edges(text, "addr0[0]")) == (True, 2, 1)
    assert "capture_clk0_delay" in text
    print(f"setup fall: tested edge at {plan.edge_ns} ns after a pre-cycle that captures 1")


# confirmation deck: the data move must stay in the window around the tested edge
def test_confirmation_offset_outside_the_window_fails():
    ramp = TEN_NINETY.ramp_ns(0.005)
    tested = FIRST_FALL_NS + SHORT_LOW_NS
    early = tested - (FIRST_FALL_NS + EARLY_NS) - 1.5 * ramp
    late = ramp / 2 - (10.0 - 6.0)
    for inside in (early - 1e-4, late + 1e-4):
        render_confirmation("setup", "rise", inside)
    for outside in (early + 1e-4, late - 1e-4):
        with pytest.raises(ValueError, match=r"setup rise at .* ns moves addr0\[0\] outside the low phase"):
            render_confirmation("setup", "rise", outside)
    with pytest.raises(ValueError, match=r"addr0\[0\] is 1 in the cut's start state"):
        render_confirmation("setup", "rise", 0.2, ReadPort("clk0", "addr0", 2, "dout0", 2, "csb0", "web0", (1,)))


# selection: points whose setup and hold are characterised
def test_selection_constrains_the_ci_pair_or_every_point():
    mission = profile.read(EXAMPLE)
    sample = selection.select(mission, ci=True)
    assert sample.constrained == ("tt_085C_1v80", "85c_1v80_8y_d75")
    every = selection.select(mission, ci=False)
    assert every.constrained == tuple(every.names())
    assert selection.narrow(sample, mission, ["85c_1v80_8y_d50", "tt_085C_1v80"], ci=True).constrained == (
        "tt_085C_1v80",)
    assert selection.narrow(every, mission, ["25c_1v80_4y_d50"], ci=False).constrained == ("25c_1v80_4y_d50",)


# written constraints: each class's centre value is the one the timing cut confirmed
def test_written_constraints_are_the_confirmed_values():
    from types import SimpleNamespace

    from thaw.constraints import TABLES, TIMING_TYPES, Constraints, constraint_arcs

    data = json.loads((CASES / "confirmed_85c_1v80_8y_d75.json").read_text())
    found = Constraints(data["related_ns"], data["constrained_ns"])
    for key, values in data["tables_ns"].items():
        clock, kind, edge = key.split()
        found.tables[(clock, kind, edge)] = values
    timing = SimpleNamespace(ports=[SimpleNamespace(address="addr0", clock="clk0"),
                                    SimpleNamespace(address="addr1", clock="clk1")])
    arcs = {(arc.pin, arc.timing_type): arc for arc in constraint_arcs(timing, found)}
    row, column = found.centre()
    assert len(data["confirmations"]) == 8
    for item in data["confirmations"]:
        assert item["passed"], item
        pin = "addr" + item["clock"].removeprefix("clk")
        table = arcs[(pin, TIMING_TYPES[item["kind"]])].tables[TABLES[item["edge"]]]
        written = table.values[row][column]
        print(f"{pin} {TIMING_TYPES[item['kind']]} {TABLES[item['edge']]}: written {written:.5f} ns, "
              f"confirmed {item['offset_ns']:.5f} ns", flush=True)
        assert abs(written - item["offset_ns"]) < 1e-4, (
            f"{pin} {TIMING_TYPES[item['kind']]} {TABLES[item['edge']]} at the centre is {written:.5f} ns, but the "
            f"timing cut confirmed {item['offset_ns']:.5f} ns")


# trends: the change from the fresh point, in ps, for each table
def test_trends_give_the_change_from_the_fresh_point():
    from thaw.constraints import format_trends

    keys = [f"{clock} {kind} {edge}" for clock in ("clk0", "clk1") for kind in ("setup", "hold")
            for edge in ("rise", "fall")]
    fresh = {"centre_ns": {key: 0.1 + index / 100 for index, key in enumerate(keys)}}
    aged = {"centre_ns": {key: 0.1 + index / 100 + (0.0123 if index == 2 else -0.0005) for index, key in
                          enumerate(keys)}}
    text = format_trends([("tt_085C_1v80", "tt_085C_1v80", 0.0, None, fresh),
                          ("tt_085C_1v80", "85c_1v80_8y_d75", 8.0, 0.75, aged)])
    line = next(line for line in text.splitlines() if line.startswith("85c_1v80_8y_d75"))
    assert "(+12.3)" in line and line.count("(-0.5)") == 7
    fresh_line = next(line for line in text.splitlines() if line.startswith("tt_085C_1v80 "))
    assert "(" not in fresh_line


# trends without a fresh point say so
def test_trends_without_a_fresh_point_say_so():
    from thaw.constraints import format_trends

    keys = [f"{clock} {kind} {edge}" for clock in ("clk0", "clk1") for kind in ("setup", "hold")
            for edge in ("rise", "fall")]
    text = format_trends([("tt_085C_1v80", "85c_1v80_8y_d75", 8.0, 0.75, {"centre_ns": dict.fromkeys(keys, 0.2)})])
    assert "no fresh point" in text


# view of every point: a mixed set drops setup and hold from all of them
def test_every_point_view_drops_constraints_of_a_mixed_set():
    from thaw.constraints import has_constraints
    from thaw.flow import every_point_models
    from thaw.writers.liberty import Arc, MacroModel

    delay = Arc("dout0", "clk0", "falling_edge", "non_unate", {})
    setup = Arc("addr0", "clk0", "setup_rising", None, {})
    first = MacroModel("c", "a", "tt", 1.8, 85.0, arcs=[delay, setup])
    second = MacroModel("c", "b", "tt", 1.8, 85.0, arcs=[delay])
    for written in ({"a": first, "b": second}, {"b": second, "a": first}):
        models = every_point_models(written)
        assert not any(has_constraints(model) for model in models) and len(models) == 2
    assert every_point_models({"a": first}) == [first]
