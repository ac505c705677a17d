"""Datasheet figures from the run folders of the startup, phasenoise, selftest and model benches."""

import argparse
import re
from pathlib import Path

import numpy as np

from measure.band import BAND_BOTTOM, BAND_TOP
from measure.phasenoise import (
    control_dbc,
    coupled_cores,
    density_at,
    leeson_dbc,
    pushing_dbc,
    refer_to_harmonic,
    total_dbc,
)
from measure.startup import envelope, final_amplitude
from measure.waveform import MeasureError, read_wrdata

from . import selftest, startup
from .circuit import THRESHOLD
from .common import BenchError
from .model_va import band_code, evaluate, read_parameters
from .phasenoise import CODES, TAIL_DEVICES, control_record
from .tuning import SWEEP

STARTUP_LABELS = {"a": "core A alone", "b": "core B alone", "both": "both cores (core A's tank)"}
PHASE_NOISE_FIGURES = (
    "f0_ghz",
    "amplitude_v",
    "tank_ohm",
    "loaded_q",
    "noise_factor",
    "pair_leaf_flicker_corner_mhz",
    "pn_1mhz_dbc",
    "pn_leeson_dbc",
    "pn_ctrl_dbc",
    "pn_tail_dbc",
    "kvco_ghz_per_v",
    "ktail_ghz_per_v",
    "v_ctrl_nv",
    "v_tail_nv",
    "pn_code",
)
OFFSETS = (1e4, 1e8)
MARKED_OFFSET = 1e6

# The printed figures carry six digits, so the curve must give the bench's
# own 1 MHz figure far closer than this.
REPRODUCED_DB = 0.01

SELFTEST_RUNS = {"healthy": "healthy", "dead_b": "core B's tail switch held off"}
SELFTEST_TRACES = (("en_a", "EN_A"), ("en_b", "EN_B"), ("strobe", "STROBE"), ("so", "SO"), ("so_valid", "SO_VALID"))
FIGURE = {"figsize": (6.4, 3.6), "dpi": 100}
FIGURE_NUMBER = re.compile(r"^(\w+) = (\S+)$")


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


# Run folder

def conditions(folder):
    """Corner name, VDD and temperature from the header that signoff wrote into a run folder."""
    path = Path(folder) / "header.spice"
    try:
        text = path.read_text()
    except OSError:
        raise MeasureError(f"{path}: no corner header") from None
    corner = text.splitlines()[0][1:].strip() if text.startswith("*") else ""
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not corner or not vdd or not temp:
        raise MeasureError(f"{path}: no corner name, .param vdd or .temp")
    try:
        return corner, float(vdd.group(1)), float(temp.group(1))
    except ValueError:
        raise MeasureError(f"{path}: VDD or temperature is not a number") from None


