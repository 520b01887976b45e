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
    extent = cell.dbbox()
    print(f"inv_pair: bounding box {extent.width():.2f} x {extent.height():.2f} um"
          f" ({extent.width() * extent.height():.1f} um2), p+ ring {shape['width']:.2f} x"
          f" {shape['height']:.2f} um, written to {args.gds}")


def annotate_command(args):
    from cesia.annotate import (annotate_file, bias_sizes, cmfb_sizes, cmrs_sizes, driver_sizes, gain_stage_sizes,
                                inv_pair_sizes)
    from cesia.sizes import read_bias, read_inv_pair, read_ota

    if args.cell == "cgm_bias":
        sizes = bias_sizes(read_bias(args.record, args.input_stage))
    elif args.cell == "gain_stage":
        sizes = gain_stage_sizes(read_ota(args.record))
    elif args.cell == "driver":
        sizes = driver_sizes(read_ota(args.record))
    elif args.cell == "cmrs":
        sizes = cmrs_sizes(read_ota(args.record))
    elif args.cell == "cmfb":
        sizes = cmfb_sizes(read_ota(args.record))
    else:
        sizes = inv_pair_sizes(read_inv_pair(args.record))
    annotate_file(args.schematic, args.output, sizes)
    print(f"sizes from {args.record} written to {args.output}")


def size_command(args):
    if args.cell == "ota":
        return size_ota(args)
    from cesia import bias, spec, wake
    from cesia.sizes import read_inv_pair, write_bias

    stage = read_inv_pair(args.input_stage)
    spread = spec.points("gm_spread", args.limits)
    corners = spec.corner_points(args.limits)
    points = spread + corners
    design = bias.size(stage.unit, stage.units, spread, corners)
    record = args.record or "design/cgm_bias.toml"
    write_bias(design, record, "python -m cesia size bias")
    print(f"size bias: written to {record}")
    print(bias.budget(design, spec.corner_points(args.limits)))
    print()
    print(wake.report(design, spec.corner_points(args.limits)))
    found = bias.check(design, points)
    for line in found:
        print(f"size bias: {line}", file=sys.stderr)
    return 1 if found else 0


def size_ota(args):
    from cesia import cmrs, ota, spec
    from cesia.sizes import read_bias, write_ota

    bias_design = read_bias(args.bias, args.input_stage)
    points = spec.corner_points(args.limits)
    design = ota.size(bias_design, points)
    record = args.record or "design/ota.toml"
    write_ota(design, record, "python -m cesia size ota")
    print(f"size ota: written to {record}")
    budgets = ota.budgets(design, bias_design, points)
    crossings = ota.budgets(design, bias_design, list(ota.CROSSINGS))
    print(ota.report(budgets + crossings))
    print()
    print(cmrs.report([budget.cmrs for budget in budgets]))
    print()
    print(ota.cmfb_report(budgets + crossings))
    found = [line for budget in budgets for line in ota.problems(budget)]
    for line in found:
        print(f"size ota: {line}", file=sys.stderr)
    return 1 if found else 0


def equilibria_command(args):
    from cesia import equilibria, spec
    from cesia.sizes import read_bias

    design = read_bias(args.record, args.input_stage)
    table = spec.corners(args.limits)
    names = args.corner or list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise ValueError(f"unknown corners {', '.join(unknown)}; the specification has {', '.join(table)}")
    for index, name in enumerate(names):
        if index:
            print()
        print(equilibria.report(design, table[name], args.vdd, args.vcm_load * 1e-6))
    return 0


def tables_command(args):
    from cesia import tables

    tables.build(args.output, corners=tables.read_corners(args.corners), workers=args.workers)


def resistor_command(args):
    from cesia import resistor

    resistor.build(args.output, workers=args.workers)


def capacitor_command(args):
    from cesia import capacitor

    capacitor.build(args.output, workers=args.workers)


def plots_command(args):
    from cesia import plots

    written = plots.gm_over_id(args.output)
    written.append(plots.bias_equilibria(args.output))
    if args.proof:
        written.append(plots.proof_scatter(args.proof, args.output))
    if args.wake:
        written.append(plots.bias_wake(args.wake, args.output))
    for path in written:
        print(f"written {path}")


