#!/usr/bin/env python3
"""Refuses a bench run whose ngspice log shows a failed operating point.

ngspice 45 silently replaces an operating point that Newton, gmin stepping and source stepping
could not find with the end of a short transient ('Transient op started'): the figures of such a
run rest on a state that need not be a DC solution. Every bench's post runs this check on the
run folder's run.log; it exits 1 (so the run gives no figure) when the fallback shows, or when
the log is missing or empty.

    python3 py/runlog.py [FOLDER]      (default: $SIGNOFF_DIR)
"""
import os
import sys

MARK = "Transient op started"


class Refused(Exception):
    pass


def check(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise Refused(f"missing run log {path}")
    with open(path, errors="replace") as f:
        text = f.read()
    if not text.strip():
        raise Refused(f"empty run log {path}")
    if MARK in text:
        raise Refused(f"{path}: the operating point failed and ngspice fell back to a transient one")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        check(folder)
    except Refused as e:
        print(f"runlog: refused: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
