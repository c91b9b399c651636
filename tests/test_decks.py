# Deck generator tests

import math
import os
import re
from pathlib import Path

import pytest

from thaw import characterise, liberty, macro, models, sim
from thaw.checks.kit import KitResult, KitRow, pooled_median_pct
from thaw.decks.access import AccessPlan, ReadPort, Thresholds, access_deck, word_bits
from thaw.decks.capacitance import capacitance_deck, capacitance_pf

CASES = Path(__file__).parent / "cases" / "decks"
CELL = "sky130_sram_1kbyte_1rw1r_32x256_8"
SUPPLY = 1.8
PERIOD_NS = 8.0
SELECTED = (0, 127)
MUX = 2
# Deck times are printed to six significant digits, so a ramp below 10 ns holds to 0.5 %.
RAMP_TOLERANCE = 5e-3
EDGE_TOLERANCE_NS = 1e-5

TEN_NINETY = Thresholds(50.0, 50.0, 50.0, 50.0, 10.0, 90.0, 10.0, 90.0)
# Every field differs from its rise or fall partner, so a swapped edge or sense shows
DISTINCT = Thresholds(
    delay_input_rise=40.0, delay_input_fall=60.0,
    delay_output_rise=45.0, delay_output_fall=55.0,
    slew_lower_rise=10.0, slew_upper_rise=90.0,
    slew_lower_fall=20.0, slew_upper_fall=80.0,
)
SWAPPED = Thresholds(
    delay_input_rise=60.0, delay_input_fall=40.0,
    delay_output_rise=55.0, delay_output_fall=45.0,
    slew_lower_rise=20.0, slew_upper_rise=80.0,
    slew_lower_fall=10.0, slew_upper_fall=90.0,
)

MEASURE = re.compile(
    r"^\.measure tran (?P<name>\S+) trig v\((?P<trig>[^)]+)\) val=(?P<trig_val>\S+) "
    r"(?P<trig_edge>rise|fall)=(?P<trig_count>\d+)(?: td=(?P<trig_td>\S+)n)? "
    r"targ v\((?P<targ>[^)]+)\) val=(?P<targ_val>\S+) (?P<targ_edge>rise|fall)=(?P<targ_count>\d+) "
    r"td=(?P<targ_td>\S+)n$"
)


def port(reads: tuple[int, ...], data_bits: int = 4) -> ReadPort:
    return ReadPort("clk0", "addr0", 8, "dout0", data_bits, "csb0", "web0", reads)


def render_access(thresholds=TEN_NINETY, slew_ns=0.005, reads=(0,), data_bits=4):
    read_port = port(reads, data_bits)
    return access_deck(
        cell="macro",
        corner="tt",
        ports=["vccd1", "vssd1", "clk0", "dout0[0]"],
        netlist=Path("cut.sp"),
        model_lines=["* models"],
        supply=SUPPLY,
        temperature=25.0,
        thresholds=thresholds,
        slew_ns=slew_ns,
        read_ports=[read_port],
        loads_pf={f"dout0[{bit}]": 0.0017225 for bit in range(data_bits)},
        selected_rows=SELECTED,
        column_mux=MUX,
        period_ns=PERIOD_NS,
        static_inputs={"csb0": 0.0, "web0": SUPPLY},
    )


def pwl_points(text: str, source: str) -> list[tuple[float, float]]:
    match = re.search(rf"^{re.escape(source)} \S+ 0 pwl\(([^)]*)\)$", text, re.MULTILINE)
    assert match, f"no PWL source {source} in the deck"
    tokens = match.group(1).split()
    assert len(tokens) % 2 == 0 and all(time.endswith("n") for time in tokens[::2])
    return [(float(time[:-1]), float(level)) for time, level in zip(tokens[::2], tokens[1::2])]


