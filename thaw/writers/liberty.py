# Macro Liberty writer

from __future__ import annotations

import math
import re
import textwrap
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2

from thaw.liberty import ShippedLibrary, check_units, read_shipped

TEMPLATES = Path(__file__).resolve().parents[2] / "templates" / "liberty"
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
TEMPLATE_PREFIXES = {DELAY_VARIABLES: "delay", CONSTRAINT_VARIABLES: "constraint"}
TABLE_NAMES = {
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
    "ocv_sigma_cell_rise",
    "ocv_sigma_cell_fall",
    "ocv_sigma_rise_transition",
    "ocv_sigma_fall_transition",
    "ocv_sigma_rise_constraint",
    "ocv_sigma_fall_constraint",
}
SIGNIFICANT_DIGITS = 6
READ_BACK_TOLERANCE = 1e-5


@dataclass
class Table:
    index_1: list[float]  # input transition, ns
    index_2: list[float]  # output load, pF
    values: list[list[float]]  # ns
    variables: tuple[str, str] = DELAY_VARIABLES


@dataclass
class Arc:
    pin: str  # bus or pin name, e.g. dout0
    related_pin: str
    timing_type: str
    timing_sense: str
    tables: dict[str, Table]


@dataclass
class MacroModel:
    cell: str
    corner: str  # e.g. tt_025C_1v80
    process: str
    voltage: float  # V
    temperature: float  # C
    comments: list[str] = field(default_factory=list)
    capacitance: dict[str, float] = field(default_factory=dict)  # pin or bus name, pF
    arcs: list[Arc] = field(default_factory=list)
    delivered: bool = True
    provenance: list[str] = field(default_factory=list)  # last header lines: thaw, profile, kit, simulator

    @property
    def library(self) -> str:
        """Named by cell and point, and marked when the point is left out of the written set."""
        return f"{self.cell}_{self.corner}" + ("" if self.delivered else "_not_delivered")


def number(value: float) -> str:
    return f"{float(value):.{SIGNIFICANT_DIGITS}g}"


def _check_table(table: Table, where: str) -> None:
    shape = (len(table.index_1), len(table.index_2))
    if min(shape) < 1:
        raise ValueError(f"{where}: empty index")
    if [len(row) for row in table.values] != [shape[1]] * shape[0]:
        raise ValueError(f"{where}: values do not match an index of {shape[0]} x {shape[1]}")
    for name, index in (("index_1", table.index_1), ("index_2", table.index_2)):
        if any(not later > earlier for earlier, later in zip(index, index[1:])):
            raise ValueError(f"{where}: {name} is not strictly increasing")
    if not all(math.isfinite(value) for row in table.values for value in row):
        raise ValueError(f"{where}: values are not all finite")
    if tuple(table.variables) not in TEMPLATE_PREFIXES:
        raise ValueError(f"{where}: no template for variables {table.variables}")


def _check_model(model: MacroModel, shipped: ShippedLibrary) -> None:
    cell = shipped.cell
    if model.cell != cell.name:
        raise ValueError(f"model is for {model.cell}, shipped Liberty for {cell.name}")
    if not re.fullmatch(r"\w+", model.corner):
        raise ValueError(f"corner name {model.corner!r} is not a Liberty identifier")
    for line in model.comments + model.provenance:
        if "*/" in line or "\n" in line:
            raise ValueError(f"comment line {line!r} would break the comment block")
    check_units(shipped)

    # Check the capacitances
    names = [pin.name for pin in cell.pins]
    for name, value in model.capacitance.items():
        if name not in names:
            raise ValueError(f"capacitance given for {name}, which {cell.name} does not have")
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"capacitance of {name} is {value}")
    for pin in cell.pins:
        if pin.direction in ("input", "inout") and pin.name not in model.capacitance:
            raise ValueError(f"no measured capacitance for {pin.direction} {pin.name}")

    # Check the arcs
    seen = set()
    for arc in model.arcs:
        key = (arc.pin, arc.related_pin, arc.timing_type)
        where = " ".join(key)
        if key in seen:
            raise ValueError(f"arc {where} given twice")
        seen.add(key)
        if arc.pin not in names or arc.related_pin not in names:
            raise ValueError(f"arc {where} names a pin that {cell.name} does not have")
        if not arc.tables:
            raise ValueError(f"arc {where} has no tables")
        for table_name, table in arc.tables.items():
            if table_name not in TABLE_NAMES:
                raise ValueError(f"arc {where}: {table_name} is not a known table group")
            _check_table(table, f"arc {where} {table_name}")


