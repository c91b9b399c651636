# Macro read ports, levels and loads

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import os
import re

from thaw import liberty, models, profile
from thaw.decks.access import ReadPort, Thresholds
from thaw.errors import InputError
from thaw.netlist import cut as cutting
from thaw.pending import pending_rows
from thaw.selection import KIT_CORNER

# macros whose read path thaw cuts and characterises
SUPPORTED = ("sky130_sram_1kbyte_1rw1r_32x256_8",)
# The read word holds ones, so every bit gives a rising and a falling edge, and each load point
# is carried by at least two bits.
BITS_PER_LOAD = 2
# The output's delay bends with load, because its inverter is driven by a slow bitline, so the
# load axis gains the midpoints of the shipped template's intervals.
EXTRA_LOADS_PF = [0.0043062, 0.017225]


@dataclass
class Macro:
    name: str
    netlist: Path
    liberty: Path
    mux: int = 2
    # sense enable net of each port, named by the port's number
    sense_enable: str = "s_en{number}"


@dataclass
class Grid:
    transitions_ns: list[float]
    loads_pf: list[float]

    @property
    def centre_slew_ns(self) -> float:
        return self.transitions_ns[len(self.transitions_ns) // 2]


def default_macro(name: str) -> Macro:
    base = models.kit_root() / "libs.ref" / "sky130_sram_macros"
    return Macro(name, base / "spice" / f"{name}.spice", base / "lib" / f"{name}_TT_1p8V_25C.lib")


def kit_macro(name: str, mission_path: Path) -> Macro:
    """The profile's macro, refused before any step when the kit lacks it or thaw does not characterise it."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise InputError("environment", "PDK_ROOT", "not set; it must name the folder that holds sky130A")
    try:
        kit = models.kit_root()
    except models.KitError:
        raise InputError(Path(pdk_root, "sky130A", models.LIBRARY), "PDK_ROOT",
                         f"missing, so {pdk_root} holds no sky130A kit") from None
    found = default_macro(name)
    if name not in SUPPORTED:
        if not found.netlist.is_file():
            raise InputError(mission_path, "macro", f"unknown macro {name!r}; thaw characterises "
                                                    f"{', '.join(SUPPORTED)}")
        named = re.compile(rf"(?<![\w.]){re.escape(name)}(?!\w)")
        rows = [key for key, reason in pending_rows().items()
                if key.startswith("thaw-unbuilt:macro") and named.search(reason)]
        where = f"signoff/pending row {rows[0]}" if rows else "and signoff/pending has no row for it"
        raise InputError(mission_path, "macro", f"{name} is in the kit at {kit.parent} but thaw does not "
                                                f"characterise it yet ({where})")
    for path in (found.netlist, found.liberty):
        if not path.is_file():
            raise InputError(path, "macro", f"the kit at {kit.parent} lacks this file of {name}")
    return found


def thresholds_of(shipped: liberty.ShippedLibrary) -> Thresholds:
    values = shipped.header.thresholds
    return Thresholds(
        delay_input_rise=values["input_threshold_pct_rise"],
        delay_input_fall=values["input_threshold_pct_fall"],
        delay_output_rise=values["output_threshold_pct_rise"],
        delay_output_fall=values["output_threshold_pct_fall"],
        slew_lower_rise=values["slew_lower_threshold_pct_rise"],
        slew_upper_rise=values["slew_upper_threshold_pct_rise"],
        slew_lower_fall=values["slew_lower_threshold_pct_fall"],
        slew_upper_fall=values["slew_upper_threshold_pct_fall"],
        slew_derate=shipped.header.slew_derate_from_library or 1.0,
    )


def grid_of(shipped: liberty.ShippedLibrary, extra_loads_pf: list[float]) -> Grid:
    template = shipped.templates["CELL_TABLE"]
    loads = sorted(set(float(value) for value in template.index_2) | set(extra_loads_pf))
    return Grid([float(value) for value in template.index_1], loads)


def read_ports(shipped: liberty.ShippedLibrary, rows: int, mux: int, selected: tuple[int, ...]) -> list[ReadPort]:
    """One read per port, each on its own selected row."""
    ports = []
    cell = shipped.cell
    outputs = [pin for pin in cell.pins if pin.direction == "output" and pin.memory_read]
    for number, output in enumerate(outputs):
        address = output.memory_read["address"]
        clock = next(group.related_pin for group in output.timing)
        suffix = clock.removeprefix("clk")
        row = selected[number % len(selected)]
        width = len(shipped.pin_bits(cell.pin(address)))
        pin_names = {pin.name for pin in cell.pins}
        ports.append(
            ReadPort(
                clock=clock,
                address=address,
                address_bits=width,
                output=output.name,
                data_bits=len(shipped.pin_bits(output)),
                chip_select=f"csb{suffix}",
                write_enable=f"web{suffix}" if f"web{suffix}" in pin_names else None,
                reads=(row * mux,),
            )
        )
    return ports


def static_levels(shipped: liberty.ShippedLibrary, ports: list[ReadPort], supply: float,
                  idle: list[ReadPort] = ()) -> dict[str, float]:
    """Chip selected, write disabled, data and mask low; idle ports hold their clock high."""
    driven = {port.clock for port in ports} | {port.address for port in ports}
    idle_clocks = {port.clock for port in idle}
    levels = {}
    for pin in shipped.cell.pins:
        if pin.direction != "input" or pin.name in driven:
            continue
        level = supply if pin.name.startswith("web") or pin.name in idle_clocks else 0.0
        for bit in shipped.pin_bits(pin):
            levels[bit] = level
    return levels


def start_levels_of(shipped: liberty.ShippedLibrary, mux: int):
    """Pin levels of the first read, which every flop of the cut holds at power-up."""

    def levels(rows: int, selected: tuple[int, ...]) -> dict[str, int]:
        ports = read_ports(shipped, rows, mux, selected)
        found = {pin: int(level > 0) for pin, level in static_levels(shipped, ports, 1.0).items()}
        for port in ports:
            for bit in range(port.address_bits):
                found[f"{port.address}[{bit}]"] = (port.reads[0] >> bit) & 1
        return found

    return levels


def read_columns_of(shipped: liberty.ShippedLibrary, mux: int):
    """Array columns that the reads of every port reach."""

    def columns(rows: int, selected: tuple[int, ...]) -> set[int]:
        found = set()
        for port in read_ports(shipped, rows, mux, selected):
            for address in port.reads:
                found.update(bit * mux + address % mux for bit in range(port.data_bits))
        return found

    return columns


def assign_loads(ports: list[ReadPort], loads: list[float]) -> dict[str, float]:
    assignment = {}
    for port in ports:
        if port.data_bits < BITS_PER_LOAD * len(loads):
            raise ValueError(f"{port.output} has {port.data_bits} bits for {len(loads)} loads")
        for bit in range(port.data_bits):
            assignment[f"{port.output}[{bit}]"] = loads[(bit // BITS_PER_LOAD) % len(loads)]
    return assignment


def sense_enables(macro: Macro, ports: list[ReadPort]) -> dict[str, str]:
    return {port.clock: macro.sense_enable.format(number=port.clock.removeprefix("clk")) for port in ports}


def data_and_mask_bits(shipped: liberty.ShippedLibrary, ports: list[ReadPort]) -> tuple[list[str], list[str]]:
    """Bits of every input that is no clock, address, chip select or write enable: data, and write masks."""
    control = {name for port in ports for name in (port.clock, port.address, port.chip_select, port.write_enable)}
    data_bits, mask_bits = [], []
    for pin in shipped.cell.pins:
        if pin.direction == "input" and pin.name not in control:
            (mask_bits if pin.name.startswith("wmask") else data_bits).extend(shipped.pin_bits(pin))
    return data_bits, mask_bits


def cut_of(macro: Macro, shipped: liberty.ShippedLibrary, **options) -> cutting.Cut:
    """The macro's read-path cut with its start levels and read columns from the shipped Liberty."""
    return cutting.cut_macro(
        macro.netlist, macro.name,
        start_levels=start_levels_of(shipped, macro.mux),
        read_columns=read_columns_of(shipped, macro.mux),
        **options,
    )


@dataclass
class TimingCut:
    """The macro, its shipped Liberty and its cut, with the macro's own read ports and levels."""

    macro: Macro
    shipped: liberty.ShippedLibrary
    cut: cutting.Cut

    @property
    def ports(self) -> list[ReadPort]:
        return read_ports(self.shipped, self.cut.rows, self.macro.mux, self.cut.selected_rows)

    @property
    def thresholds(self) -> Thresholds:
        return thresholds_of(self.shipped)

    @property
    def start(self) -> dict[str, int]:
        return start_levels_of(self.shipped, self.macro.mux)(self.cut.rows, self.cut.selected_rows)
