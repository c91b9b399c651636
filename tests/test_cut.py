# Read-path cut tests

import re
from collections import Counter
from pathlib import Path

import pytest

from thaw import models, sim
from thaw.decks.capacitance import capacitance_deck, capacitance_pf
from thaw.decks.operating_point import node_levels, operating_point_deck
from thaw.netlist import cut, spice
from thaw.netlist.spice import NetlistError

TESTS = Path(__file__).parent
BITCELL = TESTS / "fixtures" / "netlist" / "dp_cell.sp"
FLOP_CELL = TESTS / "fixtures" / "netlist" / "openram_dff.sp"
CASES = TESTS / "cases" / "netlist"
SUPPLY = 1.8
TOLERANCE = 1e-3

# Devices of the kit cell that touch a bitline, by port (the rest touch only q, q_bar, wordlines and rails)
ACCESS_Q = {"x0": "bl1", "x3": "bl0"}
ACCESS_Q_BAR = {"x4": "br1", "x7": "br0"}
TAPS = {"x10": "bl1", "x14": "bl1", "x11": "br1", "x15": "br1"}
HELD_ONLY = {"x1", "x2", "x5", "x6", "x8", "x9", "x12", "x13"}
# Devices of a whole kit cell left after the final merge: x2, x6, x14 and x15 are copies of x1, x5,
# x10 and x11 on the same nets, and the two taps join the other cells' taps on their bitline
WHOLE_CELL = {"x0", "x1", "x3", "x4", "x5", "x7", "x8", "x9", "x12", "x13"}
DOUBLED = {"x1", "x5"}


def first_cut(path: Path, cell: str, selected_rows=(0, -1), **options) -> cut.Cut:
    """The first cut's reductions and stored pattern, on which most cases below were written."""
    options.setdefault("reductions", ("unselected_cells", "idle_drivers"))
    options.setdefault("pattern", "alternate")
    return cut.cut_macro(path, cell, selected_rows, **options)


def macro_file(folder: Path, case: str, edit=None, fixtures=(BITCELL,)) -> Path:
    text = "".join(fixture.read_text() for fixture in fixtures) + (CASES / f"{case}.sp").read_text()
    if edit is not None:
        text = edit(text)
    path = folder / f"{case}.sp"
    path.write_text(text)
    return path


def net(port: str) -> str:
    return re.sub(r"\[(\d+)\]", r"_\1", port)


def deck(title: str, netlist: list[str], bench: list[str]) -> str:
    return "\n".join([f"* {title}", ".options klu", *models.section_lines("tt"), *netlist, *bench, ".end"]) + "\n"


# Stored bits by row and column, written out as literals: ones then zeros along a selected row, and the
# unselected rows alternating from 0 in their own count
BITLINE_PATTERN = [[1], [0], [1], [0], [1], [0], [1]]
ARRAY_PATTERN = [[1, 0], [0, 0], [1, 1], [0, 0], [1, 1], [0, 0], [1, 1], [1, 0]]


def cell_ic(prefix: str, pattern: list[list[int]]) -> list[str]:
    lines = []
    for row, bits in enumerate(pattern):
        for column, bit in enumerate(bits):
            cell = f"{prefix}xbit_r{row}_c{column}"
            lines.append(f".ic v({cell}.q)={bit * SUPPLY:g} v({cell}.q_bar)={(1 - bit) * SUPPLY:g}")
    return lines


def assert_close(label: str, reference: dict[str, float], other: dict[str, float], keys: list[str]) -> None:
    for key in keys:
        print(f"  {label} {key}: {reference[key] * 1e12:.4f} ps against {other[key] * 1e12:.4f} ps")
        assert other[key] == pytest.approx(reference[key], rel=TOLERANCE, abs=0), f"{label} {key}"


@pytest.fixture(scope="module")
def array_macro(tmp_path_factory):
    return macro_file(tmp_path_factory.mktemp("array"), "array_macro")


@pytest.fixture(scope="module")
def array_cut(array_macro):
    return first_cut(array_macro, "array_macro")


@pytest.fixture(scope="module")
def array_devices(array_macro):
    devices, _ = spice.flatten(spice.read(array_macro), "array_macro")
    return {device.name: device for device in devices}


@pytest.fixture(scope="module")
def specialiser():
    return models.Specialiser("tt")


# Stored pattern

@pytest.mark.parametrize("selected, expected", [
    ((0, 7), {0: [1, 0, 1, 0], 7: [1, 0, 1, 0], 1: [0, 0, 0, 0], 2: [1, 1, 1, 1], 5: [0, 0, 0, 0],
              6: [1, 1, 1, 1]}),
    ((0, 2), {0: [1, 0, 1, 0], 2: [1, 0, 1, 0], 1: [0, 0, 0, 0], 3: [1, 1, 1, 1], 4: [0, 0, 0, 0],
              7: [1, 1, 1, 1]}),
    ((2, 5), {2: [1, 0, 1, 0], 5: [1, 0, 1, 0], 0: [0, 0, 0, 0], 1: [1, 1, 1, 1], 3: [0, 0, 0, 0],
              4: [1, 1, 1, 1], 6: [0, 0, 0, 0], 7: [1, 1, 1, 1]}),
])
def test_stored_bit_hand_values(selected, expected):
    print(f"stored_bit: selected rows {selected} of eight, four columns")
    for row, bits in expected.items():
        found = [cut.stored_bit(row, column, selected, "alternate") for column in range(4)]
        print(f"  row {row}: {found}")
        assert found == bits, f"row {row}"


@pytest.mark.parametrize("selected", [
    (0, 7),
    (0, 1),
    (3, 4),
    (0, 2),
])
def test_unselected_cells_split_evenly(selected):
    print(f"stored_bit: share of each value among the unselected rows of eight, selected {selected}")
    for column in range(2):
        bits = Counter(cut.stored_bit(row, column, selected, "alternate") for row in range(8) if row not in selected)
        print(f"  column {column}: {bits[1]} cells '1', {bits[0]} cells '0'")
        assert abs(bits[1] - bits[0]) <= 1, f"column {column}"


# Cut of the eight-row array

def test_selected_rows_are_kept_whole(array_cut, array_devices):
    print("cut: rows 0 and 7 keep every device with its own nodes, copies on the same nets folded")
    assert array_cut.selected_rows == (0, 7)
    assert (array_cut.rows, array_cut.columns) == (8, 2)
    whole = {device.name: device for device in array_cut.devices if device.origin == "selected"}
    expected = {f"xarray/xbit_r{row}_c{column}/{name}" for row in (0, 7) for column in (0, 1) for name in WHOLE_CELL}
    print(f"  {len(whole)} devices kept whole, {len(expected)} expected")
    assert set(whole) == expected and len(expected) == 2 * 2 * 10
    for name, device in whole.items():
        original = array_devices[name]
        assert device.nodes == original.nodes and device.model == original.model, name
        assert "m" not in device.params, name
        copies = 2 if name.rsplit("/", 1)[1] in DOUBLED else 1
        assert device.multiplier == device.members == copies, name


