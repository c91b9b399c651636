# Slew and load limits of the written Liberty

import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from test_liberty import measured_model, shipped_path
from thaw.liberty import read_shipped
from thaw.writers.liberty import (CONSTRAINT_VARIABLES, Arc, MacroModel, Table, default_max_transition, pin_limits,
                                  read_back, write_liberty)

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sky130_sram_1kbyte_1rw1r_32x256_8"
GRID_END_NS = 0.04


def limits_model(shipped, slews, loads, constrained, largest_transition=0.05) -> MacroModel:
    """The limits case with one clock-to-output arc and one address setup arc, every corner of each table its own."""
    delays = [[0.2 + 0.01 * row + 0.003 * column for column in range(len(loads))] for row in range(len(slews))]
    transitions = [[0.01 + 0.002 * row + 0.001 * column for column in range(len(loads))] for row in range(len(slews))]
    transitions[-1][-1] = largest_transition
    output = Arc("dout0", "clk0", "falling_edge", "non_unate",
                 {"cell_rise": Table(slews, loads, delays), "rise_transition": Table(slews, loads, transitions)})
    related = [0.01, 0.05]
    setup = Table(related, constrained, [[0.1, 0.12], [0.11, 0.14]], CONSTRAINT_VARIABLES)
    address = Arc("addr0", "clk0", "setup_rising", None, {"rise_constraint": setup})
    capacitance = {"din0": 0.001, "addr0": 0.0011, "wmask0": 0.0012, "wmask1": 0.0013, "csb0": 0.0014, "clk0": 0.0015}
    return MacroModel("two_port_ram", "tt_025C_1v80", "tt", 1.8, 25.0, [], capacitance, [output, address])


# tighter of the shipped limit and the grid's end, in both orders

def test_grid_tighter_than_the_shipped_limits(tmp_path):
    shipped = read_shipped(CASES / "limits.lib")
    model = limits_model(shipped, [0.01, 0.03], [0.002, 0.003], [0.01, 0.02])
    limits = pin_limits(model, shipped)
    print(f"grid inside the shipped limits: {limits}")
    assert limits["clk0"] == {"max_transition": 0.03}
    assert limits["addr0"] == {"max_transition": 0.02}
    assert limits["dout0"] == {"min_capacitance": 0.002, "max_capacitance": 0.003}
    read_back(write_liberty(model, shipped, tmp_path / "grid.lib"), model, shipped)


def test_shipped_limits_tighter_than_the_grid(tmp_path):
    shipped = read_shipped(CASES / "limits.lib")
    model = limits_model(shipped, [0.01, 0.08], [0.001, 0.005], [0.01, 0.04])
    limits = pin_limits(model, shipped)
    print(f"grid past the shipped limits: {limits}")
    assert limits["clk0"] == {"max_transition": 0.05}, "the constraint table's related slew ends first"
    assert limits["addr0"] == {"max_transition": 0.03}
    assert limits["dout0"] == {"min_capacitance": 0.0015, "max_capacitance": 0.004}
    read_back(write_liberty(model, shipped, tmp_path / "shipped.lib"), model, shipped)


def test_pins_without_tables_keep_their_shipped_limit_only():
    shipped = read_shipped(CASES / "limits.lib")
    limits = pin_limits(limits_model(shipped, [0.01, 0.03], [0.002, 0.003], [0.01, 0.02]), shipped)
    print(f"wmask0 {limits.get('wmask0')}, csb0 {limits.get('csb0')}, din0 {limits.get('din0')}")
    assert limits["wmask0"] == {"max_transition": 0.05}
    assert "csb0" not in limits and "din0" not in limits and "wmask1" not in limits


# default_max_transition, just inside and just past the tables' largest output transition

def test_default_max_transition_is_carried_while_no_output_transition_exceeds_it(tmp_path):
    shipped = read_shipped(CASES / "limits.lib")
    model = limits_model(shipped, [0.01, 0.03], [0.002, 0.003], [0.01, 0.02], largest_transition=0.07)
    assert default_max_transition(model, shipped) == (0.07, None)
    path = write_liberty(model, shipped, tmp_path / "carried.lib")
    read_back(path, model, shipped)
    assert "default_max_transition : 0.07;" in path.read_text()


def test_default_max_transition_is_left_out_with_its_reason_just_past_it(tmp_path):
    shipped = read_shipped(CASES / "limits.lib")
    model = limits_model(shipped, [0.01, 0.03], [0.002, 0.003], [0.01, 0.02], largest_transition=0.0700001)
    value, reason = default_max_transition(model, shipped)
    print(reason)
    assert value is None and "0.07 ns" in reason and "0.0700001 ns" in reason and "output pins" in reason
    path = write_liberty(model, shipped, tmp_path / "left_out.lib")
    read_back(path, model, shipped)
    text = path.read_text()
    header = " ".join(line.strip(" *") for line in text[:text.index("*/")].splitlines())
    assert "default_max_transition (0.07 ns in the shipped Liberty) is left out" in header
    assert "default_max_transition :" not in text[text.index("*/"):]


# read-back of a limit that was garbled or dropped

def test_read_back_refuses_a_changed_or_missing_limit(tmp_path):
    shipped = read_shipped(CASES / "limits.lib")
    model = limits_model(shipped, [0.01, 0.03], [0.002, 0.003], [0.01, 0.02], largest_transition=0.07)
    text = write_liberty(model, shipped, tmp_path / "written.lib").read_text()
    mutated = tmp_path / "mutated.lib"
    cases = [
        ("max_transition : 0.03;", "max_transition : 0.031;", "clk0 max_transition"),
        ("max_transition : 0.05;", "", "wmask0 max_transition"),
        ("min_capacitance : 0.002;", "", "dout0 min_capacitance"),
        ("default_max_transition : 0.07;", "", "default_max_transition"),
        ("      capacitance : 0.0014;", "      capacitance : 0.0014;\n      max_transition : 0.5;", "csb0"),
    ]
    for old, new, word in cases:
        assert text.count(old) == 1, old
        mutated.write_text(text.replace(old, new))
        print(f"{old!r} -> {new!r}")
        with pytest.raises(ValueError, match=word):
            read_back(mutated, model, shipped)


