import numpy as np
import pytest

from benches.common import BenchError
from benches.margin import passive_admittance

FREQUENCY = np.array([11e9, 12e9, 13e9])
SELF_A = np.array([100 + 20j, 150 + 0j, 90 - 30j])
SELF_B = np.array([110 + 10j, 160 - 5j, 95 - 20j])
MUTUAL = np.array([30 + 5j, 45 + 0j, 25 - 10j])


class Record(dict):
    def __init__(self, time, tank_a, tank_b):
        super().__init__(ra=tank_a.real, ia=tank_a.imag, rb=tank_b.real, ib=tank_b.imag)
        self.time = time


def test_passive_admittance_of_each_state():
    driven_a = Record(FREQUENCY, SELF_A, MUTUAL)
    driven_b = Record(FREQUENCY, MUTUAL, SELF_B)
    found = passive_admittance(driven_a, driven_b)
    for state, impedance in (("a", SELF_A), ("b", SELF_B), ("both", SELF_A + MUTUAL)):
        frequency, conductance, susceptance = found[state]
        assert np.array_equal(frequency, FREQUENCY)
        np.testing.assert_allclose(conductance + 1j * susceptance, 1 / impedance, rtol=1e-12)


def test_passive_admittance_runs_must_swap_roles():
    # each run's own tank is the driven one, so swapping the runs changes a and b
    driven_a = Record(FREQUENCY, SELF_A, MUTUAL)
    driven_b = Record(FREQUENCY, MUTUAL, SELF_B)
    swapped = passive_admittance(driven_b, driven_a)
    assert not np.allclose(swapped["a"][1], passive_admittance(driven_a, driven_b)["a"][1])


def test_passive_admittance_needs_one_sweep():
    driven_a = Record(FREQUENCY, SELF_A, MUTUAL)
    driven_b = Record(FREQUENCY * 1.01, MUTUAL, SELF_B)
    with pytest.raises(BenchError):
        passive_admittance(driven_a, driven_b)
