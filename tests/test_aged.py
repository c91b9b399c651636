# Aged netlist tests

import math
import time
from pathlib import Path

import pytest

from thaw import liberty, models, profile, sim
from thaw.macro import cut_of, default_macro
from thaw.decks import threshold
from thaw.netlist import aged, spice
from thaw.netlist.cut import Cut, CutDevice

CASES = Path(__file__).parent / "cases" / "aged"
MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LATCH = "sky130_fd_pr__special_pfet_latch"
NFET = "sky130_fd_pr__nfet_01v8"
TT_85 = profile.Corner("tt_085C_1v80", "tt", 85.0, 1.8)
# ss gives pfet_01v8 a kit delvto of its own (-39 mV at w 0.55), so both mechanisms must keep it
SS_85 = profile.Corner("ss_085C_1v80", "ss", 85.0, 1.8)
THRESHOLD_TOLERANCE_V = 1e-3
MECHANISM_TOLERANCE = 2e-3
GEOMETRY_COUNT = 9

# PMOS of the small path, by name
CELL_PULL_UP = "xcell/xp"
STAGE_PULL_UP = "xstage#1/xp"
DRIVER_PULL_UP = "xdriver/xp"
UNEQUAL_SHIFTS = {CELL_PULL_UP: -0.13, STAGE_PULL_UP: -0.07, DRIVER_PULL_UP: -0.21}


def path_cut() -> Cut:
    subckts = spice.read(CASES / "read_path.sp")
    devices, _ = spice.flatten(subckts, "read_path")
    kept = [CutDevice(device.name, device.model, device.nodes,
                      {key: value for key, value in device.params.items() if key != "m"},
                      float(device.params["m"]), "kept") for device in devices]
    return Cut("read_path", subckts["read_path"].ports, kept, {}, (0,), 1, 1, len(kept))


def bias_cut(devices: list[CutDevice]) -> Cut:
    return Cut("bias", ["d", "g", "vccd1"], devices, {}, (0,), 1, 1, len(devices))


def biased(name: str, model: str, params: dict[str, str]) -> CutDevice:
    return CutDevice(name, model, ("d", "g", "vccd1", "vccd1"), dict(params), 1.0, "kept")


def path_deck(title: str, corner: profile.Corner, netlist: Path, control: list[str] = ()) -> tuple[str, str]:
    text = (CASES / "bench.sp").read_text().format(
        title=title, model_lines="\n".join(models.section_lines(corner.process)), netlist=netlist,
        temperature=f"{corner.temperature:g}", supply=f"{corner.supply:g}", half=f"{corner.supply / 2:g}",
        control="\n".join(control))
    return title, text


def bias_deck(title: str, corner: profile.Corner, netlist: Path, control: list[str]) -> tuple[str, str]:
    text = (CASES / "bias.sp").read_text().format(
        title=title, model_lines="\n".join(models.section_lines(corner.process)), netlist=netlist,
        temperature=f"{corner.temperature:g}", supply=f"{corner.supply:g}", gate=f"{corner.supply / 2:g}",
        drain=f"{corner.supply - threshold.DRAIN_V:g}", cell="bias", control="\n".join(control))
    return title, text


@pytest.fixture(scope="module")
def real_cut():
    started = time.monotonic()
    macro = default_macro(MACRO)
    cut = cut_of(macro, liberty.read_shipped(macro.liberty))
    print(f"\nread-path cut of {MACRO}: {len(cut.devices)} instances in {time.monotonic() - started:.1f} s")
    return cut


@pytest.fixture(scope="module")
def real_geometries(real_cut, specialisers):
    geometries = threshold.pmos_geometries(real_cut.devices, specialisers("tt"))
    assert len(geometries) == GEOMETRY_COUNT, [geometry.name for geometry in geometries]
    return geometries


def geometry_shifts(geometries: list[models.Geometry]) -> dict[models.Geometry, float]:
    # Give every geometry its own shift, so a swapped pair is seen
    shifts = {}
    for index, geometry in enumerate(geometries):
        base = -0.35 if geometry.model == PFET else -0.29
        shifts[geometry] = round(base + 0.004 * (index - 4), 6)
    return shifts


