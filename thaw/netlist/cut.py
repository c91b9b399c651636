# Read-path cut of an SRAM macro

from __future__ import annotations

import re
import textwrap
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
# The sense amplifier's inputs sit behind the column mux's pass devices and its cross-coupled
# pull-ups, so at power-up either input can rest at the supply and the other a threshold below it.
# The operating point picks a side per bit, which moved rising outputs by up to 5 %. The input on
# the side that the read discharges starts at the supply, as after a read of the complement,
# which is the slower of the two.
SENSE_AMP = "sky130_fd_bd_sram__openram_sense_amp"
SENSE_SIDES = ("bl", "br")
DECODE_GATES = ("and2_dec", "and3_dec", "and4_dec")
SUPPLY = "vccd1"
GROUND = "vssd1"
# Idle write path, by instance path. Reads hold the write enable low, so every copy of a kind
# sits in one state and they merge into one instance per device. Each data and mask pin keeps
# its own input stage, so its load stays the macro's. The folded rest is exact while the pins of a
# bus move together, as they do in every thaw deck and in signoff's vectors.
WRITE_PATH = re.compile(r"(^|/)(xdata_dff\d*|xwmask_dff\d*|xwrite_driver_array\d*|xwrite_mask_and_array\d*)/")
BITLINE_PORTS = ("bl0", "br0", "bl1", "br1")

# Reductions of the cut, each of which can be left out for the comparison with the whole macro.
# unselected_cells: cells off the selected rows keep only their bitline devices, nodes held
# idle_drivers: idle wordline drivers merge per port and their decode gates go
# unread_columns: columns that no port reads merge by stored pattern with their bitline loads
# write_path: idle data flops, mask flops, mask gates and write drivers merge per kind
REDUCTIONS = ("unselected_cells", "idle_drivers", "unread_columns", "write_path")
PATTERNS = ("complement", "alternate")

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
    reductions: tuple[str, ...] = REDUCTIONS
    pattern: str = "complement"
    notes: list[str] = field(default_factory=list)
    kinds: dict[str, str] = field(default_factory=dict)  # instance path -> cell, for each device's parent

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


