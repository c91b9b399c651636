# Confirmation of the written setup and hold on the timing cut

from __future__ import annotations

import math
from dataclasses import dataclass

from thaw.characterise import reads_value



class ConfirmationError(ValueError):
    """A confirmation read whose measurements are missing or unreadable."""


@dataclass(frozen=True)
class Confirmation:
    deck: str
    clock: str
    kind: str  # setup or hold
    edge: str  # rise or fall, of the address bit
    condition: str  # written, or short: 30 % short of the written value
    offset_ns: float
    right_bits: int
    bits: int
    capture_delay_ns: float | None = None  # flop output from an edge with ample setup
    tested_delay_ns: float | None = None  # flop output from the tested edge

    @property
    def right_word(self) -> bool:
        return self.right_bits == self.bits

    @property
    def passed(self) -> bool:
        """The read at the written value gives the right word, and the one 30 % short does not."""
        return self.right_word if self.condition == "written" else not self.right_word

    def describe(self) -> str:
        read = "the right word" if self.right_word else f"{self.bits - self.right_bits} of {self.bits} bits wrong"
        needed = "must read the right word" if self.condition == "written" else "must not read the right word"
        return (f"{self.clock} {self.kind} {self.edge} {self.condition} ({self.offset_ns:.4f} ns): {read}; "
                f"{needed}: {'met' if self.passed else 'MISSED'}")


def level_of(measured: dict[str, float], key: str, deck: str) -> float:
    if key not in measured:
        raise ConfirmationError(f"deck {deck}: no {key} in the output")
    value = measured[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConfirmationError(f"deck {deck}: {key} is {value!r}, not a level")
    return float(value)


def judge(measured: dict[str, float], plan, condition: str, supply: float, deck: str) -> list[Confirmation]:
    """One confirmation per port from a read of the cut: how many output bits read the right word."""
    if condition not in ("written", "short"):
        raise ValueError(f"no confirmation condition {condition!r}")
    found = []
    for clock, output in plan.ports.items():
        pins = [pin for pin in plan.expected if pin.startswith(output + "[")]
        if not pins:
            raise ConfirmationError(f"deck {deck}: no output bit of {output} is judged")
        right = 0
        for pin in pins:
            bit = pin[len(output) + 1:-1]
            level = level_of(measured, f"level_{output}_{bit}_0", deck)
            value = plan.expected[pin][0]
            right += reads_value(level, value, supply)
        capture = level_of(measured, f"capture_{clock}_delay", deck) * 1e9 if plan.capture else None
        tested = (level_of(measured, f"tested_{clock}_delay", deck) * 1e9
                  if f"tested_{clock}_delay" in measured else None)
        found.append(Confirmation(deck, clock, plan.kind, plan.edge, condition, plan.offsets_ns[clock], right,
                                  len(pins), capture, tested))
    return found


def misses(confirmations: list[Confirmation]) -> list[Confirmation]:
    """Every confirmation that missed; a class is confirmed only when both its conditions pass."""
    classes = {(item.clock, item.kind, item.edge) for item in confirmations}
    for key in sorted(classes):
        conditions = sorted(item.condition for item in confirmations if (item.clock, item.kind, item.edge) == key)
        if conditions != ["short", "written"]:
            raise ConfirmationError(f"{' '.join(key)}: confirmed under {conditions or 'no condition'}, "
                                    "not once written and once short")
    return [item for item in confirmations if not item.passed]


def format_report(point: str, confirmations: list[Confirmation], bench_delays: dict[str, float]) -> str:
    """Each class and condition with what the cut read, and the bench's clock-to-output delay beside the cut's."""
    lines = [f"Setup and hold confirmation at {point}: a read of the timing cut per class, with each port's address "
             "bit 0 moved at the written value (must read the right word) and 30 % short of it (must not).", ""]
    lines += [item.describe() for item in confirmations]
    lines.append("")
    lines.append("Clock-to-flop-output delay of address bit 0, rising, with ample setup, at the table's centre:")
    for clock, bench in sorted(bench_delays.items()):
        cut = [item.capture_delay_ns for item in confirmations if item.clock == clock and item.capture_delay_ns]
        if not cut:
            lines.append(f"{clock}: bench {bench * 1e3:.2f} ps; the cut measured none")
            continue
        lines.append(f"{clock}: bench {bench * 1e3:.2f} ps, cut {cut[0] * 1e3:.2f} ps, "
                     f"difference {100 * (bench - cut[0]) / cut[0]:+.3f} %")
    missed = misses(confirmations)
    lines += ["", f"{len(confirmations) - len(missed)} of {len(confirmations)} reads as required."]
    return "\n".join(lines) + "\n"
