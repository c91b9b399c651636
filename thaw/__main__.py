# thaw command line

from __future__ import annotations

import argparse
import errno
import re
import signal
import sys
import threading
import traceback
from pathlib import Path, PurePath

from thaw import ROOT
from thaw.errors import InputError

EXAMPLE = ROOT / "missions" / "example.toml"
BUILD = ROOT / "build"
STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM)


class Parser(argparse.ArgumentParser):
    """A parser whose errors are refused inputs on one line, without the usage text.

    Abbreviated options are refused, because --bu would otherwise start a run in a folder named by mistake."""

    def __init__(self, *arguments, **options):
        super().__init__(*arguments, allow_abbrev=False, **options)

    def error(self, message: str):
        raise InputError("command line", *argument_problem(message))


def argument_problem(message: str) -> tuple[str, str]:
    """The argument and the problem in one of argparse's error messages."""
    for pattern, problem in ((r"argument (\S+): (.+)", None),
                             (r"unrecognized arguments: (.+)", "unknown argument"),
                             (r"the following arguments are required: (.+)", "missing"),
                             (r"ambiguous option: (\S+) (could match .+)", None)):
        found = re.fullmatch(pattern, message)
        if found:
            return found.group(1), problem or found.group(2)
    return "arguments", message


def count(text: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


def parser_of() -> argparse.ArgumentParser:
    parser = Parser(
        prog="thaw", description="threshold ageing workbench: aged Liberty of a sky130 SRAM macro's read path")
    parser.add_argument("--version", action="store_true", help="print thaw's version and commit, and exit")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND", parser_class=Parser)
    common = Parser(add_help=False)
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
    run.add_argument("--jobs", type=count, default=None, metavar="N",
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
    from thaw.writers.open_items import OpenItemError
    return (sim.SimulationError, models.KitError, ageing.AgeingError, stress.StressError, AgedError, NetlistError,
            InvariantError, BenchError, BisectionError, ConfirmationError, ConstraintError, OpenItemError)


def os_problem(error: OSError) -> str:
    """The file, the error's code and its text, on one line."""
    file = error.filename
    if file is None:
        # A write that fails on a full disk names no file, so take the path of the innermost pathlib call
        paths = [frame.f_locals.get("self") for frame, _ in traceback.walk_tb(error.__traceback__)]
        paths = [str(path) for path in paths if isinstance(path, PurePath)]
        file = paths[-1] if paths else "file system"
    if error.filename2 is not None:
        file = f"{file} -> {error.filename2}"
    code = errno.errorcode.get(error.errno, "OS error")
    return f"{file}: {code}: {error.strerror or error}"


def stoppable(arguments: argparse.Namespace) -> int:
    """Dispatch with SIGINT and SIGTERM stopping every ngspice run; 128 plus the signal's number on a stop."""
    from thaw import sim
    sim.reset()
    state = {"signal": None, "finishing": False}

    def on_signal(number, frame):
        first = state["signal"] is None
        state["signal"] = state["signal"] or number
        sim.stop()
        if first and not state["finishing"]:
            raise KeyboardInterrupt

    # install the handlers in the main thread alone, where Python runs them
    previous = {}
    if threading.current_thread() is threading.main_thread():
        previous = {number: signal.signal(number, on_signal) for number in STOP_SIGNALS}
    try:
        return dispatch(arguments)
    except (KeyboardInterrupt, sim.Interrupted):
        state["finishing"] = True
        sim.stop()
        killed, removed = sim.wait_stopped()
        number = state["signal"] or signal.SIGINT
        print(f"thaw: interrupted by {signal.Signals(number).name}: killed {killed} ngspice "
              f"run{'s' * (killed != 1)} and removed {removed} unfinished run folder{'s' * (removed != 1)}",
              file=sys.stderr)
        return 128 + number
    except BaseException:
        # end the other decks of a failed run before the error is printed
        state["finishing"] = True
        sim.stop()
        sim.wait_stopped()
        raise
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
        sim.reset()


def main(argv: list[str] | None = None) -> int:
    debug = "--debug" in (sys.argv[1:] if argv is None else argv)

    # refuse a bad command line on one line, without the usage text
    try:
        parser = parser_of()
        arguments = parser.parse_args(argv)
        if arguments.command is None and not arguments.version:
            parser.error("the following arguments are required: COMMAND")
    except InputError as error:
        if debug:
            raise
        print(f"thaw: error: {error}", file=sys.stderr)
        return 1
    if arguments.version:
        from thaw import provenance
        print(f"thaw {provenance.version()}, commit {provenance.commit()}")
        return 0

    # print a refused input or a failed run on one line; --debug gives the traceback
    try:
        if arguments.command == "points":
            return dispatch(arguments)
        return stoppable(arguments)
    except InputError as error:
        if debug:
            raise
        print(f"thaw: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        if debug:
            raise
        print(f"thaw: error: {os_problem(error)} (--debug prints the traceback)", file=sys.stderr)
        return 1
    except Exception as error:
        if debug or not isinstance(error, run_errors()):
            raise
        print(f"thaw: error: {error} (--debug prints the traceback)", file=sys.stderr)
        return 1


def entry() -> None:
    sys.exit(main())


if __name__ == "__main__":
    entry()
