# Cut against the whole macro

import json
import re
import subprocess
import time
from pathlib import Path

import pytest

from thaw import flow, liberty, models, sim
from thaw.netlist import cut as cutting

ROOT = Path(__file__).resolve().parents[2]
LIMIT_PCT = 2.0
SLEW_NS = 0.005


def run_timed(deck: Path) -> tuple[dict[str, float], float, float]:
    """Run one deck under /usr/bin/time; return measures, seconds and peak memory in MB."""
    folder = deck.parent
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    started = time.monotonic()
    done = subprocess.run(
        ["/usr/bin/time", "-f", "peak_kb %M", "ngspice", "-b", deck.name],
        cwd=folder, capture_output=True, text=True, env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"},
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


@pytest.mark.slow
def test_cut_against_full_macro():
    macro = flow.default_macro("sky130_sram_1kbyte_1rw1r_32x256_8")
    shipped = liberty.read_shipped(macro.liberty)
    corner = flow.KIT_CORNER
    build = ROOT / "build" / "slow" / "cut_against_full"
    build.mkdir(parents=True, exist_ok=True)
    specialiser = models.Specialiser(corner.process)
    thresholds = flow.thresholds_of(shipped)
    grid = flow.grid_of(shipped, [])

    results = {}
    for form, whole in (("cut", False), ("full", True)):
        print(f"building the {form} netlist")
        netlist_cut = cutting.cut_macro(
            macro.netlist, macro.name, whole_array=whole, start_levels=flow.start_levels_of(shipped, macro.mux)
        )
        folder = build / form
        folder.mkdir(exist_ok=True)
        netlist = folder / f"{macro.name}.sp"
        cutting.write_specialised(netlist_cut, netlist, corner.supply, specialiser)
        ports = flow.read_ports(shipped, netlist_cut.rows, macro.mux, netlist_cut.selected_rows)
        text, plan, _ = flow.access_deck(
            cell=macro.name, corner=corner.name, ports=netlist_cut.ports, netlist=netlist,
            model_lines=models.section_lines(corner.process), supply=corner.supply,
            temperature=corner.temperature, thresholds=thresholds, slew_ns=SLEW_NS, read_ports=ports,
            loads_pf=flow.assign_loads(ports, grid.loads_pf), selected_rows=netlist_cut.selected_rows,
            column_mux=macro.mux, period_ns=flow.PERIOD_NS,
            static_inputs=flow.static_levels(shipped, ports, corner.supply),
        )
        deck = folder / "access.sp"
        deck.write_text(text)
        print(f"simulating the {form} netlist ({netlist_cut.counts()['instances']} instances)")
        measured, seconds, peak = run_timed(deck)
        flow.check_levels(measured, plan, corner.supply, str(deck))
        results[form] = {"measured": measured, "seconds": seconds, "peak_mb": peak,
                         "instances": netlist_cut.counts()["instances"]}
        print(f"{form}: {seconds:.0f} s, {peak:.0f} MB")

    # compare every delay of the two runs
    rows = []
    for name, value in results["full"]["measured"].items():
        if not name.endswith("_delay"):
            continue
        cut_value = results["cut"]["measured"][name]
        rows.append((name, value, cut_value, 100 * abs(cut_value - value) / value))
    worst = max(rows, key=lambda row: row[3])
    summary = {
        "slew_ns": SLEW_NS,
        "delays": len(rows),
        "worst": {"name": worst[0], "full_ns": worst[1] * 1e9, "cut_ns": worst[2] * 1e9, "error_pct": worst[3]},
        "cut": {key: results["cut"][key] for key in ("seconds", "peak_mb", "instances")},
        "full": {key: results["full"][key] for key in ("seconds", "peak_mb", "instances")},
        "speed_ratio": results["full"]["seconds"] / results["cut"]["seconds"],
    }
    (build / "summary.json").write_text(json.dumps(summary, indent=2) + "\n")
    print(json.dumps(summary, indent=2))
    assert worst[3] <= LIMIT_PCT, f"{worst[0]}: cut {worst[2]:.4g} s against full {worst[1]:.4g} s"
