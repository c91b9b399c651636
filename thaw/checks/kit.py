# Kit table check

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from thaw.liberty import ShippedLibrary, check_units
from thaw.writers.liberty import MacroModel

DELAY_TABLES = ("cell_rise", "cell_fall")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
MEDIAN_LIMIT_PCT = 25.0


@dataclass(frozen=True)
class KitRow:
    pin: str
    related_pin: str
    timing_type: str
    table: str
    index_1: float
    index_2: float
    measured: float
    kit: float
    error: float  # fraction of the kit value


@dataclass(frozen=True)
class KitResult:
    rows: list[KitRow]
    delay_median_pct: float
    transition_median_pct: float | None
    delay_points: int
    transition_points: int
    limit_pct: float
    passed: bool
    not_compared: list[str]


def _segment(index: np.ndarray, x: float) -> tuple[int, float]:
    # Use the end intervals beyond the grid, so the table extends linearly
    if index.size == 1:
        return 0, 0.0
    position = int(np.searchsorted(index, x, side="right")) - 1
    position = min(max(position, 0), index.size - 2)
    return position, (x - index[position]) / (index[position + 1] - index[position])


def interpolate(table_index_1, table_index_2, values, x1: float, x2: float) -> float:
    index_1 = np.asarray(table_index_1, dtype=float)
    index_2 = np.asarray(table_index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size) or values.size == 0:
        raise ValueError(
            f"table of {values.shape} does not match an index of {index_1.size} x {index_2.size}"
        )
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if not np.all(np.diff(index) > 0):
            raise ValueError(f"{name} is not strictly increasing")
    if not (np.isfinite(x1) and np.isfinite(x2)):
        raise ValueError(f"point ({x1}, {x2}) is not finite")

    # Weight the four corners
    row, t = _segment(index_1, x1)
    column, u = _segment(index_2, x2)
    next_row = min(row + 1, index_1.size - 1)
    next_column = min(column + 1, index_2.size - 1)
    return float(
        (1 - t) * (1 - u) * values[row, column]
        + (1 - t) * u * values[row, next_column]
        + t * (1 - u) * values[next_row, column]
        + t * u * values[next_row, next_column]
    )


def kit_check(model: MacroModel, shipped: ShippedLibrary) -> KitResult:
    check_units(shipped)
    rows = []
    not_compared = []

    # Compare each measured point with the kit table at the same slew and load
    for arc in model.arcs:
        label = f"{arc.pin} from {arc.related_pin} {arc.timing_type}"
        group = None
        if arc.pin in [pin.name for pin in shipped.cell.pins]:
            group = shipped.cell.timing(arc.pin, arc.related_pin, arc.timing_type)
        if group is None:
            not_compared.append(f"{label}: the shipped cell has no such arc")
            continue
        for name, table in arc.tables.items():
            if name not in DELAY_TABLES + TRANSITION_TABLES:
                not_compared.append(f"{label} {name}: not a delay or transition table")
                continue
            if name not in group.tables:
                raise ValueError(f"{shipped.path}: {label} has no shipped {name} table")
            if [len(row) for row in table.values] != [len(table.index_2)] * len(table.index_1):
                raise ValueError(f"{label} {name}: measured values do not match their index")
            kit_table = group.tables[name]
            for i, x1 in enumerate(table.index_1):
                for j, x2 in enumerate(table.index_2):
                    kit = interpolate(kit_table.index_1, kit_table.index_2, kit_table.values, x1, x2)
                    if not kit > 0:
                        raise ValueError(
                            f"{shipped.path}: {label} {name} kit value {kit} at ({x1}, {x2})"
                        )
                    measured = float(table.values[i][j])
                    if not np.isfinite(measured):
                        raise ValueError(f"{label} {name}: measured value {measured} at ({x1}, {x2})")
                    error = abs(measured - kit) / kit
                    rows.append(
                        KitRow(arc.pin, arc.related_pin, arc.timing_type, name, x1, x2, measured, kit, error)
                    )

    # Take the medians
    delays = [row.error for row in rows if row.table in DELAY_TABLES]
    transitions = [row.error for row in rows if row.table in TRANSITION_TABLES]
    if not delays:
        raise ValueError("no measured delay table has a shipped table to compare with")
    delay_median_pct = 100.0 * float(np.median(delays))
    return KitResult(
        rows=rows,
        delay_median_pct=delay_median_pct,
        transition_median_pct=100.0 * float(np.median(transitions)) if transitions else None,
        delay_points=len(delays),
        transition_points=len(transitions),
        limit_pct=MEDIAN_LIMIT_PCT,
        passed=delay_median_pct <= MEDIAN_LIMIT_PCT,
        not_compared=not_compared,
    )


