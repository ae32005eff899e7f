"""Runs a study deck at the corners of the clamp's specification: python3 studies/run.py DECK [CORNER ...].

Each corner runs in a folder of its own under build/studies with a copy of the kit's .spiceinit.
The deck's @ROOT@, @MOS@, @RES@, @CAP@, @TEMP@, @VDD@ and @VDDL@ are filled in from the corner.
"""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rail_clamp.limits.toml"

# "name = number", as meas, print and echo write it
FIGURE = re.compile(r"^\w+\s*=\s*[-+]?[0-9.]+(e[-+]?[0-9]+)?\b", re.I)


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def run(deck, corner):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    folder = ROOT / "build" / "studies" / deck.stem / corner["name"]
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    text = deck.read_text()
    for key, value in {"ROOT": ROOT, "MOS": corner["process"], "RES": corner["res"], "CAP": corner["cap"],
                       "TEMP": corner["temp"], "VDD": corner["vdd"], "VDDL": corner["params"]["vddl"]}.items():
        text = text.replace(f"@{key}@", str(value))
    (folder / deck.name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=1800)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        sys.exit(f"{deck.name} at {corner['name']} failed; see {folder / 'ngspice.out'}")
    figures = [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    if not figures:
        sys.exit(f"{deck.name} at {corner['name']} printed no figure; see {folder / 'ngspice.out'}")
    return figures


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: python3 studies/run.py DECK [CORNER ...]")
    deck = Path(sys.argv[1]).resolve()
    if not deck.is_file():
        sys.exit(f"no deck {deck}")
    table = corners()
    unknown = [name for name in sys.argv[2:] if name not in table]
    if unknown:
        sys.exit(f"unknown corners {', '.join(unknown)}; the specification has {', '.join(table)}")
    for name in sys.argv[2:] or table:
        for line in run(deck, table[name]):
            print(f"{deck.stem} {name}: {line.strip()}")


if __name__ == "__main__":
    main()
