# Aged netlists

from __future__ import annotations

import csv
import dataclasses
import math
import numbers
import re
import time
from pathlib import Path

from thaw import ageing, models, profile, stress
from thaw.netlist.cut import Cut, write_kit_form, write_specialised
from thaw.pending import caveats

# Instance names that ngspice's control language addresses as written. Other names are aliased in the
# reference netlist. In ngspice 45 alter takes '<' and '>' as redirections, and with '<' it changes
# nothing and reports no error, while '[', '$', '&' and '"' break the vector name.
ADDRESSABLE = re.compile(r"^[a-z0-9_/#]+$")
ALIAS = "aged_alias_"
KIT_VALUE = "kit_delvto_"
APPLIED = "applied_shift_"
# Printed digits of the applied shifts, which are compared exactly but for rounding
PRINT_DIGITS = 12
APPLIED_TOLERANCE_V = 1e-9

DELVTO = re.compile(r"\bdelvto=(\{[^{}]*\}|\S+)", re.IGNORECASE)
SUMMED = re.compile(r"^\{\((.+)\)\+\(([^()]+)\)\}$")


class AgedError(ValueError):
    pass


def check_shifts(cut: Cut, shifts: dict[str, float], specialiser: models.Specialiser, where) -> dict[str, float]:
    """The shift of every PMOS of the cut as a float; refuses a missing, stray or wrong-signed entry."""
    devices = {device.name: device for device in cut.devices}
    pmos = [device.name for device in cut.devices if specialiser.is_pmos(device.model)]

    # check each entry
    checked = {}
    for name in sorted(shifts):
        value = shifts[name]
        if name not in devices:
            raise AgedError(f"{where}: shift for {name}, which cut {cut.cell} lacks")
        if not specialiser.is_pmos(devices[name].model):
            raise AgedError(f"{where}: shift for {name}, an NMOS ({devices[name].model}) that takes none")
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise AgedError(f"{where}: shift of {name} is {value!r}, not a number")
        if not math.isfinite(value):
            raise AgedError(f"{where}: shift of {name} is {value!r} V, not a finite number")
        if value > 0:
            raise AgedError(f"{where}: shift of {name} is +{value:g} V, but NBTI only makes a PMOS threshold "
                            f"more negative, so a positive delvto shift is a sign error")
        checked[name] = float(value)

    # require an entry for every PMOS
    missing = [name for name in pmos if name not in checked]
    if missing:
        raise AgedError(f"{where}: PMOS {missing[0]} has no shift ({len(missing)} of {len(pmos)} PMOS have none)")
    return checked


def write_aged(cut: Cut, path: Path, supply: float, specialiser: models.Specialiser, shifts: dict[str, float],
               nodesets: dict[str, float] | None = None, notes: tuple[str, ...] = ()) -> None:
    """Write the cut on geometry-specialised models with every PMOS's delvto shifted."""
    path = Path(path)
    checked = check_shifts(cut, shifts, specialiser, path)
    write_specialised(cut, path, supply, specialiser, shifts=checked, nodesets=nodesets, notes=notes)

    # Remove a netlist that fails its read-back, so no deck includes it
    try:
        check_aged(path, cut, checked, specialiser)
    except AgedError:
        path.unlink()
        raise


def check_aged(path: Path, cut: Cut, shifts: dict[str, float], specialiser: models.Specialiser) -> None:
    """Read an aged netlist back: every PMOS line must carry delvto with the kit's term and its shift."""
    path = Path(path)
    if not path.is_file():
        raise AgedError(f"{path}: aged netlist is missing")

    # index the MOSFET lines by instance name
    kit_terms = {}
    lines = {}
    for line in path.read_text().splitlines():
        if line[:1] in ("M", "m"):
            lines[line.split()[0][1:].lower()] = line

    for device in cut.devices:
        if not specialiser.is_pmos(device.model):
            continue
        name = device.name.lower()
        if name not in lines:
            raise AgedError(f"{path}: PMOS {device.name} has no MOSFET line")
        found = DELVTO.findall(lines[name])
        if len(found) != 1:
            raise AgedError(f"{path}: PMOS {device.name} carries {len(found)} delvto terms, not one")

        # split the kit's expression from the shift
        term = found[0]
        summed = SUMMED.match(term)
        if device.model not in kit_terms:
            kit_terms[device.model] = kit_mosfet(specialiser, device.model)[1]
        kit_term = kit_terms[device.model]
        if kit_term and summed is None:
            raise AgedError(f"{path}: delvto of {device.name} is {term}, without the kit's expression plus a shift")
        if not kit_term and summed is not None:
            raise AgedError(f"{path}: delvto of {device.name} is {term}, but {device.model} has no kit delvto")
        written = summed.group(2) if summed else term
        try:
            value = float(written)
        except ValueError:
            raise AgedError(f"{path}: delvto shift of {device.name} is {written!r}, not a number") from None
        expected = shifts.get(device.name)
        if expected is None or value != expected:
            raise AgedError(f"{path}: delvto shift of {device.name} is {written}, expected {expected!r}")


