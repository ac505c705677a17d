"""doc/even_mode_q.rst from the two runs that make even-mode-q leaves in build/even_mode_q."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .crossed_report import (
    Bound,
    ReportError,
    extracted_cells,
    figures_printed,
    list_table,
    load_toml,
    paragraph,
    read_text,
    run_summaries,
    signoff_rows,
    times,
)

ROOT = Path(__file__).resolve().parents[1]
LIMITS = "signoff/bitchirp.limits.toml"
COMMAND = "python3 -m benches.even_mode_q_report build/even_mode_q doc/even_mode_q.rst"
CORNER = "slow_hot"
BENCHES = ("main", "phasenoise", "margin")
VARIANTS = {"default": "as designed", "raised": "loss raised"}
STRESS = Bound(None, 1.5, "bitchirp architecture, section Device stress")


@dataclass(frozen=True)
class Line:
    heading: str
    figure: str
    unit: str = ""
    digits: int = 2
    bound: object = "row"


# A line is held to its locked row at the corner, to the bound given, or to none.
LINES = (
    Line("Band code", "main.band_code", "", 0, None),
    Line("Output frequency (GHz)", "main.f_out_ghz", "GHz", 3),
    Line("Output power (dBm)", "main.p_out_dbm", "dBm", 2),
    Line("Fundamental rejection (dB)", "main.h1_rej_db", "dB", 1),
    Line("Supply power (mW)", "main.p_supply_mw", "mW", 2),
    Line("2f at tap A (mV)", "main.tap_2f_a_mv", "mV", 1, None),
    Line("2f at tap B (mV)", "main.tap_2f_b_mv", "mV", 1, None),
    Line("Largest core terminal voltage (V)", "main.core_vmax_v", "V", 3, STRESS),
    Line("Tank frequency (GHz)", "phasenoise.f0_ghz", "GHz", 3, None),
    Line("Tank amplitude, differential peak (V)", "phasenoise.amplitude_v", "V", 3, None),
    Line("Loaded Q, tails off", "phasenoise.loaded_q", "", 1, None),
    Line("Tank resistance, tails off (ohm)", "phasenoise.tank_ohm", "ohm", 0, None),
    Line("Noise factor", "phasenoise.noise_factor", "", 2, None),
    Line("Phase noise at 1 MHz (dBc/Hz)", "phasenoise.pn_1mhz_dbc", "dBc/Hz", 1),
    Line("Margin, core A alone", "margin.ratio_a"),
    Line("Margin, core B alone", "margin.ratio_b"),
    Line("Margin, both cores", "margin.ratio_both"),
)


# transformer


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ReportError(f"{where}: '{text}' is no number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def assignments(text, where):
    return {name.lower(): spice_number(value, where) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", text)}


def subckt_defaults(text, where):
    """Default parameters of subcircuit xfmr, from its .subckt line and continuations."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(r"\.subckt\s+xfmr\s", line, re.I)), None)
    if start is None:
        raise ReportError(f"{where}: no subcircuit xfmr")
    card = [lines[start]]
    for line in lines[start + 1 :]:
        if not line.startswith("+"):
            break
        card.append(line[1:])
    return assignments(" ".join(card), where)


def instance_overrides(text, where):
    """Parameters that the transformer's instance line XX sets."""
    found = [line for line in text.splitlines() if re.match(r"XX\s", line)]
    if len(found) != 1:
        raise ReportError(f"{where}: {len(found)} transformer instance lines XX, expected one")
    fields = found[0].split()
    if len(fields) < 8 or fields[7].lower() != "xfmr":
        raise ReportError(f"{where}: '{found[0]}' is not an instance of xfmr")
    return assignments(" ".join(fields[8:]), where)


@dataclass(frozen=True)
class Winding:
    frequency: float
    inductance: float
    resistance: float
    quality: float
    coupling: float

    @property
    def even_inductance(self):
        return self.inductance * (1 + self.coupling)

    @property
    def even_quality(self):
        return self.quality * (1 + self.coupling)


