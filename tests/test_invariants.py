# Shift invariants

import pytest

from thaw.ageing import Shift
from thaw.checks import invariants
from thaw.profile import Corner, Point, point_name
from thaw.writers.liberty import Arc, MacroModel, Table

CORNER = "tt_085C_1v80"
MODEL = "thaw_pfet_01v8__w0p55_l0p15_nf1"


def shift(years, duty, value, model=MODEL):
    name = "85c_1v80_0y" if duty is None else f"85c_1v80_{years:g}y_d{duty * 100:g}"
    return Shift(name, CORNER, years, duty, model, 0.6, 3e-3, value)


def series(d75=(0.30, 0.35, 0.42), d50=(0.22, 0.27, 0.32)):
    rows = [shift(0, None, 0.0)]
    for duty, values in ((0.75, d75), (0.50, d50)):
        rows += [shift(years, duty, value) for years, value in zip((2, 4, 8), values)]
    return rows


def test_a_good_set_passes_in_any_order():
    rows = series()
    assert invariants.check_shifts(rows) == len(rows)
    assert invariants.check_shifts(list(reversed(rows))) == len(rows)


def test_a_shift_that_falls_with_mission_time_fails():
    rows = series(d75=(0.30, 0.36, 0.35))
    with pytest.raises(invariants.InvariantError, match=r"85c_1v80_8y_d75 .* below .* 85c_1v80_4y_d75"):
        invariants.check_shifts(rows)
    with pytest.raises(invariants.InvariantError, match="8y_d75"):
        invariants.check_shifts(list(reversed(rows)))


def test_equal_shifts_over_time_pass_and_a_hair_less_fails():
    assert invariants.mission_violations(series(d75=(0.30, 0.30, 0.30))) == []
    assert len(invariants.mission_violations(series(d75=(0.30, 0.30, 0.30 - 1e-12)))) == 1


def test_a_fresh_point_above_the_first_mission_fails():
    rows = series()
    rows[0] = shift(0, None, 0.5)
    found = invariants.mission_violations(rows)
    assert len(found) == 2 and all("85c_1v80_0y" in line for line in found)


def test_half_duty_above_three_quarters_fails_in_both_orders():
    # unequal values in both orders: only the one where duty 0.50 is larger fails
    assert invariants.duty_violations([shift(2, 0.75, 0.30), shift(2, 0.50, 0.25)]) == []
    assert invariants.duty_violations([shift(2, 0.50, 0.25), shift(2, 0.75, 0.30)]) == []
    found = invariants.duty_violations([shift(2, 0.75, 0.25), shift(2, 0.50, 0.30)])
    assert len(found) == 1 and "duty 0.5 exceeds" in found[0]
    assert len(invariants.duty_violations([shift(2, 0.50, 0.30), shift(2, 0.75, 0.25)])) == 1


def test_equal_shifts_over_duty_pass():
    assert invariants.duty_violations([shift(2, 0.75, 0.30), shift(2, 0.50, 0.30)]) == []


def test_devices_are_compared_only_with_themselves():
    rows = series() + [Shift("85c_1v80_0y", CORNER, 0, None, "other", 0.8, 2e-3, 0.0),
                       Shift("85c_1v80_2y_d75", CORNER, 2, 0.75, "other", 0.8, 2e-3, 0.01)]
    assert invariants.check_shifts(rows) == len(rows)


def test_missing_or_repeated_inputs_fail():
    with pytest.raises(invariants.InvariantError, match="no shift"):
        invariants.check_shifts([])
    with pytest.raises(invariants.InvariantError, match="no fresh point"):
        invariants.check_shifts(series()[1:])
    with pytest.raises(invariants.InvariantError, match="given twice"):
        invariants.check_shifts(series() + [shift(2, 0.75, 0.31)])


# Delay invariants

DELAY_CORNER = Corner(CORNER, "tt", 85.0, 1.8)
SLEWS = [0.00125, 0.005, 0.04]
LOADS = [0.0017225, 0.00689, 0.02756]
BASES = {"cell_rise": 0.40, "rise_transition": 0.05, "cell_fall": 0.35, "fall_transition": 0.04}
YEARS = (2, 4, 8)
DUTIES = (0.50, 0.75)