@pytest.mark.parametrize("selected, held_bits, ones, zeros", [
    ((0, -1), {1: 0, 2: 1, 3: 0, 4: 1, 5: 0, 6: 1}, 3, 3),
    ((0,), {1: 0, 2: 1, 3: 0, 4: 1, 5: 0, 6: 1, 7: 0}, 3, 4),
])
def test_unselected_cells_become_bitline_loads(array_macro, selected, held_bits, ones, zeros):
    print(f"cut: unselected cells of the selection {selected} as bitline loads")
    result = first_cut(array_macro, "array_macro", selected)
    merged = [device for device in result.devices if device.origin == "merged"]

    # Sum the access devices by bitline and held level
    loads = Counter()
    for device in merged:
        cell, name = device.name.rsplit("/", 1)
        row, column = map(int, re.search(r"_r(\d+)_c(\d+)$", cell).groups())
        assert device.nodes[1] == "vssd1" and device.nodes[3] == "vssd1", device
        if name in TAPS:
            # the taps of the selected rows join the group, which takes the first selected tap's name
            assert (row, name) == (result.selected_rows[0], {"bl1": "x10", "br1": "x11"}[TAPS[name]]), device
            assert device.nodes == ("vssd1", "vssd1", f"{TAPS[name]}_{column}", "vssd1"), device
            assert device.multiplier == device.members == 16, device
            continue
        bitline = {**ACCESS_Q, **ACCESS_Q_BAR}[name] + f"_{column}"
        held = device.nodes[2] if device.nodes[0] == bitline else device.nodes[0]
        assert bitline in device.nodes and held in ("vccd1", "vssd1"), device

        # The named cell is the first of its group and sets the level
        bit = held_bits[row] if name in ACCESS_Q else 1 - held_bits[row]
        assert held == ("vccd1" if bit else "vssd1"), f"{device.name} held at {held}"
        assert device.multiplier == device.members, device
        loads[bitline, held] += device.multiplier

    # Compare with the hand count of cells per value
    expected = Counter()
    for column in range(2):
        for port in ("0", "1"):
            expected[f"bl{port}_{column}", "vccd1"] = ones
            expected[f"bl{port}_{column}", "vssd1"] = zeros
            expected[f"br{port}_{column}", "vccd1"] = zeros
            expected[f"br{port}_{column}", "vssd1"] = ones
    for key in sorted(expected):
        print(f"  {key[0]} held at {key[1]}: m={loads[key]}")
    assert loads == expected
    assert len(merged) == 2 * (8 + 2)


def test_devices_off_the_bitlines_are_dropped(array_cut, array_devices):
    print("cut: unselected cells lose every device that touches no bitline")
    names = {device.name for device in array_cut.devices}
    unselected = [name for name in array_devices if re.match(r"xarray/xbit_r[1-6]_c\d/", name)]
    dropped = [name for name in unselected if name.rsplit("/", 1)[1] in HELD_ONLY]
    print(f"  {len(dropped)} of {len(unselected)} unselected-cell devices dropped")
    assert len(dropped) == 12 * len(HELD_ONLY)
    assert not names & set(dropped)
    counts = array_cut.counts()
    assert counts["devices_full"] - counts["represented"] == len(dropped)


def test_periphery_is_kept(array_cut, array_devices):
    print("cut: drivers, precharge, control and sense inverters are kept as they are")
    kept = {device.name: device for device in array_cut.devices if device.origin == "kept"}
    periphery = {name: device for name, device in array_devices.items() if not name.startswith("xarray/")}
    print(f"  {len(kept)} kept, {len(periphery)} in the periphery")
    assert set(kept) == set(periphery)
    for name, device in kept.items():
        original = periphery[name]
        assert device.nodes == original.nodes and device.model == original.model, name
        assert device.params == {key: value for key, value in original.params.items() if key != "m"}, name
        assert device.multiplier == int(original.params["m"]), name
    assert kept["xsense0/xpmos"].multiplier == 2
    assert kept["xsense0/xpmos"].nodes == ("dout0[0]", "bl0_0", "vccd1", "vccd1")
    assert kept["xpre_bl0_1"].nodes == ("bl0_1", "p_en_bar0", "vccd1", "vccd1")


def test_counts_add_up(array_cut):
    counts = array_cut.counts()
    print(f"cut: counts {counts}")
    assert counts == {"devices_full": 304, "instances": 108, "kept": 48, "selected_rows": 40, "merged": 20,
                      "represented": 208}
    assert counts["kept"] + counts["selected_rows"] + counts["merged"] == counts["instances"]

    # Count 12 unselected cells with 8 bitline devices each, and the 4 taps of each of the 4 selected cells
    assert sum(device.members for device in array_cut.devices if device.origin == "merged") == 12 * 8 + 16


def test_initial_holds_the_selected_rows(array_cut):
    print(f"cut: initial levels {array_cut.initial}")
    assert array_cut.initial == {
        "xarray/xbit_r0_c0/q": 1.0, "xarray/xbit_r0_c0/q_bar": 0.0,
        "xarray/xbit_r0_c1/q": 0.0, "xarray/xbit_r0_c1/q_bar": 1.0,
        "xarray/xbit_r7_c0/q": 1.0, "xarray/xbit_r7_c0/q_bar": 0.0,
        "xarray/xbit_r7_c1/q": 0.0, "xarray/xbit_r7_c1/q_bar": 1.0,
        # every bitline starts precharged
        "bl0_0": 1.0, "bl0_1": 1.0, "bl1_0": 1.0, "bl1_1": 1.0,
        "br0_0": 1.0, "br0_1": 1.0, "br1_0": 1.0, "br1_1": 1.0,
    }
    lines = cut.initial_lines(array_cut, SUPPLY)
    print(f"  {lines[0]}")
    assert lines[0] == ".ic v(bl0_0)=1.8" and lines[-1] == ".ic v(xarray/xbit_r7_c1/q_bar)=1.8"


def test_whole_array_keeps_every_cell(array_macro, array_devices):
    print("cut: whole_array keeps every cell and starts each from the stored pattern")
    result = first_cut(array_macro, "array_macro", reductions=())
    counts = result.counts()
    print(f"  counts {counts}")
    assert counts == {"devices_full": 304, "instances": 212, "kept": 48, "selected_rows": 16 * 10 + 4,
                      "merged": 0, "represented": 304}

    # Check that every cell keeps its own devices, and that the taps of each bitline join the first cell's
    cells = [f"xarray/xbit_r{row}_c{column}" for row in range(8) for column in range(2)]
    periphery = {name for name in array_devices if not name.startswith("xarray/")}
    expected = periphery | {f"{cell}/{name}" for cell in cells for name in WHOLE_CELL}
    expected |= {f"xarray/xbit_r0_c{column}/{name}" for column in range(2) for name in ("x10", "x11")}
    devices = {device.name: device for device in result.devices}
    assert set(devices) == expected
    for column in range(2):
        for name, bitline in (("x10", "bl1"), ("x11", "br1")):
            tap = devices[f"xarray/xbit_r0_c{column}/{name}"]
            assert tap.nodes == ("vssd1", "vssd1", f"{bitline}_{column}", "vssd1") and tap.origin == "selected"
            assert tap.multiplier == tap.members == 16, tap.name
    assert len(result.initial) == 2 * 16 + 8
    for row, column, bit in ((0, 0, 1), (0, 1, 0), (3, 0, 0), (4, 1, 1), (7, 0, 1), (7, 1, 0)):
        cell = f"xarray/xbit_r{row}_c{column}"
        assert (result.initial[f"{cell}/q"], result.initial[f"{cell}/q_bar"]) == (bit, 1 - bit), cell


