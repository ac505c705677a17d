import numpy as np
import pytest

from measure import MeasureError, envelope, final_amplitude, t80

F0 = 12e9
STEP = 1e-12


def oscillation(amplitude, stop=30e-9, frequency=F0):
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    return time, amplitude(time) * np.sin(2 * np.pi * frequency * time)


def rising(delay, tau, size=0.4):
    def amplitude(time):
        grown = size * (1 - np.exp(-np.clip(time - delay, 0, None) / tau))
        return np.where(time > delay, grown, 1e-4)

    return amplitude


def ramps(points):
    """Piecewise linear amplitude through (time, relative amplitude) points."""
    times, levels = zip(*points)
    return lambda time: np.interp(time, times, levels)


# Envelope

def test_envelope_follows_amplitude():
    time, value = oscillation(rising(1e-9, 2e-9))
    centres, amplitudes = envelope(time, value, frequency=F0)
    assert np.allclose(np.diff(centres), 1 / F0)
    expected = rising(1e-9, 2e-9)(centres)
    assert np.max(np.abs(amplitudes - expected)) < 0.01
    assert final_amplitude(centres, amplitudes, 3e-9) == pytest.approx(0.4, rel=1e-3)


def test_envelope_of_differential_pair_ignores_common_mode():
    time, value = oscillation(lambda time: np.full(time.size, 0.5))
    common = 0.6 + 0.1 * time / time[-1]
    centres, amplitudes = envelope(time, common + value / 2, reference=common - value / 2)
    assert amplitudes == pytest.approx(np.full(amplitudes.size, 0.5), rel=1e-3)


def test_envelope_rejects():
    time, value = oscillation(rising(1e-9, 2e-9))
    with pytest.raises(MeasureError, match="coarse"):
        envelope(time[::50], value[::50], frequency=F0)
    with pytest.raises(MeasureError, match="fewer than two periods"):
        envelope(time, value, frequency=F0, start=29.9e-9)
    with pytest.raises(MeasureError):
        envelope(time, value, reference=value[:-1])
    with pytest.raises(MeasureError):
        envelope(time, value, frequency=-F0)
    with pytest.raises(MeasureError):
        envelope(time, np.zeros_like(value))


def test_final_amplitude_rejects():
    with pytest.raises(MeasureError):
        final_amplitude([], [], 1e-9)
    with pytest.raises(MeasureError):
        final_amplitude([0, 1e-9, 2e-9], [0.1, np.nan, 0.2], 1e-9)
    with pytest.raises(MeasureError):
        final_amplitude([0, 1e-9, 2e-9], [0.1, 0.2, 0.3], 5e-9)
    with pytest.raises(MeasureError):
        final_amplitude([0, 1e-9, 2e-9], [0.1, 0.2], 1e-9)
    with pytest.raises(MeasureError):
        final_amplitude([0, 1e-9, 2e-9], [0.1, 0.2, 0.3], -1e-9)


# Start-up time

@pytest.mark.parametrize("delay, tau", [(0.5e-9, 2e-9), (2e-9, 1e-9), (0.0, 4e-9)])
def test_t80_of_exponential_rise(delay, tau):
    enable = 1e-9
    time, value = oscillation(rising(enable + delay, tau), stop=enable + delay + 15 * tau)
    expected = delay + tau * np.log(5)
    assert t80(time, value, enable, 2e-9) == pytest.approx(expected, abs=10e-12)


def test_t80_differential():
    enable = 1e-9
    time, value = oscillation(rising(enable + 0.5e-9, 2e-9))
    common = 0.5 + 0.05 * np.sin(2 * np.pi * 0.1e9 * time)
    result = t80(time, common + value / 2, enable, 2e-9, reference=common - value / 2)
    assert result == pytest.approx(0.5e-9 + 2e-9 * np.log(5), abs=10e-12)


def test_t80_ignores_overshoot_that_collapses():
    # 85% at 3 ns, down to 60% at 5 ns, then 80% again at 9 ns
    shape = ramps([(0, 0.001), (1e-9, 0.001), (3e-9, 0.85), (5e-9, 0.6), (10e-9, 0.85), (12e-9, 1), (30e-9, 1)])
    time, value = oscillation(shape)
    assert t80(time, value, 1e-9, 5e-9) == pytest.approx(9e-9 - 1e-9, abs=10e-12)


def test_t80_keeps_first_crossing_above_hold():
    # the dip only reaches 75%, so the first crossing at 2.6 ns counts
    shape = ramps([(0, 0.001), (1e-9, 0.001), (3e-9, 1.0), (5e-9, 0.75), (7e-9, 1), (30e-9, 1)])
    time, value = oscillation(shape)
    assert t80(time, value, 1e-9, 5e-9) == pytest.approx(2.6e-9 - 1e-9, abs=10e-12)


def test_t80_rejects_collapse_at_end():
    shape = ramps([(0, 0.001), (1e-9, 0.001), (3e-9, 1.0), (27e-9, 1.0), (28e-9, 0.3), (30e-9, 0.3)])
    time, value = oscillation(shape)
    with pytest.raises(MeasureError, match="never settles"):
        t80(time, value, 1e-9, 5e-9)


def test_t80_rejects_dead_oscillator():
    time = np.arange(20001) * STEP
    with pytest.raises(MeasureError):
        t80(time, np.zeros_like(time), 1e-9, 2e-9)


@pytest.mark.parametrize("enable", [-1e-9, 30e-9, 40e-9])
def test_t80_rejects_enable_outside_record(enable):
    time, value = oscillation(rising(1e-9, 2e-9))
    with pytest.raises(MeasureError, match="outside"):
        t80(time, value, enable, 2e-9)


@pytest.mark.parametrize("enable", [np.nan, None, "1 ns"])
def test_t80_rejects_garbled_enable(enable):
    time, value = oscillation(rising(1e-9, 2e-9))
    with pytest.raises(MeasureError, match="enable time"):
        t80(time, value, enable, 2e-9)


def test_t80_rejects_garbled_input():
    time, value = oscillation(rising(1e-9, 2e-9))
    value[5000] = np.nan
    with pytest.raises(MeasureError):
        t80(time, value, 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        t80(time[:-1], value, 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        t80(time[::-1], value, 1e-9, 2e-9)