def kit_mosfet(specialiser: models.Specialiser, model: str) -> tuple[str, bool]:
    """Name of the MOSFET inside the kit's subcircuit, and whether the kit gives it a delvto."""
    found = specialiser.definitions.get(model.lower())
    if not found:
        raise AgedError(f"no kit subcircuit {model} in section {specialiser.section}")
    mosfets = [line for line in found[0][1].split("\n")[1:] if line[:1] in ("M", "m")]
    if len(mosfets) != 1:
        raise AgedError(f"kit subcircuit {model} in {found[0][0]} holds {len(mosfets)} MOSFETs, not one")
    keys = {key.lower() for key, _ in models.ASSIGNMENT.findall(mosfets[0])}
    return mosfets[0].split()[0].lower(), "delvto" in keys


# Shifts of the aged points

def point_shifts(mission: profile.Profile, cut: Cut, points: list[profile.Point], duty_files: dict[str, Path],
                 thresholds: dict[str, list], build: Path) -> dict[str, dict[str, dict[str, float]]]:
    """The delvto shift of every PMOS of each aged point's netlists, from its recorded duty and its model's V_TH.

    Every point has the netlist with each sense device at the larger of its two duties. Where the stored
    fraction and its complement age the sense devices differently, the point also has one netlist for each."""
    pmos = {}
    for point in points:
        specialiser = models.specialiser(point.corner.process)
        pmos[point.corner.name] = {device.name for device in cut.devices if specialiser.is_pmos(device.model)}

    # read each netlist's duties and shift every distinct model and duty of a corner in one pass
    duties = {(point.name, variant): stress.read_csv(duty_files[point.corner.name], pmos[point.corner.name],
                                                     point.duty_zero, variant)
              for point in points for variant in (stress.LARGER,) + stress.ORIENTATIONS}
    requests: dict[str, set[tuple[str, float]]] = {}
    for point in points:
        for variant in (stress.LARGER,) + stress.ORIENTATIONS:
            requests.setdefault(point.corner.name, set()).update(
                (geometry, stress.round_up(duty)) for geometry, duty in duties[(point.name, variant)].values())
    started = time.monotonic()
    table = ageing.age_duties(mission, thresholds, requests, progress=lambda line: print(f"thaw: {line}"))
    print(f"thaw: shifts of {sum(len(found) for found in requests.values())} model and duty pairs in "
          f"{time.monotonic() - started:.1f} s")

    found = {}
    for point in points:
        column = mission.mission_years.index(point.years)
        variants = {
            variant: {name: -table[(point.corner.name, geometry, stress.round_up(duty))].shifts_v[column]
                      for name, (geometry, duty) in duties[(point.name, variant)].items()}
            for variant in (stress.LARGER,) + stress.ORIENTATIONS
        }
        if all(variants[variant] == variants[stress.LARGER] for variant in stress.ORIENTATIONS):
            variants = {stress.LARGER: variants[stress.LARGER]}
        found[point.name] = variants
        write_point_report(point, duty_files[point.corner.name], variants, build, caveats(mission))
    return found


