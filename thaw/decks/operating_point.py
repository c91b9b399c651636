# Operating point deck

from __future__ import annotations

from pathlib import Path

from thaw.decks import render


def operating_point_deck(
    *,
    cell: str,
    corner: str,
    ports: list[str],
    netlist: Path,
    model_lines: list[str],
    supply: float,
    temperature: float,
    input_levels: dict[str, float],
    nodes: list[str],
) -> tuple[str, dict[str, str]]:
    """Deck that settles the cut in its start state; returns the text and measure name -> node."""
    names = {f"node_{index}": node for index, node in enumerate(nodes)}
    text = render(
        "operating_point.sp.j2",
        cell=cell,
        corner=corner,
        model_lines=model_lines,
        netlist=str(netlist),
        temperature=temperature,
        supply=supply,
        ports=ports,
        inputs=[(pin, f"{level:.6g}") for pin, level in input_levels.items()],
        nodes=list(names.items()),
    )
    return text, names


def node_levels(measured: dict[str, float], names: dict[str, str]) -> dict[str, float]:
    """Node voltages from the deck's measures; every node must have one."""
    levels = {}
    for name, node in names.items():
        if name not in measured:
            raise ValueError(f"operating point: no value for {node} ({name})")
        levels[node] = measured[name]
    return levels
