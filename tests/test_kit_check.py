# Kit check tests

import os
from pathlib import Path

import numpy as np
import pytest

from thaw.checks.kit import corner_check, format_report, interpolate, kit_check
from thaw.liberty import read_shipped
from thaw.writers.liberty import Arc, MacroModel, Table

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sky130_sram_1kbyte_1rw1r_32x256_8"


def case_shipped(tmp_path=None, drop_table=None):
    path = CASES / "two_port.lib"
    if drop_table is not None:
        text = path.read_text()
        start = text.index(f"{drop_table} (DELAY)")
        end = text.index("}", start) + 1
        path = tmp_path / "dropped.lib"
        path.write_text(text[:start] + text[end:])
    return read_shipped(path)


def model_from(shipped, errors: dict[str, list[float]], sign: float = 1.0) -> MacroModel:
    # Put each measured point at its own relative error from the kit
    kit = shipped.cell.timing("dout0", "clk0", "falling_edge")
    tables = {}
    for name, table_errors in errors.items():
        reference = kit.tables[name]
        factors = 1.0 + sign * np.reshape(table_errors, reference.values.shape)
        values = (reference.values * factors).tolist()
        tables[name] = Table(list(reference.index_1), list(reference.index_2), values)
    arc = Arc("dout0", "clk0", "falling_edge", "non_unate", tables)
    return MacroModel(shipped.cell.name, "tt_025C_1v80", "tt", 1.8, 25.0, [], {}, [arc])


def delay_errors(middle: float) -> dict[str, list[float]]:
    # Place eight low, two middle and eight high errors
    flat = [0.05] * 8 + [middle] * 2 + [0.6] * 8
    flat = [flat[k] for k in (0, 9, 1, 2, 3, 10, 4, 5, 6, 7, 8, 11, 12, 13, 14, 15, 16, 17)]
    return {"cell_rise": flat[:9], "cell_fall": flat[9:]}