def inverter_command(args):
    from cesia import inverter

    sizes = inverter.Inverter(args.nmos_width, args.nmos_fingers, args.pmos_width,
                              args.pmos_fingers, args.length)
    point = inverter.solve(sizes, args.rail, args.corner, args.temp)
    print("rail_v trip_v current_ua gm_us gmn_us gmp_us gds_us gain cin_ff cout_ff")
    for index, rail in enumerate(point.rail):
        print(f"{rail:.3f} {point.trip[index]:.4f} {point.current[index] * 1e6:.4g}"
              f" {point.gm[index] * 1e6:.4g} {point.gmn[index] * 1e6:.4g} {point.gmp[index] * 1e6:.4g}"
              f" {point.gds[index] * 1e6:.4g} {point.gain[index]:.3g}"
              f" {point.input_capacitance[index] * 1e15:.4g} {point.output_capacitance[index] * 1e15:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cesia")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="draw a cell from its size record")
    layout.add_argument("cell", choices=["inv_pair"])
    layout.add_argument("--record", required=True)
    layout.add_argument("--gds", required=True)
    layout.set_defaults(run=layout_command)

    annotate = commands.add_parser("annotate", help="write sizes into a schematic")
    annotate.add_argument("cell", choices=["inv_pair", "cgm_bias", "gain_stage", "driver", "cmrs", "cmfb"])
    annotate.add_argument("--record", required=True)
    annotate.add_argument("--input-stage", default="design/inv_pair.toml",
                          help="record of the input stage, for cgm_bias")
    annotate.add_argument("--schematic", required=True)
    annotate.add_argument("--output", required=True)
    annotate.set_defaults(run=annotate_command)

    sizing = commands.add_parser("size", help="size a cell and write its size record")
    sizing.add_argument("cell", choices=["bias", "ota"])
    sizing.add_argument("--record", default=None,
                        help="default: design/cgm_bias.toml for the bias, design/ota.toml for the OTA")
    sizing.add_argument("--bias", default="design/cgm_bias.toml", help="record of the bias, for the OTA")
    sizing.add_argument("--input-stage", default="design/inv_pair.toml")
    sizing.add_argument("--limits", default="signoff/ota.limits.toml")
    sizing.set_defaults(run=size_command)

    balance = commands.add_parser("equilibria", help="the bias loop's equilibria, broken at VPG")
    balance.add_argument("--corner", action="append", help="a corner of the specification; default: every one")
    balance.add_argument("--vdd", type=float, default=None, help="V; default: the corner's own")
    balance.add_argument("--vcm-load", type=float, default=1.0,
                         help="uA sunk from VCM, negative to source it; default: the benches' 1 uA")
    balance.add_argument("--record", default="design/cgm_bias.toml")
    balance.add_argument("--input-stage", default="design/inv_pair.toml")
    balance.add_argument("--limits", default="signoff/ota.limits.toml")
    balance.set_defaults(run=equilibria_command)

    build = commands.add_parser("tables", help="sweep the kit's devices into look-up tables")
    build.add_argument("--output", default="build/tables")
    build.add_argument("--workers", type=int, default=None, help="default: one per core")
    build.add_argument("--corners", default=None,
                       help="kit corners, comma separated; default: every one (a fault's copy may need fewer)")
    build.set_defaults(run=tables_command)

    resistor = commands.add_parser("resistor", help="tabulate res_high_po at the resistor corners")
    resistor.add_argument("--output", default="build/tables")
    resistor.add_argument("--workers", type=int, default=None,
                          help="default: one per corner, at most one per core")
    resistor.set_defaults(run=resistor_command)

    capacitor = commands.add_parser("capacitor", help="tabulate cap_mim_m3_1 at the capacitor corners")
    capacitor.add_argument("--output", default="build/tables")
    capacitor.add_argument("--workers", type=int, default=None,
                           help="default: one per corner, at most one per core")
    capacitor.set_defaults(run=capacitor_command)

    solver = commands.add_parser("inverter", help="an inverter at its switching point")
    solver.add_argument("--nmos-width", type=float, required=True, help="finger width, um")
    solver.add_argument("--nmos-fingers", type=int, required=True)
    solver.add_argument("--pmos-width", type=float, required=True, help="finger width, um")
    solver.add_argument("--pmos-fingers", type=int, required=True)
    solver.add_argument("--length", type=float, required=True, help="um")
    solver.add_argument("--rail", type=float, nargs="+", required=True, help="V")
    solver.add_argument("--corner", required=True)
    solver.add_argument("--temp", type=int, required=True, help="C")
    solver.set_defaults(run=inverter_command)

    plot = commands.add_parser("plots", help="gm/ID plots from the tables")
    plot.add_argument("--output", default="doc")
    plot.add_argument("--proof", default=None, help="results of the inverter proof, as CSV")
    plot.add_argument("--wake", default=None, help="run folders of signoff sim for the bias_wake bench")
    plot.set_defaults(run=plots_command)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (SizeError, ValueError, RuntimeError) as error:
        print(f"cesia: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
