import argparse
import sys
from pathlib import Path

from cesia.kit import SizeError


def layout_command(args):
    from cesia.layout import tech
    from cesia.layout import inv_pair
    from cesia.sizes import read_inv_pair

    pair = read_inv_pair(args.record)
    layout = tech.new_layout()
    cell = layout.create_cell("inv_pair")
    shape = inv_pair.draw(layout, cell, pair)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    print(f"inv_pair: {shape['width']:.2f} x {shape['height']:.2f} um written to {args.gds}")


def annotate_command(args):
    from cesia.annotate import annotate_file, inv_pair_sizes
    from cesia.sizes import read_inv_pair

    annotate_file(args.schematic, args.output, inv_pair_sizes(read_inv_pair(args.record)))
    print(f"sizes from {args.record} written to {args.output}")


def tables_command(args):
    from cesia import tables

    tables.build(args.output, workers=args.workers)


def plots_command(args):
    from cesia import plots

    for path in plots.gm_over_id(args.output):
        print(f"written {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cesia")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="draw a cell from its size record")
    layout.add_argument("cell", choices=["inv_pair"])
    layout.add_argument("--record", required=True)
    layout.add_argument("--gds", required=True)
    layout.set_defaults(run=layout_command)

    annotate = commands.add_parser("annotate", help="write sizes into a schematic")
    annotate.add_argument("cell", choices=["inv_pair"])
    annotate.add_argument("--record", required=True)
    annotate.add_argument("--schematic", required=True)
    annotate.add_argument("--output", required=True)
    annotate.set_defaults(run=annotate_command)

    build = commands.add_parser("tables", help="sweep the kit's devices into look-up tables")
    build.add_argument("--output", default="build/tables")
    build.add_argument("--workers", type=int, default=None, help="default: one per core")
    build.set_defaults(run=tables_command)

    plot = commands.add_parser("plots", help="gm/ID plots from the tables")
    plot.add_argument("--output", default="doc")
    plot.set_defaults(run=plots_command)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (SizeError, ValueError, RuntimeError) as error:
        print(f"cesia: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
