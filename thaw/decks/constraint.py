# Setup and hold deck: every point of one table bisected on the flop bench in one ngspice session

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from thaw.decks import render
from thaw.decks.access import Thresholds
from thaw.netlist.bench import FlopBench
from thaw.netlist.cut import FLOP_NODES

KINDS = ("setup", "hold")
EDGES = ("rise", "fall")
STEPS = 10
# A trial passes when the flop output has crossed the supply's midpoint by the clock's midpoint plus
# 1.1 times the clock-to-output delay that the reference trial measures: a push-out of at most 10 %.
PUSHOUT = 1.1
# The clock falls at 0.1 ns and rises, the tested edge, at 1.2 ns (midpoints); a hold table's data moves
# to the value it must capture at 0.5 ns, long before the edge.
CLOCK_FALL_NS = 0.1
EDGE_NS = 1.2
EARLY_NS = 0.5
STOP_NS = 2.1
# the reference trial's data edge, on the passing side of the edge, once per related pin transition
REFERENCE_NS = 0.6
# a table's first point is bracketed wide, each later one around the point before it
WIDE_NS = {"setup": (0.5, -0.5), "hold": (0.6, -0.6)}
NEIGHBOUR_NS = 0.04
# the timing cut's step limit, so that the bench and the cut compare at the same step
STEP_PS = 10


class BisectionError(RuntimeError):
    """A table point whose bracket does not hold, or whose printed steps do not follow the bisection."""


@dataclass(frozen=True)
class TablePoint:
    name: str
    row: int  # index of the related pin (clock) transition
    column: int  # index of the constrained pin (data) transition
    neighbour: str | None
    reference: str  # the point whose reference trial set this point's sampling time: the first of its row


@dataclass(frozen=True)
class ConstraintPlan:
    kind: str  # setup or hold
    edge: str  # rise or fall, of the constrained pin
    captured: int  # value the flop must capture
    points: tuple[TablePoint, ...]
    related_ns: tuple[float, ...]
    constrained_ns: tuple[float, ...]
    supply: float


def table_order(rows: int, columns: int) -> list[TablePoint]:
    """Every point of a table in an order where each point follows a neighbour: along the first row,
    back along the second, and so on."""
    points, previous = [], None
    for row in range(rows):
        order = list(range(columns)) if row % 2 == 0 else list(reversed(range(columns)))
        for column in order:
            name = f"p{row}{column}"
            points.append(TablePoint(name, row, column, previous, f"p{row}{order[0]}"))
            previous = name
    return points


def levels_of(kind: str, edge: str) -> tuple[int, int]:
    """The level the flop holds at power-up and the level it must capture at the tested edge."""
    if kind not in KINDS or edge not in EDGES:
        raise ValueError(f"no constraint table {kind} {edge}")
    # setup: the tested edge is the data's move to the captured level; hold: its move away from it
    if kind == "setup":
        captured = 1 if edge == "rise" else 0
        return 1 - captured, captured
    captured = 0 if edge == "rise" else 1
    return 1 - captured, captured


def seconds(value_ns: float) -> str:
    return f"{value_ns * 1e-9:.6e}"


def clock_pulse(thresholds: Thresholds, related_ns: float) -> dict[str, str]:
    """Pulse parameters of the bench clock: high, falling at CLOCK_FALL_NS, rising at EDGE_NS (midpoints)."""
    fall = thresholds.ramp_ns(related_ns, rising=False)
    rise = thresholds.ramp_ns(related_ns, rising=True)
    return {"clock_delay": seconds(CLOCK_FALL_NS - fall / 2), "clock_fall": seconds(fall),
            "clock_rise": seconds(rise), "clock_width": seconds(EDGE_NS - CLOCK_FALL_NS - fall / 2 - rise / 2)}


def flop_start(bench: FlopBench, held: int, supply: float) -> list[tuple[str, float]]:
    """Start state of the bench's flop, holding held: its output and inner nodes, by .ic."""
    start = [(bench.output, held * supply)]
    start += [(f"xbench.{bench.flop}/{node}", supply * (held if rule == "level" else 1 - held))
              for node, rule in FLOP_NODES.items() if node != "q"]
    return start


def bench_context(*, cell: str, corner: str, bench: FlopBench, netlist: Path, model_lines: list[str], supply: float,
                  temperature: float, kind: str, edge: str, step_ps: float) -> dict:
    """Template values that every deck on the flop bench shares: the bench, its sources and the flop's start."""
    held, captured = levels_of(kind, edge)
    return dict(
        cell=cell,
        corner=corner,
        kind=kind,
        edge={"rise": "rising", "fall": "falling"}[edge],
        data=bench.data,
        clock=bench.clock,
        output=bench.output,
        bench=bench.cut.cell,
        ports=bench.cut.ports,
        ties=sorted((net, level * supply) for net, level in bench.ties.items()),
        model_lines=model_lines,
        netlist=str(netlist),
        temperature=temperature,
        supply=f"{supply:g}",
        half=f"{supply / 2:g}",
        clock_fall_ns=CLOCK_FALL_NS,
        edge_ns=EDGE_NS,
        early_ns=None if kind == "setup" else EARLY_NS,
        held=held,
        captured=captured,
        first_level=held * supply,
        second_level=captured * supply,
        start=flop_start(bench, held, supply),
        output_edge="rise" if captured else "fall",
        step_ps=f"{step_ps:g}",
        stop_ns=f"{STOP_NS:g}",
    )