def point(years, duty):
    return Point(point_name(DELAY_CORNER, years, duty), DELAY_CORNER, years, duty)


FRESH = point(0, None)


def expected_points():
    return [FRESH] + [point(years, duty) for years in YEARS for duty in DUTIES]


def macro(scale):
    # Give every entry its own value, scaled up with mission and duty
    tables = {name: Table(list(SLEWS), list(LOADS),
                          [[scale * (base + 0.011 * row + 0.003 * column) for column in range(3)] for row in range(3)])
              for name, base in BASES.items()}
    return MacroModel(
        cell="sky130_sram_1kbyte_1rw1r_32x256_8", corner=CORNER, process="tt", voltage=1.8, temperature=85.0,
        arcs=[Arc("dout0", "clk0", "falling_edge", "non_unate",
                  {name: tables[name] for name in ("cell_rise", "rise_transition")}),
              Arc("dout0", "clk0", "rising_edge", "non_unate",
                  {name: tables[name] for name in ("cell_fall", "fall_transition")})],
    )


def good_models(points=None):
    points = expected_points() if points is None else points
    return {each.name: (each, macro(1.0 + 0.01 * each.years * (1.0 + (each.duty_zero or 0.0)))) for each in points}


def entry(models, years, duty, table, row, column, value):
    arcs = models[point(years, duty).name][1].arcs
    arc = next(arc for arc in arcs if table in arc.tables)
    arc.tables[table].values[row][column] = value


def check(models, points=None, left_out=None):
    return invariants.delay_violations(models, expected_points() if points is None else points, left_out or {})


def test_a_good_set_of_delays_passes():
    print("good set: 7 points, mission and duty invariants hold")
    result = check(good_models())
    assert result.violations == [] and result.skipped == []
    assert result.pairs == 9 and result.compared == 9 * 4 * 9
    assert invariants.judge_delays(result, {}, complete=True) == []
    assert check(list(good_models().values())).compared == result.compared
    assert invariants.format_delays(result).startswith("Delay invariants compared 324 entries over 9 point pairs.")


def test_a_delay_that_falls_with_mission_time_fails_in_one_order_only():
    print("mission: 4y 0.9 ns then 8y 0.8 ns fails, 0.8 then 0.9 passes")
    models = good_models()
    entry(models, 4, 0.75, "cell_rise", 1, 2, 0.9)
    entry(models, 8, 0.75, "cell_rise", 1, 2, 0.8)
    [violation] = check(models).violations
    assert (violation.kind, violation.first, violation.second) == ("mission", "85c_1v80_4y_d75", "85c_1v80_8y_d75")
    assert violation.key == "thaw-miss:invariant:mission:cell_rise:85c_1v80_4y_d75"

    models = good_models()
    entry(models, 4, 0.75, "cell_rise", 1, 2, 0.8)
    entry(models, 8, 0.75, "cell_rise", 1, 2, 0.9)
    assert check(models).violations == []


def test_a_smaller_duty_above_a_larger_fails_in_one_order_only():
    print("duty: 8y d50 0.7 ns above d75 0.6 ns fails, the swap passes")
    models = good_models()
    entry(models, 8, 0.50, "fall_transition", 0, 0, 0.7)
    entry(models, 8, 0.75, "fall_transition", 0, 0, 0.6)
    [violation] = check(models).violations
    assert (violation.kind, violation.first, violation.second) == ("duty", "85c_1v80_8y_d50", "85c_1v80_8y_d75")
    assert violation.key == "thaw-miss:invariant:duty:fall_transition:85c_1v80_8y_d50"

    models = good_models()
    entry(models, 8, 0.50, "fall_transition", 0, 0, 0.6)
    entry(models, 8, 0.75, "fall_transition", 0, 0, 0.7)
    assert check(models).violations == []


def test_an_equal_delay_passes_and_a_hair_less_fails():
    print("mission: 0.6 ns then 0.6 ns passes, then 0.6 ns - 1e-12 fails")
    models = good_models()
    entry(models, 4, 0.75, "cell_fall", 1, 2, 0.6)
    entry(models, 8, 0.75, "cell_fall", 1, 2, 0.6)
    assert check(models).violations == []

    entry(models, 8, 0.75, "cell_fall", 1, 2, 0.6 - 1e-12)
    [violation] = check(models).violations
    assert violation.count == 1 and violation.second_ns == 0.6 - 1e-12


