import math

import numpy as np
import pytest

from measure import MeasureError, coupled_cores, leeson_dbc, noise_factor, refer_to_harmonic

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
