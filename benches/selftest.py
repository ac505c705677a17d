"""Self-test of the whole circuit: one TEST sequence healthy, one with core B dead.

The healthy run keeps EN low, because TEST must run the cores whatever EN
is. In the second run the bench holds core B's enable at VSS through 1 ohm,
so its tail switch never closes, which stands for an open tail. The bit that
each state should give comes from the tank itself: a state passes when its
tank amplitude at the strobe is at least half of what the healthy run has in
that state.
"""

import numpy as np

from measure.startup import envelope
from measure.waveform import level_before

from .circuit import WHOLE, WHOLE_ANALOG, WHOLE_TANKS, checked, noise_density, noise_sources, pins, sources, tran
from .common import BenchError, main, report

PREFIX = WHOLE_ANALOG
TANKS = WHOLE_TANKS
PERIOD = 5e-9
STATE = 8 * PERIOD
STROBE = 7 * PERIOD
STOP = 150e-9
STATES = ("a", "b", "both")
RECORD = ("tank", "detector", "en_a", "en_b", "strobe", "so", "so_valid", "done")

# The bits depend on the tank amplitude, which is smallest with the whole
# bank on, so the test runs there and not in the code that the band search
# would choose.
CODE = 7

# Only the envelope and the detector's mean are read. The step is left to
# the error control, which holds it near 4.5 ps while a core runs and lets it
# grow in between.
STEP = 10e-12
# Nominal period for the envelope's cycles and the detector's four-period
# mean. The tanks run at 11.6 to 11.8 GHz in code 7, so a trace of the
# ripple stays in the mean.
TANK_FREQUENCY = 12.06e9


def sequence_deck(setting, code, density, name, dead_b):
    vdd = setting.vdd
    body = sources(setting, 0.55, prefix=f"{PREFIX}.") + pins(vdd, code, enable=dead_b, test=True)
    body += WHOLE + "\n" + noise_sources(setting, density, TANKS) + tran(STOP, STEP)
    if dead_b:
        body += "RDEAD xtop.en_b 0 1\n"
    vectors = [
        f"v({TANKS[0][0]})-v({TANKS[0][1]})",
        f"v({PREFIX}.dout)-v({PREFIX}.dref)",
        "v(xtop.en_a)",
        "v(xtop.en_b)",
        "v(xtop.strobe)",
        "v(so)",
        "v(so_valid)",
        "v(done)",
    ]
    saved = [*TANKS[0], f"{PREFIX}.dout", f"{PREFIX}.dref", "xtop.en_a", "xtop.en_b", "xtop.strobe"]
    saved += ["so", "so_valid", "done"]
    body += ".save " + " ".join(f"v({node})" for node in saved) + "\n"
    body += f"""
.control
run
wrdata {name}.txt {' '.join(vectors)}
.endc
"""
    return name, setting.deck(f"self-test, {name}", body, logic=True)


def rising_edges(time, value, level):
    above = value > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return time[index]


def read_sequence(record, vdd):
    """The shifted-out bits, and per state the tank amplitude and OUT - REF before the strobe.

    OUT - REF carries some 15 mV of ripple at the tank frequency, so it is
    read as its mean over the four tank periods before the strobe, not at the
    strobe's instant.
    """
    time = record.time
    starts = rising_edges(time, record["en_a"], vdd / 2)
    if starts.size == 0:
        raise BenchError("EN_A never rises, so no test ran")
    first = starts[0]
    strobes = rising_edges(time, record["strobe"], vdd / 2)
    if strobes.size != 3:
        raise BenchError(f"{strobes.size} strobes instead of 3")
    for index, strobe in enumerate(strobes):
        expected = first + index * STATE + STROBE
        if abs(strobe - expected) > 0.5 * PERIOD:
            raise BenchError(f"strobe {index + 1} at {strobe * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns")

    valid = rising_edges(time, record["so_valid"], vdd / 2)
    if valid.size != 1:
        raise BenchError(f"SO_VALID rose {valid.size} times")
    samples = valid[0] + PERIOD / 2 + PERIOD * np.arange(3)
    if samples[-1] > time[-1]:
        raise BenchError("the record ends before the last bit")
    bits = [int(np.interp(moment, time, record["so"]) > vdd / 2) for moment in samples]
    if np.interp(valid[0] + 3.5 * PERIOD, time, record["done"]) < vdd / 2:
        raise BenchError("DONE is not high after the three bits")

    centres, amplitudes = checked(envelope, time, record["tank"], frequency=TANK_FREQUENCY, start=first)
    states = {}
    for index, state in enumerate(STATES):
        strobe = strobes[index]
        near = (centres > strobe - 2e-9) & (centres <= strobe)
        if not near.any():
            raise BenchError(f"no tank cycles before strobe {index + 1}")
        level = checked(level_before, time, record["detector"], strobe, 1 / TANK_FREQUENCY)
        states[state] = (float(amplitudes[near].mean()), level)
    return bits, states


def bench(setting):
    density = noise_density(setting, CODE)
    vdd = setting.vdd

    runs = {"healthy": False, "dead_b": True}
    setting.run_together([sequence_deck(setting, CODE, density, name, dead) for name, dead in runs.items()])
    healthy_bits, healthy = read_sequence(setting.waves("healthy", RECORD), vdd)
    dead_bits, dead = read_sequence(setting.waves("dead_b", RECORD), vdd)

    wrong = 0
    for bits, states in ((healthy_bits, healthy), (dead_bits, dead)):
        for bit, state in zip(bits, STATES):
            expected = int(states[state][0] >= 0.5 * healthy[state][0])
            wrong += int(bit != expected)

    figures = {"bits_wrong": wrong, "band_code": CODE}
    for run, bits, states in (("healthy", healthy_bits, healthy), ("dead_b", dead_bits, dead)):
        for bit, state in zip(bits, STATES):
            figures[f"bit_{run}_{state}"] = bit
        for state in STATES:
            figures[f"tank_{run}_{state}_v"] = states[state][0]
            figures[f"detector_{run}_{state}_mv"] = states[state][1] * 1e3
    figures["cpu_s"] = setting.cpu_seconds
    report(**figures)


if __name__ == "__main__":
    main(bench)
