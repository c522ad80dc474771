#!/usr/bin/env python3
"""Prints the result table of the last sign-off run (signoff's own spec/table.md:
every row with its worst figure, where and whether it is met), then the pending
list. It reads and prints; it judges nothing. Exits non-zero when there is no
table to print."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def newest_table():
    runs = [p for p in (ROOT / "build/signoff").glob("pll*/spec/table.md")]
    if not runs:
        return None
    return max(runs, key=lambda p: p.stat().st_mtime)


def main():
    table = newest_table()
    if table is None:
        print("no sign-off table: run `make signoff` or `make loop` first")
        return 1
    print(f"Result table of {table.relative_to(ROOT)}:\n")
    print(table.read_text().rstrip())
    pending = ROOT / "signoff/pending"
    if pending.is_file():
        print("\nPending (signoff/pending):\n")
        print(pending.read_text().rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