def netlist_view(folder):
    """Which vco_core the run simulated, from the heading of its cells."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError:
        raise MeasureError(f"{path}: no cell netlist") from None
    return "extracted vco_core" if "* vco_core, extracted" in text else "vco_core schematic"


def printed_figures(folder, names):
    """Figures that a command bench printed as 'name = number', which signoff keeps in command.log."""
    path = Path(folder) / "command.log"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise MeasureError(f"{path}: no bench output") from None
    found = {}
    for line in lines:
        match = FIGURE_NUMBER.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: the bench printed no " + ", ".join(missing))
    return found


def title(description, folder, run, corner):
    """What the figure shows, at which corner and on which core, over the run that made it."""
    return f"{description}, {corner}, {netlist_view(folder)}\n{run or f'run folder {Path(folder)}'}"


# Start-up

def startup_curves(folder):
    """Per state: time from the enable, the tank envelope, the final amplitude and t80."""
    corner, vdd, _ = conditions(folder)
    curves = {}
    for state in startup.STATES:
        record = read_wrdata(Path(folder) / f"startup_{state}.txt", names=startup.RECORD)
        core = "b" if state == "b" else "a"
        tank = record[f"tank_{core}"]
        try:
            enable = startup.rising_edge(record.time, record[f"en_{core}"], vdd / 2)
            settled, frequency = startup.startup_time(record.time, tank, enable)
        except BenchError as error:
            raise MeasureError(f"start-up of {state}: {error}") from None
        if frequency is None:
            raise MeasureError(f"start-up of {state}: the tank has not settled by the end of the record")
        centres, amplitudes = envelope(record.time, tank, frequency=frequency, start=enable)
        final = final_amplitude(centres, amplitudes, startup.FINAL)
        curves[state] = (centres - enable, amplitudes, final, settled)
    return corner, curves


def startup_plot(folder, output, run=None):
    """Tank envelopes of the three states from their enable, t80 marked; returns t80 by state."""
    corner, curves = startup_curves(folder)
    plt = pyplot()
    figure, axes = plt.subplots(**FIGURE)
    for state, (time, amplitudes, final, settled) in curves.items():
        label = f"{STARTUP_LABELS[state]}, t80 {settled * 1e9:.2f} ns"
        line, = axes.plot(time * 1e9, amplitudes, linewidth=1, label=label)
        axes.plot(settled * 1e9, 0.8 * final, "o", color=line.get_color(), markersize=5)
    axes.set_xlim(0, None)
    axes.set_ylim(0, None)
    axes.set_xlabel("time from EN_A or EN_B (ns)")
    axes.set_ylabel("differential tank amplitude (V peak)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(title("Start-up, dots at 80% of final amplitude", folder, run, corner), fontsize=8)
    save(figure, output)
    return {state: curve[3] for state, curve in curves.items()}


# Phase noise

def phase_noise_curve(figures, temperature, offsets):
    """Leeson's estimate at the output for each offset: one core at f0, doubled, two cores locked."""
    values = []
    for offset in offsets:
        fundamental = leeson_dbc(
            offset,
            figures["f0_ghz"] * 1e9,
            figures["amplitude_v"],
            figures["tank_ohm"],
            figures["loaded_q"],
            figures["noise_factor"],
            temperature + 273.15,
            figures["pair_leaf_flicker_corner_mhz"] * 1e6,
        )
        values.append(coupled_cores(refer_to_harmonic(fundamental)))
    return np.array(values)


def phase_noise_terms(folder, figures, temperature, offsets):
    """Leeson's term, the control and tail terms and their total at the output
    for each offset, in the code that the bench reported. The control term
    comes from that code's recorded noise spectrum and its K_VCO, the tail
    term from the line's spectrum, the tail leaf's own and K_tail."""
    code = figures["pn_code"]
    if code not in CODES:
        raise MeasureError(f"the bench printed code {code:g}, not one of {CODES}")

    def spectrum(name):
        record = read_wrdata(Path(folder) / f"{name}.txt", names=["density"])
        return density_at(record.time, record["density"], offsets)

    leeson = phase_noise_curve(figures, temperature, offsets)
    control = control_dbc(offsets, figures["kvco_ghz_per_v"] * 1e9, spectrum(control_record(int(code))))
    line, device = spectrum(f"tail_line_{int(code)}"), spectrum("tail_leaf")
    tail = pushing_dbc(offsets, figures["ktail_ghz_per_v"] * 1e9, np.sqrt(line**2 + device**2 / TAIL_DEVICES))
    return leeson, control, tail, total_dbc(leeson, control, tail)