# Threshold of every PMOS geometry of the cut

@pytest.fixture(scope="module")
def threshold_runs(real_geometries, specialisers, tmp_path_factory):
    specialiser = specialisers("tt")
    shifts = geometry_shifts(real_geometries)
    lines = models.section_lines("tt")
    fresh, fresh_names = threshold.threshold_deck(real_geometries, TT_85, lines, specialiser)
    aged_text, aged_names = threshold.threshold_deck(real_geometries, TT_85, lines, specialiser, shifts)
    print(f"ngspice {TT_85.name}: constant-current V_TH of {len(real_geometries)} PMOS geometries, fresh and aged")
    measured = sim.run_decks([("threshold_fresh", fresh), ("threshold_aged", aged_text)],
                             tmp_path_factory.mktemp("threshold"), None, jobs=2)
    before = threshold.read_thresholds(measured[0], fresh_names, TT_85.supply)
    after = threshold.read_thresholds(measured[1], aged_names, TT_85.supply)
    by_name = {geometry.name: geometry for geometry in real_geometries}
    return [(by_name[old.model], old.vth_v, new.vth_v, shifts[by_name[old.model]]) for old, new in zip(before, after)]


@pytest.mark.xfail(strict=True, reason="constant-current V_TH moves by 92 % to 95 % of the delvto shift at tt 85 C "
                                       "in ngspice-45: pfet_01v8 falls 21.3 to 29.0 mV short at shifts of -0.342 "
                                       "to -0.366 V, special_pfet_latch 13.3 and 13.5 mV short at -0.278 and "
                                       "-0.274 V, while the vth that the model reports moves by the shift "
                                       "within 0.43 mV (next test)")
def test_constant_current_threshold_moves_by_the_shift(threshold_runs):
    misses = []
    for geometry, fresh, aged_vth, shift in threshold_runs:
        move = aged_vth - fresh
        print(f"  {geometry.name}: {fresh:.6f} V fresh, {aged_vth:.6f} V aged, moved {move * 1e3:.2f} mV "
              f"for a {shift * 1e3:.1f} mV shift, miss {(move + shift) * 1e3:+.2f} mV")
        if abs(move + shift) > THRESHOLD_TOLERANCE_V:
            misses.append(geometry.name)
    assert not misses


def test_threshold_deck_refuses_a_shift_it_does_not_measure(specialisers):
    specialiser = specialisers("tt")
    measured = specialiser.geometry(PFET, {"w": "0.55", "l": "0.15"})
    stray = specialiser.geometry(PFET, {"w": "1.12", "l": "0.15"})
    with pytest.raises(ValueError, match="a shift for thaw_pfet_01v8__w1p12_l0p15_nf1, which the deck does not"):
        threshold.threshold_deck([measured], TT_85, ["* models"], specialiser, {measured: -0.1, stray: -0.1})
    text, _ = threshold.threshold_deck([measured], TT_85, ["* models"], specialiser, {measured: -0.1})
    assert ")+(-0.1)} m=1" in text


def test_model_threshold_moves_by_the_shift(real_geometries, specialisers, tmp_path):
    # Place each geometry twice on an aged netlist, at zero shift and at its own, and read ngspice's vth
    specialiser = specialisers("tt")
    shifts = geometry_shifts(real_geometries)
    devices, entries = [], {}
    for index, geometry in enumerate(real_geometries):
        params = threshold.geometry_params(geometry, specialiser)
        devices += [biased(f"fresh{index}", geometry.model, params), biased(f"aged{index}", geometry.model, params)]
        entries.update({f"fresh{index}": 0.0, f"aged{index}": shifts[geometry]})
    netlist = tmp_path / "bias.sp"
    aged.write_aged(bias_cut(devices), netlist, TT_85.supply, specialiser, entries)
    control = [".control", "set numdgt=9", "op"]
    for device in devices:
        control += [f"let vth_{device.name} = @m.xmacro.m{device.name}[vth]", f"print vth_{device.name}"]
    control.append(".endc")
    print(f"ngspice {TT_85.name}: model vth of {len(real_geometries)} geometries on an aged netlist")
    measured = sim.run_deck(bias_deck("model_vth", TT_85, netlist, control)[1], "model_vth", tmp_path, None)

    for index, geometry in enumerate(real_geometries):
        fresh, aged_vth = measured[f"vth_fresh{index}"], measured[f"vth_aged{index}"]
        move = aged_vth - fresh
        print(f"  {geometry.name}: vth {fresh:.6f} V fresh, {aged_vth:.6f} V aged, moved {move * 1e3:.3f} mV "
              f"for a {shifts[geometry] * 1e3:.1f} mV shift")
        assert move == pytest.approx(-shifts[geometry], abs=THRESHOLD_TOLERANCE_V), geometry.name


