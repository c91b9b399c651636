# Flop bench: one address flop of the cut with its clock buffers and the loads on its nets

from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass, replace
from pathlib import Path

from thaw.netlist.cut import GROUND, SUPPLY, Cut, CutDevice

RAILS = {SUPPLY, GROUND, "0"}


class BenchError(ValueError):
    pass


@dataclass
class FlopBench:
    """A derived netlist that holds one flop of the cut, the clock buffers from the clock pin to it, every
    cell that a net of theirs drives, and the gates that those cells drive in turn."""

    cut: Cut  # the bench as a cut of its own: its cell name, ports and devices
    clock: str  # clock pin of the macro
    data: str  # input pin that the flop captures
    output: str  # net that the flop drives
    flop: str  # instance path of the flop
    clock_net: str  # net on the flop's clock input
    ties: dict[str, float]  # net -> start level as a fraction of the supply, held by a source in the deck
    counts: dict[str, int]


def instance_of(device: str) -> str:
    """Instance path of the cell that holds a device."""
    return device.rsplit("/", 1)[0] if "/" in device else device


def flop_bench(cut: Cut, clock: str, data: str, levels: dict[str, float]) -> FlopBench:
    """The bench of the flop that captures input pin data on clock.

    levels gives the start level of every net (fraction of the supply) that a kept cell reads but no kept
    cell drives; each such net is held there by a source."""
    if clock not in cut.ports or data not in cut.ports:
        raise BenchError(f"cut {cut.cell} has no pin {clock if clock not in cut.ports else data}")
    gated, channel = defaultdict(list), defaultdict(list)
    cells = defaultdict(list)
    for device in cut.devices:
        drain, gate, source, _ = device.nodes
        gated[gate].append(device)
        for node in {drain, source} - RAILS:
            channel[node].append(device)
        cells[instance_of(device.name)].append(device)

    def produced(instance: str) -> set[str]:
        return {node for device in cells[instance] for node in (device.nodes[0], device.nodes[2])} - RAILS

    def inputs(instance: str) -> set[str]:
        return {device.nodes[1] for device in cells[instance]} - produced(instance) - RAILS

    # the flop: the one cell whose gates read the pin
    flops = sorted({instance_of(device.name) for device in gated[data]})
    if len(flops) != 1:
        raise BenchError(f"pin {data} of {cut.cell} drives {len(flops)} cells ({', '.join(flops) or 'none'}), "
                         "not one flop")
    flop = flops[0]
    clock_nets = sorted(inputs(flop) - {data})
    outputs = sorted(node for node in produced(flop) if not node.startswith(flop + "/"))
    if len(clock_nets) != 1 or len(outputs) != 1:
        raise BenchError(f"flop {flop} has inputs {clock_nets + [data]} and outputs {outputs}; a bench needs "
                         "one clock, one data input and one output")
    clock_net, output = clock_nets[0], outputs[0]

    # the clock buffers: the cells that drive the flop's clock net, back to the clock pin
    chain: list[str] = []
    chain_nets, todo = {clock_net}, [clock_net]
    while todo:
        net = todo.pop()
        if net == clock:
            continue
        drivers = sorted({instance_of(device.name) for device in channel[net]} - {flop})
        if not drivers:
            raise BenchError(f"net {net} on the clock path of {flop} has no driver and is not pin {clock}")
        for driver in drivers:
            if driver in chain:
                continue
            chain.append(driver)
            for net_in in sorted(inputs(driver)):
                if net_in in cut.ports and net_in != clock:
                    raise BenchError(f"the clock path of {flop} reads pin {net_in} besides {clock}")
                if net_in not in chain_nets:
                    chain_nets.add(net_in)
                    todo.append(net_in)
        if len(chain) > 40:
            raise BenchError(f"the clock path of {flop} passes more than 40 cells")
    chain_nets |= {node for instance in chain for node in produced(instance)}

    # every cell that a bench net drives, whole; copies in the same state merge into one
    bench_nets = chain_nets | {clock_net, data, output}
    loads = sorted({instance_of(device.name) for net in bench_nets for device in gated[net]} - {flop, *chain})
    groups: dict[tuple, list[tuple[str, dict[str, int]]]] = {}
    for load in loads:
        key, outputs_of = signature(load, cells[load], produced(load), bench_nets, levels)
        groups.setdefault(key, []).append((load, outputs_of))
    renames: dict[str, str] = {}
    scale: dict[str, int] = {}
    merged_loads = []
    for members in groups.values():
        first, first_outputs = members[0]
        merged_loads.append(first)
        scale[first] = len(members)
        by_role = {role: net for net, role in first_outputs.items()}
        for _, outputs_of in members[1:]:
            renames.update({net: by_role[role] for net, role in outputs_of.items()})
    kept = [flop] + chain + merged_loads
    kept_names = {device.name for instance in kept for device in cells[instance]}
    driven = set().union(*(produced(instance) for instance in kept))

    # the gates that the kept cells drive, with their channel on their body; those of a merged copy's
    # outputs move to the first copy's nets
    gate_loads = []
    merged_away = {device.name for members in groups.values() for load, _ in members[1:] for device in cells[load]}
    for net in sorted(driven | set(renames)):
        for device in gated[net]:
            if device.name not in kept_names and device.name not in merged_away:
                body = device.nodes[3]
                gate_loads.append(replace(device, nodes=(body, renames.get(net, net), body, body)))

    # nets that kept cells read and none drives are held at their start level
    read = {renames.get(device.nodes[1], device.nodes[1]) for instance in kept for device in cells[instance]}
    ties = {}
    for net in sorted(read - driven - RAILS - {clock, data}):
        if net not in levels:
            raise BenchError(f"net {net}, read by the bench of {flop}, has no start level")
        ties[net] = levels[net]

    devices = [replace(device, multiplier=device.multiplier * scale.get(instance, 1),
                       nodes=tuple(renames.get(node, node) for node in device.nodes))
               for instance in kept for device in cells[instance]] + gate_loads
    ports = [clock, data, output] + sorted(ties) + [SUPPLY, GROUND]
    # the deck sets the flop's own start state for each table
    initial = {node: level for node, level in cut.initial.items()
               if node in driven and node != output and not node.startswith(flop + "/")}
    name = f"{cut.cell}_bench_{data.replace('[', '_').replace(']', '')}"
    bench = Cut(cell=name, ports=ports, devices=devices, initial=initial, selected_rows=cut.selected_rows,
                rows=cut.rows, columns=cut.columns, full_count=cut.full_count, reductions=cut.reductions,
                pattern=cut.pattern)
    counts = {"cells": len(kept), "clock_cells": len(chain), "load_cells": len(loads), "merged_cells": len(merged_loads),
              "devices": len(devices), "gate_loads": len(gate_loads), "ties": len(ties)}
    return FlopBench(bench, clock, data, output, flop, clock_net, ties, counts)


