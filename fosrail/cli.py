"""The fosrail command."""

import argparse
import sys
import time
from pathlib import Path

from . import stretch
from . import (antenna, benches, bounce, corners, design, detector, kit, klvs, lookup, lut, passives, ramp, runlog,
               schematic, spice, standby, wiring)


def _schematic(args):
    for path in schematic.write(args.design, args.out, args.cells or schematic.BLOCK_SHEETS[args.block]):
        print(f"wrote {path}")


def _klvs_check(args):
    print(klvs.check(args.run_dir, args.cell))


def _layout_check(args):
    # klayout.db is imported here only, so that the benches' post steps stay light
    from . import layout_check

    try:
        passed, lines = layout_check.report(args.cell, args.gds)
    except layout_check.LayoutCheckError as error:
        print(f"fosrail: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line, file=sys.stdout if passed else sys.stderr)
    return 0 if passed else 1


def _lef(args):
    # klayout.db is imported here only, as for the layout check
    from . import lef

    try:
        block = lef.write(args.gds, args.cell, args.symbol, args.out)
    except lef.LefError as error:
        print(f"fosrail: {error}", file=sys.stderr)
        return 1
    outline = block.outline
    print(f"wrote {args.out}: {block.cell} {outline.width():.3f} by {outline.height():.3f} um, "
          f"pins {' '.join(pin.name for pin in block.pins)}, OBS on {' '.join(block.obstructions)}")
    return 0


def _model(args):
    from . import model

    loaded = design.load(args.design)
    _, listed = corners.load(args.limits)
    chosen = corners.pick(listed, args.corner)
    began = time.monotonic()
    try:
        found = model.cards(loaded, chosen, args.lut, args.extracted, args.runs)
    except model.ModelError as error:
        print(f"fosrail: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(model.render(found))
    print("each law's largest error against its source over the bias range that the benches visit")
    print(model.fits_table(found))
    print(f"wrote {args.out} ({len(found)} corners) in {time.monotonic() - began:.1f} s")
    return 0


def _model_compile(args):
    from . import model

    try:
        print(f"wrote {model.compile_model(args.source, args.out)}")
    except model.ModelError as error:
        print(f"fosrail: {error}", file=sys.stderr)
        return 1
    return 0


def _model_check(args):
    from . import model_bench

    _, listed = corners.load(args.limits)
    chosen = corners.pick(listed, args.corner)
    try:
        listed_misses = model_bench.listed_misses(args.pending)
        values = model_bench.read_values(args.values)
        limits = model_bench.read_limits(args.limits)
        began = time.monotonic()
        results = model_bench.run(args.benches, args.lib, args.osdi, args.clamp, chosen, args.runs)
        rows = model_bench.compare(results, values, limits, chosen, listed_misses)
        print(f"the model on the benches with the extracted clamp, against sign-off's figures ({args.values}), "
              f"in {time.monotonic() - began:.0f} s")
        print(model_bench.table(rows))
        for name, (corner, error) in model_bench.worst_errors(rows).items():
            print(f"{name}: largest error {error:.1f} % at {corner}")
        failed = model_bench.failures(rows, listed_misses, results)
    except model_bench.ModelBenchError as error:
        print(f"fosrail: {error}", file=sys.stderr)
        return 1
    for line in failed:
        print(f"fosrail: {line}", file=sys.stderr)
    return 1 if failed else 0


def _datasheet(args):
    from . import datasheet

    began = time.monotonic()
    try:
        path = datasheet.build(args.report, args.values, args.limits, args.design, args.lef, args.symbol, args.gds,
                               args.benches, args.netlist, args.wiring, args.pending, args.out)
    except datasheet.DatasheetError as error:
        print(f"fosrail: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} in {time.monotonic() - began:.0f} s")
    return 0


def _antenna_check(args):
    print(antenna.check(args.run_dir, args.cell))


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


def _predict(args):
    _, listed = corners.load(args.limits)
    loaded = design.load(args.design)
    chosen = corners.pick(listed, args.corner)
    print(detector.table([detector.predict(loaded, corner, args.lut) for corner in chosen]))
    couplings = wiring.couplings(args.wiring, "TRIG", "esd_detector") if args.wiring else None
    print(f"\nheld bounce, TRIG at 0 V{f', with the wiring of {args.wiring}' if args.wiring else ''}")
    print(detector.bounce_table([detector.predict_bounce(loaded, corner, args.lut, couplings) for corner in chosen]))


def _post(args):
    if args.log and args.corner:
        log, corner, cells = args.log, args.corner, args.cells
    else:
        # signoff writes the cells that the run simulated beside its log
        log, corner = runlog.signoff_run()
        cells = args.cells or log.parent / "cells.spice"
    runlog.settled(runlog.read(log), log)
    lines = []
    if args.bench == "bounce":
        lines = bounce.post(log, corner, args.design, args.limits, args.lut, cells)
    elif args.bench == "esd_ramp":
        lines = ramp.post(log, corner, args.design, args.limits, args.lut)
    for line in lines:
        print(line)


def _bench(args):
    """The bench at every corner on the given netlists, with its figures printed a row per corner; it judges no
    row, since signoff does."""
    listed = list(corners.load(args.limits)[1].values())
    out = Path(args.out or f"build/bench/{args.bench}")
    text = benches.read(Path(args.benches) / f"{args.bench}.spice")
    began = time.monotonic()
    results = benches.run(text, args.netlist, benches.points(listed), out / "runs", jobs=args.jobs)
    if args.bench == "esd_ramp":
        results, predictions = ramp.with_errors(results, args.design, listed, args.lut)
        print(detector.table(list(predictions.values())))
    print(f"{len(results)} runs of {args.bench} in {time.monotonic() - began:.0f} s on "
          f"{', '.join(str(path) for path in args.netlist)}")
    print(benches.figures_table(results))
    failed = [point.name for point, figures in results if isinstance(figures, Exception)]
    for name in failed:
        print(f"fosrail: the run of {args.bench} at {name} failed", file=sys.stderr)
    return 1 if failed else 0


def _size_por(args):
    """Sizes the power-on reset and writes the design file only once every POR bench at every corner meets its
    rows with their margins."""
    from . import size, size_por

    began = time.monotonic()
    inputs = size_por.load_inputs(args.inputs)
    candidate, points, seconds = size_por.size(inputs, args.out_dir, jobs=args.jobs)
    text = size_por.design_text(inputs, candidate, points)
    path = size.write_candidate(text, args.out_dir)
    print(f"sized in {seconds:.1f} s over {points} points of the grid: bias {candidate.current * 1e9:.4g} nA, "
          f"divider {candidate.divider_current * 1e6:.4g} uA, Cd {candidate.farads * 1e12:.4g} pF, "
          f"{candidate.area_um2:.0f} um2; candidate {path}")
    try:
        judged = size_por.closing_runs(inputs, path, Path(args.out_dir) / "closing", jobs=args.jobs)
    except size.SizingError:
        print(f"fosrail: kept {args.design}; the candidate that failed is {path}", file=sys.stderr)
        raise
    print(size.closing_table(judged))
    size.write_closing(judged, Path(args.out_dir) / "closing" / "figures.csv")
    missed = size.misses(judged)
    for item in missed:
        print(f"fosrail: {item.row.name} ({item.row.sense} {item.row.limit:g} {item.row.unit}) missed at {item.corner}: "
              f"{item.schematic:.4g} against {item.held:.4g} with the margin", file=sys.stderr)
    if missed:
        print(f"fosrail: kept {args.design}; the candidate that failed is {path}", file=sys.stderr)
        return 1
    changed = size.write_design(text, args.design)
    print(f"{'wrote' if changed else 'kept'} {args.design}, whose closing runs passed; "
          f"fosrail size took {time.monotonic() - began:.0f} s")
    return 0


def _size(args):
    """Sizes the block, writes the design file, and ends with the closing runs, which fail on any miss."""
    from . import size

    args.inputs = args.inputs or f"design/{args.block}.inputs.toml"
    args.out_dir = args.out_dir or ("build/size/por" if args.block == "por" else "build/size")
    args.design = args.design or f"design/{args.block}.toml"
    if args.block == "por":
        return _size_por(args)

    began = time.monotonic()
    inputs = size.load_inputs(args.inputs)
    # The sized values go to a candidate in the run folder, and the design file only once the closing runs pass,
    # so that a failed sizing leaves the last good design file as it was.
    judged_design = args.design
    if not args.closing_only:
        result = size.size(inputs, args.lut, args.out_dir, jobs=args.jobs)
        text = size.design_text(result, inputs, args.lut)
        judged_design = size.write_candidate(text, args.out_dir)
        print(f"sized after {result.rounds} round(s) in {result.seconds:.0f} s; candidate {judged_design}")
        print(detector.table(list(result.predictions.values())))
        for cell, found in result.areas.items():
            print(f"{cell:<14} {found.area_um2:8.0f} um2 modelled")

    closing_began = time.monotonic()
    try:
        judged, _ = size.closing_runs(inputs, judged_design, run_folder=Path(args.out_dir) / "closing",
                                      lut_folder=args.lut, jobs=args.jobs)
    except size.SizingError:
        if judged_design != args.design:
            print(f"fosrail: kept {args.design}; the candidate that failed is {judged_design}", file=sys.stderr)
        raise
    print(f"\nclosing runs at schematic level, every bench at every corner, in "
          f"{time.monotonic() - closing_began:.0f} s; the figure with its allowance against the limit with its margin")
    print(size.closing_table(judged))
    size.write_closing(judged, Path(args.out_dir) / "closing" / "figures.csv")
    missed = size.misses(judged)
    for item in missed:
        print(f"fosrail: {item.row.name} ({item.row.sense} {item.row.limit:g} {item.row.unit}) missed at {item.corner}: "
              f"{item.schematic:.4g} on the schematic, {item.extracted:.4g} with the allowance, against "
              f"{item.held:.4g} with the margin", file=sys.stderr)
    if missed:
        if judged_design != args.design:
            print(f"fosrail: kept {args.design}; the candidate that failed is {judged_design}", file=sys.stderr)
        return 1
    if judged_design != args.design:
        changed = size.write_design(Path(judged_design).read_text(), args.design)
        print(f"{'wrote' if changed else 'kept'} {args.design}, whose closing runs passed")
    print(f"fosrail size took {time.monotonic() - began:.0f} s")
    return 0


def _firstcut(args):
    from . import pnp, por

    try:
        inputs = por.load_inputs(args.inputs)
        result = por.first_cut(inputs, args.out_dir, jobs=args.jobs)
        path = por.write_design(por.design_text(result, inputs), args.design)
    except (por.FirstCutError, pnp.PnpError) as error:
        print(f"fosrail: {error}", file=sys.stderr)
        return 1
    print(f"R2 / R1 = {result.resistor_ratio:.4g}, comparator's rising trip {result.trip_target_v:.4g} V")
    print(", ".join(f"{name} {ohms / 1e6:.4g} MOhm" for name, ohms in result.resistors.items()))
    print(por.table(result))
    print(f"wrote {path} in {result.seconds:.1f} s")
    return 0


def _wiring(args):
    requests = []
    for item in args.net:
        net, _, pins = item.partition(":")
        requests.append((net, pins or "ds"))
    table = wiring.report(args.netlist, requests)
    if args.couple:
        net, _, others = args.couple.partition(":")
        cell = args.cell or Path(args.netlist).stem
        table += "\n\n" + wiring.coupling_report(args.netlist, net, others.split(","), cell)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(table + "\n")
    print(table)


def _sizing_errors():
    """The sizing's errors, imported only when the sizing runs, so that the benches' post steps stay light."""
    if "fosrail.size" not in sys.modules:
        return ()
    from . import mn1, pnp, por, size, worst

    return (size.SizingError, mn1.Mn1Error, worst.WorstError, por.FirstCutError, pnp.PnpError)


def _stretch_check(args):
    try:
        lines, misses = stretch.judge(args.block, args.limits, args.values, args.pending, args.rows or ())
    except stretch.StretchError as error:
        print(f"fosrail: {error}", file=sys.stderr)
        return 1
    print(f"stretch rows of {args.block} from {args.values}:")
    for line in lines:
        print("  " + line)
    for name in misses:
        print(f"stretch row {name} unmet and not on {args.pending}", file=sys.stderr)
    if misses:
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fosrail", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematic", help="render the cells' and benches' xschem sheets from the design file")
    command.add_argument("block", choices=["rail_clamp", "por"])
    command.add_argument("--design", default="design/rail_clamp.toml")
    command.add_argument("--out", default="xschem")
    command.add_argument("--cells", nargs="*")
    command.set_defaults(run=_schematic)

    command = commands.add_parser("stretch-check", help="hold a block's stretch rows to their limits from signoff's values.csv")
    command.add_argument("block")
    command.add_argument("--limits", required=True, help="the limits file, or the signoff configuration that includes it")
    command.add_argument("--values", required=True)
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--rows", nargs="*", help="judge these rows alone")
    command.set_defaults(run=_stretch_check)

    command = commands.add_parser("klvs-check", help="judge a run folder of the kit's KLayout LVS")
    command.add_argument("run_dir")
    command.add_argument("cell")
    command.set_defaults(run=_klvs_check)

    command = commands.add_parser("layout-check", help="hold a cell's GDS to its rings, drain ballast, trigger taps, "
                                  "buried layer, MIM vias and the kit's PCells as drawn")
    command.add_argument("cell", help="esd_detector, stnmos_clamp or rail_clamp")
    command.add_argument("gds")
    command.set_defaults(run=_layout_check)

    command = commands.add_parser("lef", help="write a block's LEF abstract from its GDS and symbol")
    command.add_argument("cell")
    command.add_argument("--gds", required=True)
    command.add_argument("--symbol", required=True, help="the block's xschem symbol, which gives each pin's dir and use")
    command.add_argument("--out", required=True)
    command.set_defaults(run=_lef)

    command = commands.add_parser("model", help="fit the detector's Verilog-A model card at every corner and "
                                  "write them as one .lib file")
    command.add_argument("block", choices=["rail_clamp"])
    command.add_argument("--design", default="design/rail_clamp.toml")
    command.add_argument("--limits", default=str(corners.LIMITS))
    command.add_argument("--corner", action="append", help="one corner of the limits file (default: all)")
    command.add_argument("--lut", default="build/lut")
    command.add_argument("--extracted", default="build/signoff/rail_clamp/netlists/esd_detector.spice",
                         help="the detector as signoff extracted it with resistance, for its wiring capacitance")
    command.add_argument("--runs", default="build/model/runs")
    command.add_argument("--out", default="build/model/esd_detector.lib")
    command.set_defaults(run=_model)

    command = commands.add_parser("model-compile", help="compile the Verilog-A model with OpenVAF")
    command.add_argument("source")
    command.add_argument("--out", required=True)
    command.set_defaults(run=_model_compile)

    command = commands.add_parser("model-check", help="run the benches with the model in place of the extracted "
                                  "detector and hold its figures to sign-off's")
    command.add_argument("--lib", default="build/model/esd_detector.lib")
    command.add_argument("--osdi", default="build/osdi/esd_detector.osdi")
    command.add_argument("--clamp", default="build/signoff/rail_clamp/netlists/stnmos_clamp.spice")
    command.add_argument("--values", default="build/signoff/rail_clamp/spec/values.csv")
    command.add_argument("--limits", default=str(corners.LIMITS))
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--benches", default="build/benches")
    command.add_argument("--corner", action="append", help="one corner of the limits file (default: all)")
    command.add_argument("--runs", default="build/model/benches")
    command.set_defaults(run=_model_check)

    command = commands.add_parser("datasheet", help="render the block's datasheet from one sign-off run")
    command.add_argument("block", choices=["rail_clamp"])
    command.add_argument("--report", default="build/signoff/rail_clamp/report.json")
    command.add_argument("--values", default="build/signoff/rail_clamp/spec/values.csv")
    command.add_argument("--limits", default=str(corners.LIMITS))
    command.add_argument("--design", default="design/rail_clamp.toml")
    command.add_argument("--lef", default="lef/rail_clamp.lef")
    command.add_argument("--symbol", default="xschem/rail_clamp.sym")
    command.add_argument("--gds", default="build/gds/rail_clamp.gds")
    command.add_argument("--benches", default="build/benches")
    command.add_argument("--netlist", action="append",
                         help="an extracted netlist of the run (default: the detector's and the clamp's)")
    command.add_argument("--wiring", action="append", help="a table of make wiring (default: the block's and the "
                         "detector's)")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--out", default="build/datasheet")
    command.set_defaults(run=_datasheet)

    command = commands.add_parser("antenna-check", help="judge a run folder of the kit's antenna deck")
    command.add_argument("run_dir")
    command.add_argument("cell")
    command.set_defaults(run=_antenna_check)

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

    command = commands.add_parser("size", help="least-area sizing of the block from the tables, written to the "
                                  "design file, with closing runs of every bench at every corner")
    command.add_argument("block", choices=["rail_clamp", "por"])
    command.add_argument("--inputs", help="default design/BLOCK.inputs.toml")
    command.add_argument("--design", help="the design file to write; default design/BLOCK.toml")
    command.add_argument("--lut", default="build/lut")
    command.add_argument("--out-dir", help="run folder; default build/size, and build/size/por for por")
    command.add_argument("--jobs", type=int)
    command.add_argument("--closing-only", action="store_true",
                         help="only the closing runs, on the design file as it stands")
    command.set_defaults(run=_size)

    command = commands.add_parser("firstcut", help="first cut of the block from hand equations, with the pnp, "
                                  "passives and Schmitt trigger simulated at every corner, written as a design file; "
                                  "fosrail size por writes the committed one")
    command.add_argument("block", choices=["por"])
    command.add_argument("--inputs", default="design/por.inputs.toml")
    command.add_argument("--design", default="build/firstcut/por.toml", help="the design file to write")
    command.add_argument("--out-dir", default="build/firstcut/por", help="run folder")
    command.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time, 1 to 4")
    command.set_defaults(run=_firstcut)

    command = commands.add_parser("wiring", help="port-to-finger wiring resistance, and wiring "
                                  "capacitance between nets, from a netlist with extracted resistance")
    command.add_argument("netlist")
    command.add_argument("--net", action="append", required=True, metavar="NET:PINS",
                         help="a net and the MOS pins (letters of dgsb) to measure to, such as VDDH:ds")
    command.add_argument("--couple", metavar="NET:NET,...",
                         help="a table of the first net's wiring capacitance to each net named after it, as they are "
                         "named in the netlist, and to every net, such as TRIG:mid_p,gl,VDDH,VSS")
    command.add_argument("--cell", help="--couple: the subcircuit (default: the netlist's file name without .spice)")
    command.add_argument("--out")
    command.set_defaults(run=_wiring)

    command = commands.add_parser("predict", help="the detector model's trigger current, on-time and bounce current "
                                  "per corner")
    command.add_argument("block", choices=["rail_clamp"])
    command.add_argument("--design", default="design/rail_clamp.toml")
    command.add_argument("--limits", default=str(corners.LIMITS))
    command.add_argument("--lut", default="build/lut")
    command.add_argument("--corner", action="append", help="one corner of the limits file (default: all)")
    command.add_argument("--wiring", help="an extracted netlist whose TRIG wiring is added to the bounce current")
    command.set_defaults(run=_predict)

    command = commands.add_parser("post", help="post step of a bench run: fails on an operating point that fell "
                                  "back to a transient one, and prints the model's errors against its figures")
    command.add_argument("bench", choices=["esd_ramp", "bounce", "power_on", "power_on_high_first", "standby"])
    command.add_argument("--log", help="the run's console output (default: $SIGNOFF_DIR/run.log)")
    command.add_argument("--corner", help="the run's corner (default: $SIGNOFF_CORNER)")
    command.add_argument("--cells", help="bounce: the netlist the run simulated, for TRIG's wiring (default: "
                         "$SIGNOFF_DIR/cells.spice under signoff, none with --log and --corner)")
    command.add_argument("--design", default="design/rail_clamp.toml")
    command.add_argument("--limits", default=str(corners.LIMITS))
    command.add_argument("--lut", default="build/lut")
    command.set_defaults(run=_post)

    command = commands.add_parser("bench", help="run a bench at every corner on given netlists and print its figures")
    command.add_argument("bench", choices=["esd_ramp", "hold_time", "power_on", "bounce", "power_on_high_first"])
    command.add_argument("--netlist", action="append", required=True, help="a netlist of the bench's cells")
    command.add_argument("--benches", default="build/benches")
    command.add_argument("--design", default="design/rail_clamp.toml")
    command.add_argument("--limits", default=str(corners.LIMITS))
    command.add_argument("--lut", default="build/lut")
    command.add_argument("--out", help="run folder (default: build/bench/BENCH)")
    command.add_argument("--jobs", type=int)
    command.set_defaults(run=_bench)

    args = parser.parse_args(argv)
    if args.command == "datasheet":
        args.netlist = args.netlist or [f"build/signoff/rail_clamp/netlists/{cell}.spice"
                                        for cell in ("esd_detector", "stnmos_clamp")]
        args.wiring = args.wiring or ["build/wiring/rail_clamp.md", "build/wiring/esd_detector.md"]
    try:
        return args.run(args) or 0
    except _sizing_errors() as error:
        print(f"fosrail: {error}", file=sys.stderr)
        return 1
    except (antenna.AntennaError, benches.BenchError, detector.DetectorError, corners.CornerError, design.DesignError,
            kit.KitError, klvs.KlvsError, lookup.TableError, lut.LutError,
            spice.SpiceError, standby.StandbyError, wiring.WiringError) as error:
        print(f"fosrail: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
