# Kit device models

from __future__ import annotations

import ast
import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

SECTIONS = ("tt", "ss", "ff", "sf", "fs")
LIBRARY = Path("libs.tech/combined/sky130.lib.spice")
PREFIX = "sky130_fd_pr__"

INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))""", re.IGNORECASE)
ASSIGNMENT = re.compile(r"""([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|"[^"]*"|'[^']*'|[^\s=]+)""")
TOKEN = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[A-Za-z_]*|[A-Za-z_]\w*|\*\*|\S")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)$")
SUFFIXES = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "exp": math.exp, "log": math.log, "ln": math.log,
             "min": min, "max": max, "pow": math.pow}


class KitError(RuntimeError):
    pass


def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    root = Path(pdk_root) / "sky130A"
    if not (root / LIBRARY).is_file():
        raise KitError(f"no sky130A kit under $PDK_ROOT: {root / LIBRARY} is missing")
    return root


def section_lines(section: str) -> list[str]:
    if section not in SECTIONS:
        raise ValueError(f"unknown kit section {section!r}, expected one of {', '.join(SECTIONS)}")
    library = kit_root() / LIBRARY
    lines = library.read_text().splitlines()

    # Find the section
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".lib", section]]
    ends = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".endl", section]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise KitError(f"{library} has no single '.lib {section}' ... '.endl {section}' block")

    # Rewrite the includes
    result = []
    for line in lines[starts[0] + 1:ends[0]]:
        target = _include_target(line)
        if target is not None:
            path = library.parent / target
            if not path.is_file():
                raise KitError(f"section {section} of {library} includes {path}, which is missing")
            line = f'.include "{path}"'
        elif line.lstrip().lower().startswith(".lib"):
            raise KitError(f"section {section} of {library} holds a nested .lib line: {line}")
        result.append(line)
    return result


@dataclass(frozen=True)
class Geometry:
    model: str
    w: float
    l: float
    nf: int = 1
    mult: float = 1.0

    @property
    def name(self) -> str:
        tag = f"w{_tag(self.w)}_l{_tag(self.l)}_nf{self.nf}"
        if self.mult != 1:
            tag += f"_mult{_tag(self.mult)}"
        return f"thaw_{self.model.removeprefix(PREFIX)}__{tag}"


@dataclass
class _Card:
    name: str
    kind: str
    params: list[tuple[str, str]]


@dataclass
class _Subckt:
    name: str
    path: Path
    text: str
    defaults: list[tuple[str, str]]
    device: list[tuple[str, str]]
    reference: str
    cards: list[_Card]
    read: set[str]


