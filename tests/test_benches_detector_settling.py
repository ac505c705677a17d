import tomllib

import numpy as np
import pytest

from benches.common import ROOT, BenchError
from benches.detector import FREQUENCY, START, STATE, STEPS, settling, slowest, step_settling
from measure import MeasureError, Record, read_wrdata

F0 = 12e9
PERIOD = 1 / F0
STEP = 1e-12
VDD = 1.08


def ripple(time, size=0.02):
    return size * np.sin(2 * np.pi * F0 * time + 0.3)


def exponential(time, start, before, after, tau):
    settled = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
    return before + (after - before) * settled


def slew(time, start, before, after, slope):
    moved = np.clip(time - start, 0, None) * slope
    return np.where(after < before, np.maximum(before - moved, after), np.minimum(before + moved, after))


# One step

def test_exponential_rise_settles_in_tau_ln_10():
    time = np.arange(0, 40e-9, STEP)
    value = exponential(time, 5e-9, 0.01, 0.31, 2e-9) + ripple(time)
    seconds, settled, size = settling(time, value, 5e-9, 39e-9, PERIOD)
    assert settled
    assert seconds == pytest.approx(2e-9 * np.log(10), abs=0.05e-9)
    assert size == pytest.approx(0.3, abs=1e-3)


def test_slewing_fall_settles_at_nine_tenths_of_the_step():
    time = np.arange(0, 40e-9, STEP)
    value = slew(time, 5e-9, 0.5, 0.0, 35e6) + ripple(time)
    seconds, settled, size = settling(time, value, 5e-9, 39e-9, PERIOD)
    assert settled
    assert seconds == pytest.approx(0.45 / 35e6, abs=0.05e-9)
    assert size == pytest.approx(-0.5, abs=1e-3)


def test_the_last_excursion_counts_not_the_first_entry():
    time = np.arange(0, 40e-9, STEP)
    bump = 0.1 * np.exp(-(((time - 15e-9) / 1e-9) ** 2))
    value = exponential(time, 5e-9, 0.0, 0.3, 0.5e-9) + bump + ripple(time)
    seconds, settled, _ = settling(time, value, 5e-9, 39e-9, PERIOD)
    assert settled
    assert 10.5e-9 < seconds < 12e-9


def test_level_is_read_at_the_origin_when_given():
    time = np.arange(0, 40e-9, STEP)
    kick = np.where(time > 3e-9, 0.05, 0.0)
    value = exponential(time, 5e-9, 0.2, 0.0, 1e-9) + kick + ripple(time)
    _, _, size = settling(time, value, 5e-9, 39e-9, PERIOD, origin=2.5e-9)
    assert size == pytest.approx(-0.15, abs=1e-3)


def test_record_still_moving_gives_its_length_as_a_lower_bound():
    time = np.arange(0, 40e-9, STEP)
    value = slew(time, 5e-9, 0.5, 0.0, 12e6) + ripple(time)
    seconds, settled, _ = settling(time, value, 5e-9, 39e-9, PERIOD)
    assert not settled
    assert seconds == pytest.approx(34e-9)


def test_settling_refuses_a_missing_step_or_a_bad_record():
    time = np.arange(0, 40e-9, STEP)
    with pytest.raises(MeasureError, match="moves"):
        settling(time, 0.1 + ripple(time), 5e-9, 39e-9, PERIOD)
    value = exponential(time, 5e-9, 0.0, 0.3, 1e-9)
    value[20000] = np.nan
    with pytest.raises(MeasureError):
        settling(time, value, 5e-9, 39e-9, PERIOD)
    with pytest.raises(MeasureError):
        settling(time, value[:1000], 5e-9, 39e-9, PERIOD)
    with pytest.raises(MeasureError):
        settling(time, exponential(time, 5e-9, 0.0, 0.3, 1e-9), 5e-9, 45e-9, PERIOD)


# Worst of the steps

def test_slowest_picks_the_longest_in_either_order():
    assert slowest({"rise_small": 2e-9, "fall_large": 12e-9}) == ("fall_large", 12e-9)
    assert slowest({"fall_large": 12e-9, "rise_small": 2e-9}) == ("fall_large", 12e-9)
    with pytest.raises(MeasureError):
        slowest({})


# Whole sequence

def sequence(levels=(0.22, 0.0, 0.45, 0.0), strobes=4, slope=35e6):
    """OUT - REF through the four states: fast rises, slewing falls, strobes 35 ns into each state."""
    time = np.arange(0, START + len(STEPS) * STATE, 2 * STEP)
    detector = np.zeros_like(time)
    previous = 0.0
    for index, level in enumerate(levels):
        start = START + index * STATE
        inside = time >= start
        if level > previous:
            part = exponential(time, start, previous, level, 0.5e-9)
        else:
            part = slew(time, start, previous, level, slope)
        detector = np.where(inside, part, detector)
        previous = level
    phase = time - START
    strobe = np.where((phase >= 0) & (phase % STATE >= 35e-9) & (phase < strobes * STATE), VDD, 0.0)
    return Record(time=time, names=("detector", "strobe"), values=np.vstack([detector + ripple(time, 0.005), strobe]))


def test_step_settling_of_a_known_sequence():
    found = step_settling(sequence(), VDD, F0)
    assert list(found) == list(STEPS)
    assert found["rise_small"][0] == pytest.approx(0.5e-9 * np.log(10), abs=0.05e-9)
    assert found["fall_small"][0] == pytest.approx(0.9 * 0.22 / 35e6, abs=0.05e-9)
    assert found["fall_large"][0] == pytest.approx(0.9 * 0.45 / 35e6, abs=0.05e-9)
    assert found["fall_large"][2] == pytest.approx(-0.45, abs=1e-3)
    assert all(settled for _, settled, _ in found.values())


def test_a_detector_that_never_falls_fails_the_row():
    found = step_settling(sequence(slope=8e6), VDD, F0)
    seconds, settled, _ = found["fall_large"]
    assert not settled
    assert slowest({name: one[0] for name, one in found.items()})[1] > 15e-9


def test_step_settling_needs_every_strobe_and_the_detector():
    with pytest.raises(BenchError, match="strobes"):
        step_settling(sequence(strobes=3), VDD, F0)
    record = sequence()
    with pytest.raises(MeasureError):
        step_settling(Record(time=record.time, names=("strobe",), values=record.values[1:]), VDD, F0)


def test_missing_or_garbled_record_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "steps.txt", names=["detector", "strobe"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0 0.1 0 0\n 1e-12 0.1 1e-12 0\n 2e-12 oops 2e-12 0\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, names=["detector", "strobe"])


# Stimulus

def test_every_locked_corner_has_a_tank_frequency():
    limits = tomllib.loads((ROOT / "signoff/bitchirp.limits.toml").read_text())
    corners = {corner["name"] for corner in limits["corner"]}
    assert corners <= set(FREQUENCY)
    assert all(11 < frequency < 13 for frequency in FREQUENCY.values())
