# Shipped Liberty reader

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, NameBitSelection

UNIT_NAMES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "resistance_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)
REQUIRED_UNITS = ("time_unit", "voltage_unit")
THRESHOLD_NAMES = (
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
)


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float


@dataclass(frozen=True)
class LibraryHeader:
    delay_model: str
    units: dict[str, str]
    capacitive_load_unit: tuple[float, str]
    thresholds: dict[str, float]
    slew_derate_from_library: float | None
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    voltage_map: list[tuple[str, float]]
    operating_conditions: list[OperatingConditions]
    default_operating_conditions: str | None
    default_max_transition: float | None = None


@dataclass(frozen=True)
class BusType:
    name: str
    base_type: str
    data_type: str
    bit_width: int
    bit_from: int
    bit_to: int

    def bits(self) -> list[int]:
        step = -1 if self.bit_from > self.bit_to else 1
        return list(range(self.bit_from, self.bit_to + step, step))


@dataclass(frozen=True)
class TableTemplate:
    name: str
    variable_1: str
    variable_2: str | None
    index_1: np.ndarray
    index_2: np.ndarray | None


@dataclass(frozen=True)
class TimingTable:
    name: str
    template: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray


@dataclass(frozen=True)
class TimingGroup:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    tables: dict[str, TimingTable]


@dataclass(frozen=True)
class PgPin:
    name: str
    voltage_name: str
    pg_type: str


@dataclass(frozen=True)
class ShippedPin:
    name: str
    is_bus: bool
    direction: str
    bus_type: str | None
    memory_read: dict[str, str] | None
    memory_write: dict[str, str] | None
    clock: bool
    capacitance: float | None
    max_capacitance: float | None
    timing: list[TimingGroup]
    min_capacitance: float | None = None
    max_transition: float | None = None
    internal_power: int = 0  # count of internal_power groups


@dataclass(frozen=True)
class ShippedCell:
    name: str
    area: float
    flags: dict[str, str]
    memory: dict[str, str | int] | None
    pg_pins: list[PgPin]
    pins: list[ShippedPin]
    leakage: list[str] = field(default_factory=list)  # leakage groups and attributes given

    def pin(self, name: str) -> ShippedPin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"cell {self.name} has no pin or bus {name}")

    def timing(self, pin: str, related_pin: str, timing_type: str) -> TimingGroup | None:
        found = [
            group
            for group in self.pin(pin).timing
            if group.related_pin == related_pin and group.timing_type == timing_type
        ]
        if len(found) > 1:
            raise ValueError(
                f"cell {self.name} has {len(found)} {timing_type} arcs from {related_pin} to {pin}"
            )
        return found[0] if found else None


@dataclass(frozen=True)
class ShippedLibrary:
    path: Path
    name: str
    header: LibraryHeader
    bus_types: dict[str, BusType]
    templates: dict[str, TableTemplate]
    cell: ShippedCell

    def pin_bits(self, pin: ShippedPin) -> list[str]:
        if not pin.is_bus:
            return [pin.name]
        if pin.bus_type not in self.bus_types:
            raise ValueError(f"{self.path}: bus {pin.name} has unknown bus_type {pin.bus_type}")
        return [f"{pin.name}[{bit}]" for bit in self.bus_types[pin.bus_type].bits()]


@dataclass(frozen=True)
class PinComparison:
    liberty_without_port: list[str]
    ports_without_liberty: list[str]
    pins_without_port: list[str]

    def covers(self, pin: str) -> bool:
        return pin not in self.pins_without_port

    def dropped_arcs(self, shipped: ShippedLibrary) -> list[str]:
        dropped = []
        for pin in shipped.cell.pins:
            for group in pin.timing:
                if not (self.covers(pin.name) and self.covers(group.related_pin)):
                    dropped.append(f"{pin.name} {group.related_pin} {group.timing_type}")
        return dropped


def _text(value) -> str:
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def _number(value, where: str) -> float:
    if isinstance(value, EscapedString):
        value = value.value
    try:
        return float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: {value!r} is not a number") from None


def _parse_numbers(text: str, where: str) -> list[float]:
    # Parse each field here, because liberty-parser's get_array stops at the first bad one.
    fields = text.replace("\\\n", " ").split(",")
    try:
        return [float(item) for item in fields]
    except ValueError:
        raise ValueError(f"{where}: unparsed number list {text!r}") from None


def _index(group: Group, name: str, where: str) -> np.ndarray:
    values = group.get_attributes(name)
    if len(values) != 1 or len(values[0]) != 1:
        raise ValueError(f"{where}: expected one {name} list")
    index = np.array(_parse_numbers(_text(values[0][0]), f"{where} {name}"))
    if index.size > 1 and not np.all(np.diff(index) > 0):
        raise ValueError(f"{where}: {name} is not strictly increasing")
    return index


