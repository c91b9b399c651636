# Behavioural Verilog of the cut

from __future__ import annotations

import math
from pathlib import Path

import jinja2

from thaw.decks.access import word_bits

TEMPLATES = Path(__file__).resolve().parents[2] / "templates" / "verilog"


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
    )
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_view(models: list, shipped, timing, path: Path) -> Path:
    """Behavioural Verilog of the cut with the fastest read and return delays of each port over the models' tables.

    models are writer.MacroModel; timing is the macro's TimingCut."""
    delays: dict[int, list[float]] = {}
    for model in models:
        for arc in model.arcs:
            number = int(arc.related_pin.removeprefix("clk"))
            found = delays.setdefault(number, [math.inf, math.inf])
            for slot, name in enumerate(("cell_rise", "cell_fall")):
                if name in arc.tables:
                    found[slot] = min(found[slot], min(min(row) for row in arc.tables[name].values))
    names = ", ".join(model.corner for model in models) or "no model"
    if not delays or not all(math.isfinite(value) for found in delays.values() for value in found):
        raise ValueError(f"{names}: the tables give no delay for the behavioural view")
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
    )
