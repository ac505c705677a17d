"""doc/pin_pushing.rst from the run that make pin-pushing leaves in build/pin_pushing."""

import argparse
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from .circuit import IREF
from .common import BenchError
from .crossed_report import (
    ReportError,
    extracted_cells,
    figures_printed,
    list_table,
    load_toml,
    read_text,
    run_summaries,
    times,
)
from .pin_pushing import CODE, MARGIN_DB, OFFSET, STEP, VTUNE, allowed_density

ROOT = Path(__file__).resolve().parents[1]
LIMITS = "signoff/bitchirp.limits.toml"
COMMAND = "python3 -m benches.pin_pushing_report build/pin_pushing doc/pin_pushing.rst"
BENCHES = ("phasenoise", "pin_pushing")
ROW = "phase_noise"
TOTAL = "phasenoise.pn_1mhz_dbc"

NEEDED = (
    TOTAL,
    "phasenoise.pn_code",
    "pin_pushing.f_out_ghz",
    "pin_pushing.tail_op_v",
    "pin_pushing.vb_var_op_v",
    "pin_pushing.h_vdd_tail_mv_per_v",
    "pin_pushing.h_vdd_tail_deg",
    "pin_pushing.h_vdd_ctrl_mv_per_v",
    "pin_pushing.h_vdd_ctrl_deg",
    "pin_pushing.h_iref_tail_mv_per_unit",
    "pin_pushing.h_iref_tail_deg",
    "pin_pushing.h_iref_ctrl_mv_per_unit",
    "pin_pushing.h_iref_ctrl_deg",
    "pin_pushing.k_tail_mhz_per_v",
    "pin_pushing.k_ctrl_mhz_per_v",
    "pin_pushing.k_direct_mhz_per_v",
    "pin_pushing.k_vdd_mhz_per_v",
    "pin_pushing.k_vdd_deg",
    "pin_pushing.k_iref_mhz_per_unit",
    "pin_pushing.k_iref_deg",
)


@dataclass
class Corner:
    printed: dict
    errors: dict
    extracted: set
    vdd_nv: float = None
    iref_ppm: float = None


def corner_run(spec, corner, summaries, ceiling):
    """Figures of both benches at one corner, and the allowed pin densities where both ran."""
    printed, errors, extracted = {}, {}, set()
    for bench in BENCHES:
        if bench not in summaries:
            raise ReportError(f"signoff ran no bench {bench} at {corner}")
        folder = spec / bench / corner
        extracted |= extracted_cells(folder / "cells.spice")
        if re.match(r"\w+=", summaries[bench]):
            printed.update(figures_printed(folder / "command.log", bench))
        else:
            errors[bench] = summaries[bench].rstrip(".")
    missing = [figure for figure in NEEDED if figure.split(".")[0] not in errors and figure not in printed]
    if missing:
        raise ReportError(f"{spec}: at {corner} the benches printed no " + ", ".join(missing))

    result = Corner(printed, errors, extracted)
    if errors:
        return result
    total = printed[TOTAL]
    try:
        vdd = allowed_density(total, printed["pin_pushing.k_vdd_mhz_per_v"] * 1e6, ceiling)
        iref = allowed_density(total, printed["pin_pushing.k_iref_mhz_per_unit"] * 1e6, ceiling)
    except BenchError as error:
        raise ReportError(f"{spec}: at {corner}, {error}") from None
    result.vdd_nv, result.iref_ppm = vdd * 1e9, iref * 1e6
    return result


# document


def paragraph(*parts):
    return textwrap.fill(" ".join(parts), 100, break_on_hyphens=False)


def figure(name, digits):
    return lambda run: f"{run.printed['pin_pushing.' + name]:.{digits}f}"


def phasor(name, unit, digits):
    def show(run):
        magnitude, degrees = run.printed[f"pin_pushing.{name}_{unit}"], run.printed[f"pin_pushing.{name}_deg"]
        return f"{magnitude:.{digits}f} at {degrees:+.0f} deg"

    return show


def allowance(name, digits, scale=1.0):
    def show(run):
        value = getattr(run, name)
        return "none" if value == 0 else f"{value * scale:.{digits}f}"

    return show


def parts(pin, unit, digits):
    """Magnitudes of a pin gain's paths: tail gates, control voltage and, for VDD, the direct path."""

    def show(run):
        figures = {name.removeprefix("pin_pushing."): value for name, value in run.printed.items()}
        found = [abs(figures[f"k_{path}_mhz_per_v"] * figures[f"h_{pin}_{path}_{unit}"]) / 1e3 for path in ("tail", "ctrl")]
        if pin == "vdd":
            found.append(abs(figures["k_direct_mhz_per_v"]))
        return " / ".join(f"{value:.{digits}f}" for value in found)

    return show


def total(run):
    return f"{run.printed[TOTAL]:.1f} (code {run.printed['phasenoise.pn_code']:.0f})"


BOTH = ("pin_pushing", "phasenoise")

