# Setup and hold of the CI build

import json
from pathlib import Path

import pytest

from thaw import liberty

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "example"
CELL = "sky130_sram_1kbyte_1rw1r_32x256_8"
CONFIRMED = ("tt_085C_1v80", "85c_1v80_8y_d75")
BENCH_LIMIT_PCT = 0.5


def built(point: str) -> dict:
    summary = BUILD / "report" / "summary.json"
    if not summary.is_file():
        pytest.fail(f"{summary} is missing; build the CI sample first (python3 -m thaw run --ci)")
    corners = json.loads(summary.read_text())["corners"]
    if point not in corners:
        pytest.fail(f"{summary} has no point {point}")
    return corners[point]


# bench against the timing cut: clock to flop output with ample setup, centre of the table
@pytest.mark.parametrize("point", CONFIRMED)
def test_bench_clock_to_output_matches_the_timing_cut(point):
    found = built(point)["constraints"]
    centre = len(found["related_ns"]) // 2
    for clock in ("clk0", "clk1"):
        bench = found["bench_reference_ns"][f"{clock} setup rise"][centre]
        cut = [item["capture_delay_ns"] for item in found["confirmations"]
               if item["clock"] == clock and item["capture_delay_ns"] is not None]
        assert len(cut) == 4, f"{point} {clock}: {len(cut)} reads of the cut measured the capture, not 4"
        assert max(cut) - min(cut) < 1e-6, f"{point} {clock}: the cut's capture delays differ: {cut}"
        difference = 100 * (bench - cut[0]) / cut[0]
        print(f"{point} {clock}: bench {bench * 1e3:.2f} ps, cut {cut[0] * 1e3:.2f} ps, {difference:+.3f} %",
              flush=True)
        assert abs(difference) <= BENCH_LIMIT_PCT


# confirmation: every class read right at the written value and wrong 30 % short of it
@pytest.mark.parametrize("point", CONFIRMED)
def test_every_class_is_confirmed_on_the_timing_cut(point):
    found = built(point)["constraints"]
    items = found["confirmations"]
    assert len(items) == 16 and found["missed"] == 0
    for item in items:
        assert item["passed"], item
        assert item["right_bits"] == (32 if item["condition"] == "written" else 0), item


# written Liberty: both arcs of each port on the shipped template's index, the summary's values
@pytest.mark.parametrize("point", CONFIRMED)
def test_written_liberty_carries_the_confirmed_tables(point):
    found = built(point)["constraints"]
    written = liberty.read_shipped(BUILD / "liberty" / f"{CELL}_{point}.lib")
    for port in ("0", "1"):
        for kind, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
            group = written.cell.timing(f"addr{port}", f"clk{port}", timing_type)
            assert group is not None, f"{point}: no {timing_type} of addr{port}"
            assert set(group.tables) == {"rise_constraint", "fall_constraint"}
            for edge, name in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
                table = group.tables[name]
                assert list(table.index_1) == found["related_ns"]
                assert list(table.index_2) == found["constrained_ns"]
                meant = found["tables_ns"][f"clk{port} {kind} {edge}"]
                read = [value for row in table.values.tolist() for value in row]
                assert read == pytest.approx([value for row in meant for value in row], rel=1e-5)


# a point of the sample without setup and hold says so
def test_point_without_constraints_says_so():
    text = (BUILD / "liberty" / f"{CELL}_85c_1v80_8y_d50.lib").read_text()
    body = text[text.index("*/"):]
    assert "setup_rising" not in body and "hold_rising" not in body
    assert "Setup and hold of the address pins are not characterised at this point in this run." in text
    assert "constraints" not in built("85c_1v80_8y_d50")


# the view of a confirmed point checks setup and hold within its tables
def test_view_checks_setup_and_hold_within_the_tables():
    found = built("85c_1v80_8y_d75")["constraints"]
    text = (BUILD / "verilog" / "85c_1v80_8y_d75" / f"{CELL}.v").read_text()
    for port in ("0", "1"):
        assert f"$setup(addr{port}, posedge clk{port}, SETUP{port});" in text
        assert f"$hold(posedge clk{port}, addr{port}, HOLD{port});" in text
        for kind, name in (("setup", "SETUP"), ("hold", "HOLD")):
            line = next(line for line in text.splitlines() if f"parameter {name}{port} =" in line)
            value = float(line.split("=")[1].strip(" ;"))
            entries = [value for edge in ("rise", "fall") for row in found["tables_ns"][f"clk{port} {kind} {edge}"]
                       for value in row]
            assert min(entries) <= value <= max(entries)


# the report names each class and the bench's delay beside the cut's
@pytest.mark.parametrize("point", CONFIRMED)
def test_report_lists_every_read(point):
    text = (BUILD / "report" / f"constraints_{point}.txt").read_text()
    assert text.count(": met") == 16 and "MISSED" not in text
    assert "16 of 16 reads as required." in text