# Final merge of parallel copies

@pytest.fixture(scope="module")
def parallel_cut(tmp_path_factory):
    return first_cut(macro_file(tmp_path_factory.mktemp("parallel"), "parallel_devices"), "parallel_devices", (0,))


def test_parallel_copies_merge(parallel_cut):
    print("cut: copies on the same nets merge with their multipliers summed, one net or parameter apart stay")
    devices = {device.name: device for device in parallel_cut.devices}
    for name, device in sorted(devices.items()):
        if not name.startswith("xbit"):
            print(f"  {name}: {device.nodes} {device.params} m={device.multiplier:g} members {device.members}")

    # Check that precharge a (m=1) and b (m=2) become one device
    pre = devices["xpre_a"]
    assert "xpre_b" not in devices
    assert pre.nodes == ("bl0_0", "p_en_bar0", "vccd1", "vccd1") and pre.params == {"w": "0.55", "l": "0.15"}
    assert (pre.multiplier, pre.members, pre.origin) == (3, 2, "kept")

    # Keep c, a drain apart from a, and d, a width apart
    assert devices["xpre_c"].nodes == ("br0_0", "p_en_bar0", "vccd1", "vccd1")
    assert devices["xpre_d"].params == {"w": "0.42", "l": "0.15"}
    for name in ("xpre_c", "xpre_d"):
        assert (devices[name].multiplier, devices[name].members, devices[name].origin) == (1, 1, "kept"), name

    # Check that the two sense inverters become one of m=2
    assert not any(name.startswith("xsense_b/") for name in devices)
    for name, nodes in (("xsense_a/xpmos", ("dout0", "bl0_0", "vccd1", "vccd1")),
                        ("xsense_a/xnmos", ("dout0", "bl0_0", "vssd1", "vssd1"))):
        assert devices[name].nodes == nodes, name
        assert (devices[name].multiplier, devices[name].members, devices[name].origin) == (2, 2, "kept"), name


def test_parallel_copies_in_cells(parallel_cut):
    print("cut: twins inside the selected cell fold, and its taps join the unselected cells' taps")
    devices = {device.name: device for device in parallel_cut.devices}
    cell = "xbit_r0_c0"
    expected = {f"{cell}/{name}" for name in WHOLE_CELL | {"x10", "x11"}}
    assert {name for name in devices if name.startswith(cell + "/")} == expected

    # Check that x2 and x6 fold into x1 and x5, which stay selected
    for name, nodes in (("x1", ("vssd1", "xbit_r0_c0/q_bar", "xbit_r0_c0/q", "vssd1")),
                        ("x5", ("vssd1", "xbit_r0_c0/q", "xbit_r0_c0/q_bar", "vssd1"))):
        device = devices[f"{cell}/{name}"]
        assert device.nodes == nodes, name
        assert (device.multiplier, device.members, device.origin) == (2, 2, "selected"), name

    # Count two taps per bitline in each of four cells, a group that mixes origins
    for name, bitline in (("x10", "bl1_0"), ("x11", "br1_0")):
        tap = devices[f"{cell}/{name}"]
        assert tap.nodes == ("vssd1", "vssd1", bitline, "vssd1") and tap.params == {"w": "0.21", "l": "0.08"}
        assert (tap.multiplier, tap.members, tap.origin) == (8, 8, "merged"), name


def test_parallel_counts(parallel_cut):
    counts = parallel_cut.counts()
    print(f"cut: counts {counts}")
    # Count 8 periphery devices in 5 instances, 12 of the selected cell in 10, 8 access groups of the
    # 3 unselected cells and 2 tap groups of all four, and drop the 3 * 8 devices off the bitlines
    assert counts == {"devices_full": 72, "instances": 25, "kept": 5, "selected_rows": 10, "merged": 10,
                      "represented": 48}


def test_parallel_copies_written_once(tmp_path, parallel_cut):
    print("cut: kit form writes precharge a with m=3 and no line for b")
    path = tmp_path / "parallel_kit.sp"
    cut.write_kit_form(parallel_cut, path, SUPPLY)
    lines = path.read_text().splitlines()
    precharge = [line for line in lines if line.startswith("xxpre_")]
    print("  " + "\n  ".join(precharge))
    assert precharge == [
        "xxpre_a bl0_0 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m=3",
        "xxpre_c br0_0 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m=1",
        "xxpre_d bl0_0 p_en_bar0 vccd1 vccd1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1",
    ]


# Flop start levels

FLOP_PATH = "xaddr_dff/xdff_r0"


def flop_macro(folder: Path, edit=None) -> Path:
    return macro_file(folder, "flop_macro", edit, fixtures=(BITCELL, FLOP_CELL))


def flop_levels(level: int) -> dict[str, float]:
    return {"addr_q": level, f"{FLOP_PATH}/on": 1 - level,
            f"{FLOP_PATH}/a_n8_115#": level, f"{FLOP_PATH}/a_11_624#": 1 - level}


@pytest.mark.parametrize("level, expected", [
    (0, {"addr_q": 0.0, "xaddr_dff/xdff_r0/on": 1.0,
         "xaddr_dff/xdff_r0/a_n8_115#": 0.0, "xaddr_dff/xdff_r0/a_11_624#": 1.0}),
    (1, {"addr_q": 1.0, "xaddr_dff/xdff_r0/on": 0.0,
         "xaddr_dff/xdff_r0/a_n8_115#": 1.0, "xaddr_dff/xdff_r0/a_11_624#": 0.0}),
])
def test_flop_start_levels(tmp_path, level, expected):
    print(f"cut: flop on addr0[0] started at {level}")
    result = first_cut(flop_macro(tmp_path), "flop_macro", start_levels={"addr0[0]": level, "clk0": 1 - level})
    print(f"  initial {result.initial}")
    assert result.initial == expected | {
        # both rows are selected and store a 1, and every bitline starts precharged
        "xbit_r0_c0/q": 1.0, "xbit_r0_c0/q_bar": 0.0, "xbit_r1_c0/q": 1.0, "xbit_r1_c0/q_bar": 0.0,
        "bl0_0": 1.0, "br0_0": 1.0, "bl1_0": 1.0, "br1_0": 1.0,
    }


