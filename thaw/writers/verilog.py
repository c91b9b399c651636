# Behavioural Verilog of the cut

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from decimal import ROUND_FLOOR, Decimal
from pathlib import Path

import jinja2

from thaw.decks.access import word_bits

TEMPLATES = Path(__file__).resolve().parents[2] / "templates" / "verilog"
CHECKS = {"setup_rising": "setup", "hold_rising": "hold"}
DELAY_TABLES = ("cell_rise", "cell_fall")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
STEP = Decimal("0.0001")


@dataclass(frozen=True)
class Check:
    """A $setup or $hold of a port's address, or the reason that the view carries none."""

    number: int
    kind: str  # setup or hold
    value: str | None  # ns, as written
    note: str = ""


def write_verilog(
    path: Path,
    cell: str,
    width: int,
    address_bits: int,
    masks: int,
    selected_rows: tuple[int, ...],
    mux: int,
    delays_ns: dict[int, tuple[float, float]],
    start_levels: dict[str, int],
    checks: list[Check] | tuple[Check, ...] = (),
) -> Path:
    """Write the macro's behaviour with the cut's stored words; other words start unknown.

    delays_ns maps a port number to its (read, return) delays.
    """
    def bus(name: str, count: int) -> str:
        return "".join(str(start_levels[f"{name}[{bit}]"]) for bit in reversed(range(count)))

    start = {
        "csb0": start_levels["csb0"],
        "web0": start_levels["web0"],
        "csb1": start_levels["csb1"],
        "wmask0": bus("wmask0", masks),
        "din0": bus("din0", width),
        "addr0": int(bus("addr0", address_bits), 2),
        "addr1": int(bus("addr1", address_bits), 2),
    }
    words = []
    for row in selected_rows:
        for column in range(mux):
            address = row * mux + column
            bits = word_bits(address, width, selected_rows, mux)
            words.append((address, "".join(str(bit) for bit in reversed(bits))))
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    text = environment.get_template("macro.v.j2").render(
        cell=cell,
        width=width,
        address_bits=address_bits,
        masks=masks,
        words=words,
        start=start,
        delays=[
            {"number": number, "rise": f"{rise:.4f}", "fall": f"{fall:.4f}"}
            for number, (rise, fall) in sorted(delays_ns.items())
        ],
        checks=sorted(checks, key=lambda check: (check.number, check.kind != "setup")),
    )
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def port_of(arc, model) -> int:
    match = re.fullmatch(r"clk(\d+)", arc.related_pin)
    if match is None:
        raise ValueError(f"{model.corner}: {arc.timing_type} arc of {arc.pin} from {arc.related_pin}, "
                         "which is no port clock")
    return int(match.group(1))


def constraint_ranges(model) -> dict[tuple[int, str], tuple[float, float]]:
    """The least and greatest entry of each address setup and hold arc of a model, by port and kind."""
    ranges = {}
    for arc in model.arcs:
        if any(name in arc.tables for name in DELAY_TABLES):
            continue
        label = f"{model.corner}: {arc.timing_type} arc of {arc.pin} from {arc.related_pin}"
        if arc.timing_type not in CHECKS:
            raise ValueError(f"{label} has no cell_rise or cell_fall, and the view has no check for it")
        number, kind = port_of(arc, model), CHECKS[arc.timing_type]
        if arc.pin != f"addr{number}":
            raise ValueError(f"{label}: the view checks only addr{number} against clk{number}")
        if (number, kind) in ranges:
            raise ValueError(f"{label} is given twice")
        missing = [name for name in CONSTRAINT_TABLES if name not in arc.tables]
        if missing:
            raise ValueError(f"{label} has no {' or '.join(missing)}")
        values = [value for name in CONSTRAINT_TABLES for row in arc.tables[name].values for value in row]
        if not values or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{label}: the constraint tables are empty or hold a value that is not finite")
        ranges[(number, kind)] = (min(values), max(values))
    return ranges


