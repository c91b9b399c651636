# Liberty reader and writer tests

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from thaw.liberty import compare_pins, read_shipped, subckt_ports
from thaw.writers.liberty import Arc, MacroModel, Table, read_back, write_liberty

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sky130_sram_1kbyte_1rw1r_32x256_8"


def kit_file(kind: str, name: str) -> Path:
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_sram_macros" / kind / name
    if not path.is_file():
        pytest.fail(f"kit file {path} is missing")
    return path


def shipped_path() -> Path:
    return kit_file("lib", f"{CELL}_TT_1p8V_25C.lib")


def measured_model(shipped) -> MacroModel:
    # Give every table point its own value
    slews = [0.00125, 0.005, 0.04]
    loads = [0.0017225, 0.00689, 0.02756]
    arcs = []
    for port in (0, 1):
        tables = {}
        for number, name in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
            base = 0.3 + 0.1 * port + 0.02 * number if "cell" in name else 0.014 + 0.011 * port + 0.003 * number
            values = [[base + 0.0123457 * row + 0.0456789 * column for column in range(3)] for row in range(3)]
            tables[name] = Table(slews, loads, values)
        arcs.append(Arc(f"dout{port}", f"clk{port}", "falling_edge", "non_unate", tables))
    capacitance = {
        pin.name: 0.00123457 + 0.0001 * number
        for number, pin in enumerate(shipped.cell.pins)
        if pin.direction == "input"
    }
    return MacroModel(shipped.cell.name, "tt_025C_1v80", "tt", 1.8, 25.0, ["fresh, no ageing"], capacitance, arcs)


def test_read_shipped_liberty():
    print("reading the shipped Liberty")
    shipped = read_shipped(shipped_path())
    header = shipped.header
    assert shipped.cell.name == CELL
    assert header.units["time_unit"] == "1ns"
    assert header.capacitive_load_unit == (1.0, "pF")
    for name, value in header.thresholds.items():
        expected = 50.0 if "pct" in name and "slew" not in name else (10.0 if "lower" in name else 90.0)
        assert value == expected, name
    assert len(header.thresholds) == 8
    assert header.slew_derate_from_library is None
    assert header.voltage_map == [("VCCD1", 1.8), ("VSSD1", 0.0)]

    print("checking buses and templates")
    assert shipped.bus_types["data"].bits() == list(range(31, -1, -1))
    for name in ("din0", "dout0", "dout1"):
        assert len(shipped.pin_bits(shipped.cell.pin(name))) == 32
    for name in ("CELL_TABLE", "CONSTRAINT_TABLE"):
        assert shipped.templates[name].index_1.shape == (3,)
        assert shipped.templates[name].index_2.shape == (3,)
    assert list(shipped.templates["CELL_TABLE"].index_1) == [0.00125, 0.005, 0.04]

    print("checking the clock to output arc")
    arc = shipped.cell.timing("dout0", "clk0", "falling_edge")
    assert arc.timing_sense == "non_unate"
    assert set(arc.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert arc.tables["cell_rise"].values.shape == (3, 3)
    assert arc.tables["cell_rise"].values[0, 2] == 0.484
    assert shipped.cell.pin("dout0").memory_read == {"address": "addr0"}
    assert shipped.cell.pin("din0").memory_write == {"address": "addr0", "clocked_on": "clk0"}
    assert shipped.cell.pin("clk0").clock and not shipped.cell.pin("csb0").clock
    assert [pg_pin.name for pg_pin in shipped.cell.pg_pins] == ["vccd1", "vssd1"]


def test_missing_and_garbled_liberty_fail(tmp_path):
    print("missing file")
    with pytest.raises(ValueError, match="missing"):
        read_shipped(tmp_path / "absent.lib")

    text = (CASES / "two_port.lib").read_text()
    print("truncated file")
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError, match="truncated.lib"):
        read_shipped(truncated)

    print("garbled number in a table")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace("0.28125, 0.34375", "0.28125, 0.3x375", 1))
    with pytest.raises(ValueError, match="unparsed"):
        read_shipped(garbled)

    print("ragged table")
    ragged = tmp_path / "ragged.lib"
    ragged.write_text(text.replace('"0.375, 0.4375, 0.625"', '"0.375, 0.4375"', 1))
    with pytest.raises(ValueError, match="cell_rise"):
        read_shipped(ragged)

    print("missing threshold")
    missing = tmp_path / "no_threshold.lib"
    missing.write_text(text.replace("slew_upper_threshold_pct_fall : 80.0;", ""))
    with pytest.raises(ValueError, match="slew_upper_threshold_pct_fall"):
        read_shipped(missing)


def test_subckt_ports_of_kit_netlist():
    print("reading the kit netlist ports")
    ports = subckt_ports(kit_file("spice", f"{CELL}.spice"), CELL)
    assert ports[0] == "din0[31]" and ports[-2:] == ["vccd1", "vssd1"]
    assert len(ports) == 32 + 8 + 8 + 5 + 4 + 32 + 32 + 2
    comparison = compare_pins(read_shipped(shipped_path()), ports)
    assert comparison.liberty_without_port == []
    assert comparison.ports_without_liberty == []