def _single(group: Group, name: str, where: str):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise ValueError(f"{where}: expected one {name}, found {len(values)}")
    return values[0]


def _optional(group: Group, name: str, where: str):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise ValueError(f"{where}: {name} given {len(values)} times")
    return values[0] if values else None


def _read_header(library: Group, where: str) -> LibraryHeader:
    # Read units
    units = {}
    for name in UNIT_NAMES:
        value = _optional(library, name, where)
        if value is not None:
            units[name] = _text(value)
    for name in REQUIRED_UNITS:
        if name not in units:
            raise ValueError(f"{where}: header has no {name}")
    load_unit = _single(library, "capacitive_load_unit", where)
    if len(load_unit) != 2:
        raise ValueError(f"{where}: capacitive_load_unit {load_unit!r} is not (scale, unit)")
    capacitive_load_unit = (_number(load_unit[0], where), _text(load_unit[1]))

    # Read thresholds
    thresholds = {}
    for attribute in library.attributes:
        if attribute.name in THRESHOLD_NAMES:
            if attribute.name in thresholds:
                raise ValueError(f"{where}: {attribute.name} given twice")
            thresholds[attribute.name] = _number(attribute.value, f"{where} {attribute.name}")
    for name in THRESHOLD_NAMES:
        if name not in thresholds:
            raise ValueError(f"{where}: header has no {name}")
    derate = _optional(library, "slew_derate_from_library", where)

    # Read nominal values
    nominal = {}
    for name in ("nom_voltage", "nom_temperature", "nom_process"):
        value = _optional(library, name, where)
        if value is None:
            raise ValueError(f"{where}: header has no {name}")
        nominal[name] = _number(value, f"{where} {name}")

    # Read supplies and conditions
    voltage_map = []
    for entry in library.get_attributes("voltage_map"):
        if len(entry) != 2:
            raise ValueError(f"{where}: voltage_map {entry!r} is not (name, voltage)")
        voltage_map.append((_text(entry[0]), _number(entry[1], f"{where} voltage_map")))
    conditions = []
    for group in library.get_groups("operating_conditions"):
        label = f"{where} operating_conditions"
        conditions.append(
            OperatingConditions(
                name=_text(group.args[0]) if group.args else "",
                process=_number(_single(group, "process", label), label),
                voltage=_number(_single(group, "voltage", label), label),
                temperature=_number(_single(group, "temperature", label), label),
            )
        )
    default_conditions = _optional(library, "default_operating_conditions", where)
    default_max_transition = _optional(library, "default_max_transition", where)

    return LibraryHeader(
        delay_model=_text(_single(library, "delay_model", where)),
        units=units,
        capacitive_load_unit=capacitive_load_unit,
        thresholds=thresholds,
        slew_derate_from_library=None if derate is None else _number(derate, where),
        nom_voltage=nominal["nom_voltage"],
        nom_temperature=nominal["nom_temperature"],
        nom_process=nominal["nom_process"],
        voltage_map=voltage_map,
        operating_conditions=conditions,
        default_operating_conditions=None if default_conditions is None else _text(default_conditions),
        default_max_transition=(None if default_max_transition is None
                                else _number(default_max_transition, f"{where} default_max_transition")),
    )


def _read_templates(library: Group, where: str) -> dict[str, TableTemplate]:
    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = _text(group.args[0])
        label = f"{where} lu_table_template {name}"
        variable_2 = _optional(group, "variable_2", label)
        templates[name] = TableTemplate(
            name=name,
            variable_1=_text(_single(group, "variable_1", label)),
            variable_2=None if variable_2 is None else _text(variable_2),
            index_1=_index(group, "index_1", label),
            index_2=None if variable_2 is None else _index(group, "index_2", label),
        )
    return templates


