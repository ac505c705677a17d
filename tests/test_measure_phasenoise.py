import math

import numpy as np
import pytest

from measure import MeasureError, coupled_cores, leeson_dbc, noise_factor, refer_to_harmonic
from measure.phasenoise import (
    control_dbc,
    density_at,
    mean_gate_density,
    pushing_dbc,
    pushing_gain,
    total_dbc,
    worst_code,
)

REFERENCE = dict(
    offset=1e6,
    carrier=12e9,
    amplitude=1.0,
    tank_resistance=650.0,
    loaded_q=12.0,
    noise_factor=2.5,
    temperature=300.0,
)


def test_leeson_known_answer():
    signal_power = 1.0**2 / (2 * 650.0)
    floor_db = 10 * math.log10(2 * 2.5 * 1.380649e-23 * 300 / signal_power)
    shaping_db = 10 * math.log10(1 + (12e9 / (2 * 12 * 1e6)) ** 2)
    assert floor_db == pytest.approx(-165.7, abs=0.05)
    assert shaping_db == pytest.approx(53.98, abs=0.01)
    result = leeson_dbc(**REFERENCE)
    assert result == pytest.approx(floor_db + shaping_db, abs=1e-9)
    assert result == pytest.approx(-111.7, abs=0.1)


def test_leeson_scaling():
    base = leeson_dbc(**REFERENCE)
    assert leeson_dbc(**REFERENCE | dict(flicker_corner=1e6)) - base == pytest.approx(3.01, abs=0.01)
    assert leeson_dbc(**REFERENCE | dict(amplitude=2.0)) - base == pytest.approx(-6.02, abs=0.01)
    assert leeson_dbc(**REFERENCE | dict(loaded_q=24.0)) - base == pytest.approx(-6.02, abs=0.01)
    assert leeson_dbc(**REFERENCE | dict(offset=10e6)) - base == pytest.approx(-20.0, abs=0.01)
    assert leeson_dbc(**REFERENCE | dict(noise_factor=5.0)) - base == pytest.approx(3.01, abs=0.01)


@pytest.mark.parametrize(
    "change",
    [
        dict(offset=0),
        dict(offset=-1e6),
        dict(carrier=np.nan),
        dict(amplitude=0),
        dict(tank_resistance=-650),
        dict(loaded_q=0),
        dict(noise_factor=0.5),
        dict(temperature=0),
        dict(flicker_corner=-1),
        dict(amplitude="1 V"),
    ],
)
def test_leeson_rejects(change):
    with pytest.raises(MeasureError):
        leeson_dbc(**REFERENCE | change)


def test_harmonic_and_coupling_corrections():
    assert refer_to_harmonic(-111.7) == pytest.approx(-105.68, abs=0.01)
    assert refer_to_harmonic(-111.7, harmonic=4) == pytest.approx(-99.66, abs=0.01)
    assert coupled_cores(-105.68) == pytest.approx(-108.69, abs=0.01)
    assert coupled_cores(-105.68, cores=4) == pytest.approx(-111.70, abs=0.01)
    assert coupled_cores(-105.68, cores=1) == -105.68
    for bad in (np.nan, np.inf, "x"):
        with pytest.raises(MeasureError):
            refer_to_harmonic(bad)
        with pytest.raises(MeasureError):
            coupled_cores(bad)
    for cores in (0, 1.5, True, np.nan, None, "2"):
        with pytest.raises(MeasureError):
            coupled_cores(-100.0, cores=cores)
    with pytest.raises(MeasureError):
        refer_to_harmonic(-100.0, harmonic=0)


def test_noise_factor():
    tank = 2.0e-9
    assert noise_factor(tank * math.sqrt(2.5), tank) == pytest.approx(2.5)
    assert noise_factor(2.5 * tank**2, tank**2, squared=True) == pytest.approx(2.5)
    assert noise_factor(tank * math.sqrt(3.0), [tank, tank]) == pytest.approx(1.5)
    assert noise_factor(tank, tank) == 1.0