def format_report(result: KitResult, slowest: KitResult | None = None) -> str:
    """The judged check, each port reading alone, and beside it the slowest read's median."""
    verdict = "pass" if result.passed else "fail"
    lines = [
        f"Delay median error {result.delay_median_pct:.2f} % over {result.delay_points} points, "
        f"each port reading alone, limit {result.limit_pct:g} %: {verdict}",
    ]
    if slowest is not None:
        lines.append(
            f"Delay median error in the slowest read (both ports on one row) {slowest.delay_median_pct:.2f} % "
            f"over {slowest.delay_points} points (reported, not judged)"
        )
    if result.transition_median_pct is None:
        lines.append("Transition median error: no transition table compared")
    else:
        lines.append(
            f"Transition median error {result.transition_median_pct:.2f} % over "
            f"{result.transition_points} points (reported, not judged)"
        )
    lines += [f"Not compared: {entry}" for entry in result.not_compared]

    # Tabulate the points
    lines.append("")
    lines.append(
        f"{'pin':<8} {'related':<8} {'table':<16} {'slew ns':>9} {'load pF':>9} "
        f"{'measured ns':>12} {'kit ns':>9} {'error %':>8}"
    )
    for row in result.rows:
        lines.append(
            f"{row.pin:<8} {row.related_pin:<8} {row.table:<16} {row.index_1:>9.5g} {row.index_2:>9.5g} "
            f"{row.measured:>12.5g} {row.kit:>9.5g} {100 * row.error:>8.2f}"
        )
    return "\n".join(lines) + "\n"


def pooled_median_pct(result: KitResult) -> float:
    """Median over delays and transitions together, as signoff's reference check takes it."""
    errors = sorted(100.0 * row.error for row in result.rows)
    if not errors:
        raise ValueError("kit check compared no point")
    middle = len(errors) // 2
    return errors[middle] if len(errors) % 2 else (errors[middle - 1] + errors[middle]) / 2


def corner_check(alone: MacroModel, slowest: MacroModel | None, shipped: ShippedLibrary) -> tuple[bool, str, dict]:
    """Judge the kit's corner with each port reading alone; whether it may be delivered, the report and figures.

    signoff pools delays and transitions, so a corner whose pooled median misses is kept out too. The slowest
    read, both ports on one row, is reported beside it where it was read."""
    check = kit_check(alone, shipped)
    slowest_check = kit_check(slowest, shipped) if slowest is not None else None
    pooled = pooled_median_pct(check)
    figures = {
        "delay_median_pct": round(check.delay_median_pct, 2),
        "transition_median_pct": (None if check.transition_median_pct is None
                                  else round(check.transition_median_pct, 2)),
        "pooled_median_pct": round(pooled, 2),
        "passed": check.passed,
        "not_compared": check.not_compared,
    }
    if slowest_check is not None:
        figures["slowest_delay_median_pct"] = round(slowest_check.delay_median_pct, 2)
    deliver = check.passed and pooled <= MEDIAN_LIMIT_PCT
    if not deliver:
        slowest_text = (f", {slowest_check.delay_median_pct:.1f} % in the slowest read"
                        if slowest_check is not None else "")
        figures["reason"] = (f"the kit check gives a delay median error of {check.delay_median_pct:.1f} % with each "
                             f"port alone{slowest_text}, pooled {pooled:.1f} %, limit {MEDIAN_LIMIT_PCT} %")
    return deliver, format_report(check, slowest_check), figures
