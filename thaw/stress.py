# Stress duty of every PMOS

from __future__ import annotations

import csv
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from thaw import models, profile, sim
from thaw.decks import render
from thaw.decks.access import ReadPort, pwl
from thaw.macro import TimingCut, data_and_mask_bits, grid_of
from thaw.netlist.cut import GROUND, SENSE_AMP, SUPPLY

CYCLES = ("idle", "read", "write")
RULES = ("bitcell", "sense", "timed", "merged")
LEVELS = ("low", "high")
# Word 0 of the selected row holds ones and word 1 zeros. A read of word 1 returns zeros, and a sense
# amplifier holds the last value read through idle and write cycles, so each idle and write cycle is
# measured twice: after the warm-up read of ones and again after a read of zeros.
READ_ZERO = "read_zero"
HELD_ZERO = "_zero"
DATA_PAIRS = {f"{cycle}_{level}": (f"{cycle}_{level}", f"{cycle}_{level}{HELD_ZERO}")
              for cycle in ("idle", "write") for level in LEVELS} | {"read_low": ("read_low", READ_ZERO)}
WINDOWS = tuple(window for pair in DATA_PAIRS.values() for window in pair) + ("read_high",)
# A 50 ps step limit moved no share by more than 0.0084 of the period against 10 ps, on the read run at
# 85 C, and runs three times faster.
STEP_PS = 50
DUTY_GRID = 1000
# A share this far outside 0 to 1 is a broken measurement, not rounding of the integral.
SHARE_SLACK = 1e-6
LEVEL_FRACTION = 0.1
BITCELL = "sky130_fd_bd_sram__openram_dp_cell"
SENSE_DATA_NODES = ("dint", "dint_bar")
CELL_NODES = {"q": 0, "q_bar": 1}  # stored value that holds the node low
CSV_COLUMNS = ("instance", "model", "geometry", "group", "rule", "copies") + WINDOWS
# Duties of the sense amplifier's data devices (the cross-coupled pair and the output driver) in each netlist
# of an aged point: every device at the larger of its two duties, or each at its own duty as the profile
# stores data, or at its own duty for the complement.
LARGER = "larger"
STORED = "stored"
COMPLEMENT = "complement"
ORIENTATIONS = (STORED, COMPLEMENT)
# Report groups, by instance path. The first match names the group.
GROUPS = (
    ("output driver", re.compile(r"/xsa_d\d+/x1007$")),
    ("sense amplifier", re.compile(r"/xsa_d\d+/")),
    ("bitcell", re.compile(r"/xbit_r\d+_c\d+/")),
    ("replica cell", re.compile(r"/xreplica_col_\d+/")),
    ("precharge", re.compile(r"/xprecharge_array\d*/")),
    ("wordline driver", re.compile(r"/(xwordline_driver|xrbl_driver)/")),
    ("decoder", re.compile(r"/(xrow_decoder|xcol_address_decoder\d*)/")),
    ("address flop", re.compile(r"^(xrow_address|xcol_address)\d*/")),
    ("write path", re.compile(r"(^|/)(xdata_dff|xwmask_dff|xwrite_driver_array|xwrite_mask_and_array)\d*/")),
    ("clock and control", re.compile(r"^xcontrol\d*/")),
)


class StressError(RuntimeError):
    pass


@dataclass(frozen=True)
class Window:
    name: str
    start_ns: float
    stop_ns: float


@dataclass
class StressPlan:
    """Clock edges and measured cycles of one stress run."""

    run: str
    period_ns: float
    ramp_ns: float
    cycles: list[dict[str, int]]  # input levels of each cycle, 0 or 1 per pin bit
    windows: list[Window] = field(default_factory=list)
    expected: dict[str, int] = field(default_factory=dict)  # level measure -> read value

    @property
    def high_ns(self) -> float:
        return self.period_ns / 2

    @property
    def first_edge_ns(self) -> float:
        return self.high_ns / 4 + self.ramp_ns

    def falling_ns(self, index: int) -> float:
        return self.first_edge_ns + index * self.period_ns

    def rising_ns(self, index: int) -> float:
        """Rising edge that captures the inputs of cycle index; cycle 0 is the cut's start state."""
        return self.falling_ns(index) - self.high_ns

    @property
    def stop_ns(self) -> float:
        return self.rising_ns(len(self.cycles)) + self.ramp_ns


