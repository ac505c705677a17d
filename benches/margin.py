"""Start-up margin: small-signal negative conductance over tank loss, in each core state.

At each band code and tuning voltage the tank admittance is taken from AC runs
at the operating point, once with the state's tails on and once with every
tail off. Near resonance Y = G + jB. With the tails on, G is the tank loss
less the pair's negative conductance, so the margin is (G_off - G_on) / G_off,
read where B_on crosses zero. A core alone is driven at its own tank, with its
twin's tank coupled and passive. Both cores are driven in phase (the even mode).
With every tail off the tanks are linear, so two runs with one tank driven
each give the passive admittance of all three states.
"""

import numpy as np

from .circuit import ANALOG, TANKS, band_inputs, core_net, logic_input, pair_leaf, set_input, sources
from .common import BenchError, main, report, values

CODES = (0, 7)
TUNING = tuple(round(0.15 + 0.1 * step, 2) for step in range(9))
# tails enabled in each state, and equally the tanks driven to measure it
STATES = {"a": (1, 0), "b": (0, 1), "both": (1, 1)}
SWEEP = (10.5e9, 14.5e9, 11)


def admittance_lines(name, tank, sweep=SWEEP):
    """Control lines for one AC run and its written admittance at the driven tank."""
    start, stop, points = sweep
    positive, negative = tank
    return [
        f"ac lin {points} {start} {stop}",
        f"let y = 1 / (v({positive}) - v({negative}))",
        "let g = real(y)",
        "let b = imag(y)",
        f"wrdata {name}.txt g b",
    ]


def impedance_lines(name):
    """Control lines for one AC run that writes both tanks' complex voltages."""
    start, stop, points = SWEEP
    tanks = [f"v({positive})-v({negative})" for positive, negative in TANKS]
    return [
        f"ac lin {points} {start} {stop}",
        f"wrdata {name}.txt " + " ".join(f"real({tank}) imag({tank})" for tank in tanks),
    ]


def passive_admittance(driven_a, driven_b):
    """Passive admittance at the tank of each state, as (f, g, b), from the two
    runs with one tank driven. The tails are off, so the tanks are linear and
    both tanks driven in phase give the sum of the two runs."""
    frequency = driven_a.time
    if not np.array_equal(frequency, driven_b.time):
        raise BenchError("the passive runs were swept at different frequencies")
    tank_a = driven_a["ra"] + 1j * driven_a["ia"]
    tank_b = driven_b["rb"] + 1j * driven_b["ib"]
    both = tank_a + driven_b["ra"] + 1j * driven_b["ia"]
    admittance = {"a": 1 / tank_a, "b": 1 / tank_b, "both": 1 / both}
    return {state: (frequency, value.real, value.imag) for state, value in admittance.items()}


def device_lines(label):
    """gm and gds of a pair device of the pair leaf at the last operating point.

    The leaf's drain and source follow core A's tank and tail through
    controlled sources, so the operating point of the AC run just made
    biases it, and ngspice keeps that point's device figures after the run.
    """
    device = "@n.xleaf.xm1.nsg13_lv_nmos"
    return [
        f"let gm_{label} = {device}[gm]",
        f"let gds_{label} = {device}[gds]",
        f"echo RESULT gm_{label} $&gm_{label}",
        f"echo RESULT gds_{label} $&gds_{label}",
    ]