def transitions(points):
    """Each segment that changes level, as (start, end, from, to)."""
    return [(t0, t1, v0, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def level_at(points, time: float) -> float:
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def crossing(points, value: float, edge: str, count: int) -> float:
    """Time of the count-th crossing of value in the given sense."""
    found = 0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (edge == "rise" and v0 < value <= v1) or (edge == "fall" and v0 > value >= v1):
            found += 1
            if found == count:
                return t0 + (value - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"only {found} {edge} crossings of {value}")


def measures(text: str) -> dict[str, dict]:
    lines = [line for line in text.splitlines() if line.startswith(".measure") and " trig " in line]
    parsed = {}
    for line in lines:
        match = MEASURE.match(line)
        assert match, f"unparsed measure line: {line}"
        fields = match.groupdict()
        for key in ("trig_val", "targ_val", "targ_td"):
            fields[key] = float(fields[key])
        for key in ("trig_count", "targ_count"):
            fields[key] = int(fields[key])
        parsed[fields.pop("name")] = fields
    return parsed


def kit_result(errors: list[float]) -> KitResult:
    rows = [KitRow("dout0", "clk0", "falling_edge", "cell_rise", 0.005, 0.0017225, 1.0, 1.0, error)
            for error in errors]
    return KitResult(rows, 0.0, None, len(rows), 0, 25.0, True, [])


# clock ramp and edge placement

def test_ramp_hand_values():
    print("ramp_ns: 5 ps index at 10/90 gives 6.25 ps, at 20/80 gives 8.333 ps")
    assert TEN_NINETY.ramp_ns(0.005) == pytest.approx(0.00625, rel=1e-9)
    twenty_eighty = Thresholds(50.0, 50.0, 50.0, 50.0, 20.0, 80.0, 20.0, 80.0)
    assert twenty_eighty.ramp_ns(0.005) == pytest.approx(0.005 / 0.6, rel=1e-9)


def test_ramp_with_slew_derate():
    print("ramp_ns: 5 ps index at 10/90 with slew derate 0.5 gives a 3.125 ps ramp")
    derated = Thresholds(50.0, 50.0, 50.0, 50.0, 10.0, 90.0, 10.0, 90.0, slew_derate=0.5)
    assert derated.ramp_ns(0.005) == pytest.approx(0.005 * 0.5 / 0.8, rel=1e-9)


# Edge times of a one-read deck at the shipped slews: falling edge at T/8 + ramp, rising edge half a
# period later
ONE_READ_EDGES = [(0.00125, 0.0015625, 1.0015625, 5.0015625), (0.005, 0.00625, 1.00625, 5.00625),
                  (0.04, 0.05, 1.05, 5.05)]


@pytest.mark.parametrize("slew_ns, ramp, falling, rising", ONE_READ_EDGES)
def test_clock_edges_hand_values(slew_ns, ramp, falling, rising):
    print(f"clock PWL at {slew_ns} ns: high from power-up, falls at {falling} ns and rises at {rising} ns")
    text, plan, _ = render_access(slew_ns=slew_ns)
    assert plan.ramp_ns == pytest.approx(ramp, rel=1e-12)
    assert plan.falling_ns(0) == pytest.approx(falling, abs=EDGE_TOLERANCE_NS)
    assert plan.rising_ns(1) == pytest.approx(rising, abs=EDGE_TOLERANCE_NS)
    assert plan.stop_ns == pytest.approx(rising + 4.0, abs=EDGE_TOLERANCE_NS)

    # Check that read 0, captured by the start state, has its rising edge before power-up
    assert plan.rising_ns(0) == pytest.approx(falling - 4.0, abs=EDGE_TOLERANCE_NS) and plan.rising_ns(0) < 0

    # Compare the whole PWL, one falling and one rising edge
    clock = pwl_points(text, "vclk0")
    print(f"  {clock}")
    expected = [(0.0, SUPPLY), (falling - ramp / 2, SUPPLY), (falling + ramp / 2, 0.0),
                (rising - ramp / 2, 0.0), (rising + ramp / 2, SUPPLY)]
    assert len(clock) == len(expected)
    for (time, level), (expected_time, expected_level) in zip(clock, expected):
        assert time == pytest.approx(expected_time, abs=EDGE_TOLERANCE_NS) and level == expected_level


def test_clock_edges_of_three_reads():
    print("clock PWL of a three-read deck at 40 ps: falls at 1.05, 9.05 and 17.05 ns, "
          "rises at 5.05, 13.05 and 21.05 ns")
    text, plan, _ = render_access(slew_ns=0.04, reads=(1, 0, 255))
    edges = transitions(pwl_points(text, "vclk0"))
    centres = [((start + end) / 2, "rise" if high > low else "fall") for start, end, low, high in edges]
    print(f"  {centres}")
    expected = [(1.05, "fall"), (5.05, "rise"), (9.05, "fall"), (13.05, "rise"), (17.05, "fall"), (21.05, "rise")]
    assert [sense for _, sense in centres] == [sense for _, sense in expected]
    for (centre, _), (time, _) in zip(centres, expected):
        assert centre == pytest.approx(time, abs=EDGE_TOLERANCE_NS)
    assert [plan.falling_ns(index) for index in range(3)] == pytest.approx([1.05, 9.05, 17.05], abs=EDGE_TOLERANCE_NS)
    assert [plan.rising_ns(index) for index in range(1, 4)] == pytest.approx([5.05, 13.05, 21.05],
                                                                             abs=EDGE_TOLERANCE_NS)
    assert plan.stop_ns == pytest.approx(25.05, abs=EDGE_TOLERANCE_NS)


@pytest.mark.parametrize("slew_ns", [0.04, 1.0])
def test_clock_pwl_runs_forward(slew_ns):
    thresholds = Thresholds(50.0, 50.0, 50.0, 50.0, 10.0, 90.0, 40.0, 60.0)
    print(f"clock PWL at {slew_ns} ns with 10/90 rise and 40/60 fall thresholds: every time after the one before")
    text, _, _ = render_access(thresholds=thresholds, slew_ns=slew_ns)
    times = [time for time, _ in pwl_points(text, "vclk0")]
    print(f"  times {times}")
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_clock_ramp_holds_past_10_ns():
    print("clock PWL of a three-read deck at 1.25 ps: every ramp holds to 0.5 %")
    text, plan, _ = render_access(slew_ns=0.00125, reads=(1, 0, 255))
    for start, end, _, _ in transitions(pwl_points(text, "vclk0")):
        print(f"edge at {start:.6g} ns ramps {end - start:.6g} ns")
        assert end - start == pytest.approx(plan.ramp_ns, rel=RAMP_TOLERANCE)


def test_falling_clock_ramp_uses_fall_thresholds():
    print("clock PWL with 10/90 rise and 20/80 fall thresholds: the falling ramp is index / 0.6")
    text, _, _ = render_access(thresholds=DISTINCT, slew_ns=0.005)
    falling = [edge for edge in transitions(pwl_points(text, "vclk0")) if edge[3] < edge[2]]
    for start, end, _, _ in falling:
        assert end - start == pytest.approx(0.005 / 0.6, rel=RAMP_TOLERANCE)


def test_addresses_change_in_low_phase():
    reads = (1, 0, 255)
    print(f"addresses for reads {reads}: change only while the clock is low, a ramp clear of every edge")
    text, plan, _ = render_access(slew_ns=0.04, reads=reads)
    ramp = plan.ramp_ns
    clock = pwl_points(text, "vclk0")
    clock_edges = transitions(clock)

    for bit in range(8):
        address = pwl_points(text, f"vaddr0_{bit}")

        # check each change against the clock
        for start, end, _, _ in transitions(address):
            assert end - start == pytest.approx(ramp, rel=RAMP_TOLERANCE)
            assert level_at(clock, (start + end) / 2) == 0.0
            for edge_start, edge_end, _, _ in clock_edges:
                assert end <= edge_start - ramp or start >= edge_end + ramp, (
                    f"addr0[{bit}] changes {start:.6g}-{end:.6g} ns, near the clock edge at {edge_start:.6g} ns"
                )

        # check the address at power-up and at the rising edges that capture reads 1 and 2
        for time, value in zip((0.0, 5.05, 13.05), reads):
            expected = SUPPLY * ((value >> bit) & 1)
            assert level_at(address, time) == pytest.approx(expected), f"addr0[{bit}] at {time} ns"


def test_address_pwl_hand_values():
    print("addresses for reads 1, 0, 255 at 40 ps: each change ramps 50 ps from 2 ns before its rising edge")
    text, _, _ = render_access(slew_ns=0.04, reads=(1, 0, 255))
    expected = {
        0: [(0.0, SUPPLY), (3.05, SUPPLY), (3.1, 0.0), (11.05, 0.0), (11.1, SUPPLY)],
        7: [(0.0, 0.0), (3.05, 0.0), (3.1, 0.0), (11.05, 0.0), (11.1, SUPPLY)],
    }
    for bit, points in expected.items():
        found = pwl_points(text, f"vaddr0_{bit}")
        print(f"  addr0[{bit}]: {found}")
        assert len(found) == len(points)
        for (time, level), (expected_time, expected_level) in zip(found, points):
            assert time == pytest.approx(expected_time, abs=EDGE_TOLERANCE_NS) and level == expected_level


# delay and transition measures

def test_measure_lines_edges_and_counts():
    reads = (1, 0, 255)
    print(f"measures for reads {reads}: rise from the second falling clock edge, fall from the second rising")
    text, plan, edges = render_access(reads=reads)
    clock = pwl_points(text, "vclk0")
    lines = measures(text)
    assert all(values == [0, 1, 0] for values in plan.expected.values())
    assert sorted(lines) == sorted(
        f"{sense}_dout0_{bit}_{kind}" for sense in ("rise", "fall") for bit in range(4)
        for kind in ("delay", "transition")
    )

    for bit in range(4):
        pin = f"dout0[{bit}]"

        # check the rising output's delay
        rise = lines[f"rise_dout0_{bit}_delay"]
        assert (rise["trig"], rise["trig_edge"], rise["trig_count"]) == ("clk0", "fall", 2)
        assert rise["trig_val"] == pytest.approx(0.9)
        assert crossing(clock, rise["trig_val"], "fall", rise["trig_count"]) == pytest.approx(
            9.00625, abs=EDGE_TOLERANCE_NS)
        assert (rise["targ"], rise["targ_edge"], rise["targ_count"]) == (pin, "rise", 1)
        assert rise["targ_val"] == pytest.approx(0.9)
        assert rise["targ_td"] == pytest.approx(9.0, abs=EDGE_TOLERANCE_NS)

        # check the falling output's delay
        fall = lines[f"fall_dout0_{bit}_delay"]
        assert (fall["trig"], fall["trig_edge"], fall["trig_count"]) == ("clk0", "rise", 2)
        assert fall["trig_val"] == pytest.approx(0.9)
        assert crossing(clock, fall["trig_val"], "rise", fall["trig_count"]) == pytest.approx(
            13.00625, abs=EDGE_TOLERANCE_NS)
        assert (fall["targ"], fall["targ_edge"], fall["targ_count"]) == (pin, "fall", 1)
        assert fall["targ_val"] == pytest.approx(0.9)
        assert fall["targ_td"] == pytest.approx(13.0, abs=EDGE_TOLERANCE_NS)

        # check the transitions, 10 to 90 % rising and 90 to 10 % falling
        rise_slew = lines[f"rise_dout0_{bit}_transition"]
        fall_slew = lines[f"fall_dout0_{bit}_transition"]
        assert (rise_slew["trig"], rise_slew["targ"]) == (pin, pin)
        assert (rise_slew["trig_val"], rise_slew["targ_val"]) == (pytest.approx(0.18), pytest.approx(1.62))
        assert (rise_slew["trig_edge"], rise_slew["targ_edge"]) == ("rise", "rise")
        assert float(rise_slew["trig_td"]) == rise_slew["targ_td"] == rise["targ_td"]
        assert (fall_slew["trig_val"], fall_slew["targ_val"]) == (pytest.approx(1.62), pytest.approx(0.18))
        assert (fall_slew["trig_edge"], fall_slew["targ_edge"]) == ("fall", "fall")
        assert float(fall_slew["trig_td"]) == fall_slew["targ_td"] == fall["targ_td"]


def test_measure_lines_of_one_read():
    print("measures for the one read of address 0: rise from the first falling clock edge, fall from the first rising")
    text, plan, _ = render_access(reads=(0,))
    clock = pwl_points(text, "vclk0")
    lines = measures(text)
    assert all(values == [1] for values in plan.expected.values())
    for bit in range(4):
        rise, fall = lines[f"rise_dout0_{bit}_delay"], lines[f"fall_dout0_{bit}_delay"]
        assert (rise["trig_edge"], rise["trig_count"], fall["trig_edge"], fall["trig_count"]) == ("fall", 1, "rise", 1)
        assert crossing(clock, 0.9, "fall", 1) == pytest.approx(1.00625, abs=EDGE_TOLERANCE_NS)
        assert crossing(clock, 0.9, "rise", 1) == pytest.approx(5.00625, abs=EDGE_TOLERANCE_NS)
        assert rise["targ_td"] == pytest.approx(1.0, abs=EDGE_TOLERANCE_NS)
        assert fall["targ_td"] == pytest.approx(5.0, abs=EDGE_TOLERANCE_NS)


@pytest.mark.parametrize("reads, times", [
    ((0,), [4.843125]),
    ((1, 0, 255), [4.843125, 12.843125, 20.843125]),
])
def test_level_measure_times(reads, times):
    print(f"level measures for reads {reads}: 2 % of the period and half a ramp before each capturing rising edge")
    text, _, _ = render_access(reads=reads)
    for bit in range(4):
        for index, time in enumerate(times):
            line = f".measure tran level_dout0_{bit}_{index} find v(dout0[{bit}]) at={time:.6g}n"
            assert line in text.splitlines(), line
    assert f"level_dout0_0_{len(times)}" not in text


def test_thresholds_swapped_change_right_lines():
    print("measures with distinct rise and fall thresholds, then with each pair swapped")
    found = {}
    for label, thresholds in (("distinct", DISTINCT), ("swapped", SWAPPED)):
        lines = measures(render_access(thresholds=thresholds)[0])
        found[label] = lines
        volts = {name: value / 100 * SUPPLY for name, value in vars(thresholds).items()}
        rise, fall = lines["rise_dout0_0_delay"], lines["fall_dout0_0_delay"]
        rise_slew, fall_slew = lines["rise_dout0_0_transition"], lines["fall_dout0_0_transition"]
        print(f"{label}: rise trig {rise['trig_val']:g} V targ {rise['targ_val']:g} V, "
              f"fall trig {fall['trig_val']:g} V targ {fall['targ_val']:g} V")

        # check that each line takes its own threshold
        assert rise["trig_val"] == pytest.approx(volts["delay_input_fall"], abs=1e-6)
        assert rise["targ_val"] == pytest.approx(volts["delay_output_rise"], abs=1e-6)
        assert fall["trig_val"] == pytest.approx(volts["delay_input_rise"], abs=1e-6)
        assert fall["targ_val"] == pytest.approx(volts["delay_output_fall"], abs=1e-6)
        assert rise_slew["trig_val"] == pytest.approx(volts["slew_lower_rise"], abs=1e-6)
        assert rise_slew["targ_val"] == pytest.approx(volts["slew_upper_rise"], abs=1e-6)
        assert fall_slew["trig_val"] == pytest.approx(volts["slew_upper_fall"], abs=1e-6)
        assert fall_slew["targ_val"] == pytest.approx(volts["slew_lower_fall"], abs=1e-6)

    # check that the swap moved every threshold value
    for name in found["distinct"]:
        for key in ("trig_val", "targ_val"):
            assert found["distinct"][name][key] != pytest.approx(found["swapped"][name][key], abs=1e-6)


# access deck in ngspice

# Delays of the RC outputs in closed form: R (C + 1.7225 fF) ln 2 from the 50 % clock edge to the 50 % output,
# and R (C + 1.7225 fF) ln 9 from 10 to 90 %, for 1 kohm and 2 kohm on 200 fF
RC_DELAYS_NS = {0: 0.1398234, 1: 0.2796468}
RC_TRANSITIONS_NS = {0: 0.4432296, 1: 0.8864593}


@pytest.mark.parametrize("reads", [(0,), (1, 0, 255)])
def test_access_deck_in_ngspice(tmp_path, reads):
    print(f"ngspice: access deck for reads {reads} on outputs that follow the inverted clock through RC sections")
    read_port = ReadPort("clk0", "addr0", 8, "dout0", 2, "csb0", "web0", reads)
    text, _, _ = access_deck(
        cell="clocked_rc",
        corner="tt",
        ports=["vccd1", "vssd1", "clk0", "dout0[0]", "dout0[1]"],
        netlist=(CASES / "clocked_rc.sp").resolve(),
        model_lines=["* no kit models"],
        supply=SUPPLY,
        temperature=25.0,
        thresholds=TEN_NINETY,
        slew_ns=0.005,
        read_ports=[read_port],
        loads_pf={"dout0[0]": 0.0017225, "dout0[1]": 0.0017225},
        selected_rows=SELECTED,
        column_mux=MUX,
        period_ns=PERIOD_NS,
        static_inputs={"csb0": 0.0, "web0": SUPPLY},
    )
    measured = sim.run_deck(text, f"clocked_rc_{len(reads)}", tmp_path / "work", None)
    for bit in range(2):
        for sense in ("rise", "fall"):
            delay = measured[f"{sense}_dout0_{bit}_delay"] * 1e9
            transition = measured[f"{sense}_dout0_{bit}_transition"] * 1e9
            print(f"  dout0[{bit}] {sense}: delay {delay:.6f} ns against {RC_DELAYS_NS[bit]} ns, "
                  f"transition {transition:.6f} ns against {RC_TRANSITIONS_NS[bit]} ns")
            assert delay == pytest.approx(RC_DELAYS_NS[bit], rel=1e-3)
            assert transition == pytest.approx(RC_TRANSITIONS_NS[bit], rel=1e-3)

        # Check that each output is high at the end of each read
        for index in range(len(reads)):
            level = measured[f"level_dout0_{bit}_{index}"]
            assert level > 0.99 * SUPPLY, f"dout0[{bit}] read {index} at {level:.4f} V"


# read levels

def level_plan() -> AccessPlan:
    return AccessPlan(PERIOD_NS, 1.0, 0.00625, 20.0, expected={"dout0[12]": [1, 0]})


@pytest.mark.parametrize(
    "one, zero, passes",
    [
        ((1 - characterise.LEVEL_FRACTION) * SUPPLY + 1e-3, characterise.LEVEL_FRACTION * SUPPLY - 1e-3, True),
        ((1 - characterise.LEVEL_FRACTION) * SUPPLY - 1e-3, 0.0, False),
        (SUPPLY, characterise.LEVEL_FRACTION * SUPPLY + 1e-3, False),
        (math.nan, 0.0, False),
        (SUPPLY, math.nan, False),
    ],
)
def test_check_levels_limits(one, zero, passes):
    print(f"check_levels: a 1 read at {one:.4f} V and a 0 at {zero:.4f} V {'pass' if passes else 'fail'}")
    measured = {"level_dout0_12_0": one, "level_dout0_12_1": zero}
    if passes:
        characterise.check_levels(measured, level_plan(), SUPPLY, "levels")
    else:
        with pytest.raises(sim.SimulationError, match="dout0\\[12\\]"):
            characterise.check_levels(measured, level_plan(), SUPPLY, "levels")


def test_check_levels_missing_measure():
    print("check_levels: a missing level measure raises KeyError")
    with pytest.raises(KeyError, match="level_dout0_12_1"):
        characterise.check_levels({"level_dout0_12_0": SUPPLY}, level_plan(), SUPPLY, "levels")


# input capacitance from charge

def test_capacitance_hand_value():
    print("capacitance_pf: -2 fC rising and +2.2 fC falling at 1.8 V give 1.1667 fF, in either order")
    stem = "q_in_csb0"
    value = capacitance_pf({f"{stem}_rise": -2e-15, f"{stem}_fall": 2.2e-15}, stem, SUPPLY)
    assert value == pytest.approx(1.16667e-3, rel=1e-4)
    reversed_value = capacitance_pf({f"{stem}_rise": -2.2e-15, f"{stem}_fall": 2e-15}, stem, SUPPLY)
    assert reversed_value == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("rise, fall", [(2e-15, 2.2e-15), (-2e-15, -2.2e-15)])
def test_capacitance_wrong_sign(rise, fall):
    print(f"capacitance_pf: rise {rise:g} C and fall {fall:g} C fail on sign")
    with pytest.raises(ValueError, match="wrong sign"):
        capacitance_pf({"q_rise": rise, "q_fall": fall}, "q", SUPPLY)


@pytest.mark.parametrize("present", ["q_rise", "q_fall"])
def test_capacitance_missing_measure(present):
    print(f"capacitance_pf: only {present} measured raises KeyError")
    with pytest.raises(KeyError):
        capacitance_pf({present: -1e-15 if present == "q_rise" else 1e-15}, "q", SUPPLY)


def test_capacitance_garbled_measure():
    print("capacitance_pf: a NaN rising charge fails")
    with pytest.raises(ValueError):
        capacitance_pf({"q_rise": math.nan, "q_fall": 2e-15}, "q", SUPPLY)


def test_capacitance_second_simulation(tmp_path):
    print("capacitance deck around 5 fF on addr0[0] (rests low) and 12 fF on csb0 (rests high), tt in ngspice")
    text, stems = capacitance_deck(
        cell="two_inputs",
        corner="tt",
        ports=["vccd1", "vssd1", "csb0", "addr0[0]"],
        netlist=(CASES / "two_inputs.sp").resolve(),
        model_lines=models.section_lines("tt"),
        supply=SUPPLY,
        temperature=25.0,
        pins=["addr0[0]", "csb0"],
        rest_levels={"addr0[0]": 0.0, "csb0": SUPPLY},
        ramp_ns=TEN_NINETY.ramp_ns(0.04),
        window_ns=0.4,
    )
    measured = sim.run_deck(text, "capacitance_two_inputs", tmp_path / "work", None)
    for pin, expected_pf in (("addr0[0]", 0.005), ("csb0", 0.012)):
        value = capacitance_pf(measured, stems[pin], SUPPLY)
        print(f"{pin}: {value * 1e3:.4f} fF, capacitor {expected_pf * 1e3:g} fF")
        assert value == pytest.approx(expected_pf, rel=0.01)


# load assignment and stored words

def test_assign_loads_two_bits_each():
    loads = [0.0017225, 0.00689, 0.02756]
    print(f"assign_loads: {macro.BITS_PER_LOAD} or more bits per load for 6, 7 and 32 bits over {len(loads)} loads")
    for data_bits in (6, 7, 32):
        assignment = macro.assign_loads([port((0,), data_bits)], loads)
        assert sorted(assignment) == sorted(f"dout0[{bit}]" for bit in range(data_bits))
        counts = {load: list(assignment.values()).count(load) for load in loads}
        assert min(counts.values()) >= macro.BITS_PER_LOAD, counts


def test_assign_loads_too_few_bits():
    loads = [0.0017225, 0.00689, 0.02756]
    print("assign_loads: 5 bits for 3 loads fail, on either port")
    with pytest.raises(ValueError, match="5 bits for 3 loads"):
        macro.assign_loads([port((0,), 5)], loads)
    second = ReadPort("clk1", "addr1", 8, "dout1", 5, "csb1", None, (254,))
    with pytest.raises(ValueError, match="dout1"):
        macro.assign_loads([port((0,), 32), second], loads)


def shipped_library() -> liberty.ShippedLibrary:
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_sram_macros" / "lib"
    return liberty.read_shipped(folder / f"{CELL}_TT_1p8V_25C.lib")


def test_word_bits_hand_values():
    print("word_bits, rows (0, 127), mux 2: addresses 0 and 254 read ones, 1 and 255 read zeros")
    for address, value in ((0, 1), (254, 1), (1, 0), (255, 0)):
        assert word_bits(address, 32, SELECTED, MUX) == [value] * 32, address


def test_read_ports_read_ones():
    print("read_ports on the shipped Liberty: every port reads an all-ones word")
    shipped = shipped_library()
    ports = macro.read_ports(shipped, 256, MUX, SELECTED)
    assert [read_port.reads for read_port in ports] == [(0,), (254,)]
    for read_port in ports:
        assert word_bits(read_port.reads[0], read_port.data_bits, SELECTED, MUX) == [1] * read_port.data_bits


@pytest.mark.parametrize("selected, address_zero, address_one", [
    ((0, 127), [0, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 1, 1, 1, 1, 1]),
    ((5, 126), [0, 1, 0, 1, 0, 0, 0, 0], [0, 0, 1, 1, 1, 1, 1, 1]),
])
def test_start_levels_hand_values(selected, address_zero, address_one):
    print(f"start_levels_of on the shipped Liberty, rows {selected}: addresses of the first reads, chip selected, "
          f"read enabled, data and mask low")
    levels = macro.start_levels_of(shipped_library(), MUX)(128, selected)
    print(f"  {levels}")
    expected = {"csb0": 0, "csb1": 0, "web0": 1}
    expected |= {f"din0[{bit}]": 0 for bit in range(32)} | {f"wmask0[{bit}]": 0 for bit in range(4)}
    expected |= {f"addr0[{bit}]": level for bit, level in enumerate(address_zero)}
    expected |= {f"addr1[{bit}]": level for bit, level in enumerate(address_one)}
    assert levels == expected


# pooled median

def test_pooled_median_order_and_count():
    print("pooled_median_pct: 5, 30, 10 % give 10 % in both orders; adding 20 % gives 15 %")
    errors = [0.05, 0.30, 0.10]
    assert pooled_median_pct(kit_result(errors)) == pytest.approx(10.0)
    assert pooled_median_pct(kit_result(errors[::-1])) == pytest.approx(10.0)
    assert pooled_median_pct(kit_result(errors + [0.20])) == pytest.approx(15.0)
    assert pooled_median_pct(kit_result([0.20] + errors[::-1])) == pytest.approx(15.0)


def test_pooled_median_empty():
    print("pooled_median_pct: no compared point fails")
    with pytest.raises(ValueError, match="no point"):
        pooled_median_pct(kit_result([]))


# Slowest read, kit condition, low phase and plateau

def test_read_ports_share_one_row():
    print("read_ports with one selected row: both ports read word 0, all ones")
    ports = macro.read_ports(shipped_library(), 256, MUX, (0,))
    assert [read_port.reads for read_port in ports] == [(0,), (0,)]
    columns = macro.read_columns_of(shipped_library(), MUX)(128, (0,))
    assert columns == set(range(0, 64, 2))


def test_idle_port_holds_its_clock_high():
    print("static_levels: port 1 idle holds clk1 high, port 0 reading leaves clk0 and addr0 to the deck")
    shipped = shipped_library()
    ports = macro.read_ports(shipped, 256, MUX, (0,))
    levels = macro.static_levels(shipped, ports[:1], SUPPLY, ports[1:])
    assert "clk0" not in levels and "addr0[0]" not in levels
    assert levels["clk1"] == SUPPLY and levels["addr1[0]"] == 0.0 and levels["csb1"] == 0.0
    assert levels["web0"] == SUPPLY and levels["din0[5]"] == 0.0

    # both reading, nothing idle: no clock is static
    both = macro.static_levels(shipped, ports, SUPPLY)
    assert "clk0" not in both and "clk1" not in both


@pytest.mark.parametrize("low_ns, rising", [(None, [-3.0, 5.0, 13.0]), (6.0, [-1.0, 7.0, 15.0]),
                                            (2.0, [-5.0, 3.0, 11.0])])
def test_low_phase_edges_hand_values(low_ns, rising):
    print(f"AccessPlan, period 8 ns, first fall at 1 ns, low phase {low_ns}: rising edges {rising}")
    plan = AccessPlan(8.0, first_edge_ns=1.0, ramp_ns=0.0, stop_ns=0.0, low_ns=low_ns)
    assert [plan.rising_ns(index) for index in range(3)] == pytest.approx(rising)
    assert [plan.falling_ns(index) for index in range(3)] == pytest.approx([1.0, 9.0, 17.0])


@pytest.mark.parametrize("low_ns", [0.0, 8.0, 9.0, -1.0])
def test_low_phase_outside_the_period_is_rejected(low_ns):
    with pytest.raises(ValueError, match="low phase"):
        access_deck(
            cell="macro", corner="tt", ports=["clk0"], netlist=Path("cut.sp"), model_lines=[], supply=SUPPLY,
            temperature=25.0, thresholds=TEN_NINETY, slew_ns=0.005, read_ports=[port((0,))], loads_pf={},
            selected_rows=SELECTED, column_mux=MUX, period_ns=8.0, static_inputs={}, low_ns=low_ns,
        )


def one_row_deck(**options):
    return access_deck(
        cell="macro", corner="tt", ports=["clk0"], netlist=Path("cut.sp"), model_lines=[], supply=SUPPLY,
        temperature=25.0, thresholds=TEN_NINETY, slew_ns=0.005, read_ports=[port((0,))],
        loads_pf={f"dout0[{bit}]": 0.0017225 for bit in range(4)}, selected_rows=(0,), column_mux=MUX,
        static_inputs={}, **options,
    )


def test_low_phase_moves_rising_edge_only():
    print("access deck: a 6 ns low phase in a 10 ns period puts the rising edge 6 ns after the fall")
    text, plan, _ = one_row_deck(period_ns=10.0, low_ns=6.0)
    assert plan.rising_ns(1) - plan.falling_ns(0) == pytest.approx(6.0)
    assert plan.high_ns == pytest.approx(4.0)
    assert plan.stop_ns == pytest.approx(plan.rising_ns(1) + 4.0)
    assert "td=" in text


def test_plateau_measure_on_rising_edges_only():
    print("access deck with a sense enable: every rising output gets a plateau measure, no falling one")
    text, _, _ = one_row_deck(period_ns=8.0, sense_enables={"clk0": "s_en0"})
    plateaus = [line for line in text.splitlines() if "_plateau " in line]
    assert len(plateaus) == 4
    assert all("when v(xmacro.s_en0)=0.9 rise=1" in line and line.startswith(".measure tran rise_") for line in plateaus)


def plateau_result(measured: dict[str, float]) -> characterise.PointResult:
    return characterise.PointResult(
        corner=macro.KIT_CORNER, model=None, netlist=Path(),
        plateaus={"dout0": characterise.plateau_rows(port((0,), 4), [measured],
                                                     {f"dout0[{bit}]": 0.001 for bit in range(4)},
                                                     macro.Grid([0.005], [0.001]), SUPPLY)},
    )


def test_plateau_rows_hand_values(tmp_path):
    print("plateau rows: 1.62 V of 1.8 V is 90 %, beside the measured rise transition")
    measured = {}
    for bit, level in enumerate((1.62, 1.44, 1.71, 1.53)):
        measured |= {f"rise_dout0_{bit}_delay": 2e-9, f"rise_dout0_{bit}_plateau": level,
                     f"rise_dout0_{bit}_transition": (bit + 1) * 1e-10}
    result = plateau_result(measured)
    rows = result.plateaus["dout0"]
    assert [row["plateau_pct"] for row in rows] == pytest.approx([90.0, 80.0, 95.0, 85.0])
    assert [row["rise_transition_ns"] for row in rows] == pytest.approx([0.1, 0.2, 0.3, 0.4])
    assert characterise.write_plateaus(result, tmp_path / "plateau.txt") == [80.0, 95.0]
    assert "dout0[2]" in (tmp_path / "plateau.txt").read_text()


def test_plateau_missing_measure_fails():
    measured = {f"rise_dout0_{bit}_delay": 2e-9 for bit in range(4)}
    measured |= {f"rise_dout0_{bit}_transition": 1e-10 for bit in range(4)}
    with pytest.raises(ValueError, match="no plateau"):
        plateau_result(measured)