@dataclass(frozen=True)
class Condition:
    """One distinct gate and channel: the PMOS is stressed while its source-gate voltage exceeds half the supply."""

    name: str
    gate: str
    channel: tuple[str, str]


@dataclass
class DeviceDuty:
    instance: str
    model: str
    geometry: str
    group: str
    rule: str
    shares: dict[str, float]
    copies: tuple[str, ...] = ()  # devices whose duty a merged copy takes
    cell_value: int | None = None  # bitcell: stored value that stresses the device

    def own(self, duty_zero: float) -> float:
        """Duty that the device records when the macro stores '0' for this fraction of the time."""
        shares = self.shares
        if self.rule == "bitcell":
            return duty_zero if self.cell_value == 0 else 1.0 - duty_zero
        if self.rule == "sense":
            # The value read or held is '0' as often as the cells store it. The read at the high level
            # returns no data in the cut, whose array holds only row 0, so it is left out here.
            return max(duty_zero * shares[zero] + (1.0 - duty_zero) * shares[one]
                       for one, zero in DATA_PAIRS.values())
        return max(shares[name] for name in WINDOWS)

    def shift_duty(self, duty_zero: float) -> float:
        """Duty that sets the shift: the data classes take the larger of the stored value and its complement."""
        if self.rule in ("bitcell", "sense"):
            return max(self.own(duty_zero), self.own(1.0 - duty_zero))
        return self.own(duty_zero)


def group_of(instance: str) -> str:
    for name, pattern in GROUPS:
        if pattern.search(instance):
            return name
    return "other"


def run_levels(cycle: str, level: str, ports: list[ReadPort], data_bits: list[str],
               mask_bits: list[str]) -> dict[str, int]:
    """Input levels of one cycle: chip selects, write enables, addresses, data and mask."""
    if cycle not in CYCLES + (READ_ZERO,) or level not in LEVELS:
        raise StressError(f"no stress cycle {cycle} at level {level}")
    value = int(level == "high")
    levels: dict[str, int] = {}
    writer = next((port for port in ports if port.write_enable), None)
    if cycle == "write" and writer is None:
        raise StressError("a write cycle needs a port with a write enable")
    for port in ports:
        active = cycle in ("read", READ_ZERO) or (cycle == "write" and port is writer)
        levels[port.chip_select] = 0 if active else 1
        if port.write_enable:
            levels[port.write_enable] = 0 if cycle == "write" else 1
        for bit in range(port.address_bits):
            # word 1 of the selected row holds the complement of word 0
            address = 1 if cycle == READ_ZERO else value * ((1 << port.address_bits) - 1)
            levels[f"{port.address}[{bit}]"] = (address >> bit) & 1
    for bit in data_bits:
        levels[bit] = value
    for bit in mask_bits:
        levels[bit] = 1 if cycle == "write" else 0
    return levels


def run_names() -> list[tuple[str, str, str]]:
    """Each run as (name, cycle, level)."""
    return [(f"{cycle}_{level}", cycle, level) for cycle in CYCLES for level in LEVELS]


def plan_run(name: str, cycle: str, level: str, start: dict[str, int], ports: list[ReadPort],
             data_bits: list[str], mask_bits: list[str], period_ns: float, ramp_ns: float) -> StressPlan:
    """A warm-up read of ones from the cut's start state, then the measured cycles of one run."""
    def levels(kind: str, at: str) -> dict[str, int]:
        return run_levels(kind, at, ports, data_bits, mask_bits)

    # list the cycles after the warm-up, each with its window name or None
    if cycle == "read" and level == "low":
        sequence = [(levels("read", "low"), "read_low"), (levels(READ_ZERO, "low"), READ_ZERO)]
    elif cycle == "read":
        sequence = [(levels("read", "high"), "read_high")]
    else:
        sequence = [(levels(cycle, level), name), (levels(READ_ZERO, "low"), None),
                    (levels(cycle, level), name + HELD_ZERO)]
    plan = StressPlan(name, period_ns, ramp_ns, [dict(start)] + [item for item, _ in sequence])
    for index, (_, window) in enumerate(sequence, start=1):
        if window is not None:
            plan.windows.append(Window(window, plan.rising_ns(index), plan.rising_ns(index + 1)))

    # check every bit of each read that the cut holds at the end of its low phase
    for index, (item, window) in enumerate(sequence, start=1):
        reads = all(item[port.chip_select] == 0 for port in ports) and window != "read_high"
        if not reads or any(item.get(port.write_enable, 1) == 0 for port in ports if port.write_enable):
            continue
        value = 1 if window == "read_low" else 0
        for port in ports:
            for bit in range(port.data_bits):
                plan.expected[f"level_{port.output}_{bit}_{index}"] = value
    return plan


