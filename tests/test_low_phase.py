# Low phase of the read on the cut

import json
from pathlib import Path

import pytest

from thaw import characterise, liberty, models, profile, sim
from thaw.macro import EXTRA_LOADS_PF, TimingCut, assign_loads, cut_of, default_macro, grid_of
from thaw.netlist import cut as cutting

CELL = "sky130_sram_1kbyte_1rw1r_32x256_8"
HOT = profile.Corner("tt_085C_1v80", "tt", 85.0, 1.8)
AGED = profile.Corner("85c_1v80_8y_d75", "tt", 85.0, 1.8)
ROOT = Path(__file__).resolve().parents[1]
LIMIT_PCT = 0.5


@pytest.fixture(scope="module")
def timing():
    macro = default_macro(CELL)
    shipped = liberty.read_shipped(macro.liberty)
    return TimingCut(macro, shipped, cut_of(macro, shipped))


def worst_return_change(timing, corner, netlist, period_ns, low_ns, workdir, cache):
    """Read at the largest slew with the low phase and with it doubled; the worst change of the return to zero."""
    ports = timing.ports
    loads = assign_loads(ports, grid_of(timing.shipped, EXTRA_LOADS_PF).loads_pf)
    slew = max(grid_of(timing.shipped, []).transitions_ns)
    print(f"ngspice {corner.name}: read of the cut at {slew} ns with a {low_ns:g} ns and a {2 * low_ns:g} ns "
          f"low phase, high phase {period_ns - low_ns:g} ns kept")

    # run the read with its low phase, then with the low phase doubled
    decks, plans = [], []
    for low in (low_ns, 2 * low_ns):
        text, plan = characterise.read_deck(timing, corner, netlist, slew, ports, [], loads,
                                            period_ns=period_ns - low_ns + low, low_ns=low)
        decks.append((f"low_phase_{corner.name}_{low:g}ns", text))
        plans.append(plan)
    results = sim.run_decks(decks, workdir, cache, jobs=2)
    for (name, _), plan, measured in zip(decks, plans, results):
        characterise.check_levels(measured, plan, corner.supply, name)

    # compare every bit's return to zero
    worst = (0.0, "")
    for name, value in results[0].items():
        if name.startswith("fall_") and name.endswith(("_delay", "_transition")):
            change = 100.0 * abs(results[1][name] - value) / value
            worst = max(worst, (change, name))
    print(f"  worst change {worst[0]:.3f} % at {worst[1]}")
    assert worst[1], "the decks measured no return to zero"
    return worst[0]


def test_doubled_low_phase_moves_the_return_by_less_than_half_a_percent(tmp_path, timing):
    netlist = tmp_path / f"{CELL}.sp"
    cutting.write_specialised(timing.cut, netlist, HOT.supply, models.specialiser(HOT.process))
    change = worst_return_change(timing, HOT, netlist, characterise.PERIOD_NS, characterise.LOW_NS,
                                 tmp_path / "work", None)
    assert change < LIMIT_PCT


def test_doubled_low_phase_at_the_aged_point_moves_the_return_by_less_than_half_a_percent(tmp_path, timing):
    # The aged netlist that signoff reads and its read cycle come from the CI sample's build.
    summary = ROOT / "build" / "example" / "report" / "summary.json"
    netlist = ROOT / "build" / "example" / "cut" / AGED.name / f"{CELL}.sp"
    if not summary.is_file() or not netlist.is_file():
        pytest.fail(f"{summary} or {netlist} is missing; build the CI sample first (python3 -m thaw run --ci)")
    entry = json.loads(summary.read_text())["corners"].get(AGED.name)
    if entry is None or "phases_ns" not in entry:
        pytest.fail(f"{summary} gives no read cycle for {AGED.name}")
    low, high = entry["phases_ns"]["low"], entry["phases_ns"]["high"]
    change = worst_return_change(timing, AGED, netlist, low + high, low, tmp_path / "work",
                                 ROOT / "build" / "example" / "cache")
    assert change < LIMIT_PCT
