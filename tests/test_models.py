# Device model tests

import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from thaw import models

CASES = Path(__file__).parent / "cases" / "models"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LATCH = "sky130_fd_pr__special_nfet_latch"
PFET_LATCH = "sky130_fd_pr__special_pfet_latch"
NFET_SPECIAL = "sky130_fd_pr__special_nfet_01v8"
DEVICE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s*(.*)$", re.IGNORECASE)
TOLERANCE = 1e-3


def simulate(folder: Path, name: str, deck: str) -> tuple[dict[str, float], float]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / f"{name}.sp").write_text(deck)

    # Run one thread in the run folder
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    elapsed = time.perf_counter() - start
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"error|could not|failed", output, re.IGNORECASE):
        raise AssertionError(f"ngspice failed on {folder / name}.sp:\n{output[-2000:]}")

    # Read every measure of the deck
    measured = {}
    for key in re.findall(r"^\.measure\s+tran\s+(\w+)", deck, re.IGNORECASE | re.MULTILINE):
        found = re.search(rf"^{key}\s*=\s*(\S+)", output, re.IGNORECASE | re.MULTILINE)
        if found is None:
            raise AssertionError(f"{name}: no value for .measure {key}")
        measured[key.lower()] = float(found.group(1))
    return measured, elapsed


def read_case(name: str) -> tuple[str, list[str]]:
    lines = (CASES / f"{name}.cir").read_text().splitlines()
    return lines[0], lines[1:]


def parse_device(line: str) -> tuple[str, tuple[str, ...], str, dict[str, str]] | None:
    match = DEVICE.match(line)
    if match is None:
        return None
    params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(7)))
    return match.group(1), match.group(2, 3, 4, 5), match.group(6), params


def kit_deck(name: str, header: list[str]) -> str:
    title, body = read_case(name)
    return "\n".join([title, *header, *body]) + "\n"


def specialised_deck(name: str, header: list[str], specialiser: models.Specialiser) -> str:
    title, body = read_case(name)
    found = [device for device in map(parse_device, body) if device]
    cards = specialiser.model_text([specialiser.geometry(model, params) for _, _, model, params in found])
    lines = []
    for line in body:
        device = parse_device(line)
        lines.append(specialiser.instance(*device) if device else line)
    return "\n".join([title, *header, cards, *lines]) + "\n"


def library_header(section: str) -> list[str]:
    return [f'.lib "{models.kit_root() / models.LIBRARY}" {section}']


def assert_close(label: str, reference: dict[str, float], other: dict[str, float]) -> None:
    assert reference.keys() == other.keys()
    for key in reference:
        print(f"  {label} {key}: {reference[key] * 1e12:.4f} ps against {other[key] * 1e12:.4f} ps")
        assert other[key] == pytest.approx(reference[key], rel=TOLERANCE), f"{label} {key}"


@pytest.fixture(scope="module")
def kit_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    results = {}

    def get(name: str, section: str) -> dict[str, float]:
        if (name, section) not in results:
            results[name, section], _ = simulate(folder, f"{name}_{section}",
                                                 kit_deck(name, models.section_lines(section)))
        return results[name, section]
    return get


# Section lines against the library statement

def test_section_lines_give_the_library_delays(tmp_path):
    through_library, library_time = simulate(tmp_path, "library", kit_deck("inverter", library_header("tt")))
    through_lines, lines_time = simulate(tmp_path, "lines", kit_deck("inverter", models.section_lines("tt")))
    print(f"load and run: .lib {library_time:.2f} s, section lines {lines_time:.2f} s")
    assert_close("tt", through_library, through_lines)


def test_section_lines_are_absolute_includes():
    lines = models.section_lines("ss")
    includes = [line for line in lines if line.startswith(".include")]
    assert includes, "section ss includes nothing"
    for line in includes:
        path = Path(line.split('"')[1])
        assert path.is_absolute() and path.is_file(), line
    assert any("parameters_fet_ss.spice" in line for line in includes)
    assert any(line.startswith(".param MC_MM_SWITCH") for line in lines)


