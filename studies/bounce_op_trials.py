"""Which rshunt lets the bounce bench's operating point converge, and what it moves.

build/venv/bin/python studies/bounce_op_trials.py            the trials of the operating point
build/venv/bin/python studies/bounce_op_trials.py figures    the bench's figures without rshunt and with two

The bench's operating point is run (op in place of its tran) at the five corners on two decks: fosrail's, built
by fosrail.benches on the cells in build/extracted, and signoff's, from the run folders of the last
`signoff run` (build/signoff/rail_clamp/spec/bounce/CORNER, left out when missing). Each deck runs op alone, with the
bench's .option line replaced by each trial below and with five starting points: the bench's .nodeset, and
gl, mid_p or mid_n started elsewhere. A run that falls back to a transient operating point is counted.
Eight runs at a time, in folders under build/studies/bounce_op_trials.
"""

import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fosrail import benches, corners, spice  # noqa: E402

OUT = ROOT / "build" / "studies" / "bounce_op_trials"
SIGNOFF_RUNS = ROOT / "build" / "signoff" / "rail_clamp" / "spec" / "bounce"
TRIALS = {
    "none": ".option gmin=1e-15 itl1=2000",

    "rshunt 1e15": ".option gmin=1e-15 itl1=2000 rshunt=1e15",
    "rshunt 1e14": ".option gmin=1e-15 itl1=2000 rshunt=1e14",
    "rshunt 1e13": ".option gmin=1e-15 itl1=2000 rshunt=1e13",
}
STARTS = {
    "bench": (None, None),
    "mid_p near": (r"vddl\+0\.6\b", "vddl*0.92+0.63"),
    "gl low": (r"vddl\*0\.\d+", "vddl*0.915"),
    "mid_p high": (r"vddl\+0\.6\b", "vddl+0.65"),
    "mid_n high": (r"vddl-0\.25\b", "vddl-0.2"),
}
WORKERS = 8


def decks():
    """(source, corner, deck text, files to copy beside it) for each deck found."""
    _, listed = corners.load(ROOT / "signoff" / "rail_clamp.limits.toml")
    bench = benches.read(ROOT / "build" / "benches" / "bounce.spice")
    cells = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in ("esd_detector", "stnmos_clamp")]
    found = []
    for corner in listed.values():
        found.append(("fosrail", corner.name, benches.deck(bench, cells, benches.Point(corner)), []))
        run = SIGNOFF_RUNS / corner.name
        if (run / "run.sp").is_file() and (run / "cells.spice").is_file():
            found.append(("signoff", corner.name, (run / "run.sp").read_text(), [run / "cells.spice"]))
    return found


def variant(text, option, start):
    text, count = re.subn(r"^\.option gmin=.*$", option, text, flags=re.M)
    if count != 1:
        raise RuntimeError("the deck has no single .option gmin line")
    text = benches.with_control(text, ["op"])
    pattern, value = start
    if pattern:
        text, count = re.subn(pattern, value, text)
        if count == 0:
            raise RuntimeError(f"the deck's .nodeset has no {pattern}")
    return text


def one(job):
    trial, start, source, corner, text, extra = job
    folder = OUT / re.sub(r"\W+", "_", f"{trial}_{start}_{source}_{corner}")
    # the run folder is emptied by spice.execute, so the cells are written after it, through its deck name
    try:
        if extra:
            folder.mkdir(parents=True, exist_ok=True)
            text = text.replace(".include cells.spice", f".include {extra[0]}")
        spice.execute(text, folder, 600.0)
        return job[:4], "converged"
    except spice.SpiceError as error:
        if "fell back" in str(error):
            return job[:4], "fell back"
        raise


COMPARED = ("none", "rshunt 1e15", "rshunt 1e14")
FIGURES = ("itrig_max_ua", "v_trig_max_mv", "stress_hv_v", "stress_lv_v", "stress_mp1_v")


def figures():
    """The whole bench on fosrail's deck at each corner, with the bench's options without rshunt and with two."""
    jobs = [(trial, corner, re.sub(r"^\.option gmin=.*$", TRIALS[trial], text, flags=re.M))
            for trial in COMPARED for source, corner, text, _ in decks() if source == "fosrail"]

    def run(job):
        trial, corner, text = job
        folder = OUT / re.sub(r"\W+", "_", f"figures_{trial}_{corner}")
        try:
            return job[:2], spice.run(text, folder, FIGURES, 600.0)
        except spice.SpiceError as error:
            return job[:2], str(error).split(";")[0]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(pool.map(run, jobs))
    print("| corner | " + " | ".join(f"{name}, {' / '.join(COMPARED)}" for name in FIGURES) + " |")
    print("|---|" + "---|" * len(FIGURES))
    for corner in dict.fromkeys(corner for _, corner in results):
        cells = []
        for name in FIGURES:
            found = [results[(trial, corner)] for trial in COMPARED]
            cells.append(" / ".join(f"{run[name]:.4g}" if isinstance(run, dict) else "fell back" for run in found))
        print(f"| {corner} | " + " | ".join(cells) + " |")
    return 0


def main():
    if sys.argv[1:] == ["figures"]:
        return figures()
    found = decks()
    jobs = [(trial, start, source, corner, variant(text, option, STARTS[start]), extra)
            for trial, option in TRIALS.items() for start in STARTS for source, corner, text, extra in found]
    if OUT.exists():
        shutil.rmtree(OUT)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, jobs))
    print(f"decks: {', '.join(sorted({f'{s} {c}' for s, c, _, _ in found}))}")
    print("| trial | runs | fell back |\n|---|---|---|")
    for trial in TRIALS:
        mine = [(key, verdict) for key, verdict in results if key[0] == trial]
        failed = [f"{source} {corner} ({start})" for (_, start, source, corner), verdict in mine
                  if verdict != "converged"]
        print(f"| {trial} | {len(mine)} | {', '.join(failed) or 'none'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
