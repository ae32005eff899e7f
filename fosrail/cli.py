"""The fosrail command."""

import argparse
import sys
import time
from pathlib import Path

from . import corners, design, kit, klvs, lookup, lut, passives, schematic, spice, standby, wiring


def _schematic(args):
    for path in schematic.write(args.design, args.out, args.cells or schematic.SHEETS):
        print(f"wrote {path}")


def _klvs_check(args):
    print(klvs.check(args.run_dir, args.cell))


def _lut(args):
    kit_name, listed = corners.load(args.limits)
    chosen = corners.pick(listed, args.corner)
    devices = [lut.check_device(name) for name in (args.device or lut.DEVICES)]
    began = time.monotonic()
    written = lut.build(kit_name, chosen, devices, args.out, jobs=args.jobs)
    print(f"wrote {len(written)} files to {args.out} in {time.monotonic() - began:.1f} s")
    print(lookup.passives_table([lookup.load_passives(args.out, corner, kit_name) for corner in chosen]))


def _passives(args):
    loaded = design.load(args.design)
    rows = passives.compare(loaded, passives.measure(loaded, f"build/passives/{loaded.block}"))
    print(passives.table(rows))
    over = passives.failures(rows)
    if over:
        print(f"fosrail: {', '.join(row.name for row in over)} off by more than {passives.LIMIT:.0%}",
              file=sys.stderr)
        return 1
    return 0


def _standby(args):
    loaded = design.load(args.design)
    result = standby.estimate(loaded, f"build/standby/{loaded.block}")
    print(standby.table(result))
    if not args.values:
        return 0
    comparison = standby.compare(result.current_na, standby.read_figure(args.values))
    print(f"sign-off figure {comparison.figure_na:.4g} nA at tt, 27 C; estimate / figure = {comparison.ratio:.3f}"
          f" (band {1 / comparison.band:.3g} to {comparison.band:g})")
    return 0 if comparison.within else 1


def _wiring(args):
    requests = []
    for item in args.net:
        net, _, pins = item.partition(":")
        requests.append((net, pins or "ds"))
    table = wiring.report(args.netlist, requests)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(table + "\n")
    print(table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fosrail", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematic", help="render the cells' and benches' xschem sheets from the design file")
    command.add_argument("block", choices=["rail_clamp"])
    command.add_argument("--design", default="design/rail_clamp.toml")
    command.add_argument("--out", default="xschem")
    command.add_argument("--cells", nargs="*")
    command.set_defaults(run=_schematic)

    command = commands.add_parser("klvs-check", help="judge a run folder of the kit's KLayout LVS")
    command.add_argument("run_dir")
    command.add_argument("cell")
    command.set_defaults(run=_klvs_check)

    command = commands.add_parser("lut", help="simulate the current-density tables and the passives at each corner")
    command.add_argument("--limits", default=str(corners.LIMITS), help="the locked limits file that lists the corners")
    command.add_argument("--corner", action="append", help="one corner of the limits file (default: all)")
    command.add_argument("--device", action="append", help="sg13_hv_nmos or sg13_hv_pmos (default: both)")
    command.add_argument("--out", default="build/lut")
    command.add_argument("--jobs", type=int, help="ngspice runs at a time (default: the cores this process may use)")
    command.set_defaults(run=_lut)

    command = commands.add_parser("passives", help="simulate each resistor and capacitor of the design file alone")
    command.add_argument("--design", default="design/rail_clamp.toml")
    command.set_defaults(run=_passives)

    command = commands.add_parser("standby", help="hand estimate of the standby current from VDDH at tt")
    command.add_argument("--design", default="design/rail_clamp.toml")
    command.add_argument("--values", help="sign-off's values.csv, to compare the estimate with its tt figure")
    command.set_defaults(run=_standby)

    command = commands.add_parser("wiring", help="port-to-finger wiring resistance from a netlist with extracted resistance")
    command.add_argument("netlist")
    command.add_argument("--net", action="append", required=True, metavar="NET:PINS",
                         help="a net and the MOS pins (letters of dgsb) to measure to, such as VDDH:ds")
    command.add_argument("--out")
    command.set_defaults(run=_wiring)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (corners.CornerError, design.DesignError, kit.KitError, klvs.KlvsError, lookup.TableError, lut.LutError,
            spice.SpiceError, standby.StandbyError, wiring.WiringError) as error:
        print(f"fosrail: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