# Delays of the small path

def test_larger_threshold_magnitude_slows_the_path(specialisers, tmp_path):
    cut = path_cut()
    specialiser = specialisers("tt")
    cases = {
        "fresh": {name: 0.0 for name in UNEQUAL_SHIFTS},
        "every_pmos_-0.1V": {name: -0.1 for name in UNEQUAL_SHIFTS},
        "every_pmos_-0.2V": {name: -0.2 for name in UNEQUAL_SHIFTS},
        "cell_pull_up_-0.2V": {CELL_PULL_UP: -0.2, STAGE_PULL_UP: 0.0, DRIVER_PULL_UP: 0.0},
    }
    decks = []
    for label, shifts in cases.items():
        netlist = tmp_path / f"{label}.sp"
        aged.write_aged(cut, netlist, TT_85.supply, specialiser, shifts)
        decks.append(path_deck(f"path_{label}", TT_85, netlist))
    print(f"ngspice {TT_85.name}: small path fresh, every PMOS at -0.1 V and -0.2 V, the cell pull-up alone at -0.2 V")
    results = dict(zip(cases, sim.run_decks(decks, tmp_path / "work", None, jobs=2)))
    for label, measured in results.items():
        print(f"  {label}: out rise {measured['out_rise_delay'] * 1e12:.3f} ps, "
              f"out fall {measured['out_fall_delay'] * 1e12:.3f} ps")

    for edge in ("out_rise_delay", "out_fall_delay"):
        fresh, mild, strong = (results[label][edge] for label in list(cases)[:3])
        assert fresh < mild < strong, edge

    # The rising output passes through the cell pull-up, so that device alone must slow it
    assert results["cell_pull_up_-0.2V"]["out_rise_delay"] > results["fresh"]["out_rise_delay"]


def test_aged_cards_match_the_kit_subcircuits_with_alter(specialisers, tmp_path):
    cut = path_cut()
    specialiser = specialisers("ss")
    aged_netlist = tmp_path / "aged.sp"
    kit_netlist = tmp_path / "kit.sp"
    aged.write_aged(cut, aged_netlist, SS_85.supply, specialiser, UNEQUAL_SHIFTS)
    written = aged.write_reference(cut, kit_netlist, SS_85.supply)
    assert written == {device.name: device.name for device in cut.devices}
    control, vectors = aged.reference_control(cut, UNEQUAL_SHIFTS, specialiser)
    decks = [path_deck("path_aged_cards", SS_85, aged_netlist),
             path_deck("path_kit_alter", SS_85, kit_netlist, control),
             path_deck("path_kit_fresh", SS_85, kit_netlist)]
    print(f"ngspice {SS_85.name}: small path with shifts {UNEQUAL_SHIFTS} on aged cards and on the kit "
          f"subcircuits with alter, and fresh on the kit subcircuits")
    cards, altered, fresh = sim.run_decks(decks, tmp_path / "work", None, jobs=2)
    altered = aged.check_applied(altered, vectors, UNEQUAL_SHIFTS)

    assert cards.keys() == altered.keys() == fresh.keys()
    for edge in cards:
        difference = cards[edge] / altered[edge] - 1
        print(f"  {edge}: {cards[edge] * 1e12:.4f} ps aged cards, {altered[edge] * 1e12:.4f} ps kit with alter "
              f"({difference * 100:+.4f} %), {fresh[edge] * 1e12:.4f} ps fresh")
        assert abs(difference) <= MECHANISM_TOLERANCE, edge
        assert altered[edge] > fresh[edge], edge