class Specialiser:
    def __init__(self, section: str):
        self.section = section
        self.lines = section_lines(section)
        self.scale = 1.0
        self.definitions: dict[str, list[tuple[Path, str]]] = {}
        self.parsed: dict[str, _Subckt] = {}
        self.others: dict[str, Specialiser] = {}
        self.devices: dict[tuple, str] = {}

        # Collect the subcircuits of every loaded file
        for line in self.lines:
            target = _include_target(line)
            if target is not None:
                self._scan(Path(target), [])

    def _scan(self, path: Path, chain: list[Path]) -> None:
        if path in chain:
            raise KitError(f"include loop through {path}")
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise KitError(f"cannot read kit file {path}: {error}") from error
        lines = _logical_lines(text)
        inside = None
        for line in lines:
            head = line.split()[0].lower()
            if head in (".include", ".inc"):
                self._scan(path.parent / _include_target(line), chain + [path])
            elif head in (".option", ".options"):
                for key, value in ASSIGNMENT.findall(line):
                    if key.lower() == "scale":
                        self.scale = _number(value)
            elif head == ".subckt":
                if inside is not None:
                    raise KitError(f"nested .subckt in {path}: {line}")
                inside = [line]
            elif head == ".ends":
                if inside is None:
                    raise KitError(f".ends without .subckt in {path}")
                name = inside[0].split()[1].lower()
                self.definitions.setdefault(name, []).append((path, "\n".join(inside)))
                inside = None
            elif inside is not None:
                inside.append(line)
        if inside is not None:
            raise KitError(f"unterminated .subckt in {path}: {inside[0]}")

    def _subckt(self, model: str) -> _Subckt:
        name = model.lower()
        if name in self.parsed:
            return self.parsed[name]
        found = self.definitions.get(name)
        if not found:
            raise ValueError(f"no kit subcircuit {model!r} in section {self.section}")
        if len({text for _, text in found}) > 1:
            places = ", ".join(str(path) for path, _ in found)
            raise KitError(f"{model} is defined differently in {places}")
        path, text = found[0]
        subckt = _parse_subckt(name, path, text)
        self.parsed[name] = subckt
        return subckt

    def is_pmos(self, model: str) -> bool:
        return self._subckt(model).cards[0].kind == "pmos"

    def section_specific(self, model: str) -> bool:
        """True when another section of the library loads a different definition of model."""
        own = self._subckt(model)
        for section in SECTIONS:
            if section == self.section:
                continue
            if section not in self.others:
                self.others[section] = Specialiser(section)
            other = self.others[section]._subckt(model)
            if other.path.resolve() != own.path.resolve() or other.text != own.text:
                return True
        return False

    def geometry(self, model: str, params: dict[str, str]) -> Geometry:
        subckt = self._subckt(model)
        given = _instance_params(subckt, params)
        for key in ("w", "l"):
            if key not in given:
                raise ValueError(f"{model} instance has no {key}: {params}")
        local = dict(subckt.defaults)
        nf = _number(given["nf"]) if "nf" in given else _number(local["nf"]) if "nf" in local else 1.0
        if nf != int(nf) or nf < 1:
            raise ValueError(f"{model} instance has a fractional or zero nf: {params}")
        mult = _number(given["mult"]) if "mult" in given else _number(local.get("mult", "1"))
        return Geometry(subckt.name, _number(given["w"]), _number(given["l"]), int(nf), mult)

    def model_text(self, geometries) -> str:
        blocks = []
        for geometry in dict.fromkeys(geometries):
            subckt = self._subckt(geometry.model)
            values = _resolve(subckt, _geometry_params(subckt, geometry))

            # Pick the bin that holds the geometry
            bins = [card for card in subckt.cards if card.name == subckt.reference]
            if not bins:
                bins = [card for card in subckt.cards if self._holds(card, values, geometry)]
            size = f"w={_format(geometry.w)} l={_format(geometry.l)} nf={geometry.nf}"
            if not bins:
                raise KitError(f"no bin of {subckt.name} holds {size}")
            if len(bins) > 1:
                raise KitError(f"bins {', '.join(card.name for card in bins)} of {subckt.name} overlap at {size}")

            # Write the cards
            lines = [f"* {subckt.name} w={_format(geometry.w)} l={_format(geometry.l)} nf={geometry.nf}"
                     f" mult={_format(geometry.mult)} section {self.section}"]
            for card in bins:
                name = geometry.name + card.name[len(subckt.reference):]
                lines.append(f".model {name} {card.kind}")
                items = [f"{key}={_card_value(value, values)}" for key, value in card.params]
                for start in range(0, len(items), 4):
                    lines.append("+ " + " ".join(items[start:start + 4]))
            blocks.append("\n".join(lines))
        return "\n\n".join(blocks) + "\n"

    def _holds(self, card: _Card, values: dict, geometry: Geometry) -> bool:
        limits = {}
        for key, value in card.params:
            if key.lower() in ("lmin", "lmax", "wmin", "wmax"):
                limits[key.lower()] = _fold(_substitute(_strip_braces(value), values))
        if len(limits) != 4:
            return False
        if any(limit is None for limit in limits.values()):
            raise KitError(f"{card.name} has a bin limit that is not a number")

        # Compare as ngspice does when it prunes a subcircuit's bins in HSPICE mode: single precision,
        # w per finger, lower limit inclusive and upper limit exclusive, with no tolerance. Its binning of
        # top-level cards takes both limits with 1 nm of slack and the last card first, so at a bin edge it
        # would pick the other bin, and only the kept bin is written.
        single = {key: numpy.float32(limit) for key, limit in limits.items()}
        scale = numpy.float32(self.scale)
        length = scale * numpy.float32(geometry.l)
        width = scale * numpy.float32(geometry.w) / numpy.float32(geometry.nf)
        return bool(single["lmin"] <= length < single["lmax"] and single["wmin"] <= width < single["wmax"])

    def instance(self, name: str, nodes: tuple[str, str, str, str], model: str, params: dict[str, str],
                 delvto_shift: float = 0.0) -> str:
        if len(nodes) != 4:
            raise ValueError(f"{name} needs four nodes, got {nodes}")
        key = (model.lower(), tuple(sorted((key.lower(), str(value)) for key, value in params.items())),
               delvto_shift)
        if key not in self.devices:
            self.devices[key] = self._device(name, model, params, delvto_shift)
        return f"M{name} {' '.join(nodes)} {self.devices[key]}"

    def _device(self, name: str, model: str, params: dict[str, str], delvto_shift: float) -> str:
        subckt = self._subckt(model)
        geometry = self.geometry(model, params)
        given = _instance_params(subckt, params)
        values = _resolve(subckt, given)
        pmos = self.is_pmos(model)
        if delvto_shift and not pmos:
            raise ValueError(f"{name} is an NMOS ({model}); only a PMOS takes a threshold shift")

        # Copy the kit's device parameters
        terms = []
        kit_delvto = None
        for key, value in subckt.device:
            text = _card_value(value, values)
            if key.lower() == "delvto":
                kit_delvto = text
                continue
            terms.append(f"{key}={text}")

        # Add the threshold shift
        if pmos and kit_delvto is not None:
            terms.append(f"delvto={{({_strip_braces(kit_delvto)})+({_format(delvto_shift)})}}")
        elif pmos:
            terms.append(f"delvto={_format(delvto_shift)}")
        elif kit_delvto is not None:
            terms.append(f"delvto={kit_delvto}")

        multiplier = _number(given["m"]) if "m" in given else 1.0
        terms.append(f"m={_format(multiplier)}")
        return f"{geometry.name} {' '.join(terms)}"


