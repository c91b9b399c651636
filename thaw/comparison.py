# Cut against the whole macro

from __future__ import annotations

import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

from thaw import characterise, liberty, macro as macros, models, profile, sim
from thaw.netlist import cut as cutting

# Read conditions: the first cut read rows 0 and 127 on separate ports over an alternating
# pattern; the slowest legal read has both ports on one row over the complement pattern.
# The first cut also left the sense amplifiers' start state to the operating point.
CONDITIONS = {
    "first": {"selected_rows": (0, -1), "pattern": "alternate", "sense_start": False},
    "first_sensed": {"selected_rows": (0, -1), "pattern": "alternate"},
    "shared_row": {"selected_rows": (0,), "pattern": "alternate"},
    "complement": {"selected_rows": (0, -1), "pattern": "complement"},
    "slowest": {"selected_rows": (0,), "pattern": "complement"},
}
# sense amplifier inputs of each port's bit, probed before the first clock edge
SENSE_INPUTS = "xbank0/xport_data{port}/{side}_out_{bit}"
# inputs closer than this count as balanced
BALANCED_V = 0.05
# Intermediate netlists, each the whole macro with some of the cut's reductions applied. The idle
# wordline drivers merge only once the unselected cells no longer hang on their wordlines.
VARIANTS = {
    "full": (),
    "cells": ("unselected_cells",),
    "columns": ("unread_columns",),
    "write": ("write_path",),
    "first_cut": ("unselected_cells", "idle_drivers"),
    "cut": cutting.REDUCTIONS,
}
MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"


def build(folder: Path, condition: str, variant: str, slew_ns: float, step_ps: float,
          solver_options: str, period_ns: float, corner=macros.KIT_CORNER, low_ns: float | None = None) -> dict:
    """Write the netlist and access deck of one variant into folder."""
    macro = macros.default_macro(MACRO)
    shipped = liberty.read_shipped(macro.liberty)
    folder.mkdir(parents=True, exist_ok=True)
    cut = macros.cut_of(macro, shipped, reductions=VARIANTS[variant], **CONDITIONS[condition])
    netlist = folder / f"{macro.name}.sp"
    cutting.write_specialised(cut, netlist, corner.supply, models.Specialiser(corner.process))
    timing = macros.TimingCut(macro, shipped, cut)
    ports = timing.ports
    grid = macros.grid_of(shipped, [])
    probes = [
        (f"start_{port.output}_{bit}_{side}", SENSE_INPUTS.format(port=number, side=side, bit=bit), 0.5)
        for number, port in enumerate(ports) for bit in range(port.data_bits) for side in ("bl", "br")
    ]
    text, plan = characterise.read_deck(
        timing, corner, netlist, slew_ns, ports, [], macros.assign_loads(ports, grid.loads_pf),
        period_ns=period_ns, low_ns=low_ns, step_ps=step_ps, solver_options=solver_options, probes=probes,
    )
    (folder / "access.sp").write_text(text)
    details = {
        "condition": condition, "variant": variant, "reductions": list(cut.reductions),
        "instances": cut.counts()["instances"], "slew_ns": slew_ns, "step_ps": step_ps,
        "solver_options": solver_options, "period_ns": period_ns, "low_ns": low_ns, "corner": corner.name,
        "expected": plan.expected, "supply": corner.supply,
    }
    (folder / "plan.json").write_text(json.dumps(details, indent=1) + "\n")
    return details


def run_timed(deck: Path) -> tuple[dict[str, float], float, float]:
    """Run one deck under /usr/bin/time; return measures, seconds and peak memory in MB."""
    folder = deck.parent
    (folder / ".spiceinit").write_text(sim.SPICEINIT)
    started = time.monotonic()
    done = subprocess.run(
        ["/usr/bin/time", "-f", "peak_kb %M", "ngspice", "-b", deck.name],
        cwd=folder, capture_output=True, text=True,
        env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"},
    )
    seconds = time.monotonic() - started
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    measured, errors = sim.check_output(done.stdout, done.stderr)
    if done.returncode != 0 or errors:
        raise sim.SimulationError(f"deck {deck} failed: {errors[:3]}")
    peak = re.search(r"peak_kb (\d+)", done.stderr)
    if not peak:
        raise sim.SimulationError(f"deck {deck}: no memory figure from /usr/bin/time")
    return measured, seconds, int(peak.group(1)) / 1024


