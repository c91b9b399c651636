# Read-path cut of an SRAM macro

from __future__ import annotations

import re
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from thaw.netlist import spice

# Array cells and the level of each internal node of a cell that is not on a selected row.
# "stored" takes the cell's stored bit, "stored_bar" its complement. Replica cells tie their
# own node low, and dummy cells have no path to the supply.
ARRAY_CELLS: dict[str, dict[str, str]] = {
    "sky130_fd_bd_sram__openram_dp_cell": {"q": "stored", "q_bar": "stored_bar"},
    "sky130_fd_bd_sram__openram_dp_cell_replica": {"q": "0"},
    "sky130_fd_bd_sram__openram_dp_cell_dummy": {"1": "0", "2": "0", "3": "0", "4": "0"},
}
WORDLINE_PORTS = ("wl0", "wl1")
# Every flop starts holding the level that its input pin has in the first read, master and slave
# alike, so the cut powers up in the precharge phase of that read with the clock high. A flop left
# to the operating point can settle between its levels and leave the nets it drives floating.
FLOP = "sky130_fd_bd_sram__openram_dff"
FLOP_NODES = {"q": "level", "on": "inverse", "a_n8_115#": "level", "a_11_624#": "inverse"}
# Wordline drivers (decode input A, enable B, wordline Z) and the row decode gates that feed them.
# On an unselected row the decode output stays low through every read of the selected rows,
# so that row's driver is an idle copy: copies share their enable and merge into one instance,
# and the decode gate, whose inputs and output no longer switch, is left out.
WORDLINE_DRIVER = "wordline_driver"
DECODE_GATES = ("and2_dec", "and3_dec", "and4_dec")
SUPPLY = "vccd1"
GROUND = "vssd1"

_ROW = re.compile(r"_r(\d+)_c(\d+)$")


@dataclass
class CutDevice:
    name: str
    model: str
    nodes: tuple[str, str, str, str]
    params: dict[str, str]
    multiplier: float
    origin: str  # kept, selected, merged
    members: int = 1


@dataclass
class Cut:
    cell: str
    ports: list[str]
    devices: list[CutDevice]
    initial: dict[str, float]  # node -> volts, as fractions of the supply (0 or 1)
    selected_rows: tuple[int, ...]
    rows: int
    columns: int
    full_count: int
    notes: list[str] = field(default_factory=list)

    def counts(self) -> dict[str, int]:
        by_origin = Counter(device.origin for device in self.devices)
        return {
            "devices_full": self.full_count,
            "instances": len(self.devices),
            "kept": by_origin["kept"],
            "selected_rows": by_origin["selected"],
            "merged": by_origin["merged"],
            "represented": sum(device.members for device in self.devices),
        }


def stored_bit(row: int, column: int, selected: tuple[int, ...]) -> int:
    """Bit held by the cell at (row, column) when the cut and the full macro start."""
    if row in selected:
        # The word in the first column of the mux holds ones and the other word zeros, so one
        # read of the first word moves every output bit.
        return 1 - column % 2
    # count the unselected rows alone, so half of them store each value
    below = sum(1 for chosen in selected if chosen < row)
    return (row - below) % 2


def _cell_position(path: str) -> tuple[int, int] | None:
    match = _ROW.search(path)
    if not match:
        return None
    return int(match.group(1)), int(match.group(2))


