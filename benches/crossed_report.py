"""doc/crossed_corners.rst from the runs that make crossed leaves in build/crossed."""

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "targets/crossed.toml"
LIMITS = "signoff/bitchirp.limits.toml"
COMMAND = "python3 -m benches.crossed_report build/crossed doc/crossed_corners.rst"
BENCHES = ("tuning", "margin", "startup", "main")
UNITS = ("peakdet_unit", "comparator_unit")
ARCHITECTURE = "bitchirp architecture, section Gain, amplitude and start-up"


class ReportError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bound:
    low: float = None
    high: float = None
    source: str = ""
    by_signoff: bool = False

    def holds(self, value):
        if value is None or math.isnan(value):
            return False
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def words(self, unit=""):
        unit = f" {unit}" if unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        if self.high == 0:
            return "0"
        return f"at most {self.high:g}{unit}"


@dataclass(frozen=True)
class Column:
    heading: str
    figures: tuple
    unit: str = ""
    digits: int = 2
    bound: object = "row"


TAIL_CURRENT = Bound(90, 110, f"{ARCHITECTURE}, tail current within 10% 5 ns after enable")
CORE_VMAX = Bound(None, 1.5, f"{ARCHITECTURE}, 1.5 V between any two terminals")
NO_FAILURE = Bound(None, 0, "the unit decks' own checks")

# A column's figures are held to their locked rows' bounds, or to the bound
# given where no locked row covers them, or to none.
COLUMNS = (
    Column("Band code", ("tuning.band_code", "main.band_code"), digits=0, bound=None),
    Column("Bottom (GHz)", ("tuning.f_bottom_ghz",), "GHz", 3),
    Column("Top (GHz)", ("tuning.f_top_ghz",), "GHz", 3),
    Column("Output (GHz)", ("main.f_out_ghz",), "GHz", 3),
    Column("Power (dBm)", ("main.p_out_dbm",), "dBm", 2),
    Column("Rejection (dB)", ("main.h1_rej_db",), "dB", 1),
    Column("Margin A, B, both", ("margin.ratio_a", "margin.ratio_b", "margin.ratio_both"), "", 2),
    Column("t80 A, B, both (ns)", ("startup.t80_a_ns", "startup.t80_b_ns", "startup.t80_both_ns"), "ns", 2),
    Column("Mode (deg)", ("startup.mode_phase_deg",), "deg", 4),
    Column(
        "Tail current at 5 ns, A, B, both (%)",
        ("startup.tail_current_5ns_pct_a", "startup.tail_current_5ns_pct_b", "startup.tail_current_5ns_pct_both"),
        "%",
        1,
        TAIL_CURRENT,
    ),
    Column(
        "Unit deck failures, detector, comparator",
        ("peakdet_unit.failures", "comparator_unit.failures"),
        "",
        0,
        NO_FAILURE,
    ),
    Column("Core Vmax (V)", ("main.core_vmax_v",), "V", 3, CORE_VMAX),
    Column("Taps 2f A, B (mV)", ("main.tap_2f_a_mv", "main.tap_2f_b_mv"), "mV", 1, None),
)


@dataclass
class Cell:
    values: tuple
    verdict: str = ""


@dataclass
class Crossing:
    command: str
    cells: list
    extracted: set
    wall: float
    cpu: float
    errors: dict


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is no number") from None


def bound_of(figure, column, rows):
    """The bound that one figure of a column is held to, or None.

    Where several locked rows hold a figure, the one without a corner list wins.
    """
    if column.bound != "row":
        return column.bound
    matching = sorted((row for row in rows.values() if row.get("figure") == figure), key=lambda row: "corners" in row)
    if not matching:
        raise ReportError(f"no locked row holds {figure}")
    row = matching[0]
    # signoff judges the margin rows only over their samples, so the nominal run is judged here
    by_signoff = not row.get("samples")
    return Bound(row.get("min"), row.get("max"), f"row {row['name']}", by_signoff)


# signoff's own output


def figures_printed(path, bench):
    """Figures a command bench printed as 'name = number'."""
    found = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[f"{bench}.{match[1]}"] = number(match[2], path)
    return found


