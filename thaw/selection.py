# Corners and mission points of a run

from __future__ import annotations

from dataclasses import dataclass, replace

from thaw import profile
from thaw.errors import InputError

# The shipped macro Liberty's own corner. It is characterised in every run for the kit check.
KIT_CORNER = profile.Corner("tt_025C_1v80", "tt", 25.0, 1.8)


@dataclass(frozen=True)
class Selection:
    corners: tuple[profile.Corner, ...]  # mission corners taken
    fresh: tuple[profile.Corner, ...]  # the kit corner, then every mission corner taken
    aged: tuple[profile.Point, ...]
    constrained: tuple[str, ...] = ()  # points whose address setup and hold are characterised and confirmed
    kit_only: tuple[str, ...] = ()  # corners read for the kit check alone, each port reading by itself

    def names(self) -> list[str]:
        """Names of the characterised points as the run prints them and names its files."""
        return [corner.name for corner in self.fresh] + [point.name for point in self.aged]


def select(mission: profile.Profile, ci: bool) -> Selection:
    """Every corner and point of the profile, or the CI sample: the first corner, aged at its longest mission
    at every duty.

    Setup and hold are characterised at every point, and in the CI sample at the first corner's fresh point
    and at its longest mission at the largest duty, the point that CI signs off. In the CI sample the kit's
    corner, unless it is the first mission corner, is read only for its kit check, each port alone."""
    corners = tuple(mission.operating[:1] if ci else mission.operating)
    aged = [point for corner in corners for point in mission.points(corner) if not point.fresh]
    if ci and aged:
        longest = max(mission.mission_years)
        aged = [point for point in aged if point.corner == corners[0] and point.years == longest]
    fresh = (KIT_CORNER,) + tuple(corner for corner in corners if corner.name != KIT_CORNER.name)
    if ci:
        constrained = [corners[0].name] + ([max(aged, key=lambda point: point.duty_zero).name] if aged else [])
    else:
        constrained = [corner.name for corner in fresh] + [point.name for point in aged]
    kit_only = (KIT_CORNER.name,) if ci and KIT_CORNER.name not in {corner.name for corner in corners} else ()
    return Selection(corners, fresh, tuple(aged), tuple(constrained), kit_only)


def aliases(mission: profile.Profile) -> dict[str, str]:
    """The fresh point of each mission corner, named like its aged points, stands for the corner."""
    return {mission.points(corner)[0].name: corner.name for corner in mission.operating}


def narrow(selection: Selection, mission: profile.Profile, wanted: list[str], ci: bool) -> Selection:
    """Keep the named corners and points; a name that the run does not characterise is refused."""
    taken = set()
    every = select(mission, ci=False).names()
    for name in wanted:
        name = aliases(mission).get(name, name)
        if name in selection.names():
            taken.add(name)
        elif ci and name in every:
            raise InputError(mission.path, "--point", f"{name} is not in the CI sample ({', '.join(selection.names())})")
        else:
            raise InputError(mission.path, "--point", f"no corner or mission point is named {name} "
                                                      f"(thaw points {mission.path} lists them)")
    return replace(selection, fresh=tuple(corner for corner in selection.fresh if corner.name in taken),
                   aged=tuple(point for point in selection.aged if point.name in taken),
                   constrained=tuple(name for name in selection.constrained if name in taken),
                   kit_only=tuple(name for name in selection.kit_only if name in taken))


def format_points(mission: profile.Profile) -> str:
    """Every corner and mission point of a profile, with the names that thaw prints and takes after --point."""
    every = select(mission, ci=False)
    sample = set(select(mission, ci=True).names())
    fresh_names = {corner: point for point, corner in aliases(mission).items()}
    lines = [f"{mission.path}: macro {mission.macro}, {len(mission.operating)} corners, "
             f"{len(every.aged)} aged points", "",
             f"{'name':20s} {'also':14s} {'process':7s} {'temp C':>7s} {'supply V':>8s} {'years':>5s} "
             f"{'duty_zero':>9s}  {'in --ci':7s} kind"]

    def line(name: str, also: str, corner: profile.Corner, years: float, duty: float | None, kind: str) -> str:
        return (f"{name:20s} {also:14s} {corner.process:7s} {corner.temperature:7g} {corner.supply:8.2f} "
                f"{years:5g} {'-' if duty is None else f'{duty:g}':>9s}  {'yes' if name in sample else 'no':7s} "
                f"{kind}")

    for corner in every.fresh:
        kinds = []
        if corner.name == KIT_CORNER.name:
            kinds.append("kit corner, delivered only if the kit check passes")
        if corner.name in fresh_names:
            kinds.append("fresh point of the mission")
        lines.append(line(corner.name, fresh_names.get(corner.name, "-"), corner, 0.0, None, "; ".join(kinds)))
    for point in every.aged:
        lines.append(line(point.name, "-", point.corner, point.years, point.duty_zero,
                          f"aged point of {point.corner.name}"))
    for corner in every.corners:
        if corner.extrapolation:
            lines.append(f"{corner.name}: model extrapolation, {corner.extrapolation}")
    return "\n".join(lines) + "\n"