def test_interpolation_off_grid():
    index_1 = [1.0, 2.0, 4.0]
    index_2 = [10.0, 20.0, 40.0]
    values = [[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [6.0, 13.0, 17.0]]
    cases = [
        ((1.5, 15.0), 3.25, "first interval, both axes"),
        ((3.0, 30.0), 12.0, "last interval, both axes"),
        ((3.0, 12.0), 5.6, "last interval of index_1 only"),
        ((2.0, 25.0), 8.0, "on index_1, last interval of index_2"),
        ((5.0, 50.0), 22.0, "above the grid"),
        ((0.5, 5.0), 0.25, "below the grid"),
        ((4.0, 40.0), 17.0, "far corner"),
    ]
    for (x1, x2), expected, label in cases:
        value = interpolate(index_1, index_2, values, x1, x2)
        print(f"{label}: ({x1}, {x2}) -> {value}")
        assert value == pytest.approx(expected, rel=1e-12), label

    print("malformed tables")
    with pytest.raises(ValueError):
        interpolate(index_1, index_2, [row[:2] for row in values], 1.5, 15.0)
    with pytest.raises(ValueError):
        interpolate([1.0, 4.0, 2.0], index_2, values, 1.5, 15.0)


def test_median_at_and_past_limit():
    shipped = case_shipped()
    for sign, direction in ((1.0, "above"), (-1.0, "below")):
        for middle, passed in ((0.25, True), (0.2499, True), (0.2501, False)):
            result = kit_check(model_from(shipped, delay_errors(middle), sign), shipped)
            print(f"measured {direction} kit, middle {middle}: median {result.delay_median_pct} %, {result.passed}")
            assert result.delay_points == 18
            assert result.delay_median_pct == pytest.approx(100 * middle, rel=1e-9)
            assert result.passed is passed
    exact = kit_check(model_from(shipped, {"cell_rise": [0.25] * 9, "cell_fall": [0.25] * 9}, -1.0), shipped)
    assert exact.delay_median_pct == 25.0 and exact.passed


def test_unequal_errors_in_both_orders():
    shipped = case_shipped()
    ascending = [0.01 * (k + 1) for k in range(18)]
    medians = []
    for order in (ascending, ascending[::-1]):
        result = kit_check(model_from(shipped, {"cell_rise": order[:9], "cell_fall": order[9:]}), shipped)
        print(f"errors from {order[0]} to {order[-1]}: median {result.delay_median_pct} %")
        medians.append(result.delay_median_pct)
    assert medians[0] == pytest.approx(9.5, rel=1e-9)
    assert medians[1] == pytest.approx(medians[0], rel=1e-12)


def test_off_grid_point_against_hand_value():
    shipped = case_shipped()
    slews = [0.015, 0.05]
    loads = [0.0015, 0.005]
    tables = {
        "cell_rise": Table(slews, loads, [[0.35, 0.5], [0.6, 0.7]]),
        "cell_fall": Table(slews, loads, [[0.2, 0.3], [0.4, 0.5]]),
    }
    arc = Arc("dout0", "clk0", "falling_edge", "non_unate", tables)
    model = MacroModel(CELL, "tt_025C_1v80", "tt", 1.8, 25.0, [], {}, [arc])
    result = kit_check(model, shipped)
    rows = {(row.table, row.index_1, row.index_2): row for row in result.rows}
    print(format_report(result))

    print("checking interpolated kit values against worked values")
    assert rows["cell_rise", 0.015, 0.0015].kit == pytest.approx(0.296875, rel=1e-12)
    assert rows["cell_rise", 0.05, 0.005].kit == pytest.approx(0.765625, rel=1e-12)
    assert rows["cell_fall", 0.015, 0.0015].kit == pytest.approx(0.171875, rel=1e-12)
    assert rows["cell_rise", 0.015, 0.0015].error == pytest.approx((0.35 - 0.296875) / 0.296875, rel=1e-12)
    assert rows["cell_rise", 0.05, 0.005].error == pytest.approx((0.765625 - 0.7) / 0.765625, rel=1e-12)


def test_transitions_reported_not_judged():
    shipped = case_shipped()
    errors = {"cell_rise": [0.1] * 9, "cell_fall": [0.1] * 9, "rise_transition": [0.9] * 9, "fall_transition": [0.9] * 9}
    result = kit_check(model_from(shipped, errors), shipped)
    print(f"delay {result.delay_median_pct} %, transition {result.transition_median_pct} %")
    assert result.passed
    assert result.delay_median_pct == pytest.approx(10.0, rel=1e-9)
    assert result.transition_median_pct == pytest.approx(90.0, rel=1e-9)
    assert result.transition_points == 18
    assert "reported, not judged" in format_report(result)


def test_missing_tables_fail(tmp_path):
    print("shipped arc without cell_fall")
    shipped = case_shipped(tmp_path, drop_table="cell_fall")
    with pytest.raises(ValueError, match="cell_fall"):
        kit_check(model_from(case_shipped(), delay_errors(0.1)), shipped)

    print("measured arc the kit does not have, listed beside a compared one")
    shipped = case_shipped()
    model = model_from(shipped, delay_errors(0.1))
    compared = model.arcs[0]
    stray = Arc("dout0", "clk0", "rising_edge", "non_unate", compared.tables)
    model.arcs = [compared, stray]
    result = kit_check(model, shipped)
    assert result.delay_points == 18
    assert result.not_compared == ["dout0 from clk0 rising_edge: the shipped cell has no such arc"]
    assert "Not compared: dout0 from clk0 rising_edge" in format_report(result)

    print("no delay table that the kit has")
    model.arcs = [stray]
    with pytest.raises(ValueError, match="no measured delay"):
        kit_check(model, shipped)
    constraint = Table([0.01, 0.04], [0.01, 0.04], [[0.1, 0.12], [0.11, 0.13]])
    model.arcs = [Arc("addr0", "clk0", "setup_rising", "", {"rise_constraint": constraint})]
    with pytest.raises(ValueError, match="no measured delay"):
        kit_check(model, shipped)


def test_kit_check_on_shipped_liberty():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_sram_macros/lib" / f"{CELL}_TT_1p8V_25C.lib"
    shipped = read_shipped(path)

    print("measured 10 % slower on both ports")
    arcs = []
    for port in (0, 1):
        kit = shipped.cell.timing(f"dout{port}", f"clk{port}", "falling_edge")
        tables = {
            name: Table(list(table.index_1), list(table.index_2), (1.1 * table.values).tolist())
            for name, table in kit.tables.items()
        }
        arcs.append(Arc(f"dout{port}", f"clk{port}", "falling_edge", "non_unate", tables))
    result = kit_check(MacroModel(CELL, "tt_025C_1v80", "tt", 1.8, 25.0, [], {}, arcs), shipped)
    print(format_report(result).splitlines()[0])
    assert result.delay_points == 36 and result.transition_points == 36
    assert result.delay_median_pct == pytest.approx(10.0, rel=1e-9)
    assert result.passed


def test_report_gives_the_slowest_read_beside_the_judged_one():
    print("kit report: each port alone at 10 % passes and is judged; the slowest read at 30 % is only reported")
    shipped = case_shipped()
    alone = kit_check(model_from(shipped, {"cell_rise": [0.1] * 9, "cell_fall": [0.1] * 9}), shipped)
    slowest = kit_check(model_from(shipped, {"cell_rise": [0.3] * 9, "cell_fall": [0.3] * 9}), shipped)
    report = format_report(alone, slowest)
    print(report.splitlines()[:2])
    assert alone.passed and not slowest.passed
    lines = report.splitlines()
    assert "10.00 %" in lines[0] and "each port reading alone" in lines[0] and lines[0].endswith(": pass")
    assert "slowest read" in lines[1] and "30.00 %" in lines[1] and "not judged" in lines[1]


def test_corner_check_without_the_slowest_read():
    print("kit corner read alone: 30 % misses, and the reason and report leave the slowest read out")
    shipped = case_shipped()
    alone = model_from(shipped, {"cell_rise": [0.3] * 9, "cell_fall": [0.3] * 9})
    deliver, report, figures = corner_check(alone, None, shipped)
    assert not deliver and "slowest_delay_median_pct" not in figures
    assert "slowest" not in figures["reason"] and "30.0 % with each port alone, pooled" in figures["reason"]
    assert "slowest read" not in report
    deliver, _, figures = corner_check(alone, alone, shipped)
    assert figures["slowest_delay_median_pct"] == figures["delay_median_pct"]
    assert "30.0 % in the slowest read" in figures["reason"]
