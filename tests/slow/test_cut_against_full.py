# Cut against the whole macro

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from thaw import characterise, comparison
from thaw.macro import KIT_CORNER

ROOT = Path(__file__).resolve().parents[2]
DELAY_LIMIT_PCT = 2.0
FALL_TRANSITION_LIMIT_PCT = 5.0
SLEW_NS = 0.005


def error_pct(pair: tuple[float, float]) -> float:
    full, cut = pair
    return 100.0 * (cut - full) / full


@pytest.mark.slow
def test_cut_against_full_macro():
    folder = ROOT / "build" / "slow" / "cut_against_full"

    # build both netlists from one deck, then run them side by side
    runs = {}
    for variant in ("full", "cut"):
        print(f"building the {variant} netlist in the slowest read")
        runs[variant] = folder / f"slowest_{variant}"
        comparison.build(runs[variant], "slowest", variant, SLEW_NS, characterise.STEP_PS, characterise.SOLVER_OPTIONS,
                         characterise.PERIOD_NS, KIT_CORNER, characterise.LOW_NS)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(runs, pool.map(comparison.simulate, runs.values())))

    # compare every output bit of both ports
    rows = comparison.bits(results["full"], results["cut"])
    misses = []
    print(f"{'pin':<10} {'edge':<5} {'delay %':>8} {'transition %':>13} {'plateau full %':>15} {'plateau cut %':>14}")
    for row in rows:
        delay = error_pct(row["delay"])
        transition = error_pct(row["transition"])
        plateau = ""
        if "plateau" in row:
            full, cut = (100.0 * level / KIT_CORNER.supply for level in row["plateau"])
            plateau = f"{full:>15.2f} {cut:>14.2f}"
        print(f"{row['pin']:<10} {row['edge']:<5} {delay:>+8.3f} {transition:>+13.3f} {plateau}")
        if abs(delay) > DELAY_LIMIT_PCT:
            misses.append(f"{row['pin']} {row['edge']} delay {delay:+.3f} %")
        if row["edge"] == "fall" and abs(transition) > FALL_TRANSITION_LIMIT_PCT:
            misses.append(f"{row['pin']} fall transition {transition:+.3f} %")

    summary = {
        "instances": {variant: result["instances"] for variant, result in results.items()},
        "seconds": {variant: result["seconds"] for variant, result in results.items()},
        "peak_mb": {variant: result["peak_mb"] for variant, result in results.items()},
        "speed_ratio": results["full"]["seconds"] / results["cut"]["seconds"],
        "errors": comparison.compare(results["full"], results["cut"]),
        "misses": misses,
    }
    (folder / "summary.json").write_text(json.dumps(summary, indent=2) + "\n")
    print(json.dumps({key: summary[key] for key in ("instances", "seconds", "speed_ratio")}, indent=2))
    assert len(rows) == 128, f"{len(rows)} output edges compared, 128 expected"
    assert not misses, "; ".join(misses)
