"""Largest voltage between the gate, drain and source of the cores' MOS devices.

The bulk is left out: its junctions are reverse biased and stand far more
than the oxide and the channel do.
"""

import itertools

import numpy as np

from measure.waveform import vertex

from .circuit import core_net

# drain, gate and source of each MOS device of a core: ports in capitals,
# inner nets by their names in benches.circuit.CORE_NETS
CORE_DEVICES = {
    "pair": ("TP", "TN", "tail"),
    "tail": ("leg", "TAILG", "0"),
    "tail_switch": ("tail", "EN", "leg"),
    "steering_switch": ("dump", "enb", "leg"),
    "dummy_load": ("VDD", "VDD", "dump"),
    "varactor_p": ("vs", "gp"),
    "varactor_n": ("vs", "gn"),
    "bank_0": ("s0p", "B0", "s0n"),
    "bank_1": ("s1p", "B1", "s1n"),
    "bank_2": ("s2p", "B2", "s2n"),
}


def core_nodes(setting, prefix, core):
    """Map the core's terminal names to simulator nodes for core 'a' or 'b'.

    ``prefix`` is the analog macro's instance path. The band bits are its
    ports, so they carry the name of the level above.
    """
    above = prefix.rsplit(".", 1)[0] + "." if "." in prefix else ""
    outer = {
        "TP": f"{prefix}.tp{core}",
        "TN": f"{prefix}.tn{core}",
        "TAILG": f"{prefix}.tailg",
        "EN": f"{above}en_{core}",
        "VDD": "vdd",
        "B0": f"{above}b0",
        "B1": f"{above}b1",
        "B2": f"{above}b2",
        "0": "0",
    }
    instance = f"{prefix}.xc{core}"
    return {
        name: outer.get(name) or f"{instance}.{core_net(setting, name)}"
        for device in CORE_DEVICES.values()
        for name in device
    }


def saved_nodes(setting, prefix):
    nodes = set()
    for core in ("a", "b"):
        nodes.update(node for node in core_nodes(setting, prefix, core).values() if node != "0")
    return sorted(nodes)


def largest_terminal_voltage(setting, record, prefix, devices=tuple(CORE_DEVICES)):
    """Largest |V(i) - V(j)| over the terminal pairs of ``devices`` and the whole record."""
    worst = 0.0
    for core in ("a", "b"):
        nodes = core_nodes(setting, prefix, core)
        for terminals in (CORE_DEVICES[device] for device in devices):
            for first, second in itertools.combinations(terminals, 2):
                a = record[nodes[first]] if nodes[first] != "0" else 0.0
                b = record[nodes[second]] if nodes[second] != "0" else 0.0
                worst = max(worst, peak(record.time, np.abs(np.asarray(a) - b)))
    return worst


def peak(time, value):
    """Largest value of a record, between samples where it peaks between them."""
    value = np.broadcast_to(np.asarray(value, dtype=float), np.shape(time))
    return vertex(time, value, int(np.argmax(value)))


VARACTORS = ("varactor_p", "varactor_n")


def varactor_nodes(setting, prefix):
    """Gate and VS nodes of both cores' varactors, in a fixed order."""
    nodes = []
    for core in ("a", "b"):
        found = core_nodes(setting, prefix, core)
        nodes += [found[name] for device in VARACTORS for name in CORE_DEVICES[device]]
    return sorted(set(nodes))


def varactor_voltage(setting, record, prefix):
    """Largest |V(gate) - V(VS)| of either core's varactor halves over the whole record."""
    return largest_terminal_voltage(setting, record, prefix, VARACTORS)