def cut_macro(
    netlist: Path,
    cell: str,
    selected_rows: tuple[int, ...] = (0, -1),
    whole_array: bool = False,
    start_levels=None,
) -> Cut:
    """Cut the macro to its read path. With whole_array every cell stays, for the comparison run."""
    subckts = spice.read(netlist)
    cell = cell.lower()
    if cell not in subckts:
        raise spice.NetlistError(f"{netlist}: no subcircuit {cell}")
    recorded = frozenset(ARRAY_CELLS) | {FLOP, WORDLINE_DRIVER, *DECODE_GATES}
    devices, instances = spice.flatten(subckts, cell, record=recorded)
    flops = {path: ports for path, (kind, ports) in instances.items() if kind == FLOP}
    drivers = {path: ports for path, (kind, ports) in instances.items() if kind == WORDLINE_DRIVER}
    gates = {path: ports for path, (kind, ports) in instances.items() if kind in DECODE_GATES}
    instances = {path: value for path, value in instances.items() if value[0] in ARRAY_CELLS}

    # find the main array's size
    main = [path for path, (kind, _) in instances.items() if kind == "sky130_fd_bd_sram__openram_dp_cell"]
    positions = [_cell_position(path) for path in main]
    if not main or any(position is None for position in positions):
        raise spice.NetlistError(f"{netlist}: no bitcell array with _r<row>_c<column> names")
    rows = 1 + max(position[0] for position in positions)
    columns = 1 + max(position[1] for position in positions)
    if any(not -rows <= row < rows for row in selected_rows):
        raise ValueError(f"selected rows {selected_rows} lie outside the {rows} rows of {cell}")
    selected = tuple(sorted({row % rows for row in selected_rows}))
    for rail in (SUPPLY, GROUND):
        if rail not in subckts[cell].ports:
            raise spice.NetlistError(f"{cell} has no port {rail}, so the held levels have no rail")

    # collect the selected wordlines
    selected_lines: set[str] = set()
    for path, (kind, ports) in instances.items():
        if kind != "sky130_fd_bd_sram__openram_dp_cell":
            continue
        row, _ = _cell_position(path)
        if row in selected:
            selected_lines.update(ports[port] for port in WORDLINE_PORTS)
    # The replica wordlines fire on every read, so their cells stay whole too.
    selected_lines.update(
        net for _, ports in instances.values() for port in WORDLINE_PORTS
        if re.search(r"(^|/)rbl_wl", (net := ports[port]))
    )

    # classify each array cell
    whole: set[str] = set()
    levels: dict[str, dict[str, str]] = {}
    initial: dict[str, float] = {}
    for path, (kind, ports) in instances.items():
        position = _cell_position(path)
        on_selected = whole_array or any(ports[port] in selected_lines for port in WORDLINE_PORTS)
        if kind == "sky130_fd_bd_sram__openram_dp_cell":
            bit = stored_bit(position[0], position[1], selected)
        else:
            bit = 0
        node_levels = {}
        for node, rule in ARRAY_CELLS[kind].items():
            value = {"stored": bit, "stored_bar": 1 - bit}.get(rule, None)
            node_levels[f"{path}/{node}"] = int(rule) if value is None else value
        if on_selected:
            whole.add(path)
            if kind == "sky130_fd_bd_sram__openram_dp_cell":
                initial.update({node: float(value) for node, value in node_levels.items()})
        else:
            levels[path] = {node: (SUPPLY if value else GROUND) for node, value in node_levels.items()}

    # find the idle wordline drivers and the decode gates that feed only them
    idle_drivers = {
        path: ports for path, ports in drivers.items() if ports["z"] not in selected_lines and not whole_array
    }
    idle_inputs = {ports["a"]: path for path, ports in idle_drivers.items()}
    idle_gates = {path for path, ports in gates.items() if ports["z"] in idle_inputs}
    loads: dict[str, set[str]] = defaultdict(set)
    for device in devices:
        for node in device.nodes:
            if node in idle_inputs:
                loads[node].add(_owner_of(device.path, idle_drivers.keys() | idle_gates))
    for net, owners in loads.items():
        if None in owners:
            raise spice.NetlistError(f"decode net {net} drives more than its wordline driver, so it cannot be held")

    # keep periphery and selected rows, reduce the rest to bitline loads
    kept: list[CutDevice] = []
    merged: dict[tuple, CutDevice] = {}
    for device in devices:
        owner = "/".join(device.path[:-1])
        multiplier = float(device.params.get("m", "1"))
        params = {key: value for key, value in device.params.items() if key != "m"}
        group = _owner_of(device.path, idle_drivers.keys() | idle_gates)
        if group in idle_gates:
            continue
        if group in idle_drivers:
            ports = idle_drivers[group]
            parent = group.rsplit("/", 1)[0]
            nodes = []
            for node in device.nodes:
                if node == ports["a"]:
                    nodes.append(GROUND)
                elif node == ports["z"]:
                    nodes.append(f"{parent}/idle_z")
                elif node.startswith(group + "/"):
                    nodes.append(f"{parent}/idle/{node[len(group) + 1:]}")
                else:
                    nodes.append(node)
            _merge(merged, device, params, nodes, multiplier)
            continue
        if owner not in instances:
            kept.append(CutDevice(device.name, device.model, device.nodes, params, multiplier, "kept"))
            continue
        if owner in whole:
            kept.append(CutDevice(device.name, device.model, device.nodes, params, multiplier, "selected"))
            continue
        _, ports = instances[owner]
        wordlines = {ports[port] for port in WORDLINE_PORTS}
        signals = {net for port, net in ports.items() if port not in WORDLINE_PORTS} - {SUPPLY, GROUND}
        if not any(node in signals for node in device.nodes):
            continue
        nodes = []
        for node in device.nodes:
            if node in wordlines:
                nodes.append(GROUND)
            elif node in levels[owner]:
                nodes.append(levels[owner][node])
            elif node.startswith(owner + "/"):
                raise spice.NetlistError(f"{device.name}: internal node {node} has no held level")
            else:
                nodes.append(node)
        _merge(merged, device, params, nodes, multiplier)

    # the start levels may depend on the selected rows, which are known only now
    if callable(start_levels):
        start_levels = start_levels(rows, selected)
    ports_of_cell = set(subckts[cell].ports)
    for path, ports in flops.items():
        pin = ports["d"]
        if pin not in ports_of_cell:
            raise spice.NetlistError(f"flop {path} takes {pin}, which is no pin, so its start level is unknown")
        if start_levels is None or pin not in start_levels:
            raise ValueError(f"no start level for {pin}, the input of flop {path}")
        if start_levels[pin] not in (0, 1):
            raise ValueError(f"start level {start_levels[pin]!r} of {pin} is not 0 or 1")
        level = float(start_levels[pin])
        for node, rule in FLOP_NODES.items():
            net = ports[node] if node in ports else f"{path}/{node}"
            initial[net] = level if rule == "level" else 1.0 - level

    # Start every bitline precharged. With the chip deselected nothing drives them at power-up,
    # and a floating bitline leaves the operating point singular.
    for _, ports in instances.values():
        for port, net in ports.items():
            if port not in WORDLINE_PORTS and net not in (SUPPLY, GROUND):
                initial[net] = 1.0

    # merge identical devices on identical nets, which are exact parallel copies
    combined: dict[tuple, CutDevice] = {}
    for device in kept + sorted(merged.values(), key=lambda device: device.name):
        key = (device.model, tuple(sorted(device.params.items())), device.nodes)
        if key in combined:
            combined[key].multiplier += device.multiplier
            combined[key].members += device.members
            if combined[key].origin != device.origin:
                combined[key].origin = "merged"
        else:
            combined[key] = device
    cut_devices = list(combined.values())
    ports = subckts[cell].ports
    return Cut(cell, ports, cut_devices, initial, selected, rows, columns, len(devices))


