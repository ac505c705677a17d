"""Peak detector settling, loaded by the comparator, after steps of the tank amplitude at TPA."""

import numpy as np

from measure.waveform import MeasureError, check_positive, check_waveform

from .circuit import IREF, THRESHOLD, checked, logic_input
from .common import BenchError, main, report, values
from .detector_amplitude import level_before, rising_edges, staircase, strobe_pwl

# Fundamental at TPA in the self-test states, measured once with bench
# detector_amplitude at the four locked corners (extracted core, band code 7,
# nominal devices). SMALL is core B alone at slow_hot, the least of either core
# alone, and LARGE both cores at fast_hot, the most.
SMALL = 0.380
LARGE = 0.815

# tank frequency with core A alone in the same runs
FREQUENCY = {
    "tt": 11.665,
    "slow_cold": 11.732,
    "slow_hot": 11.810,
    "fast_hot": 11.618,
}

# The source resistance stands for the tank itself: TPA's single-ended
# impedance at resonance is about 200 ohm (AC run of the macro at tt, code 7,
# tails off). CW1 is the macro's wire on TPA.
SOURCE_OHM = 200
WIRE = 5e-15

# small step up and down, then the large one, in the sequencer's 40 ns states
START = 2e-9
STATE = 40e-9
EDGE = 30e-12
STEPS = ("rise_small", "fall_small", "rise_large", "fall_large")
STOP = START + len(STEPS) * STATE

# The error control alone lets the step grow to tens of ps, which moves the
# detector's step by 5 %. Capped at 10 ps, the settling times read within
# 0.01 ns and the steps within 0.5 mV of a 2 ps cap, at a fifth of the CPU.
MAX_STEP = 10e-12

BAND = 0.1
LEAST_STEP = 20e-3
PERIODS = 4
RESOLUTION = 20e-12

# A level that still moves by half the band over the last DRIFT before the
# strobe has not settled.
DRIFT = 10e-9


def settling(time, value, step, end, period, origin=None, band=BAND, least=LEAST_STEP, drift=DRIFT):
    """Settling after a step at ``step``: (seconds, settled, step size).

    The levels at ``origin`` (the step, unless given) and at ``end`` are
    means over whole periods. The time is that of the last moment at which
    the mean over one period centred there lies outside ``band`` times the
    step around the final level. A record still moving at ``end`` gives
    ``end - step``, a lower bound, and settled False.
    """
    time, value = check_waveform(time, value)
    period = check_positive("period", period)
    before = level_before(time, value, step if origin is None else origin, period, PERIODS)
    final = level_before(time, value, end, period, PERIODS)
    size = final - before
    if abs(size) < least:
        raise MeasureError(f"the level moves {size * 1e3:.3g} mV, under {least * 1e3:.3g} mV")
    tolerance = band * abs(size)

    lower_bound = (end - step, False, size)
    if abs(final - level_before(time, value, end - drift, period, PERIODS)) > tolerance / 2:
        return lower_bound

    inside = (time >= step - period) & (time <= end + period)
    time, value = time[inside], value[inside]
    moments = np.arange(step + period / 2, end - period / 2, RESOLUTION)
    distance = np.array([abs(level_before(time, value, moment + period / 2, period, 1) - final) for moment in moments])
    distance -= tolerance
    outside = np.flatnonzero(distance > 0)
    if outside.size == 0:
        return float(moments[0] - step), True, size
    last = outside[-1]
    if last == moments.size - 1:
        return lower_bound
    fraction = distance[last] / (distance[last] - distance[last + 1])
    return float(moments[last] + fraction * RESOLUTION - step), True, size


def step_settling(record, vdd, frequency):
    """Per step: (seconds, settled, step size) of OUT - REF.

    We read OUT - REF rather than OUT, because the comparator decides on it
    and the replica takes out what moves both (VB_DET, the supply, the
    strobe's kick-back). A step runs from the level just before the previous
    strobe to the level just before its own. STROBE falls as the amplitude
    steps, so its kick-back belongs to the step.
    """
    time = record.time
    strobes = rising_edges(time, record["strobe"], vdd / 2)
    if strobes.size != len(STEPS):
        raise BenchError(f"{strobes.size} strobes instead of {len(STEPS)}")
    found = {}
    origin = START
    for index, (name, strobe) in enumerate(zip(STEPS, strobes)):
        step = START + index * STATE
        if not step < strobe < step + STATE:
            raise BenchError(f"strobe {index + 1} at {strobe * 1e9:.2f} ns lies outside its state")
        found[name] = checked(settling, time, record["detector"], step, strobe, 1 / frequency, origin)
        origin = strobe
    return found