# heading, the benches that a line needs, and its cell from a corner's figures
LINES = (
    ("Output frequency (GHz)", ("pin_pushing",), figure("f_out_ghz", 3)),
    ("Tail gates at the operating point (V)", ("pin_pushing",), figure("tail_op_v", 3)),
    ("VB_VAR at the operating point (V)", ("pin_pushing",), figure("vb_var_op_v", 3)),
    ("H from VDD to the tail gates (mV/V)", ("pin_pushing",), phasor("h_vdd_tail", "mv_per_v", 2)),
    ("H from VDD to the control voltage (mV/V)", ("pin_pushing",), phasor("h_vdd_ctrl", "mv_per_v", 0)),
    ("H from IREF to the tail gates (mV per unit)", ("pin_pushing",), phasor("h_iref_tail", "mv_per_unit", 3)),
    ("H from IREF to the control voltage (mV per unit)", ("pin_pushing",), phasor("h_iref_ctrl", "mv_per_unit", 4)),
    ("K_tail (MHz/V)", ("pin_pushing",), figure("k_tail_mhz_per_v", 0)),
    ("K_ctrl (MHz/V)", ("pin_pushing",), figure("k_ctrl_mhz_per_v", 0)),
    ("K_direct (MHz/V)", ("pin_pushing",), figure("k_direct_mhz_per_v", 1)),
    ("K_VDD at 1 MHz (MHz/V)", ("pin_pushing",), phasor("k_vdd", "mhz_per_v", 0)),
    ("K_IREF at 1 MHz (MHz per unit)", ("pin_pushing",), phasor("k_iref", "mhz_per_unit", 3)),
    ("Paths of K_VDD, tail gates / control / direct (MHz/V)", ("pin_pushing",), parts("vdd", "mv_per_v", 0)),
    ("Paths of K_IREF, tail gates / control (MHz per unit)", ("pin_pushing",), parts("iref", "mv_per_unit", 3)),
    ("Phase-noise total at 1 MHz (dBc/Hz)", ("phasenoise",), total),
    ("Largest VDD noise (nV/sqrt(Hz))", BOTH, allowance("vdd_nv", 1)),
    ("Largest IREF noise (ppm/sqrt(Hz))", BOTH, allowance("iref_ppm", 2)),
    ("Largest IREF noise at 50 uA (pA/sqrt(Hz))", BOTH, allowance("iref_ppm", 0, IREF * 1e6)),
)


def cell_text(run, benches, show):
    return "failed" if any(bench in run.errors for bench in benches) else show(run)


def misses(runs, ceiling, row_max):
    found = []
    for name, run in runs.items():
        for bench, error in run.errors.items():
            found.append(f"- {name}: bench {bench} failed, so its figures read failed. signoff says: {error}.")
        if run.errors:
            continue
        total = run.printed[TOTAL]
        if total > row_max:
            found.append(f"- {name}: the phase-noise total of {total:.1f} dBc/Hz misses the row of {row_max:g} dBc/Hz.")
        if run.vdd_nv == 0:
            found.append(
                f"- {name}: the phase-noise total of {total:.1f} dBc/Hz is already above {ceiling:g} dBc/Hz, "
                "so no noise on VDD or IREF is allowed."
            )
    return found


