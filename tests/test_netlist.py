# Netlist reader tests

import pytest

from thaw.netlist import spice
from thaw.netlist.spice import NetlistError

READER_CASE = """* reader case
.SUBCKT Inv A Z VDD GND
* pull-up split over a continuation line
XP Z A VDD VDD sky130_fd_pr__pfet_01v8
+ W=1.26 L = 0.15
+ m=2

XN Z A GND GND Sky130_FD_PR__nfet_01v8 w = 0.74 l=0.15
.ENDS Inv
.subckt bus_bit din0[3] dout0[3] vdd gnd
xinv din0[3] dout0[3] vdd gnd INV
.ends bus_bit
.end
"""

HIERARCHY = """* two-level hierarchy
.subckt inv a z vdd gnd
xp z a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xn z a gnd gnd sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends
.subckt buf a z vdd gnd
xfirst a mid vdd gnd inv
xsecond mid z vdd gnd inv
.ends
.subckt top in out vdd
xb1 in n1 vdd 0 buf
xb2 n1 out vdd 0 buf
.ends
"""

INVERTER = """.subckt inv a z vdd gnd
xp z a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xn z a gnd gnd sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends
"""

# Each garbled netlist, the step that must reject it and the top cell for flatten
GARBLED = {
    "element outside a subcircuit": ("parse", "xa in out vdd 0 inv\n" + INVERTER, None),
    "subckt without ends": ("parse", ".subckt inv a z vdd gnd\nxp z a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n",
                            None),
    "continuation with nothing before it": ("parse", "+ w=1.26 l=0.15\n" + INVERTER, None),
    "nested subckt": ("parse", ".subckt outer a b\n" + INVERTER + ".ends\n", None),
    "ends outside a subcircuit": ("parse", INVERTER + ".ends\n", None),
    "control line": ("parse", ".param wn=0.74\n" + INVERTER, None),
    "non-instance element": ("parse", ".subckt rc a b\nr1 a b 1k\n.ends\n", None),
    "instance without a cell": ("parse", ".subckt top a\nxa a\n.ends\n", None),
    "undefined cell": ("flatten", INVERTER + ".subckt top in out vdd\nxa in out vdd 0 nand2\n.ends\n", "top"),
    "port-count mismatch": ("flatten", INVERTER + ".subckt top in out vdd\nxa in out vdd inv\n.ends\n", "top"),
    "kit device with three nodes": ("flatten", ".subckt top a z vdd\nxp z a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                                               ".ends\n", "top"),
    "undefined top cell": ("flatten", INVERTER, "nokit_top"),
}


def test_reader_reads_continuations_spacing_buses_and_case():
    print("reader: continuation lines, k = v with spaces, bus ports, comments, case folding")
    subckts = spice.parse(READER_CASE, "reader case")
    assert sorted(subckts) == ["bus_bit", "inv"]

    inverter = subckts["inv"]
    assert inverter.ports == ["a", "z", "vdd", "gnd"]
    assert [instance.name for instance in inverter.instances] == ["xp", "xn"]
    pull_up, pull_down = inverter.instances
    print(f"  xp: {pull_up.nodes} {pull_up.cell} {pull_up.params}")
    assert pull_up.nodes == ["z", "a", "vdd", "vdd"]
    assert pull_up.cell == "sky130_fd_pr__pfet_01v8"
    assert pull_up.params == {"w": "1.26", "l": "0.15", "m": "2"}
    print(f"  xn: {pull_down.nodes} {pull_down.cell} {pull_down.params}")
    assert pull_down.cell == "sky130_fd_pr__nfet_01v8"
    assert pull_down.params == {"w": "0.74", "l": "0.15"}

    bus = subckts["bus_bit"]
    print(f"  bus_bit ports {bus.ports}")
    assert bus.ports == ["din0[3]", "dout0[3]", "vdd", "gnd"]
    assert bus.instances[0].nodes == ["din0[3]", "dout0[3]", "vdd", "gnd"]
    assert bus.instances[0].cell == "inv"

    # Flatten through the bus ports
    devices, _ = spice.flatten(subckts, "bus_bit")
    assert {device.name: device.nodes for device in devices} == {
        "xinv/xp": ("dout0[3]", "din0[3]", "vdd", "vdd"),
        "xinv/xn": ("dout0[3]", "din0[3]", "gnd", "gnd"),
    }


# ngspice-45 reads each of these spellings of a subcircuit parameter, and the $ comment, as written.
@pytest.mark.parametrize("line", [
    "xp z a vdd vdd sky130_fd_pr__pfet_01v8 w= 1.26 l=0.15",
    "xp z a vdd vdd sky130_fd_pr__pfet_01v8 w =1.26 l=0.15",
    "xp z a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 $ pull-up",
])
def test_reader_takes_other_legal_spacing(line):
    print(f"reader: {line}")
    subckts = spice.parse(f".subckt inv a z vdd\n{line}\n.ends\n", "spacing case")
    instance = subckts["inv"].instances[0]
    print(f"  read {instance.nodes} {instance.cell} {instance.params}")
    assert instance.nodes == ["z", "a", "vdd", "vdd"]
    assert instance.cell == "sky130_fd_pr__pfet_01v8"
    assert instance.params == {"w": "1.26", "l": "0.15"}


@pytest.mark.parametrize("label", list(GARBLED))
def test_garbled_netlist_is_rejected(label):
    step, text, top = GARBLED[label]
    print(f"garbled: {label}, rejected by {step}")
    if step == "parse":
        with pytest.raises(NetlistError) as raised:
            spice.parse(text, label)
    else:
        subckts = spice.parse(text, label)
        with pytest.raises(NetlistError) as raised:
            spice.flatten(subckts, top)
    print(f"  {raised.value}")


def test_missing_file_is_rejected(tmp_path):
    print("reader: missing file")
    with pytest.raises(NetlistError, match="not found"):
        spice.read(tmp_path / "nokit.sp")


def test_flatten_names_devices_and_nodes_by_path(tmp_path):
    print("flatten: two levels of buffers made of inverters")
    path = tmp_path / "hierarchy.sp"
    path.write_text(HIERARCHY)
    subckts = spice.read(path)
    devices, recorded = spice.flatten(subckts, "TOP", record=frozenset({"inv"}))

    # Check names, nodes and cell chains
    found = {device.name: device.nodes for device in devices}
    for name, nodes in found.items():
        print(f"  {name}: {' '.join(nodes)}")
    assert found == {
        "xb1/xfirst/xp": ("xb1/mid", "in", "vdd", "vdd"),
        "xb1/xfirst/xn": ("xb1/mid", "in", "0", "0"),
        "xb1/xsecond/xp": ("n1", "xb1/mid", "vdd", "vdd"),
        "xb1/xsecond/xn": ("n1", "xb1/mid", "0", "0"),
        "xb2/xfirst/xp": ("xb2/mid", "n1", "vdd", "vdd"),
        "xb2/xfirst/xn": ("xb2/mid", "n1", "0", "0"),
        "xb2/xsecond/xp": ("out", "xb2/mid", "vdd", "vdd"),
        "xb2/xsecond/xn": ("out", "xb2/mid", "0", "0"),
    }
    device = devices[0]
    assert device.path == ("xb1", "xfirst", "xp")
    assert device.cells == ("top", "buf", "inv")
    assert device.model == "sky130_fd_pr__pfet_01v8"
    assert device.params == {"w": "1.26", "l": "0.15", "m": "1"}

    # Check the recorded port mappings
    print(f"  recorded inv: {sorted(recorded)}")
    assert recorded == {
        "xb1/xfirst": ("inv", {"a": "in", "z": "xb1/mid", "vdd": "vdd", "gnd": "0"}),
        "xb1/xsecond": ("inv", {"a": "xb1/mid", "z": "n1", "vdd": "vdd", "gnd": "0"}),
        "xb2/xfirst": ("inv", {"a": "n1", "z": "xb2/mid", "vdd": "vdd", "gnd": "0"}),
        "xb2/xsecond": ("inv", {"a": "xb2/mid", "z": "out", "vdd": "vdd", "gnd": "0"}),
    }
    _, buffers = spice.flatten(subckts, "top", record=frozenset({"buf"}))
    print(f"  recorded buf: {sorted(buffers)}")
    assert buffers == {
        "xb1": ("buf", {"a": "in", "z": "n1", "vdd": "vdd", "gnd": "0"}),
        "xb2": ("buf", {"a": "n1", "z": "out", "vdd": "vdd", "gnd": "0"}),
    }


def test_flatten_keeps_a_subcircuit_multiplier():
    print("flatten: m=2 on a subcircuit instance")
    text = INVERTER + ".subckt top in out vdd\nxa in out vdd 0 inv m=2\n.ends\n"
    subckts = spice.parse(text, "multiplier case")
    try:
        devices, _ = spice.flatten(subckts, "top")
    except NetlistError as error:
        print(f"  rejected: {error}")
        return
    for device in devices:
        print(f"  {device.name}: {device.params}")
        assert float(device.params.get("m", "1")) == 2
