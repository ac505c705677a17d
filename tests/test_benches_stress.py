import types

import numpy as np
import pytest

from benches.stress import peak, varactor_nodes, varactor_voltage
from measure.waveform import Record

EXTRACTED = types.SimpleNamespace(core_extracted=True)
STEP = 1e-12
TIME = np.arange(400) * STEP


def swing(centre, amplitude, frequency=12e9):
    """A 12 GHz swing about ``centre``, sampled every 1 ps."""
    return centre + amplitude * np.sin(2 * np.pi * frequency * TIME + 0.3)


def record(values):
    """Every core node at 0 V but the ones given, on one time scale."""
    nodes = sorted(set(varactor_nodes(EXTRACTED, "xana")) | set(values))
    columns = [np.broadcast_to(np.asarray(values.get(node, 0.0), dtype=float), TIME.shape) for node in nodes]
    return Record(TIME, tuple(nodes), np.array(columns))


def test_nodes_are_both_cores_gates_and_channel():
    assert varactor_nodes(EXTRACTED, "xana") == sorted(
        f"xana.xc{core}.x3_{net}" for core in "ab" for net in ("gn", "gp", "vs")
    )


def test_gate_above_channel():
    found = record({"xana.xca.x3_gp": swing(1.0, 0.6), "xana.xca.x3_vs": 0.15})
    assert varactor_voltage(EXTRACTED, found, "xana") == pytest.approx(1.45, abs=1e-5)


def test_gate_below_channel_counts_by_magnitude():
    found = record({"xana.xcb.x3_gn": 0.2, "xana.xcb.x3_gp": 0.2, "xana.xcb.x3_vs": swing(0.95, 0.95)})
    assert varactor_voltage(EXTRACTED, found, "xana") == pytest.approx(1.7, abs=1e-5)


@pytest.mark.parametrize("first, second", [(1.3, 0.7), (0.7, 1.3)])
def test_worst_half_in_either_order(first, second):
    found = record({"xana.xca.x3_gp": first, "xana.xcb.x3_gn": second})
    assert varactor_voltage(EXTRACTED, found, "xana") == pytest.approx(1.3)


def test_missing_node_fails():
    full = record({})
    kept = [index for index, name in enumerate(full.names) if name != "xana.xcb.x3_vs"]
    found = Record(full.time, tuple(full.names[index] for index in kept), full.values[kept])
    with pytest.raises(ValueError):
        varactor_voltage(EXTRACTED, found, "xana")


def test_schematic_names():
    schematic = types.SimpleNamespace(core_extracted=False)
    assert "xana.xca.x3.gp" in varactor_nodes(schematic, "xana")


def test_peak_between_samples():
    # a 12 GHz peak midway between two samples 2 ps apart, 0.3 % above both
    time = np.arange(0, 80e-12, 2e-12)
    value = 0.75 * np.cos(2 * np.pi * 12.05e9 * (time - 41e-12))
    assert value.max() < 0.75 * (1 - 2e-3)
    assert peak(time, value) == pytest.approx(0.75, rel=5e-5)


def test_peak_at_the_ends_and_on_a_level():
    time = np.arange(5) * 1e-12
    assert peak(time, [0.1, 0.2, 0.3, 0.4, 0.5]) == 0.5
    assert peak(time, [0.5, 0.4, 0.3, 0.2, 0.1]) == 0.5
    assert peak(time, [0.2, 0.2, 0.2, 0.2, 0.2]) == 0.2