def simulate(folder: Path) -> dict:
    """Run a built variant and store its measures beside the deck."""
    details = json.loads((folder / "plan.json").read_text())
    print(f"comparison: simulating {folder} ({details['instances']} instances)", flush=True)
    measured, seconds, peak = run_timed(folder / "access.sp")
    characterise.check_reads(measured, details["expected"], details["supply"], str(folder / "access.sp"))
    result = details | {"seconds": round(seconds, 1), "peak_mb": round(peak, 1), "measured": measured}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"comparison: {folder.name}: {seconds:.0f} s, {peak:.0f} MB", flush=True)
    return result


def compare(reference: dict, other: dict) -> dict[str, dict]:
    """Worst error of each measure kind, per port, of other against reference."""
    found: dict[str, dict] = {}
    for name, value in reference["measured"].items():
        match = re.fullmatch(r"(rise|fall)_(dout\d+)_(\d+)_(delay|transition|plateau)", name)
        if not match:
            continue
        edge, output, _, kind = match.groups()
        if name not in other["measured"]:
            raise KeyError(f"{name} is missing from the {other['variant']} run")
        mine = other["measured"][name]
        error = 100.0 * (mine - value) / value
        key = f"{output} {edge} {kind}"
        entry = found.setdefault(key, {"low": error, "high": error, "worst": name})
        if abs(error) > max(abs(entry["low"]), abs(entry["high"])):
            entry["worst"] = name
        entry["low"] = min(entry["low"], error)
        entry["high"] = max(entry["high"], error)
    return found


def bits(reference: dict, other: dict) -> list[dict]:
    """Every output bit's delays, transitions and plateau in both runs."""
    rows = []
    for name, value in sorted(reference["measured"].items()):
        match = re.fullmatch(r"(rise|fall)_(dout\d+)_(\d+)_delay", name)
        if not match:
            continue
        edge, output, bit = match.groups()
        stem = f"{edge}_{output}_{bit}"
        row = {"pin": f"{output}[{bit}]", "edge": edge}
        for kind in ("delay", "transition", "plateau"):
            key = f"{stem}_{kind}"
            if key not in reference["measured"]:
                continue
            if key not in other["measured"]:
                raise KeyError(f"{key} is missing from the {other['variant']} run")
            row[kind] = (reference["measured"][key], other["measured"][key])
        rows.append(row)
    if not rows:
        raise ValueError("the reference run measured no output delay")
    return rows


def sense_start(result: dict, output: str) -> str:
    """The state in which the operating point left a port's sense amplifiers before the first edge."""
    states = set()
    for name, level in result["measured"].items():
        match = re.fullmatch(rf"start_{output}_(\d+)_bl", name)
        if not match:
            continue
        right = result["measured"][f"start_{output}_{match.group(1)}_br"]
        states.add("balanced" if abs(level - right) < BALANCED_V else ("br high" if right > level else "bl high"))
    if not states:
        raise ValueError(f"the {result['variant']} run probed no sense amplifier of {output}")
    return states.pop() if len(states) == 1 else "mixed"


