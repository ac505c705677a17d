import numpy as np
import pytest

from measure import (
    MeasureError,
    dominant_frequency,
    harmonic_amplitude,
    mean_frequency,
    mode_phase_error,
    phase_deg,
    power_dbm,
    rejection_db,
    wrap_degrees,
)
from measure.spectrum import trapezoidal_frequency

F0 = 12e9


def uneven_time(stop, step=1e-12, seed=1):
    """Steps between 0.5 and 1.5 times ``step``, like an ngspice transient."""
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def tone(time, amplitude=1.0, frequency=F0, degrees=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + np.radians(degrees))


# Frequency

def test_frequency_clean_sine():
    time = np.arange(2001) * 1e-12
    value = np.sin(2 * np.pi * F0 * time)
    assert mean_frequency(time, value) == pytest.approx(F0, rel=1e-4)
    assert mean_frequency(time, value, fft_tolerance=1e-3) == pytest.approx(F0, rel=1e-4)
    assert dominant_frequency(time, value) == pytest.approx(F0, rel=1e-3)


def test_frequency_uneven_steps_offset_and_window():
    time = uneven_time(4e-9)
    value = 0.7 + 0.2 * np.cos(2 * np.pi * 11.5e9 * time + 1.0)
    assert mean_frequency(time, value, 1e-9, 3.3e-9) == pytest.approx(11.5e9, rel=1e-4)


def test_frequency_small_noise():
    time = np.arange(4001) * 1e-12
    noise = np.random.default_rng(7).normal(0, 0.01, time.size)
    assert mean_frequency(time, tone(time) + noise) == pytest.approx(F0, rel=2e-3)


def test_frequency_cross_check_catches_noisy_crossings():
    time = np.arange(4001) * 1e-12
    noise = np.random.default_rng(3).normal(0, 0.5, time.size)
    value = tone(time) + noise
    assert dominant_frequency(time, value) == pytest.approx(F0, rel=1e-2)
    assert mean_frequency(time, value) > 1.5 * F0
    with pytest.raises(MeasureError, match="FFT"):
        mean_frequency(time, value, fft_tolerance=0.01)


def test_frequency_rejects_stopped_oscillator():
    time = np.arange(4001) * 1e-12
    residue = 0.6 + np.random.default_rng(5).normal(0, 1e-6, time.size)
    with pytest.raises(MeasureError, match="flat"):
        mean_frequency(time, residue)
    with pytest.raises(MeasureError, match="flat"):
        dominant_frequency(time, residue)
    small = 0.6 + tone(time, 1e-6)
    assert mean_frequency(time, small, minimum_amplitude=0) == pytest.approx(F0, rel=1e-4)


@pytest.mark.parametrize(
    "time, value, window",
    [
        (np.arange(2001) * 1e-12, np.ones(2001), (None, None)),
        (np.arange(2001) * 1e-12, np.sin(2 * np.pi * F0 * np.arange(2001) * 1e-12), (0, 0.1e-9)),
        (np.arange(2001) * 1e-12, np.sin(2 * np.pi * F0 * np.arange(2001) * 1e-12), (0, 3e-9)),
        (np.arange(2001) * 1e-12, np.full(2001, np.nan), (None, None)),
        (np.arange(3) * 1e-12, np.zeros(3), (None, None)),
    ],
)
def test_frequency_rejects(time, value, window):
    with pytest.raises(MeasureError):
        mean_frequency(time, value, *window)


def test_dominant_frequency_picks_larger_line():
    time = np.arange(2001) * 1e-12
    assert dominant_frequency(time, tone(time, 0.3, 2 * F0) + tone(time, 0.1)) == pytest.approx(
        2 * F0, rel=1e-3
    )
    assert dominant_frequency(time, tone(time, 0.1, 2 * F0) + tone(time, 0.3)) == pytest.approx(
        F0, rel=1e-3
    )