def largest_inside(low: float, high: float) -> str | None:
    """The largest value of 4 decimals from low to high, or None where the range holds none."""
    text = f"{high:.4f}"

    # round down where plain rounding steps past the range
    if float(text) > high:
        text = f"{Decimal(high).quantize(STEP, rounding=ROUND_FLOOR):.4f}"
    return text if float(text) >= low else None


def constraint_checks(models: list) -> list[Check]:
    """The largest setup and hold of each port inside every model's tables, or a note where no value is inside.

    A set in which some models carry setup and hold arcs that others lack is refused, because each view
    must cover every point that it is written for."""
    ranges = {model.corner: constraint_ranges(model) for model in models}
    keys = sorted(set().union(*ranges.values()), key=lambda key: (key[0], key[1] != "setup"))

    # refuse points that carry different arcs, and a port with one check only
    for name, found in ranges.items():
        absent = [key for key in keys if key not in found]
        if absent:
            carriers = sorted(other for other, seen in ranges.items() if absent[0] in seen)
            arcs = ", ".join(f"addr{number} {kind}" for number, kind in absent) if found else "setup and hold"
            raise ValueError(f"{name} has no {arcs} arcs, which {', '.join(carriers)} carry; a view is written "
                             "from points that all carry the address setup and hold or none of them")
    for number in sorted({number for number, _ in keys}):
        if {kind for port, kind in keys if port == number} != set(CHECKS.values()):
            raise ValueError(f"{', '.join(ranges)}: addr{number} has a setup or a hold arc but not both")

    # take the largest value inside every point's range
    checks = []
    for number, kind in keys:
        low = max(found[(number, kind)][0] for found in ranges.values())
        high = min(found[(number, kind)][1] for found in ranges.values())
        span = f"largest minimum {low:.5f} ns, smallest maximum {high:.5f} ns"
        if high < low:
            checks.append(Check(number, kind, None, f"no ${kind} of addr{number}: the points' {kind} ranges "
                                                    f"do not overlap ({span})"))
            continue
        value = largest_inside(low, high)
        if value is None:
            checks.append(Check(number, kind, None, f"no ${kind} of addr{number}: no value of 4 decimals lies "
                                                    f"inside every point's {kind} range ({span})"))
        else:
            checks.append(Check(number, kind, value))
    return checks


def write_view(models: list, shipped, timing, path: Path) -> Path:
    """Behavioural Verilog of the cut with the fastest read and return delays of each port over the models' tables,
    and the largest address setup and hold that lie inside every model's constraint tables.

    models are writer.MacroModel; timing is the macro's TimingCut."""
    delays: dict[int, list[float]] = {}
    for model in models:
        for arc in model.arcs:
            if not any(name in arc.tables for name in DELAY_TABLES):
                continue
            number = int(arc.related_pin.removeprefix("clk"))
            found = delays.setdefault(number, [math.inf, math.inf])
            for slot, name in enumerate(DELAY_TABLES):
                if name in arc.tables:
                    found[slot] = min(found[slot], min(min(row) for row in arc.tables[name].values))
    names = ", ".join(model.corner for model in models) or "no model"
    if not delays or not all(math.isfinite(value) for found in delays.values() for value in found):
        raise ValueError(f"{names}: the tables give no delay for the behavioural view")
    checks = constraint_checks(models)
    unclocked = sorted({check.number for check in checks} - set(delays))
    if unclocked:
        raise ValueError(f"{names}: addr{unclocked[0]} has setup and hold arcs but its port has no delay arcs")
    return write_verilog(
        path,
        timing.macro.name,
        width=len(shipped.pin_bits(shipped.cell.pin("dout0"))),
        address_bits=len(shipped.pin_bits(shipped.cell.pin("addr0"))),
        masks=len(shipped.pin_bits(shipped.cell.pin("wmask0"))),
        selected_rows=timing.cut.selected_rows,
        mux=timing.macro.mux,
        delays_ns={number: (found[0], found[1]) for number, found in delays.items()},
        start_levels=timing.start,
        checks=checks,
    )
