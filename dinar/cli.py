import argparse
import sys
from pathlib import Path

from dinar import cells, compare, detector, gmid, mc, predict, render, size, spec


def _sizes(path):
    import yaml
    return yaml.safe_load(Path(path).read_text())


def cmd_size(args):
    loaded = spec.load(args.spec, limits=args.limits)
    tables = gmid.load(args.gmid or Path(args.build) / "gmid", loaded.corners)
    sizes = size.size(loaded, tables)
    size.write(sizes, Path(args.build) / "sizes.yaml")
    for line in size.summary(sizes):
        print(line)


def cmd_predict(args):
    loaded = spec.load(args.spec, limits=args.limits)
    tables = gmid.load(args.gmid or Path(args.build) / "gmid", loaded.corners)
    sizes = _sizes(Path(args.build) / "sizes.yaml")
    predicted = predict.all_corners(sizes, tables, loaded.corners, detector.from_spec(loaded.detector))
    target = Path(args.build) / "predictions.csv"
    compare.write_predictions(predict.rows(predicted), target)
    print(f"dinar predict: wrote {target}")


def cmd_compare(args):
    return compare.run(args.predictions, args.values, args.config, args.pending,
                       markdown=Path(args.build) / "compare.md")


def cmd_render(args):
    sizes = _sizes(Path(args.build) / "sizes.yaml")
    render.everything(sizes, args.build, args.cells or None)


def cmd_cells(args):
    if args.make:
        print("\n".join(["# written by dinar cells --make"] + cells.make_rules()))
        return
    print(" ".join(cells.drawn() if args.drawn else cells.CELLS))


def cmd_gmid(args):
    loaded = spec.load(args.spec, limits=args.limits)
    index = gmid.build(loaded.corners, Path(args.build) / "gmid", jobs=args.jobs)
    print(f"dinar gmid: wrote {index}")


def cmd_mc(args):
    mc.run(args.config, args.row, args.runs, args.out)


def cmd_guard_ring(args):
    from dinar.checks import guard_ring
    result = guard_ring.check(args.gds, cell=args.cell, within=args.within)
    for line in result.messages:
        print(line)
    print("guard_ring =", "pass" if result.passed else "fail")
    return 0 if result.passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dinar")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("size", help="sizes from the spec into build/sizes.yaml")
    command.add_argument("--spec", default="specs/readout.yaml")
    command.add_argument("--limits", default="signoff/readout.limits.toml")
    command.add_argument("--gmid", default=None, help="folder of the gm/ID tables (default: BUILD/gmid)")
    command.set_defaults(run=cmd_size)

    command = commands.add_parser("predict", help="predicted figures at every corner into build/predictions.csv")
    command.add_argument("--spec", default="specs/readout.yaml")
    command.add_argument("--limits", default="signoff/readout.limits.toml")
    command.add_argument("--gmid", default=None, help="folder of the gm/ID tables (default: BUILD/gmid)")
    command.set_defaults(run=cmd_predict)

    command = commands.add_parser("compare", help="predictions against the sign-off's simulated figures")
    command.add_argument("--predictions", default="build/predictions.csv")
    command.add_argument("--values", default="build/signoff/readout/spec/values.csv")
    command.add_argument("--config", default="signoff/readout.toml")
    command.add_argument("--pending", default="signoff/pending")
    command.set_defaults(run=cmd_compare)

    command = commands.add_parser("render", help="cell netlists, benches and layout scripts")
    command.add_argument("cells", nargs="*", help="only these cells")
    command.set_defaults(run=cmd_render)

    command = commands.add_parser("cells", help="the cells in build order")
    command.add_argument("--drawn", action="store_true", help="only those with a layout")
    command.add_argument("--make", action="store_true", help="make rules that draw subcells first")
    command.set_defaults(run=cmd_cells)

    command = commands.add_parser("gmid", help="gm/ID tables of the kit's devices into build/gmid")
    command.add_argument("--spec", default="specs/readout.yaml")
    command.add_argument("--limits", default="signoff/readout.limits.toml")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core)")
    command.set_defaults(run=cmd_gmid)

    command = commands.add_parser("mc", help="statistics and histogram of a row's mismatch samples")
    command.add_argument("--config", default="signoff/readout.toml")
    command.add_argument("--row", default="amp_gain_match")
    command.add_argument("--runs", default="build/mc/signoff", help="the folder that signoff sim --out was given")
    command.add_argument("--out", default="build/mc")
    command.set_defaults(run=cmd_mc)

    command = commands.add_parser("guard-ring", help="the guard-ring rule on a GDS")
    command.add_argument("gds")
    command.add_argument("--cell", default="input_pair")
    command.add_argument("--within", default=None, help="only the gates of this subcell, placed in CELL")
    command.set_defaults(run=cmd_guard_ring)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (spec.SpecError, size.SizeError, gmid.GmidError, predict.PredictError, detector.DetectorError,
            compare.CompareError, cells.CellError, mc.McError) as error:
        print(f"dinar: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
