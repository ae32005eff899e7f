"""The fosrail command."""

import argparse
import sys

from . import design, kit, klvs, schematic


def _schematic(args):
    for path in schematic.write(args.design, args.out, args.cells or schematic.CELLS):
        print(f"wrote {path}")


def _klvs_check(args):
    print(klvs.check(args.run_dir, args.cell))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fosrail", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematic", help="render the cells' xschem schematics from the design file")
    command.add_argument("block", choices=["rail_clamp"])
    command.add_argument("--design", default="design/rail_clamp.toml")
    command.add_argument("--out", default="xschem")
    command.add_argument("--cells", nargs="*")
    command.set_defaults(run=_schematic)

    command = commands.add_parser("klvs-check", help="judge a run folder of the kit's KLayout LVS")
    command.add_argument("run_dir")
    command.add_argument("cell")
    command.set_defaults(run=_klvs_check)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, kit.KitError, klvs.KlvsError) as error:
        print(f"fosrail: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