def test_alter_reaches_real_and_aliased_names(real_cut, specialisers, tmp_path):
    # One device of each PMOS geometry of the cut under its own name, one NMOS, and two names that ngspice
    # cannot address, all on the kit subcircuits at ss, where the kit gives pfet_01v8 a delvto
    specialiser = specialisers("ss")
    picked = {}
    for device in real_cut.devices:
        if specialiser.is_pmos(device.model):
            picked.setdefault(specialiser.geometry(device.model, device.params), device)
        elif device.model == NFET:
            picked.setdefault(NFET, device)
    devices = [biased(device.name, device.model, device.params) for device in picked.values()]
    devices += [biased("xa<3>/xp", PFET, {"w": "0.55", "l": "0.15"}),
                biased("xb[2].x$1/xp", PFET_LATCH, {"w": "0.14", "l": "0.15"})]
    cut = bias_cut(devices)
    pmos = [device.name for device in devices if specialiser.is_pmos(device.model)]
    assert len(pmos) == GEOMETRY_COUNT + 2 and any("/" in name for name in pmos)
    shifts = {name: -0.01 * (index + 1) for index, name in enumerate(pmos)}

    written = aged.write_reference(cut, tmp_path / "kit.sp", SS_85.supply)
    aliased = {name: alias for name, alias in written.items() if name != alias}
    print(f"  aliased: {aliased}")
    assert set(aliased) == {"xa<3>/xp", "xb[2].x$1/xp"}
    control, vectors = aged.reference_control(cut, shifts, specialiser)
    print(f"ngspice {SS_85.name}: alter of {len(vectors)} PMOS on the kit subcircuits, real and aliased names")
    measured = sim.run_deck(bias_deck("alter_names", SS_85, tmp_path / "kit.sp", control)[1], "alter_names",
                            tmp_path, None)
    aged.check_applied(measured, vectors, shifts)
    for vector, name in vectors.items():
        print(f"  {name}: applied {measured[vector] * 1e3:.3f} mV")


def test_applied_shift_that_differs_or_is_missing_fails():
    vectors = {"applied_shift_0": "xa/xp", "applied_shift_2": "xb/xp"}
    shifts = {"xa/xp": -0.1, "xb/xp": -0.2}
    assert aged.check_applied({"applied_shift_0": -0.1, "applied_shift_2": -0.2, "delay": 1e-10},
                              vectors, shifts) == {"delay": 1e-10}
    with pytest.raises(aged.AgedError, match="xb/xp got a delvto shift of -0.19"):
        aged.check_applied({"applied_shift_0": -0.1, "applied_shift_2": -0.19}, vectors, shifts)
    with pytest.raises(aged.AgedError, match="no applied shift printed for xb/xp"):
        aged.check_applied({"applied_shift_0": -0.1}, vectors, shifts)


# Writing the cut

def test_real_cut_carries_every_shift(real_cut, specialisers, tmp_path):
    specialiser = specialisers("tt")
    pmos = [device.name for device in real_cut.devices if specialiser.is_pmos(device.model)]
    shifts = {name: -0.001 * (index % 300) for index, name in enumerate(pmos)}
    netlist = tmp_path / "cut.sp"
    print(f"writing the aged cut with {len(pmos)} PMOS shifts")
    aged.write_aged(real_cut, netlist, TT_85.supply, specialiser, shifts)
    lines = [line for line in netlist.read_text().splitlines() if line.startswith("M")]
    assert len(lines) == len(real_cut.devices)
    aged.check_aged(netlist, real_cut, shifts, specialiser)


def test_zero_shift_is_written_as_a_term(specialisers, tmp_path):
    netlist = tmp_path / "fresh.sp"
    aged.write_aged(path_cut(), netlist, TT_85.supply, specialisers("tt"), {name: 0.0 for name in UNEQUAL_SHIFTS})
    lines = {line.split()[0][1:]: line for line in netlist.read_text().splitlines() if line.startswith("M")}
    assert " delvto=0 " in lines[CELL_PULL_UP]
    assert ")+(0)} " in lines[STAGE_PULL_UP] and ")+(0)} " in lines[DRIVER_PULL_UP]


