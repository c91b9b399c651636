# Stress duties

import csv
from pathlib import Path

import pytest

from thaw import models, sim, stress
from thaw.netlist import cut as cutting
from thaw.netlist import spice

CASES = Path(__file__).parent / "cases" / "stress"
ROOT = Path(__file__).resolve().parents[1]
BUILT_DUTIES = ROOT / "build" / "example" / "stress" / "tt_085C_1v80.csv"
CELL = "xbank0/xbitcell_array/xbitcell_array/xbit_r0_c0"
LOWS = ("idle_low", "idle_low_zero", "read_low", "read_zero", "write_low", "write_low_zero")
HIGHS = ("idle_high", "idle_high_zero", "read_high", "write_high", "write_high_zero")


@pytest.fixture(scope="module")
def specialiser():
    return models.Specialiser("tt")


def bitcell_cut() -> cutting.Cut:
    """The four PMOS of one bitcell, wired as the kit's cell wires them."""
    q, q_bar = f"{CELL}/q", f"{CELL}/q_bar"
    latch = "sky130_fd_pr__special_pfet_latch"
    devices = [
        cutting.CutDevice(f"{CELL}/x9", latch, (q, q_bar, "vccd1", "vccd1"), {"w": "0.14", "l": "0.15"}, 1, "selected"),
        cutting.CutDevice(f"{CELL}/x8", latch, ("vccd1", q, q_bar, "vccd1"), {"w": "0.14", "l": "0.15"}, 1, "selected"),
        cutting.CutDevice(f"{CELL}/x12", latch, (q_bar, "xbank0/wl_1_0", q_bar, "vccd1"), {"w": "0.14", "l": "0.08"},
                          1, "selected"),
        cutting.CutDevice(f"{CELL}/x13", latch, (q, "xbank0/wl_0_0", q, "vccd1"), {"w": "0.14", "l": "0.08"},
                          1, "selected"),
    ]
    return cutting.Cut("cell", [], devices, {}, (0,), 1, 2, 4, kinds={CELL: stress.BITCELL})


def shares(**given) -> dict[str, float]:
    found = {window: 0.0 for window in stress.WINDOWS}
    found.update(given)
    return found


def test_bitcell_pair_duties_at_three_quarters_match_the_worked_values(specialiser):
    print("bitcell pull-ups and drain-only devices storing '0' 75 % of the time")
    cut = bitcell_cut()
    conditions, by_device = stress.conditions_of(cut.devices, specialiser.is_pmos)
    measured = {name: shares() for name in conditions}
    duties = stress.classify(cut, specialiser, measured, by_device)
    recorded = stress.recorded_duties(duties, 0.75)

    # the pull-up whose gate is Q is stressed while the cell stores '0', its partner while it stores '1'
    worked = {"x8": (0.75, 0.75), "x9": (0.25, 0.75), "x12": (0.75, 0.75), "x13": (0.25, 0.75)}
    for device, (own, shift) in worked.items():
        found = recorded[f"{CELL}/{device}"]
        print(f"  {device}: recorded {found[0]:.2f}, shift duty {found[1]:.2f}; worked {own:.2f}, {shift:.2f}")
        assert found == pytest.approx((own, shift), abs=1e-12), device
    assert {duty.rule for duty in duties} == {"bitcell"}

    # a balanced mission gives every device one half
    assert all(value == pytest.approx((0.5, 0.5)) for value in stress.recorded_duties(duties, 0.5).values())


def test_bitcell_device_off_its_nodes_fails():
    device = cutting.CutDevice(f"{CELL}/x99", "sky130_fd_pr__special_pfet_latch", ("vccd1", "other", "vccd1", "vccd1"),
                               {}, 1, "selected")
    with pytest.raises(stress.StressError, match="neither gate nor channel"):
        stress.cell_value(device, {CELL: stress.BITCELL})


def test_sense_duty_weighs_the_held_and_read_values_by_the_stored_fraction():
    duty = stress.DeviceDuty("sa/x1003", "pfet", "geometry", "sense amplifier", "sense",
                             shares(idle_low=0.9, idle_low_zero=0.1, read_low=0.5, read_zero=0.2))
    # idle: 0.75 x 0.1 + 0.25 x 0.9 = 0.3; read: 0.75 x 0.2 + 0.25 x 0.5 = 0.275
    print(f"x1003 at 0.75: recorded {duty.own(0.75):.3f}, worked 0.300")
    assert duty.own(0.75) == pytest.approx(0.3)
    # idle: 0.25 x 0.1 + 0.75 x 0.9 = 0.7
    assert duty.own(0.25) == pytest.approx(0.7)
    assert duty.shift_duty(0.75) == pytest.approx(0.7)
    assert duty.shift_duty(0.25) == pytest.approx(0.7)

    # the read at the high level returns no data in the cut and is left out of a sense device
    assert stress.DeviceDuty("sa/x1004", "pfet", "g", "sense amplifier", "sense", shares(read_high=1.0)).own(0.5) == 0