def _template_key(table: Table) -> tuple:
    return tuple(table.variables), (len(table.index_1), len(table.index_2))


def _table_ends(model: MacroModel) -> dict[str, dict[str, list[float]]]:
    """Per pin, the last slew and the first and last load of every table that the pin indexes."""
    ends: dict[str, dict[str, list[float]]] = {}

    def add(pin: str, name: str, value: float) -> None:
        ends.setdefault(pin, {}).setdefault(name, []).append(float(value))

    for arc in model.arcs:
        for table in arc.tables.values():
            first, second = table.variables
            if first in ("input_net_transition", "related_pin_transition"):
                add(arc.related_pin, "slew", table.index_1[-1])
            if second == "constrained_pin_transition":
                add(arc.pin, "slew", table.index_2[-1])
            if second == "total_output_net_capacitance":
                add(arc.pin, "smallest_load", table.index_2[0])
                add(arc.pin, "largest_load", table.index_2[-1])
    return ends


def pin_limits(model: MacroModel, shipped: ShippedLibrary) -> dict[str, dict[str, float]]:
    """max_transition, min_capacitance and max_capacitance of each pin: the tighter of the shipped limit and the
    end of the pin's own tables, so that OpenSTA reports a slew or load that the tables do not cover."""
    ends = _table_ends(model)
    limits: dict[str, dict[str, float]] = {}
    for pin in shipped.cell.pins:
        own = ends.get(pin.name, {})
        found = {}
        if pin.direction in ("input", "inout"):
            candidates = own.get("slew", []) + ([pin.max_transition] if pin.max_transition is not None else [])
            if candidates:
                found["max_transition"] = min(candidates)
        if pin.direction in ("output", "inout"):
            smallest = own.get("smallest_load", []) + (
                [pin.min_capacitance] if pin.min_capacitance is not None else [])
            largest = own.get("largest_load", []) + (
                [pin.max_capacitance] if pin.max_capacitance is not None else [])
            if smallest:
                found["min_capacitance"] = max(smallest)
            if largest:
                found["max_capacitance"] = min(largest)
        if found:
            limits[pin.name] = found
    return limits


def largest_output_transition(model: MacroModel) -> float | None:
    values = [value for arc in model.arcs for name, table in arc.tables.items()
              if name in ("rise_transition", "fall_transition") for row in table.values for value in row]
    return max(values) if values else None


def default_max_transition(model: MacroModel, shipped: ShippedLibrary) -> tuple[float | None, str | None]:
    """The shipped default_max_transition where no output transition of the tables exceeds it, or None and the
    header line saying why it is left out.

    OpenSTA applies the default to output pins only, so a default below the macro's own output transitions
    would flag every read of a load that max_capacitance allows."""
    default = shipped.header.default_max_transition
    if default is None:
        return None, None
    largest = largest_output_transition(model)
    if largest is None or largest <= default:
        return default, None
    return None, (f"default_max_transition ({number(default)} ns in the shipped Liberty) is left out, because "
                  f"OpenSTA applies it to output pins and this file's own output transitions reach "
                  f"{number(largest)} ns within max_capacitance. Input slews are bounded by max_transition on "
                  f"every pin whose slew indexes a table.")


def _voltage_map(model: MacroModel, shipped: ShippedLibrary) -> list[tuple[str, float]]:
    rails = []
    for name, voltage in shipped.header.voltage_map:
        pg_types = {pg_pin.pg_type for pg_pin in shipped.cell.pg_pins if pg_pin.voltage_name == name}
        if "primary_power" in pg_types or (not pg_types and voltage == shipped.header.nom_voltage):
            rails.append((name, model.voltage))
        elif voltage == 0:
            rails.append((name, 0.0))
        else:
            raise ValueError(
                f"{shipped.path}: rail {name} at {voltage} V is neither the supply nor ground"
            )
    return rails