# Specialised cards against the kit subcircuits

@pytest.mark.parametrize("section", ["tt", "ss", "ff"])
@pytest.mark.parametrize("name", ["inverter", "bitcell", "chain", "special_nfet"])
def test_specialised_cards_give_the_kit_delays(tmp_path, specialisers, kit_results, name, section):
    print(f"{name} at {section}")
    deck = specialised_deck(name, models.section_lines(section), specialisers(section))
    specialised, _ = simulate(tmp_path, f"{name}_{section}", deck)
    assert_close(section, kit_results(name, section), specialised)


@pytest.mark.parametrize("name", ["inverter", "bitcell"])
def test_cards_follow_the_library_section(tmp_path, specialisers, kit_results, name):
    print(f"{name}: tt cards after .lib ss")
    deck = specialised_deck(name, library_header("ss"), specialisers("tt"))
    specialised, _ = simulate(tmp_path, name, deck)
    assert_close("ss", kit_results(name, "ss"), specialised)


@pytest.mark.xfail(strict=True, reason="special_nfet_01v8 cards are corner files of their own, so tt cards "
                                       "keep tt numbers under .lib ss")
def test_special_nfet_cards_follow_the_library_section(tmp_path, specialisers, kit_results):
    deck = specialised_deck("special_nfet", library_header("ss"), specialisers("tt"))
    specialised, _ = simulate(tmp_path, "special_nfet", deck)
    assert_close("ss", kit_results("special_nfet", "ss"), specialised)


def test_section_specific_definitions(specialisers):
    specialiser = specialisers("tt")
    assert specialiser.section_specific(NFET_SPECIAL)
    for model in (PFET, NFET, NFET_LATCH, PFET_LATCH):
        print(f"  {model} is the same in every section")
        assert not specialiser.section_specific(model)


def test_threshold_shift_reaches_each_pmos_model(tmp_path, specialisers):
    specialiser = specialisers("tt")
    sizes = {PFET: {"W": "1.12", "L": "0.15"}, PFET_LATCH: {"W": "0.14", "L": "0.15"}}

    # Bias each PMOS at half supply, fresh and with 50 mV more threshold
    lines = []
    for index, (model, params) in enumerate(sizes.items()):
        for shift, label in ((0.0, "fresh"), (-0.05, "aged")):
            drain = f"d{index}{label}"
            lines.append(specialiser.instance(f"{index}{label}", (drain, "g", "vdd", "vdd"), model, params, shift))
            lines.append(f"v{drain} {drain} 0 0")
            lines.append(f".measure tran i{index}{label} find i(v{drain}) at=0.5n")
    cards = specialiser.model_text([specialiser.geometry(model, params) for model, params in sizes.items()])
    deck = "\n".join(["* PMOS threshold shift", *models.section_lines("tt"), cards, "vdd vdd 0 1.8",
                      "vg g 0 0.9", *lines, ".tran 10p 1n", ".end"]) + "\n"
    measured, _ = simulate(tmp_path, "shift", deck)

    for index, model in enumerate(sizes):
        fresh, aged = abs(measured[f"i{index}fresh"]), abs(measured[f"i{index}aged"])
        print(f"  {model}: {fresh * 1e6:.3f} uA fresh, {aged * 1e6:.3f} uA aged")
        assert aged < 0.9 * fresh


# Binning

def card_limits(text: str) -> list[tuple[str, dict[str, float]]]:
    cards = []
    for block in re.split(r"(?m)^(?=\.model )", text):
        if block.startswith(".model"):
            limits = {key.lower(): float(value)
                      for key, value in re.findall(r"\b([lw]m(?:in|ax))=(\S+)", block, re.IGNORECASE)}
            cards.append((block.split()[1], limits))
    return cards


