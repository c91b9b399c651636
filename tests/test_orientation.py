# Orientation of the sense amplifier's data devices

import json
from pathlib import Path

import pytest

from thaw import characterise, profile
from thaw.stress import COMPLEMENT, LARGER, STORED
from thaw.writers import liberty as writer
from thaw.writers.report import format_sense

ROOT = Path(__file__).resolve().parents[1]
INDEX = {"index_1": [0.001, 0.005, 0.04], "index_2": [0.001, 0.007, 0.027]}


def arcs(rise: float, fall: float) -> list[writer.Arc]:
    """Both arcs of both ports, every entry distinct, around a rise and a fall delay in ns."""
    def table(centre):
        return writer.Table(values=[[centre + 0.1 * row + 0.01 * column for column in range(3)] for row in range(3)],
                            **INDEX)
    found = []
    for number in (0, 1):
        found.append(writer.Arc(f"dout{number}", f"clk{number}", "falling_edge", "non_unate",
                                {"cell_rise": table(rise + number), "rise_transition": table(0.1)}))
        found.append(writer.Arc(f"dout{number}", f"clk{number}", "rising_edge", "non_unate",
                                {"cell_fall": table(fall + number), "fall_transition": table(0.5)}))
    return found


@pytest.mark.parametrize("stored, complement, rise, fall", [
    ((3.46, 3.95), (3.47, 3.81), COMPLEMENT, STORED),
    ((3.47, 3.81), (3.46, 3.95), STORED, COMPLEMENT),
])
def test_slower_orientation_per_edge_in_either_order(stored, complement, rise, fall):
    print(f"stored rise {stored[0]} fall {stored[1]}, complement rise {complement[0]} fall {complement[1]}")
    chosen, netlist = characterise.slower_orientation(arcs(*stored), arcs(*complement))
    assert chosen == {"falling_edge": rise, "rising_edge": fall}

    # the netlist follows the edge on which the orientations differ most, here the fall
    assert netlist == fall


def test_equal_orientations_give_the_stored_one_and_a_missing_table_fails():
    chosen, netlist = characterise.slower_orientation(arcs(3.5, 3.8), arcs(3.5, 3.8))
    assert set(chosen.values()) == {STORED} and netlist == STORED
    bare = [arc for arc in arcs(3.5, 3.8) if arc.timing_type == "falling_edge"]
    with pytest.raises(ValueError, match="no cell_fall table"):
        characterise.slower_orientation(bare, arcs(3.5, 3.8))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_excess_of_the_other_orientation_matches_the_worked_value(order):
    print("worked: one dout1 cell_rise entry 10 % above, one cell_fall entry 4 % below, every other entry equal")
    first, second = arcs(3.50, 4.00), arcs(3.50, 4.00)
    first[2].tables["cell_rise"].values[1][1] *= 1.1
    first[3].tables["cell_fall"].values[order[0]][order[1]] *= 0.96
    found = characterise.largest_excess(first, second)
    assert found["cell_rise"] == pytest.approx(10.0) and found["cell_fall"] == 0.0
    assert characterise.largest_excess(second, first)["cell_fall"] == pytest.approx(100 * (1 / 0.96 - 1))
    with pytest.raises(ValueError, match="different arcs or tables"):
        characterise.largest_excess(first, second[:3])


def test_slowdown_against_the_larger_duty_matches_the_worked_values():
    centre = {LARGER: {"dout0 cell_rise": 3.4733, "dout0 cell_fall": 3.8089},
              "written": {"dout0 cell_rise": 3.4734, "dout0 cell_fall": 3.9466}}
    found = characterise.slower_than_larger(centre)
    print(f"worked: rise (3.4734 - 3.4733) / 3.4733 = +0.0029 %, fall (3.9466 - 3.8089) / 3.8089 = +3.615 %: {found}")
    assert found["dout0 cell_rise"] == pytest.approx(100 * 0.0001 / 3.4733)
    assert found["dout0 cell_fall"] == pytest.approx(100 * 0.1377 / 3.8089)
    assert characterise.table_centres(arcs(3.5, 3.8))["dout1 cell_fall"] == pytest.approx(4.8 + 0.11)


def test_sense_report_and_liberty_sentence_name_the_orientation():
    sense = {"orientation": {"cell_rise": COMPLEMENT, "cell_fall": STORED}, "netlist": STORED,
             "other_above_written_pct": {"cell_rise": 1.1, "rise_transition": 21.3, "cell_fall": -2.5,
                                         "fall_transition": -2.5},
             "centre_ns": {LARGER: {"dout0 cell_rise": 3.0, "dout0 cell_fall": 4.0},
                           STORED: {"dout0 cell_rise": 2.9, "dout0 cell_fall": 4.2},
                           COMPLEMENT: {"dout0 cell_rise": 3.1, "dout0 cell_fall": 4.0},
                           "written": {"dout0 cell_rise": 2.9, "dout0 cell_fall": 4.2}},
             "slower_than_larger_pct": {"dout0 cell_rise": -10 / 3, "dout0 cell_fall": 5.0}}
    report = format_sense("85c_1v80_8y_d75", sense)
    print(report)
    assert "dout0 cell_fall" in report and "+5.00%" in report and "-3.33%" in report
    assert "complement above written" in report and "+21.30%" in report and "from the stored orientation" in report
    point = profile.Point("85c_1v80_8y_d75", profile.Corner("tt_085C_1v80", "tt", 85.0, 1.8), 8.0, 0.75)
    sentence = characterise.sense_sentence(point, sense)
    assert "the tables are those of 75 %" in sentence
    assert "The other orientation reads up to 21.30 % slower in rise_transition" in sentence
    assert "for its complement" in characterise.sense_sentence(point, {})


def test_built_points_read_both_orientations_where_the_sense_devices_differ():
    summary = ROOT / "build" / "example" / "report" / "summary.json"
    if not summary.is_file():
        pytest.fail(f"{summary} is missing; build the CI sample first (python3 -m thaw run --ci)")
    corners = json.loads(summary.read_text())["corners"]
    skewed, balanced = corners["85c_1v80_8y_d75"], corners["85c_1v80_8y_d50"]
    sense = skewed["sense"]
    print(f"85c_1v80_8y_d75: written and read by signoff {sense['netlist']}, "
          f"the other above it {sense['other_above_written_pct']}")

    # the written centre entries are those of the netlist that signoff reads
    centre = sense["centre_ns"]
    for key, written in centre["written"].items():
        assert written == pytest.approx(centre[sense["netlist"]][key], abs=5e-6)
    assert "sense" not in balanced
    cut = ROOT / "build" / "example" / "cut"
    assert sorted(path.name for path in (cut / "85c_1v80_8y_d75").iterdir() if path.is_dir()) == [
        COMPLEMENT, LARGER, STORED]
    assert [path.name for path in (cut / "85c_1v80_8y_d50").iterdir() if path.is_dir()] == [LARGER]
    chosen = (cut / "85c_1v80_8y_d75" / sense["netlist"] / "sky130_sram_1kbyte_1rw1r_32x256_8.sp").read_bytes()
    assert (cut / "85c_1v80_8y_d75" / "sky130_sram_1kbyte_1rw1r_32x256_8.sp").read_bytes() == chosen