def winding(project):
    """One winding of the transformer that a project copy simulates, as xfmr.spice computes it."""
    model, top = project / "spice/xfmr.spice", project / "spice/bitchirp.spice"
    parameters = subckt_defaults(read_text(model), model)
    parameters.update(instance_overrides(read_text(top), top))
    missing = [name for name in ("lhalf", "khalf", "kcoil", "q", "fq") if name not in parameters]
    if missing:
        raise ReportError(f"{model}: no " + ", ".join(missing))
    inductance = 2 * parameters["lhalf"] * (1 + parameters["khalf"])
    quality = parameters["q"]
    if not quality > 0:
        raise ReportError(f"{top}: winding Q {quality:g}")
    resistance = 2 * math.pi * parameters["fq"] * inductance / quality
    return Winding(parameters["fq"], inductance, resistance, quality, parameters["kcoil"])


# one run


@dataclass
class Cell:
    value: float = None
    verdict: str = ""
    failure: str = ""


@dataclass
class Run:
    command: str
    winding: Winding
    cells: list
    errors: dict
    extracted: set
    wall: float
    cpu: float


def holding_rows(figure, rows):
    holding = [row for row in rows.values() if row.get("figure") == figure]
    if not holding:
        raise ReportError(f"no locked row holds {figure}")
    return [row for row in holding if CORNER in row.get("corners", [CORNER])], holding


def bound_of(line, rows):
    """The bound that a line is held to at the corner, or None.

    A row without samples is judged by signoff. signoff leaves the rows with
    samples out under --samples 0, so those are judged here on the nominal run.
    """
    if line.bound != "row":
        return line.bound
    here, _ = holding_rows(line.figure, rows)
    if not here:
        return None
    row = sorted(here, key=lambda row: bool(row.get("samples")))[0]
    return Bound(row.get("min"), row.get("max"), f"row {row['name']}", not row.get("samples"))


def run(folder, rows):
    command = read_text(folder / "command.txt").strip()
    if "signoff sim " not in command or f" --corner {CORNER} " not in command:
        raise ReportError(f"{folder / 'command.txt'}: not a signoff sim at {CORNER}")
    spec = folder / "signoff" / "spec"
    summaries = run_summaries(folder / "signoff.txt", CORNER)
    _, verdicts = signoff_rows(spec, CORNER, rows)

    printed, errors, extracted = {}, {}, set()
    for bench in BENCHES:
        if bench not in summaries:
            raise ReportError(f"{folder / 'signoff.txt'}: no run of bench {bench} at {CORNER}")
        extracted |= extracted_cells(spec / bench / CORNER / "cells.spice")
        if re.match(r"\w+=", summaries[bench]):
            printed.update(figures_printed(spec / bench / CORNER / "command.log", bench))
        else:
            errors[bench] = summaries[bench].rstrip(".")

    cells = []
    for line in LINES:
        bench = line.figure.split(".")[0]
        if bench in errors:
            cells.append(Cell(verdict="failed"))
            continue
        if line.figure not in printed:
            cells.append(Cell(verdict="failed", failure=f"bench {bench} printed no {line.figure.split('.')[1]}"))
            continue
        value = printed[line.figure]
        bound = bound_of(line, rows)
        if bound is None:
            verdict = ""
        elif bound.by_signoff:
            if line.figure not in verdicts:
                raise ReportError(f"{spec / 'table.md'}: no verdict on {line.figure}")
            verdict = verdicts[line.figure]
        else:
            verdict = "met" if bound.holds(value) else "missed"
        cells.append(Cell(value, verdict))

    wall, cpu = times(folder / "signoff.time")
    return Run(command, winding(folder / "project"), cells, errors, extracted, wall, cpu)


# document


def cell_text(cell, line):
    if cell.value is None:
        return "failed"
    text = f"{cell.value:.{line.digits}f}"
    return f"{text} ({cell.verdict})" if cell.verdict else text


def change_text(default, raised, line):
    if default.value is None or raised.value is None:
        return ""
    return f"{raised.value - default.value:+.{line.digits}f}"