def test_flop_start_levels_from_callable(tmp_path):
    print("cut: start levels from a callable, which is given the rows and the selected rows")
    calls = []

    def levels(rows, selected):
        calls.append((rows, selected))
        return {"addr0[0]": 1}

    result = first_cut(flop_macro(tmp_path), "flop_macro", (-1,), start_levels=levels)
    print(f"  called with {calls}")
    assert calls == [(2, (1,))]
    assert {node: result.initial[node] for node in flop_levels(1)} == flop_levels(1)


@pytest.mark.parametrize("label, start_levels", [
    ("no start levels", None),
    ("empty start levels", {}),
    ("levels for other pins", {"clk0": 1, "addr0[1]": 0}),
    ("callable without the pin", lambda rows, selected: {"clk0": 1}),
])
def test_flop_without_start_level_is_rejected(tmp_path, label, start_levels):
    print(f"cut: flop on addr0[0], {label}")
    with pytest.raises(ValueError, match=r"no start level for addr0\[0\]") as raised:
        first_cut(flop_macro(tmp_path), "flop_macro", start_levels=start_levels)
    print(f"  {raised.value}")


def test_flop_on_internal_net_is_rejected(tmp_path):
    print("cut: flop whose D is the internal net addr_in, even with a level given for it")
    path = flop_macro(tmp_path, lambda text: text.replace(
        "Xaddr_dff addr0[0] addr_q", "Xaddr_buf addr0[0] addr_in vccd1 vssd1 pinv\nXaddr_dff addr_in addr_q"))
    with pytest.raises(NetlistError, match="addr_in") as raised:
        first_cut(path, "flop_macro", start_levels={"addr0[0]": 0, "addr_in": 1})
    print(f"  {raised.value}")


@pytest.mark.parametrize("level", [1.8, 0.5])
def test_flop_start_level_off_the_rails_is_rejected(tmp_path, level):
    print(f"cut: flop on addr0[0] started at {level}")
    with pytest.raises(ValueError) as raised:
        result = first_cut(flop_macro(tmp_path), "flop_macro", start_levels={"addr0[0]": level})
        print(f"  accepted, addr_q starts at {result.initial['addr_q'] * SUPPLY:g} V")
    print(f"  {raised.value}")


def test_array_without_flops_needs_no_start_levels(array_cut):
    print("cut: the eight-row array has no flop and cuts without start levels")
    assert not any(node.endswith("/on") for node in array_cut.initial)


def flop_bench(ports: list[str], level: int) -> list[str]:
    bench = ["vdd vccd1 0 1.8", "vss vssd1 0 0", "vclk clk0 0 pwl(0 1.8 1n 1.8 1.05n 0)",
             f"vd addr0_0 0 {level * SUPPLY:g}"]
    bench += [f"v{port} {port} 0 0" for port in ports if port.startswith("wl")]
    bench += [f"xm {' '.join(net(port) for port in ports)} flop_macro", ".tran 1p 2n",
              ".measure tran qmin min v(xm.addr_q) from=0 to=2n",
              ".measure tran qmax max v(xm.addr_q) from=0 to=2n",
              f".measure tran master find v(xm.{FLOP_PATH}/a_n8_115#) at=2n"]
    return bench


def run_flop(tmp_path: Path, specialiser, result: cut.Cut, level: int, label: str) -> dict[str, float]:
    path = tmp_path / f"{label}.sp"
    cut.write_specialised(result, path, SUPPLY, specialiser)
    measured = sim.run_deck(deck(f"flop started at {level}, {label}", [f'.include "{path}"'],
                                 flop_bench(result.ports, level)), label, tmp_path / "work", None)
    print(f"  {label}: Q from {measured['qmin']:.4f} V to {measured['qmax']:.4f} V, "
          f"master {measured['master']:.4f} V at 2 ns")
    return measured


def holds(measured: dict[str, float], level: int) -> bool:
    if level:
        return measured["qmin"] > 0.95 * SUPPLY
    return measured["qmax"] < 0.05 * SUPPLY


@pytest.mark.parametrize("level", [0, 1])
def test_flop_holds_start_level_in_ngspice(tmp_path, specialiser, level):
    print(f"ngspice tt: flop started at {level} with D at {level}, clock high for 1 ns, then low")
    result = first_cut(flop_macro(tmp_path), "flop_macro", start_levels={"addr0[0]": level})
    measured = run_flop(tmp_path, specialiser, result, level, f"flop_{level}")

    # Check that Q never leaves the start level, through power-up and the falling clock edge
    assert holds(measured, level)
    assert abs(measured["master"] - level * SUPPLY) < 0.05 * SUPPLY

    # Show that Q flips at power-up when only the slave is started, because the slave is transparent
    # while the clock is high and this ngspice settles the free master at the complement of D
    for node in ("a_n8_115#", "a_11_624#"):
        del result.initial[f"{FLOP_PATH}/{node}"]
    slave_only = run_flop(tmp_path, specialiser, result, level, f"flop_{level}_slave_only")
    assert not holds(slave_only, level)


# Limits and garbled inputs

@pytest.mark.parametrize("selected", [(7,), (-8,)])
def test_last_row_is_accepted(array_macro, selected):
    result = first_cut(array_macro, "array_macro", selected)
    print(f"cut: selection {selected} gives rows {result.selected_rows}")
    assert result.selected_rows == ((7,) if selected == (7,) else (0,))


@pytest.mark.parametrize("selected", [(0, 8), (-9,)])
def test_row_past_the_array_is_rejected(array_macro, selected):
    print(f"cut: selection {selected} of eight rows")
    with pytest.raises((NetlistError, ValueError)):
        result = first_cut(array_macro, "array_macro", selected)
        print(f"  accepted as rows {result.selected_rows}")


@pytest.mark.parametrize("label", ["missing file", "no such cell", "no array names"])
def test_garbled_macro_is_rejected(tmp_path, label):
    print(f"cut: {label}")
    path, cell = macro_file(tmp_path, "array_macro"), "array_macro"
    if label == "missing file":
        path = tmp_path / "nokit.sp"
    elif label == "no such cell":
        cell = "nokit_macro"
    else:
        path = macro_file(tmp_path, "array_macro", lambda text: text.replace("Xbit_r", "Xbit_row"))
    with pytest.raises(NetlistError) as raised:
        first_cut(path, cell)
    print(f"  {raised.value}")


def test_macro_with_other_rail_names_is_rejected(tmp_path):
    print("cut: macro whose rails are vpwr and vgnd")
    path = macro_file(tmp_path, "array_macro",
                      lambda text: text.replace("vccd1", "vpwr").replace("vssd1", "vgnd"))
    with pytest.raises(NetlistError):
        result = first_cut(path, "array_macro")
        rails = {node for device in result.devices for node in device.nodes if node in ("vccd1", "vssd1")}
        print(f"  cut accepted, devices tied to {sorted(rails)}, which are not ports")


