"""Peak detector and comparator of one mismatch sample through both self-test sequences."""

import os

import numpy as np

from measure.spectrum import harmonic_amplitude
from measure.waveform import MeasureError, check_finite

from .circuit import IREF, THRESHOLD, checked, logic_input
from .common import BenchError, main, report
from .detector_amplitude import (
    CASES,
    RUNS,
    START,
    STATE,
    STATES,
    falling_edges,
    level_before,
    rising_edges,
    staircase,
    strobe_pwl,
)

# tank node source, as in the detector unit bench
SOURCE_OHM = 50

# The trip search moves the detector's input by a DC offset. OUT - REF is
# about 0.77 times that offset, so the first bracket aims at 25 and 125 mV.
# The detector's own offset shifts both ends, and the run fails unless they
# decide 0 and 1.
FOLLOWER = 0.77
BRACKET = (THRESHOLD - 0.05, THRESHOLD + 0.05)
SEARCH_STEPS = 9
RESOLUTION = 1e-3

# Q is read just before STROBE falls, where the sequencer captures it
READ_BEFORE_FALL = 100e-12

# A 5 ps step reads OUT - REF within 0.1 mV of a 2 ps step, in half the time.
RF_STEP = 5e-12

# A trip run holds the first strobe alone, and ends once STROBE has fallen,
# so its last point is the latched decision.
TRIP_STOP = START + STATE + 0.5e-9


def tank_inputs(environment=os.environ):
    """The tank amplitudes and frequency that the make target passes with --at."""
    amplitudes = {}
    for case in CASES:
        name = f"SIGNOFF_TANK_{case.upper()}"
        if name not in environment:
            raise BenchError(f"{name} is unset, so no tank amplitude was given (--at tank_{case}=VOLTS)")
        amplitudes[case] = checked(check_finite, name, environment[name])
        if amplitudes[case] < 0:
            raise BenchError(f"{name} is negative")
    if "SIGNOFF_TANK_GHZ" not in environment:
        raise BenchError("SIGNOFF_TANK_GHZ is unset, so no tank frequency was given (--at tank_ghz=GHZ)")
    frequency = checked(check_finite, "SIGNOFF_TANK_GHZ", environment["SIGNOFF_TANK_GHZ"]) * 1e9
    if not 1e9 < frequency < 100e9:
        raise BenchError(f"tank frequency of {frequency:.4g} Hz is out of range")
    return amplitudes, frequency


def expected_bits(amplitudes):
    """A state should pass when its tank reaches half of the healthy tank in that state, as in the self-test bench."""
    bits = {}
    for case in CASES:
        healthy = amplitudes[f"healthy_{case.rpartition('_')[2]}"]
        if not healthy > 0:
            raise BenchError(f"healthy tank amplitude of {case} is {healthy}")
        bits[case] = int(amplitudes[case] >= 0.5 * healthy)
    return bits


def trip_point(differences, bits):
    """Trip point and its bracket width from OUT - REF and the decision of each search step.

    Every decision must agree with one trip point, so the largest difference
    that read 0 must lie below the smallest that read 1.
    """
    differences = np.asarray(differences, dtype=float)
    bits = np.asarray(bits)
    if differences.shape != bits.shape or differences.ndim != 1:
        raise MeasureError("need one decision for each difference")
    if not np.all(np.isfinite(differences)):
        raise MeasureError("a difference is not finite")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("decisions must be 0 or 1")
    if not (bits == 0).any() or not (bits == 1).any():
        raise MeasureError("the steps never bracket the trip point")
    below = differences[bits == 0].max()
    above = differences[bits == 1].min()
    if below >= above:
        raise MeasureError(f"a 0 at {below * 1e3:.2f} mV lies above a 1 at {above * 1e3:.2f} mV")
    return float((below + above) / 2), float(above - below)


def margin(difference, trip, expected):
    """Distance of OUT - REF from the trip point on the side of the expected decision; negative is a wrong side."""
    if expected not in (0, 1):
        raise MeasureError(f"expected decision must be 0 or 1, got {expected!r}")
    difference = check_finite("difference", difference)
    trip = check_finite("trip point", trip)
    return difference - trip if expected else trip - difference


def decisions(record, vdd, frequency, count):
    """OUT - REF before each strobe and the decision read before STROBE falls, with TPA's fundamental there."""
    time = record.time
    rises = rising_edges(time, record["strobe"], vdd / 2)
    falls = falling_edges(time, record["strobe"], vdd / 2)
    if rises.size != count or falls.size != count or np.any(falls <= rises):
        raise BenchError(f"{rises.size} strobe rises and {falls.size} falls instead of {count}")
    found = []
    for rise, fall in zip(rises, falls):
        difference = checked(level_before, time, record["detector"], rise, 1 / frequency)
        level = float(np.interp(fall - READ_BEFORE_FALL, time, record["q"]))
        if vdd * 0.1 < level < vdd * 0.9:
            raise BenchError(f"Q is {level:.3g} V at {fall * 1e9:.2f} ns, neither low nor high")
        found.append((difference, int(level > vdd / 2), rise))
    return found


