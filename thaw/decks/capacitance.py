# Input capacitance deck

from __future__ import annotations

import math
from pathlib import Path

from thaw.decks import render
from thaw.decks.access import STEP_PS


def source_name(pin: str) -> str:
    return "in_" + pin.replace("[", "_").replace("]", "")


def capacitance_deck(
    *,
    cell: str,
    corner: str,
    ports: list[str],
    netlist: Path,
    model_lines: list[str],
    supply: float,
    temperature: float,
    pins: list[str],
    rest_levels: dict[str, float],
    ramp_ns: float,
    window_ns: float,
) -> tuple[str, dict[str, str]]:
    """Deck that swings each pin in turn; returns the text and pin -> measure stem."""
    entries = []
    stems = {}
    for index, pin in enumerate(pins):
        start = 0.5 + index * window_ns
        rest = rest_levels[pin]
        other = supply - rest
        quarter = window_ns / 4
        points = [(0.0, rest), (start, rest), (start + ramp_ns, other), (start + 2 * quarter, other),
                  (start + 2 * quarter + ramp_ns, rest)]
        source = source_name(pin)
        stems[pin] = f"q_{source}"
        # A pin that rests high falls first, so its first window is the falling one.
        first = (start - 0.05, start + 2 * quarter - 0.05)
        second = (start + 2 * quarter - 0.05, start + window_ns - 0.05)
        rise, fall = (first, second) if rest == 0.0 else (second, first)
        entries.append(
            {
                "name": pin,
                "source": source,
                "pwl": " ".join(f"{time:.6g}n {level:.6g}" for time, level in points),
                "measured": True,
                "rise_from": rise[0],
                "rise_to": rise[1],
                "fall_from": fall[0],
                "fall_to": fall[1],
            }
        )
    stop = 0.5 + len(pins) * window_ns + 0.1
    text = render(
        "capacitance.sp.j2",
        cell=cell,
        corner=corner,
        model_lines=model_lines,
        netlist=str(netlist),
        temperature=temperature,
        supply=supply,
        ports=ports,
        pins=entries,
        step_ps=STEP_PS,
        stop_ns=f"{stop:.6g}",
    )
    return text, stems


def capacitance_pf(measured: dict[str, float], stem: str, supply: float) -> float:
    """Mean of the rising and falling charge over the swing, in pF."""
    rise = measured[f"{stem}_rise"]
    fall = measured[f"{stem}_fall"]
    # The source delivers the charge, so its current is negative on the rising swing.
    if not (math.isfinite(rise) and math.isfinite(fall)) or rise > 0 or fall < 0:
        raise ValueError(f"{stem}: charge has the wrong sign (rise {rise:.3e} C, fall {fall:.3e} C)")
    return (abs(rise) + abs(fall)) / 2 / supply * 1e12