def limit_text(line, rows):
    bound = bound_of(line, rows)
    if bound is None and line.bound == "row":
        _, holding = holding_rows(line.figure, rows)
        names = ", ".join(f"{row['name']} at {', '.join(row['corners'])}" for row in holding)
        return f"none at {CORNER} (row {names})"
    if bound is None:
        return "none"
    words = f"{bound.words(line.unit)}, {bound.source}"
    if line.bound != "row" or bound.by_signoff:
        return words
    samples = rows[bound.source.removeprefix("row ")]["samples"]
    return f"{words} over {samples} samples, nominal device judged here"


def misses(results):
    found = []
    for variant, result in results.items():
        label = VARIANTS[variant]
        for bench, error in result.errors.items():
            found.append(f"- {label}: bench {bench} failed, so its figures read failed. signoff says: {error}.")
        for line, cell in zip(LINES, result.cells):
            if cell.failure:
                found.append(f"- {label}: {line.heading} failed, {cell.failure}.")
            elif cell.verdict == "missed":
                found.append(f"- {label}: {line.heading} reads {cell_text(cell, line)}.")
    return found


def document(results, rows, corner, commit):
    default, raised = results["default"].winding, results["raised"].winding
    extracted = {name for result in results.values() for name in result.extracted}
    if extracted:
        source = (
            f"Every figure comes from {', '.join(sorted(extracted))}'s extracted netlist (capacitance only) with the "
            "other blocks as schematics, and the transformer, traps and buffer coil are lumped models."
        )
    else:
        source = "Every figure comes from the schematic netlists, since no cell was extracted in these runs."
    commands = list(dict.fromkeys(result.command.replace(f"/{name}/", "/VARIANT/") for name, result in results.items()))
    passives = [corner.get(part, "typ") for part in ("res", "cap", "hbt")]
    passives = passives[0] if len(set(passives)) == 1 else ", ".join(passives)

    lines = [
        f".. Generated by make even-mode-q with {COMMAND}. Do not edit by hand.",
        "",
        "Transformer loss in the even mode",
        "=================================",
        "",
        paragraph(
            f"Each winding of the transformer has Q {default.quality:g} at {default.frequency / 1e9:g} GHz on its own,",
            f"{default.inductance * 1e9:.2f} nH in series with {default.resistance:.2f} ohm. In the designed even mode",
            "both windings carry in-phase currents, so each sees L(1 + k) with the same series loss, and the",
            f"effective Q in operation is {default.even_quality:g}. Start-up margin, amplitude, start-up time and",
            "phase noise all rest on that figure. ``make even-mode-q`` shows how the macro fares if the real coil",
            f"is lossier than its model. It raises each winding's series resistance to {raised.resistance:.2f} ohm",
            f"(its own Q {raised.quality:g}), which brings the even-mode Q down to {raised.even_quality:g}, and runs",
            f"the main, phasenoise and margin benches at {CORNER} beside the macro as designed. The product keeps",
            f"Q {default.quality:g}. Nothing here is signed off.",
        ),
        "",
    ]
    transformer = [
        ("Own Q of each winding", lambda coil: f"{coil.quality:g}"),
        ("Series resistance of each winding (ohm)", lambda coil: f"{coil.resistance:.2f}"),
        ("Winding inductance (nH)", lambda coil: f"{coil.inductance * 1e9:.3f}"),
        ("Even-mode inductance L(1 + k) (nH)", lambda coil: f"{coil.even_inductance * 1e9:.3f}"),
        ("Even-mode Q", lambda coil: f"{coil.even_quality:g}"),
    ]
    lines += list_table(
        ["Transformer", "As designed", "Loss raised"],
        [[heading, shown(default), shown(raised)] for heading, shown in transformer],
    )
    lines += [
        "How the figures were made",
        "-------------------------",
        "",
        paragraph(
            "``make even-mode-q`` copies the working tree twice into build/even_mode_q (without build/ and",
            "the git folder), adds the built netlists, sequencer and extracted core to each copy, and remakes",
            "whatever is stale there. targets/even_mode_q.patch sets q on the transformer's instance line",
            "in the raised copy only. Each copy then runs",
        ),
        "",
        ".. code-block:: sh",
        "",
        *(f"   {command}" for command in commands),
        "",
        paragraph(
            f"with VARIANT default or raised. {CORNER} has {corner['process']} MOS, resistors, MIM and HBT at",
            f"{passives}, {corner['vdd']:g} V and {corner['temp']:g} C. ``--samples 0`` leaves out the",
            "margin rows, which ask for mismatch samples, and runs the margin bench once on the plain",
            "corner models, so the margin figures are the nominal device's and are judged here. The other",
            f"limits are the locked rows that signoff judges at {CORNER}. {source}",
        ),
        "",
        "Results",
        "-------",
        "",
        paragraph(
            "Each figure is marked met or missed against its limit where it has one. A figure of a bench",
            "that stopped, or one that its bench did not print, reads failed. The change is the raised",
            "run less the run as designed.",
        ),
        "",
    ]
    heading = {name: f"Even-mode Q {result.winding.even_quality:g}" for name, result in results.items()}
    lines += list_table(
        ["Figure", "Limit", heading["default"], heading["raised"], "Change"],
        [
            [
                line.heading,
                limit_text(line, rows),
                cell_text(results["default"].cells[index], line),
                cell_text(results["raised"].cells[index], line),
                change_text(results["default"].cells[index], results["raised"].cells[index], line),
            ]
            for index, line in enumerate(LINES)
        ],
    )
    lines += ["Misses", "------", ""]
    lines += misses(results) or ["Every figure meets its limit in both runs."]
    lines += [""]

    lines += [
        "Run",
        "---",
        "",
        paragraph(
            f"The runs were made from commit {commit.removesuffix('-dirty')}"
            + " with uncommitted changes in the working tree" * commit.endswith("-dirty")
            + ". Wall and CPU time count signoff and its simulators, and the two runs went side by side."
        ),
        "",
    ]
    # the runs go side by side, so the target takes the longer wall time
    wall = max(result.wall for result in results.values())
    cpu = sum(result.cpu for result in results.values())
    costs = [(VARIANTS[name].capitalize(), result.wall, result.cpu) for name, result in results.items()]
    lines += list_table(
        ["Run", "Wall (min)", "CPU (min)"],
        [[name, f"{wall / 60:.1f}", f"{cpu / 60:.1f}"] for name, wall, cpu in [*costs, ("Both", wall, cpu)]],
    )
    return "\n".join(lines).rstrip() + "\n"


