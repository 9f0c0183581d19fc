"""obol-noise command line"""

import argparse
import sys
from pathlib import Path

from . import kit
from .errors import ObolError


def _arcs(args) -> int:
    from . import netlist, sensitize

    # read every cell before printing, so a bad one prints nothing
    cells = [netlist.read_cell(name) for name in (args.cells or kit.ALL_CELLS)]
    print("\n\n".join(sensitize.arcs_table(cell) for cell in cells))
    return 0


def _liberty(args) -> int:
    from . import build

    return build.liberty(
        corner=args.corner,
        cells=args.cells or kit.CELLS,
        build=Path(args.build),
        output=Path(args.output) if args.output else None,
        workers=args.workers,
    )


def _path(args) -> int:
    from . import path

    return path.main_path(["--liberty", args.liberty, "--build", args.build])


def _yosys(args) -> int:
    from . import flows

    result = flows.check_yosys(Path(args.liberty))
    print(result)
    return 0 if result.passed else 1


def _sta_read(args) -> int:
    from . import flows

    result = flows.check_sta_reads([Path(name) for name in args.files])
    print(result)
    return 0 if result.passed else 1


def _pending(args) -> int:
    from . import pending

    return pending.check(Path(args.list))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="obol-noise", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    default_lib = f"build/lib/obol_sc_hd__{next(iter(kit.CORNERS))}.lib"

    # arcs
    command = commands.add_parser("arcs", help="print function, arcs and when states of cells")
    command.add_argument("cells", nargs="*", help="cell names (default: the six cells and both helpers)")
    command.set_defaults(run=_arcs)

    # liberty
    command = commands.add_parser("liberty", help="characterise cells in ngspice and write Liberty")
    command.add_argument("--corner", default=next(iter(kit.CORNERS)))
    command.add_argument("--cells", nargs="+", help=f"cells (default: {' '.join(kit.CELLS)})")
    command.add_argument("--build", default="build", help="build folder for runs, cache and output")
    command.add_argument("--output", help="Liberty file (default: BUILD/lib/obol_sc_hd__CORNER.lib)")
    command.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a core)")
    command.set_defaults(run=_liberty)

    # own checks
    command = commands.add_parser("path", help="timed path: OpenSTA against ngspice")
    command.add_argument("--liberty", default=default_lib)
    command.add_argument("--build", default="build")
    command.set_defaults(run=_path)
    command = commands.add_parser("yosys", help="map a design with the Liberty alone")
    command.add_argument("--liberty", default=default_lib)
    command.set_defaults(run=_yosys)
    command = commands.add_parser("sta-read", help="OpenSTA reads Liberty and SDF files with no warning")
    command.add_argument("files", nargs="+")
    command.set_defaults(run=_sta_read)
    command = commands.add_parser("pending", help="print the open-items list; fail on an accuracy row")
    command.add_argument("--list", default="signoff/pending")
    command.set_defaults(run=_pending)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except ObolError as error:
        print(f"obol-noise {args.command}: error: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"obol-noise {args.command}: interrupted; finished ngspice runs are kept in the cache", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