def conditions_of(devices: list, is_pmos) -> tuple[dict[str, Condition], dict[str, str | None]]:
    """Distinct (gate, channel) pairs of the PMOS devices; returns the conditions and device -> condition name.

    A device whose gate is the supply is never stressed and gets no condition."""
    found: dict[tuple, Condition] = {}
    by_device: dict[str, str | None] = {}
    for device in devices:
        if not is_pmos(device.model):
            continue
        drain, gate, source, _ = device.nodes
        if gate == SUPPLY:
            by_device[device.name] = None
            continue
        key = (gate, tuple(sorted((drain, source))))
        if key not in found:
            found[key] = Condition(f"stressed_{len(found)}", gate, key[1])
        by_device[device.name] = found[key].name
    return {condition.name: condition for condition in found.values()}, by_device


def _vector(node: str, ports: set[str]) -> str:
    return node if node in ports else f"xmacro.{node}"


def _expression(condition: Condition, ports: set[str], supply: float) -> str:
    """ngspice expression that is 1 while the source-gate voltage exceeds half the supply."""
    half = f"{supply / 2:.6g}"
    gate = "0" if condition.gate == GROUND else f'"{_vector(condition.gate, ports)}"'
    first, second = condition.channel
    # The PMOS source is whichever channel node is higher, so take the larger of the two.
    if SUPPLY in condition.channel:
        high = f"{supply:.6g}"
    elif first == second:
        high = f'"{_vector(first, ports)}"'
    else:
        one = "0" if first == GROUND else f'"{_vector(first, ports)}"'
        two = "0" if second == GROUND else f'"{_vector(second, ports)}"'
        high = f"(({one} + {two} + abs({one} - {two})) / 2)"
    expression = f"({high} - {gate}) gt {half}"

    # a gate held at ground under a channel at the supply gives a constant, which the integral needs as a vector
    return expression if '"' in expression else f"{expression} + 0 * time"


def stress_deck(*, cell: str, corner: str, ports: list[str], netlist: Path, model_lines: list[str], supply: float,
                temperature: float, plan: StressPlan, conditions: dict[str, Condition], clocks: list[str],
                step_ps: float = STEP_PS, solver_options: str = "") -> str:
    port_set = set(ports)
    ramp = plan.ramp_ns

    # clocks: high at power-up, low for the second half of every period
    clock_points = [(0.0, supply)]
    for index in range(len(plan.cycles)):
        fall = plan.falling_ns(index)
        rise = plan.rising_ns(index + 1)
        clock_points += [(fall - ramp / 2, supply), (fall + ramp / 2, 0.0)]
        clock_points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, supply)]
    clock_pwl = pwl(clock_points)

    # inputs: each cycle's levels set halfway through the low phase before their capturing edge
    inputs = []
    for pin in plan.cycles[0]:
        level = plan.cycles[0][pin]
        points = [(0.0, supply * level)]
        for index in range(1, len(plan.cycles)):
            new = plan.cycles[index].get(pin)
            if new is None:
                raise StressError(f"stress run {plan.run}: cycle {index} sets no level for {pin}")
            change = plan.rising_ns(index) - plan.period_ns / 4
            points += [(change, supply * level), (change + ramp, supply * new)]
            level = new
        inputs.append((pin, pwl(points)))

    # level measures and the saved vectors
    levels = []
    for name in plan.expected:
        output, bit, index = re.match(r"level_(\w+?)_(\d+)_(\d+)$", name).groups()
        stop = plan.rising_ns(int(index) + 1)
        levels.append({"name": name, "vector": f"{output}[{bit}]", "time_ns": stop - ramp / 2 - 0.02 * plan.period_ns})
    nodes = {condition.gate for condition in conditions.values()}
    nodes |= {node for condition in conditions.values() for node in condition.channel}
    saved = sorted(_vector(node, port_set) for node in nodes - {SUPPLY, GROUND})
    saved += sorted({level["vector"] for level in levels})

    return render(
        "stress.sp.j2",
        cell=cell,
        corner=corner,
        run=plan.run,
        period_ns=plan.period_ns,
        model_lines=model_lines,
        netlist=str(netlist),
        solver_options=solver_options,
        temperature=temperature,
        supply=supply,
        ports=ports,
        clocks=[(clock, clock_pwl) for clock in clocks],
        inputs=inputs,
        saved=saved,
        step_ps=f"{step_ps:g}",
        stop_ns=f"{plan.stop_ns:.6g}",
        levels=levels,
        conditions=[{"name": condition.name, "expression": _expression(condition, port_set, supply)}
                    for condition in conditions.values()],
        windows=plan.windows,
    )


