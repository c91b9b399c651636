# thaw command line

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from thaw import ROOT, flow


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="thaw", description="threshold ageing workbench")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="characterise a mission profile")
    run.add_argument("profile", nargs="?", default=str(ROOT / "missions" / "example.toml"))
    run.add_argument("--point", action="append", help="characterise only this corner or mission point")
    run.add_argument("--ci", action="store_true", help="the fixed CI sample")
    run.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs")
    run.add_argument("--build", default=str(ROOT / "build"))
    ageing = commands.add_parser("ageing", help="measure V_TH and age every PMOS model at every mission point")
    ageing.add_argument("profile", nargs="?", default=str(ROOT / "missions" / "example.toml"))
    ageing.add_argument("--build", default=str(ROOT / "build"))
    arguments = parser.parse_args(argv)

    if arguments.command == "ageing":
        flow.run_ageing(Path(arguments.profile), Path(arguments.build))
        return 0
    summary = flow.run(
        Path(arguments.profile),
        points=arguments.point,
        ci=arguments.ci,
        jobs=arguments.jobs,
        build=Path(arguments.build),
    )
    return 1 if summary["problems"] else 0


if __name__ == "__main__":
    sys.exit(main())
