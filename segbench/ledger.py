"""CI ledger: simulation time of each bench in signoff run folders, from each deck's and log's times.

Every ngspice run writes its deck when it starts and its log until it ends, so the time between
the two is the run's wall time, which is its CPU time where no more runs than cores are going."""

import argparse
from collections import defaultdict
from pathlib import Path


def bench_runs(folder):
    """(bench, seconds) for every deck with a log under a signoff run folder."""
    for deck in folder.rglob("*.sp"):
        log = deck.with_suffix(".log")
        if not log.exists():
            continue
        parts = deck.relative_to(folder).parts
        bench = parts[1] if parts[0] == "spec" and len(parts) > 2 else parts[0]
        yield bench, max(0.0, log.stat().st_mtime - deck.stat().st_mtime)


def main():
    options = argparse.ArgumentParser(description="simulation minutes by bench from signoff run folders")
    options.add_argument("folders", nargs="+", type=Path)
    options = options.parse_args()

    minutes, runs = defaultdict(float), defaultdict(int)
    for folder in options.folders:
        if not folder.is_dir():
            raise SystemExit(f"no run folder {folder}")
        for bench, seconds in bench_runs(folder):
            key = f"{folder.name}:{bench}"
            minutes[key] += seconds / 60
            runs[key] += 1
    if not minutes:
        raise SystemExit("no deck with a log in the run folders")

    print("| Bench | Simulations | Minutes |")
    print("|---|---|---|")
    for key in sorted(minutes, key=minutes.get, reverse=True):
        print(f"| {key} | {runs[key]} | {minutes[key]:.1f} |")
    print(f"| all | {sum(runs.values())} | {sum(minutes.values()):.1f} |")


if __name__ == "__main__":
    main()