def slowest(times):
    """Name and value of the longest settling time."""
    if not times:
        raise MeasureError("no settling times")
    name = max(times, key=lambda one: (times[one], one))
    return name, times[name]


def circuit(setting, frequency):
    vdd = setting.vdd
    levels = [SMALL, 0.0, LARGE, 0.0]
    lines = [
        f"VDD vdd 0 {vdd}",
        f"IIREF vdd iref {IREF}",
        "RIREF vdd iref 1meg",
        f"VVTH vth_source 0 {vdd / 2 + THRESHOLD}",
        "RVTH vth_source vth 1k",
        logic_input("en_a", 0, setting) + logic_input("en_b", 0, setting) + logic_input("en_rf", 1, setting),
        logic_input("strobe", strobe_pwl(vdd, count=len(STEPS), start=START), setting),
        "XBIAS iref en_rf tailg vb_var vb_buf vb_det vdd 0 bias",
        *(f"CW{index} {node} 0 2f" for index, node in zip(range(10, 14), ("tailg", "vb_var", "vb_buf", "vb_det"))),
        "",
        "* tank node, scaled after an AC run so that TPA carries the envelope",
        "VSCALE scale 0 dc 1",
        f"VENVELOPE envelope 0 {staircase(levels, start=START, length=STATE, edge=EDGE)}",
        f"BTANK drive vdd v = v(scale) * v(envelope) * sin({2 * np.pi * frequency:.10g} * time)",
        "VPROBE drive tank dc 0 ac 1",
        f"RTANK tank tpa {SOURCE_OHM}",
        f"CW1 tpa 0 {WIRE}",
        "",
        "* The dummies' inputs sit at VDD, so only their load on VB_DET is modelled.",
        "XDET tpa dout dref vb_det vdd 0 peakdet",
        *(f"XDUM{index} vdd dum{index}_out dum{index}_ref vb_det vdd 0 peakdet" for index in (1, 2, 3)),
        "CW8 dout 0 2f",
        "CW9 dref 0 2f",
        "XCMP dout dref vth strobe comp vdd 0 comparator",
        "CW15 comp 0 2f",
        "XCOMP comp_load comp vdd 0 sg13g2_buf_1",
        ".save v(tpa) v(dout) v(dref) v(strobe)",
    ]
    return "\n".join(lines) + "\n"


def control(frequency):
    # ngspice steps far below 1e-20 s after each PWL corner, which wrdata
    # prints as a repeated time, so the record is put on a uniform grid first.
    return f"""
.control
ac lin 1 {frequency:.10g} {frequency:.10g}
let scale = 1 / abs(v(tpa))
echo RESULT drive_scale $&scale
alter vscale dc = $&scale
tran {MAX_STEP / 2} {STOP} 0 {MAX_STEP}
linearize v(dout) v(dref) v(strobe)
wrdata steps.txt v(dout)-v(dref) v(strobe)
.endc
"""


def bench(setting):
    if setting.corner not in FREQUENCY:
        raise BenchError(f"no tank frequency recorded for corner {setting.corner}")
    frequency = FREQUENCY[setting.corner] * 1e9
    deck = setting.deck("peak detector settling", circuit(setting, frequency) + control(frequency))
    scale = checked(check_positive, "drive scale", values(setting.run("steps", deck), ["drive_scale"])["drive_scale"])
    found = step_settling(setting.waves("steps", ["detector", "strobe"]), setting.vdd, frequency)

    _, worst = slowest({name: seconds for name, (seconds, _, _) in found.items()})
    figures = {"settle_ns": worst * 1e9}
    for name, (seconds, settled, size) in found.items():
        figures[f"{name}_ns"] = seconds * 1e9
        figures[f"{name}_settled"] = int(settled)
        figures[f"{name}_step_mv"] = size * 1e3
    figures["tank_small_v"] = SMALL
    figures["tank_large_v"] = LARGE
    figures["tank_ghz"] = frequency * 1e-9
    figures["drive_scale"] = scale
    figures["cpu_s"] = setting.cpu_seconds
    report(**figures)


if __name__ == "__main__":
    main(bench)