def test_a_missing_aged_point_fails():
    print("missing: 4y d50 has no model and is not left out")
    models = good_models()
    del models["85c_1v80_4y_d50"]
    with pytest.raises(invariants.InvariantError, match="85c_1v80_4y_d50: no model and not left out"):
        check(models)


def test_a_missing_fresh_point_fails():
    print("missing: the fresh point has no model and is not left out")
    models = good_models()
    del models["85c_1v80_0y"]
    with pytest.raises(invariants.InvariantError, match="85c_1v80_0y: no model and not left out"):
        check(models)


def test_a_left_out_point_is_skipped_and_the_series_spans_the_gap():
    print("left out: 4y d75 skipped, 2y d75 0.9 ns above 8y d75 0.8 ns is caught across it")
    reason = "the kit check misses at this point"
    models = good_models()
    del models["85c_1v80_4y_d75"]
    entry(models, 2, 0.75, "rise_transition", 2, 1, 0.9)
    entry(models, 8, 0.75, "rise_transition", 2, 1, 0.8)
    result = check(models, left_out={"85c_1v80_4y_d75": reason})
    assert result.skipped == [("85c_1v80_4y_d75", reason)]
    assert result.pairs == 7
    [violation] = result.violations
    assert (violation.kind, violation.first, violation.second) == ("mission", "85c_1v80_2y_d75", "85c_1v80_8y_d75")
    assert f"Skipped points: 85c_1v80_4y_d75 ({reason})." in invariants.format_delays(result)


def test_an_invariant_left_with_no_pair_fails_and_a_lost_series_is_named():
    print("left out: the fresh point of a series of two (as in CI) leaves the mission invariant nothing to compare")
    models = good_models()
    keep = ["85c_1v80_0y", "85c_1v80_8y_d75", "85c_1v80_8y_d50"]
    chosen = [each for each in expected_points() if each.name in keep]
    found = {name: models[name] for name in keep[1:]}
    with pytest.raises(invariants.InvariantError, match=r"the mission invariant compares no pair of points"):
        invariants.delay_violations(found, chosen, {"85c_1v80_0y": "deck access_x failed"})
    found = {name: models[name] for name in keep[:2]}
    with pytest.raises(invariants.InvariantError, match=r"the duty invariant compares no pair.*duty group "
                                                       r"tt_085C_1v80 8 \(85c_1v80_8y_d50 left out\)"):
        invariants.delay_violations(found, chosen, {"85c_1v80_8y_d50": "deck access_y failed"})

    print("left out: one point of a full set loses its duty group, which is named, and the rest is compared")
    result = check({name: pair for name, pair in models.items() if name != "85c_1v80_4y_d75"},
                   left_out={"85c_1v80_4y_d75": "deck access_z failed"})
    assert result.not_compared == ["duty group tt_085C_1v80 4 (85c_1v80_4y_d75 left out)"]
    assert "for want of a second point: duty group tt_085C_1v80 4" in invariants.format_delays(result)


def test_a_single_point_has_nothing_to_compare_and_says_so():
    print("one chosen point: no pair, no comparison, no failure")
    models = good_models()
    [single] = [each for each in expected_points() if each.name == "85c_1v80_8y_d75"]
    result = invariants.delay_violations({single.name: models[single.name]}, [single], {})
    assert (result.pairs, result.compared, result.violations) == (0, 0, [])


def test_a_grid_mismatch_fails():
    print("grid: 8y d75 rise_transition on other loads cannot be compared")
    models = good_models()
    arc = models["85c_1v80_8y_d75"][1].arcs[0]
    arc.tables["rise_transition"] = Table(list(SLEWS), [0.001, 0.01, 0.1], arc.tables["rise_transition"].values)
    with pytest.raises(invariants.InvariantError, match="rise_transition has another index grid"):
        check(models)


