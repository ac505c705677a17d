"""Simulator CPU time by bench, from the lines that the benches append."""

import sys
from collections import defaultdict
from pathlib import Path


def summary(path):
    totals = defaultdict(float)
    runs = defaultdict(int)
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        parts = line.split()
        if len(parts) != 4:
            raise ValueError(f"{path}:{number}: expected 'bench corner sample seconds'")
        totals[parts[0]] += float(parts[3])
        runs[parts[0]] += 1
    if not totals:
        raise ValueError(f"{path}: no runs recorded")
    return totals, runs


def main():
    totals, runs = summary(sys.argv[1])
    for bench in sorted(totals):
        print(f"{bench:12s} {runs[bench]:4d} runs {totals[bench] / 60:7.1f} CPU min")
    print(f"{'total':12s} {sum(runs.values()):4d} runs {sum(totals.values()) / 60:7.1f} CPU min")


if __name__ == "__main__":
    main()