def deck_body(setting):
    body = sources(setting, TUNING[0]) + band_inputs(0, setting)
    for node, level in (("en_a", 0), ("en_b", 0), ("en_rf", 1), ("strobe", 0)):
        body += logic_input(node, level, setting)
    body += ANALOG + "\n"

    # drive currents flow into the positive tank node
    body += "IDRIVEA xana.tna xana.tpa dc 0 ac 0\nIDRIVEB xana.tnb xana.tpb dc 0 ac 0\n"
    body += pair_leaf() + "XLEAF leaf_drain leaf_drain leaf_source 0 pair_leaf\n"
    body += f"ELEAFD leaf_drain 0 xana.tpa 0 1\nELEAFS leaf_source 0 xana.xca.{core_net(setting, 'tail')} 0 1\n"

    lines = []
    runs = []
    for code in CODES:
        for bit in range(3):
            lines += set_input(f"b{bit}", (code >> bit) & 1, setting)
        for vtune in TUNING:
            lines.append(f"alter vvt dc = {vtune}")
            label = f"{code}_{round(vtune * 100)}"

            # tails off, each tank driven alone
            lines += set_input("en_a", 0, setting) + set_input("en_b", 0, setting)
            for driven, (drive_a, drive_b) in (("a", (1, 0)), ("b", (0, 1))):
                lines.append(f"alter @idrivea[acmag] = {drive_a}")
                lines.append(f"alter @idriveb[acmag] = {drive_b}")
                lines += impedance_lines(f"z_{label}_{driven}")

            # tails on, each state with its own tanks driven
            for state, (drive_a, drive_b) in STATES.items():
                lines.append(f"alter @idrivea[acmag] = {drive_a}")
                lines.append(f"alter @idriveb[acmag] = {drive_b}")
                lines += set_input("en_a", drive_a, setting) + set_input("en_b", drive_b, setting)
                name = f"y_{label}_{state}_on"
                lines += admittance_lines(name, TANKS[1] if state == "b" else TANKS[0])
                runs.append((code, vtune, state, name))
                if state == "a" and vtune in (TUNING[0], TUNING[-1]):
                    lines += device_lines(label)
    body += ".control\n" + "\n".join(lines) + "\n.endc\n"
    return body, runs


def resonance(frequency, conductance, susceptance):
    """Conductance where the susceptance crosses zero, by linear interpolation."""
    crossing = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if crossing.size != 1:
        raise BenchError(f"susceptance crosses zero {crossing.size} times in the sweep")
    index = crossing[0]
    fraction = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    return (
        frequency[index] + fraction * (frequency[index + 1] - frequency[index]),
        conductance[index] + fraction * (conductance[index + 1] - conductance[index]),
    )


def admittance(setting, name):
    """(f, g, b) of an AC run written by admittance_lines."""
    record = setting.waves(name, ["g", "b"])
    return record.time, record["g"], record["b"]


def margin_ratio(loaded, unloaded, where):
    """(G_off - G_on) / G_off at the loaded tank's resonance, from (f, g, b) of the two runs."""
    frequency, g_on, b_on = loaded
    _, g_off, _ = unloaded
    f0, conductance_on = resonance(frequency, g_on, b_on)
    conductance_off = float(np.interp(f0, frequency, g_off))
    if conductance_off <= 0:
        raise BenchError(f"passive tank shows no loss at {where}")
    return (conductance_off - conductance_on) / conductance_off


def bench(setting):
    body, runs = deck_body(setting)
    log = setting.run("margin", setting.deck("start-up margin", body))
    labels = [f"{code}_{round(vtune * 100)}" for code in CODES for vtune in (TUNING[0], TUNING[-1])]
    devices = values(log, [f"{kind}_{label}" for kind in ("gm", "gds") for label in labels])

    loaded = {(code, vtune, state): admittance(setting, name) for code, vtune, state, name in runs}
    passive = {}
    columns = ["ra", "ia", "rb", "ib"]
    for code in CODES:
        for vtune in TUNING:
            label = f"{code}_{round(vtune * 100)}"
            runs_off = [setting.waves(f"z_{label}_{driven}", columns) for driven in ("a", "b")]
            for state, value in passive_admittance(*runs_off).items():
                passive[(code, vtune, state)] = value

    worst = {state: np.inf for state in STATES}
    against_tuning = {}
    for code in CODES:
        for vtune in TUNING:
            for state in STATES:
                ratio = margin_ratio(
                    loaded[(code, vtune, state)], passive[(code, vtune, state)], f"code {code}, {vtune} V"
                )
                worst[state] = min(worst[state], ratio)
                key = f"ratio_{state}_{round(vtune * 100):03d}"
                against_tuning[key] = min(against_tuning.get(key, np.inf), ratio)

    figures = {"ratio_a": worst["a"], "ratio_b": worst["b"], "ratio_both": worst["both"]}
    figures.update(against_tuning)
    figures.update({f"pair_leaf_{name}_ms": value * 1e3 for name, value in devices.items()})
    figures["cpu_s"] = setting.cpu_seconds
    report(**figures)


if __name__ == "__main__":
    main(bench)