def test_a_missing_table_or_arc_fails():
    print("missing: 8y d50 without fall_transition, then without its rising_edge arc")
    models = good_models()
    del models["85c_1v80_8y_d50"][1].arcs[1].tables["fall_transition"]
    with pytest.raises(invariants.InvariantError, match="fall_transition is only in 85c_1v80_4y_d50"):
        check(models)

    models = good_models()
    del models["85c_1v80_8y_d50"][1].arcs[1]
    with pytest.raises(invariants.InvariantError, match=r"dout0 from clk0 \(rising_edge\) cell_fall is only in"):
        check(models)


def test_garbled_inputs_fail():
    print("garbled: a NaN entry, a model of a left-out point, an unknown left-out name, no expected point")
    models = good_models()
    entry(models, 2, 0.50, "cell_rise", 0, 0, float("nan"))
    with pytest.raises(invariants.InvariantError, match="not a positive finite number"):
        check(models)
    with pytest.raises(invariants.InvariantError, match="a model for a point that is left out"):
        check(good_models(), left_out={"85c_1v80_2y_d50": "kit check"})
    with pytest.raises(invariants.InvariantError, match="left out but not an expected point"):
        check(good_models(), left_out={"nokit_2y_d50": "kit check"})
    with pytest.raises(invariants.InvariantError, match="no expected point"):
        check({}, points=[])


def hand_worked(first_drop, second_drop):
    points = [FRESH, point(2, 0.75), point(4, 0.75)]
    models = good_models(points)
    for (row, column), (before, after) in (((2, 0), first_drop), ((0, 1), second_drop)):
        entry(models, 2, 0.75, "cell_fall", row, column, before)
        entry(models, 4, 0.75, "cell_fall", row, column, after)
    return check(models, points=points)


def test_the_worst_entry_is_reported_with_its_figures():
    print("figure: 0.40 ns to 0.30 ns is -25 % at slew 0.04 ns, load 0.0017225 pF, beside a -10 % drop")
    expected_line = ("thaw-miss:invariant:mission:cell_fall:85c_1v80_2y_d75 to 85c_1v80_4y_d75 dout0 from clk0 "
                     "(rising_edge): 2 of 9 entries fall, worst at slew 0.04 ns and load 0.0017225 pF, "
                     "0.4 ns to 0.3 ns (-25.00 %)")
    [violation] = hand_worked((0.40, 0.30), (0.50, 0.45)).violations
    assert (violation.slew, violation.load, violation.first_ns, violation.second_ns) == (0.04, 0.0017225, 0.40, 0.30)
    assert violation.change_pct == pytest.approx(-25.0, abs=1e-9)
    assert (violation.count, violation.entries) == (2, 9)
    assert violation.describe() == expected_line

    print("figure: the same drops the other way round put the worst at slew 0.00125 ns, load 0.00689 pF")
    [violation] = hand_worked((0.50, 0.45), (0.40, 0.30)).violations
    assert (violation.slew, violation.load, violation.first_ns, violation.second_ns) == (0.00125, 0.00689, 0.40, 0.30)
    assert violation.count == 2


def test_the_judge_uses_pending_rows():
    result = hand_worked((0.40, 0.30), (0.50, 0.45))
    key = "thaw-miss:invariant:mission:cell_fall:85c_1v80_2y_d75"
    reason = "the 4y point reads a faster sense amplifier"

    print("judge: a listed violation passes and is printed")
    lines = invariants.judge_delays(result, {key: reason}, complete=True)
    assert len(lines) == 1 and key in lines[0] and reason in lines[0] and "-25.00 %" in lines[0]

    print("judge: an unlisted violation fails")
    with pytest.raises(invariants.InvariantError, match=r"mission:cell_fall:85c_1v80_2y_d75 to .* \(no pending row\)"):
        invariants.judge_delays(result, {"thaw-miss:invariant:mission:cell_fall:85c_1v80_4y_d75": reason},
                                complete=False)

    print("judge: a stale row fails when complete and is a note otherwise")
    stale = {key: reason, "thaw-miss:invariant:duty:cell_rise:85c_1v80_8y_d50": reason, "thaw-unbuilt:report": reason}
    with pytest.raises(invariants.InvariantError, match="duty:cell_rise:85c_1v80_8y_d50: nothing fails under it"):
        invariants.judge_delays(result, stale, complete=True)
    lines = invariants.judge_delays(result, stale, complete=False)
    assert len(lines) == 2 and lines[1].startswith("note thaw-miss:invariant:duty:cell_rise")