def stored_bit(row: int, column: int, selected: tuple[int, ...], pattern: str = "complement") -> int:
    """Bit held by the cell at (row, column) when the cut and the full macro start."""
    if pattern not in PATTERNS:
        raise ValueError(f"stored pattern {pattern!r} is not one of {', '.join(PATTERNS)}")
    # The word in the first column of the mux holds ones and the other word zeros, so one
    # read of the first word moves every output bit.
    if row in selected:
        return 1 - column % 2

    # Store the complement of the selected row's bit down each column, the worst case for
    # bitline leakage. The alternate pattern of the first cut splits the unselected rows evenly.
    if pattern == "complement":
        return column % 2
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
    selected_rows: tuple[int, ...] = (0,),
    reductions=REDUCTIONS,
    pattern: str = "complement",
    read_columns=None,
    start_levels=None,
    sense_start: bool = True,
) -> Cut:
    """Cut the macro to its read path. With no reductions every device stays, for the comparison run."""
    reductions = frozenset(reductions)
    unknown = reductions - set(REDUCTIONS)
    if unknown:
        raise ValueError(f"unknown reductions {sorted(unknown)}; known: {', '.join(REDUCTIONS)}")
    if pattern not in PATTERNS:
        raise ValueError(f"stored pattern {pattern!r} is not one of {', '.join(PATTERNS)}")
    # Merged idle drivers no longer drive their own wordlines, so whole cells would float on them.
    if "idle_drivers" in reductions and "unselected_cells" not in reductions:
        raise ValueError("the idle wordline drivers merge only with the unselected cells reduced")
    subckts = spice.read(netlist)
    cell = cell.lower()
    if cell not in subckts:
        raise spice.NetlistError(f"{netlist}: no subcircuit {cell}")
    devices, instances = spice.flatten(subckts, cell, record=frozenset(subckts))
    every_instance = {path: kind for path, (kind, _) in instances.items()}
    flops = {path: ports for path, (kind, ports) in instances.items() if kind == FLOP}
    drivers = {path: ports for path, (kind, ports) in instances.items() if kind == WORDLINE_DRIVER}
    gates = {path: ports for path, (kind, ports) in instances.items() if kind in DECODE_GATES}
    copies = _write_path_copies(instances)
    sense_amps = {path: ports for path, (kind, ports) in instances.items() if kind == SENSE_AMP}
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
        on_selected = "unselected_cells" not in reductions or any(
            ports[port] in selected_lines for port in WORDLINE_PORTS
        )
        if kind == "sky130_fd_bd_sram__openram_dp_cell":
            bit = stored_bit(position[0], position[1], selected, pattern)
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
    idle_drivers = {}
    if "idle_drivers" in reductions:
        idle_drivers = {path: ports for path, ports in drivers.items() if ports["z"] not in selected_lines}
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

    # start each sense amplifier with the input that the read discharges at the supply
    if callable(read_columns):
        read_columns = read_columns(rows, selected)
    if sense_start and sense_amps:
        if read_columns is None:
            raise ValueError("the sense amplifiers' start state needs the columns that the decks read")
        initial.update(_sense_levels(sense_amps, instances, devices, selected, set(read_columns)))

    # fold unread columns and the idle write path onto one copy each
    renamed: dict[str, str] = {}
    if "unread_columns" in reductions:
        if read_columns is None:
            raise ValueError("merging the unread columns needs the columns that the decks read")
        renamed.update(_column_renames(instances, devices, rows, columns, selected, pattern, set(read_columns)))
    if "write_path" in reductions:
        renamed.update(_write_path_renames(copies, devices, set(subckts[cell].ports)))
    candidates = kept + sorted(merged.values(), key=lambda device: device.name)
    if renamed:
        for device in candidates:
            device.nodes = tuple(renamed.get(node, node) for node in device.nodes)
        folded: dict[str, float] = {}
        for node, level in initial.items():
            target = renamed.get(node, node)
            if folded.get(target, level) != level:
                raise spice.NetlistError(f"{node} and the copy it merges into start at different levels")
            folded[target] = level
        initial = folded

    # merge identical devices on identical nets, which are exact parallel copies
    combined: dict[tuple, CutDevice] = {}
    for device in candidates:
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
    parents = {device.name.rsplit("/", 1)[0] for device in cut_devices if "/" in device.name}
    kinds = {parent: every_instance[parent] for parent in parents if parent in every_instance}
    return Cut(cell, ports, cut_devices, initial, selected, rows, columns, len(devices),
               reductions=tuple(name for name in REDUCTIONS if name in reductions), pattern=pattern, kinds=kinds)


def _write_path_copies(instances: dict) -> dict[tuple[str, str], list[tuple[str, dict[str, str]]]]:
    """Copies of each kind in the write path, keyed by (array instance, cell)."""
    kinds: dict[tuple[str, str], list[tuple[str, dict[str, str]]]] = defaultdict(list)
    for path, (kind, ports) in instances.items():
        parent = path.rsplit("/", 1)[0] if "/" in path else ""
        if WRITE_PATH.search(parent + "/") and WRITE_PATH.search(parent + "/").end() == len(parent) + 1:
            kinds[(parent, kind)].append((path, ports))
    return {key: sorted(found, key=lambda item: _natural(item[0])) for key, found in kinds.items()}