def document(runs, corners, command, commit, ceiling, row_max, wall, cpu):
    extracted = {name for run in runs.values() for name in run.extracted}
    if extracted:
        source = (
            f"Every figure comes from {', '.join(sorted(extracted))}'s extracted netlist (capacitance only) "
            "with the other blocks as schematics, and the transformer, traps and buffer coil are lumped models."
        )
    else:
        source = "Every figure comes from the schematic netlists, since no cell was extracted in these runs."
    lines = [
        f".. Generated by make pin-pushing with {COMMAND}. Do not edit by hand.",
        "",
        "Pushing from VDD and IREF",
        "=========================",
        "",
        paragraph(
            "The benches drive VDD and IREF from ideal sources, so the phase noise that they report holds no",
            "noise from either pin. This page gives the gain from each pin to the output frequency at 1 MHz",
            "from the carrier, and the largest noise density on each pin that keeps the phase-noise total at",
            f"1 MHz {MARGIN_DB:g} dB inside the {ROW} row, that is at most {ceiling:g} dBc/Hz against the row's",
            f"{row_max:g} dBc/Hz. ``make pin-pushing`` runs it outside CI. Nothing here is signed off.",
        ),
        "",
        "How the figures were made",
        "-------------------------",
        "",
        "``make pin-pushing`` ran",
        "",
        ".. code-block:: sh",
        "",
        f"   {command}",
        "",
        paragraph(
            "targets/pin_pushing.toml includes the sign-off configuration whole and adds the pin_pushing",
            f"bench, which runs at band code {CODE} and VTUNE {VTUNE:g} V with both cores and the buffer on.",
            "An AC run at 1 MHz on the operating point, with the tanks not oscillating, gives the transfers",
            "H from a 1 V AC on VDD and from a 50 uA AC on the reference source, one unit of fractional change",
            "of IREF, to the tail gates (xana.tailg) and to the control voltage, the mean varactor gate of",
            "both cores less their mean VS.",
        ),
        "",
        paragraph(
            "Three pairs of settled runs of the band search's shape (3.5 ns at 2 ps) give the gains. The tail",
            "gates and VB_VAR are held at their operating points by ideal sources through 1 ohm, and each",
            f"pair steps one input by {STEP * 1e3:g} mV each way. Stepping the tail gates gives K_tail, and",
            "stepping VB_VAR gives K_ctrl, since at the operating point the varactor gates sit at VB_VAR and",
            "VS at VTUNE. K_ctrl is the gain on the gate less VS and is negative, because a higher gate",
            "voltage adds varactor capacitance. The tuning gain K_VCO has the other sign, since VTUNE moves",
            "VS. Stepping VDD with both nodes held gives K_direct, the supply's path through the tanks'",
            "common mode, the pair, the tail switches and the held logic inputs, which follow the supply.",
            "The varactor gates are AC-coupled to the tanks, whose common mode sits at VDD, so above",
            "VB_VAR's filter corner the supply also reaches the control voltage through the coupling",
            "capacitors. The AC run counts that path in H from VDD to the control voltage.",
        ),
        "",
        "The pin gains at 1 MHz combine the complex transfers with the gains as",
        "",
        ".. code-block:: text",
        "",
        "   K_VDD  = |K_tail H(VDD to tail gates) + K_ctrl H(VDD to control) + K_direct|",
        "   K_IREF = |K_tail H(IREF to tail gates) + K_ctrl H(IREF to control)|",
        "   v_max  = sqrt(2) fm sqrt(10^(L_max / 10) - 10^(L_tot / 10)) / K_pin",
        "",
        paragraph(
            f"with fm = {OFFSET / 1e6:g} MHz, L_max = {ceiling:g} dBc/Hz and L_tot the phasenoise bench's total",
            "at the same corner, which is that of the worse of codes 0 and 7 with its control and tail line",
            f"terms, while the pin gains are those of code {CODE}. The IREF density is given per unit and as a",
            f"current at {IREF * 1e6:g} uA. Where L_tot already reaches L_max no pin noise is allowed. {source}",
        ),
        "",
        "Results",
        "-------",
        "",
        paragraph(
            "Phasors give the magnitude and the phase at 1 MHz. The paths of a pin gain are the magnitudes",
            "of its terms, which add as phasors. A figure of a bench that stopped reads failed, and so do",
            "the allowed densities when either bench stopped.",
        ),
        "",
    ]
    lines += list_table(
        ["Figure", *corners],
        [[heading, *(cell_text(runs[name], benches, show) for name in corners)] for heading, benches, show in LINES],
    )
    lines += ["Misses", "------", ""]
    lines += misses(runs, ceiling, row_max) or [
        f"Every corner's phase-noise total lies under {ceiling:g} dBc/Hz, so each pin has an allowance."
    ]
    lines += [
        "",
        "Run",
        "---",
        "",
        paragraph(
            f"The run was made from commit {commit.removesuffix('-dirty')}"
            + " with uncommitted changes in the working tree" * commit.endswith("-dirty")
            + f". It took {wall / 60:.1f} min of wall time and {cpu / 60:.1f} min of CPU time, counting signoff"
            " and its simulators."
        ),
    ]
    return "\n".join(lines).rstrip() + "\n"


def phase_noise_row(limits, path):
    rows = [row for row in limits.get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1 or rows[0].get("figure") != TOTAL or not isinstance(rows[0].get("max"), (int, float)):
        raise ReportError(f"{path}: no row {ROW} with a max on {TOTAL}")
    return float(rows[0]["max"])


def build(runs, limits_path=ROOT / LIMITS):
    runs = Path(runs)
    limits = load_toml(limits_path)
    row_max = phase_noise_row(limits, limits_path)
    ceiling = row_max - MARGIN_DB
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise ReportError(f"{limits_path} has no corners")

    command = read_text(runs / "command.txt").strip()
    match = re.search(r" --corner (\S+)", command)
    if not command.startswith("signoff sim ") or not match:
        raise ReportError(f"{runs / 'command.txt'}: not a signoff sim with its corners")
    left_out = sorted(set(corners) - set(match[1].split(",")))
    if left_out:
        raise ReportError(f"{runs / 'command.txt'}: corners {', '.join(left_out)} were not run")
    spec = runs / "signoff" / "spec"
    results = {}
    for corner in corners:
        results[corner] = corner_run(spec, corner, run_summaries(runs / "signoff.txt", corner), ceiling)

    commit = read_text(runs / "commit.txt").strip()
    if not commit:
        raise ReportError(f"{runs / 'commit.txt'} is empty")
    wall, cpu = times(runs / "signoff.time")
    text = document(results, corners, command, commit, ceiling, row_max, wall, cpu)
    return text, misses(results, ceiling, row_max)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs")
    parser.add_argument("output")
    parser.add_argument("--limits", default=ROOT / LIMITS)
    args = parser.parse_args()
    try:
        text, missed = build(args.runs, args.limits)
    except ReportError as error:
        print(f"pin_pushing_report: {error}", file=sys.stderr)
        sys.exit(1)
    Path(args.output).write_text(text)
    print(f"{args.output}: {len(missed)} misses" if missed else f"{args.output}: every corner has an allowance")


if __name__ == "__main__":
    main()