def phase_noise_plot(folder, output, run=None):
    """Leeson's term, the control and tail terms and their total from the
    bench's figures and its noise records, 1 MHz marked; returns the 1 MHz total."""
    corner, _, temperature = conditions(folder)
    figures = printed_figures(folder, PHASE_NOISE_FIGURES)
    terms = phase_noise_terms(folder, figures, temperature, np.array([MARKED_OFFSET]))
    for value, name in zip(terms, ("pn_leeson_dbc", "pn_ctrl_dbc", "pn_tail_dbc", "pn_1mhz_dbc")):
        if abs(value[0] - figures[name]) > REPRODUCED_DB:
            raise MeasureError(
                f"the curve gives {value[0]:.2f} dBc/Hz at 1 MHz but the bench printed {name} {figures[name]:.2f}"
            )
    marked = float(terms[-1][0])
    offsets = np.logspace(np.log10(OFFSETS[0]), np.log10(OFFSETS[1]), 161)
    leeson, control, tail, total = phase_noise_terms(folder, figures, temperature, offsets)
    corner_offset = figures["pair_leaf_flicker_corner_mhz"] * 1e6
    code = int(figures["pn_code"])

    plt = pyplot()
    figure, axes = plt.subplots(**FIGURE)
    axes.semilogx(offsets, total, linewidth=1.2, color="C0", label="total")
    axes.semilogx(offsets, leeson, linewidth=0.9, linestyle="--", color="C1", label="Leeson's term")
    axes.semilogx(offsets, control, linewidth=0.9, linestyle=":", color="C2", label="control line")
    axes.semilogx(offsets, tail, linewidth=0.9, linestyle="-.", color="C3", label="tail line")
    axes.plot(MARKED_OFFSET, marked, "o", markersize=5, color="C0")
    axes.annotate(f"{marked:.1f} dBc/Hz at 1 MHz", (MARKED_OFFSET, marked), textcoords="offset points",
                  xytext=(8, 8), fontsize=8)
    if OFFSETS[0] < corner_offset < OFFSETS[1]:
        axes.axvline(corner_offset, linestyle=":", linewidth=0.8, color="gray")
        axes.text(corner_offset, total.min(), " flicker corner", fontsize=7, color="gray", va="bottom")
    parameters = (
        f"code {code}, f0 {figures['f0_ghz']:.2f} GHz per core, output at twice f0\n"
        f"amplitude {figures['amplitude_v']:.3f} V, Rp {figures['tank_ohm']:.0f} ohm, QL {figures['loaded_q']:.1f}\n"
        f"F {figures['noise_factor']:.2f}, fc {frequency_text(corner_offset)}, {temperature:g} C, two cores locked\n"
        f"K_VCO {figures['kvco_ghz_per_v']:.2f} GHz/V, v_ctrl {figures['v_ctrl_nv']:.1f} nV/sqrt(Hz) at 1 MHz\n"
        f"K_tail {figures['ktail_ghz_per_v']:.2f} GHz/V, v_tail {figures['v_tail_nv']:.2f} nV/sqrt(Hz) at 1 MHz"
    )
    axes.text(0.98, 0.97, parameters, transform=axes.transAxes, fontsize=7, ha="right", va="top",
              bbox={"facecolor": "white", "edgecolor": "0.8", "linewidth": 0.5})
    axes.legend(fontsize=7, loc="lower left")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(offset) at RFOUT (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    description = f"Phase noise at RFOUT in code {code}, Leeson's term and the control and tail lines"
    axes.set_title(title(description, folder, run, corner), fontsize=8)
    save(figure, output)
    return MARKED_OFFSET, marked


def frequency_text(frequency):
    if frequency >= 1e6:
        return f"{frequency / 1e6:.3g} MHz"
    return f"{frequency / 1e3:.3g} kHz"


# Self-test

def shifted_bits(record, vdd):
    """The three pass bits, sampled on SO mid-bit after SO_VALID rises, as the bench reads them."""
    valid = selftest.rising_edges(record.time, record["so_valid"], vdd / 2)
    if valid.size != 1:
        raise MeasureError(f"SO_VALID rose {valid.size} times")
    samples = valid[0] + selftest.PERIOD / 2 + selftest.PERIOD * np.arange(3)
    if samples[-1] > record.time[-1]:
        raise MeasureError("the record ends before the last bit")
    return [int(np.interp(moment, record.time, record["so"]) > vdd / 2) for moment in samples]


def selftest_plot(folder, output, run=None):
    """Enables, strobe, OUT - REF, SO and SO_VALID of each recorded run; returns the bits by run."""
    corner, vdd, _ = conditions(folder)
    records = {}
    for name in SELFTEST_RUNS:
        path = Path(folder) / f"{name}.txt"
        if name == "healthy" or path.exists():
            records[name] = read_wrdata(path, names=selftest.RECORD)
    bits = {name: shifted_bits(record, vdd) for name, record in records.items()}

    plt = pyplot()
    figure, axes = plt.subplots(
        2, len(records), figsize=(4.2 * len(records), 4.6), dpi=100, sharex=True, squeeze=False,
        gridspec_kw={"height_ratios": [1, 1.3]},
    )
    for column, (name, record) in enumerate(records.items()):
        time = record.time * 1e9
        analog, logic = axes[0, column], axes[1, column]
        analog.plot(time, record["detector"] * 1e3, linewidth=0.8)
        analog.axhline(THRESHOLD * 1e3, linestyle="--", linewidth=0.8, color="gray")
        analog.text(time[0], THRESHOLD * 1e3, " VTH - VDD/2", fontsize=7, color="gray", va="bottom")
        for strobe in selftest.rising_edges(record.time, record["strobe"], vdd / 2):
            analog.axvline(strobe * 1e9, linestyle=":", linewidth=0.8, color="gray")
        analog.set_ylabel("OUT - REF (mV)", fontsize=8)
        analog.grid(True, linewidth=0.3)
        read = " ".join(str(bit) for bit in bits[name])
        analog.set_title(f"{SELFTEST_RUNS[name]}, bits A, B, both: {read}", fontsize=8)

        for row, (vector, label) in enumerate(reversed(SELFTEST_TRACES)):
            logic.plot(time, row + 0.7 * record[vector] / vdd, linewidth=0.8)
        logic.set_yticks(np.arange(len(SELFTEST_TRACES)) + 0.35)
        logic.set_yticklabels([label for _, label in reversed(SELFTEST_TRACES)], fontsize=7)
        logic.set_ylim(-0.2, len(SELFTEST_TRACES))
        logic.grid(True, axis="x", linewidth=0.3)
        logic.set_xlabel("time (ns)")
        logic.set_xlim(time[0], time[-1])
    figure.suptitle(title("Self-test sequence from TEST at 0.2 ns", folder, run, corner), fontsize=8)
    save(figure, output)
    return bits


# Tuning curves through the model

TUNING_CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
TUNING_GRID = tuple(round(0.15 + 0.05 * step, 2) for step in range(17))
SWEEP_FIGURES = tuple(f"f_{round(vtune * 100):03d}_ghz" for vtune in SWEEP)


def tuning_curves(folder):
    """The model's output frequency of every band code over VTUNE, and the
    whole circuit's sweep in the chosen code, from one corner's model run."""
    folder = Path(folder)
    _, _, temperature = conditions(folder)
    parameters_file = folder / "model_parameters.txt"
    try:
        parameters = read_parameters(parameters_file)
        code = band_code(parameters_file)
        points = [(number, vtune) for number in range(8) for vtune in TUNING_GRID]
        model = evaluate(folder / "model_plot", parameters, points, temperature)
    except BenchError as error:
        raise MeasureError(str(error)) from None
    curves = {number: np.array([model.frequencies[(number, vtune)] for vtune in TUNING_GRID]) for number in range(8)}
    printed = printed_figures(folder, SWEEP_FIGURES)
    measured = np.array([printed[name] * 1e9 for name in SWEEP_FIGURES])
    return code, curves, measured


def tuning_plot(folder, output, run=None):
    """Four panels, one a corner, from the model bench's run folders under ``folder``."""
    plt = pyplot()
    figure, panels = plt.subplots(2, 2, figsize=(7.2, 5.6), dpi=90, sharex=True, sharey=True)
    for corner, axes in zip(TUNING_CORNERS, panels.flat):
        corner_folder = Path(folder) / corner
        code, curves, measured = tuning_curves(corner_folder)
        axes.axhspan(BAND_BOTTOM / 1e9, BAND_TOP / 1e9, color="0.9", zorder=0)
        for number, curve in curves.items():
            chosen = number == code
            axes.plot(TUNING_GRID, curve / 1e9, linewidth=1.6 if chosen else 0.7, color="C0" if chosen else "0.45")
            end = (TUNING_GRID[-1], curve[-1] / 1e9)
            axes.annotate(str(number), end, fontsize=6, xytext=(2, 0), textcoords="offset points", va="center")
        axes.plot(SWEEP, measured / 1e9, "o", markersize=3, color="C3")
        axes.set_title(f"{corner}, code {code} chosen", fontsize=8)
        axes.grid(True, linewidth=0.3)
    for axes in panels[1]:
        axes.set_xlabel("VTUNE (V)")
    for axes in panels[:, 0]:
        axes.set_ylabel("f_out (GHz)")
    figure.suptitle(
        "Band codes 0 to 7 from the model fitted at each corner (lines), whole circuit with the\n"
        "extracted vco_core in the chosen code (dots), grey band 23.9 to 24.35 GHz\n" + (run or ""),
        fontsize=8,
    )
    save(figure, output)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "python3 -m benches.datasheet_plots (make datasheet-plots)"})
    pyplot().close(figure)


PLOTS = {"startup": startup_plot, "phase-noise": phase_noise_plot, "selftest": selftest_plot, "tuning": tuning_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.datasheet_plots")
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("folder", help="the bench's run folder (build/signoff/bitchirp.sim.startup/spec/startup/tt)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", help="the command that made the run folder, for the title")
    args = parser.parse_args(argv)
    try:
        PLOTS[args.kind](args.folder, args.output, args.run)
    except MeasureError as error:
        parser.exit(1, f"{args.kind}: {error}\n")
    print(f"{args.kind} written to {args.output}")


if __name__ == "__main__":
    main()