def _view(model: MacroModel, shipped: ShippedLibrary) -> dict:
    # Name one template per variable pair and shape
    templates: dict[tuple, dict] = {}
    for arc in model.arcs:
        for table in arc.tables.values():
            key = _template_key(table)
            if key not in templates:
                variables, shape = key
                templates[key] = {
                    "name": f"{TEMPLATE_PREFIXES[variables]}_{shape[0]}x{shape[1]}",
                    "variables": variables,
                    "index_1": table.index_1,
                    "index_2": table.index_2,
                }

    # Lay out every shipped pin with the measured arcs only
    limits = pin_limits(model, shipped)
    default_transition, default_comment = default_max_transition(model, shipped)
    pins = []
    for pin in shipped.cell.pins:
        arcs = [arc for arc in model.arcs if arc.pin == pin.name]
        memory = [
            (name, group)
            for name, group in (("memory_read", pin.memory_read), ("memory_write", pin.memory_write))
            if group
        ]
        pins.append(
            {
                "name": pin.name,
                "is_bus": pin.is_bus,
                "bus_type": pin.bus_type,
                "direction": pin.direction,
                "clock": pin.clock,
                "capacitance": model.capacitance.get(pin.name),
                "limits": limits.get(pin.name, {}),
                "memory": memory,
                "arcs": [
                    {
                        "related_pin": arc.related_pin,
                        "timing_type": arc.timing_type,
                        "timing_sense": arc.timing_sense,
                        "tables": [
                            {
                                "name": name,
                                "template": templates[_template_key(table)]["name"],
                                "index_1": table.index_1,
                                "index_2": table.index_2,
                                "rows": table.values,
                            }
                            for name, table in arc.tables.items()
                        ],
                    }
                    for arc in arcs
                ],
            }
        )

    return {
        "library": model.library,
        "comments": [
            f"Process {model.process}, {float(model.voltage)!r} V, {float(model.temperature)!r} C",
            *model.comments,
            *(textwrap.wrap(default_comment, 100, break_on_hyphens=False) if default_comment else []),
            *model.provenance,
        ],
        "header": shipped.header,
        "default_max_transition": default_transition,
        "model": model,
        "voltage_map": _voltage_map(model, shipped),
        "templates": list(templates.values()),
        "bus_types": list(shipped.bus_types.values()),
        "cell": shipped.cell,
        "pins": pins,
    }


def write_liberty(model: MacroModel, shipped: ShippedLibrary, path: str | Path) -> Path:
    _check_model(model, shipped)

    # Render the template
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    environment.filters["num"] = number
    environment.filters["exact"] = lambda value: repr(float(value))
    environment.filters["row"] = lambda values: ", ".join(number(value) for value in values)
    text = environment.get_template("macro.lib.j2").render(_view(model, shipped))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def _compare(label: str, written: float | None, meant: float) -> None:
    if written is None or abs(written - meant) > READ_BACK_TOLERANCE * abs(meant):
        raise ValueError(f"{label}: reads {written}, meant {meant}")


def _compare_list(label: str, written, meant) -> None:
    if len(written) != len(meant):
        raise ValueError(f"{label}: reads {len(written)} values, meant {len(meant)}")
    for position, (value, target) in enumerate(zip(written, meant)):
        _compare(f"{label}[{position}]", float(value), target)


