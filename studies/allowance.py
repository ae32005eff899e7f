"""Extraction allowances and model factors of the sizing inputs, from a sign-off run and the closing runs.

    build/venv/bin/python studies/allowance.py DESIGN VALUES_CSV

runs every bench at schematic level at every corner on DESIGN (make schematic netlist benches DESIGN=...,
which rewrites build/netlist and build/benches), reads the extracted figures of the same design from a sign-off
run's spec/values.csv, and prints the [model.*] and [allowance.*] tables of design/rail_clamp.inputs.toml:
extracted minus schematic for every binding row, and schematic over model for the rows that the model predicts.
"""

import argparse
import csv
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fosrail import corners, design, detector, size  # noqa: E402


def extracted(values_csv):
    """Nominal figures of each row by corner from signoff's values.csv, samples left out."""
    found = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("netlist") != "layout" or "sample" in record["where"]:
                continue
            corner = record["where"].split()[0]
            found.setdefault(record["row"], {})[corner] = float(record["value"])
    if not found:
        raise SystemExit(f"{values_csv} holds no figure of the extracted block")
    return found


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
    layout = extracted(args.values)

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
            if corner not in layout.get(name, {}):
                raise SystemExit(f"{args.values} has no {name} at {corner}")
            print(f"{corner} = {layout[name][corner] - schematic[name][corner]:.5g}")


if __name__ == "__main__":
    main()