def circuit(setting, amplitudes, frequency):
    """Bias, detector with its three dummies, comparator and the tank node behind its source resistance."""
    vdd = setting.vdd
    envelopes = {run: staircase([amplitudes[f"{run}_{state}"] for state in STATES]) for run in RUNS}
    lines = [
        f"VDD vdd 0 {vdd}",
        f"IIREF vdd iref {IREF}",
        "RIREF vdd iref 1meg",
        f"VVTH vth_source 0 {vdd / 2 + THRESHOLD}",
        "RVTH vth_source vth 1k",
        logic_input("en_a", 0, setting) + logic_input("en_b", 0, setting),
        logic_input("en_rf", staircase([vdd] * len(STATES)), setting),
        "",
        "* the sequencer drives STROBE from a kit buffer",
        f"VSTROBE strobe_source 0 {strobe_pwl(vdd)}",
        "XSTROBE strobe strobe_source vdd 0 sg13g2_buf_2",
        "CW4 strobe 0 2f",
        "",
        "XBIAS iref en_rf tailg vb_var vb_buf vb_det vdd 0 bias",
        *(f"CW{index} {node} 0 2f" for index, node in zip(range(10, 14), ("tailg", "vb_var", "vb_buf", "vb_det"))),
        "",
        "* tank node: one envelope per run, picked by DC sources, plus the trip search's offset",
        *(f"VENV_{run.upper()} envelope_{run} 0 {text}" for run, text in envelopes.items()),
        *(f"VPICK_{run.upper()} pick_{run} 0 dc 0" for run in RUNS),
        "VOFFSET offset 0 dc 0",
        "BTANK tank_open vdd v = v(offset) + ("
        + " + ".join(f"v(envelope_{run}) * v(pick_{run})" for run in RUNS)
        + f") * sin({2 * np.pi * frequency:.10g} * time)",
        f"RTANK tank_open tpa {SOURCE_OHM}",
        "CW1 tpa 0 15f",
        "",
        "* detector and its dummies, whose inputs sit at VDD here",
        "XDET tpa dout dref vb_det vdd 0 peakdet",
        *(f"XDUM{index} vdd dum{index}_out dum{index}_ref vb_det vdd 0 peakdet" for index in (1, 2, 3)),
        "CW8 dout 0 2f",
        "CW9 dref 0 2f",
        "XCMP dout dref vth strobe comp vdd 0 comparator",
        "CW15 comp 0 2f",
        "XCOMP comp_load comp vdd 0 sg13g2_buf_1",
        ".save v(tpa) v(dout) v(dref) v(strobe) v(comp)",
    ]
    return "\n".join(lines) + "\n"


def control(vdd):
    """Both sequences, then the trip search: the bracket ends and a bisection, steered by Q."""
    stop = START + len(STATES) * STATE + 0.5e-9
    vectors = "v(tpa) v(dout)-v(dref) v(strobe) v(comp)"
    lines = []
    for run in RUNS:
        lines += [
            f"alter vpick_{run} dc = 1",
            f"tran {RF_STEP} {stop} 0 {RF_STEP}",
            f"wrdata {run}.txt {vectors}",
            "destroy all",
            f"alter vpick_{run} dc = 0",
        ]
    low, high = (level / FOLLOWER for level in BRACKET)
    lines += [f"let low = {low:.6g}", f"let high = {high:.6g}"]
    for step in range(SEARCH_STEPS + 2):
        offset = {0: "low", 1: "high"}.get(step, "(low + high) / 2")
        lines += [
            f"let offset = {offset}",
            "alter voffset dc = $&offset",
            f"tran 10p {TRIP_STOP} 0 20p",
            f"wrdata trip_{step}.txt {vectors}",
            "let q = v(comp)[length(v(comp)) - 1]",
        ]
        if step >= 2:
            lines += [f"if q > {vdd / 2}", "  let high = offset", "else", "  let low = offset", "end"]
        lines.append("destroy all")
    return ".control\n" + "\n".join(lines) + "\n.endc\n"


def bench(setting):
    amplitudes, frequency = tank_inputs()
    expected = expected_bits(amplitudes)
    vdd = setting.vdd
    setting.run("sample", setting.deck("detector and comparator, one mismatch sample", circuit(setting, amplitudes, frequency) + control(vdd)))
    names = ["tpa", "detector", "strobe", "q"]

    differences, bits = [], []
    for step in range(SEARCH_STEPS + 2):
        ((difference, bit, _),) = decisions(setting.waves(f"trip_{step}", names), vdd, frequency, 1)
        differences.append(difference)
        bits.append(bit)
    trip, width = checked(trip_point, differences, bits)
    if width > RESOLUTION:
        raise BenchError(f"the trip search ended {width * 1e3:.2f} mV wide")

    figures = {}
    for run in RUNS:
        record = setting.waves(run, names)
        for state, (difference, bit, strobe) in zip(STATES, decisions(record, vdd, frequency, len(STATES))):
            case = f"{run}_{state}"
            figures[f"margin_{case}_mv"] = checked(margin, difference, trip, expected[case]) * 1e3
            figures[f"wrong_{case}"] = int(bit != expected[case])
            figures[f"detector_{case}_mv"] = difference * 1e3
            figures[f"input_{case}_v"] = checked(harmonic_amplitude, record.time, record["tpa"], frequency, strobe - 2e-9, strobe)
    figures["trip_mv"] = trip * 1e3
    figures["offset_mv"] = (trip - THRESHOLD) * 1e3
    figures["cpu_s"] = setting.cpu_seconds
    report(**figures)


if __name__ == "__main__":
    main(bench)