def build(runs, limits_path=ROOT / LIMITS):
    runs = Path(runs)
    limits = load_toml(limits_path)
    rows = {row["name"]: row for row in limits.get("spec", [])}
    corner = next((corner for corner in limits.get("corner", []) if corner.get("name") == CORNER), None)
    if corner is None:
        raise ReportError(f"{limits_path} has no corner {CORNER}")
    results = {name: run(runs / name, rows) for name in VARIANTS}
    if not results["raised"].winding.even_quality < results["default"].winding.even_quality:
        raise ReportError(f"{runs / 'raised'}: the transformer's loss is not raised, so the patch did not take")
    commit = read_text(runs / "commit.txt").strip()
    if not commit:
        raise ReportError(f"{runs / 'commit.txt'} is empty")
    return document(results, rows, corner, commit), misses(results)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs")
    parser.add_argument("output")
    parser.add_argument("--limits", default=ROOT / LIMITS)
    args = parser.parse_args()
    try:
        text, missed = build(args.runs, args.limits)
    except ReportError as error:
        print(f"even_mode_q_report: {error}", file=sys.stderr)
        sys.exit(1)
    Path(args.output).write_text(text)
    print(f"{args.output}: {len(missed)} figures missed or failed" if missed else f"{args.output}: every figure met")


if __name__ == "__main__":
    main()