def _include_target(line: str) -> str | None:
    match = INCLUDE.match(line)
    if match is None:
        return None
    return next(group for group in match.groups() if group is not None)


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s[$;]", stripped, maxsplit=1)[0]
        if stripped.startswith("+"):
            if not lines:
                raise KitError(f"continuation line with nothing to continue: {raw}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _parse_subckt(name: str, path: Path, text: str) -> _Subckt:
    lines = text.split("\n")
    header = lines[0]
    defaults = ASSIGNMENT.findall(header)
    device = None
    reference = None
    cards: list[_Card] = []
    for line in lines[1:]:
        head = line.split()[0].lower()
        if head == ".param":
            defaults += ASSIGNMENT.findall(line)
        elif head == ".model":
            words = line.split()
            cards.append(_Card(words[1].lower(), words[2].lower(), ASSIGNMENT.findall(line)))
        elif head[0] == "m":
            if device is not None:
                raise KitError(f"{name} in {path} holds more than one MOSFET")
            start = ASSIGNMENT.search(line)
            words = line[:start.start() if start else len(line)].split()
            if len(words) != 6:
                raise KitError(f"cannot read the MOSFET line of {name} in {path}: {line}")
            reference = words[5].lower()
            device = ASSIGNMENT.findall(line)
        else:
            raise KitError(f"{name} in {path} is not a plain MOSFET subcircuit: {line}")
    if device is None or not cards:
        raise KitError(f"{name} in {path} has no MOSFET or no model card")
    cards = [card for card in cards if card.name == reference or _bin_of(card.name, reference)]
    if not cards or len({card.kind for card in cards}) != 1 or cards[0].kind not in ("nmos", "pmos"):
        raise KitError(f"{name} in {path} has no consistent nmos or pmos cards for {reference}")
    for key, value in device:
        if key.lower() in ("m", "mult"):
            raise KitError(f"{name} in {path} sets {key} on its MOSFET, which is not supported")
    defaults = [(key.lower(), value) for key, value in defaults]
    return _Subckt(name, path, text, defaults, device, reference, cards, _card_locals(defaults, cards))


def _bin_of(card: str, reference: str) -> bool:
    return card.startswith(reference + ".") and card[len(reference) + 1:].isdigit()


def _instance_params(subckt: _Subckt, params: dict[str, str]) -> dict[str, str]:
    given = {key.lower(): str(value).strip() for key, value in params.items()}
    known = {key for key, _ in subckt.defaults} | {"m"}
    unknown = sorted(set(given) - known)
    if unknown:
        raise ValueError(f"{subckt.name} has no parameter {', '.join(unknown)}")

    # Refuse a parameter that would change the cards but is not part of the geometry
    fixed = sorted((set(given) & subckt.read) - {"w", "l", "nf", "mult"})
    if fixed:
        raise ValueError(f"{subckt.name} cards read {', '.join(fixed)}, which an instance must not set")
    return given


def _geometry_params(subckt: _Subckt, geometry: Geometry) -> dict[str, str]:
    known = {key for key, _ in subckt.defaults}
    params = {"w": repr(geometry.w), "l": repr(geometry.l), "mult": repr(geometry.mult)}
    if "nf" in known:
        params["nf"] = str(geometry.nf)
    elif geometry.nf != 1:
        raise ValueError(f"{subckt.name} takes no nf, but the geometry has nf={geometry.nf}")
    return params


def _resolve(subckt: _Subckt, given: dict[str, str]) -> dict[str, float | str]:
    """Each local parameter as a number, or as an expression in the kit's global parameters."""
    defaults = dict(subckt.defaults)
    values: dict[str, float | str] = {}
    pending: list[str] = []

    def resolve(key: str) -> float | str:
        if key in values:
            return values[key]
        if key in pending:
            raise KitError(f"{subckt.name} parameter {key} depends on itself")
        pending.append(key)
        if key in given:
            if not NUMBER.match(given[key]):
                raise ValueError(f"{subckt.name} instance parameter {key}={given[key]} is not a number")
            value: float | str = _number(given[key])
        else:
            text = _strip_braces(defaults[key])
            for name in _identifiers(text):
                if name in defaults:
                    resolve(name)
            substituted = _substitute(text, values)
            folded = _fold(substituted)
            value = folded if folded is not None else f"({substituted})"
        pending.remove(key)
        values[key] = value
        return value

    for key in defaults:
        resolve(key)
    return values


def _card_locals(defaults: list[tuple[str, str]], cards: list[_Card]) -> set[str]:
    """Local parameters that the cards read, directly or through derived parameters."""
    defaults = dict(defaults)
    used: set[str] = set()
    queue = [name for card in cards for _, value in card.params for name in _identifiers(value)]
    while queue:
        name = queue.pop()
        if name in defaults and name not in used:
            used.add(name)
            queue.extend(_identifiers(defaults[name]))
    return used


def _identifiers(text: str) -> list[str]:
    return [token.lower() for token in TOKEN.findall(text) if token[0].isalpha() or token[0] == "_"]


def _substitute(text: str, values: dict[str, float | str]) -> str:
    def replace(match: re.Match) -> str:
        token = match.group(0)
        key = token.lower()
        if (token[0].isalpha() or token[0] == "_") and key in values:
            after = text[match.end():].lstrip()
            if not after.startswith("("):
                value = values[key]
                return _format(value) if isinstance(value, float) else value
        return token
    return TOKEN.sub(replace, text)


def _card_value(value: str, values: dict[str, float | str]) -> str:
    braced = value.startswith("{") and value.endswith("}")
    if not braced and value.lower() not in values:
        return value
    substituted = _substitute(_strip_braces(value), values)
    folded = _fold(substituted)
    return _format(folded) if folded is not None else f"{{{substituted}}}"


def _strip_braces(value: str) -> str:
    value = value.strip()
    if value.startswith("{") and value.endswith("}"):
        return value[1:-1].strip()
    return value


def _fold(text: str) -> float | None:
    """Evaluate an expression of numbers alone, or give None."""
    pieces = []
    for token in TOKEN.findall(text):
        if token[0].isdigit() or token[0] == ".":
            pieces.append(repr(_number(token)))
        elif token[0].isalpha() or token[0] == "_":
            if token.lower() not in FUNCTIONS:
                return None
            pieces.append(token.lower())
        elif token in ("+", "-", "*", "/", "(", ")", ",", "**"):
            pieces.append(token)
        elif token == "^":
            pieces.append("**")
        else:
            return None
    try:
        return float(_evaluate(ast.parse(" ".join(pieces), mode="eval").body))
    except (SyntaxError, TypeError, ValueError, ZeroDivisionError, OverflowError):
        return None


def _evaluate(node: ast.AST) -> float:
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return node.value
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
        operand = _evaluate(node.operand)
        return operand if isinstance(node.op, ast.UAdd) else -operand
    if isinstance(node, ast.BinOp):
        left, right = _evaluate(node.left), _evaluate(node.right)
        operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                      ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                      ast.Pow: lambda: left ** right}
        if type(node.op) in operations:
            return operations[type(node.op)]()
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
        return FUNCTIONS[node.func.id](*[_evaluate(argument) for argument in node.args])
    raise ValueError(f"cannot fold {ast.dump(node)}")


def _number(text: str) -> float:
    match = NUMBER.match(text.strip())
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    return value * SUFFIXES.get(suffix[:1], 1.0)


def _format(value: float) -> str:
    if value == int(value) and abs(value) < 1e15:
        return str(int(value))
    return repr(value)


def _tag(value: float) -> str:
    return _format(value).replace("-", "m").replace(".", "p").replace("+", "")


@functools.cache
def specialiser(section: str) -> Specialiser:
    """One specialiser per kit section, made on first use."""
    return Specialiser(section)