def test_bin_holds_width_per_finger(specialisers):
    specialiser = specialisers("tt")
    text = specialiser.model_text([specialiser.geometry(PFET, {"W": "1.12", "L": "0.15", "nf": "2"})])
    cards = card_limits(text)
    assert len(cards) == 1
    limits = cards[0][1]
    assert limits["wmin"] <= 0.56e-6 <= limits["wmax"]
    assert not limits["wmin"] <= 1.12e-6 <= limits["wmax"]


def test_bin_edge_goes_to_the_upper_bin(specialisers):
    specialiser = specialisers("tt")
    for width, lower in (("1", 1e-6), ("0.9999", 0.55e-6), ("0.42", 0.42e-6), ("0.55", 0.55e-6),
                         ("0.5499", 0.42e-6)):
        cards = card_limits(specialiser.model_text([specialiser.geometry(NFET, {"W": width, "L": "0.15"})]))
        print(f"  nfet W={width}: {cards}")
        assert len(cards) == 1 and cards[0][1]["wmin"] == pytest.approx(lower, rel=1e-9)


def test_size_past_the_last_bin_fails(specialisers):
    specialiser = specialisers("tt")
    with pytest.raises(models.KitError, match="no bin"):
        specialiser.model_text([specialiser.geometry(NFET, {"W": "1010", "L": "0.15"})])
    cards = card_limits(specialiser.model_text([specialiser.geometry(NFET, {"W": "1009.99", "L": "0.15"})]))
    assert len(cards) == 1


def test_ngspice_bins_on_width_per_finger(tmp_path, specialisers):
    specialiser = specialisers("tt")
    fingers = {"W": "1.12", "L": "0.15", "nf": "2"}

    # Offer only the bin of the total width under the two-finger name
    whole = specialiser.model_text([specialiser.geometry(PFET, {"W": "1.12", "L": "0.15"})])
    name = specialiser.geometry(PFET, fingers).name
    whole = re.sub(r"(?m)^\.model \S+?(\.\d+) ", rf".model {name}\1 ", whole)
    title, body = read_case("inverter")
    lines = [specialiser.instance("p", ("out", "in", "vdd", "vdd"), PFET, fingers) if line.startswith("Xp")
             else line for line in body]
    deck = "\n".join([title, *models.section_lines("tt"), whole, *lines]) + "\n"
    with pytest.raises(AssertionError, match="could not find a valid modelname"):
        simulate(tmp_path, "whole_width_bin", deck)


# Instance lines

def test_pmos_lines_carry_the_shift(specialisers):
    specialiser = specialisers("tt")
    line = specialiser.instance("p1", ("d", "g", "s", "b"), PFET, {"W": "1.12", "L": "0.15", "m": "2"}, -0.05)
    print(" ", line)
    assert line.startswith("Mp1 d g s b thaw_pfet_01v8__w1p12_l0p15_nf1 ")
    assert "delvto={((sw_vth0_sky130_fd_pr__pfet_01v8+" in line
    assert line.endswith(")+(-0.05)} m=2")
    assert " nrd=0.125 " in line and " nf=1 " in line

    latch = specialiser.instance("p2", ("d", "g", "s", "b"), PFET_LATCH, {"W": "0.14", "L": "0.15"}, -0.05)
    assert latch.endswith(" delvto=-0.05 m=1")
    fresh = specialiser.instance("p3", ("d", "g", "s", "b"), PFET_LATCH, {"W": "0.14", "L": "0.15"})
    assert fresh.endswith(" delvto=0 m=1")


def test_nmos_lines_keep_the_kit_delvto(specialisers):
    specialiser = specialisers("tt")
    latch = specialiser.instance("n1", ("d", "g", "s", "b"), NFET_LATCH, {"W": "0.21", "L": "0.15"})
    assert "delvto" not in latch
    plain = specialiser.instance("n2", ("d", "g", "s", "b"), NFET, {"W": "0.74", "L": "0.15"})
    assert "delvto={(sw_vth0_sky130_fd_pr__nfet_01v8+" in plain
    with pytest.raises(ValueError, match="NMOS"):
        specialiser.instance("n3", ("d", "g", "s", "b"), NFET, {"W": "0.74", "L": "0.15"}, -0.05)


