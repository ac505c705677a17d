import numpy as np
import pytest

from benches.phasenoise import flicker_corner, resonance
from measure import MeasureError


def parallel_tank(frequency, resistance=650.0, centre=12e9, quality=12.0):
    detune = frequency / centre - centre / frequency
    return resistance / np.abs(1 + 1j * quality * detune)


# Tank

def test_resonance_of_a_parallel_tank():
    frequency = np.linspace(9e9, 16e9, 1401)
    peak, resistance, quality = resonance(frequency, parallel_tank(frequency))
    assert peak == pytest.approx(12e9, rel=1e-3)
    assert resistance == pytest.approx(650, rel=1e-4)
    assert quality == pytest.approx(12, rel=1e-2)


def test_resonance_needs_both_band_edges():
    frequency = np.linspace(11.9e9, 13e9, 201)
    with pytest.raises(MeasureError):
        resonance(frequency, parallel_tank(frequency))


# Flicker

def test_flicker_corner_of_white_plus_one_over_f():
    frequency = np.logspace(4, 8, 21)
    assert flicker_corner(frequency, 3e-19 * (1 + 8e6 / frequency)) == pytest.approx(8e6, rel=1e-6)


def test_flicker_corner_rejects_another_shape():
    frequency = np.logspace(4, 8, 21)
    with pytest.raises(MeasureError):
        flicker_corner(frequency, 3e-19 * (1 + (8e6 / frequency) ** 2))
    with pytest.raises(MeasureError):
        flicker_corner(frequency, -np.ones_like(frequency))