def test_fractional_multiplier_is_kept_or_rejected(tmp_path):
    print("cut: precharge device with m=1.5")
    path = macro_file(tmp_path, "array_macro", lambda text: text.replace(
        "Xpre_bl1_0 bl1_0 p_en_bar1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1",
        "Xpre_bl1_0 bl1_0 p_en_bar1 vccd1 vccd1 sky130_fd_pr__pfet_01v8 m=1.5"))
    try:
        result = first_cut(path, "array_macro")
    except (NetlistError, ValueError) as error:
        print(f"  rejected: {error}")
        return
    device = next(device for device in result.devices if device.name == "xpre_bl1_0")
    print(f"  written with m={device.multiplier}")
    assert device.multiplier == 1.5


# Merged copies against explicit ones in ngspice

def bitline_bench(ports: list[str]) -> list[str]:
    bench = ["vdd vccd1 0 1.8", "vss vssd1 0 0",
             "vpre0 p_en_bar0 0 pwl(0 0 100p 0 150p 1.8)", "vpre1 p_en_bar1 0 0", "vport1 row1_b 0 1.8",
             "vrow0 row0_b_0 0 pwl(0 1.8 300p 1.8 350p 0)"]
    bench += [f"vrow{row} row0_b_{row} 0 1.8" for row in range(1, 7)]
    bench += [f"xm {' '.join(net(port) for port in ports)} bitline", "cout dout0 0 2f", ".tran 1p 1.5n",
              ".measure tran tbitline trig v(xm.wl0_0) val=0.9 rise=1 targ v(xm.br0_0) val=0.9 fall=1",
              ".measure tran tsense trig v(row0_b_0) val=0.9 fall=1 targ v(dout0) val=0.9 rise=1",
              ".measure tran vheld find v(xm.bl0_0) at=1.4n"]
    return bench


def test_merged_cells_match_explicit_cells(tmp_path, specialiser):
    print("ngspice tt: one bitline, row 0 read, six unselected cells explicit against merged")
    path = macro_file(tmp_path, "bitline")
    result = first_cut(path, "bitline", (0,))
    print(f"  cut counts {result.counts()}")
    bench = bitline_bench(result.ports)

    # Run every cell explicit from the stored pattern
    full = sim.run_deck(deck("bitline, every cell explicit", [f'.include "{path}"', *cell_ic("xm.", BITLINE_PATTERN)],
                             bench), "bitline_full", tmp_path / "work", None)

    # Run the cut on its specialised models
    cut_path = tmp_path / "bitline_cut.sp"
    cut.write_specialised(result, cut_path, SUPPLY, specialiser)
    merged = sim.run_deck(deck("bitline, cut", [f'.include "{cut_path}"'], bench), "bitline_cut",
                          tmp_path / "work", None)
    assert_close("merged", full, merged, ["tbitline", "tsense"])

    # Check that bl0_0 holds the row's '1' through the read
    for label, run in (("explicit", full), ("merged", merged)):
        print(f"  {label}: bl0_0 at {run['vheld']:.4f} V after the read")
        assert run["vheld"] > 0.95 * SUPPLY

    # Show that the unselected cells load the bitline well past the tolerance
    result.devices = [device for device in result.devices if device.origin != "merged"]
    bare_path = tmp_path / "bitline_bare.sp"
    cut.write_specialised(result, bare_path, SUPPLY, specialiser)
    bare = sim.run_deck(deck("bitline, no unselected cells", [f'.include "{bare_path}"'], bench), "bitline_bare",
                        tmp_path / "work", None)
    print(f"  without the merged loads: tbitline {bare['tbitline'] * 1e12:.4f} ps")
    assert bare["tbitline"] < 0.95 * full["tbitline"]


def fan_out_deck(loads: list[str]) -> str:
    bench = ["vdd vdd 0 1.8", "vin in 0 pwl(0 0 100p 0 130p 1.8 600p 1.8 630p 0)",
             "xdp n in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15",
             "xdn n in 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=0.15", *loads, ".tran 1p 1.2n",
             ".measure tran tfall trig v(in) val=0.9 rise=1 targ v(n) val=0.9 fall=1",
             ".measure tran trise trig v(in) val=0.9 fall=1 targ v(n) val=0.9 rise=1"]
    return deck("inverter fan-out", [], bench)


def test_fan_out_multiplier_matches_copies(tmp_path):
    print("ngspice tt: inverter driving ten inverters, m=10 against ten copies")
    pull_up = "sky130_fd_pr__pfet_01v8 w=1.26 l=0.15"
    pull_down = "sky130_fd_pr__nfet_01v8 w=0.74 l=0.15"
    copies = []
    for index in range(10):
        copies += [f"xlp{index} out{index} n vdd vdd {pull_up}", f"xln{index} out{index} n 0 0 {pull_down}"]
    explicit = sim.run_deck(fan_out_deck(copies), "fan_out_copies", tmp_path, None)
    merged = sim.run_deck(fan_out_deck([f"xlp out n vdd vdd {pull_up} m=10", f"xln out n 0 0 {pull_down} m=10"]),
                          "fan_out_m10", tmp_path, None)
    assert_close("m=10", explicit, merged, ["tfall", "trise"])

    # Show that one load is far from ten
    single = sim.run_deck(fan_out_deck([f"xlp out n vdd vdd {pull_up}", f"xln out n 0 0 {pull_down}"]),
                          "fan_out_one", tmp_path, None)
    print(f"  one load: tfall {single['tfall'] * 1e12:.4f} ps")
    assert single["tfall"] < 0.5 * explicit["tfall"]


# Written forms of the array cut

def array_bench(ports: list[str]) -> list[str]:
    bench = ["vdd vccd1 0 1.8", "vss vssd1 0 0", "vclk clk0 0 pwl(0 0 100p 0 150p 1.8)", "vpre1 p_en_bar1 0 0",
             "vrow0_0 row0_b_0 0 pwl(0 1.8 300p 1.8 350p 0)"]
    bench += [f"vrow0_{row} row0_b_{row} 0 1.8" for row in range(1, 8)]
    bench += [f"vrow1_{row} row1_b_{row} 0 1.8" for row in range(8)]
    bench += [f"xm {' '.join(net(port) for port in ports)} array_macro", "cout0 dout0_0 0 2f",
              "cout1 dout0_1 0 2f", ".tran 1p 1.2n",
              ".measure tran tenable trig v(clk0) val=0.9 rise=1 targ v(xm.p_en_bar0) val=0.9 rise=1",
              ".measure tran tread trig v(row0_b_0) val=0.9 fall=1 targ v(dout0_1) val=0.9 rise=1",
              ".measure tran tcomplement trig v(xm.wl0_0) val=0.9 rise=1 targ v(xm.br0_0) val=0.9 fall=1",
              ".measure tran vheld find v(xm.bl0_0) at=1.1n"]
    return bench


