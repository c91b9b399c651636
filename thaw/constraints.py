# Address setup and hold: bisection on each port's flop bench, confirmation on the timing cut

from __future__ import annotations

import textwrap
from dataclasses import dataclass, field, replace
from pathlib import Path

from thaw import models
from thaw.checks import constraints as check
from thaw.decks.confirmation import BIT, confirmation_deck
from thaw.decks.constraint import EDGES, KINDS, PUSHOUT, STEPS, constraint_deck, table_values
from thaw.macro import TimingCut, assign_loads, static_levels
from thaw.netlist import aged, bench as benches
from thaw.netlist import cut as cutting
from thaw.writers import liberty as writer

TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}
TEMPLATE = "CONSTRAINT_TABLE"
# The confirmation reads at the centre of the table, 30 % short of the written value.
SHORT_FRACTION = 0.3
CONDITIONS = ("written", "short")


class ConstraintError(RuntimeError):
    """A bench that cannot be derived, or bench shifts that differ between a point's netlists."""


@dataclass
class Constraints:
    """One point's tables and their confirmation."""

    related_ns: list[float]
    constrained_ns: list[float]
    tables: dict[tuple[str, str, str], list[list[float]]] = field(default_factory=dict)  # (clock, kind, edge)
    reference_ns: dict[tuple[str, str, str], list[float]] = field(default_factory=dict)  # bench clock-to-output
    benches: dict[str, dict] = field(default_factory=dict)  # clock -> bench facts
    confirmations: list[check.Confirmation] = field(default_factory=list)
    plans: list = field(default_factory=list)

    def centre(self) -> tuple[int, int]:
        return len(self.related_ns) // 2, len(self.constrained_ns) // 2


def grid_of(timing: TimingCut) -> tuple[list[float], list[float]]:
    """The shipped constraint template's index: related pin transition by constrained pin transition."""
    template = timing.shipped.templates[TEMPLATE]
    return [float(value) for value in template.index_1], [float(value) for value in template.index_2]


def netlist_of(job, timing: TimingCut) -> Path:
    from thaw.characterise import netlist_path, window_variant
    return netlist_path(timing, job, window_variant(job))


def bench_path(job, bench: benches.FlopBench) -> Path:
    return job.build / "bench" / job.name / f"{bench.cut.cell}.sp"


def bench_decks(timing: TimingCut, job) -> list[tuple[str, str]]:
    """Write each port's flop bench from the point's netlist and the deck of each of its four tables."""
    from thaw.characterise import window_variant
    corner = job.corner
    related, constrained = grid_of(timing)
    job.constraints = Constraints(related, constrained)
    source = netlist_of(job, timing)
    levels = {pin: float(level) for pin, level in timing.start.items()} | benches.netlist_levels(source, corner.supply)
    found = models.specialiser(corner.process)
    decks = []
    for port in timing.ports:
        bench = benches.flop_bench(timing.cut, port.clock, f"{port.address}[{BIT}]", levels)
        shifts = {variant: benches.device_shifts(bench, values) for variant, values in job.variants.items()}
        chosen = shifts[window_variant(job)]
        if any(values != chosen for values in shifts.values()):
            raise ConstraintError(f"{job.name}: the devices of the bench of {bench.data} carry other shifts in "
                                  "another netlist of the point")
        path = bench_path(job, bench)
        path.parent.mkdir(parents=True, exist_ok=True)
        if chosen is None:
            cutting.write_specialised(bench.cut, path, corner.supply, found)
        else:
            aged.write_aged(bench.cut, path, corner.supply, found, chosen, notes=job.notes)
        job.constraints.benches[port.clock] = {"data": bench.data, "flop": bench.flop, "output": bench.output,
                                               "netlist": str(path), **bench.counts}
        for kind in KINDS:
            for edge in EDGES:
                text, plan = constraint_deck(
                    cell=timing.macro.name, corner=job.name, bench=bench, netlist=path.resolve(),
                    model_lines=models.section_lines(corner.process), supply=corner.supply,
                    temperature=corner.temperature, thresholds=timing.thresholds, kind=kind, edge=edge,
                    related_ns=related, constrained_ns=constrained)
                decks.append((f"constraint_{job.name}_{port.address}_{kind}_{edge}", text))
                job.constraints.plans.append((port.clock, plan))
    return decks