def test_dominant_frequency_rejects():
    time = np.arange(2001) * 1e-12
    with pytest.raises(MeasureError, match="flat"):
        dominant_frequency(time, np.full(time.size, 0.6))
    with pytest.raises(MeasureError):
        dominant_frequency(time, np.where(time < 1e-9, tone(time), np.inf))
    with pytest.raises(MeasureError):
        dominant_frequency(time, tone(time), 1e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        dominant_frequency(time[:3], tone(time[:3]))


# Harmonic amplitude, power and rejection

def test_harmonic_amplitude_of_two_tones():
    time = uneven_time(2e-9, step=0.5e-12)
    value = 0.6 + tone(time, 0.3, 2 * F0, 40) + tone(time, 0.01, F0, -70)
    second = harmonic_amplitude(time, value, 2 * F0, base_frequency=F0)
    first = harmonic_amplitude(time, value, F0)
    assert second == pytest.approx(0.3, rel=3e-3)
    assert first == pytest.approx(0.01, rel=1e-2)
    assert rejection_db(time, value, F0) == pytest.approx(20 * np.log10(30), abs=0.1)
    assert rejection_db(time, value, F0, harmonic=1, against=2) == pytest.approx(
        -20 * np.log10(30), abs=0.1
    )
    assert power_dbm(second) == pytest.approx(10 * np.log10(0.09 / 100 / 1e-3), abs=0.03)


def test_harmonic_window_trimmed_to_whole_periods():
    time = np.arange(2600) * 0.5e-12
    value = tone(time, 0.3, 2 * F0) + tone(time, 1.0, F0)
    assert harmonic_amplitude(time, value, 2 * F0, 0.1e-9, 1.25e-9, F0) == pytest.approx(
        0.3, rel=3e-3
    )


def test_power_dbm():
    assert power_dbm(0.3162) == pytest.approx(0.0, abs=0.01)
    assert power_dbm(0.3162, load=100) == pytest.approx(-3.01, abs=0.01)
    assert power_dbm(1.0) == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("amplitude, load", [(0, 50), (-0.1, 50), (np.nan, 50), (0.3, 0), ("x", 50)])
def test_power_dbm_rejects(amplitude, load):
    with pytest.raises(MeasureError):
        power_dbm(amplitude, load)


def test_harmonic_rejects():
    time = np.arange(2001) * 1e-12
    value = tone(time)
    with pytest.raises(MeasureError, match="periods"):
        harmonic_amplitude(time, value, F0, 0, 0.15e-9)
    with pytest.raises(MeasureError, match="coarse"):
        harmonic_amplitude(time[::10], value[::10], 2 * F0)
    with pytest.raises(MeasureError):
        harmonic_amplitude(time, value, np.nan)
    with pytest.raises(MeasureError):
        harmonic_amplitude(time, value, -F0)
    with pytest.raises(MeasureError):
        harmonic_amplitude(time, value[:-1], F0)
    with pytest.raises(MeasureError):
        rejection_db(time, np.zeros_like(time), F0)


# Phase

def test_phase_sign_and_swap():
    time = uneven_time(2e-9)
    first = tone(time, 0.4)
    second = tone(time, 0.2, degrees=30)
    assert phase_deg(time, first, second, F0) == pytest.approx(30, abs=0.1)
    assert phase_deg(time, second, first, F0) == pytest.approx(-30, abs=0.1)
    lagging = tone(time, 0.2, degrees=-30)
    assert phase_deg(time, first, lagging, F0) == pytest.approx(-30, abs=0.1)
    assert phase_deg(time, first, lagging) == pytest.approx(-30, abs=0.1)


def test_phase_wraps_to_plus_180():
    time = np.arange(2001) * 1e-12
    assert phase_deg(time, tone(time), -tone(time), F0) == pytest.approx(180, abs=0.1)
    assert phase_deg(time, tone(time), tone(time, degrees=-170), F0) == pytest.approx(-170, abs=0.1)
    assert phase_deg(time, tone(time), tone(time, degrees=200), F0) == pytest.approx(-160, abs=0.1)
    assert wrap_degrees(-180) == 180
    assert wrap_degrees(540) == 180
    assert wrap_degrees(-190) == pytest.approx(170)
    with pytest.raises(MeasureError):
        wrap_degrees(np.nan)


def test_phase_rejects():
    time = np.arange(2001) * 1e-12
    with pytest.raises(MeasureError):
        phase_deg(time, tone(time), np.zeros_like(time), F0)
    with pytest.raises(MeasureError):
        phase_deg(time, tone(time), tone(time)[:-5], F0)
    with pytest.raises(MeasureError):
        phase_deg(time, tone(time), tone(time), F0, 1e-9, 0.5e-9)


def stepped_phase(offsets, lead_cycles=20, cycles=40, window_cycles=5):
    """Core B against core A with a phase offset per window over the last 40 cycles.

    The record starts with ``lead_cycles`` cycles 90 degrees off, which the
    measurement must ignore.
    """
    period = 1 / F0
    total = lead_cycles + cycles
    time = np.arange(int(round(total * period / 0.5e-12)) + 1) * 0.5e-12
    cycle = np.floor(time / period + 1e-9)
    degrees = np.full(time.size, 90.0)
    for index, offset in enumerate(offsets):
        first = lead_cycles + index * window_cycles
        degrees[(cycle >= first) & (cycle < first + window_cycles)] = offset
    degrees[-1] = offsets[-1]
    return time, tone(time, 0.5), tone(time, 0.5, degrees=degrees)


@pytest.mark.parametrize(
    "offsets, worst",
    [
        ([0, 0, 0, 12, 0, 0, -25, 0], 25),
        ([0, 0, 0, -25, 0, 0, 12, 0], 25),
        ([0, 25, 0, 0, 0, 0, -12, 0], 25),
        ([3, 3, 3, 3, 3, 3, 3, -7], 7),
    ],
)
def test_mode_phase_error_takes_worst(offsets, worst):
    time, first, second = stepped_phase(offsets)
    assert mode_phase_error(time, first, second, F0) == pytest.approx(worst, abs=0.2)
    assert mode_phase_error(time, first, second) == pytest.approx(worst, abs=0.5)


def test_mode_phase_error_other_modes():
    time, first, second = stepped_phase([170, 180, 180, 180, 180, 180, -175, 180])
    assert mode_phase_error(time, first, second, F0, mode=180) == pytest.approx(10, abs=0.2)
    assert mode_phase_error(time, first, second, F0) == pytest.approx(180, abs=0.2)
    time, first, second = stepped_phase([95, 90, 90, 90, 90, 90, 82, 90])
    assert mode_phase_error(time, first, second, F0, mode=90) == pytest.approx(8, abs=0.2)
    assert mode_phase_error(time, first, second, F0, mode=80) == pytest.approx(15, abs=0.2)


def test_mode_phase_error_rejects():
    time, first, second = stepped_phase([0] * 8, lead_cycles=0)
    with pytest.raises(MeasureError, match="outside"):
        mode_phase_error(time, first, second, F0, cycles=50, window_cycles=5)
    with pytest.raises(MeasureError, match="split"):
        mode_phase_error(time, first, second, F0, cycles=40, window_cycles=6)
    with pytest.raises(MeasureError):
        mode_phase_error(time, first, second[:-1], F0)
    with pytest.raises(MeasureError):
        mode_phase_error(time, first, np.zeros_like(first), F0)


def test_trapezoidal_frequency_uniform_step():
    # one step of h turns the tank by 2 atan(w h / 2), so w = (2 / h) tan(w_num h / 2)
    time = np.arange(0, 1e-9 + 1e-15, 2e-12)
    assert trapezoidal_frequency(time, 12.019375e9) == pytest.approx(12.0422771e9, rel=1e-8)


def test_trapezoidal_frequency_grows_with_the_step():
    one = trapezoidal_frequency(np.arange(0, 1e-9 + 1e-15, 1e-12), 12e9) - 12e9
    two = trapezoidal_frequency(np.arange(0, 1e-9 + 1e-15, 2e-12), 12e9) - 12e9
    # (w h)^2 / 12: 0.047 % at 1 ps and four times that at 2 ps
    assert one / 12e9 == pytest.approx((2 * np.pi * 12e9 * 1e-12) ** 2 / 12, rel=0.01)
    assert two / one == pytest.approx(4, rel=0.01)


def test_trapezoidal_frequency_reads_the_window_only():
    fine = np.linspace(0, 0.5e-9, 1001)[:-1]
    coarse = np.arange(0.5e-9, 1e-9 + 1e-15, 2e-12)
    time = np.concatenate([fine, coarse])
    assert trapezoidal_frequency(time, 12e9, coarse[0], coarse[-1]) == pytest.approx(
        trapezoidal_frequency(coarse, 12e9), rel=1e-12
    )


@pytest.mark.parametrize(
    "time, frequency",
    [
        (np.arange(0, 1e-9, 30e-12), 12e9),
        (np.arange(0, 1e-9, 1e-12), -12e9),
        (np.arange(0, 1e-9, 1e-12), float("nan")),
        (np.array([0.0, 1e-12, 1e-12, 2e-12, 3e-12]), 12e9),
    ],
)
def test_trapezoidal_frequency_rejects(time, frequency):
    with pytest.raises(MeasureError):
        trapezoidal_frequency(time, frequency)