@pytest.fixture(scope="module")
def array_runs(tmp_path_factory, array_macro, array_cut, specialiser):
    print("ngspice tt: kit form, specialised form, whole-array form and full array read row 0")
    folder = tmp_path_factory.mktemp("array_runs")
    bench = array_bench(array_cut.ports)
    kit_path, specialised_path = folder / "kit_form.sp", folder / "specialised.sp"
    whole_path = folder / "whole_array.sp"
    cut.write_kit_form(array_cut, kit_path, SUPPLY)
    cut.write_kit_form(first_cut(array_macro, "array_macro", reductions=()), whole_path, SUPPLY)
    cut.write_specialised(array_cut, specialised_path, SUPPLY, specialiser)
    decks = {
        "kit form": deck("array cut, kit form", [f'.include "{kit_path}"'], bench),
        "specialised": deck("array cut, specialised", [f'.include "{specialised_path}"'], bench),
        "whole array": deck("array cut, whole array", [f'.include "{whole_path}"'], bench),
        "full": deck("array, every cell explicit", [f'.include "{array_macro}"', *cell_ic("xm.xarray.", ARRAY_PATTERN)],
                     bench),
    }
    return {label: sim.run_deck(text, label.replace(" ", "_"), folder, None) for label, text in decks.items()}


def test_written_forms_agree(array_runs):
    print("array cut: specialised form against kit form")
    assert_close("specialised", array_runs["kit form"], array_runs["specialised"],
                 ["tenable", "tread", "tcomplement"])

    # Check that column 0 holds its '1' through the read
    for label, result in array_runs.items():
        print(f"  {label}: bl0_0 at {result['vheld']:.4f} V after the read")
        assert result["vheld"] > 0.95 * SUPPLY


@pytest.mark.parametrize("key", [
    "tenable",
    "tread",
    pytest.param("tcomplement", marks=pytest.mark.xfail(
        strict=True, reason="merged access gates sit on vssd1, while the full array's idle wordlines sit on driver "
                            "outputs, so the unloaded br0_0 falls 0.30% slower in the cut (20.997 ps against "
                            "20.934 ps)")),
])
def test_array_cut_matches_full_array(array_runs, key):
    print(f"array cut: kit form against the full array, {key}")
    assert_close("full", array_runs["full"], array_runs["kit form"], [key])


def test_whole_array_form_matches_full_array(array_runs):
    print("array cut: whole_array kit form against the full array")
    assert_close("whole array", array_runs["full"], array_runs["whole array"], ["tenable", "tread", "tcomplement"])


# Slowest read condition and the merges of the smaller cut

MUX_LEVELS = {"din0[0]": 0, "din0[1]": 0}


@pytest.fixture(scope="module")
def mux_macro(tmp_path_factory):
    return macro_file(tmp_path_factory.mktemp("mux"), "mux_macro", fixtures=(BITCELL, FLOP_CELL))


def mux_cut(path: Path, reductions=cut.REDUCTIONS, levels=MUX_LEVELS, read_columns=frozenset({0, 2})) -> cut.Cut:
    return cut.cut_macro(path, "mux_macro", (0,), reductions=reductions, read_columns=read_columns,
                         start_levels=levels)


@pytest.mark.parametrize("selected, expected", [
    ((0,), {0: [1, 0, 1, 0], 1: [0, 1, 0, 1], 6: [0, 1, 0, 1], 7: [0, 1, 0, 1]}),
    ((3,), {3: [1, 0, 1, 0], 0: [0, 1, 0, 1], 7: [0, 1, 0, 1]}),
])
def test_complement_pattern_hand_values(selected, expected):
    print(f"stored_bit: complement pattern, selected rows {selected}, four columns")
    for row, bits in expected.items():
        found = [cut.stored_bit(row, column, selected) for column in range(4)]
        print(f"  row {row}: {found}")
        assert found == bits


@pytest.mark.parametrize("options, message", [
    ({"reductions": ("unselected_cells", "fewer_rows")}, "unknown reductions"),
    ({"pattern": "checkerboard"}, "stored pattern"),
    ({"reductions": ("idle_drivers",)}, "idle wordline drivers merge only"),
])
def test_unknown_reduction_or_pattern_is_rejected(array_macro, options, message):
    print(f"cut: {options} must be refused")
    with pytest.raises(ValueError, match=message):
        cut.cut_macro(array_macro, "array_macro", (0,), **options)


def test_stored_bit_rejects_unknown_pattern():
    with pytest.raises(ValueError, match="stored pattern"):
        cut.stored_bit(1, 0, (0,), "checkerboard")


def test_unread_columns_need_the_read_columns(mux_macro):
    print("cut: merging unread columns without the read columns, or with a column past the array")
    with pytest.raises(ValueError, match="columns that the decks read"):
        mux_cut(mux_macro, read_columns=None)
    with pytest.raises(ValueError, match="do not lie in the 4 columns"):
        mux_cut(mux_macro, read_columns={0, 4})
    with pytest.raises(ValueError, match="do not lie in the 4 columns"):
        mux_cut(mux_macro, read_columns=set())


def test_unread_columns_merge_with_their_loads(mux_macro):
    print("cut: columns 1 and 3 are read by no port and store the same pattern, so column 3 folds onto 1")
    result = mux_cut(mux_macro, reductions=("unselected_cells", "idle_drivers", "unread_columns"))
    names = {device.name: device for device in result.devices}
    nets = {node for device in result.devices for node in device.nodes}
    assert not {net for net in nets if re.search(r"(^|/)b[lr][01]_3$|_c3/", net)}

    # every bit keeps its own mux device, the unread ones now on column 1's bitline
    assert names["xmux_c1"].nodes == ("br0_1", "sel_1", "out_0", "vssd1")
    assert names["xmux_c3"].nodes == ("br0_1", "sel_1", "out_1", "vssd1")
    assert names["xmux_c0"].nodes == ("br0_0", "sel_0", "out_0", "vssd1")

    # the selected cell of column 1 stands for two, its precharge too
    access = names["xarray/xbit_r0_c1/x3"]
    assert access.multiplier == 2 and access.nodes[0] == "bl0_1"
    precharge = [device for device in result.devices if device.nodes[0] == "br0_1" and device.model.endswith("pfet_01v8")]
    assert [device.multiplier for device in precharge] == [2]
    assert names["xarray/xbit_r0_c0/x3"].multiplier == 1
    assert result.initial["xarray/xbit_r0_c1/q"] == 0.0 and "xarray/xbit_r0_c3/q" not in result.initial


