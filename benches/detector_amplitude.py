"""Tank amplitude at TPA in each self-test state, healthy and with core B dead, from the nominal macro."""

import numpy as np

from measure.spectrum import harmonic_amplitude, mean_frequency
from measure.waveform import MeasureError, check_finite, check_positive, check_waveform, level_before, time_window

from .circuit import ANALOG, band_inputs, checked, logic_input, noise_density, noise_sources, sources, tran
from .common import BenchError, main, report
from .selftest import CODE

VTUNE = 0.55

# The error control holds the step near 1.5 ps while a core runs.
STEP = 10e-12

# sequencer timing, with the first state starting at START
START = 2e-9
STATE = 40e-9
STROBE = 35e-9
STROBE_WIDTH = 5e-9
EDGE = 50e-12
STATES = {"a": (1, 0), "b": (0, 1), "both": (1, 1)}
RUNS = {"healthy": False, "dead_b": True}
CASES = tuple(f"{run}_{state}" for run in RUNS for state in STATES)

# the tank is read over the 2 ns before each strobe, as the self-test bench does
WINDOW = 2e-9

# A tank whose differential swing stays below this is taken as stopped, and
# TPA is then read at the frequency of state a, which always runs.
STOPPED = 0.01


def staircase(levels, start=START, length=STATE, edge=EDGE):
    """PWL text for one level per state from ``start``, zero before and after."""
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, level in enumerate([*levels, 0.0]):
        moment = start + index * length
        points += [(moment, previous), (moment + edge, level)]
        previous = level
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def strobe_pwl(vdd, count=len(STATES), start=START, edge=EDGE):
    points = [(0.0, 0.0)]
    for index in range(count):
        rise = start + index * STATE + STROBE
        points += [(rise, 0), (rise + edge, vdd), (rise + STROBE_WIDTH, vdd), (rise + STROBE_WIDTH + edge, 0)]
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def rising_edges(time, value, level):
    """Interpolated times at which ``value`` rises through ``level``."""
    time, value = check_waveform(time, value)
    index = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, value, level):
    return rising_edges(time, -np.asarray(value, dtype=float), -level)


def half_swing(time, value, start, stop):
    time, value = check_waveform(time, value)
    start, stop = time_window(time, start, stop)
    inside = value[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasureError("window holds fewer than two samples")
    return float(inside.max() - inside.min()) / 2


def state_amplitudes(record, vdd):
    """Per state: (fundamental at TPA in V, its frequency in Hz, OUT - REF at the strobe in V)."""
    time = record.time
    strobes = rising_edges(time, record["strobe"], vdd / 2)
    if strobes.size != len(STATES):
        raise BenchError(f"{strobes.size} strobes instead of {len(STATES)}")
    found = {}
    first = None
    for state, strobe in zip(STATES, strobes):
        start = strobe - WINDOW
        differential = record["tpa"] - record["tna"]
        if checked(half_swing, time, differential, start, strobe) >= STOPPED:
            frequency = checked(mean_frequency, time, differential, start, strobe)
        elif first is not None:
            frequency = first
        else:
            raise BenchError(f"core A's tank does not swing in state {state}")
        first = first or frequency
        amplitude = checked(harmonic_amplitude, time, record["tpa"], frequency, start, strobe)
        detector = checked(level_before, time, record["detector"], strobe, 1 / frequency)
        found[state] = (amplitude, frequency, detector)
    return found


def sequence_deck(setting, density, name, dead_b):
    """The analog macro driven through the three states, as the sequencer drives it."""
    vdd = setting.vdd
    body = sources(setting, VTUNE) + band_inputs(CODE, setting)
    body += logic_input("en_a", staircase([vdd * a for a, _ in STATES.values()]), setting)
    body += logic_input("en_b", staircase([vdd * b for _, b in STATES.values()]), setting)
    body += logic_input("en_rf", staircase([vdd] * len(STATES)), setting)
    body += logic_input("strobe", strobe_pwl(vdd), setting)
    body += ANALOG + "\n" + noise_sources(setting, density)
    if dead_b:
        body += "RDEAD en_b 0 1\n"
    body += tran(START + len(STATES) * STATE, STEP)
    nodes = ["xana.tpa", "xana.tna", "xana.dout", "xana.dref", "strobe"]
    body += ".save " + " ".join(f"v({node})" for node in nodes) + "\n"
    body += f"""
.control
run
wrdata {name}.txt v(xana.tpa) v(xana.tna) v(xana.dout)-v(xana.dref) v(strobe)
.endc
"""
    return name, setting.deck(f"detector amplitude, {name}", body)


def bench(setting):
    density = noise_density(setting, CODE, VTUNE)
    setting.run_together([sequence_deck(setting, density, run, dead) for run, dead in RUNS.items()])

    figures = {}
    for run in RUNS:
        record = setting.waves(run, ["tpa", "tna", "detector", "strobe"])
        for state, (amplitude, frequency, detector) in state_amplitudes(record, setting.vdd).items():
            figures[f"tank_{run}_{state}_v"] = amplitude
            figures[f"tank_{run}_{state}_ghz"] = frequency * 1e-9
            figures[f"detector_{run}_{state}_mv"] = detector * 1e3
    figures["cpu_s"] = setting.cpu_seconds
    report(**figures)


if __name__ == "__main__":
    main(bench)
