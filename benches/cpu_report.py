"""CPU minutes of a CI run by bench, beside the budget lines of the CPU table.

The budget is the table in the Verification section of the bitchirp
architecture: CPU minutes of a whole CI run, counted over every process that
.ci/run starts. The benches append their simulators' CPU time to
build/cpu_seconds.txt, one line a run. The faults run in copies of the
project and the builds run outside the benches, so they are the total less
the benches.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# table line: (benches on that line, budget in CPU minutes)
BUDGET = {
    "selftest": (("selftest",), 55),
    "margin": (("margin",), 36),
    "main": (("main",), 17),
    "tuning": (("tuning",), 16),
    "model": (("model",), 16),
    "phasenoise": (("phasenoise",), 12),
    "startup": (("startup",), 10),
    "leakage": (("leakage",), 9),
    "calibration": (("calibration",), 5),
    "detector": (("detector",), 3),
    "seq_flow and seq_bench": (("seq_flow", "seq_bench"), 4),
}
# planted faults, builds, extraction, tests and vco_core's own bench
REST = "faults, builds, extraction, tests"
# lines of the table whose bench is not built yet
NOT_BUILT = {"calibration"}
REST_BUDGET = 17
TOTAL_BUDGET = 200
WALL_BUDGET = 30


def summary(path):
    totals = defaultdict(float)
    runs = defaultdict(int)
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        parts = line.split()
        if len(parts) != 4:
            raise ValueError(f"{path}:{number}: expected 'bench corner sample seconds'")
        try:
            seconds = float(parts[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: {parts[3]!r} is not a number of seconds") from None
        totals[parts[0]] += seconds
        runs[parts[0]] += 1
    if not totals:
        raise ValueError(f"{path}: no runs recorded")
    return totals, runs


def table(totals, runs, total_minutes=None, wall_minutes=None):
    """Rows of (line, runs, CPU minutes or None, budget, note)."""
    rows = []
    listed = set()
    for line, (benches, budget) in BUDGET.items():
        count = sum(runs.get(bench, 0) for bench in benches)
        listed.update(benches)
        if count == 0:
            rows.append((line, 0, None, budget, "not built yet" if line in NOT_BUILT else "not run"))
            continue
        minutes = sum(totals[bench] for bench in benches) / 60
        rows.append((line, count, minutes, budget, "over" if minutes > budget else ""))

    others = sorted(set(totals) - listed)
    bench_minutes = sum(totals.values()) / 60
    if total_minutes is not None:
        rest = total_minutes - sum(totals[bench] for bench in listed if bench in totals) / 60
        note = ", ".join(f"{bench} {totals[bench] / 60:.1f}" for bench in others)
        flag = "over" if rest > REST_BUDGET else ""
        rows.append((REST, sum(runs[bench] for bench in others), rest, REST_BUDGET, " ".join(filter(None, [flag, note]))))
        rows.append(("total", sum(runs.values()), total_minutes, TOTAL_BUDGET, "over" if total_minutes > TOTAL_BUDGET else ""))
    else:
        for bench in others:
            rows.append((bench, runs[bench], totals[bench] / 60, None, "in the last line"))
        rows.append(("benches", sum(runs.values()), bench_minutes, None, ""))
    if wall_minutes is not None:
        flag = "over" if wall_minutes > WALL_BUDGET else ""
        rows.append(("wall time (budget on 8 cores)", None, wall_minutes, WALL_BUDGET, flag))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", help="build/cpu_seconds.txt")
    parser.add_argument("--total", type=float, help="CPU minutes of every process of the run")
    parser.add_argument("--wall", type=float, help="wall minutes of the run")
    options = parser.parse_args(argv)
    try:
        totals, runs = summary(options.record)
    except (OSError, ValueError) as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1

    print(f"{'line of the CPU table':38s} {'runs':>5s} {'CPU min':>8s} {'budget':>7s}")
    for line, count, minutes, budget, note in table(totals, runs, options.total, options.wall):
        shown = "-" if minutes is None else f"{minutes:.1f}"
        print(f"{line:38s} {'' if count is None else count:>5} {shown:>8s} {'' if budget is None else budget:>7} {note}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