def _owner_of(path: tuple[str, ...], groups) -> str | None:
    """The recorded instance that holds the device at path, if any."""
    for length in range(len(path) - 1, 0, -1):
        prefix = "/".join(path[:length])
        if prefix in groups:
            return prefix
    return None


def _merge(merged: dict, device: spice.Device, params: dict, nodes: list[str], multiplier: float) -> None:
    key = (device.model, tuple(sorted(params.items())), tuple(nodes))
    if key in merged:
        merged[key].multiplier += multiplier
        merged[key].members += 1
    else:
        merged[key] = CutDevice(device.name, device.model, tuple(nodes), params, multiplier, "merged")


def write_kit_form(cut: Cut, path: Path, supply: float) -> None:
    """Write the cut on the kit's own FET subcircuits."""
    lines = [f"* read-path cut of {cut.cell}, kit subcircuits", f".subckt {cut.cell} {' '.join(cut.ports)}"]
    for device in cut.devices:
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"x{device.name} {' '.join(device.nodes)} {device.model} {params} m={device.multiplier:g}")
    lines.extend(initial_lines(cut, supply))
    lines.append(f".ends {cut.cell}")
    Path(path).write_text("\n".join(lines) + "\n")


def initial_lines(cut: Cut, supply: float) -> list[str]:
    return [f".ic v({node})={level * supply:g}" for node, level in sorted(cut.initial.items())]


def write_specialised(cut: Cut, path: Path, supply: float, specialiser, shifts: dict[str, float] | None = None) -> None:
    """Write the cut on geometry-specialised models, cards first and outside the subcircuit."""
    shifts = shifts or {}
    geometries = {device.name: specialiser.geometry(device.model, device.params) for device in cut.devices}
    lines = [f"* read-path cut of {cut.cell}, geometry-specialised models, generated by thaw"]
    lines.append(specialiser.model_text(sorted(set(geometries.values()), key=lambda geometry: geometry.name)))
    lines.append(f".subckt {cut.cell} {' '.join(cut.ports)}")
    for device in cut.devices:
        params = dict(device.params)
        params["m"] = f"{device.multiplier:g}"
        lines.append(
            specialiser.instance(device.name, device.nodes, device.model, params, shifts.get(device.name, 0.0))
        )
    lines.extend(initial_lines(cut, supply))
    lines.append(f".ends {cut.cell}")
    Path(path).write_text("\n".join(lines) + "\n")