def read_shares(measured: dict[str, float], plan: StressPlan, conditions: dict[str, Condition], supply: float,
                deck: str) -> dict[str, dict[str, float]]:
    """Share of each measured cycle that each condition holds; every read bit must read its value."""
    for name, value in plan.expected.items():
        if name not in measured:
            raise StressError(f"deck {deck}: no read level {name}")
        level = measured[name]
        good = level > (1 - LEVEL_FRACTION) * supply if value else level < LEVEL_FRACTION * supply
        if not good:
            raise StressError(f"deck {deck}: {name} read {level:.3f} V, expected {value}; the clock period of "
                              f"{plan.period_ns:g} ns may be too short for the read")
    shares: dict[str, dict[str, float]] = {}
    for condition in conditions:
        for window in plan.windows:
            key = f"{condition}_{window.name}"
            if key not in measured:
                raise StressError(f"deck {deck}: no share for {key}")
            share = measured[key] * 1e9 / (window.stop_ns - window.start_ns)
            if not (math.isfinite(share) and -SHARE_SLACK <= share <= 1 + SHARE_SLACK):
                raise StressError(f"deck {deck}: share {share!r} of {key} lies outside 0 to 1")
            shares.setdefault(condition, {})[window.name] = min(max(share, 0.0), 1.0)
    return shares


def cell_value(device, kinds: dict[str, str]) -> int | None:
    """Stored value that stresses a PMOS of a bitcell, or None for a device of another cell."""
    parent = device.name.rsplit("/", 1)[0]
    if kinds.get(parent) != BITCELL:
        return None
    drain, gate, source, _ = device.nodes
    local = {node.rsplit("/", 1)[-1]: node for node in (drain, gate, source) if node.startswith(parent + "/")}

    # a pull-up is stressed while its gate node is low
    gate_name = gate.rsplit("/", 1)[-1] if gate.startswith(parent + "/") else None
    if gate_name in CELL_NODES:
        return CELL_NODES[gate_name]

    # a drain-only device is stressed while its channel node is high and its wordline low
    channel = {name for name in local if local[name] in (drain, source)}
    if len(channel) == 1 and channel <= set(CELL_NODES):
        return 1 - CELL_NODES[channel.pop()]
    raise StressError(f"{device.name}: a bitcell PMOS with neither gate nor channel on q or q_bar")


def _copied(name: str, candidates: dict[str, DeviceDuty]) -> list[str]:
    """Devices that a merged copy stands for: names that differ from it in the digits of one path segment."""
    parts = name.split("/")
    found = []
    for other in candidates:
        others = other.split("/")
        if len(others) != len(parts) or other == name:
            continue
        differing = [index for index, (mine, theirs) in enumerate(zip(parts, others)) if mine != theirs]
        if len(differing) == 1 and re.sub(r"\d+", "#", parts[differing[0]]) == re.sub(r"\d+", "#",
                                                                                    others[differing[0]]):
            found.append(other)
    return found