def test_write_path_merges_with_its_pins_kept(mux_macro):
    print("cut: the two data flops and write drivers fold onto the first copy; each pin keeps its input stage")
    result = mux_cut(mux_macro, reductions=("write_path",))
    by_name = {device.name: device for device in result.devices}
    flop = "xdata_dff0/xdff_r0_c0"

    # each pin drives its own input stage, which reaches the folded master node through its own gates
    for bit, owner in ((0, "xdata_dff0/xdff_r0_c0"), (1, "xdata_dff0/xdff_r0_c1")):
        for device in ("x1009", "x1010"):
            found = by_name[f"{owner}/{device}"]
            assert found.nodes[1] == f"din0[{bit}]" and found.multiplier == 1
            assert found.nodes[0].startswith(owner + "/a_161_")
        for device in ("x1003", "x1004"):
            found = by_name[f"{owner}/{device}"]
            assert found.nodes[0] == f"{flop}/a_11_624#" and found.nodes[2].startswith(owner + "/a_161_")
            assert found.multiplier == 1
    assert by_name[f"{flop}/x1001"].multiplier == 2 and by_name[f"{flop}/x1001"].nodes[1] == "clk0"
    assert not [device for device in result.devices if device.name.startswith("xdata_dff0/xdff_r0_c1/")
                and device.name.rsplit("/", 1)[1] not in ("x1003", "x1004", "x1009", "x1010")]

    # each driver keeps its pull-down on its own bitline, on the first driver's gate net
    pulls = sorted((device.nodes[0], device.nodes[1]) for device in result.devices if device.name.endswith("/xpull"))
    assert pulls == [("out_0", "xwrite_driver_array0/xwrite_driver0/pull"),
                     ("out_1", "xwrite_driver_array0/xwrite_driver0/pull")]
    counts = result.counts()
    print(f"  {counts}")
    assert counts["instances"] == 446 - 18 - 8


def pin_capacitance(tmp_path: Path, result: cut.Cut, specialiser, label: str) -> float:
    path = tmp_path / f"{label}.sp"
    cut.write_specialised(result, path, SUPPLY, specialiser)
    rest = {"din0[0]": 0.0, "din0[1]": 0.0, "clk0": SUPPLY}
    text, stems = capacitance_deck(
        cell="mux_macro", corner="tt", ports=result.ports, netlist=path, model_lines=models.section_lines("tt"),
        supply=SUPPLY, temperature=25.0, pins=["din0[0]", "din0[1]", "clk0"], rest_levels=rest, ramp_ns=0.02,
        window_ns=0.4,
    )
    text = text.replace("* outputs are left open", "\n".join(
        f"v{port.replace('[', '_').replace(']', '')} {port} 0 {0.0 if port.startswith(('p_en', 'row')) else SUPPLY}"
        for port in result.ports if port not in ("din0[0]", "din0[1]", "clk0", "vccd1", "vssd1")
        and not port.startswith("dout")))
    measured = sim.run_deck(text, label, tmp_path, None)
    return capacitance_pf(measured, stems["din0[0]"], SUPPLY)


def test_folded_write_path_keeps_pin_capacitance_in_ngspice(tmp_path, mux_macro, specialiser):
    print("ngspice tt: din0[0] swung alone, clocks high, on the folded and the whole write path")
    folded = pin_capacitance(tmp_path, mux_cut(mux_macro, reductions=("write_path",)), specialiser, "folded")
    whole = pin_capacitance(tmp_path, mux_cut(mux_macro, reductions=()), specialiser, "whole")
    print(f"  folded {folded * 1e3:.4f} fF, whole {whole * 1e3:.4f} fF")
    assert whole > 1e-3
    assert folded == pytest.approx(whole, rel=TOLERANCE)


def test_write_path_copies_in_other_states_are_rejected(mux_macro):
    print("cut: data flops that start at different levels cannot merge")
    with pytest.raises(NetlistError, match="start at different levels"):
        mux_cut(mux_macro, levels={"din0[0]": 0, "din0[1]": 1})


def row_sources() -> list[str]:
    """Row 0 of port 0 selected at 300 ps, every other row held off."""
    sources = ["vrow0_0 row0_b_0 0 pwl(0 1.8 300p 1.8 350p 0)"]
    sources += [f"vrow0_{row} row0_b_{row} 0 1.8" for row in range(1, 8)]
    return sources + [f"vrow1_{row} row1_b_{row} 0 1.8" for row in range(8)]


def mux_bench(ports: list[str], data_move: bool) -> list[str]:
    bench = ["vdd vccd1 0 1.8", "vss vssd1 0 0", "vclk clk0 0 pwl(0 1.8 150p 1.8 200p 0 700p 0 750p 1.8)",
             "vpre0 p_en_bar0 0 pwl(0 0 200p 0 250p 1.8)", "vpre1 p_en_bar1 0 1.8",
             "vsel0 sel_0 0 1.8", "vsel1 sel_1 0 0", "vwen w_en 0 0", *row_sources()]
    data = "pwl(0 0 400p 0 450p 1.8)" if data_move else "0"
    bench += [f"vdin0 din0_0 0 {data}", f"vdin1 din0_1 0 {data}"]
    bench += [f"xm {' '.join(net(port) for port in ports)} mux_macro", "cout0 dout0_0 0 2f", "cout1 dout0_1 0 4f",
              ".tran 1p 1.2n",
              ".measure tran tread0 trig v(row0_b_0) val=0.9 fall=1 targ v(dout0_0) val=0.9 rise=1",
              ".measure tran tread1 trig v(row0_b_0) val=0.9 fall=1 targ v(dout0_1) val=0.9 rise=1",
              ".measure tran tunread trig v(row0_b_0) val=0.9 fall=1 targ v(xm.bl0_1) val=1.5 fall=1"]
    return bench


@pytest.mark.parametrize("data_move", [False, True], ids=["data held", "data moving together"])
def test_merged_columns_and_write_path_match_in_ngspice(tmp_path, mux_macro, specialiser, data_move):
    print(f"ngspice tt: mux array, first-cut reductions against all four ({'data moving' if data_move else 'held'})")
    runs = {}
    for label, reductions in (("first", ("unselected_cells", "idle_drivers")), ("all", cut.REDUCTIONS)):
        result = mux_cut(mux_macro, reductions=reductions)
        path = tmp_path / f"{label}.sp"
        cut.write_specialised(result, path, SUPPLY, specialiser)
        text = deck(f"mux array, {label} reductions", [f'.include "{path}"'], mux_bench(result.ports, data_move))
        runs[label] = sim.run_deck(text, f"mux_{label}", tmp_path, None)
    assert_close("all reductions", runs["first"], runs["all"], ["tread0", "tread1", "tunread"])


# Sense amplifier start state

SENSE_AMP = TESTS / "fixtures" / "netlist" / "sense_amp.sp"


@pytest.fixture(scope="module")
def sense_macro(tmp_path_factory):
    return macro_file(tmp_path_factory.mktemp("sense"), "sense_macro", fixtures=(BITCELL, SENSE_AMP))


def sense_cut(path: Path, read_columns=frozenset({0, 2}), **options) -> cut.Cut:
    return cut.cut_macro(path, "sense_macro", (0,), read_columns=read_columns, **options)


@pytest.mark.parametrize("read_columns, held", [({0, 2}, "br"), ({1, 3}, "bl")],
                         ids=["reading ones", "reading zeros"])