def _write_path_renames(copies: dict, devices: list[spice.Device], pins: set[str]) -> dict[str, str]:
    """Map every copy's internal and private nets onto the first copy of its kind."""
    # Nets that only write-path devices touch, other than pins and rails, are private to it.
    outside: set[str] = set(pins) | {SUPPLY, GROUND, "0"}
    for device in devices:
        if not WRITE_PATH.search("/".join(device.path[:-1]) + "/"):
            outside.update(device.nodes)

    parent: dict[str, str] = {}

    def find(net: str) -> str:
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    def union(first: str, second: str) -> None:
        roots = sorted((find(first), find(second)), key=_natural)
        if roots[0] != roots[1]:
            parent[roots[1]] = roots[0]

    # join the private nets that sit on the same port of each copy
    prefixes: dict[str, str] = {}
    for (_, kind), found in copies.items():
        first_path, first_ports = found[0]
        for path, ports in found:
            prefixes[path] = first_path
            for port, net in ports.items():
                reference = first_ports[port]
                if (net in outside) != (reference in outside):
                    raise spice.NetlistError(f"{path}: port {port} of {kind} is wired unlike in {first_path}")
                if net not in outside:
                    union(net, reference)

    # Keep each pin's input stage whole: the devices on a pin and the nodes they drive stay with their
    # copy, so a pin swung alone sees the macro's load while the rest of its copy is folded.
    # A clock pin that every copy shares is no copy's own input.
    wired = Counter(net for found in copies.values() for _, ports in found for net in set(ports.values()))
    own_pins = {pin for pin in pins if wired[pin] == 1} - {SUPPLY, GROUND, "0"}
    staged: set[str] = set()
    for device in devices:
        if WRITE_PATH.search("/".join(device.path[:-1]) + "/") and own_pins & set(device.nodes):
            staged.update(node for node in device.nodes if node not in outside)
    staged_classes = {find(node) for node in staged if node in parent}

    # rename internal nodes by their copy's path, and private nets by their class
    renames: dict[str, str] = {}
    for device in devices:
        for node in device.nodes:
            if node in renames or node in outside or node in staged:
                continue
            if node in parent and find(node) in staged_classes:
                continue
            owner = next((path for path in _prefixes_of(node) if path in prefixes), None)
            if owner is not None:
                renames[node] = prefixes[owner] + node[len(owner):]
            elif node in parent:
                renames[node] = find(node)
    return {node: target for node, target in renames.items() if node != target}


def _column_renames(instances: dict, devices: list[spice.Device], rows: int, columns: int,
                    selected: tuple[int, ...], pattern: str, read_columns: set[int]) -> dict[str, str]:
    """Map the nets of each unread column onto the first column that stores the same pattern."""
    if not read_columns or not read_columns <= set(range(columns)):
        raise ValueError(f"read columns {sorted(read_columns)} do not lie in the {columns} columns")

    # find each column's bitlines
    bitlines: dict[int, dict[str, str]] = {}
    for path, (kind, ports) in instances.items():
        if kind != "sky130_fd_bd_sram__openram_dp_cell":
            continue
        _, column = _cell_position(path)
        found = {port: ports[port] for port in BITLINE_PORTS}
        if bitlines.setdefault(column, found) != found:
            raise spice.NetlistError(f"{path}: bitlines of column {column} differ from its other cells")
    net_column = {net: column for column, found in bitlines.items() for net in found.values()}

    # group the unread columns by the bits stored down them
    groups: dict[tuple[int, ...], list[int]] = defaultdict(list)
    for column in sorted(set(range(columns)) - read_columns):
        groups[tuple(stored_bit(row, column, selected, pattern) for row in range(rows))].append(column)
    target = {column: members[0] for members in groups.values() for column in members}

    # rename the bitlines and every array cell's internal nodes
    renames = {}
    for column, first in target.items():
        for port in BITLINE_PORTS:
            renames[bitlines[column][port]] = bitlines[first][port]
    cells: dict[str, str] = {}
    for path, (kind, ports) in instances.items():
        column = net_column.get(ports["bl0"])
        if column not in target or target[column] == column:
            continue
        position = _cell_position(path)
        if position is None or position[1] != column:
            raise spice.NetlistError(f"{path} sits on the bitlines of column {column} but is not named so")
        first = _ROW.sub(f"_r{position[0]}_c{target[column]}", path)
        if instances.get(first, (None,))[0] != kind:
            raise spice.NetlistError(f"{path} has no {kind} in column {target[column]} to merge into")
        cells[path] = first
    for device in devices:
        for node in device.nodes:
            owner = next((path for path in _prefixes_of(node) if path in cells), None)
            if owner is not None:
                renames[node] = cells[owner] + node[len(owner):]
    return {node: target for node, target in renames.items() if node != target}