def classify(cut, specialiser, shares: dict[str, dict[str, float]], by_device: dict[str, str | None]) \
        -> list[DeviceDuty]:
    """Every PMOS of the cut with its measured shares, its rule and its report group."""
    never = {window: 0.0 for window in WINDOWS}
    duties: dict[str, DeviceDuty] = {}
    merged = []
    for device in cut.devices:
        if not specialiser.is_pmos(device.model):
            continue
        if device.name not in by_device:
            raise StressError(f"{device.name}: no stress condition was measured")
        condition = by_device[device.name]
        measured = never if condition is None else shares.get(condition)
        if measured is None or set(measured) != set(WINDOWS):
            raise StressError(f"{device.name}: the stress runs did not measure every cycle")
        value = cell_value(device, cut.kinds)
        parent_kind = cut.kinds.get(device.name.rsplit("/", 1)[0])
        gate_name = device.nodes[1].rsplit("/", 1)[-1]
        if value is not None:
            rule = "bitcell"
        elif parent_kind == SENSE_AMP and gate_name in SENSE_DATA_NODES:
            rule = "sense"
        else:
            rule = "timed"
        geometry = specialiser.geometry(device.model, device.params).name
        duty = DeviceDuty(device.name, device.model, geometry, group_of(device.name), rule, dict(measured),
                          cell_value=value)
        duties[device.name] = duty
        if device.origin == "merged":
            merged.append(duty)

    # merged copies take the duty of the devices they stand for where it is larger than their own
    merged_names = {duty.instance for duty in merged}
    for duty in merged:
        kept = {name: item for name, item in duties.items() if name not in merged_names
                and item.model == duty.model and item.geometry == duty.geometry}
        copies = _copied(duty.instance, kept)
        if not copies:
            raise StressError(f"{duty.instance}: a merged copy with no device of the cut that it copies")
        duty.copies = tuple(sorted(copies))
        duty.rule = "merged"
    return list(duties.values())


def merged_duty(duty: DeviceDuty, by_name: dict[str, DeviceDuty], duty_zero: float, shift: bool) -> float:
    # A merged copy's own shares count too: an idle wordline driver whose decode input is held low is
    # stressed in every cycle, more than the selected row's driver that it copies.
    sources = [duty] + ([by_name[name] for name in duty.copies] if duty.rule == "merged" else [])
    return max(source.shift_duty(duty_zero) if shift else source.own(duty_zero) for source in sources)


def recorded_duties(duties: list[DeviceDuty], duty_zero: float) -> dict[str, tuple[float, float]]:
    """Each device's own duty and the duty that sets its shift, at one stored-'0' fraction."""
    by_name = {duty.instance: duty for duty in duties}
    return {duty.instance: (merged_duty(duty, by_name, duty_zero, False), merged_duty(duty, by_name, duty_zero, True))
            for duty in duties}


def duty_columns(duty_zero: float) -> dict[str, str]:
    """Column of the duty file that gives each netlist's duty for a sense device."""
    tag = f"d{duty_zero * 100:g}"
    return {LARGER: f"shift_duty_{tag}", STORED: f"duty_{tag}", COMPLEMENT: f"complement_duty_{tag}"}


def write_csv(duties: list[DeviceDuty], duty_zeros: list[float], path: Path, corner: str) -> Path:
    if not duties:
        raise StressError(f"{path}: no device duty to write")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = list(CSV_COLUMNS)
    for duty_zero in duty_zeros:
        named = duty_columns(duty_zero)
        columns += [named[STORED], named[COMPLEMENT], named[LARGER]]
    recorded = {duty_zero: recorded_duties(duties, duty_zero) for duty_zero in duty_zeros}
    complements = {duty_zero: recorded_duties(duties, 1.0 - duty_zero) for duty_zero in duty_zeros}
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by thaw, thaw.stress.write_csv: gate-low share of every PMOS at {corner}, "
                     "per measured cycle and per stored-'0' fraction\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        for duty in duties:
            row = [duty.instance, duty.model, duty.geometry, duty.group, duty.rule, " ".join(duty.copies)]
            row += [f"{duty.shares[window]:.6f}" for window in WINDOWS]
            for duty_zero in duty_zeros:
                own, shift = recorded[duty_zero][duty.instance]
                row += [f"{own:.6f}", f"{complements[duty_zero][duty.instance][0]:.6f}", f"{shift:.6f}"]
            writer.writerow(row)
    return path


