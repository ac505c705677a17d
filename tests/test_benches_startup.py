import numpy as np
import pytest

from benches.common import BenchError
from benches.startup import cycle_mean, rising_edge, settled_amplitude
from measure import MeasureError

F0 = 12e9
STEP = 1e-12


def oscillation(amplitude, stop=10e-9):
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    return time, amplitude(time) * np.sin(2 * np.pi * F0 * time)


# Enable edge

def test_rising_edge_is_interpolated():
    time = np.linspace(0, 4e-9, 401)
    value = np.clip((time - 2e-9) / 100e-12, 0, 1) * 1.2
    assert rising_edge(time, value, 0.6) == pytest.approx(2.05e-9, abs=1e-15)


def test_rising_edge_needs_a_low_start_and_a_crossing():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        rising_edge(time, np.ones_like(time), 0.5)
    with pytest.raises(MeasureError):
        rising_edge(time, np.zeros_like(time), 0.5)


# Core current

def test_cycle_mean_removes_ripple():
    time = np.arange(0, 3e-9, STEP)
    value = 1.5e-3 + 0.4e-3 * np.sin(2 * np.pi * F0 * time + 0.3) + 0.2e-3 * np.cos(4 * np.pi * F0 * time)
    assert cycle_mean(time, value, F0, 1.5e-9, 4) == pytest.approx(1.5e-3, rel=1e-4)


def test_cycle_mean_window_must_fit():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasureError):
        cycle_mean(time, np.ones_like(time), F0, 0.9e-9, 4)
    with pytest.raises(MeasureError):
        cycle_mean(time, np.ones_like(time), 0.0, 0.5e-9, 4)


# Final amplitude

def test_settled_amplitude_of_a_steady_oscillation():
    time, tank = oscillation(lambda time: 0.8 * (1 - np.exp(-time / 0.5e-9)))
    assert settled_amplitude(time, tank, F0, 2e-9, 0.03) == pytest.approx(0.8, rel=2e-3)


def test_settled_amplitude_rejects_a_growing_oscillation():
    time, tank = oscillation(lambda time: 0.1 * time / 1e-9)
    with pytest.raises(BenchError):
        settled_amplitude(time, tank, F0, 2e-9, 0.03)