def constraint_deck(
    *,
    cell: str,
    corner: str,
    bench: FlopBench,
    netlist: Path,
    model_lines: list[str],
    supply: float,
    temperature: float,
    thresholds: Thresholds,
    kind: str,
    edge: str,
    related_ns: list[float],
    constrained_ns: list[float],
    step_ps: float = STEP_PS,
) -> tuple[str, ConstraintPlan]:
    """Deck that bisects every point of one table; the related pin is the clock, the constrained pin the data."""
    held, captured = levels_of(kind, edge)
    order = table_order(len(related_ns), len(constrained_ns))
    points = []
    for point in order:
        related, constrained = related_ns[point.row], constrained_ns[point.column]
        points.append({
            "name": point.name,
            "neighbour": point.neighbour,
            "reference": point.reference,
            "related_ns": related,
            "constrained_ns": constrained,
            **clock_pulse(thresholds, related),
            "data_ramp": seconds(thresholds.ramp_ns(constrained, rising=edge == "rise")),
        })
    pass_end, fail_end = WIDE_NS[kind]
    text = render(
        "constraint.sp.j2",
        **bench_context(cell=cell, corner=corner, bench=bench, netlist=netlist, model_lines=model_lines,
                        supply=supply, temperature=temperature, kind=kind, edge=edge, step_ps=step_ps),
        points=points,
        reference_ns=REFERENCE_NS,
        pushout=PUSHOUT,
        steps=STEPS,
        neighbour_ns=NEIGHBOUR_NS,
        pass_end_ns=pass_end,
        fail_end_ns=fail_end,
    )
    plan = ConstraintPlan(kind, edge, captured, tuple(order), tuple(related_ns), tuple(constrained_ns), supply)
    return text, plan


def passes(level: float, plan: ConstraintPlan) -> bool:
    if not math.isfinite(level):
        raise BisectionError(f"flop output level {level!r} is no number")
    half = plan.supply / 2
    return level > half if plan.captured else level < half


def same(printed: float, value: float) -> bool:
    """A value that ngspice printed to six digits against the one worked out here, both in seconds."""
    return math.isclose(printed, value, rel_tol=1e-5, abs_tol=1e-18)


def table_values(measured: dict[str, float], plan: ConstraintPlan, deck: str) -> list[list[float]]:
    """Each point's constraint in ns, after replaying the session's bisection from its printed levels.

    The replay judges every trial again, so a bracket that does not hold, a step that went the wrong way
    or a missing measurement stops the run with the deck's name."""
    def read(key: str) -> float:
        if key not in measured:
            raise BisectionError(f"deck {deck}: no {key} in the output")
        return measured[key]

    found: dict[str, float] = {}
    for point in plan.points:
        name = point.name
        delay, sample = read(f"{point.reference}_reference_delay"), read(f"{point.reference}_sample_time")
        if not delay > 0:
            raise BisectionError(f"deck {deck}: point {name}: clock-to-output delay {delay:g} s in the reference trial")
        if not same(sample, EDGE_NS * 1e-9 + PUSHOUT * delay) or sample >= STOP_NS * 1e-9:
            raise BisectionError(f"deck {deck}: point {name}: sampling time {sample:g} s does not follow from the "
                                 f"reference delay or falls after the transient's end")
        pass_end, fail_end = read(f"{name}_pass_end"), read(f"{name}_fail_end")
        if point.neighbour is None:
            wide = WIDE_NS[plan.kind]
            expected = (wide[0] * 1e-9, wide[1] * 1e-9)
        else:
            base = found[point.neighbour] * 1e-9
            expected = (base + NEIGHBOUR_NS * 1e-9, base - NEIGHBOUR_NS * 1e-9)
        if not (same(pass_end, expected[0]) and same(fail_end, expected[1])):
            raise BisectionError(f"deck {deck}: point {name}: bracket {pass_end:g} to {fail_end:g} s is not "
                                 f"the one planned ({expected[0]:g} to {expected[1]:g} s)")
        if not passes(read(f"{name}_pass_end_level"), plan):
            raise BisectionError(f"deck {deck}: point {name}: the bracket does not hold, its passing end "
                                 f"({pass_end * 1e9:.4f} ns) fails")
        if passes(read(f"{name}_fail_end_level"), plan):
            raise BisectionError(f"deck {deck}: point {name}: the bracket does not hold, its failing end "
                                 f"({fail_end * 1e9:.4f} ns) passes")
        passing, failing = pass_end, fail_end
        for step in range(STEPS):
            offset = (passing + failing) / 2
            if not same(read(f"{name}_step{step}"), offset):
                raise BisectionError(f"deck {deck}: point {name}: step {step} tried "
                                     f"{measured[f'{name}_step{step}']:g} s, not the midpoint {offset:g} s")
            if passes(read(f"{name}_step{step}_level"), plan):
                passing = read(f"{name}_step{step}")
            else:
                failing = read(f"{name}_step{step}")
        value = read(f"{name}_value")
        if not same(value, passing):
            raise BisectionError(f"deck {deck}: point {name}: the session wrote {value:g} s where the replay "
                                 f"ends at {passing:g} s")
        found[name] = value * 1e9
    return [[found[f"p{row}{column}"] for column in range(len(plan.constrained_ns))]
            for row in range(len(plan.related_ns))]
