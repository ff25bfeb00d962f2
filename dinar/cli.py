import argparse
import sys
from pathlib import Path

from dinar import layout, render, size, spec


def _sizes(path):
    import yaml
    return yaml.safe_load(Path(path).read_text())


def cmd_size(args):
    loaded = spec.load(args.spec, limits=args.limits)
    size.write(size.size(loaded), Path(args.build) / "sizes.yaml")


def cmd_render(args):
    sizes = _sizes(Path(args.build) / "sizes.yaml")
    render.cells(sizes, args.build)
    render.benches(sizes, args.build)
    layout.scripts(sizes, args.build)


def cmd_guard_ring(args):
    from dinar.checks import guard_ring
    result = guard_ring.check(args.gds, cell=args.cell)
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
    command.set_defaults(run=cmd_size)

    command = commands.add_parser("render", help="cell netlists, benches and layout scripts")
    command.set_defaults(run=cmd_render)

    command = commands.add_parser("guard-ring", help="the guard-ring rule on a GDS")
    command.add_argument("gds")
    command.add_argument("--cell", default="input_pair")
    command.set_defaults(run=cmd_guard_ring)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (spec.SpecError, size.SizeError) as error:
        print(f"dinar: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