def _sense_levels(sense_amps: dict, instances: dict, devices: list[spice.Device], selected: tuple[int, ...],
                  read_columns: set[int]) -> dict[str, float]:
    """The input of each sense amplifier that its read discharges, held at the supply."""
    net_column: dict[str, tuple[int, str]] = {}
    for path, (kind, ports) in instances.items():
        if kind == "sky130_fd_bd_sram__openram_dp_cell":
            for port in BITLINE_PORTS:
                net_column[ports[port]] = (_cell_position(path)[1], port[:2])
    passes: dict[str, set[str]] = defaultdict(set)
    for device in devices:
        drain, _, source, _ = device.nodes
        passes[drain].add(source)
        passes[source].add(drain)

    levels = {}
    for path, ports in sense_amps.items():
        # find the read column behind each input, through the column mux or directly
        columns = set()
        for side in SENSE_SIDES:
            net = ports[side]
            reach = {net} | passes[net]
            columns |= {net_column[node] for node in reach if node in net_column
                        and net_column[node][1] == side and net_column[node][0] in read_columns}
        if len({column for column, _ in columns}) != 1:
            raise spice.NetlistError(f"sense amplifier {path} reaches read columns {sorted(columns)}, not one")
        column = columns.pop()[0]
        bits = {stored_bit(row, column, selected) for row in selected}
        if len(bits) != 1:
            raise spice.NetlistError(f"column {column} stores different bits on the selected rows")
        levels[ports["br" if bits.pop() else "bl"]] = 1.0
    return levels


def _prefixes_of(node: str) -> list[str]:
    parts = node.split("/")
    return ["/".join(parts[:length]) for length in range(len(parts) - 1, 0, -1)]


def _natural(text: str) -> list:
    return [int(piece) if piece.isdigit() else piece for piece in re.split(r"(\d+)", text)]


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


def inner_nodes(cut: Cut) -> list[str]:
    """Nodes of the cut that are neither ports nor rails."""
    ports = set(cut.ports) | {SUPPLY, GROUND, "0"}
    return sorted({node for device in cut.devices for node in device.nodes} - ports)


def nodeset_lines(cut: Cut, nodesets: dict[str, float]) -> list[str]:
    # Seed the operating point with a solved one, so Newton converges without gmin stepping. A held
    # start level stays an .ic, and a node unknown to the cut is refused.
    known = set(inner_nodes(cut))
    unknown = sorted(set(nodesets) - known)
    if unknown:
        raise ValueError(f"nodesets for {len(unknown)} nodes that the cut lacks, such as {unknown[0]}")
    return [f".nodeset v({node})={volts:.6g}" for node, volts in sorted(nodesets.items()) if node not in cut.initial]


def initial_lines(cut: Cut, supply: float) -> list[str]:
    return [f".ic v({node})={level * supply:g}" for node, level in sorted(cut.initial.items())]


def write_specialised(cut: Cut, path: Path, supply: float, specialiser, shifts: dict[str, float] | None = None,
                      nodesets: dict[str, float] | None = None, notes: tuple[str, ...] = ()) -> None:
    """Write the cut on geometry-specialised models, cards first and outside the subcircuit."""
    shifts = shifts or {}
    geometries = {device.name: specialiser.geometry(device.model, device.params) for device in cut.devices}
    lines = [f"* read-path cut of {cut.cell}, geometry-specialised models, generated by thaw"]
    lines += [f"* {line}" for note in notes for line in textwrap.wrap(note, 100)]
    lines.append(specialiser.model_text(sorted(set(geometries.values()), key=lambda geometry: geometry.name)))
    lines.append(f".subckt {cut.cell} {' '.join(cut.ports)}")
    for device in cut.devices:
        params = dict(device.params)
        params["m"] = f"{device.multiplier:g}"
        lines.append(
            specialiser.instance(device.name, device.nodes, device.model, params, shifts.get(device.name, 0.0))
        )
    lines.extend(initial_lines(cut, supply))
    lines.extend(nodeset_lines(cut, nodesets or {}))
    lines.append(f".ends {cut.cell}")
    Path(path).write_text("\n".join(lines) + "\n")
