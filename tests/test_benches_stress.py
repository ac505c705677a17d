import types

import numpy as np
import pytest

from benches.stress import varactor_nodes, varactor_voltage

EXTRACTED = types.SimpleNamespace(core_extracted=True)


def record(values, length=5):
    """Every core node at 0 V but the ones given, as flat records."""
    nodes = set(varactor_nodes(EXTRACTED, "xana"))
    found = {node: np.zeros(length) for node in nodes}
    found.update({node: np.asarray(value, dtype=float) for node, value in values.items()})
    return found


def test_nodes_are_both_cores_gates_and_channel():
    assert varactor_nodes(EXTRACTED, "xana") == sorted(
        f"xana.xc{core}.x3_{net}" for core in "ab" for net in ("gn", "gp", "vs")
    )


def test_gate_above_channel():
    found = record({"xana.xca.x3_gp": [1.0, 1.6, 1.2, 0.9, 1.0], "xana.xca.x3_vs": [0.15] * 5})
    assert varactor_voltage(EXTRACTED, found, "xana") == pytest.approx(1.45)


def test_gate_below_channel_counts_by_magnitude():
    found = record({"xana.xcb.x3_gn": [0.2] * 5, "xana.xcb.x3_gp": [0.2] * 5, "xana.xcb.x3_vs": [0.95, 0.95, 1.9, 0.95, 0.95]})
    assert varactor_voltage(EXTRACTED, found, "xana") == pytest.approx(1.7)


@pytest.mark.parametrize("first, second", [(1.3, 0.7), (0.7, 1.3)])
def test_worst_half_in_either_order(first, second):
    found = record({"xana.xca.x3_gp": [first] * 5, "xana.xcb.x3_gn": [second] * 5})
    assert varactor_voltage(EXTRACTED, found, "xana") == pytest.approx(1.3)


def test_missing_node_fails():
    found = record({})
    del found["xana.xcb.x3_vs"]
    with pytest.raises(KeyError):
        varactor_voltage(EXTRACTED, found, "xana")


def test_schematic_names():
    schematic = types.SimpleNamespace(core_extracted=False)
    assert "xana.xca.x3.gp" in varactor_nodes(schematic, "xana")
