# Characterisation flow

from __future__ import annotations

import csv
import dataclasses
import json
import math
import textwrap
import time
from dataclasses import dataclass, field
from pathlib import Path

from thaw import ageing, liberty, models, profile, sim, stress
from thaw.checks import invariants, kit
from thaw.decks.access import AccessPlan, ReadPort, Thresholds, access_deck
from thaw.decks.capacitance import capacitance_deck, capacitance_pf
from thaw.decks.operating_point import node_levels, operating_point_deck
from thaw.decks.threshold import measure_thresholds, write_csv as write_thresholds
from thaw.netlist import aged
from thaw.netlist import cut as cutting
from thaw.writers import liberty as writer
from thaw.writers.verilog import write_verilog

ROOT = Path(__file__).resolve().parents[1]
KIT_CORNER = profile.Corner("tt_025C_1v80", "tt", 25.0, 1.8)
# The read of the cut ends about 2.2 ns after the falling clock edge at 25 C, far later than the
# shipped Liberty's 1.791 ns minimum period suggests, so each phase lasts 4 ns.
PERIOD_NS = 10.0
# The read word holds ones, so every bit gives a rising and a falling edge, and each load point
# is carried by at least two bits.
BITS_PER_LOAD = 2
LEVEL_FRACTION = 0.1
# A 10 ps step limit keeps every delay within 0.14 % of a 1 ps limit.
STEP_PS = 10
SOLVER_OPTIONS = ""
LOW_NS = 6.0
# An aged point's read cycle follows its own delays. A window read at the largest slew, with every phase
# three times the fresh one, gives each output's slowest crossing of 90 % after the falling edge and of
# 10 % after the rising edge, taken as delay plus transition. The low phase is the first plus 2 ns and the
# high phase the second plus 1.5 ns, on a 0.5 ns grid and never shorter than the fresh phases. On the
# 8-year point at 85 C the return to zero settled 0.9 ns after the 90 % crossing and the fall completed
# 0.3 ns after the 10 % one (runs/aged_points.md).
WINDOW_FACTOR = 3
LOW_MARGIN_NS = 2.0
HIGH_MARGIN_NS = 1.5
PHASE_GRID_NS = 0.5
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


@dataclass
class CornerResult:
    corner: profile.Corner
    model: writer.MacroModel
    liberty_path: Path
    netlist: Path
    seconds: dict[str, float] = field(default_factory=dict)
    kit_model: writer.MacroModel | None = None
    plateaus: dict[str, list[dict]] = field(default_factory=dict)


def default_macro(name: str) -> Macro:
    base = models.kit_root() / "libs.ref" / "sky130_sram_macros"
    return Macro(name, base / "spice" / f"{name}.spice", base / "lib" / f"{name}_TT_1p8V_25C.lib")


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


class ReadError(sim.SimulationError):
    """A bit that reads the wrong level: a measured failure of the read, not of the run."""


def check_levels(measured: dict[str, float], plan: AccessPlan, supply: float, deck: str) -> None:
    check_reads(measured, plan.expected, supply, deck)


def check_reads(measured: dict[str, float], expected: dict[str, list[int]], supply: float, deck: str) -> None:
    """Every bit must read its stored value at the end of each read."""
    for pin, values in expected.items():
        output, bit = pin.rstrip("]").split("[")
        for index, value in enumerate(values):
            level = measured[f"level_{output}_{bit}_{index}"]
            good = level > (1 - LEVEL_FRACTION) * supply if value else level < LEVEL_FRACTION * supply
            if not good:
                raise ReadError(f"deck {deck}: {pin} read {level:.3f} V in read {index}, expected {value}")


def liberty_comments(cell: str, corner: profile.Corner) -> list[str]:
    comments = [
        f"{cell} at {corner.name}, fresh (no ageing)",
        "Characterised by thaw on the read-path cut in ngspice, in the slowest legal read: both ports",
        "reading one row, unselected cells storing the complement, sense amplifiers starting on the slow side.",
    ]
    if corner.extrapolation:
        comments.append(f"Model extrapolation: {corner.extrapolation}.")
    return comments


