# Confirmation read: the timing cut reads with each port's address bit 0 moved at a written constraint

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from thaw.decks import render
from thaw.decks.access import ReadPort, Thresholds, pwl, word_bits
from thaw.decks.constraint import levels_of

# The cut starts in its start state, address bit 0 at 0. Where the flop must hold 1 before the tested edge, a
# short cycle (2 ns low, 1.5 ns high) captures it first, with the data there 1.5 ns before that edge. The
# tested edge ends a 2 ns low phase, long enough for the flop to follow its data. The point's own high phase
# follows, then its low phase, whose read is judged 1 ns before that phase would end: 1 ns after the slowest
# output of the point's window read crossed 90 %. The transient ends there.
FIRST_FALL_NS = 0.5
SHORT_LOW_NS = 2.0
SHORT_HIGH_NS = 1.5
EARLY_NS = 0.5  # after a falling edge, where the data moves to the level that the next edge captures
JUDGED_BEFORE_END_NS = 1.0
BIT = 0
STEP_PS = 10


@dataclass
class ConfirmationPlan:
    kind: str
    edge: str
    offsets_ns: dict[str, float]  # clock -> data edge from the clock's midpoint: before it (setup), after (hold)
    captured: int  # address bit that a correct capture gives
    related_ns: float
    constrained_ns: float
    ports: dict[str, str] = field(default_factory=dict)  # clock -> output bus
    expected: dict[str, list[int]] = field(default_factory=dict)  # output bit -> [value of the judged read]
    stop_ns: float = 0.0
    edge_ns: float = 0.0
    capture: bool = False  # whether the first rising edge captures 1 with ample setup, its delay measured


def confirmation_deck(
    *,
    cell: str,
    corner: str,
    ports: list[str],
    netlist: Path,
    model_lines: list[str],
    supply: float,
    temperature: float,
    thresholds: Thresholds,
    kind: str,
    edge: str,
    offsets_ns: dict[str, float],
    related_ns: float,
    constrained_ns: float,
    read_ports: list[ReadPort],
    loads_pf: dict[str, float],
    selected_rows: tuple[int, ...],
    column_mux: int,
    period_ns: float,
    low_ns: float,
    static_inputs: dict[str, float],
    flop_outputs: dict[str, str],
    measure_tested: bool,
    step_ps: float = STEP_PS,
) -> tuple[str, ConfirmationPlan]:
    """One read of the cut after a clock edge at which each port's address bit 0 moves by its offset.

    flop_outputs maps each port's clock to the net of its flop for address bit 0. With measure_tested, that
    net's delay from the tested edge is measured, which needs the flop to capture there."""
    held, captured = levels_of(kind, edge)
    fall_ramp = thresholds.ramp_ns(related_ns, rising=False)
    rise_ramp = thresholds.ramp_ns(related_ns, rising=True)
    data_ramp = thresholds.ramp_ns(constrained_ns, rising=edge == "rise")
    high = period_ns - low_ns

    # clock: a short cycle that captures the held level where the start state does not hold it, then the
    # tested rising edge, the point's high phase and the judged read
    falls, rises = [FIRST_FALL_NS], []
    if held:
        rises.append(falls[-1] + SHORT_LOW_NS)
        falls.append(rises[-1] + SHORT_HIGH_NS)
    tested = falls[-1] + SHORT_LOW_NS
    rises.append(tested)
    falls.append(tested + high)
    judged = falls[-1] + low_ns - JUDGED_BEFORE_END_NS
    plan = ConfirmationPlan(kind, edge, dict(offsets_ns), captured, related_ns, constrained_ns,
                            stop_ns=judged + 0.05, edge_ns=tested, capture=bool(held))
    clocks = []
    for port in read_ports:
        points = [(0.0, supply)]
        for index, fall in enumerate(falls):
            points += [(fall - fall_ramp / 2, supply), (fall + fall_ramp / 2, 0.0)]
            if index < len(rises):
                points += [(rises[index] - rise_ramp / 2, 0.0), (rises[index] + rise_ramp / 2, supply)]
        clocks.append({"pin": port.clock, "pwl": pwl(points)})

    # address bit 0: the held level by the first capture, the captured level before the tested edge, and
    # the move at the tested offset (setup: to the captured level; hold: away from it)
    addresses, levels, delays = [], [], []
    for port in read_ports:
        if (port.reads[0] >> BIT) & 1:
            raise ValueError(f"{port.address}[{BIT}] is 1 in the cut's start state; the confirmation needs 0")
        offset = offsets_ns[port.clock]
        moved = tested - offset if kind == "setup" else tested + offset
        if not falls[-2] + EARLY_NS + data_ramp < moved - data_ramp / 2 < tested + high - data_ramp:
            raise ValueError(f"{kind} {edge} at {offset} ns moves {port.address}[{BIT}] outside the low phase "
                             "before the tested edge and the high phase after it")
        moves = [(falls[0] + EARLY_NS, held)]
        if kind == "hold":
            moves.append((falls[-2] + EARLY_NS, captured))
        moves.append((moved, captured if kind == "setup" else held))
        points, level = [(0.0, 0.0)], 0
        for time, new in moves:
            if new != level:
                points += [(time - data_ramp / 2, level * supply), (time + data_ramp / 2, new * supply)]
                level = new
        addresses.append((f"{port.address}[{BIT}]", pwl(points)))
        for bit in range(port.address_bits):
            if bit != BIT:
                addresses.append((f"{port.address}[{bit}]", pwl([(0.0, supply * ((port.reads[0] >> bit) & 1))])))

        # a correct capture reads the word whose bit 0 is the captured level
        plan.ports[port.clock] = port.output
        address = (port.reads[0] & ~(1 << BIT)) | (captured << BIT)
        word = word_bits(address, port.data_bits, selected_rows, column_mux)
        for bit in range(port.data_bits):
            pin = f"{port.output}[{bit}]"
            plan.expected[pin] = [word[bit]]
            levels.append({"name": f"level_{port.output}_{bit}_0", "pin": pin, "time_ns": judged})
        if held:
            delays.append({"name": f"capture_{port.clock}_delay", "clock": port.clock,
                           "node": flop_outputs[port.clock], "threshold": supply / 2, "count": 1, "edge": "rise",
                           "after_ns": rises[0] - rise_ramp})
        if measure_tested:
            delays.append({"name": f"tested_{port.clock}_delay", "clock": port.clock,
                           "node": flop_outputs[port.clock], "threshold": supply / 2, "count": len(rises),
                           "edge": "rise" if captured else "fall", "after_ns": tested - rise_ramp})

    sense = {"setup": "before", "hold": "after"}[kind]
    moves_text = ", ".join(f"{clock} {offset:.6g} ns" for clock, offset in offsets_ns.items())
    text = render(
        "access.sp.j2",
        title=f"thaw {kind} confirmation, {cell} at {corner}: address bit {BIT} {edge}s {sense} the tested "
              f"clock edge by {moves_text}",
        cell=cell,
        corner=corner,
        slew_ns=related_ns,
        model_lines=model_lines,
        netlist=str(netlist),
        temperature=temperature,
        supply=supply,
        ports=ports,
        clocks=clocks,
        static_inputs=[(pin, f"{level:.6g}") for pin, level in static_inputs.items()],
        addresses=addresses,
        loads=sorted(loads_pf.items()),
        step_ps=f"{step_ps:g}",
        solver_options="",
        saved=[port.clock for port in read_ports] + list(plan.expected),
        stop_ns=f"{plan.stop_ns:.6g}",
        levels=levels,
        edges=[],
        probes=[],
        delays=delays,
    )
    return text, plan
