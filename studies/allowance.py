"""Extraction allowances and model factors of the sizing inputs, from a sign-off run and the closing runs.

    build/venv/bin/python studies/allowance.py DESIGN VALUES_CSV

runs every bench at schematic level at every corner on DESIGN (make schematic netlist benches DESIGN=...,
which rewrites build/netlist and build/benches), reads the extracted figures of the same design from a sign-off
run's spec/values.csv, and prints the [model.*] and [allowance.*] tables of design/rail_clamp.inputs.toml:
extracted minus schematic for every binding row, and schematic over model for the rows that the model predicts.
"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fosrail import corners, design, detector, size, standby  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("design")
    parser.add_argument("values")
    parser.add_argument("--inputs", default=str(size.INPUTS))
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args()

    inputs = size.load_inputs(args.inputs)
    rows = size.binding_rows(inputs.limits)
    _, listed = corners.load(inputs.limits)
    zero = {row.name: {name: 0.0 for name in listed} for row in rows}
    bare = replace(inputs, allowance=zero)
    judged, _ = size.closing_runs(bare, args.design, run_folder=ROOT / "build" / "studies" / "allowance", jobs=args.jobs,
                                  build_command=size.BUILD)
    schematic = {}
    for item in judged:
        schematic.setdefault(item.row.name, {})[item.corner] = item.schematic

    loaded = design.load(args.design)
    model = {}
    for corner in listed.values():
        tables = detector.load_tables(loaded.kit, corner)
        ramp = detector.predict(loaded, corner, tables=tables)
        bounce = detector.predict_bounce(loaded, corner, tables=tables)
        model[corner.name] = {"trigger_current": ramp.itrig_peak_ma, "on_time": ramp.t_on_ns,
                              "bounce_current": bounce.itrig_max_ua}

    print(f"# studies/allowance.py {args.design} {args.values}")
    print("\n# schematic over model, for the rows that the model predicts")
    for name in size.PREDICTED_ROWS:
        print(f"[model.{name}]")
        for corner in listed:
            print(f"{corner} = {schematic[name][corner] / model[corner][name]:.4f}")
    print("\n# extracted minus schematic, in the row's unit")
    for name in dict.fromkeys(row.name for row in rows):
        print(f"[allowance.{name}]")
        for corner in listed:
            row = next(row for row in rows if row.name == name)
            where = corner if row.temp is None else f"{corner} temp={row.temp:g}"
            layout = standby.read_figure(args.values, name, where, unit=row.unit)
            print(f"{corner} = {layout - schematic[name][corner]:.5g}")


if __name__ == "__main__":
    main()