@pytest.mark.parametrize(
    "total, tank",
    [(1e-9, 2e-9), (np.nan, 1e-9), (2e-9, np.inf), (0.0, 0.0), (2e-9, 0.0), (2e-9, []), ("x", 1e-9), (2e-9, "x")],
)
def test_noise_factor_rejects(total, tank):
    with pytest.raises(MeasureError):
        noise_factor(total, tank)


# Control line

def test_control_term_known_answer():
    expected = 20 * math.log10(1.2e9 * 1e-8 / (math.sqrt(2) * 1e6))
    assert expected == pytest.approx(-101.4, abs=0.05)
    assert control_dbc(1e6, 1.2e9, 10e-9) == pytest.approx(expected, abs=1e-9)


def test_control_term_scaling():
    base = control_dbc(1e6, 1.2e9, 10e-9)
    assert control_dbc(1e6, 1.2e9, 20e-9) - base == pytest.approx(6.02, abs=0.01)
    assert control_dbc(1e6, 0.6e9, 10e-9) - base == pytest.approx(-6.02, abs=0.01)
    assert control_dbc(10e6, 1.2e9, 10e-9) - base == pytest.approx(-20.0, abs=1e-9)


def test_control_term_over_offsets():
    offsets = np.array([1e4, 1e6, 1e8])
    curve = control_dbc(offsets, 1.2e9, np.array([100e-9, 10e-9, 1e-9]))
    assert curve == pytest.approx([-41.4, -101.4, -161.4], abs=0.05)


@pytest.mark.parametrize(
    "offset, kvco, vctrl",
    [(0, 1.2e9, 1e-8), (-1e6, 1.2e9, 1e-8), (1e6, 0, 1e-8), (1e6, -1.2e9, 1e-8), (1e6, 1.2e9, 0),
     (1e6, 1.2e9, -1e-8), (1e6, 1.2e9, np.nan), (np.nan, 1.2e9, 1e-8), (1e6, np.inf, 1e-8), (1e6, "fast", 1e-8),
     ([1e5, 1e6], 1.2e9, [1e-8, 1e-8, 1e-8])],
)
def test_control_term_rejects(offset, kvco, vctrl):
    with pytest.raises(MeasureError):
        control_dbc(offset, kvco, vctrl)


def test_total_adds_in_power():
    assert total_dbc(-100.0, -100.0) == pytest.approx(-96.99, abs=0.01)
    assert total_dbc(-95.0) == -95.0
    assert total_dbc(-90.0, -110.0) == pytest.approx(-89.957, abs=1e-3)
    assert total_dbc(-110.0, -90.0) == total_dbc(-90.0, -110.0)
    assert total_dbc(np.array([-100.0, -90.0]), -100.0) == pytest.approx([-96.99, -89.59], abs=0.01)


@pytest.mark.parametrize("terms", [(), (np.nan,), (-100.0, np.inf), ("x",), (-100.0, None)])
def test_total_rejects(terms):
    with pytest.raises(MeasureError):
        total_dbc(*terms)


def test_density_at_reads_a_power_law_exactly():
    frequency = np.logspace(4, 8, 21)
    density = 40e-9 * (1e6 / frequency) ** 0.5
    assert density_at(frequency, density, 1e6) == pytest.approx(40e-9, rel=1e-12)
    assert density_at(frequency, density, 2e6) == pytest.approx(40e-9 / math.sqrt(2), rel=1e-12)
    assert density_at(frequency, density, [1e4, 1e8]) == pytest.approx([400e-9, 4e-9], rel=1e-12)