def table(folder: Path, condition: str, variants: list[str]) -> str:
    """Markdown table of each variant against the whole macro."""
    results = {}
    for variant in ["full"] + variants:
        path = folder / f"{condition}_{variant}" / "result.json"
        if not path.exists():
            raise FileNotFoundError(f"{path}: run that variant first")
        results[variant] = json.loads(path.read_text())
    lines = [
        "| netlist | reductions | instances | run time | peak memory | sense start dout0, dout1 | rise delay dout0 "
        "| rise delay dout1 | fall delay | rise transition dout0 | rise transition dout1 | fall transition |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for variant, result in results.items():
        errors = compare(results["full"], result)

        def span(key: str) -> str:
            found = [errors[name] for name in errors if name.endswith(key)]
            if not found:
                return "none"
            low, high = min(entry["low"] for entry in found), max(entry["high"] for entry in found)
            return f"{low:+.3f} to {high:+.3f} %"

        lines.append(
            f"| {variant} | {', '.join(result['reductions']) or 'none'} | {result['instances']:,} "
            f"| {result['seconds']:.0f} s | {result['peak_mb']:.0f} MB "
            f"| {sense_start(result, 'dout0')}, {sense_start(result, 'dout1')} | {span('dout0 rise delay')} "
            f"| {span('dout1 rise delay')} | {span('fall delay')} | {span('dout0 rise transition')} "
            f"| {span('dout1 rise transition')} | {span('fall transition')} |"
        )
    return "\n".join(lines) + "\n"


def condition_table(folder: Path, conditions: list[str], variant: str = "cut") -> str:
    """Access times per port in each read condition, and their change against the first one."""
    results = {}
    for condition in conditions:
        path = folder / f"{condition}_{variant}" / "result.json"
        if not path.exists():
            raise FileNotFoundError(f"{path}: run that condition first")
        results[condition] = json.loads(path.read_text())
    reference = results[conditions[0]]
    lines = [
        f"| condition | instances | port | rise delay, ns | change against {conditions[0]} | fall delay, ns "
        f"| change against {conditions[0]} | rise transition change |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for condition, result in results.items():
        errors = compare(reference, result)
        for output in ("dout0", "dout1"):
            cells = []
            for edge in ("rise", "fall"):
                values = [value * 1e9 for name, value in result["measured"].items()
                          if re.fullmatch(rf"{edge}_{output}_\d+_delay", name)]
                if not values:
                    raise ValueError(f"{condition}: no {edge} delay of {output}")
                entry = errors[f"{output} {edge} delay"]
                cells += [f"{min(values):.3f} to {max(values):.3f}", f"{entry['low']:+.2f} to {entry['high']:+.2f} %"]
            slew = errors[f"{output} rise transition"]
            cells.append(f"{slew['low']:+.2f} to {slew['high']:+.2f} %")
            lines.append(f"| {condition} | {result['instances']:,} | {output} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def against(reference: Path, runs: list[Path]) -> str:
    """Markdown rows of each run's worst errors against a reference run of the same deck."""
    base = json.loads((reference / "result.json").read_text())
    lines = [
        "| run | step limit | options | low phase | run time | rise delay | fall delay | rise transition "
        "| fall transition |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for folder in [reference, *runs]:
        result = json.loads((folder / "result.json").read_text())
        errors = compare(base, result)

        def worst(key: str) -> str:
            found = [entry for name, entry in errors.items() if name.endswith(key)]
            if not found:
                raise ValueError(f"{folder}: no {key} measure")
            return f"{max(max(abs(entry['low']), abs(entry['high'])) for entry in found):.3f} %"

        lines.append(
            f"| {folder.parent.name}/{folder.name} | {result['step_ps']:g} ps | {result['solver_options'] or 'none'} "
            f"| {result['low_ns']:g} ns | {result['seconds']:.0f} s | {worst('rise delay')} | {worst('fall delay')} "
            f"| {worst('rise transition')} | {worst('fall transition')} |"
        )
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m thaw.comparison")
    parser.add_argument("command", choices=["build", "run", "table", "conditions", "against"])
    parser.add_argument("--condition", choices=sorted(CONDITIONS), action="append")
    parser.add_argument("--reference", help="against: the run folder that the others are held to")
    parser.add_argument("--runs", nargs="*", default=[], help="against: the run folders to compare")
    parser.add_argument("--variant", choices=sorted(VARIANTS), action="append")
    parser.add_argument("--out", default="build/comparison")
    parser.add_argument("--slew-ns", type=float, default=0.005)
    parser.add_argument("--step-ps", type=float, default=characterise.STEP_PS)
    parser.add_argument("--options", default=characterise.SOLVER_OPTIONS)
    parser.add_argument("--period-ns", type=float, default=characterise.PERIOD_NS)
    parser.add_argument("--low-ns", type=float, default=characterise.LOW_NS)
    parser.add_argument("--temperature", type=float, default=macros.KIT_CORNER.temperature)
    arguments = parser.parse_args(argv)
    if arguments.command == "against":
        if not arguments.reference or not arguments.runs:
            raise SystemExit("against needs --reference and --runs")
        print(against(Path(arguments.reference), [Path(run) for run in arguments.runs]), end="")
        return 0
    if not arguments.condition or not arguments.variant:
        raise SystemExit(f"{arguments.command} needs --condition and --variant")
    if arguments.command == "conditions":
        print(condition_table(Path(arguments.out), arguments.condition, arguments.variant[0]), end="")
        return 0
    if len(arguments.condition) != 1:
        raise SystemExit(f"{arguments.command} takes one --condition")
    arguments.condition = arguments.condition[0]
    if arguments.command == "table":
        print(table(Path(arguments.out), arguments.condition, arguments.variant), end="")
        return 0
    if len(arguments.variant) != 1:
        raise SystemExit("build and run take one --variant")
    arguments.variant = arguments.variant[0]
    folder = Path(arguments.out) / f"{arguments.condition}_{arguments.variant}"
    corner = profile.Corner(profile.corner_name("tt", arguments.temperature, 1.8), "tt", arguments.temperature, 1.8)
    details = build(folder, arguments.condition, arguments.variant, arguments.slew_ns, arguments.step_ps,
                    arguments.options, arguments.period_ns, corner, arguments.low_ns)
    print(f"comparison: built {folder} ({details['instances']} instances)", flush=True)
    if arguments.command == "run":
        simulate(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