# OpenSTA on the default macro, one address and one clock slew each side of the grid's end

def macro_with_setup(shipped) -> MacroModel:
    model = measured_model(shipped)
    slews = [0.00125, 0.005, GRID_END_NS]
    values = [[0.1 + 0.01 * row + 0.002 * column for column in range(3)] for row in range(3)]
    setup = Table(slews, slews, values, CONSTRAINT_VARIABLES)
    arcs = [Arc(f"addr{port}", f"clk{port}", "setup_rising", None, {"rise_constraint": setup, "fall_constraint": setup})
            for port in (0, 1)]
    return replace(model, arcs=model.arcs + arcs)


def case_library(tmp_path: Path) -> Path:
    """The default macro's Liberty with setup and hold on the address buses, written and read back."""
    shipped = read_shipped(shipped_path())
    model = macro_with_setup(shipped)
    library = write_liberty(model, shipped, tmp_path / "macro.lib")
    read_back(library, model, shipped)
    return library


def reported_slews(tmp_path: Path, slew_ns: float, propagated: bool, library: Path | None = None) -> dict[str, str]:
    """Run OpenSTA on one macro instance and return the pins it reports past max_transition, with their slack."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    library = library or case_library(tmp_path)
    clock = (f"set_propagated_clock [get_clocks clk0]\nset_input_transition {slew_ns} [get_ports clk0]\n" if propagated
             else f"set_clock_transition {slew_ns} [get_clocks clk0]\n")
    script = tmp_path / "slews.tcl"
    script.write_text(
        f"read_liberty {library}\n"
        f"read_verilog {CASES / 'macro_top.v'}\n"
        "link_design macro_top\n"
        "create_clock -name clk0 -period 20 [get_ports clk0]\n"
        f"{clock}"
        f"set_input_transition {slew_ns} [get_ports addr0*]\n"
        "set_input_delay 1 -clock clk0 [get_ports addr0*]\n"
        "report_check_types -max_slew -violators -digits 6\n"
        'puts "checked"\n')
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "checked" in output, output
    assert "Warning" not in output and "Error" not in output, output
    found = dict(re.findall(r"^macro/(\S+)\s+\S+\s+\S+\s+(\S+) \(VIOLATED\)", output, re.M))
    print(f"slew {slew_ns} ns, {'propagated' if propagated else 'ideal'} clock: {sorted(found) or 'nothing'} reported")
    return found


def test_opensta_reports_a_clock_and_an_address_slew_just_past_the_grid(tmp_path):
    found = reported_slews(tmp_path, GRID_END_NS + 0.0001, propagated=True)
    assert "clk0" in found
    assert {f"addr0[{bit}]" for bit in range(8)} <= set(found)


def test_opensta_reports_no_slew_just_inside_the_grid(tmp_path):
    assert reported_slews(tmp_path, GRID_END_NS - 0.000001, propagated=True) == {}


@pytest.mark.xfail(strict=True, reason="thaw-miss:sta-slew-at-grid-end: OpenSTA holds max_transition 0.04 as "
                                       "0.039999999 ns and the slew as 0.040000003 ns")
def test_opensta_reports_no_slew_at_the_grid_end(tmp_path):
    assert reported_slews(tmp_path, GRID_END_NS, propagated=True) == {}


@pytest.mark.xfail(strict=True, reason="thaw-miss:sta-ideal-clock-slew: an ideal clock's slew is not checked "
                                       "against max_transition")
def test_opensta_reports_an_ideal_clock_slew_just_past_the_grid(tmp_path):
    assert "clk0" in reported_slews(tmp_path, GRID_END_NS + 0.0001, propagated=False)


# limits of the CI build's signed-off Liberty

BUILT = Path(__file__).resolve().parents[1] / "build" / "example" / "liberty"


def test_built_liberty_limits_and_opensta_at_the_grid_end(tmp_path):
    path = BUILT / f"{CELL}_85c_1v80_8y_d75.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; build the CI sample first (python3 -m thaw run --ci)")
    built = read_shipped(path)
    shipped = read_shipped(shipped_path())
    for name in ("clk0", "clk1", "addr0", "addr1", "wmask0"):
        assert built.cell.pin(name).max_transition == GRID_END_NS, name
    for name in ("csb0", "csb1", "web0", "din0"):
        assert built.cell.pin(name).max_transition is None, name
    for name in ("dout0", "dout1"):
        pin = built.cell.pin(name)
        limits = (shipped.cell.pin(name).min_capacitance, shipped.cell.pin(name).max_capacitance)
        assert (pin.min_capacitance, pin.max_capacitance) == pytest.approx(limits, rel=1e-6), name
    assert built.header.default_max_transition is None
    assert "default_max_transition (0.5 ns in the shipped Liberty) is left out" in path.read_text()

    print("OpenSTA on the built file, 0.1 ps past and 1 fs inside the grid's end")
    past = reported_slews(tmp_path, GRID_END_NS + 0.0001, propagated=True, library=path)
    assert {"clk0"} | {f"addr0[{bit}]" for bit in range(8)} <= set(past)
    assert reported_slews(tmp_path, GRID_END_NS - 0.000001, propagated=True, library=path) == {}