@pytest.mark.parametrize("first, second", [(0.3, 0.8), (0.8, 0.3)])
def test_timed_duty_is_the_largest_share_in_either_order(first, second):
    duty = stress.DeviceDuty("x", "pfet", "g", "decoder", "timed", shares(read_low=first, write_high=second))
    assert duty.own(0.75) == 0.8 and duty.shift_duty(0.5) == 0.8


@pytest.mark.parametrize("order", [("and0", "and2"), ("and2", "and0")])
def test_merged_copy_takes_the_largest_duty_of_itself_and_the_devices_it_copies(specialiser, order):
    params = {"w": "1.12", "l": "0.15"}
    model = "sky130_fd_pr__pfet_01v8"
    devices = [cutting.CutDevice(f"driver/xwl_{name}/x1001", model, (f"z_{name}", f"g_{name}", "vccd1", "vccd1"),
                                 dict(params), 1, "kept") for name in order]
    devices.append(cutting.CutDevice("driver/xwl_and1/x1001", model, ("z_idle", "g_idle", "vccd1", "vccd1"),
                                     dict(params), 1, "merged"))
    cut = cutting.Cut("cell", [], devices, {}, (0,), 1, 1, 3)
    conditions, by_device = stress.conditions_of(cut.devices, specialiser.is_pmos)
    levels = {"driver/xwl_and0/x1001": 0.4, "driver/xwl_and2/x1001": 0.9, "driver/xwl_and1/x1001": 0.0}
    measured = {by_device[name]: shares(read_low=level) for name, level in levels.items()}
    duties = stress.classify(cut, specialiser, measured, by_device)
    merged = next(duty for duty in duties if duty.rule == "merged")
    assert set(merged.copies) == {"driver/xwl_and0/x1001", "driver/xwl_and2/x1001"}
    assert stress.recorded_duties(duties, 0.75)[merged.instance] == (0.9, 0.9)

    # a copy held in a more stressed state than the devices it copies keeps its own duty
    merged.shares["idle_high"] = 1.0
    assert stress.recorded_duties(duties, 0.75)[merged.instance] == (1.0, 1.0)


def test_merged_copy_without_a_device_to_copy_fails(specialiser):
    lone = cutting.CutDevice("driver/xwl_and1/x1001", "sky130_fd_pr__pfet_01v8", ("z", "g", "vccd1", "vccd1"),
                             {"w": "1.12", "l": "0.15"}, 1, "merged")
    cut = cutting.Cut("cell", [], [lone], {}, (0,), 1, 1, 1)
    conditions, by_device = stress.conditions_of(cut.devices, specialiser.is_pmos)
    with pytest.raises(stress.StressError, match="copies"):
        stress.classify(cut, specialiser, {name: shares() for name in conditions}, by_device)


def test_rounding_never_lowers_a_duty():
    assert stress.round_up(0.3) == 0.3
    assert stress.round_up(0.3000001) == 0.301
    assert stress.round_up(0.2999) == 0.3
    assert stress.round_up(0.0) == 0.0 and stress.round_up(1.0) == 1.0


def test_share_outside_zero_to_one_fails():
    plan = stress.StressPlan("run", 10.0, 0.05, [{}, {}], [stress.Window("idle_low", 5.0, 15.0)])
    condition = {"stressed_0": stress.Condition("stressed_0", "g", ("vccd1", "d"))}
    assert stress.read_shares({"stressed_0_idle_low": 10e-9}, plan, condition, 1.8, "deck")["stressed_0"] == \
        {"idle_low": 1.0}
    with pytest.raises(stress.StressError, match="outside"):
        stress.read_shares({"stressed_0_idle_low": 10.1e-9}, plan, condition, 1.8, "deck")
    with pytest.raises(stress.StressError, match="outside"):
        stress.read_shares({"stressed_0_idle_low": -0.1e-9}, plan, condition, 1.8, "deck")
    with pytest.raises(stress.StressError, match="no share"):
        stress.read_shares({}, plan, condition, 1.8, "deck")