def run_summaries(path, corner):
    """signoff sim's line for each bench at the corner: its figures, or its fault."""
    summaries = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(rf"(\w+) {re.escape(corner)}: (.*)", line.strip())
        if match:
            summaries[match[1]] = match[2]
    return summaries


def signoff_rows(folder, corner, rows):
    """Values (values.csv) and verdicts (table.md) of the rows that signoff judged at the corner."""
    about = {}
    for row in rows.values():
        label = row.get("about") or row["name"]
        if about.setdefault(label, row["figure"]) != row["figure"]:
            raise ReportError(f"two locked rows with different figures read '{label}'")

    values = {}
    path = folder / "values.csv"
    with open_or_fail(path) as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ReportError(f"{path}: not signoff's values table")
    for line in table[1:]:
        if len(line) != 5 or line[1] != corner:
            raise ReportError(f"{path}: unexpected line {line}")
        value = number(line[2], path)
        # the project's own rows are skipped, since only the locked rows' bounds count here
        if line[0] in rows:
            values[rows[line[0]]["figure"]] = value

    verdicts = {}
    path = folder / "table.md"
    lines = read_text(path).splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise ReportError(f"{path}: not signoff's table")
    for line in lines[2:]:
        parts = [part.strip().replace(r"\|", "|") for part in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(parts) != 8:
            raise ReportError(f"{path}: unexpected line '{line}'")
        status = parts[7]
        if status.startswith("met"):
            verdict = "met"
        elif status.startswith(("missed", "not measured")):
            verdict = "missed"
        else:
            raise ReportError(f"{path}: unknown status '{status}'")
        if parts[0] in about:
            verdicts[about[parts[0]]] = verdict
    return values, verdicts


def open_or_fail(path):
    try:
        return open(path, newline="")
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


# one crossing


def unit_failures(path):
    """Failure count that a unit deck printed, or the error that stopped it."""
    text = read_text(path)
    counts = re.findall(r"(?m)^failures = (\S+)\s*$", text)
    if counts:
        return number(counts[-1], path), ""
    errors = [line.strip() for line in text.splitlines() if re.search(r"error|abort", line, re.IGNORECASE)]
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return None, (errors or lines or ["empty log"])[0]


def times(path):
    """Wall, user and system seconds from the last line of GNU time's output."""
    lines = read_text(path).strip().splitlines()
    parts = lines[-1].split() if lines else []
    if len(parts) != 3:
        raise ReportError(f"{path}: expected 'wall user system' seconds")
    wall, user, system = (number(part, path) for part in parts)
    return wall, user + system


def extracted_cells(path):
    """Cells that signoff handed to a bench as extracted netlists rather than schematics."""
    if not path.is_file():
        return set()
    return set(re.findall(r"(?m)^\* (\w+), extracted by ", read_text(path)))


def crossing(folder, corner, rows):
    command = read_text(folder / "command.txt").strip()
    if not (command.startswith("signoff sim ") and f" --corner {corner} " in command):
        raise ReportError(f"{folder / 'command.txt'}: not a signoff sim at {corner}")
    spec = folder / "signoff" / "spec"
    summaries = run_summaries(folder / "signoff.txt", corner)
    values, verdicts = signoff_rows(spec, corner, rows)

    printed, errors, extracted = {}, {}, set()
    for bench in BENCHES:
        if bench not in summaries:
            raise ReportError(f"{folder / 'signoff.txt'}: no run of bench {bench} at {corner}")
        extracted |= extracted_cells(spec / bench / corner / "cells.spice")
        if re.match(r"\w+=", summaries[bench]):
            printed.update(figures_printed(spec / bench / corner / "command.log", bench))
        else:
            errors[bench] = summaries[bench]

    for deck in UNITS:
        count, error = unit_failures(folder / "units" / f"{deck}.log")
        if error:
            errors[deck] = error
        else:
            printed[f"{deck}.failures"] = count

    cells = []
    for column in COLUMNS:
        numbers, verdicts_here = [], []
        for figure in column.figures:
            bench = figure.split(".")[0]
            if bench in errors:
                numbers.append(None)
                verdicts_here.append("missed")
                continue
            value = values.get(figure, printed.get(figure))
            if value is None:
                raise ReportError(f"{folder}: {figure} was not printed")
            numbers.append(value)
            bound = bound_of(figure, column, rows)
            if bound is None:
                continue
            if bound.by_signoff:
                if figure not in verdicts:
                    raise ReportError(f"{spec / 'table.md'}: no verdict on {figure}")
                verdicts_here.append(verdicts[figure])
            else:
                verdicts_here.append("met" if bound.holds(value) else "missed")
        verdict = "" if not verdicts_here else "missed" if "missed" in verdicts_here else "met"
        cells.append(Cell(tuple(numbers), verdict))

    wall, cpu = times(folder / "signoff.time")
    unit_times = [times(folder / "units" / f"{deck}.time") for deck in UNITS]
    # the two unit decks run side by side
    wall += max(time[0] for time in unit_times)
    cpu += sum(time[1] for time in unit_times)
    return Crossing(command, cells, extracted, wall, cpu, errors)


# document


def show(value, digits):
    if value is None:
        return "crashed"
    return f"{value:.{digits}f}"


def cell_text(cell, column):
    text = " / ".join(show(value, column.digits) for value in cell.values)
    return f"{text} ({cell.verdict})" if cell.verdict else text


def list_table(headings, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(map(str, widths)))
    out.append("")
    for line in [headings, *lines]:
        for index, text in enumerate(line):
            out.append(("   * - " if index == 0 else "     - ") + text)
    return out + [""]


def paragraph(*parts):
    return textwrap.fill(" ".join(parts), 100)


def count(number):
    words = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine")
    return words[number] if number < len(words) else str(number)


def part_name(corner, part):
    return corner.get(part, "typ")


def netlist_words(extracted):
    if not extracted:
        return "schematic"
    return ", ".join(sorted(extracted)) + " extracted, the rest schematic"


def document(config, limits, results, commit):
    rows = {row["name"]: row for row in limits.get("spec", [])}
    corners = config["corner"]
    commands = list(dict.fromkeys(result.command.replace(name, "CROSSING") for name, result in results.items()))
    if any(result.extracted for result in results.values()):
        source = (
            "The figures come from the netlists that the crossings table names for each crossing, "
            "and the unit decks always simulate the detector and comparator schematics."
        )
    else:
        source = "The figures come from the schematic netlists, since no cell was extracted in these runs."
    lines = [
        f".. Generated by make crossed with {COMMAND}. Do not edit by hand.",
        "",
        "Crossed corners",
        "===============",
        "",
        paragraph(
            "The four locked corners (tt, slow_cold, slow_hot and fast_hot) move process, passives, supply",
            "and temperature together. The specification's ranges also allow the crossings below, which",
            "none of them visits. Each block's shortest bench was run once at each crossing, outside CI,",
            f"by ``make crossed``. {source} Nothing here is signed off.",
        ),
        "",
    ]
    lines += list_table(
        ["Crossing", "MOS", "Resistors, MIM, HBT", "VDD (V)", "Temperature (C)", "Netlists"],
        [
            [
                corner["name"],
                corner["process"],
                ", ".join(part_name(corner, part) for part in ("res", "cap", "hbt")),
                f"{corner['vdd']:g}",
                f"{corner['temp']:g}",
                netlist_words(results[corner["name"]].extracted),
            ]
            for corner in corners
        ],
    )
    lines += [
        "How the figures were made",
        "-------------------------",
        "",
        "For each crossing, ``make crossed`` ran",
        "",
        ".. code-block:: sh",
        "",
        *(f"   {command}" for command in commands),
        "",
        paragraph(
            "and then the detector and comparator unit decks (tests/cases) in ngspice, with signoff's model",
            "header of that crossing as their corner.inc. targets/crossed.toml includes the sign-off",
            f"configuration whole and adds the {count(len(corners))} crossings as corners, so the cells and",
            "benches are the same as in sign-off. ``--samples 0`` drops the margin rows, which ask for 40",
            "mismatch samples, and runs the margin bench once on the plain corner models, so margin is the",
            "nominal device. The sequencer is digital and has no analog corner, so it is not run here.",
            "Phase noise, self-test and the mismatch runs are not run at the crossings either.",
        ),
        "",
        "Results",
        "-------",
        "",
        paragraph(
            "Each cell gives the figures and whether they meet the bound in the next table. A bench that",
            "stopped with an error counts as missed and reads crashed.",
        ),
        "",
    ]
    lines += list_table(
        ["Crossing", *(column.heading for column in COLUMNS)],
        [
            [corner["name"], *(cell_text(cell, column) for cell, column in zip(results[corner["name"]].cells, COLUMNS))]
            for corner in corners
        ],
    )

    bounds = []
    for column in COLUMNS:
        found = [bound_of(figure, column, rows) for figure in column.figures]
        if found[0] is None:
            bounds.append([column.heading, ", ".join(column.figures), "none", "reported only"])
            continue
        source = found[0].source
        if len(found) > 1 and column.bound == "row":
            source = "rows " + ", ".join(bound.source.removeprefix("row ") for bound in found)
        if column.bound != "row":
            judged = f"{source} (no locked row)"
        elif found[0].by_signoff:
            judged = f"{source}, judged by signoff"
        else:
            judged = f"{source} at the nominal device, judged here (signoff judges these rows only over their samples)"
        bounds.append([column.heading, ", ".join(column.figures), found[0].words(column.unit), judged])
    lines += ["Bounds", "------", ""]
    lines += list_table(["Column", "Figures", "Bound", "From"], bounds)

    misses = []
    for name, result in results.items():
        for cell, column in zip(result.cells, COLUMNS):
            if cell.verdict == "missed" and None not in cell.values:
                misses.append(f"- {name}: {column.heading} reads {cell_text(cell, column)}.")
        for bench, error in result.errors.items():
            misses.append(f"- {name}: {bench} crashed, {error.rstrip('.')}.")
    lines += ["Misses", "------", ""]
    lines += misses or ["Every figure meets its bound at every crossing."]
    lines += [""]

    total_wall = sum(result.wall for result in results.values())
    total_cpu = sum(result.cpu for result in results.values())
    lines += [
        "Run",
        "---",
        "",
        paragraph(
            f"The runs were made from commit {commit.removesuffix('-dirty')}"
            + " with uncommitted changes in the working tree" * commit.endswith("-dirty")
            + ". Wall and CPU time of each crossing count signoff and the unit decks with their simulators."
        ),
        "",
    ]
    lines += list_table(
        ["Crossing", "Wall (min)", "CPU (min)"],
        [[name, f"{result.wall / 60:.1f}", f"{result.cpu / 60:.1f}"] for name, result in results.items()]
        + [["all", f"{total_wall / 60:.1f}", f"{total_cpu / 60:.1f}"]],
    )
    return "\n".join(lines).rstrip() + "\n"


def build(runs, config_path=ROOT / CONFIG, limits_path=ROOT / LIMITS):
    runs = Path(runs)
    config, limits = load_toml(config_path), load_toml(limits_path)
    locked = {corner["name"] for corner in limits.get("corner", [])}
    crossings = [corner["name"] for corner in config.get("corner", []) if corner["name"] not in locked]
    if not crossings:
        raise ReportError(f"{config_path} has no corner of its own")
    config = {"corner": [corner for corner in config["corner"] if corner["name"] in crossings]}
    rows = {row["name"]: row for row in limits.get("spec", [])}
    results = {name: crossing(runs / name, name, rows) for name in crossings}
    commit = read_text(runs / "commit.txt").strip()
    if not commit:
        raise ReportError(f"{runs / 'commit.txt'} is empty")
    return document(config, limits, results, commit)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs")
    parser.add_argument("output")
    parser.add_argument("--config", default=ROOT / CONFIG)
    parser.add_argument("--limits", default=ROOT / LIMITS)
    args = parser.parse_args()
    try:
        text = build(args.runs, args.config, args.limits)
    except ReportError as error:
        print(f"crossed_report: {error}", file=sys.stderr)
        sys.exit(1)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
