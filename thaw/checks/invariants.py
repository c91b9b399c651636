# Shift invariants

from __future__ import annotations

import math
from collections import defaultdict
from collections.abc import Mapping
from dataclasses import dataclass, field

from thaw.writers.liberty import MacroModel, Table


class InvariantError(AssertionError):
    pass


def mission_violations(shifts) -> list[str]:
    """At constant duty, every shift is at least its value at the next shorter mission (the fresh point is 0)."""
    fresh = {(shift.corner, shift.model): shift for shift in shifts if shift.duty is None}
    series = defaultdict(list)
    for shift in shifts:
        if shift.duty is not None:
            series[(shift.corner, shift.model, shift.duty)].append(shift)

    found = []
    for (corner, model, duty), rows in sorted(series.items()):
        if (corner, model) not in fresh:
            found.append(f"{corner} {model}: no fresh point to start the mission series at duty {duty:g}")
            continue
        years = [row.years for row in rows]
        if len(set(years)) != len(years):
            found.append(f"{corner} {model} duty {duty:g}: a mission length is given twice")
            continue
        previous = fresh[(corner, model)]
        for row in sorted(rows, key=lambda row: row.years):
            if row.shift_v < previous.shift_v:
                found.append(f"{row.point} {model}: shift {row.shift_v * 1e3:.6g} mV is below "
                             f"{previous.shift_v * 1e3:.6g} mV at {previous.point}")
            previous = row
    return found


def duty_violations(shifts) -> list[str]:
    """At each corner and mission length, a smaller duty never gives a larger shift."""
    groups = defaultdict(dict)
    found = []
    for shift in shifts:
        if shift.duty is None:
            continue
        key = (shift.corner, shift.model, shift.years)
        if shift.duty in groups[key]:
            found.append(f"{shift.point} {shift.model}: duty {shift.duty:g} is given twice")
        groups[key][shift.duty] = shift

    for (corner, model, years), by_duty in sorted(groups.items()):
        duties = sorted(by_duty)
        for low_index, low in enumerate(duties):
            for high in duties[low_index + 1:]:
                smaller, larger = by_duty[low], by_duty[high]
                if smaller.shift_v > larger.shift_v:
                    found.append(f"{smaller.point} {model}: shift {smaller.shift_v * 1e3:.6g} mV at duty {low:g} "
                                 f"exceeds {larger.shift_v * 1e3:.6g} mV at duty {high:g} ({larger.point})")
    return found


def check_shifts(shifts) -> int:
    """Raise on any broken shift invariant; returns the number of comparisons' subjects checked."""
    shifts = list(shifts)
    if not shifts:
        raise InvariantError("no shift to check")
    found = mission_violations(shifts) + duty_violations(shifts)
    if found:
        raise InvariantError("shift invariants broken:\n  " + "\n  ".join(found))
    return len(shifts)


# Delay invariants

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
MISS_PREFIX = "thaw-miss:invariant:"


@dataclass(frozen=True)
class DelayViolation:
    kind: str  # mission or duty
    first: str  # point at the shorter mission or the smaller duty
    second: str
    pin: str
    related_pin: str
    timing_type: str
    table: str
    count: int
    entries: int
    slew: float  # ns
    load: float  # pF
    first_ns: float
    second_ns: float
    change_pct: float  # of the first value

    @property
    def key(self) -> str:
        """Pending row that lists this miss: the kind, the table and the earlier or smaller-duty point."""
        return f"{MISS_PREFIX}{self.kind}:{self.table}:{self.first}"

    def describe(self) -> str:
        return (f"{self.key} to {self.second} {self.pin} from {self.related_pin} ({self.timing_type}): "
                f"{self.count} of {self.entries} entries fall, worst at slew {self.slew:g} ns and load "
                f"{self.load:g} pF, {self.first_ns:.6g} ns to {self.second_ns:.6g} ns ({self.change_pct:+.2f} %)")


@dataclass(frozen=True)
class DelayCheck:
    violations: list[DelayViolation]
    compared: int  # table entries
    pairs: int  # point pairs
    skipped: list[tuple[str, str]]  # point name, reason
    not_compared: list[str] = field(default_factory=list)  # series and duty groups left with one point