def test_wrong_read_level_fails():
    plan = stress.StressPlan("run", 10.0, 0.05, [{}, {}], [], {"level_dout0_0_1": 1})
    with pytest.raises(stress.StressError, match="read 1.500 V"):
        stress.read_shares({"level_dout0_0_1": 1.5}, plan, {}, 1.8, "deck")
    assert stress.read_shares({"level_dout0_0_1": 1.7}, plan, {}, 1.8, "deck") == {}


def write_duties(path: Path, rows: list[list[str]]) -> Path:
    """A duty file at 0.75; a row of three is a timed device with one duty in every column."""
    header = ["instance", "geometry", "rule", "duty_d75", "complement_duty_d75", "shift_duty_d75"]
    full = [row if len(row) == len(header) else [row[0], row[1], "timed", row[2], row[2], row[2]] for row in rows]
    path.write_text("# test duties\n" + "\n".join(",".join(row) for row in [header] + full) + "\n")
    return path


def test_duty_file_reads_back(tmp_path):
    path = write_duties(tmp_path / "duties.csv", [["a", "g1", "0.25"], ["b", "g2", "1"]])
    assert stress.read_csv(path, {"a", "b"}, 0.75) == {"a": ("g1", 0.25), "b": ("g2", 1.0)}


@pytest.mark.parametrize("orientation, duties", [
    (stress.LARGER, (0.7, 0.7, 0.7, 0.9, 0.8)),
    (stress.STORED, (0.3, 0.7, 0.25, 0.9, 0.8)),
    (stress.COMPLEMENT, (0.7, 0.3, 0.7, 0.9, 0.8)),
])
def test_sense_devices_take_their_orientation_and_every_other_device_its_shift_duty(tmp_path, orientation, duties):
    print(f"{orientation}: sense devices x1003, x1004 and x1007 with unequal duties, a timed and a bitcell device")
    path = write_duties(tmp_path / "duties.csv", [["sa/x1003", "g", "sense", "0.3", "0.7", "0.7"],
                                                  ["sa/x1004", "g", "sense", "0.7", "0.3", "0.7"],
                                                  ["sa/x1007", "g", "sense", "0.25", "0.7", "0.7"],
                                                  ["sa/x1005", "g", "timed", "0.1", "0.2", "0.9"],
                                                  ["cell/x8", "g", "bitcell", "0.25", "0.75", "0.8"]])
    names = ("sa/x1003", "sa/x1004", "sa/x1007", "sa/x1005", "cell/x8")
    found = stress.read_csv(path, set(names), 0.75, orientation)
    assert tuple(found[name][1] for name in names) == duties


def test_unknown_orientation_or_rule_fails(tmp_path):
    path = write_duties(tmp_path / "duties.csv", [["a", "g1", "0.25"]])
    with pytest.raises(stress.StressError, match="no sense amplifier orientation 'nokit'"):
        stress.read_csv(path, {"a"}, 0.75, "nokit")
    path = write_duties(tmp_path / "rule.csv", [["a", "g1", "pair", "0.2", "0.8", "0.8"]])
    with pytest.raises(stress.StressError, match="rule: 'pair' is no stress rule"):
        stress.read_csv(path, {"a"}, 0.75, stress.STORED)


@pytest.mark.parametrize("rows, instances, message", [
    ([["a", "g1", "0.25"]], {"a", "b"}, "no duty for 1 PMOS"),
    ([["a", "g1", "0.25"], ["b", "g1", "0.5"]], {"a"}, "which is no PMOS"),
    ([["a", "g1", "zero"]], {"a"}, "is not a number"),
    ([["a", "g1", "1.0001"]], {"a"}, "outside 0 to 1"),
    ([["a", "g1", "-0.0001"]], {"a"}, "outside 0 to 1"),
    ([["a", "g1", "nan"]], {"a"}, "outside 0 to 1"),
    ([["a", "g1", "0.2"], ["a", "g1", "0.3"]], {"a"}, "listed twice"),
])
def test_bad_duty_file_fails(tmp_path, rows, instances, message):
    path = write_duties(tmp_path / "duties.csv", rows)
    with pytest.raises(stress.StressError, match=message):
        stress.read_csv(path, instances, 0.75)


