# Read cycle scan of a built point

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from thaw import ROOT, characterise, liberty, profile, sim
from thaw.macro import EXTRA_LOADS_PF, TimingCut, assign_loads, cut_of, default_macro, grid_of

CELL = "sky130_sram_1kbyte_1rw1r_32x256_8"


def scan_high(point: str, corner: profile.Corner, build: Path, highs: list[float], jobs: int) -> list[dict]:
    """Read the built point at its low phase and the largest slew with each high phase; whether it returns to zero."""
    macro = default_macro(CELL)
    shipped = liberty.read_shipped(macro.liberty)
    timing = TimingCut(macro, shipped, cut_of(macro, shipped))
    netlist = build / "cut" / point / f"{CELL}.sp"
    summary = build / "report" / "summary.json"
    if not netlist.is_file() or not summary.is_file():
        raise FileNotFoundError(f"{netlist} or {summary} is missing; build the point first")
    entry = json.loads(summary.read_text())["corners"].get(point)
    if entry is None or "phases_ns" not in entry:
        raise ValueError(f"{summary} gives no read cycle for {point}")
    low = entry["phases_ns"]["low"]
    ports = timing.ports
    loads = assign_loads(ports, grid_of(shipped, EXTRA_LOADS_PF).loads_pf)
    slew = max(grid_of(shipped, []).transitions_ns)
    named = profile.Corner(point, corner.process, corner.temperature, corner.supply)

    # read once per high phase; a fall that ends past the window fails its measure
    decks, plans = [], []
    for high in highs:
        text, plan = characterise.read_deck(timing, named, netlist, slew, ports, [], loads,
                                    period_ns=low + high, low_ns=low)
        decks.append((f"high_phase_{point}_{high:g}ns", text))
        plans.append(plan)
    rows = []
    for high, (name, text), plan in zip(highs, decks, plans):
        try:
            measured = sim.run_decks([(name, text)], build / "runs" / point, build / "cache", jobs)[0]
            characterise.check_levels(measured, plan, corner.supply, name)
            falls = [value for key, value in measured.items() if key.startswith("fall_") and key.endswith("_delay")]
            rows.append({"high_ns": high, "returns": True, "slowest_fall_ns": max(falls) * 1e9})
        except sim.SimulationError as error:
            rows.append({"high_ns": high, "returns": False, "reason": str(error).split(": ", 2)[-1][:160]})
        print(f"thaw: {point}: high phase {high:g} ns: "
              + ("returns to zero" if rows[-1]["returns"] else f"does not return ({rows[-1]['reason']})"))
    return rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m thaw.phase_scan",
                                     description="shortest high phase at which a built point returns to zero")
    parser.add_argument("point", help="mission point name, as built (for example 85c_1v80_8y_d75)")
    parser.add_argument("--corner", default="tt_085C_1v80", help="the point's corner name in the example profile")
    parser.add_argument("--high", type=float, nargs="+", default=[4.0, 4.5, 5.0, 5.5, 6.0],
                        help="high phases to read, ns")
    parser.add_argument("--build", default=str(ROOT / "build" / "example"),
                        help="the example profile's folder of the build that holds the point")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs")
    arguments = parser.parse_args(argv)

    mission = profile.read(ROOT / "missions" / "example.toml")
    corner = next((item for item in mission.operating if item.name == arguments.corner), None)
    if corner is None:
        print(f"thaw: error: missions/example.toml: operating: no corner {arguments.corner}", file=sys.stderr)
        return 1
    rows = scan_high(arguments.point, corner, Path(arguments.build), sorted(arguments.high), arguments.jobs)
    passing = [row["high_ns"] for row in rows if row["returns"]]
    print(f"thaw: {arguments.point}: shortest high phase that returns to zero: "
          + (f"{min(passing):g} ns" if passing else "none of those read"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