def _delay_tables(model: MacroModel, where: str, errors: list[str]) -> dict[tuple, Table]:
    found = {}
    for arc in model.arcs:
        for name in DELAY_TABLES:
            if name not in arc.tables:
                continue
            key = (arc.pin, arc.related_pin, arc.timing_type, name)
            table = arc.tables[name]
            label = f"{where} {arc.pin} from {arc.related_pin} ({arc.timing_type}) {name}"
            if key in found:
                errors.append(f"{label}: the table is given twice")
                continue
            shape = (len(table.index_1), len(table.index_2))
            if min(shape) < 1 or [len(row) for row in table.values] != [shape[1]] * shape[0]:
                errors.append(f"{label}: values do not fill an index of {shape[0]} x {shape[1]}")
                continue
            # A NaN compares false both ways and would pass, and a percent needs a positive base
            if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                       for row in table.values for value in row):
                errors.append(f"{label}: a value is not a positive finite number of ns")
                continue
            found[key] = table
    if not found:
        errors.append(f"{where}: no {', '.join(DELAY_TABLES)} table to compare")
    return found


def _compare(kind: str, first: tuple, second: tuple, errors: list[str]) -> tuple[list[DelayViolation], int]:
    """Each table entry of the second point must be at least the first point's."""
    (first_point, first_tables), (second_point, second_tables) = first, second
    where = f"{first_point.name} against {second_point.name}"

    # Match tables by arc and name
    unmatched = sorted(set(first_tables) ^ set(second_tables))
    for pin, related_pin, timing_type, name in unmatched:
        holder = first_point.name if (pin, related_pin, timing_type, name) in first_tables else second_point.name
        errors.append(f"{where}: {pin} from {related_pin} ({timing_type}) {name} is only in {holder}")

    violations = []
    compared = 0
    for key in sorted(set(first_tables) & set(second_tables)):
        pin, related_pin, timing_type, name = key
        low, high = first_tables[key], second_tables[key]
        if list(low.index_1) != list(high.index_1) or list(low.index_2) != list(high.index_2):
            errors.append(f"{where}: {pin} from {related_pin} ({timing_type}) {name} has another index grid")
            continue

        # Count the falls and keep the largest in percent
        count = 0
        worst = None
        for row, slew in enumerate(low.index_1):
            for column, load in enumerate(low.index_2):
                before, after = low.values[row][column], high.values[row][column]
                compared += 1
                if after >= before:
                    continue
                count += 1
                change = 100.0 * (after - before) / before
                if worst is None or change < worst[0]:
                    worst = (change, slew, load, before, after)
        if count:
            change, slew, load, before, after = worst
            violations.append(DelayViolation(kind, first_point.name, second_point.name, pin, related_pin,
                                             timing_type, name, count, len(low.index_1) * len(low.index_2),
                                             slew, load, before, after, change))
    return violations, compared