def characterise_corner(
    macro: Macro,
    shipped: liberty.ShippedLibrary,
    cut: cutting.Cut,
    corner: profile.Corner,
    grid: Grid,
    build: Path,
    jobs: int,
    kit_condition: bool = False,
    shifts: dict[str, float] | None = None,
    period_ns: float = PERIOD_NS,
    low_ns: float = LOW_NS,
    comments: list[str] | None = None,
) -> CornerResult:
    """Tables and capacitances of one corner or mission point; an aged point passes its PMOS shifts."""
    started = time.monotonic()
    seconds: dict[str, float] = {}
    cell_dir = build / "cut" / corner.name
    cell_dir.mkdir(parents=True, exist_ok=True)
    netlist = cell_dir / f"{macro.name}.sp"
    specialiser = models.Specialiser(corner.process)
    model_lines = models.section_lines(corner.process)
    thresholds = thresholds_of(shipped)
    ports = read_ports(shipped, cut.rows, macro.mux, cut.selected_rows)
    loads = assign_loads(ports, grid.loads_pf)
    port_names = cut.ports
    seed_operating_point(macro, shipped, cut, corner, netlist, specialiser, build, jobs, shifts)
    seconds["netlist"] = time.monotonic() - started

    # build one access deck per clock transition, every port reading the same row
    # At the kit's corner each port also reads alone, with the other clock held high, as the
    # kit's tables are defined.
    conditions = [("", ports, [])]
    if kit_condition:
        conditions += [(f"_{port.clock}_alone", [port], [other for other in ports if other is not port])
                       for port in ports]
    decks = []
    plans = []
    for label, reading, idle in conditions:
        for slew in grid.transitions_ns:
            text, plan = read_deck(macro, shipped, cut, corner, netlist, slew, reading, idle, loads,
                                   period_ns=period_ns, low_ns=low_ns)
            decks.append((f"access_{corner.name}{label}_{slew:g}ns", text))
            plans.append(plan)

    # build the capacitance deck
    inputs = [pin for pin in shipped.cell.pins if pin.direction == "input"]
    # The bits of a bus drive identical flops, so its first and last bit stand for it.
    measured_bits = {pin.name: sorted({shipped.pin_bits(pin)[0], shipped.pin_bits(pin)[-1]}) for pin in inputs}
    bits = [bit for pin in inputs for bit in measured_bits[pin.name]]
    # rest every pin at its level in the cut's start state, the clocks high, and swing the clocks last
    start = start_levels_of(shipped, macro.mux)(cut.rows, cut.selected_rows)
    clocks = {port.clock for port in ports}
    rest = {bit: corner.supply * (1 if bit in clocks else start[bit]) for bit in bits}
    bits.sort(key=lambda bit: bit in clocks)
    capacitance_text, stems = capacitance_deck(
        cell=macro.name,
        corner=corner.name,
        ports=port_names,
        netlist=netlist.resolve(),
        model_lines=model_lines,
        supply=corner.supply,
        temperature=corner.temperature,
        pins=bits,
        rest_levels=rest,
        ramp_ns=thresholds.ramp_ns(grid.transitions_ns[len(grid.transitions_ns) // 2]),
        window_ns=0.4,
    )
    decks.append((f"capacitance_{corner.name}", capacitance_text))

    # run them
    run_started = time.monotonic()
    results = sim.run_decks(decks, build / "runs" / corner.name, build / "cache", jobs)
    seconds["simulation"] = time.monotonic() - run_started

    # collect the tables of the slowest read, and of each port alone at the kit's corner
    for (name, _), plan, measured in zip(decks, plans, results):
        check_levels(measured, plan, corner.supply, name)
    count = len(grid.transitions_ns)
    arcs = [arc for port in ports for arc in port_arcs(port, results[:count], loads, grid)]
    kit_arcs = []
    for number, port in enumerate(ports if kit_condition else []):
        first = count * (number + 1)
        kit_arcs += port_arcs(port, results[first: first + count], loads, grid)
    plateaus = {
        port.output: plateau_rows(port, results[:count], loads, grid, corner.supply) for port in ports
    }

    # collect the capacitances, the largest bit standing for its bus
    measured = results[-1]
    capacitance = {}
    for pin in inputs:
        values = [capacitance_pf(measured, stems[bit], corner.supply) for bit in measured_bits[pin.name]]
        capacitance[pin.name] = max(values)

    comments = comments if comments is not None else liberty_comments(macro.name, corner)
    model = writer.MacroModel(
        cell=macro.name,
        corner=corner.name,
        process=corner.process,
        voltage=corner.supply,
        temperature=corner.temperature,
        comments=comments,
        capacitance=capacitance,
        arcs=arcs,
    )
    seconds["total"] = time.monotonic() - started
    kit_model = None
    if kit_arcs:
        kit_model = dataclasses.replace(model, arcs=kit_arcs)
    return CornerResult(corner, model, Path(), netlist, seconds, kit_model, plateaus)


def seed_operating_point(macro: Macro, shipped: liberty.ShippedLibrary, cut: cutting.Cut, corner: profile.Corner,
                         netlist: Path, specialiser: models.Specialiser, build: Path, jobs: int,
                         shifts: dict[str, float] | None = None) -> dict[str, float]:
    """Solve the cut's start state once and write it into the netlist as nodesets; shifts age every PMOS."""
    def write(nodesets: dict[str, float] | None) -> None:
        if shifts is None:
            cutting.write_specialised(cut, netlist, corner.supply, specialiser, nodesets=nodesets)
        else:
            aged.write_aged(cut, netlist, corner.supply, specialiser, shifts, nodesets=nodesets)

    write(None)
    start = start_levels_of(shipped, macro.mux)(cut.rows, cut.selected_rows)
    clocks = {port.clock for port in read_ports(shipped, cut.rows, macro.mux, cut.selected_rows)}
    levels = {pin: corner.supply * level for pin, level in start.items()} | {clock: corner.supply for clock in clocks}
    text, names = operating_point_deck(
        cell=macro.name, corner=corner.name, ports=cut.ports, netlist=Path(netlist).resolve(),
        model_lines=models.section_lines(corner.process), supply=corner.supply,
        temperature=corner.temperature, input_levels=levels, nodes=cutting.inner_nodes(cut),
    )
    [measured] = sim.run_decks([(f"operating_point_{corner.name}", text)], build / "runs" / corner.name,
                               build / "cache", jobs)
    nodesets = node_levels(measured, names)
    write(nodesets)
    return nodesets


def read_deck(macro: Macro, shipped: liberty.ShippedLibrary, cut: cutting.Cut, corner: profile.Corner,
              netlist: Path, slew_ns: float, reading: list[ReadPort], idle: list[ReadPort],
              loads: dict[str, float], period_ns: float = PERIOD_NS, low_ns: float = LOW_NS,
              step_ps: float = STEP_PS, solver_options: str = SOLVER_OPTIONS,
              probes: list[tuple[str, str, float]] = ()) -> tuple[str, AccessPlan]:
    """One access transient of the cut with the ports in reading, the idle ones holding their clocks high."""
    text, plan, _ = access_deck(
        cell=macro.name,
        corner=corner.name,
        ports=cut.ports,
        netlist=Path(netlist).resolve(),
        model_lines=models.section_lines(corner.process),
        supply=corner.supply,
        temperature=corner.temperature,
        thresholds=thresholds_of(shipped),
        slew_ns=slew_ns,
        read_ports=reading,
        loads_pf=loads,
        selected_rows=cut.selected_rows,
        column_mux=macro.mux,
        period_ns=period_ns,
        low_ns=low_ns,
        static_inputs=static_levels(shipped, reading, corner.supply, idle),
        step_ps=step_ps,
        solver_options=solver_options,
        sense_enables=sense_enables(macro, reading),
        probes=probes,
    )
    return text, plan


def port_arcs(port: ReadPort, results: list[dict[str, float]], loads: dict[str, float], grid: Grid) -> list:
    """Both arcs of one port from one access deck per clock transition."""
    tables = {key: [] for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    for measured in results:
        rows = {key: [] for key in tables}
        for load in grid.loads_pf:
            members = load_members(port, measured, loads, load)
            # the slowest bit of the load point stands for the bus
            for key, stem in (("cell_rise", "rise"), ("cell_fall", "fall")):
                delays = [measured[f"{stem}_{port.output}_{bit}_delay"] for bit in members]
                slews = [measured[f"{stem}_{port.output}_{bit}_transition"] for bit in members]
                rows[key].append(max(delays) * 1e9)
                rows[key.replace("cell_", "") + "_transition"].append(max(slews) * 1e9)
        for key in tables:
            tables[key].append(rows[key])
    index = dict(index_1=list(grid.transitions_ns), index_2=list(grid.loads_pf))
    return [
        writer.Arc(
            port.output, port.clock, "falling_edge", "non_unate",
            {key: writer.Table(values=tables[key], **index) for key in ("cell_rise", "rise_transition")},
        ),
        writer.Arc(
            port.output, port.clock, "rising_edge", "non_unate",
            {key: writer.Table(values=tables[key], **index) for key in ("cell_fall", "fall_transition")},
        ),
    ]


def load_members(port: ReadPort, measured: dict[str, float], loads: dict[str, float], load: float) -> list[int]:
    members = [
        bit for bit in range(port.data_bits)
        if loads[f"{port.output}[{bit}]"] == load and f"rise_{port.output}_{bit}_delay" in measured
    ]
    if not members:
        raise ValueError(f"{port.output}: no bit with load {load} pF reads a 1")
    return members


def plateau_rows(port: ReadPort, results: list[dict[str, float]], loads: dict[str, float], grid: Grid,
                 supply: float) -> list[dict]:
    """Level of each rising output when its sense enable fires, beside its rise transition."""
    rows = []
    for slew, measured in zip(grid.transitions_ns, results):
        for load in grid.loads_pf:
            for bit in load_members(port, measured, loads, load):
                stem = f"rise_{port.output}_{bit}"
                if f"{stem}_plateau" not in measured:
                    raise ValueError(f"{stem}: the deck measured no plateau level")
                rows.append({
                    "pin": f"{port.output}[{bit}]", "slew_ns": slew, "load_pf": load,
                    "plateau_pct": 100.0 * measured[f"{stem}_plateau"] / supply,
                    "rise_transition_ns": measured[f"{stem}_transition"] * 1e9,
                })
    return rows


def write_plateaus(result: CornerResult, path: Path) -> list[float]:
    """Tabulate each rising output's plateau level beside its transition; return the range."""
    lines = [f"Plateau of each rising output at {result.corner.name}: the output level when its sense "
             "enable crosses half the supply, in percent of the supply.", "",
             f"{'pin':<12} {'slew ns':>8} {'load pF':>9} {'plateau %':>10} {'rise transition ns':>19}"]
    levels = []
    for rows in result.plateaus.values():
        for row in rows:
            levels.append(row["plateau_pct"])
            lines.append(f"{row['pin']:<12} {row['slew_ns']:>8.4g} {row['load_pf']:>9.4g} "
                         f"{row['plateau_pct']:>10.2f} {row['rise_transition_ns']:>19.4f}")
    if not levels:
        raise ValueError(f"{result.corner.name}: no plateau level was measured")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"thaw: {result.corner.name}: rising outputs sit at {min(levels):.1f} % to {max(levels):.1f} % "
          f"of the supply when the sense enable fires ({path})")
    return [round(min(levels), 2), round(max(levels), 2)]


def pooled_median_pct(result: kit.KitResult) -> float:
    errors = sorted(100.0 * row.error for row in result.rows)
    if not errors:
        raise ValueError("kit check compared no point")
    middle = len(errors) // 2
    return errors[middle] if len(errors) % 2 else (errors[middle - 1] + errors[middle]) / 2


def pending_rows(path: Path) -> dict[str, str]:
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.strip() and not line.lstrip().startswith("#"):
            parts = line.split(None, 1)
            if len(parts) < 2:
                raise ValueError(f"{path}:{number}: pending row {parts[0]} gives no reason")
            rows[parts[0]] = parts[1].strip()
    return rows


def flag_extrapolations(mission: profile.Profile) -> list[str]:
    """Print and return the extrapolation flag of every corner outside the model's temperature range."""
    flags = []
    for corner in mission.operating:
        if corner.extrapolation:
            flags.append(f"{corner.name}: model extrapolation, {corner.extrapolation}")
            print(f"thaw: {flags[-1]}")
    return flags


def age_mission(mission: profile.Profile, cut: cutting.Cut, build: Path) -> tuple[dict, dict[str, list]]:
    """Measure V_TH per PMOS model and corner, shift every model at every mission point and check the shifts;
    returns the step's summary and the V_TH of each corner."""
    started = time.monotonic()
    thresholds = {}
    for corner in mission.operating:
        found = measure_thresholds(cut, corner, build / "runs" / corner.name, build / "cache")
        write_thresholds(found, build / "ageing" / f"vth_{corner.name}.csv")
        thresholds[corner.name] = found
        print(f"thaw: {corner.name}: V_TH of {len(found)} PMOS models, "
              + ", ".join(f"{item.model} {item.vth_v:.4f} V" for item in found))

    shifts = ageing.age_profile(mission, thresholds, progress=lambda line: print(f"thaw: {line}"))
    checked = invariants.check_shifts(shifts)
    seconds = time.monotonic() - started
    ageing.write_shifts(shifts, build / "ageing" / "shifts.csv")
    report = ageing.format_report(mission, shifts, seconds)
    (build / "report").mkdir(parents=True, exist_ok=True)
    (build / "report" / "ageing.txt").write_text(report)
    print(report)
    print(f"thaw: shift invariants hold over {checked} shifts; ageing step {seconds:.1f} s")
    summary = {"seconds": round(seconds, 1), "points": len({shift.point for shift in shifts}), "shifts": checked}
    return summary, thresholds


def cut_of(macro: Macro, shipped: liberty.ShippedLibrary, **options) -> cutting.Cut:
    """The macro's read-path cut with its start levels and read columns from the shipped Liberty."""
    return cutting.cut_macro(
        macro.netlist, macro.name,
        start_levels=start_levels_of(shipped, macro.mux),
        read_columns=read_columns_of(shipped, macro.mux),
        **options,
    )


def run_ageing(profile_path: Path, build: Path) -> dict:
    """The profile and ageing steps alone: V_TH, shifts, invariants and the ageing report."""
    mission = profile.read(profile_path)
    macro = default_macro(mission.macro)
    shipped = liberty.read_shipped(macro.liberty)
    build.mkdir(parents=True, exist_ok=True)
    summary = {"extrapolated": flag_extrapolations(mission)}
    summary["ageing"], _ = age_mission(mission, cut_of(macro, shipped), build)
    return summary


def run(profile_path: Path, points: list[str] | None, ci: bool, jobs: int | None, build: Path) -> dict:
    started = time.monotonic()
    mission = profile.read(profile_path)
    macro = default_macro(mission.macro)
    shipped = liberty.read_shipped(macro.liberty)
    jobs = jobs or sim.default_jobs()
    build.mkdir(parents=True, exist_ok=True)
    summary: dict = {"macro": macro.name, "profile": str(profile_path), "corners": {}}
    summary["extrapolated"] = flag_extrapolations(mission)

    # compare the Liberty's pins with the netlist's ports
    ports = liberty.subckt_ports(macro.netlist, macro.name)
    comparison = liberty.compare_pins(shipped, ports)
    summary["pins_without_port"] = comparison.pins_without_port
    summary["ports_without_liberty"] = comparison.ports_without_liberty
    summary["dropped_arcs"] = comparison.dropped_arcs(shipped)
    print(f"thaw: {macro.name}: {len(ports)} ports; Liberty pins without a port: "
          f"{comparison.pins_without_port or 'none'}; dropped arcs: {summary['dropped_arcs'] or 'none'}")
    if summary["dropped_arcs"]:
        raise ValueError(f"arcs on pins that the netlist lacks are not characterised yet: {summary['dropped_arcs']}")

    # cut the read path
    cut_started = time.monotonic()
    cut = cut_of(macro, shipped)
    summary["cut"] = cut.counts() | {"seconds": round(time.monotonic() - cut_started, 1)}
    print(f"thaw: cut {summary['cut']}")

    # age every PMOS model at every mission point
    summary["ageing"], ageing_thresholds = age_mission(mission, cut, build)

    # choose the work: the kit's corner for the kit check, the fresh point of each mission corner, and the
    # aged points (in CI the first corner alone, aged at its longest mission and first duty)
    corners = list(mission.operating[:1] if ci else mission.operating)
    aged_points = selected_points(mission, corners, ci)
    fresh = [KIT_CORNER] + [corner for corner in corners if corner.name != KIT_CORNER.name]
    if points:
        known = {corner.name for corner in fresh} | {point.name for point in aged_points}
        unknown = set(points) - known
        if unknown:
            raise ValueError(f"no corner or mission point named {', '.join(sorted(unknown))}")
        fresh = [corner for corner in fresh if corner.name in points]
        aged_points = [point for point in aged_points if point.name in points]
    grid = grid_of(shipped, EXTRA_LOADS_PF)

    written: dict[str, writer.MacroModel] = {}
    for corner in fresh:
        print(f"thaw: characterising {corner.name}")
        kit_corner = corner.name == KIT_CORNER.name
        result = characterise_corner(macro, shipped, cut, corner, grid, build, jobs, kit_condition=kit_corner)
        entry: dict = {"seconds": {key: round(value, 1) for key, value in result.seconds.items()}}
        entry["plateau_pct"] = write_plateaus(result, build / "report" / f"plateau_{corner.name}.txt")
        deliver = True
        if kit_corner:
            deliver = kit_corner_check(result, shipped, corner, build, entry)
        entry.update(write_model(result.model, shipped, build, deliver))
        if deliver:
            written[corner.name] = result.model
        summary["corners"][corner.name] = entry

    # record every PMOS's stress duty at each corner that has aged points, and shift it at each point
    if aged_points:
        duty_files = {}
        for corner in dict.fromkeys(point.corner for point in aged_points):
            step_started = time.monotonic()
            duty_files[corner.name] = stress_step(macro, shipped, cut, corner, mission, build, jobs)
            summary.setdefault("stress", {})[corner.name] = {
                "duties": str(duty_files[corner.name]), "seconds": round(time.monotonic() - step_started, 1)}
        step_started = time.monotonic()
        point_shifts = shift_points(mission, cut, aged_points, duty_files, ageing_thresholds, build)
        summary["shift_seconds"] = round(time.monotonic() - step_started, 1)

    # characterise each aged point with its read cycle following its own delays
    for point in aged_points:
        named = dataclasses.replace(point.corner, name=point.name)
        shifts = point_shifts[point.name]
        print(f"thaw: characterising {point.name}")
        entry = {}
        try:
            window_started = time.monotonic()
            period_ns, low_ns = point_phases(macro, shipped, cut, named, grid, build, jobs, shifts)
            entry["phases_ns"] = {"low": low_ns, "high": round(period_ns - low_ns, 6)}
            entry["window_seconds"] = round(time.monotonic() - window_started, 1)
            comments = aged_comments(macro.name, point, mission, period_ns, low_ns)
            result = characterise_corner(macro, shipped, cut, named, grid, build, jobs, shifts=shifts,
                                         period_ns=period_ns, low_ns=low_ns, comments=comments)
        except ReadError as error:
            leave_out(point.name, str(error))
            summary["corners"][point.name] = entry | {"delivered": False, "reason": str(error)}
            continue
        entry["seconds"] = {key: round(value, 1) for key, value in result.seconds.items()}
        entry["plateau_pct"] = write_plateaus(result, build / "report" / f"plateau_{point.name}.txt")
        entry.update(write_model(result.model, shipped, build, True))
        written[point.name] = result.model
        summary["corners"][point.name] = entry

    # compare each aged point's access time with its corner's fresh point
    for point in aged_points:
        fresh_model = written.get(point.corner.name)
        if point.name in written and fresh_model is not None:
            rows = access_increase(fresh_model, written[point.name])
            report = format_increase(point.name, point.corner.name, rows)
            (build / "report" / f"increase_{point.name}.txt").write_text(report)
            print(report)
            summary["corners"][point.name]["increase_pct"] = {
                f"{row['pin']} {row['table']}": round(row["increase_pct"], 2) for row in rows}

    # write a behavioural view per delivered model, with the fastest delays of its tables
    if not written:
        raise ValueError("no corner or mission point was delivered, so no behavioural view can be written")
    for name, model in written.items():
        verilog_path = write_view(model, shipped, cut, macro, build / "verilog" / name / f"{macro.name}.v")
        print(f"thaw: wrote {verilog_path}")

    summary["seconds"] = round(time.monotonic() - started, 1)
    summary["jobs"] = jobs
    (build / "report").mkdir(parents=True, exist_ok=True)
    (build / "report" / "summary.json").write_text(json.dumps(summary, indent=2) + "\n")
    print(f"thaw: delivered {', '.join(written)}; done in {summary['seconds']} s with {jobs} jobs")
    return summary


def selected_points(mission: profile.Profile, corners: list[profile.Corner], ci: bool) -> list[profile.Point]:
    """Aged points to characterise; CI takes the first corner's longest mission at the first duty."""
    found = [point for corner in corners for point in mission.points(corner) if not point.fresh]
    if ci and found:
        longest = max(mission.mission_years)
        found = [point for point in found if point.corner == corners[0] and point.years == longest
                 and point.duty_zero == mission.duty_zero[0]]
    return found


def kit_corner_check(result: CornerResult, shipped: liberty.ShippedLibrary, corner: profile.Corner, build: Path,
                     entry: dict) -> bool:
    """Compare the kit corner with the shipped tables, each port reading alone; True when it may be delivered."""
    check = kit.kit_check(result.kit_model, shipped)
    slowest = kit.kit_check(result.model, shipped)
    report = kit.format_report(check, slowest)
    (build / "report").mkdir(parents=True, exist_ok=True)
    (build / "report" / f"kit_{corner.name}.txt").write_text(report)
    print(report)
    pooled = pooled_median_pct(check)
    entry["kit"] = {
        "delay_median_pct": round(check.delay_median_pct, 2),
        "transition_median_pct": round(check.transition_median_pct, 2),
        "pooled_median_pct": round(pooled, 2),
        "slowest_delay_median_pct": round(slowest.delay_median_pct, 2),
        "passed": check.passed,
        "not_compared": check.not_compared,
    }

    # signoff pools delays and transitions, so a corner whose pooled median misses is kept out too
    deliver = check.passed and pooled <= kit.MEDIAN_LIMIT_PCT
    if not deliver:
        leave_out(corner.name, f"the kit check gives a delay median error of {check.delay_median_pct:.1f} % with "
                               f"each port alone, {slowest.delay_median_pct:.1f} % in the slowest read, pooled "
                               f"{pooled:.1f} %, limit {kit.MEDIAN_LIMIT_PCT} %")
    return deliver


def leave_out(name: str, reason: str) -> None:
    """Keep a corner or point out of the written set; signoff/pending must list it."""
    print(f"thaw: {name} is not delivered: {reason}")
    key = f"thaw:liberty:{name}/present"
    if key not in pending_rows(ROOT / "signoff" / "pending"):
        raise ValueError(f"{name} is left out of the written set but signoff/pending has no row {key}")


def write_model(model: writer.MacroModel, shipped: liberty.ShippedLibrary, build: Path, deliver: bool) -> dict:
    """Write the Liberty, named by its cell and point, and read it back."""
    folder = build / ("liberty" if deliver else "kit") / model.corner
    folder.mkdir(parents=True, exist_ok=True)
    path = writer.write_liberty(model, shipped, folder / f"{model.library}.lib")
    writer.read_back(path, model, shipped)
    print(f"thaw: {model.corner}: wrote {path}{'' if deliver else ' (kit check only, not delivered)'}")
    shown = str(path.relative_to(build.parent)) if path.is_relative_to(build.parent) else str(path)
    return {"liberty": shown, "delivered": deliver}


def write_view(model: writer.MacroModel, shipped: liberty.ShippedLibrary, cut: cutting.Cut, macro: Macro,
               path: Path) -> Path:
    """Behavioural Verilog of the cut with the fastest read and return delays of each port's tables."""
    delays: dict[int, list[float]] = {}
    for arc in model.arcs:
        number = int(arc.related_pin.removeprefix("clk"))
        found = delays.setdefault(number, [math.inf, math.inf])
        for slot, name in enumerate(("cell_rise", "cell_fall")):
            if name in arc.tables:
                found[slot] = min(found[slot], min(min(row) for row in arc.tables[name].values))
    if not delays or not all(math.isfinite(value) for found in delays.values() for value in found):
        raise ValueError(f"{model.corner}: the tables give no delay for the behavioural view")
    return write_verilog(
        path,
        macro.name,
        width=len(shipped.pin_bits(shipped.cell.pin("dout0"))),
        address_bits=len(shipped.pin_bits(shipped.cell.pin("addr0"))),
        masks=len(shipped.pin_bits(shipped.cell.pin("wmask0"))),
        selected_rows=cut.selected_rows,
        mux=macro.mux,
        delays_ns={number: (found[0], found[1]) for number, found in delays.items()},
        start_levels=start_levels_of(shipped, macro.mux)(cut.rows, cut.selected_rows),
    )


def stress_step(macro: Macro, shipped: liberty.ShippedLibrary, cut: cutting.Cut, corner: profile.Corner,
                mission: profile.Profile, build: Path, jobs: int) -> Path:
    """Record the stress duty of every PMOS of the fresh cut at a corner; returns the duty file."""
    started = time.monotonic()
    netlist = build / "cut" / corner.name / f"{macro.name}.sp"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    specialiser = models.Specialiser(corner.process)
    seed_operating_point(macro, shipped, cut, corner, netlist, specialiser, build, jobs)
    ports = read_ports(shipped, cut.rows, macro.mux, cut.selected_rows)

    # every input that is no clock, address, chip select or write enable carries data or a write mask
    control = {name for port in ports for name in (port.clock, port.address, port.chip_select, port.write_enable)}
    data_bits, mask_bits = [], []
    for pin in shipped.cell.pins:
        if pin.direction == "input" and pin.name not in control:
            (mask_bits if pin.name.startswith("wmask") else data_bits).extend(shipped.pin_bits(pin))

    grid = grid_of(shipped, [])
    duties = stress.measure(
        cut, specialiser, cell=macro.name, corner=corner, netlist=netlist,
        model_lines=models.section_lines(corner.process), ports=ports,
        start=start_levels_of(shipped, macro.mux)(cut.rows, cut.selected_rows), data_bits=data_bits,
        mask_bits=mask_bits, period_ns=mission.clock_period_ns,
        ramp_ns=thresholds_of(shipped).ramp_ns(grid.transitions_ns[len(grid.transitions_ns) // 2]),
        workdir=build / "runs" / corner.name, cache_dir=build / "cache", jobs=jobs,
    )
    path = stress.write_csv(duties, list(mission.duty_zero), build / "stress" / f"{corner.name}.csv", corner.name)
    report = stress.format_report(duties, list(mission.duty_zero), corner.name, mission.clock_period_ns)
    (build / "report").mkdir(parents=True, exist_ok=True)
    (build / "report" / f"stress_{corner.name}.txt").write_text(report)
    print(report)
    print(f"thaw: {corner.name}: duty of {len(duties)} PMOS written to {path} in {time.monotonic() - started:.1f} s")
    return path


def shift_points(mission: profile.Profile, cut: cutting.Cut, points: list[profile.Point], duty_files: dict[str, Path],
                 thresholds: dict[str, list], build: Path) -> dict[str, dict[str, float]]:
    """The delvto shift of every PMOS at each aged point, from its recorded duty and its model's V_TH."""
    pmos = {}
    for point in points:
        specialiser = models.Specialiser(point.corner.process)
        pmos[point.corner.name] = {device.name for device in cut.devices if specialiser.is_pmos(device.model)}

    # read each point's duties and shift every distinct model and duty of a corner in one pass
    duties = {point.name: stress.read_csv(duty_files[point.corner.name], pmos[point.corner.name], point.duty_zero)
              for point in points}
    requests: dict[str, set[tuple[str, float]]] = {}
    for point in points:
        requests.setdefault(point.corner.name, set()).update(
            (geometry, stress.round_up(duty)) for geometry, duty in duties[point.name].values())
    started = time.monotonic()
    table = ageing.age_duties(mission, thresholds, requests, progress=lambda line: print(f"thaw: {line}"))
    print(f"thaw: shifts of {sum(len(found) for found in requests.values())} model and duty pairs in "
          f"{time.monotonic() - started:.1f} s")

    shifts = {}
    for point in points:
        column = mission.mission_years.index(point.years)
        shifts[point.name] = {
            name: -table[(point.corner.name, geometry, stress.round_up(duty))].shifts_v[column]
            for name, (geometry, duty) in duties[point.name].items()
        }
        write_point_report(point, duty_files[point.corner.name], shifts[point.name], build)
    return shifts


def write_point_report(point: profile.Point, duty_file: Path, shifts: dict[str, float], build: Path) -> Path:
    """Duty and shift of each PMOS group at one aged point."""
    rows: dict[tuple[str, str], dict] = {}
    lines = [line for line in duty_file.read_text().splitlines() if line and not line.startswith("#")]
    column = f"shift_duty_d{point.duty_zero * 100:g}"
    for row in csv.DictReader(lines):
        entry = rows.setdefault((row["group"], row["rule"]), {"count": 0, "duty": [], "shift": []})
        entry["count"] += 1
        entry["duty"].append(float(row[column]))
        entry["shift"].append(-shifts[row["instance"]] * 1e3)
    text = [f"PMOS shifts at {point.name}: {point.years:g} years storing '0' {point.duty_zero * 100:g} % of the "
            f"time at {point.corner.name}", "",
            f"{'group':18s} {'rule':8s} {'PMOS':>5s} {'duty of the shift':>18s} {'shift (mV)':>16s}"]
    for (group, rule), entry in rows.items():
        text.append(f"{group:18s} {rule:8s} {entry['count']:5d} {min(entry['duty']):8.3f}-{max(entry['duty']):<9.3f}"
                    f" {min(entry['shift']):7.1f}-{max(entry['shift']):<7.1f}")
    path = build / "report" / f"shifts_{point.name}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return path


def aged_comments(cell: str, point: profile.Point, mission: profile.Profile, period_ns: float,
                  low_ns: float) -> list[str]:
    """Liberty header lines of an aged point: the point, the profile and its open profile rows."""
    corner = point.corner
    path = mission.path.resolve()
    profile_name = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    comments = [
        f"{cell} at {point.name}: {point.years:g} years storing '0' {point.duty_zero * 100:g} % of the time "
        f"at {corner.temperature:g} C, {corner.supply:g} V, process {corner.process}",
        f"Mission profile {profile_name}. Every PMOS threshold is shifted by the reaction-diffusion model of the",
        "iRMW paper (Table I) at the device's recorded stress duty (build/stress, thaw's stress step).",
        "Characterised by thaw on the read-path cut in ngspice, in the slowest legal read: both ports",
        "reading one row, unselected cells storing the complement, sense amplifiers starting on the slow side,",
        f"with a {low_ns:g} ns low and a {period_ns - low_ns:g} ns high clock phase.",
    ]
    for key, reason in profile_rows(mission).items():
        comments += textwrap.wrap(f"Open item {key}: {reason}", 100)
    if corner.extrapolation:
        comments.append(f"Model extrapolation: {corner.extrapolation}.")
    return comments


def profile_rows(mission: profile.Profile) -> dict[str, str]:
    """The thaw-profile: rows of signoff/pending that name this profile's file."""
    path = mission.path.resolve()
    name = str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
    return {key: reason for key, reason in pending_rows(ROOT / "signoff" / "pending").items()
            if key.startswith("thaw-profile:") and name in reason}


def phases_from(measured: dict[str, float], ports: list[ReadPort]) -> tuple[float, float]:
    """Low and high phase of a read cycle from one read's slowest output edges, in ns."""
    rise, fall = 0.0, 0.0
    for port in ports:
        for bit in range(port.data_bits):
            stem = f"{port.output}_{bit}"
            if f"rise_{stem}_delay" not in measured:
                continue
            rise = max(rise, measured[f"rise_{stem}_delay"] + measured[f"rise_{stem}_transition"])
            fall = max(fall, measured[f"fall_{stem}_delay"] + measured[f"fall_{stem}_transition"])
    if not (rise > 0 and fall > 0):
        raise ValueError("the window read measured no output edge to set the read cycle from")

    def grid(value_s: float, margin_ns: float, floor_ns: float) -> float:
        steps = math.ceil((value_s * 1e9 + margin_ns) / PHASE_GRID_NS - 1e-9)
        return max(floor_ns, steps * PHASE_GRID_NS)

    return grid(rise, LOW_MARGIN_NS, LOW_NS), grid(fall, HIGH_MARGIN_NS, PERIOD_NS - LOW_NS)


def point_phases(macro: Macro, shipped: liberty.ShippedLibrary, cut: cutting.Cut, corner: profile.Corner,
                 grid: Grid, build: Path, jobs: int, shifts: dict[str, float]) -> tuple[float, float]:
    """Period and low phase of an aged point's reads, from a window read at the largest slew."""
    netlist = build / "cut" / corner.name / f"{macro.name}.sp"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    specialiser = models.Specialiser(corner.process)
    seed_operating_point(macro, shipped, cut, corner, netlist, specialiser, build, jobs, shifts)
    ports = read_ports(shipped, cut.rows, macro.mux, cut.selected_rows)
    loads = assign_loads(ports, grid.loads_pf)
    low, high = WINDOW_FACTOR * LOW_NS, WINDOW_FACTOR * (PERIOD_NS - LOW_NS)
    name = f"window_{corner.name}"
    text, plan = read_deck(macro, shipped, cut, corner, netlist, max(grid.transitions_ns), ports, [], loads,
                           period_ns=low + high, low_ns=low)
    [measured] = sim.run_decks([(name, text)], build / "runs" / corner.name, build / "cache", jobs)
    check_levels(measured, plan, corner.supply, name)
    low_ns, high_ns = phases_from(measured, ports)
    print(f"thaw: {corner.name}: read cycle of {low_ns:g} ns low and {high_ns:g} ns high from the window read")
    return low_ns + high_ns, low_ns


def access_increase(fresh: writer.MacroModel, aged: writer.MacroModel) -> list[dict]:
    """Change of each delay table at its centre slew and load, aged against fresh."""
    rows = []
    fresh_arcs = {(arc.pin, arc.related_pin, arc.timing_type): arc for arc in fresh.arcs}
    for arc in aged.arcs:
        match = fresh_arcs.get((arc.pin, arc.related_pin, arc.timing_type))
        if match is None:
            raise ValueError(f"{fresh.corner} has no {arc.timing_type} arc {arc.related_pin} to {arc.pin}")
        for name in ("cell_rise", "cell_fall"):
            if name not in arc.tables:
                continue
            table, before = arc.tables[name], match.tables[name]
            if table.index_1 != before.index_1 or table.index_2 != before.index_2:
                raise ValueError(f"{arc.pin} {name}: the fresh and aged tables have different grids")
            row, column = len(table.index_1) // 2, len(table.index_2) // 2
            old, new = before.values[row][column], table.values[row][column]
            rows.append({"pin": arc.pin, "related_pin": arc.related_pin, "table": name,
                         "slew_ns": table.index_1[row], "load_pf": table.index_2[column],
                         "fresh_ns": old, "aged_ns": new, "increase_pct": 100.0 * (new - old) / old})
    return rows


def format_increase(point: str, corner: str, rows: list[dict]) -> str:
    lines = [f"Access time at {point} against the fresh point of {corner}, at the centre slew and load", "",
             f"{'pin':8s} {'clock':6s} {'table':10s} {'slew ns':>8s} {'load pF':>9s} {'fresh ns':>9s} "
             f"{'aged ns':>9s} {'change':>8s}"]
    for row in rows:
        lines.append(f"{row['pin']:8s} {row['related_pin']:6s} {row['table']:10s} {row['slew_ns']:8.4g} "
                     f"{row['load_pf']:9.4g} {row['fresh_ns']:9.4f} {row['aged_ns']:9.4f} "
                     f"{row['increase_pct']:+7.1f}%")
    return "\n".join(lines) + "\n"
