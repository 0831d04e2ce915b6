"""Command line of Gomsa."""

import argparse
import importlib
import os
import sys

from gomsa import corners, netlist, sizes

CELLS = ("pair", "caparray")


def _cell(name):
    return importlib.import_module(f"gomsa.cells.{name}")


def _params(args, name):
    data = sizes.load(args.sizes)
    return _cell(name).Params.from_table(sizes.cell_table(data, name, args.sizes))


def cmd_netlist(args):
    for name in args.cells:
        path = netlist.write(name, _cell(name).netlist_context(_params(args, name)), args.out)
        print(f"netlist {name}: {path}")


def cmd_layout(args):
    from gomsa.layout.export import write_gds

    for name in args.cells:
        generator = importlib.import_module(f"gomsa.layout.{name}")
        design = generator.build(_params(args, name))
        path = f"{args.out}/{name}.gds"
        write_gds(design, path, name)
        print(f"layout {name}: {path}")


def cmd_tables(args):
    from gomsa.tables import sweep

    processes = corners.processes(corners.load(args.limits))
    sweep.build(processes, out=args.out, runs=args.runs, jobs=args.jobs,
                report=lambda line: print(line, flush=True))


def cmd_tables_plot(args):
    from gomsa import tables
    from gomsa.tables import plot

    for name in tables.DEVICES:
        table = tables.load(name, args.process, args.tables)
        path = plot.chart(table, os.path.join(args.out, f"gmid_{name}.png"))
        print(f"chart {name}: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gomsa")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, out in (("netlist", cmd_netlist, "build/netlist"), ("layout", cmd_layout, "build/gds")):
        sub = commands.add_parser(name)
        sub.add_argument("--sizes", default="specs/placeholders.toml")
        sub.add_argument("--out", default=out)
        sub.add_argument("cells", nargs="*", default=list(CELLS), metavar="CELL")
        sub.set_defaults(function=function)

    sub = commands.add_parser("tables", help="gm/ID tables of both thick-oxide devices")
    sub.add_argument("--limits", default=str(corners.LIMITS))
    sub.add_argument("--out", default="build/tables")
    sub.add_argument("--runs", default="build/runs/tables")
    sub.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs, the core count by default")
    sub.set_defaults(function=cmd_tables)

    sub = commands.add_parser("tables-plot", help="gm/ID charts of the tables")
    sub.add_argument("--tables", default="build/tables")
    sub.add_argument("--process", default="tt")
    sub.add_argument("--out", default="doc")
    sub.set_defaults(function=cmd_tables_plot)

    args = parser.parse_args(argv)
    unknown = [name for name in getattr(args, "cells", []) if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; cells are {', '.join(CELLS)}")
    try:
        args.function(args)
    except (sizes.SizesError, ValueError) as error:
        print(f"gomsa {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