def take_tables(timing: TimingCut, job, results: list[dict[str, float]], names: list[str]) -> None:
    """Each table from its session, after the session's bisection is replayed."""
    found = job.constraints
    for (clock, plan), measured, name in zip(found.plans, results, names):
        found.tables[(clock, plan.kind, plan.edge)] = table_values(measured, plan, name)
        found.reference_ns[(clock, plan.kind, plan.edge)] = [
            measured[f"{point.name}_reference_delay"] * 1e9 for point in plan.points if point.reference == point.name]
    found.plans = []


def constraint_arcs(timing: TimingCut, found: Constraints) -> list[writer.Arc]:
    """setup_rising and hold_rising of every port's address bus, each with its rise and fall constraint."""
    arcs = []
    for port in timing.ports:
        for kind in KINDS:
            tables = {TABLES[edge]: writer.Table(index_1=list(found.related_ns), index_2=list(found.constrained_ns),
                                                 values=found.tables[(port.clock, kind, edge)],
                                                 variables=writer.CONSTRAINT_VARIABLES)
                      for edge in EDGES}
            arcs.append(writer.Arc(port.address, port.clock, TIMING_TYPES[kind], None, tables))
    return arcs


def has_constraints(model: writer.MacroModel) -> bool:
    return any(arc.timing_type in TIMING_TYPES.values() for arc in model.arcs)


def without_constraints(model: writer.MacroModel) -> writer.MacroModel:
    return replace(model, arcs=[arc for arc in model.arcs if arc.timing_type not in TIMING_TYPES.values()])


def short_of(value_ns: float) -> float:
    """The offset 30 % short of a written constraint: the data moves that much nearer the clock edge, or past it."""
    return value_ns - SHORT_FRACTION * abs(value_ns)


def confirmation_decks(timing: TimingCut, job) -> list[tuple[str, str]]:
    """A read of the timing cut per class and condition, every port moving its address bit 0 at once."""
    corner, found = job.corner, job.constraints
    row, column = found.centre()
    ports = timing.ports
    outputs = {clock: facts["output"] for clock, facts in found.benches.items()}
    decks, found.plans = [], []
    for kind in KINDS:
        for edge in EDGES:
            values = {port.clock: found.tables[(port.clock, kind, edge)][row][column] for port in ports}
            for condition in CONDITIONS:
                offsets = {clock: value if condition == "written" else short_of(value) for clock, value in values.items()}
                text, plan = confirmation_deck(
                    cell=timing.macro.name, corner=job.name, ports=timing.cut.ports,
                    netlist=netlist_of(job, timing).resolve(), model_lines=models.section_lines(corner.process),
                    supply=corner.supply, temperature=corner.temperature, thresholds=timing.thresholds,
                    kind=kind, edge=edge, offsets_ns=offsets, related_ns=found.related_ns[row],
                    constrained_ns=found.constrained_ns[column], read_ports=ports,
                    loads_pf=assign_loads(ports, job.grid.loads_pf), selected_rows=timing.cut.selected_rows,
                    column_mux=timing.macro.mux, period_ns=job.period_ns, low_ns=job.low_ns,
                    static_inputs=static_levels(timing.shipped, ports, corner.supply), flop_outputs=outputs,
                    measure_tested=condition == "written")
                decks.append((f"confirm_{job.name}_{kind}_{edge}_{condition}", text))
                found.plans.append((condition, plan))
    return decks


