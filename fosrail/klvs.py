"""Judge a run folder of the kit's KLayout LVS.

The kit's deck logs a mismatch and returns normally, so run_lvs.py exits 0
either way and its exit code proves nothing. check() reads the deck's own log,
RUN_DIR/CELL.log, and passes only a complete log of one run on the cell's
layout that holds the deck's match line and no mismatch.
"""

import re
from pathlib import Path

MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "netlists don't match"
START = "Starting running SG13G2 Klayout LVS runset on "
END = re.compile(r"LVS Total Run time \d+(\.\d+)? seconds")

# deck line format
LINE = re.compile(r"^.+?: Memory Usage \(\d+K\) : (.*)$")


class KlvsError(RuntimeError):
    pass


def _message(line):
    found = LINE.match(line)
    return found.group(1) if found else None


def check(run_dir, cell):
    run_dir = Path(run_dir)
    log = run_dir / f"{cell}.log"
    if not run_dir.is_dir():
        raise KlvsError(f"{cell}: no KLayout LVS run folder {run_dir}")
    if not log.is_file():
        raise KlvsError(f"{cell}: no KLayout LVS log {log}")
    try:
        text = log.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KlvsError(f"{cell}: cannot read KLayout LVS log {log} ({error})") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise KlvsError(f"{cell}: KLayout LVS log {log} is empty")
    messages = [message for message in map(_message, lines) if message is not None]

    # The deck appends to an existing log, so a rerun into the same folder
    # leaves several runs in one file and an old verdict may still be in it.
    layouts = [message[len(START):] for message in messages if message.startswith(START)]
    if not layouts:
        raise KlvsError(f"{cell}: {log} is not a log of the kit's LVS deck")
    if len(layouts) > 1:
        raise KlvsError(f"{cell}: {log} holds {len(layouts)} LVS runs; clear the run folder and run again")

    # The deck's log names the layout file, not the top cell; run_lvs.py
    # names the log after the layout file the same way.
    layout_name = Path(layouts[0]).name.split(".")[0]
    if layout_name != cell:
        raise KlvsError(f"{cell}: {log} is a run on {layouts[0]}, not on {cell}")

    if MISMATCH in text.lower():
        raise KlvsError(f"{cell}: KLayout LVS netlists don't match ({log})")
    last = _message(lines[-1])
    if last is None or not END.fullmatch(last):
        raise KlvsError(f"{cell}: {log} is cut off before the end of the LVS run")
    if MATCH not in messages:
        raise KlvsError(f"{cell}: {log} lacks the line {MATCH!r}")
    return f"{cell}: KLayout LVS netlists match ({log})"
