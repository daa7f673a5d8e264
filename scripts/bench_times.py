#!/usr/bin/env python3
"""Wall time of every bench run in a signoff out folder, from its deck or command and log times, as a table."""

import sys
from collections import defaultdict
from pathlib import Path


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: bench_times.py OUT_FOLDER [OUT_FOLDER ...]")
    minutes = defaultdict(list)
    for out in sys.argv[1:]:
        spec = Path(out) / "spec"
        if not spec.is_dir():
            raise SystemExit(f"{out}: no spec folder, so no bench ran there")
        # A deck bench leaves run.sp and run.log, a command bench command.log.cmd and command.log.
        starts = [(deck, deck.with_name("run.log")) for deck in spec.glob("*/**/run.sp")]
        starts += [(line, line.with_name("command.log")) for line in spec.glob("*/**/command.log.cmd")]
        for start, log in sorted(starts):
            if not log.exists():
                raise SystemExit(f"{start.parent}: a run with no log")
            bench = start.relative_to(spec).parts[0]
            minutes[(Path(out).name, bench)].append((log.stat().st_mtime - start.stat().st_mtime) / 60)
    print("| configuration | bench | runs | longest (min) | sum (min) |")
    print("|---|---|---|---|---|")
    for (config, bench), values in sorted(minutes.items(), key=lambda item: -max(item[1])):
        print(f"| {config} | {bench} | {len(values)} | {max(values):.1f} | {sum(values):.1f} |")


if __name__ == "__main__":
    main()
