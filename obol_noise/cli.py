"""obol-noise command line"""

import argparse
import sys
from pathlib import Path

from . import kit
from .errors import ObolError


def _arcs(args) -> int:
    from . import netlist, sensitize

    # read every cell first
    # A bad cell then prints nothing.
    cells = [netlist.read_cell(name) for name in (args.cells or kit.ALL_CELLS)]
    print("\n\n".join(sensitize.arcs_table(cell) for cell in cells))
    return 0


def _liberty(args) -> int:
    from .timing import build

    if args.sample:
        if args.cells:
            raise ObolError("--sample rebuilds the cells that kit.SAMPLE names and takes no --cells")
        return build.sample_file(
            corner=args.corner,
            build=Path(args.build),
            committed=Path(args.grids or f"liberty/obol_sc_hd__{args.corner}.lib"),
            output=Path(args.output) if args.output else None,
            workers=args.workers,
        )
    if args.grids:
        raise ObolError("--grids is given only with --sample")
    return build.liberty_file(
        corner=args.corner,
        cells=args.cells or kit.CELLS,
        build=Path(args.build),
        output=Path(args.output) if args.output else None,
        workers=args.workers,
        pending_list=Path(args.pending),
    )


def _tables(args) -> int:
    from .noise import table_checks, table_scans, tables
    from .runner import ngspice_release, revision
    from .timing import liberty

    if args.report and args.temp:
        raise ObolError("--report covers every table temperature and takes no --temp")

    def write(built: list) -> None:
        library = liberty.read_delays(table_scans.LIBERTY)
        text = table_checks.report(built, args.line, revision(), ngspice_release(), library)
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
        print(f"wrote {args.report}")

    # write the report of a build that misses, then fail
    try:
        built = table_checks.build_tables(tuple(args.temp or tables.TEMPERATURES), Path(args.build), args.workers)
    except table_checks.MissedChecks as missed:
        if args.report:
            write(missed.built)
        raise
    for result in built:
        state = "cached" if result.cached else "swept"
        charges = "; ".join(result.worst_charge(bias).describe() for bias in tables.CHARGE_BIASES)
        print(f"{result.table.model} {result.table.temp:g} C {state}: worst held capacitance "
              f"{result.worst_ac.describe()}; worst charges {charges}; worst current "
              f"{result.worst_current.describe()}; worst reported drain or source row by AC "
              f"{result.worst_partition.describe()}")
    if args.report:
        write(built)
    return 0


def _pending(args) -> int:
    from . import pending

    return pending.check(Path(args.list))


PASSED_ON = {
    "path": "timed path: OpenSTA against ngspice",
    "yosys": "map the designs with the Liberty alone and prove each equal to its RTL",
    "sta-read": "OpenSTA reads SDF and SPEF files with their netlist and Liberty, with no warning",
    "solver-check": "the noise solver against ngspice on noise pulses, with its report and benchmark",
    "pin-window": "the pin capacitance window against a driver's delay in ngspice",
    "nrc": "every group's noise rejection curves and psi, against ngspice at 2 fF, with the report",
    "nrc-bench": "signoff's NRC bench at its corner: solver and ngspice on the fixed sample",
}


def _passed_on(name: str, argv: list[str]) -> int:
    from .noise import solver_check
    from .timing import flows, path_report, pin_window

    if name in ("nrc", "nrc-bench"):
        from .noise import nrc_check

        return {"nrc": nrc_check.main, "nrc-bench": nrc_check.bench_main}[name](argv)
    entry = {"path": path_report.main_path, "yosys": flows.main_yosys, "sta-read": flows.main_reads,
             "solver-check": solver_check.main, "pin-window": pin_window.main}[name]
    return entry(argv)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv

    # flush every progress line
    # A CI log is a pipe, which would otherwise hold the lines until the run ends.
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)
    if argv and argv[0] in PASSED_ON:
        return _passed_on(argv[0], argv[1:])
    parser = argparse.ArgumentParser(prog="obol-noise", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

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
    command.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a usable core)")
    command.add_argument("--sample", action="store_true",
                         help=f"rebuild only {', '.join(kit.SAMPLE)} on the committed grids, as CI does")
    command.add_argument("--grids", help="library whose grids --sample takes (default: liberty/obol_sc_hd__CORNER.lib)")
    command.add_argument("--pending", default="signoff/pending",
                         help="open-items list that must hold every left-out cell (default: signoff/pending)")
    command.set_defaults(run=_liberty)

    # tables
    command = commands.add_parser("tables", help="sweep the device current and charge tables in ngspice")
    command.add_argument("--temp", type=float, nargs="+", help="temperatures in C (default: -40 27 125)")
    command.add_argument("--build", default="build", help="build folder for runs and tables")
    command.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a usable core)")
    command.add_argument("--report", help="write the Markdown report of every check here, also when one misses")
    command.set_defaults(run=_tables)

    # own checks, each with its own options
    for name, text in PASSED_ON.items():
        commands.add_parser(name, help=text, add_help=False)
    command = commands.add_parser("pending", help="print the open-items list; fail on an accuracy row")
    command.add_argument("--list", default="signoff/pending")
    command.set_defaults(run=_pending)

    args = parser.parse_args(argv)
    args.line = " ".join(["obol-noise", *argv])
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