def test_polarity(specialisers):
    specialiser = specialisers("tt")
    assert specialiser.is_pmos(PFET) and specialiser.is_pmos(PFET_LATCH)
    assert not specialiser.is_pmos(NFET) and not specialiser.is_pmos(NFET_LATCH)


# Refused inputs

def test_unknown_section_fails():
    with pytest.raises(ValueError, match="nokit"):
        models.section_lines("nokit")
    with pytest.raises(ValueError, match="nokit"):
        models.Specialiser("nokit")


def test_unknown_model_fails(specialisers):
    specialiser = specialisers("tt")
    with pytest.raises(ValueError, match="nokit_fet"):
        specialiser.geometry("sky130_fd_pr__nokit_fet", {"W": "1", "L": "0.15"})
    with pytest.raises(ValueError, match="nokit_fet"):
        specialiser.is_pmos("sky130_fd_pr__nokit_fet")


def test_garbled_instance_fails(specialisers):
    specialiser = specialisers("tt")
    bad = [
        (PFET, {"L": "0.15"}, "no w"),
        (PFET, {"W": "1.1.2", "L": "0.15"}, "not a number"),
        (PFET, {"W": "{wp}", "L": "0.15"}, "not a number"),
        (PFET, {"W": "1.12", "L": "0.15", "nf": "1.5"}, "fractional"),
        (PFET, {"W": "1.12", "L": "0.15", "nf": "0"}, "zero"),
        (PFET, {"W": "1.12", "L": "0.15", "widht": "2"}, "no parameter widht"),
        (PFET, {"W": "1.12", "L": "0.15", "swx_nrds": "2000"}, "must not set"),
        (PFET_LATCH, {"W": "0.14", "L": "0.15", "nf": "2"}, "no parameter nf"),
    ]
    for model, params, message in bad:
        with pytest.raises(ValueError, match=message):
            specialiser.instance("x", ("d", "g", "s", "b"), model, params)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(models.KitError, match="PDK_ROOT is not set"):
        models.section_lines("tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(models.KitError, match="no sky130A kit"):
        models.Specialiser("tt")


def write_kit(root: Path, library: str, files: dict[str, str]) -> None:
    combined = root / "sky130A" / models.LIBRARY.parent
    combined.mkdir(parents=True)
    (combined / models.LIBRARY.name).write_text(library)
    for name, text in files.items():
        (combined / name).write_text(text)


def test_garbled_kit_fails(monkeypatch, tmp_path):
    cases = {
        "no section": (".lib ff\n.endl ff\n", {}, "no single"),
        "missing include": (".lib tt\n.include absent.spice\n.endl tt\n", {}, "missing"),
        "open subcircuit": (".lib tt\n.include fets.spice\n.endl tt\n",
                            {"fets.spice": ".subckt nokit_fet d g s b\nM1 d g s b nch l=1 w=1\n"},
                            "unterminated"),
    }
    for label, (library, files, message) in cases.items():
        print(f"  {label}")
        root = tmp_path / label.replace(" ", "_")
        write_kit(root, library, files)
        monkeypatch.setenv("PDK_ROOT", str(root))
        with pytest.raises(models.KitError, match=message):
            models.Specialiser("tt")


def test_subcircuit_that_is_no_plain_mosfet_fails(monkeypatch, tmp_path):
    fets = (".subckt nokit_pair d g s b\n.param l=1 w=1\n"
            "M1 d g x b nch l={l} w={w}\nM2 x g s b nch l={l} w={w}\n"
            ".model nch.1 nmos lmin=0 lmax=1 wmin=0 wmax=1\n.ends\n")
    write_kit(tmp_path, ".lib tt\n.include fets.spice\n.endl tt\n", {"fets.spice": fets})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(models.KitError, match="more than one MOSFET"):
        models.Specialiser("tt").geometry("nokit_pair", {"w": "1", "l": "1"})