def refused(specialisers, tmp_path, shifts: dict, message: str) -> None:
    netlist = tmp_path / "refused.sp"
    with pytest.raises(aged.AgedError, match=message) as caught:
        aged.write_aged(path_cut(), netlist, TT_85.supply, specialisers("tt"), shifts)
    print(f"  refused: {caught.value}")
    assert "\n" not in str(caught.value) and str(netlist) in str(caught.value)
    assert not netlist.exists()


def test_missing_pmos_is_refused(specialisers, tmp_path):
    shifts = dict(UNEQUAL_SHIFTS)
    del shifts[STAGE_PULL_UP]
    refused(specialisers, tmp_path, shifts, r"PMOS xstage#1/xp has no shift \(1 of 3")
    with pytest.raises(aged.AgedError, match="xstage#1/xp has no shift"):
        aged.reference_control(path_cut(), shifts, specialisers("tt"))


def test_positive_shift_is_refused(specialisers, tmp_path):
    refused(specialisers, tmp_path, {**UNEQUAL_SHIFTS, DRIVER_PULL_UP: 1e-9}, "xdriver/xp is \\+1e-09 V")
    aged.write_aged(path_cut(), tmp_path / "zero.sp", TT_85.supply, specialisers("tt"),
                    {**UNEQUAL_SHIFTS, DRIVER_PULL_UP: 0.0})


def test_nan_shift_is_refused(specialisers, tmp_path):
    refused(specialisers, tmp_path, {**UNEQUAL_SHIFTS, CELL_PULL_UP: math.nan}, "xcell/xp is nan V, not a finite")
    refused(specialisers, tmp_path, {**UNEQUAL_SHIFTS, CELL_PULL_UP: -math.inf}, "xcell/xp is -inf V")
    refused(specialisers, tmp_path, {**UNEQUAL_SHIFTS, CELL_PULL_UP: "-0.1"}, "xcell/xp is '-0.1', not a number")


def test_nmos_entry_is_refused(specialisers, tmp_path):
    refused(specialisers, tmp_path, {**UNEQUAL_SHIFTS, "xdriver/xn": -0.1}, "xdriver/xn, an NMOS")


def test_unknown_name_is_refused(specialisers, tmp_path):
    refused(specialisers, tmp_path, {**UNEQUAL_SHIFTS, "xnokit/xp": -0.1}, "xnokit/xp, which cut read_path lacks")


@pytest.mark.parametrize("device, before, after", [
    (STAGE_PULL_UP, "+(-0.07)}", "}"),
    (CELL_PULL_UP, " delvto=-0.13", ""),
    (DRIVER_PULL_UP, "+(-0.21)}", "+(-0.12)}"),
])
def test_readback_fails_on_a_changed_delvto_term(specialisers, tmp_path, device, before, after):
    cut = path_cut()
    specialiser = specialisers("tt")
    netlist = tmp_path / "aged.sp"
    aged.write_aged(cut, netlist, TT_85.supply, specialiser, UNEQUAL_SHIFTS)
    aged.check_aged(netlist, cut, UNEQUAL_SHIFTS, specialiser)

    # edit the one device's line
    lines = netlist.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"M{device} "))
    assert lines[index].count(before) == 1
    lines[index] = lines[index].replace(before, after)
    netlist.write_text("\n".join(lines) + "\n")
    with pytest.raises(aged.AgedError, match=device) as caught:
        aged.check_aged(netlist, cut, UNEQUAL_SHIFTS, specialiser)
    print(f"  {device} with {before!r} made {after!r}: {caught.value}")


def test_readback_of_a_missing_netlist_fails(specialisers, tmp_path):
    with pytest.raises(aged.AgedError, match="aged netlist is missing"):
        aged.check_aged(tmp_path / "absent.sp", path_cut(), UNEQUAL_SHIFTS, specialisers("tt"))