def _read_table(group: Group, templates: dict[str, TableTemplate], where: str) -> TimingTable:
    template_name = _text(group.args[0]) if group.args else "scalar"
    label = f"{where} {group.group_name}"

    # Take each axis from the table or else from its template
    if template_name == "scalar":
        index_1 = np.zeros(0)
        index_2 = np.zeros(0)
    else:
        if template_name not in templates:
            raise ValueError(f"{label}: unknown template {template_name}")
        template = templates[template_name]
        index_1 = _index(group, "index_1", label) if "index_1" in group else template.index_1
        if template.index_2 is None:
            index_2 = np.zeros(0)
        else:
            index_2 = _index(group, "index_2", label) if "index_2" in group else template.index_2

    # Read values row by row
    rows = [_parse_numbers(_text(row), label) for row in _single(group, "values", label)]
    if len({len(row) for row in rows}) != 1:
        raise ValueError(f"{label}: rows of values differ in length")
    values = np.array(rows, dtype=float)
    expected = (max(index_1.size, 1), max(index_2.size, 1))
    if index_2.size == 0 and values.shape == (1, index_1.size):
        values = values.reshape(index_1.size, 1)
    if values.shape != expected:
        raise ValueError(f"{label}: values are {values.shape}, index gives {expected}")
    return TimingTable(group.group_name, template_name, index_1, index_2, values)


def _read_timing(
    owner: Group, pin: str, templates: dict[str, TableTemplate], where: str
) -> list[TimingGroup]:
    groups = []
    for group in owner.get_groups("timing"):
        related = _optional(group, "related_pin", where)
        if related is None:
            raise ValueError(f"{where}: timing group on {pin} has no related_pin")
        timing_type = _optional(group, "timing_type", where)
        sense = _optional(group, "timing_sense", where)
        label = f"{where} {pin} from {_text(related)}"
        tables = {}
        for table in group.groups:
            if table.group_name in tables:
                raise ValueError(f"{label}: two {table.group_name} tables")
            tables[table.group_name] = _read_table(table, templates, label)
        groups.append(
            TimingGroup(
                pin=pin,
                related_pin=_text(related),
                timing_type="combinational" if timing_type is None else _text(timing_type),
                timing_sense=None if sense is None else _text(sense),
                tables=tables,
            )
        )
    return groups


def _memory_group(owner: Group, name: str, where: str) -> dict[str, str] | None:
    groups = owner.get_groups(name)
    if not groups:
        return None
    if len(groups) > 1:
        raise ValueError(f"{where}: {len(groups)} {name} groups")
    return {attribute.name: _text(attribute.value) for attribute in groups[0].attributes}


def _read_pin(group: Group, templates: dict[str, TableTemplate], where: str) -> ShippedPin:
    name = _text(group.args[0])
    label = f"{where} {group.group_name} {name}"
    direction = _optional(group, "direction", label)
    if direction is None:
        raise ValueError(f"{label}: no direction")
    bus_type = _optional(group, "bus_type", label)
    is_bus = group.group_name == "bus"
    if is_bus and bus_type is None:
        raise ValueError(f"{label}: no bus_type")

    # Gather timing of the bus and of its member pins
    timing = _read_timing(group, name, templates, label)
    if is_bus:
        for member in group.get_groups("pin"):
            selection = member.args[0] if member.args else None
            if not isinstance(selection, NameBitSelection) or selection.name != name:
                raise ValueError(f"{label}: member pin {selection} is not a bit range of {name}")
            timing += _read_timing(member, name, templates, label)

    clock = _optional(group, "clock", label)
    capacitance = _optional(group, "capacitance", label)
    max_capacitance = _optional(group, "max_capacitance", label)
    min_capacitance = _optional(group, "min_capacitance", label)
    max_transition = _optional(group, "max_transition", label)
    return ShippedPin(
        name=name,
        is_bus=is_bus,
        direction=_text(direction),
        bus_type=None if bus_type is None else _text(bus_type),
        memory_read=_memory_group(group, "memory_read", label),
        memory_write=_memory_group(group, "memory_write", label),
        clock=clock is not None and _text(clock) == "true",
        capacitance=None if capacitance is None else _number(capacitance, label),
        max_capacitance=None if max_capacitance is None else _number(max_capacitance, label),
        timing=timing,
        min_capacitance=None if min_capacitance is None else _number(min_capacitance, label),
        max_transition=None if max_transition is None else _number(max_transition, label),
        internal_power=len(group.get_groups("internal_power")),
    )