def take_confirmations(timing: TimingCut, job, results: list[dict[str, float]], names: list[str]) -> None:
    found = job.constraints
    found.confirmations = []
    for (condition, plan), measured, name in zip(found.plans, results, names):
        found.confirmations += check.judge(measured, plan, condition, job.corner.supply, name)
    found.plans = []


def header_lines(timing: TimingCut) -> list[str]:
    ports = ", ".join(f"{port.address} to {port.clock}" for port in timing.ports)
    return textwrap.wrap(
        f"Setup and hold of {ports}: each point of each table bisected in {STEPS} steps on a flop bench derived "
        f"from this point's netlist (the flop of bit {BIT}, which every bit of its bus takes, with its clock "
        "buffers and the cells and gates on its nets), a trial passing when the flop output has crossed half "
        f"the supply by {PUSHOUT:g} times its clock-to-output delay. At the table's centre each class was read "
        "on the timing cut at the written value, giving the right word, and 30 % short of it, giving another.",
        100)


def summary_of(found: Constraints, missed: list) -> dict:
    """Centre values, the bench's delays and the confirmations of one point, for summary.json."""
    row, column = found.centre()
    return {
        "centre_ns": {f"{clock} {kind} {edge}": round(values[row][column], 5)
                      for (clock, kind, edge), values in sorted(found.tables.items())},
        "range_ns": {f"{clock} {kind} {edge}": [round(min(map(min, values)), 5), round(max(map(max, values)), 5)]
                     for (clock, kind, edge), values in sorted(found.tables.items())},
        "related_ns": found.related_ns,
        "constrained_ns": found.constrained_ns,
        "tables_ns": {f"{clock} {kind} {edge}": values for (clock, kind, edge), values in sorted(found.tables.items())},
        "bench_reference_ns": {f"{clock} {kind} {edge}": [round(value, 6) for value in values]
                               for (clock, kind, edge), values in sorted(found.reference_ns.items())},
        "benches": found.benches,
        "confirmations": [{"clock": item.clock, "kind": item.kind, "edge": item.edge, "condition": item.condition,
                           "offset_ns": round(item.offset_ns, 6), "right_bits": item.right_bits, "bits": item.bits,
                           "passed": item.passed, "capture_delay_ns": item.capture_delay_ns,
                           "tested_delay_ns": item.tested_delay_ns} for item in found.confirmations],
        "missed": len(missed),
    }


def format_trends(rows: list[tuple[str, str, float, float | None, dict]]) -> str:
    """Centre setup and hold of every point, by corner, with the change from the corner's fresh point.

    rows holds (corner, point, years, duty_zero, constraints entry of summary.json) for each point with
    setup and hold, the fresh point first in each corner."""
    keys = [f"{clock} {kind} {edge}" for clock in ("clk0", "clk1") for kind in KINDS for edge in EDGES]
    lines = ["Setup and hold at the centre of each table (related and constrained pin transitions at their "
             "middle index), in ns, and their change from the corner's fresh point in ps. Not judged: no bound "
             "applies to how constraints move with mission length and duty.", ""]
    corners = list(dict.fromkeys(corner for corner, *_ in rows))
    for corner in corners:
        taken = [row for row in rows if row[0] == corner]
        fresh = next((row for row in taken if not row[2]), None)
        lines.append(f"{corner}:")
        lines.append(f"{'point':18s} {'years':>5s} {'duty':>5s}  " + "  ".join(f"{key:>17s}" for key in keys))
        for _, point, years, duty, entry in taken:
            cells = []
            for key in keys:
                value = entry["centre_ns"][key]
                change = "" if fresh is None or point == fresh[1] else \
                    f" ({1e3 * (value - fresh[4]['centre_ns'][key]):+.1f})"
                cells.append(f"{value:8.4f}{change:>9s}")
            lines.append(f"{point:18s} {years:5g} {'-' if duty is None else f'{duty:g}':>5s}  " + "  ".join(cells))
        if fresh is None:
            lines.append("(no fresh point with setup and hold in this run, so no change is given)")
        lines.append("")
    return "\n".join(lines)