def read_back(path: str | Path, model: MacroModel, shipped: ShippedLibrary) -> None:
    written = read_shipped(path)
    where = str(path)

    # Compare the header
    header = written.header
    if written.name != model.library:
        raise ValueError(f"{where}: library is {written.name}, meant {model.library}")
    if (header.units, header.capacitive_load_unit) != (shipped.header.units, shipped.header.capacitive_load_unit):
        raise ValueError(f"{where}: units differ from the shipped header")
    if list(header.thresholds) != list(shipped.header.thresholds):
        raise ValueError(f"{where}: thresholds differ from the shipped header")
    for name, value in shipped.header.thresholds.items():
        _compare(f"{where} {name}", header.thresholds[name], value)
    if (header.slew_derate_from_library is None) != (shipped.header.slew_derate_from_library is None):
        raise ValueError(f"{where}: slew_derate_from_library differs from the shipped header")
    if shipped.header.slew_derate_from_library is not None:
        _compare(
            f"{where} slew_derate_from_library",
            header.slew_derate_from_library,
            shipped.header.slew_derate_from_library,
        )
    _compare(f"{where} nom_voltage", header.nom_voltage, model.voltage)
    _compare(f"{where} nom_temperature", header.nom_temperature, model.temperature)
    conditions = [entry for entry in header.operating_conditions if entry.name == model.corner]
    if len(conditions) != 1 or header.default_operating_conditions != model.corner:
        raise ValueError(f"{where}: no default operating_conditions {model.corner}")
    _compare(f"{where} operating_conditions voltage", conditions[0].voltage, model.voltage)
    _compare(f"{where} operating_conditions temperature", conditions[0].temperature, model.temperature)

    # Compare the pins and capacitances
    cell = written.cell
    names = [pin.name for pin in cell.pins]
    if cell.name != model.cell or names != [pin.name for pin in shipped.cell.pins]:
        raise ValueError(f"{where}: cell or pin list differs from the shipped cell")
    for pin in cell.pins:
        if pin.name in model.capacitance:
            _compare(f"{where} {pin.name} capacitance", pin.capacitance, model.capacitance[pin.name])
        elif pin.capacitance is not None:
            raise ValueError(f"{where}: {pin.name} has a capacitance that the model does not give")

    # Compare every table
    count = sum(len(pin.timing) for pin in cell.pins)
    if count != len(model.arcs):
        raise ValueError(f"{where}: {count} timing groups, meant {len(model.arcs)}")
    for arc in model.arcs:
        label = f"{where} {arc.pin} from {arc.related_pin} {arc.timing_type}"
        group = cell.timing(arc.pin, arc.related_pin, arc.timing_type)
        if group is None:
            raise ValueError(f"{label}: timing group is missing")
        if (group.timing_sense or "") != (arc.timing_sense or ""):
            raise ValueError(
                f"{label}: timing_sense reads {group.timing_sense}, meant {arc.timing_sense}"
            )
        if set(group.tables) != set(arc.tables):
            raise ValueError(f"{label}: tables read {sorted(group.tables)}, meant {sorted(arc.tables)}")
        for name, table in arc.tables.items():
            read = group.tables[name]
            template = written.templates[read.template]
            if (template.variable_1, template.variable_2) != tuple(table.variables):
                raise ValueError(f"{label} {name}: template {read.template} has other variables")
            _compare_list(f"{label} {name} index_1", read.index_1, table.index_1)
            _compare_list(f"{label} {name} index_2", read.index_2, table.index_2)
            if read.values.shape != (len(table.index_1), len(table.index_2)):
                raise ValueError(f"{label} {name}: values are {read.values.shape}")
            for row, (read_row, meant_row) in enumerate(zip(read.values, table.values)):
                _compare_list(f"{label} {name} values[{row}]", read_row, meant_row)

    # Compare the slew and load limits
    limits = pin_limits(model, shipped)
    for pin in cell.pins:
        meant = limits.get(pin.name, {})
        for name in ("max_transition", "min_capacitance", "max_capacitance"):
            if name in meant:
                _compare(f"{where} {pin.name} {name}", getattr(pin, name), meant[name])
            elif getattr(pin, name) is not None:
                raise ValueError(f"{where}: {pin.name} has a {name} that was not meant")
    default, _ = default_max_transition(model, shipped)
    if default is None:
        if header.default_max_transition is not None:
            raise ValueError(f"{where}: default_max_transition is written but was meant to be left out")
    else:
        _compare(f"{where} default_max_transition", header.default_max_transition, default)


def write_point(model: MacroModel, shipped: ShippedLibrary, build: Path) -> dict:
    """Write the Liberty of one point and read it back; a point left out goes apart, under a name saying so."""
    folder = Path(build) / ("liberty" if model.delivered else "not_delivered")
    path = write_liberty(model, shipped, folder / f"{model.library}.lib")

    # drop the point's file of an earlier run that judged it the other way
    other = replace(model, delivered=not model.delivered)
    Path(build, "not_delivered" if model.delivered else "liberty", f"{other.library}.lib").unlink(missing_ok=True)
    read_back(path, model, shipped)
    print(f"thaw: {model.corner}: wrote {path}{'' if model.delivered else ' (not delivered)'}")
    return {"liberty": str(path.relative_to(build)), "delivered": model.delivered}