def write_point_report(point: profile.Point, duty_file: Path, variants: dict[str, dict[str, float]],
                       build: Path, notes: list[str] = ()) -> Path:
    """Duty and shift of each PMOS group at one aged point, and of the sense devices in each netlist."""
    lines = [line for line in duty_file.read_text().splitlines() if line and not line.startswith("#")]
    columns = stress.duty_columns(point.duty_zero)
    rows: dict[tuple[str, str], dict] = {}
    senses: dict[tuple[str, str], dict] = {}
    for row in csv.DictReader(lines):
        entry = rows.setdefault((row["group"], row["rule"]), {"count": 0, "duty": [], "shift": []})
        entry["count"] += 1
        entry["duty"].append(float(row[columns[stress.LARGER]]))
        entry["shift"].append(-variants[stress.LARGER][row["instance"]] * 1e3)
        if row["rule"] == "sense":
            for variant, shifts in variants.items():
                sense = senses.setdefault((variant, row["group"]), {"count": 0, "duty": [], "shift": []})
                sense["count"] += 1
                sense["duty"].append(float(row[columns[variant]]))
                sense["shift"].append(-shifts[row["instance"]] * 1e3)

    def line(label: str, rule: str, entry: dict) -> str:
        return (f"{label:18s} {rule:8s} {entry['count']:5d} {min(entry['duty']):8.3f}-{max(entry['duty']):<9.3f}"
                f" {min(entry['shift']):7.1f}-{max(entry['shift']):<7.1f}")

    text = [f"PMOS shifts at {point.name}: {point.years:g} years storing '0' {point.duty_zero * 100:g} % of the "
            f"time at {point.corner.name}", "",
            f"{'group':18s} {'rule':8s} {'PMOS':>5s} {'duty of the shift':>18s} {'shift (mV)':>16s}"]
    text += [line(group, rule, entry) for (group, rule), entry in rows.items()]
    text += ["", f"{'sense devices':18s} {'netlist':8s}"]
    text += [line(group, variant, entry) for (variant, group), entry in senses.items()]
    if len(variants) == 1:
        text.append(f"The sense devices age alike at '0' stored {point.duty_zero * 100:g} % of the time and at its "
                    "complement, so the point has one netlist.")
    text += ["", *notes] if notes else []
    path = build / "report" / f"shifts_{point.name}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return path


# Reference on the kit's subcircuits

def aliases(cut: Cut) -> dict[str, str]:
    """Instance name that the reference netlist writes for each device."""
    names = {device.name for device in cut.devices}
    written = {}
    for index, device in enumerate(cut.devices):
        if ADDRESSABLE.match(device.name):
            written[device.name] = device.name
            continue
        alias = f"{ALIAS}{index}"
        if alias in names:
            raise AgedError(f"cut {cut.cell}: alias {alias} for {device.name} is the name of another device")
        written[device.name] = alias
    return written


def write_reference(cut: Cut, path: Path, supply: float) -> dict[str, str]:
    """Write the cut on the kit's own subcircuits, aliasing names that ngspice cannot address."""
    written = aliases(cut)
    renamed = [dataclasses.replace(device, name=written[device.name]) for device in cut.devices]
    write_kit_form(dataclasses.replace(cut, devices=renamed), path, supply)
    return written


def reference_control(cut: Cut, shifts: dict[str, float], specialiser: models.Specialiser,
                      instance: str = "xmacro") -> tuple[list[str], dict[str, str]]:
    """The .control block that sets each PMOS's delvto to the kit's value plus its shift.

    Returns the lines and, for each printed applied-shift vector, the device it belongs to.
    """
    checked = check_shifts(cut, shifts, specialiser, f"control block for {cut.cell}")
    written = aliases(cut)
    lines = [".control", f"set numdgt={PRINT_DIGITS}"]
    vectors = {}
    inner_names = {}
    for index, device in enumerate(cut.devices):
        if device.name not in checked:
            continue
        if device.model not in inner_names:
            inner_names[device.model] = kit_mosfet(specialiser, device.model)[0]
        inner = inner_names[device.model]
        address = f"m.{instance}.x{written[device.name]}.{inner}".lower()

        # The vector of a name holding '/' is read only inside double quotes, which alter does not accept.
        lines.append(f"* {device.name}")
        lines.append(f'let {KIT_VALUE}{index} = "@{address}[delvto]"')
        lines.append(f"alter @{address}[delvto] = {KIT_VALUE}{index} + ({checked[device.name]!r})")
        lines.append(f'let {APPLIED}{index} = "@{address}[delvto]" - {KIT_VALUE}{index}')
        lines.append(f"print {APPLIED}{index}")
        vectors[f"{APPLIED}{index}"] = device.name
    # ngspice -b runs the deck's own analysis once the block ends, so a run here would simulate twice
    lines.append(".endc")
    return lines, vectors


def check_applied(measured: dict[str, float], vectors: dict[str, str], shifts: dict[str, float]) -> dict[str, float]:
    """Confirm that ngspice applied every shift; returns the other measures."""
    for vector, name in vectors.items():
        if vector not in measured:
            raise AgedError(f"reference run: no applied shift printed for {name} ({vector})")
        if abs(measured[vector] - shifts[name]) > APPLIED_TOLERANCE_V:
            raise AgedError(f"reference run: {name} got a delvto shift of {measured[vector]!r} V, "
                            f"not {shifts[name]!r} V")
    return {key: value for key, value in measured.items() if key not in vectors}