def signature(instance: str, devices: list[CutDevice], produced: set[str], bench_nets: set[str],
              levels: dict[str, float]) -> tuple[tuple, dict[str, int]]:
    """What makes two load cells behave alike: their devices, with their own nets by name inside the cell,
    the bench's nets by name, the nets they read at their start level, and their outputs by order."""
    inside = instance + "/"
    outputs: dict[str, int] = {}
    key = []
    for device in sorted(devices, key=lambda item: item.name):
        nodes = []
        for node in device.nodes:
            if node in RAILS:
                nodes.append(node)
            elif node.startswith(inside):
                nodes.append("cell:" + node[len(inside):])
            elif node in bench_nets:
                nodes.append("bench:" + node)
            elif node in produced:
                nodes.append(f"output:{outputs.setdefault(node, len(outputs))}")
            elif node in levels:
                nodes.append(f"level:{levels[node]:.6g}")
            else:
                nodes.append("net:" + node)
        key.append((device.name.removeprefix(inside), device.model, tuple(sorted(device.params.items())),
                    device.multiplier, tuple(nodes)))
    return tuple(key), outputs


def device_shifts(bench: FlopBench, shifts: dict[str, float] | None) -> dict[str, float] | None:
    """The shifts of the bench's devices, taken from the point's shifts of the cut."""
    if shifts is None:
        return None
    names = {device.name for device in bench.cut.devices}
    return {name: value for name, value in shifts.items() if name in names}


def netlist_levels(path: Path, supply: float) -> dict[str, float]:
    """Start level of every net that a written cut sets by .ic or .nodeset, as a fraction of the supply."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.(?:ic|nodeset)\s+v\(([^)]+)\)=(\S+)$", line.strip())
        if match:
            found.setdefault(match.group(1), float(match.group(2)) / supply)
    return found
