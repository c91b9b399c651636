# Access-time deck

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from thaw.decks import render
from thaw.netlist.cut import stored_bit


# A 10 ps limit on the time step moved the 25 C access time by 0.13 % against 1 ps and ran
# five times faster.
STEP_PS = 10


@dataclass(frozen=True)
class Thresholds:
    """Liberty measurement points, in percent of the supply."""

    delay_input_rise: float
    delay_input_fall: float
    delay_output_rise: float
    delay_output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float = 1.0

    def ramp_ns(self, transition_ns: float, rising: bool = True) -> float:
        """Full 0 to 100 % ramp whose time between the slew thresholds is the index times the derate."""
        lower, upper = (
            (self.slew_lower_rise, self.slew_upper_rise) if rising else (self.slew_lower_fall, self.slew_upper_fall)
        )
        return transition_ns * self.slew_derate / ((upper - lower) / 100.0)


@dataclass(frozen=True)
class ReadPort:
    clock: str
    address: str
    address_bits: int
    output: str
    data_bits: int
    chip_select: str
    write_enable: str | None
    reads: tuple[int, ...]


@dataclass
class AccessPlan:
    """Where each edge of one access transient is, and what every bit must read."""

    period_ns: float
    first_edge_ns: float
    ramp_ns: float
    stop_ns: float
    expected: dict[str, list[int]] = field(default_factory=dict)  # output bit -> value per read
    low_ns: float | None = None  # read phase; half the period when not given

    @property
    def high_ns(self) -> float:
        return self.period_ns - (self.period_ns / 2 if self.low_ns is None else self.low_ns)

    def falling_ns(self, index: int) -> float:
        """Falling edge that starts read index."""
        return self.first_edge_ns + index * self.period_ns

    def rising_ns(self, index: int) -> float:
        """Rising edge that captures read index; read 0 is captured by the cut's start state."""
        return self.falling_ns(index) - self.high_ns


def word_bits(address: int, data_bits: int, selected: tuple[int, ...], mux: int) -> list[int]:
    row, column_select = divmod(address, mux)
    return [stored_bit(row, bit * mux + column_select, selected) for bit in range(data_bits)]


def pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{time:.9g}n {level:.6g}" for time, level in points)


def access_deck(
    *,
    cell: str,
    corner: str,
    ports: list[str],
    netlist: Path,
    model_lines: list[str],
    supply: float,
    temperature: float,
    thresholds: Thresholds,
    slew_ns: float,
    read_ports: list[ReadPort],
    loads_pf: dict[str, float],
    selected_rows: tuple[int, ...],
    column_mux: int,
    period_ns: float,
    static_inputs: dict[str, float],
    step_ps: float = STEP_PS,
    solver_options: str = "",
    sense_enables: dict[str, str] | None = None,
    low_ns: float | None = None,
    probes: list[tuple[str, str, float]] = (),
) -> tuple[str, AccessPlan, list[dict]]:
    ramp = thresholds.ramp_ns(slew_ns)
    fall_ramp = thresholds.ramp_ns(slew_ns, rising=False)
    reads = len(read_ports[0].reads)
    if low_ns is not None and not 0 < low_ns < period_ns:
        raise ValueError(f"low phase {low_ns} ns does not fit a period of {period_ns} ns")
    plan = AccessPlan(period_ns, first_edge_ns=0.0, ramp_ns=ramp, stop_ns=0.0, low_ns=low_ns)
    plan.first_edge_ns = plan.high_ns / 4 + fall_ramp
    # The output falls about 2 ns after the last rising edge, once the precharge has restored the bitline.
    plan.stop_ns = plan.rising_ns(reads) + plan.high_ns

    # clocks: high from power-up, each falling edge starts a read and the next rising edge ends it
    clocks = []
    for port in read_ports:
        points = [(0.0, supply)]
        for index in range(reads):
            fall = plan.falling_ns(index)
            rise = plan.rising_ns(index + 1)
            points += [(fall - fall_ramp / 2, supply), (fall + fall_ramp / 2, 0.0)]
            points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, supply)]
        clocks.append({"pin": port.clock, "pwl": pwl(points)})

    # addresses change in the low phase before their capturing edge
    addresses = []
    for port in read_ports:
        for bit in range(port.address_bits):
            pin = f"{port.address}[{bit}]"
            level = supply * ((port.reads[0] >> bit) & 1)
            points = [(0.0, level)]
            for index in range(1, reads):
                change = plan.rising_ns(index) - period_ns / 4
                new = supply * ((port.reads[index] >> bit) & 1)
                points += [(change, level), (change + ramp, new)]
                level = new
            addresses.append((pin, pwl(points)))

    # expected levels and edges per bit
    levels = []
    edges = []
    low = thresholds.slew_lower_rise / 100 * supply
    high = thresholds.slew_upper_rise / 100 * supply
    for port in read_ports:
        words = [word_bits(address, port.data_bits, selected_rows, column_mux) for address in port.reads]
        for bit in range(port.data_bits):
            pin = f"{port.output}[{bit}]"
            values = [word[bit] for word in words]
            plan.expected[pin] = values
            for index in range(reads):
                levels.append(
                    {
                        "name": f"level_{port.output}_{bit}_{index}",
                        "pin": pin,
                        "time_ns": plan.rising_ns(index + 1) - ramp / 2 - 0.02 * period_ns,
                    }
                )
            if 1 not in values:
                continue
            first_one = values.index(1)
            edges.append(
                {
                    "name": f"rise_{port.output}_{bit}",
                    "pin": pin,
                    "clock": port.clock,
                    "clock_edge": "fall",
                    "clock_count": first_one + 1,
                    "clock_threshold": thresholds.delay_input_fall / 100 * supply,
                    "delay_threshold": thresholds.delay_output_rise / 100 * supply,
                    "edge": "rise",
                    "after_ns": plan.falling_ns(first_one) - ramp,
                    "slew_start": low,
                    "slew_end": high,
                    "plateau_net": (sense_enables or {}).get(port.clock),
                    "plateau_threshold": 0.5 * supply,
                }
            )
            # the sense amplifier output returns low when the next rising edge starts the precharge
            edges.append(
                {
                    "name": f"fall_{port.output}_{bit}",
                    "pin": pin,
                    "clock": port.clock,
                    "clock_edge": "rise",
                    "clock_count": first_one + 1,
                    "clock_threshold": thresholds.delay_input_rise / 100 * supply,
                    "delay_threshold": thresholds.delay_output_fall / 100 * supply,
                    "edge": "fall",
                    "after_ns": plan.rising_ns(first_one + 1) - ramp,
                    "slew_start": thresholds.slew_upper_fall / 100 * supply,
                    "slew_end": thresholds.slew_lower_fall / 100 * supply,
                    "plateau_net": None,
                }
            )

    text = render(
        "access.sp.j2",
        cell=cell,
        corner=corner,
        slew_ns=slew_ns,
        model_lines=model_lines,
        netlist=str(netlist),
        temperature=temperature,
        supply=supply,
        ports=ports,
        clocks=clocks,
        static_inputs=[(pin, f"{level:.6g}") for pin, level in static_inputs.items()],
        addresses=addresses,
        loads=sorted(loads_pf.items()),
        step_ps=f"{step_ps:g}",
        solver_options=solver_options,
        saved=[port.clock for port in read_ports] + list(plan.expected),
        stop_ns=f"{plan.stop_ns:.6g}",
        levels=levels,
        edges=edges,
        probes=[{"name": name, "node": node, "time_ns": time_ns} for name, node, time_ns in probes],
    )
    return text, plan, edges
