# PMOS threshold deck

from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from thaw import models, sim
from thaw.decks import render

# 100 nA per square is the customary constant-current criterion. For pfet_01v8 w=0.55 l=0.15 at
# tt 25 C it lands 33 mV above the vth that ngspice's BSIM4 reports at that bias.
CRITERION_A = 100e-9
DRAIN_V = 0.05
STEP_V = 1e-3
MICRON = 1e-6
CSV_COLUMNS = ("model", "kit_model", "w_um", "l_um", "nf", "vth_v")


@dataclass(frozen=True)
class Threshold:
    model: str
    kit_model: str
    w_um: float
    l_um: float
    nf: int
    vth_v: float


def criterion_current(geometry: models.Geometry) -> float:
    """Drain current magnitude that defines V_TH, in A."""
    # The kit's pfet subcircuits pass w and nf straight to the BSIM model, which splits w over the
    # fingers, so w is the total width. special_pfet_latch takes no nf at all.
    return CRITERION_A * geometry.w / geometry.l


def pmos_geometries(devices, specialiser: models.Specialiser) -> list[models.Geometry]:
    """Distinct geometries of the devices whose kit model is a pfet, in a fixed order."""
    found = set()
    for device in devices:
        if "pfet" not in device.model.lower():
            continue
        if not specialiser.is_pmos(device.model):
            raise ValueError(f"{device.name}: {device.model} is named a pfet but its kit cards are not pmos")
        found.add(specialiser.geometry(device.model, device.params))
    return sorted(found, key=lambda geometry: (geometry.model, geometry.w, geometry.l, geometry.nf, geometry.mult))


def geometry_params(geometry: models.Geometry, specialiser: models.Specialiser) -> dict[str, str]:
    # Give the instance w, l and nf alone and leave the rest at the kit's defaults, so every device
    # on one card measures the same.
    params = {"w": repr(geometry.w), "l": repr(geometry.l)}
    if geometry.nf != 1:
        params["nf"] = str(geometry.nf)
    if geometry.mult != 1:
        params["mult"] = repr(geometry.mult)
    if specialiser.geometry(geometry.model, params) != geometry:
        raise ValueError(f"the instance parameters {params} do not give {geometry.name} in {specialiser.section}")
    return params


def threshold_deck(geometries: list[models.Geometry], corner, model_lines: list[str],
                   specialiser: models.Specialiser,
                   shifts: dict[models.Geometry, float] | None = None) -> tuple[str, dict[str, models.Geometry]]:
    """Deck that sweeps the gate of every geometry at once; returns the text and measure name -> geometry.

    shifts gives a geometry's delvto shift in V, written as write_specialised writes an aged PMOS.
    """
    shifts = shifts or {}
    if not geometries:
        raise ValueError(f"threshold deck at {corner.name}: no geometry to measure")
    if len(set(geometries)) != len(geometries):
        raise ValueError(f"threshold deck at {corner.name}: a geometry is listed twice")
    if not math.isclose(specialiser.scale, MICRON, rel_tol=1e-9):
        raise ValueError(f"section {specialiser.section} scales lengths by {specialiser.scale:g}, not by 1u")
    if corner.supply <= DRAIN_V:
        raise ValueError(f"supply {corner.supply:g} V at {corner.name} is no higher than the {DRAIN_V:g} V drain bias")
    strays = [geometry.name for geometry in shifts if geometry not in geometries]
    if strays:
        raise ValueError(f"threshold deck at {corner.name}: a shift for {strays[0]}, which the deck does not measure")

    # place each geometry on its own drain
    names = {}
    devices = []
    for index, geometry in enumerate(geometries):
        if not specialiser.is_pmos(geometry.model):
            raise ValueError(f"{geometry.name} is not a PMOS")
        measure = f"vth_{index}"
        names[measure] = geometry
        nodes = (f"drain{index}", "gate", "vdd", "vdd")
        params = geometry_params(geometry, specialiser)
        devices.append({
            "index": index,
            "measure": measure,
            "instance": specialiser.instance(f"p{index}", nodes, geometry.model, params, shifts.get(geometry, 0.0)),
            "current": f"{criterion_current(geometry):.6e}",
        })

    text = render(
        "threshold.sp.j2",
        corner=corner.name,
        model_lines=model_lines,
        temperature=f"{corner.temperature:g}",
        model_text=specialiser.model_text(geometries),
        supply=f"{corner.supply:.6g}",
        drain=f"{corner.supply - DRAIN_V:.6g}",
        step=f"{STEP_V:g}",
        devices=devices,
    )
    return text, names


def read_thresholds(measured: dict[str, float], names: dict[str, models.Geometry], supply: float) -> list[Threshold]:
    """Thresholds from the deck's measures; every geometry must have one between 0 and the supply."""
    if not names:
        raise ValueError("threshold: no geometry to read")
    results = []
    for measure, geometry in names.items():
        if measure not in measured:
            raise ValueError(f"threshold: no value for {geometry.name} ({measure})")
        value = measured[measure]
        if not (math.isfinite(value) and 0 < value < supply):
            raise ValueError(f"threshold: {geometry.name} gives {value!r} V, outside 0 to the {supply:g} V supply")
        results.append(Threshold(geometry.name, geometry.model, geometry.w, geometry.l, geometry.nf, value))
    return sorted(results, key=lambda result: (result.kit_model, result.w_um, result.l_um, result.nf, result.model))


def measure_thresholds(cut, corner, workdir: Path, cache_dir: Path | None = None) -> list[Threshold]:
    """V_TH of every distinct PMOS geometry of the cut at the corner, from one deck."""
    specialiser = models.Specialiser(corner.process)
    geometries = pmos_geometries(cut.devices, specialiser)
    if not geometries:
        raise ValueError(f"threshold: the cut has no PMOS device to measure at {corner.name}")

    text, names = threshold_deck(geometries, corner, models.section_lines(corner.process), specialiser)
    measured = sim.run_deck(text, f"threshold_{corner.name}", workdir, cache_dir)
    return read_thresholds(measured, names, corner.supply)


def write_csv(results: list[Threshold], path: Path) -> Path:
    if not results:
        raise ValueError(f"{path}: no threshold to write")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by thaw, thaw.decks.threshold.write_csv: constant-current V_TH at "
                     f"{CRITERION_A * 1e9:g} nA x W/L, |V_DS| = {DRAIN_V * 1e3:g} mV\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(CSV_COLUMNS)
        for result in results:
            writer.writerow([result.model, result.kit_model, f"{result.w_um:g}", f"{result.l_um:g}", result.nf,
                             f"{result.vth_v:.6g}"])
    return path