def test_missing_or_garbled_duty_file_fails(tmp_path):
    with pytest.raises(stress.StressError, match="missing"):
        stress.read_csv(tmp_path / "none.csv", {"a"}, 0.75)
    garbled = tmp_path / "garbled.csv"
    garbled.write_bytes(b"\xff\xfe instance,geometry\n\x00\x01")
    with pytest.raises(stress.StressError, match="cannot read|no such column"):
        stress.read_csv(garbled, {"a"}, 0.75)
    with pytest.raises(stress.StressError, match="no such column"):
        stress.read_csv(write_duties(tmp_path / "duties.csv", [["a", "g1", "0.2"]]), {"a"}, 0.5)


def test_gate_low_share_of_a_small_cell_matches_the_worked_values(tmp_path, specialiser):
    subckts = spice.read(CASES / "duty_cell.sp")
    devices, _ = spice.flatten(subckts, "duty_cell")
    cut = cutting.Cut("duty_cell", subckts["duty_cell"].ports,
                      [cutting.CutDevice(device.name, device.model, device.nodes,
                                         {key: value for key, value in device.params.items() if key != "m"}, 1, "kept")
                       for device in devices], {}, (0,), 1, 1, len(devices))
    netlist = tmp_path / "duty_cell.sp"
    cutting.write_specialised(cut, netlist, 1.8, specialiser)
    conditions, by_device = stress.conditions_of(cut.devices, specialiser.is_pmos)

    # warm-up cycle with the input low, then one measured cycle with it high
    plan = stress.StressPlan("check", 10.0, 0.05, [{"a": 0}, {"a": 1}])
    plan.windows.append(stress.Window("idle_low", plan.rising_ns(1), plan.rising_ns(2)))
    text = stress.stress_deck(cell="duty_cell", corner="tt_025C_1v80", ports=cut.ports, netlist=netlist,
                              model_lines=models.section_lines("tt"), supply=1.8, temperature=25.0, plan=plan,
                              conditions=conditions, clocks=["clk0"])
    print(f"ngspice: gate-low share of {len(conditions)} PMOS over one 10 ns cycle")
    measured = sim.run_deck(text, "stress_duty_cell", tmp_path / "work", None)
    found = stress.read_shares(measured, plan, conditions, 1.8, "stress_duty_cell")

    # the clock is low for half of the cycle; the supply-gated device has no condition at all
    worked = {"xp_clock": (0.5, 0.01), "xp_inverse": (0.5, 0.03), "xp_ground": (1.0, 1e-6),
              "xp_input": (0.0, 1e-6), "xp_pass": (0.5, 0.03)}
    for device, (value, tolerance) in worked.items():
        share = found[by_device[device]]["idle_low"]
        print(f"  {device}: share {share:.4f}, worked {value}")
        assert share == pytest.approx(value, abs=tolerance), device
    assert by_device["xp_high"] is None


def built_rows() -> list[dict[str, str]]:
    if not BUILT_DUTIES.is_file():
        pytest.fail(f"{BUILT_DUTIES} is missing; build the CI sample first (python3 -m thaw run --ci)")
    lines = [line for line in BUILT_DUTIES.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_decoder_device_driven_by_an_address_complement_is_stressed():
    rows = built_rows()
    complements = [row for row in rows if row["group"] == "decoder"
                   and max(float(row[window]) for window in LOWS) == 0
                   and max(float(row[window]) for window in HIGHS) > 0.5]
    print(f"{len(complements)} decoder PMOS are stressed only with every address bit high")
    assert complements, "no decoder PMOS is stressed by the runs with every address bit high alone"
    assert all(float(row["shift_duty_d75"]) > 0.5 for row in complements)


def test_pmos_whose_gate_never_goes_low_gets_no_duty():
    rows = built_rows()
    never = [row for row in rows if row["instance"].endswith("/x9") and row["group"] == "replica cell"]
    print(f"{len(never)} replica pull-ups whose gate, the replica cell's q_bar, is held high")
    assert never
    for row in never:
        assert max(float(row[window]) for window in stress.WINDOWS) == 0
        assert float(row["shift_duty_d75"]) == 0 and float(row["shift_duty_d50"]) == 0


def test_sense_devices_of_the_built_cut_are_the_pair_and_the_output_driver():
    rows = built_rows()
    sense = [row for row in rows if row["rule"] == "sense"]
    print(f"{len(sense)} PMOS follow the read data in the sense amplifiers")
    assert sense and {row["instance"].rsplit("/", 1)[1] for row in sense} == {"x1003", "x1004", "x1007"}

    # the larger of the two orientations is the shift duty
    for row in sense:
        assert max(float(row["duty_d75"]), float(row["complement_duty_d75"])) == float(row["shift_duty_d75"])