def test_compare_pins_lists_extra_bus(tmp_path):
    print("comparing the two-port case")
    shipped = read_shipped(CASES / "two_port.lib")
    ports = subckt_ports(CASES / "two_port.spice", "two_port_ram")
    assert ports[-3:] == ["vpwr", "vgnd", "vpb"]
    comparison = compare_pins(shipped, ports)
    assert comparison.liberty_without_port == ["wmask1[1]", "wmask1[0]"]
    assert comparison.ports_without_liberty == ["vpb"]
    assert comparison.pins_without_port == ["wmask1"]
    assert not comparison.covers("wmask1") and comparison.covers("wmask0")
    assert comparison.dropped_arcs(shipped) == ["wmask1 clk0 setup_rising"]

    print("missing netlist and missing subcircuit")
    with pytest.raises(ValueError, match="missing"):
        subckt_ports(tmp_path / "absent.spice", "two_port_ram")
    with pytest.raises(ValueError, match="nokit_ram"):
        subckt_ports(CASES / "two_port.spice", "nokit_ram")


def test_write_and_read_back(tmp_path):
    shipped = read_shipped(shipped_path())
    model = measured_model(shipped)
    path = write_liberty(model, shipped, tmp_path / "macro.lib")
    print(f"wrote {path.stat().st_size} bytes, reading back")
    read_back(path, model, shipped)

    print("checking what was and was not written")
    written = read_shipped(path)
    assert written.name == f"{CELL}_tt_025C_1v80"
    assert written.header.thresholds == shipped.header.thresholds
    assert written.cell.area == shipped.cell.area
    assert written.cell.pin("dout0").max_capacitance == 0.02756
    assert sum(len(pin.timing) for pin in written.cell.pins) == 2
    text = path.read_text()
    for shipped_only in ("0.103", "0.339", "0.00689;", "internal_power", "leakage_power (", "constraint"):
        assert shipped_only not in text, shipped_only
    assert "fresh, no ageing" in text

    print("mutating one table value")
    value = f"{model.arcs[1].tables['cell_fall'].values[2][1]:.6g}"
    assert text.count(value) == 1
    mutated = tmp_path / "mutated.lib"
    mutated.write_text(text.replace(value, f"{float(value) * 1.0001:.6g}"))
    with pytest.raises(ValueError, match="dout1 from clk1 falling_edge cell_fall values"):
        read_back(mutated, model, shipped)

    print("mutating one threshold")
    mutated.write_text(text.replace("slew_upper_threshold_pct_rise : 90.0", "slew_upper_threshold_pct_rise : 80.0"))
    with pytest.raises(ValueError, match="slew_upper_threshold_pct_rise"):
        read_back(mutated, model, shipped)


def test_writer_carries_slew_derate(tmp_path):
    print("writing the two-port case with its slew derate")
    shipped = read_shipped(CASES / "two_port.lib")
    table = Table([0.01, 0.03], [0.001, 0.003, 0.005], [[0.1, 0.2, 0.3], [0.15, 0.25, 0.35]])
    arc = Arc("dout0", "clk0", "falling_edge", "non_unate", {"cell_rise": table})
    capacitance = {"din0": 0.001, "addr0": 0.0011, "wmask0": 0.0012, "wmask1": 0.0013, "csb0": 0.0014, "clk0": 0.0015}
    model = MacroModel("two_port_ram", "hot_125C_1v60", "tt", 1.6, 125.0, [], capacitance, [arc])
    path = write_liberty(model, shipped, tmp_path / "two_port.lib")
    read_back(path, model, shipped)
    written = read_shipped(path)
    assert written.header.slew_derate_from_library == 0.5
    assert written.header.voltage_map == [("VPWR", 1.6), ("VGND", 0.0)]
    assert written.header.nom_temperature == 125.0
    print("the shipped max_capacitance of 0.004 pF is tighter than the table's last load of 0.005 pF")
    assert written.cell.pin("dout0").max_capacitance == 0.004
    assert written.cell.pin("dout0").min_capacitance == 0.001


def test_writer_refuses_incomplete_model(tmp_path):
    shipped = read_shipped(CASES / "two_port.lib")
    table = Table([0.01], [0.001], [[0.1]])
    arc = Arc("dout0", "clk0", "falling_edge", "non_unate", {"cell_rise": table})
    capacitance = {"din0": 0.001, "addr0": 0.0011, "wmask0": 0.0012, "wmask1": 0.0013, "csb0": 0.0014}

    print("input without capacitance")
    model = MacroModel("two_port_ram", "tt_025C_1v80", "tt", 1.8, 25.0, [], capacitance, [arc])
    with pytest.raises(ValueError, match="clk0"):
        write_liberty(model, shipped, tmp_path / "a.lib")

    print("table that does not match its index")
    capacitance["clk0"] = 0.002
    bad = Arc("dout0", "clk0", "falling_edge", "non_unate", {"cell_rise": Table([0.01, 0.02], [0.001], [[0.1]])})
    model = MacroModel("two_port_ram", "tt_025C_1v80", "tt", 1.8, 25.0, [], capacitance, [bad])
    with pytest.raises(ValueError, match="cell_rise"):
        write_liberty(model, shipped, tmp_path / "b.lib")

    print("arc on a pin the cell lacks")
    stray = Arc("dout9", "clk0", "falling_edge", "non_unate", {"cell_rise": table})
    model = MacroModel("two_port_ram", "tt_025C_1v80", "tt", 1.8, 25.0, [], capacitance, [stray])
    with pytest.raises(ValueError, match="dout9"):
        write_liberty(model, shipped, tmp_path / "c.lib")


def test_opensta_reads_written_liberty(tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    shipped = read_shipped(shipped_path())
    path = write_liberty(measured_model(shipped), shipped, tmp_path / "macro.lib")

    print("reading the written Liberty in OpenSTA")
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {path}\n"
        f"set cell [get_lib_cells */{CELL}]\n"
        'puts "arcs [llength [concat {*}[get_timing_edges -of_objects $cell]]]"\n'
    )
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(output.strip().splitlines()[-1])
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "arcs 64" in output, output