def _read_cell(library: Group, templates: dict[str, TableTemplate], where: str) -> ShippedCell:
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise ValueError(f"{where}: expected one cell, found {len(cells)}")
    cell = cells[0]
    name = _text(cell.args[0])
    label = f"{where} cell {name}"

    # Read memory and power pins
    memory_groups = cell.get_groups("memory")
    if len(memory_groups) > 1:
        raise ValueError(f"{label}: {len(memory_groups)} memory groups")
    memory = None
    if memory_groups:
        memory = {attribute.name: attribute.value for attribute in memory_groups[0].attributes}
    pg_pins = [
        PgPin(
            name=_text(group.args[0]),
            voltage_name=_text(_single(group, "voltage_name", label)),
            pg_type=_text(_single(group, "pg_type", label)),
        )
        for group in cell.get_groups("pg_pin")
    ]

    # Read signal pins in file order
    pins = [
        _read_pin(group, templates, label)
        for group in cell.groups
        if group.group_name in ("pin", "bus")
    ]
    if not pins:
        raise ValueError(f"{label}: no pins")
    flags = {
        attribute.name: attribute.value
        for attribute in cell.attributes
        if attribute.value in ("true", "false")
    }
    leakage = [name for name in ("leakage_power", "cell_leakage_power")
               if cell.get_groups(name) or cell.get_attributes(name)]
    return ShippedCell(
        name=name,
        area=_number(_single(cell, "area", label), label),
        flags=flags,
        memory=memory,
        pg_pins=pg_pins,
        pins=pins,
        leakage=leakage,
    )


def read_shipped(path: str | Path) -> ShippedLibrary:
    path = Path(path)
    where = str(path)
    if not path.is_file():
        raise ValueError(f"{where}: Liberty file is missing")

    # Parse the whole library
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ValueError(f"{where}: not readable as Liberty ({error})") from error
    if library.group_name != "library" or not library.args:
        raise ValueError(f"{where}: top group is {library.group_name}, not a named library")

    # Read the types and templates
    bus_types = {}
    for group in library.get_groups("type"):
        name = _text(group.args[0])
        label = f"{where} type {name}"
        bus_types[name] = BusType(
            name=name,
            base_type=_text(_single(group, "base_type", label)),
            data_type=_text(_single(group, "data_type", label)),
            bit_width=int(_number(_single(group, "bit_width", label), label)),
            bit_from=int(_number(_single(group, "bit_from", label), label)),
            bit_to=int(_number(_single(group, "bit_to", label), label)),
        )
        if len(bus_types[name].bits()) != bus_types[name].bit_width:
            raise ValueError(f"{label}: bit_width disagrees with bit_from and bit_to")
    templates = _read_templates(library, where)

    shipped = ShippedLibrary(
        path=path,
        name=_text(library.args[0]),
        header=_read_header(library, where),
        bus_types=bus_types,
        templates=templates,
        cell=_read_cell(library, templates, where),
    )

    # Check the rails named by the power pins
    rails = {name for name, _ in shipped.header.voltage_map}
    for pg_pin in shipped.cell.pg_pins:
        if pg_pin.voltage_name not in rails:
            raise ValueError(
                f"{where}: pg_pin {pg_pin.name} names {pg_pin.voltage_name}, which no voltage_map gives"
            )
    return shipped


def check_units(shipped: ShippedLibrary) -> None:
    header = shipped.header
    if header.units.get("time_unit") != "1ns" or header.capacitive_load_unit != (1.0, "pF"):
        raise ValueError(
            f"{shipped.path}: units are {header.units.get('time_unit')} and "
            f"{header.capacitive_load_unit}, where thaw works in 1ns and (1, pF)"
        )


def subckt_ports(spice_path: str | Path, cell: str) -> list[str]:
    path = Path(spice_path)
    if not path.is_file():
        raise ValueError(f"{path}: SPICE netlist is missing")

    # Join continuation lines
    statements: list[str] = []
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)

    # Find the subcircuit line
    found = []
    for statement in statements:
        tokens = statement.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell.lower():
            found.append(tokens[2:])
    if len(found) != 1:
        raise ValueError(f"{path}: expected one .SUBCKT {cell}, found {len(found)}")

    # Stop at parameters
    ports = []
    for token in found[0]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)
    if not ports:
        raise ValueError(f"{path}: .SUBCKT {cell} has no ports")
    if len(set(ports)) != len(ports):
        raise ValueError(f"{path}: .SUBCKT {cell} repeats a port")
    return ports


def compare_pins(shipped: ShippedLibrary, ports: list[str]) -> PinComparison:
    port_set = set(ports)
    names = set()
    liberty_without_port = []
    pins_without_port = []

    # Expand buses to bits
    for pin in shipped.cell.pins:
        bits = shipped.pin_bits(pin)
        names.update(bits)
        missing = [bit for bit in bits if bit not in port_set]
        liberty_without_port += missing
        if missing:
            pins_without_port.append(pin.name)

    # Match power pins by name
    for pg_pin in shipped.cell.pg_pins:
        names.add(pg_pin.name)
        if pg_pin.name not in port_set:
            liberty_without_port.append(pg_pin.name)
            pins_without_port.append(pg_pin.name)

    return PinComparison(
        liberty_without_port=liberty_without_port,
        ports_without_liberty=[port for port in ports if port not in names],
        pins_without_port=pins_without_port,
    )