def delay_violations(models, expected, left_out: dict[str, str]) -> DelayCheck:
    """Compare the delay tables along every mission series and across duties, and raise if a pair can't be compared."""
    pairs_given = models.items() if isinstance(models, Mapping) else [(None, pair) for pair in models]
    errors = []

    # Index the expected points
    points = {}
    places = {}
    for point in expected:
        if point.name in points:
            errors.append(f"{point.name}: expected twice")
        place = (point.corner.name, point.years, point.duty_zero)
        if places.setdefault(place, point.name) != point.name:
            errors.append(f"{point.name}: the same corner, mission and duty as {places[place]}")
        points[point.name] = point
        if point.duty_zero is None and point.years != 0:
            errors.append(f"{point.name}: a fresh point at {point.years:g} years")
        if point.duty_zero is not None and not point.years > 0:
            errors.append(f"{point.name}: an aged point at {point.years:g} years")
    if not points:
        errors.append("no expected point to check")
    for name in left_out:
        if name not in points:
            errors.append(f"{name}: left out but not an expected point")

    # Read the tables of every model
    tables = {}
    for name, (point, model) in pairs_given:
        if name is not None and name != point.name:
            errors.append(f"{name}: the model is filed under the name of another point ({point.name})")
        if points.get(point.name) != point:
            errors.append(f"{point.name}: a model for a point that is not expected")
        elif point.name in tables:
            errors.append(f"{point.name}: two models")
        elif point.name in left_out:
            errors.append(f"{point.name}: a model for a point that is left out")
        else:
            tables[point.name] = _delay_tables(model, point.name, errors)

    # Find the missing points
    for name, point in points.items():
        if name not in tables and name not in left_out:
            errors.append(f"{name}: no model and not left out")
    skipped = [(name, left_out[name]) for name in points if name in left_out]

    # Build the series of each corner
    fresh = {}
    series = defaultdict(list)
    for point in points.values():
        if point.name in left_out:
            continue
        if point.duty_zero is None:
            fresh[point.corner.name] = point
        else:
            series[(point.corner.name, point.duty_zero)].append(point)

    # Name every series or duty group that a left-out point leaves with nothing to compare
    planned, groups = defaultdict(list), defaultdict(list)
    for point in points.values():
        if point.duty_zero is not None:
            groups[(point.corner.name, point.years)].append(point.name)
    for point in points.values():
        duties = {other.duty_zero for other in points.values()
                  if other.corner.name == point.corner.name and other.duty_zero is not None}
        for duty in ([point.duty_zero] if point.duty_zero is not None else duties):
            planned[(point.corner.name, duty)].append(point.name)
    not_compared, planned_kinds = [], set()
    for kind, label, found in (("mission", "mission series", planned), ("duty", "duty group", groups)):
        for key, names in sorted(found.items(), key=str):
            kept = [name for name in names if name not in left_out]
            planned_kinds |= {kind} if len(names) > 1 else set()
            if len(names) > 1 and len(kept) < 2:
                where = " ".join(part if isinstance(part, str) else f"{part:g}" for part in key)
                not_compared.append(f"{label} {where} ({', '.join(sorted(set(names) - set(kept)))} left out)")
    if errors:
        raise InvariantError("delay invariants can't be checked:\n  " + "\n  ".join(errors))

    pairs = []
    for (corner, _), aged in sorted(series.items()):
        chain = ([fresh[corner]] if corner in fresh else []) + sorted(aged, key=lambda point: point.years)
        pairs += [("mission", earlier, later) for earlier, later in zip(chain, chain[1:])]
    by_length = defaultdict(list)
    for (corner, _), aged in series.items():
        for point in aged:
            by_length[(corner, point.years)].append(point)
    for _, group in sorted(by_length.items()):
        group.sort(key=lambda point: point.duty_zero)
        for low_index, smaller in enumerate(group):
            pairs += [("duty", smaller, larger) for larger in group[low_index + 1:]]

    # Compare every pair
    violations = []
    compared = 0
    for kind, first, second in pairs:
        found, count = _compare(kind, (first, tables[first.name]), (second, tables[second.name]), errors)
        violations += found
        compared += count
    # A kind of invariant that had pairs to compare must compare at least one
    for kind in sorted(planned_kinds - {pair[0] for pair in pairs}):
        errors.append(f"the {kind} invariant compares no pair of points, since every one of its series lost a "
                      f"point: {'; '.join(not_compared)}")
    if errors:
        raise InvariantError("delay invariants can't be checked:\n  " + "\n  ".join(errors))
    if pairs and not compared:
        raise InvariantError("delay invariants compared no table entry")
    return DelayCheck(violations, compared, len(pairs), skipped, not_compared)


def judge_delays(check: DelayCheck, rows: dict[str, str], complete: bool) -> list[str]:
    """Raise on a violation with no pending row, or on a stale row once every point is characterised."""
    keys = {violation.key for violation in check.violations}
    failures = [f"{violation.describe()} (no pending row)" for violation in check.violations
                if violation.key not in rows]
    listed = [f"pending {violation.describe()}: {rows[violation.key]}" for violation in check.violations
              if violation.key in rows]
    stale = [key for key in sorted(rows) if key.startswith(MISS_PREFIX) and key not in keys]

    if complete:
        failures += [f"{key}: nothing fails under it; remove the row" for key in stale]
    if failures:
        raise InvariantError("delay invariants broken:\n  " + "\n  ".join(failures))
    notes = [] if complete else [f"note {key}: nothing fails under it in the points characterised so far"
                                 for key in stale]
    return listed + notes


def format_delays(check: DelayCheck) -> str:
    skipped = ", ".join(f"{name} ({reason})" for name, reason in check.skipped) or "none"
    lines = [f"Delay invariants compared {check.compared} entries over {check.pairs} point pairs. "
             f"Skipped points: {skipped}."]
    if check.not_compared:
        lines.append(f"Not compared, for want of a second point: {'; '.join(check.not_compared)}.")
    lines += [violation.describe() for violation in check.violations]
    return "\n".join(lines) + "\n"
