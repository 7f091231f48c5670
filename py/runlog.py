#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# runlog.py: refuses a run with a failed operating point
# ---------------------------------------------------------------------------------------------
"""Usage: python3 py/runlog.py [FOLDER]      (default: $SIGNOFF_DIR)"""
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
