"""make detector-mismatch: tank amplitudes from the macro, then detector and comparator over mismatch samples."""

import csv
import re
import subprocess
import sys
import time
from pathlib import Path

from measure.waveform import MeasureError, check_finite

from .common import ROOT
from .detector_amplitude import CASES
from .detector_mismatch import expected_bits

CONFIG = "targets/detector_mismatch.toml"
CORNER = "slow_hot"
SAMPLES = 40
CORES = 2
FOLDER = Path("build/detector_mismatch")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """Rows of signoff's values.csv as (row, where, value)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise MeasureError(f"{path}: header is not {','.join(COLUMNS)}")
    found = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(line)} fields, expected {len(COLUMNS)}")
        try:
            value = check_finite(line[0], line[2])
        except MeasureError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if line[4] != "schematic":
            raise MeasureError(f"{path}:{number}: figure from the {line[4]} netlist, not the schematic")
        found.append((line[0], line[1], value))
    return found


def amplitudes(values):
    """Tank amplitude of each case and the tank frequency in GHz, from the nominal run."""
    found = {}
    for row, _, value in values:
        if row in found:
            raise MeasureError(f"{row} appears twice")
        found[row] = value
    wanted = [f"tank_{case}" for case in CASES] + ["tank_frequency"]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError("no value for " + ", ".join(missing))
    return {case: found[f"tank_{case}"] for case in CASES}, found["tank_frequency"]


def sample_of(where):
    match = re.search(r"\bsample (\d+)$", where)
    if not match:
        raise MeasureError(f"{where!r} names no sample")
    return int(match[1])


def worst_cases(values, samples):
    """Per case: worst margin in mV, the sample that gave it, and how many decisions were wrong.

    Every case must hold exactly ``samples`` samples, the same ones for both figures.
    """
    margins = {case: {} for case in CASES}
    wrong = {case: {} for case in CASES}
    for row, where, value in values:
        kind, _, case = row.partition("_")
        table = {"margin": margins, "wrong": wrong}.get(kind, {}).get(case)
        if table is None:
            continue
        sample = sample_of(where)
        if sample in table:
            raise MeasureError(f"{row} has sample {sample} twice")
        if kind == "wrong" and value not in (0, 1):
            raise MeasureError(f"{row} is {value} in sample {sample}, not 0 or 1")
        table[sample] = value
    found = {}
    for case in CASES:
        if len(margins[case]) != samples or set(margins[case]) != set(wrong[case]):
            raise MeasureError(
                f"{case} has {len(margins[case])} margins and {len(wrong[case])} decisions, expected {samples} of each"
            )
        sample = min(margins[case], key=lambda one: (margins[case][one], one))
        found[case] = (margins[case][sample], sample, int(sum(wrong[case].values())))
    return found


def offsets(values):
    found = [value for row, _, value in values if row == "offset"]
    if not found:
        raise MeasureError("no comparator offset was recorded")
    return min(found), max(found)


def table(amplitude, worst, samples):
    expected = expected_bits(amplitude)
    lines = [f"{'case':<16}{'tank V':>9}{'bit':>5}{'worst margin mV':>18}{'sample':>8}{'wrong':>10}"]
    for case in CASES:
        value, sample, wrong = worst[case]
        lines.append(
            f"{case:<16}{amplitude[case]:>9.3f}{expected[case]:>5}{value:>18.1f}{sample:>8}{f'{wrong} of {samples}':>10}"
        )
    return "\n".join(lines)


def signoff_sim(bench, folder, cores, *extra):
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", str(cores), "--out", str(folder), *extra]
    print("$ " + " ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT).returncode


def main():
    began = time.monotonic()

    # tank amplitudes, nominal devices; the bench runs its two decks side by side
    folder = FOLDER / "amplitude"
    if signoff_sim("detector_amplitude", folder, 1):
        sys.exit("detector-mismatch: the tank amplitude run failed")
    amplitude, frequency = amplitudes(read_values(ROOT / folder / "spec/values.csv"))
    print(f"tank frequency {frequency:.4f} GHz")
    for case in CASES:
        print(f"tank_{case} = {amplitude[case]:.4g} V")

    # detector and comparator over the samples
    folder = FOLDER / "samples"
    given = [f"--at=tank_{case}={amplitude[case]:.6g}" for case in CASES] + [f"--at=tank_ghz={frequency:.6g}"]
    status = signoff_sim("detector_mismatch", folder, CORES, "--samples", str(SAMPLES), *given)
    values = read_values(ROOT / folder / "spec/values.csv")
    try:
        worst = worst_cases(values, SAMPLES)
    except MeasureError as error:
        sys.exit(f"detector-mismatch: {error} (signoff sim exited {status})")
    least, greatest = offsets(values)

    text = table(amplitude, worst, SAMPLES)
    text += f"\ncomparator offset from {least:.1f} to {greatest:.1f} mV over {SAMPLES} samples at {CORNER}"
    text += f"\nrun time {(time.monotonic() - began) / 60:.1f} min"
    print(text)
    (ROOT / FOLDER / "summary.txt").write_text(text + "\n")

    missed = [case for case, (value, _, wrong) in worst.items() if value < 0 or wrong]
    if missed:
        sys.exit("detector-mismatch: missed in " + ", ".join(missed))
    if status:
        sys.exit(f"detector-mismatch: signoff sim exited {status} with every case met; see its output above")


if __name__ == "__main__":
    main()