def read_csv(path: Path, instances: set[str], duty_zero: float,
             orientation: str = LARGER) -> dict[str, tuple[str, float]]:
    """Geometry and shift duty of every listed PMOS at one stored-'0' fraction, from a written duty file.

    A sense device takes its duty in the orientation given, every other device its shift duty."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: the duty file is missing; run the stress step")
    columns = duty_columns(duty_zero)
    if orientation not in columns:
        raise StressError(f"{path}: no sense amplifier orientation {orientation!r}")
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
        rows = list(csv.DictReader(lines))
    except (UnicodeDecodeError, csv.Error) as error:
        raise StressError(f"{path}: cannot read the duty file: {error}") from None
    needed = {"instance", "geometry", "rule", columns[LARGER], columns[orientation]}
    if not rows or not needed <= set(rows[0]):
        missing = sorted(needed - set(rows[0] if rows else ()))
        raise StressError(f"{path}: {missing[0]}: no such column; the duty file was written for other duties")
    found: dict[str, tuple[str, float]] = {}
    for number, row in enumerate(rows, start=2):
        if row["rule"] not in RULES:
            raise StressError(f"{path}:{number}: rule: {row['rule']!r} is no stress rule")
        column = columns[orientation] if row["rule"] == "sense" else columns[LARGER]
        try:
            value = float(row[column])
        except (TypeError, ValueError):
            raise StressError(f"{path}:{number}: {column}: {row.get(column)!r} is not a number") from None
        if not (math.isfinite(value) and 0.0 <= value <= 1.0):
            raise StressError(f"{path}:{number}: {column}: {value!r} lies outside 0 to 1")
        if row["instance"] in found:
            raise StressError(f"{path}:{number}: instance {row['instance']} is listed twice")
        found[row["instance"]] = (row["geometry"], value)
    missing = sorted(instances - set(found))
    if missing:
        raise StressError(f"{path}: no duty for {len(missing)} PMOS of the cut, such as {missing[0]}")
    extra = sorted(set(found) - instances)
    if extra:
        raise StressError(f"{path}: duty for {extra[0]}, which is no PMOS of the cut")
    return found


def measure(cut, specialiser, *, cell: str, corner, netlist: Path, model_lines: list[str], ports: list[ReadPort],
            start: dict[str, int], data_bits: list[str], mask_bits: list[str], period_ns: float, ramp_ns: float,
            workdir: Path, cache_dir: Path | None, jobs: int) -> list[DeviceDuty]:
    """Run the six stress runs of the cut at a corner and give every PMOS its shares and rule."""
    conditions, by_device = conditions_of(cut.devices, specialiser.is_pmos)
    if not conditions:
        raise StressError(f"stress at {corner.name}: the cut has no PMOS to measure")
    decks, plans = [], []
    for name, cycle, level in run_names():
        plan = plan_run(name, cycle, level, start, ports, data_bits, mask_bits, period_ns, ramp_ns)
        text = stress_deck(cell=cell, corner=corner.name, ports=cut.ports, netlist=Path(netlist).resolve(),
                           model_lines=model_lines, supply=corner.supply, temperature=corner.temperature, plan=plan,
                           conditions=conditions, clocks=[port.clock for port in ports])
        decks.append((f"stress_{corner.name}_{name}", text))
        plans.append(plan)
    results = sim.run_decks(decks, workdir, cache_dir, jobs)

    shares: dict[str, dict[str, float]] = {}
    for (name, _), plan, measured in zip(decks, plans, results):
        for condition, found in read_shares(measured, plan, conditions, corner.supply, name).items():
            shares.setdefault(condition, {}).update(found)
    return classify(cut, specialiser, shares, by_device)


def round_up(duty: float) -> float:
    """Duty on the grid of the ageing step, never below the measured one."""
    # The shift grows with duty, so rounding up keeps the shift safe and bounds the distinct duties to 1,001.
    return min(1.0, math.ceil(duty * DUTY_GRID - 1e-9) / DUTY_GRID)


def group_table(duties: list[DeviceDuty], duty_zero: float, shifts: dict[str, float] | None = None) -> list[dict]:
    """Per report group and rule: device count, range of recorded and shift duties, and of shifts in volts."""
    recorded = recorded_duties(duties, duty_zero)
    rows: dict[tuple[str, str], dict] = {}
    for duty in duties:
        own, shift_duty = recorded[duty.instance]
        row = rows.setdefault((duty.group, duty.rule), {"group": duty.group, "rule": duty.rule, "count": 0,
                                                       "own": [], "shift_duty": [], "shift_v": []})
        row["count"] += 1
        row["own"].append(own)
        row["shift_duty"].append(shift_duty)
        if shifts is not None:
            row["shift_v"].append(shifts[duty.instance])
    order = [name for name, _ in GROUPS] + ["other"]
    return sorted(rows.values(), key=lambda row: (order.index(row["group"]), row["rule"]))


def format_report(duties: list[DeviceDuty], duty_zeros: list[float], corner: str, period_ns: float) -> str:
    lines = [f"Stress duty of every PMOS of the cut at {corner}, from six runs at a {period_ns:g} ns clock "
             "(idle, read and write cycles, every address bit low and every bit high)", ""]
    for duty_zero in duty_zeros:
        lines.append(f"stored '0' for {duty_zero * 100:g} % of the time")
        lines.append(f"  {'group':18s} {'rule':8s} {'PMOS':>5s} {'recorded duty':>15s} {'duty of the shift':>18s}")
        for row in group_table(duties, duty_zero):
            lines.append(f"  {row['group']:18s} {row['rule']:8s} {row['count']:5d} "
                         f"{min(row['own']):7.3f}-{max(row['own']):<7.3f} "
                         f"{min(row['shift_duty']):9.3f}-{max(row['shift_duty']):<8.3f}")
        lines.append("")
    lines.append("Rules: timed takes the largest share of the measured cycles; bitcell takes the stored fraction "
                 "that holds the device's node low (gate) or high (channel); sense weighs the cycles after a read "
                 "of zeros and of ones by the stored fraction; merged takes the larger of its own and the duty of the device it copies. "
                 "The shift of a bitcell or sense device uses the larger of the stored fraction and its complement. "
                 "Aged points are also read with every sense device at its own duty for the stored fraction and "
                 "again for its complement, and the orientation that is slower on the edge where the two differ most "
                 "is written.")
    return "\n".join(lines) + "\n"


def stress_step(timing: TimingCut, corner: profile.Corner, netlist: Path, mission: profile.Profile, build: Path,
                jobs: int) -> Path:
    """Record the stress duty of every PMOS of the fresh cut at a corner; returns the duty file.

    netlist is the fresh cut of the corner with its start state written in."""
    started = time.monotonic()
    ports = timing.ports
    data_bits, mask_bits = data_and_mask_bits(timing.shipped, ports)
    duties = measure(
        timing.cut, models.specialiser(corner.process), cell=timing.macro.name, corner=corner, netlist=netlist,
        model_lines=models.section_lines(corner.process), ports=ports, start=timing.start, data_bits=data_bits,
        mask_bits=mask_bits, period_ns=mission.clock_period_ns,
        ramp_ns=timing.thresholds.ramp_ns(grid_of(timing.shipped, []).centre_slew_ns),
        workdir=build / "runs" / corner.name, cache_dir=build / "cache", jobs=jobs,
    )
    path = write_csv(duties, list(mission.duty_zero), build / "stress" / f"{corner.name}.csv", corner.name)
    report = format_report(duties, list(mission.duty_zero), corner.name, mission.clock_period_ns)
    (build / "report").mkdir(parents=True, exist_ok=True)
    (build / "report" / f"stress_{corner.name}.txt").write_text(report)
    print(report)
    print(f"thaw: {corner.name}: duty of {len(duties)} PMOS written to {path} in {time.monotonic() - started:.1f} s")
    return path
