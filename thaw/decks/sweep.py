# Constraint sweep deck: one table point on the flop bench in fixed steps

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from thaw.decks import render
from thaw.decks.access import Thresholds
from thaw.decks.constraint import (CLOCK_FALL_NS, EARLY_NS, EDGE_NS, PUSHOUT, REFERENCE_NS, STEP_PS, STOP_NS,
                                   bench_context, clock_pulse, levels_of, passes, same, seconds, table_order)
from thaw.netlist.bench import FlopBench

# The coarse sweep runs from the failing side of the window to the passing side, and the fine sweep
# covers the first coarse interval that turns from failing to passing, both of its ends included.
WINDOW_NS = (-0.5, 0.5)
COARSE_STEP_NS = 0.01
FINE_STEP_NS = 0.0005
COARSE_TRIALS = 101
FINE_TRIALS = 21


class SweepError(RuntimeError):
    """A sweep whose printed trials are missing, garbled or off the plan, or that does not cross exactly once."""


@dataclass(frozen=True)
class SweepPlan:
    kind: str  # setup or hold
    edge: str  # rise or fall, of the constrained pin
    captured: int  # value the flop must capture
    supply: float
    row: int  # index of the related pin (clock) transition
    column: int  # index of the constrained pin (data) transition
    related_ns: float
    constrained_ns: float
    reference_constrained_ns: float  # data transition of the trial that sets the sampling time
    coarse_ns: tuple[float, ...]
    fine_step_ns: float
    fine_trials: int


def coarse_offsets() -> tuple[float, ...]:
    return tuple(round(WINDOW_NS[0] + index * COARSE_STEP_NS, 9) for index in range(COARSE_TRIALS))


def sweep_deck(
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
    row: int,
    column: int,
    step_ps: float = STEP_PS,
) -> tuple[str, SweepPlan]:
    """Deck that sweeps the data edge at one point of a table, coarse then fine, in one session."""
    held, captured = levels_of(kind, edge)
    if not (0 <= row < len(related_ns) and 0 <= column < len(constrained_ns)):
        raise ValueError(f"no point ({row}, {column}) in a {len(related_ns)} by {len(constrained_ns)} table")

    # take the sampling time from the trial that sets it for this point in the bisection deck
    order = {point.name: point for point in table_order(len(related_ns), len(constrained_ns))}
    reference = order[order[f"p{row}{column}"].reference]

    related = related_ns[row]
    data_rising = edge == "rise"
    coarse = coarse_offsets()
    text = render(
        "constraint_sweep.sp.j2",
        **bench_context(cell=cell, corner=corner, bench=bench, netlist=netlist, model_lines=model_lines,
                        supply=supply, temperature=temperature, kind=kind, edge=edge, step_ps=step_ps),
        related_ns=related,
        constrained_ns=constrained_ns[column],
        reference_constrained_ns=constrained_ns[reference.column],
        **clock_pulse(thresholds, related),
        data_ramp=seconds(thresholds.ramp_ns(constrained_ns[column], rising=data_rising)),
        reference_ramp=seconds(thresholds.ramp_ns(constrained_ns[reference.column], rising=data_rising)),
        reference_ns=REFERENCE_NS,
        pushout=PUSHOUT,
        coarse=[seconds(offset) for offset in coarse],
        coarse_step_ps=f"{COARSE_STEP_NS * 1e3:g}",
        fine=[seconds(index * FINE_STEP_NS) for index in range(FINE_TRIALS)],
        fine_step_ps=f"{FINE_STEP_NS * 1e3:g}",
    )
    plan = SweepPlan(kind, edge, captured, supply, row, column, related, constrained_ns[column],
                     constrained_ns[reference.column], coarse, FINE_STEP_NS, FINE_TRIALS)
    return text, plan


def crossing(states: list[bool], offsets: list[float], label: str, deck: str) -> int:
    """Index of the first passing trial of a sweep that turns from failing to passing once and never back."""
    changes = [index for index in range(1, len(states)) if states[index] != states[index - 1]]
    if len(changes) == 1 and states[changes[0]]:
        return changes[0]
    if not changes:
        outcome = "passes" if states and states[0] else "fails"
        raise SweepError(f"deck {deck}: the {label} sweep {outcome} at every offset from {offsets[0] * 1e9:.4f} "
                         f"to {offsets[-1] * 1e9:.4f} ns and never turns from failing to passing")
    where = ", ".join(f"{offsets[index] * 1e9:.4f}" for index in changes)
    raise SweepError(f"deck {deck}: the {label} sweep changes between failing and passing {len(changes)} times "
                     f"(at {where} ns), not once from failing to passing")


def sweep_value(measured: dict[str, float], plan: SweepPlan, deck: str) -> float:
    """The smallest passing offset of the fine sweep in ns, after every printed trial is judged again."""
    def read(key: str) -> float:
        if key not in measured:
            raise SweepError(f"deck {deck}: no {key} in the output")
        value = measured[key]
        if not math.isfinite(value):
            raise SweepError(f"deck {deck}: {key} is {value!r}, no number")
        return value

    def judged(label: str, offsets: list[float]) -> list[bool]:
        states = []
        for index, offset in enumerate(offsets):
            printed = read(f"{label}{index}")
            if not same(printed, offset):
                raise SweepError(f"deck {deck}: {label} trial {index} tried {printed:g} s, not {offset:g} s")
            states.append(passes(read(f"{label}{index}_level"), plan))
        return states

    # check the sampling time that the reference trial set
    delay, sample = read("reference_delay"), read("sample_time")
    if not delay > 0:
        raise SweepError(f"deck {deck}: clock-to-output delay {delay:g} s in the reference trial")
    if not same(sample, EDGE_NS * 1e-9 + PUSHOUT * delay) or sample >= STOP_NS * 1e-9:
        raise SweepError(f"deck {deck}: sampling time {sample:g} s does not follow from the reference delay "
                         "or falls after the transient's end")

    # judge the coarse sweep over the whole window
    coarse = [offset * 1e-9 for offset in plan.coarse_ns]
    first_pass = crossing(judged("coarse", coarse), coarse, "coarse", deck)

    # judge the fine sweep over the interval where the coarse sweep crosses
    fail_end = read("fine_fail_end")
    if not same(fail_end, coarse[first_pass - 1]):
        raise SweepError(f"deck {deck}: the fine sweep starts at {fail_end:g} s, not at the coarse sweep's last "
                         f"failing offset {coarse[first_pass - 1]:g} s")
    fine = [fail_end + index * plan.fine_step_ns * 1e-9 for index in range(plan.fine_trials)]
    states = judged("fine", fine)
    return read(f"fine{crossing(states, fine, 'fine', deck)}") * 1e9
