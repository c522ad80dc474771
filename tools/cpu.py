#!/usr/bin/env python3
"""Adds up the ngspice CPU seconds that the benches booked under a sign-off folder
(benches/simgate.py's ledgers), by bench and in all, faults' reruns apart."""
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import simgate  # noqa: E402


def bench_of(ledger, top):
    """(group, bench) of a ledger: group 'faults/NAME' for a fault's rerun, else 'spec'."""
    parts = ledger.relative_to(top).parts
    if "spec" not in parts:
        raise ValueError(f"{ledger}: no spec/ in its path")
    i = parts.index("spec")
    group = "spec" if i == 0 else "/".join(parts[:2])
    return group, parts[i + 1]


def totals(top):
    by = defaultdict(float)
    for ledger in sorted(Path(top).rglob(simgate.LEDGER)):
        by[bench_of(ledger, Path(top))] += simgate.cpu_seconds(ledger)
    return dict(by)


def main(argv):
    top = Path(argv[1] if len(argv) > 1 else ROOT / "build/signoff/pll")
    if not top.is_dir():
        print(f"no sign-off folder {top}")
        return 1
    by = totals(top)
    if not by:
        print(f"no ngspice CPU ledger under {top}")
        return 1
    for (group, bench), s in sorted(by.items()):
        print(f"{group:40s} {bench:10s} {s:8.0f} s")
    print(f"ngspice CPU in all: {sum(by.values()):.0f} s "
          f"(spec {sum(s for (g, _), s in by.items() if g == 'spec'):.0f} s, "
          f"faults {sum(s for (g, _), s in by.items() if g != 'spec'):.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