@pytest.mark.parametrize(
    "frequency, density, offset",
    [
        ([1e4, 1e5, 1e6], [3e-8, 2e-8, 1e-8], 2e6),
        ([1e4, 1e5, 1e6], [3e-8, 2e-8, 1e-8], 5e3),
        ([1e4, 1e5, 1e6], [3e-8, 0.0, 1e-8], 5e4),
        ([1e4, 1e5, 1e6], [3e-8, np.nan, 1e-8], 5e4),
        ([1e4, 1e6, 1e5], [3e-8, 2e-8, 1e-8], 5e4),
        ([1e4, 1e5], [3e-8], 5e4),
    ],
)
def test_density_at_rejects(frequency, density, offset):
    with pytest.raises(MeasureError):
        density_at(frequency, density, offset)


def test_worst_code_in_either_order():
    assert worst_code({0: -95.0, 7: -93.5}) == (7, -93.5)
    assert worst_code({7: -95.0, 0: -93.5}) == (0, -93.5)
    assert worst_code({0: -93.5, 7: -95.0}) == (0, -93.5)
    for bad in ({}, {0: np.nan, 7: -95.0}, {0: "x"}):
        with pytest.raises(MeasureError):
            worst_code(bad)


# The tail line on the quiet varactor bias at tt: 24.130 and 24.035 GHz for a
# 24 mV rise of the line, 21.7 nV/sqrt(Hz) at 1 MHz.
def test_pushing_gain_keeps_its_sign():
    gain = pushing_gain([24.130e9, 24.035e9], [0.680, 0.704])
    assert gain == pytest.approx(-3.958e9, rel=1e-3)
    assert pushing_gain([24.035e9, 24.130e9], [0.704, 0.680]) == pytest.approx(gain, rel=1e-12)


def test_pushing_term_known_answer():
    assert pushing_dbc(1e6, -3.9e9, 21.7e-9) == pytest.approx(-84.46, abs=0.01)
    assert pushing_dbc(1e6, 3.9e9, 21.7e-9) == pytest.approx(-84.46, abs=0.01)
    assert pushing_dbc(1e6, -3.9e9, 2.0e-9) == pytest.approx(-105.2, abs=0.05)
    # twice the gain or the density is 6 dB
    assert pushing_dbc(1e6, -7.8e9, 21.7e-9) - pushing_dbc(1e6, -3.9e9, 21.7e-9) == pytest.approx(6.02, abs=0.01)


def test_mean_gate_density():
    # a line of 0.8 nV and two devices of 2.2 nV each
    assert mean_gate_density(0.8e-9, 2.2e-9) == pytest.approx(math.sqrt(0.64 + 2.42) * 1e-9, rel=1e-9)
    assert mean_gate_density(1e-9, 2e-9, devices=1) == pytest.approx(math.sqrt(5) * 1e-9, rel=1e-9)


@pytest.mark.parametrize(
    "frequencies, voltages",
    [
        ([24.1e9], [0.68, 0.70]),
        ([24.1e9, float("nan")], [0.68, 0.70]),
        ([24.1e9, 24.0e9], [0.68, 0.68]),
        ([24.1e9, -24.0e9], [0.68, 0.70]),
        (["24.1e9", "x"], [0.68, 0.70]),
    ],
)
def test_pushing_gain_rejects_bad_runs(frequencies, voltages):
    with pytest.raises(MeasureError):
        pushing_gain(frequencies, voltages)


@pytest.mark.parametrize(
    "offset, gain, density",
    [(1e6, 0.0, 2e-9), (1e6, float("nan"), 2e-9), (1e6, -3.9e9, -2e-9), (0.0, -3.9e9, 2e-9)],
)
def test_pushing_term_rejects_bad_input(offset, gain, density):
    with pytest.raises(MeasureError):
        pushing_dbc(offset, gain, density)


@pytest.mark.parametrize("line, device", [(0.0, 2e-9), (1e-9, float("inf")), (None, 2e-9)])
def test_mean_gate_density_rejects_bad_input(line, device):
    with pytest.raises(MeasureError):
        mean_gate_density(line, device)
