#!/usr/bin/env python3
"""Reads the row table that `signoff sim` leaves and decides whether `make` goes on.

A missed row is printed and the build goes on, since the main command must reach its plots; a row that
was not measured, or a table that cannot be read, stops it.
"""
import sys
from pathlib import Path

GOES_ON = ("met", "missed")


def statuses(text):
    """(row description, status) for every row of a signoff table."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not set(lines[1]) <= set("|-"):
        raise ValueError("not a signoff row table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Status" not in header:
        raise ValueError("the row table has no Status column")
    column = header.index("Status")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(header):
            raise ValueError(f"unreadable row: {line}")
        rows.append((cells[0], cells[column]))
    if not rows:
        raise ValueError("the row table holds no row")
    return rows


def verdict(rows):
    """The missed rows, and the rows that stop the build (not measured, or an unknown status)."""
    missed = [row for row in rows if row[1].startswith("missed")]
    stopping = [row for row in rows if not row[1].startswith(GOES_ON)]
    return missed, stopping


def main(argv):
    if len(argv) != 2:
        raise ValueError("usage: rows.py SIM_FOLDER (build/signoff/NAME.sim.BENCH)")
    table = Path(argv[1]) / "spec" / "table.md"
    if not table.is_file():
        raise FileNotFoundError(f"{table}: no row table; the bench did not run")
    missed, stopping = verdict(statuses(table.read_text()))
    for about, status in missed:
        print(f"row missed: {about} ({status})")
    for about, status in stopping:
        print(f"row without a figure: {about} ({status})", file=sys.stderr)
    return 1 if stopping else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ValueError, FileNotFoundError) as error:
        print(f"rows: {error}", file=sys.stderr)
        sys.exit(1)
