"""Start-up of core A, core B and both from an enable edge."""

import numpy as np

from measure.spectrum import mean_frequency, mode_phase_error
from measure.startup import envelope, final_amplitude, t80
from measure.waveform import MeasureError, check_waveform, time_window

from .circuit import ANALOG, band_inputs, checked, logic_input, noise_density, noise_sources, sources, tran
from .common import BenchError, main, report

# near mid band
CODE = 3
VTUNE = 0.55

# The runs last more than 22 ns past the enable, so a core that never starts
# reads longer than the 20 ns row and cannot pass by the record's length.
EDGE = 1e-9
STOP = 24e-9
STEP = 4e-12
FINAL = 2e-9
STARTED = 0.2
AFTER = 5e-9
AVERAGE_CYCLES = 4
SETTLED = 0.03
CURRENT_SETTLED = 0.005
STATES = {"a": ("en_a",), "b": ("en_b",), "both": ("en_a", "en_b")}
TANKS = {"a": ("xana.tpa", "xana.tna"), "b": ("xana.tpb", "xana.tnb")}

# The trap's feed inductor carries the whole DC current of its core.
FEEDS = {"a": "l.xana.xta.lf#branch", "b": "l.xana.xtb.lf#branch"}
LINE = "xana.tailg"
RECORD = ("tank_a", "tank_b", "en_a", "en_b", "feed_a", "feed_b", "line")


def rising_edge(time, value, level):
    """First time ``value`` rises through ``level``, interpolated."""
    time, value = check_waveform(time, value)
    above = value >= level
    if above[0]:
        raise MeasureError(f"signal starts above {level:.4g}")
    crossed = np.flatnonzero(above)
    if crossed.size == 0:
        raise MeasureError(f"signal never reaches {level:.4g}")
    index = crossed[0]
    fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def cycle_mean(time, value, frequency, centre, cycles):
    """Time average of ``value`` over ``cycles`` whole periods centred on ``centre``."""
    time, value = check_waveform(time, value)
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    half = cycles / frequency / 2
    start, stop = time_window(time, centre - half, centre + half)
    grid = np.linspace(start, stop, 64 * cycles + 1)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def stimulus(setting, state):
    """The macro with EN_RF high throughout, so the reference has settled before the edge."""
    vdd = setting.vdd
    edge = f"pwl(0 0 {EDGE} 0 {EDGE + 50e-12} {vdd})"
    body = sources(setting, VTUNE) + band_inputs(CODE, setting)
    for node in ("en_a", "en_b"):
        body += logic_input(node, edge if node in STATES[state] else 0, setting)
    body += logic_input("en_rf", 1, setting) + logic_input("strobe", 0, setting)
    return body + ANALOG + "\n"


def state_deck(setting, state, density):
    name = f"startup_{state}"
    tanks = [f"v({positive})-v({negative})" for positive, negative in TANKS.values()]
    nodes = [node for pair in TANKS.values() for node in pair] + ["en_a", "en_b", LINE]
    body = stimulus(setting, state) + noise_sources(setting, density) + tran(STOP, STEP)
    body += ".save " + " ".join(f"v({node})" for node in nodes) + " " + " ".join(FEEDS.values()) + "\n"
    body += f"""
.control
run
wrdata {name}.txt {' '.join(tanks)} v(en_a) v(en_b) {' '.join(FEEDS.values())} v({LINE})
.endc
"""
    return name, setting.deck(f"start-up, {state}", body)


def settled_amplitude(time, tank, frequency, window, tolerance):
    """Envelope mean over the last ``window``, which must match the window before it.

    A run that is still growing or decaying fails rather than giving a final amplitude.
    """
    start = time[-1] - 2 * window - 4 / frequency
    centres, amplitudes = checked(envelope, time, tank, frequency=frequency, start=start)
    final = checked(final_amplitude, centres, amplitudes, window)
    earlier = centres <= centres[-1] - window
    before = checked(final_amplitude, centres[earlier], amplitudes[earlier], window)
    if abs(before - final) > tolerance * final:
        raise BenchError(f"tank amplitude still moves, {before:.4g} V then {final:.4g} V")
    return final


def startup_time(time, tank, enable):
    """t80 from the enable and the tank frequency, or the record's length after
    the enable and None for a core that has not settled at STARTED or more by
    the end. The second is a lower bound that fails the row."""
    lower_bound = float(time[-1] - enable), None
    try:
        frequency = mean_frequency(time, tank, STOP - FINAL, STOP)
        final = settled_amplitude(time, tank, frequency, FINAL, SETTLED)
    except (MeasureError, BenchError):
        return lower_bound
    if final < STARTED:
        return lower_bound
    return checked(t80, time, tank, enable, FINAL, frequency=frequency), frequency


def measure_state(setting, state):
    """Figures of one state. Start-up is timed from EN_A or EN_B at the tail switches.

    The core current is averaged over whole cycles, and for both cores on it
    is the sum of the two.
    """
    record = setting.waves(f"startup_{state}", RECORD)
    time = record.time
    core = "b" if state == "b" else "a"
    tank = record[f"tank_{core}"]
    enable = checked(rising_edge, time, record[f"en_{core}"], setting.vdd / 2)
    startup, frequency = startup_time(time, tank, enable)
    figures = {f"t80_{state}_ns": startup * 1e9, f"started_{state}": int(frequency is not None)}

    # The tail line settles over tens of microseconds, so any charge that an
    # enable put on it would still show at the end of the record.
    figures[f"tail_line_step_mv_{state}"] = 1e3 * float(np.max(np.abs(record["line"] - record["line"][0])))

    if frequency is None:
        if state == "both":
            raise BenchError("neither core oscillates with both enabled")
        return figures

    # core DC current after the edge against its final value
    cores = ("a", "b") if state == "both" else (core,)
    cycles = int(FINAL * frequency) - 1
    early = before = late = 0.0
    for name in cores:
        feed = record[f"feed_{name}"]
        early += checked(cycle_mean, time, feed, frequency, enable + AFTER, AVERAGE_CYCLES)
        before += checked(cycle_mean, time, feed, frequency, STOP - 1.5 * FINAL, cycles)
        late += checked(cycle_mean, time, feed, frequency, STOP - 0.5 * FINAL, cycles)
    if not late > 0:
        raise BenchError(f"core current of state {state} is {late:.4g} A at the end")
    if abs(late - before) > CURRENT_SETTLED * late:
        raise BenchError(f"core current of state {state} still moves, {before:.4g} A then {late:.4g} A")
    figures[f"tail_current_5ns_pct_{state}"] = 100 * early / late

    if state == "both":
        figures["mode_phase_deg"] = checked(
            mode_phase_error, time, tank, record["tank_b"], frequency, mode=0.0, cycles=40
        )
    return figures


def bench(setting):
    density = noise_density(setting, CODE, VTUNE)
    setting.run_together([state_deck(setting, state, density) for state in STATES], workers=len(STATES))
    figures = {}
    for state in STATES:
        figures.update(measure_state(setting, state))
    figures["cpu_s"] = setting.cpu_seconds
    report(**figures)


if __name__ == "__main__":
    main(bench)
