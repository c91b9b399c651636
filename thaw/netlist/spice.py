# SPICE netlist reader and flattener

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list[str]
    cell: str
    params: dict[str, str]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    params: dict[str, str] = field(default_factory=dict)
    instances: list[Instance] = field(default_factory=list)


@dataclass
class Device:
    """One kit transistor of the flattened netlist."""

    name: str
    model: str
    nodes: tuple[str, str, str, str]
    params: dict[str, str]
    path: tuple[str, ...]
    cells: tuple[str, ...]


_PARAM = re.compile(r"^([A-Za-z_][\w]*)\s*=\s*(\S+)$")


def _logical_lines(text: str, source: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        # drop an inline comment
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation line with nothing before it")
            start, previous = lines[-1]
            lines[-1] = (start, previous + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


def _split_params(tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    # join "k = v", "k= v" and "k =v" into "k=v"
    text = re.sub(r"\s*=\s*", "=", " ".join(tokens))
    joined = text.split()
    for token in joined:
        if token.startswith("=") or token.endswith("="):
            raise NetlistError(f"parameter without a name or value in {text!r}")
    positional = [token for token in joined if "=" not in token]
    params: dict[str, str] = {}
    for token in joined:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
    return positional, params


def parse(text: str, source: str = "<netlist>") -> dict[str, Subckt]:
    """Read subcircuit definitions; instances of undefined cells are kept as leaves."""
    subckts: dict[str, Subckt] = {}
    current: Subckt | None = None
    for number, line in _logical_lines(text, source):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}:{number}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{source}:{number}: .subckt without a name")
            ports, params = _split_params(tokens[2:])
            current = Subckt(tokens[1].lower(), [port.lower() for port in ports], params)
            continue
        if keyword == ".ends":
            if current is None:
                raise NetlistError(f"{source}:{number}: .ends outside a subcircuit")
            subckts[current.name] = current
            current = None
            continue
        if keyword.startswith("."):
            if keyword in (".end",):
                continue
            raise NetlistError(f"{source}:{number}: unsupported control line {tokens[0]}")
        if current is None:
            raise NetlistError(f"{source}:{number}: element outside a subcircuit")
        if keyword[0] != "x":
            raise NetlistError(f"{source}:{number}: only subcircuit instances are read, got {tokens[0]}")
        positional, params = _split_params(tokens[1:])
        if len(positional) < 2:
            raise NetlistError(f"{source}:{number}: instance {tokens[0]} has no cell")
        current.instances.append(
            Instance(tokens[0].lower(), [node.lower() for node in positional[:-1]], positional[-1].lower(), params)
        )
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current.name} has no .ends")
    return subckts


def read(path: Path) -> dict[str, Subckt]:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    return parse(path.read_text(), str(path))


def _multiplier(params: dict[str, str], where: str) -> float:
    text = params.get("m", "1")
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{where}: multiplier m={text} is not a number") from None
    if not value > 0:
        raise NetlistError(f"{where}: multiplier m={text} is not positive")
    return value


def flatten(
    subckts: dict[str, Subckt],
    top: str,
    leaf_prefix: str = "sky130_fd_pr__",
    record: frozenset[str] = frozenset(),
) -> tuple[list[Device], dict[str, tuple[str, dict[str, str]]]]:
    """Expand top into kit devices. Internal nets are named by their instance path joined with '/'.

    Instances of the cells named in record are returned too, as path -> (cell, port to net).
    """
    top = top.lower()
    recorded: dict[str, tuple[str, dict[str, str]]] = {}
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    devices: list[Device] = []

    def expand(
        cell: str, mapping: dict[str, str], path: tuple[str, ...], cells: tuple[str, ...], multiplier: float = 1.0
    ) -> None:
        definition = subckts[cell]
        for instance in definition.instances:
            nodes = []
            for node in instance.nodes:
                if node in mapping:
                    nodes.append(mapping[node])
                elif node == "0":
                    nodes.append(node)
                else:
                    nodes.append("/".join(path + (node,)))
            if instance.cell in subckts:
                child = subckts[instance.cell]
                if len(child.ports) != len(nodes):
                    raise NetlistError(
                        f"{'/'.join(path + (instance.name,))}: {len(nodes)} nodes for {instance.cell} "
                        f"with {len(child.ports)} ports"
                    )
                mapping_below = dict(zip(child.ports, nodes))
                if instance.cell in record:
                    recorded["/".join(path + (instance.name,))] = (instance.cell, mapping_below)
                unknown = set(instance.params) - {"m"}
                if unknown:
                    raise NetlistError(
                        f"{'/'.join(path + (instance.name,))}: parameters {sorted(unknown)} on a subcircuit are not read"
                    )
                scale = multiplier * _multiplier(instance.params, "/".join(path + (instance.name,)))
                expand(instance.cell, mapping_below, path + (instance.name,), cells + (instance.cell,), scale)
            elif instance.cell.startswith(leaf_prefix):
                if len(nodes) != 4:
                    raise NetlistError(f"{'/'.join(path + (instance.name,))}: kit device with {len(nodes)} nodes")
                params = dict(instance.params)
                total = multiplier * _multiplier(params, "/".join(path + (instance.name,)))
                params["m"] = f"{total:g}"
                devices.append(
                    Device(
                        "/".join(path + (instance.name,)),
                        instance.cell,
                        (nodes[0], nodes[1], nodes[2], nodes[3]),
                        params,
                        path + (instance.name,),
                        cells,
                    )
                )
            else:
                raise NetlistError(f"{'/'.join(path + (instance.name,))}: undefined cell {instance.cell}")

    top_cell = subckts[top]
    expand(top, {port: port for port in top_cell.ports}, (), (top,))
    return devices, recorded
