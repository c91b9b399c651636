# thaw command line

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from thaw import ROOT
from thaw.errors import InputError

EXAMPLE = ROOT / "missions" / "example.toml"
BUILD = ROOT / "build"


def parser_of() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="thaw", description="threshold ageing workbench: aged Liberty of a sky130 SRAM macro's read path")
    parser.add_argument("--version", action="store_true", help="print thaw's version and commit, and exit")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--debug", action="store_true", help="print the traceback of a refused input or failed run")

    # run
    run = commands.add_parser("run", parents=[common], help="characterise every corner and mission point of a profile")
    run.add_argument("profile", nargs="?", default=str(EXAMPLE),
                     help="mission profile, a TOML file (default: missions/example.toml)")
    run.add_argument("--point", action="append", metavar="NAME",
                     help="characterise only this corner or mission point, as thaw points lists them "
                          "(repeat for more)")
    run.add_argument("--ci", action="store_true",
                     help="the CI sample: the kit corner, the first corner fresh and at its longest mission "
                          "at every duty")
    run.add_argument("--jobs", type=int, default=None, metavar="N",
                     help="parallel ngspice runs, one thread each (default: the cores this process may use)")
    run.add_argument("--build", default=str(BUILD), metavar="FOLDER",
                     help="build folder; each profile writes under FOLDER/<profile file name> (default: build)")

    # ageing
    ageing = commands.add_parser("ageing", parents=[common], help="measure V_TH and age every PMOS model at every mission point")
    ageing.add_argument("profile", nargs="?", default=str(EXAMPLE),
                        help="mission profile, a TOML file (default: missions/example.toml)")
    ageing.add_argument("--build", default=str(BUILD), metavar="FOLDER",
                        help="build folder; each profile writes under FOLDER/<profile file name> (default: build)")

    # points
    points = commands.add_parser("points", parents=[common], help="list a profile's corners and mission points, without simulating")
    points.add_argument("profile", nargs="?", default=str(EXAMPLE),
                        help="mission profile, a TOML file (default: missions/example.toml)")
    return parser


def dispatch(arguments: argparse.Namespace) -> int:
    # keep points and --version quick, without the simulation modules
    if arguments.command == "points":
        from thaw import profile, selection
        print(selection.format_points(profile.read(Path(arguments.profile))), end="")
        return 0

    from thaw import flow
    work = flow.plan(Path(arguments.profile), points=getattr(arguments, "point", None),
                     ci=getattr(arguments, "ci", False), jobs=getattr(arguments, "jobs", None),
                     build=Path(arguments.build))
    if arguments.command == "ageing":
        flow.run_ageing(work)
        return 0
    summary = flow.run(work)
    return 1 if summary["problems"] else 0


def run_errors() -> tuple[type[Exception], ...]:
    """Errors of a run that stops: a failed simulation, a kit or netlist that cannot be read, a broken invariant."""
    from thaw import ageing, models, sim, stress
    from thaw.checks.invariants import InvariantError
    from thaw.netlist.aged import AgedError
    from thaw.netlist.spice import NetlistError
    from thaw.netlist.bench import BenchError
    from thaw.decks.constraint import BisectionError
    from thaw.checks.constraints import ConfirmationError
    from thaw.constraints import ConstraintError
    return (sim.SimulationError, models.KitError, ageing.AgeingError, stress.StressError, AgedError, NetlistError,
            InvariantError, BenchError, BisectionError, ConfirmationError, ConstraintError)


def main(argv: list[str] | None = None) -> int:
    parser = parser_of()
    arguments = parser.parse_args(argv)
    if arguments.version:
        from thaw import provenance
        print(f"thaw {provenance.version()}, commit {provenance.commit()}")
        return 0
    if arguments.command is None:
        parser.error("a command is required (run, ageing or points)")

    # print a refused input or a failed run on one line; --debug gives the traceback
    try:
        return dispatch(arguments)
    except InputError as error:
        if getattr(arguments, "debug", False):
            raise
        print(f"thaw: error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        if getattr(arguments, "debug", False) or not isinstance(error, run_errors()):
            raise
        print(f"thaw: error: {error} (--debug prints the traceback)", file=sys.stderr)
        return 1

def entry() -> None:
    sys.exit(main())


if __name__ == "__main__":
    entry()
