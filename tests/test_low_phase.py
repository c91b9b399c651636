# Low phase of the read on the cut

import json
from pathlib import Path

import pytest

from thaw import flow, liberty, models, profile, sim
from thaw.netlist import cut as cutting

CELL = "sky130_sram_1kbyte_1rw1r_32x256_8"
HOT = profile.Corner("tt_085C_1v80", "tt", 85.0, 1.8)
AGED = profile.Corner("85c_1v80_8y_d75", "tt", 85.0, 1.8)
ROOT = Path(__file__).resolve().parents[1]
LIMIT_PCT = 0.5


@pytest.fixture(scope="module")
def macro_cut():
    macro = flow.default_macro(CELL)
    shipped = liberty.read_shipped(macro.liberty)
    return macro, shipped, flow.cut_of(macro, shipped)


def worst_return_change(macro_cut, corner, netlist, period_ns, low_ns, workdir, cache):
    """Read at the largest slew with the low phase and with it doubled; the worst change of the return to zero."""
    macro, shipped, cut = macro_cut
    ports = flow.read_ports(shipped, cut.rows, macro.mux, cut.selected_rows)
    loads = flow.assign_loads(ports, flow.grid_of(shipped, flow.EXTRA_LOADS_PF).loads_pf)
    slew = max(flow.grid_of(shipped, []).transitions_ns)
    print(f"ngspice {corner.name}: read of the cut at {slew} ns with a {low_ns:g} ns and a {2 * low_ns:g} ns "
          f"low phase, high phase {period_ns - low_ns:g} ns kept")

    # run the read with its low phase, then with the low phase doubled
    decks, plans = [], []
    for low in (low_ns, 2 * low_ns):
        text, plan = flow.read_deck(macro, shipped, cut, corner, netlist, slew, ports, [], loads,
                                    period_ns=period_ns - low_ns + low, low_ns=low)
        decks.append((f"low_phase_{corner.name}_{low:g}ns", text))
        plans.append(plan)
    results = sim.run_decks(decks, workdir, cache, jobs=2)
    for (name, _), plan, measured in zip(decks, plans, results):
        flow.check_levels(measured, plan, corner.supply, name)

    # compare every bit's return to zero
    worst = (0.0, "")
    for name, value in results[0].items():
        if name.startswith("fall_") and name.endswith(("_delay", "_transition")):
            change = 100.0 * abs(results[1][name] - value) / value
            worst = max(worst, (change, name))
    print(f"  worst change {worst[0]:.3f} % at {worst[1]}")
    assert worst[1], "the decks measured no return to zero"
    return worst[0]


def test_doubled_low_phase_moves_the_return_by_less_than_half_a_percent(tmp_path, macro_cut):
    _, _, cut = macro_cut
    netlist = tmp_path / f"{CELL}.sp"
    cutting.write_specialised(cut, netlist, HOT.supply, models.Specialiser(HOT.process))
    change = worst_return_change(macro_cut, HOT, netlist, flow.PERIOD_NS, flow.LOW_NS, tmp_path / "work", None)
    assert change < LIMIT_PCT


def test_doubled_low_phase_at_the_aged_point_moves_the_return_by_less_than_half_a_percent(tmp_path, macro_cut):
    # The aged netlist and its read cycle come from the CI sample's build, whose cache holds the first read.
    summary = ROOT / "build" / "report" / "summary.json"
    netlist = ROOT / "build" / "cut" / AGED.name / f"{CELL}.sp"
    if not summary.is_file() or not netlist.is_file():
        pytest.fail(f"{summary} or {netlist} is missing; build the CI sample first (python3 -m thaw run --ci)")
    entry = json.loads(summary.read_text())["corners"].get(AGED.name)
    if entry is None or "phases_ns" not in entry:
        pytest.fail(f"{summary} gives no read cycle for {AGED.name}")
    low, high = entry["phases_ns"]["low"], entry["phases_ns"]["high"]
    change = worst_return_change(macro_cut, AGED, netlist, low + high, low, tmp_path / "work",
                                 ROOT / "build" / "cache")
    assert change < LIMIT_PCT