def test_sense_input_of_the_discharged_side_starts_high(sense_macro, read_columns, held):
    print(f"cut: reading columns {sorted(read_columns)}, each sense amplifier starts with {held}_out at the supply")
    result = sense_cut(sense_macro, read_columns)
    found = sorted(node for node in result.initial if "_out_" in node)
    print(f"  {found}")
    assert found == [f"{held}_out_0", f"{held}_out_1"]
    assert all(result.initial[node] == 1.0 for node in found)


def test_sense_start_can_be_left_to_the_operating_point(sense_macro):
    result = sense_cut(sense_macro, sense_start=False)
    assert not [node for node in result.initial if "_out_" in node]


def test_sense_start_needs_the_read_columns(sense_macro):
    print("cut: no read columns, or a sense amplifier that reaches two read columns, must be refused")
    with pytest.raises(ValueError, match="sense amplifiers' start state"):
        sense_cut(sense_macro, read_columns=None, reductions=("unselected_cells", "idle_drivers"))
    with pytest.raises(NetlistError, match="not one"):
        sense_cut(sense_macro, read_columns={0, 1}, reductions=("unselected_cells", "idle_drivers"))


def sense_bench(ports: list[str]) -> list[str]:
    bench = ["vdd vccd1 0 1.8", "vss vssd1 0 0", "vclk clk0 0 1.8",
             "vpre0 p_en_bar0 0 pwl(0 0 200p 0 250p 1.8)", "vpre1 p_en_bar1 0 1.8",
             "vsel0 sel_0 0 1.8", "vsel1 sel_1 0 0", "ven s_en 0 pwl(0 0 900p 0 950p 1.8)", *row_sources()]
    bench += [f"xm {' '.join(net(port) for port in ports)} sense_macro", "cout0 dout0_0 0 2f", "cout1 dout0_1 0 2f",
              ".tran 1p 1.4n",
              ".measure tran vbr find v(xm.br_out_0) at=100p",
              ".measure tran vbl find v(xm.bl_out_0) at=100p",
              ".measure tran tread trig v(row0_b_0) val=0.9 fall=1 targ v(dout0_0) val=0.9 rise=1"]
    return bench


def test_sense_start_is_the_slower_side_in_ngspice(tmp_path, sense_macro, specialiser):
    print("ngspice tt: sense amplifier started on the discharged side against the other side")
    runs = {}
    for label in ("discharged side high", "other side high"):
        result = sense_cut(sense_macro)
        if label == "other side high":
            for bit in (0, 1):
                del result.initial[f"br_out_{bit}"]
                result.initial[f"bl_out_{bit}"] = 1.0
        path = tmp_path / f"{label.replace(' ', '_')}.sp"
        cut.write_specialised(result, path, SUPPLY, specialiser)
        text = deck(f"sense amplifier, {label}", [f'.include "{path}"'], sense_bench(result.ports))
        runs[label] = sim.run_deck(text, label.replace(" ", "_"), tmp_path, None)
        print(f"  {label}: br_out {runs[label]['vbr']:.3f} V, bl_out {runs[label]['vbl']:.3f} V, "
              f"read {runs[label]['tread'] * 1e12:.2f} ps")

    # the held input sits at the supply and the other a threshold below it
    held = runs["discharged side high"]
    assert held["vbr"] > 0.99 * SUPPLY
    assert held["vbl"] < 0.9 * SUPPLY
    assert runs["other side high"]["vbr"] < 0.9 * SUPPLY
    assert held["tread"] > runs["other side high"]["tread"]


# Operating point seed

def test_nodeset_lines_skip_held_nodes(mux_macro):
    print("nodesets: a node held by .ic keeps only its .ic, and a node the cut lacks is refused")
    result = mux_cut(mux_macro)
    held = next(iter(result.initial))
    free = next(node for node in cut.inner_nodes(result) if node not in result.initial)
    lines = cut.nodeset_lines(result, {held: 1.8, free: 0.25})
    assert lines == [f".nodeset v({free})=0.25"]
    with pytest.raises(ValueError, match="nodesets for 1 nodes"):
        cut.nodeset_lines(result, {"no/such/node": 0.0})


def test_operating_point_deck_measures_every_node():
    print("operating point deck: one measure at t=0 per inner node, inputs at their levels")
    text, names = operating_point_deck(
        cell="mux_macro", corner="tt", ports=["clk0", "din0[0]", "vccd1", "vssd1"], netlist=Path("cut.sp"),
        model_lines=[], supply=SUPPLY, temperature=25.0, input_levels={"clk0": SUPPLY, "din0[0]": 0.0},
        nodes=["a/b#", "c"],
    )
    assert names == {"node_0": "a/b#", "node_1": "c"}
    assert ".measure tran node_0 find v(xmacro.a/b#) at=0" in text
    assert "vclk0 clk0 0 1.8" in text and "vdin0_0 din0[0] 0 0" in text
    assert node_levels({"node_0": 0.5, "node_1": 1.7}, names) == {"a/b#": 0.5, "c": 1.7}
    with pytest.raises(ValueError, match="no value for c"):
        node_levels({"node_0": 0.5}, names)


def test_seeded_operating_point_keeps_the_read_in_ngspice(tmp_path, mux_macro, specialiser):
    print("ngspice tt: the mux array read with and without nodesets from its solved start state")
    result = mux_cut(mux_macro)
    path = tmp_path / "plain.sp"
    cut.write_specialised(result, path, SUPPLY, specialiser)
    levels = {port: 0.0 for port in result.ports if port not in ("vccd1", "vssd1") and not port.startswith("dout")}
    levels |= {"clk0": SUPPLY, "p_en_bar1": SUPPLY, "sel_0": SUPPLY} | {f"row{port}_b[{row}]": SUPPLY
                                                                     for port in (0, 1) for row in range(8)}
    text, names = operating_point_deck(
        cell="mux_macro", corner="tt", ports=result.ports, netlist=path, model_lines=models.section_lines("tt"),
        supply=SUPPLY, temperature=25.0, input_levels=levels, nodes=cut.inner_nodes(result),
    )
    solved = node_levels(sim.run_deck(text, "operating_point", tmp_path, None), names)

    # the solved state holds the start levels, and a read from it matches the unseeded one
    for node, level in result.initial.items():
        if node in solved:
            assert solved[node] == pytest.approx(level * SUPPLY, abs=0.02), node
    seeded = tmp_path / "seeded.sp"
    cut.write_specialised(result, seeded, SUPPLY, specialiser, nodesets=solved)
    assert ".nodeset v(" in seeded.read_text()
    runs = {}
    for label, netlist in (("plain", path), ("seeded", seeded)):
        runs[label] = sim.run_deck(deck(f"mux array, {label}", [f'.include "{netlist}"'],
                                        mux_bench(result.ports, False)), f"mux_{label}", tmp_path, None)
    assert_close("seeded", runs["plain"], runs["seeded"], ["tread0", "tread1", "tunread"])
