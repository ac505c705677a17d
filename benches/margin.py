"""Start-up margin: small-signal negative conductance over tank loss, in each core state.

At each band code and tuning voltage the tank admittance is taken from AC runs
at the operating point, once with the state's tails on and once with every
tail off. Near resonance Y = G + jB. With the tails on, G is the tank loss
less the pair's negative conductance, so the margin is (G_off - G_on) / G_off,
read where B_on crosses zero. A core alone is driven at its own tank, with its
twin's tank coupled and passive. Both cores are driven in phase (the even mode).
"""

import numpy as np

from .circuit import ANALOG, TANKS, band_inputs, logic_input, sources
from .common import BenchError, main, report, values

CODES = (0, 7)
TUNING = tuple(round(0.15 + 0.1 * step, 2) for step in range(9))
# tails enabled in each state, and equally the tanks driven to measure it
STATES = {"a": (1, 0), "b": (0, 1), "both": (1, 1)}
SWEEP = (10.5e9, 14.5e9, 11)


def admittance_lines(name, tank):
    """Control lines for one AC run and its written admittance at the driven tank."""
    start, stop, points = SWEEP
    positive, negative = tank
    return [
        "op",
        f"ac lin {points} {start} {stop}",
        f"let y = 1 / (v({positive}) - v({negative}))",
        "let g = real(y)",
        "let b = imag(y)",
        f"wrdata {name}.txt g b",
    ]


def device_lines(label):
    """gm and gds of core A's pair device at the operating point just solved."""
    device = "@n.xana.xca.x1.xm1.nsg13_lv_nmos"
    return [
        f"let gm_{label} = {device}[gm]",
        f"let gds_{label} = {device}[gds]",
        f"echo RESULT gm_{label} $&gm_{label}",
        f"echo RESULT gds_{label} $&gds_{label}",
    ]


def deck_body(setting):
    vdd = setting.vdd
    body = sources(vdd, TUNING[0]) + band_inputs(0, vdd)
    for node, level in (("en_a", 0), ("en_b", 0), ("en_rf", 1), ("strobe", 0)):
        body += logic_input(node, level, vdd)
    body += ANALOG + "\n"
    # drive currents flow into the positive tank node
    body += "IDRIVEA xana.tna xana.tpa dc 0 ac 0\nIDRIVEB xana.tnb xana.tpb dc 0 ac 0\n"

    lines = []
    runs = []
    for code in CODES:
        for bit in range(3):
            lines.append(f"alter vb{bit} dc = {vdd * ((code >> bit) & 1)}")
        for vtune in TUNING:
            lines.append(f"alter vvt dc = {vtune}")
            for state, (drive_a, drive_b) in STATES.items():
                lines.append(f"alter @idrivea[acmag] = {drive_a}")
                lines.append(f"alter @idriveb[acmag] = {drive_b}")
                tank = TANKS[1] if state == "b" else TANKS[0]
                for tails in ("off", "on"):
                    enable_a, enable_b = STATES[state] if tails == "on" else (0, 0)
                    lines.append(f"alter ven_a dc = {vdd * enable_a}")
                    lines.append(f"alter ven_b dc = {vdd * enable_b}")
                    name = f"y_{code}_{round(vtune * 100)}_{state}_{tails}"
                    lines += admittance_lines(name, tank)
                    runs.append((code, vtune, state, tails, name))
                    if state == "a" and tails == "on" and vtune in (TUNING[0], TUNING[-1]):
                        lines += device_lines(f"{code}_{round(vtune * 100)}")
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


def bench(setting):
    body, runs = deck_body(setting)
    log = setting.run("margin", setting.deck("start-up margin", body))
    labels = [f"{code}_{round(vtune * 100)}" for code in CODES for vtune in (TUNING[0], TUNING[-1])]
    devices = values(log, [f"{kind}_{label}" for kind in ("gm", "gds") for label in labels])

    loaded = {}
    for code, vtune, state, tails, name in runs:
        record = setting.waves(name, ["g", "b"])
        loaded[(code, vtune, state, tails)] = (record.time, record["g"], record["b"])

    worst = {state: np.inf for state in STATES}
    against_tuning = {}
    for code in CODES:
        for vtune in TUNING:
            for state in STATES:
                frequency, g_on, b_on = loaded[(code, vtune, state, "on")]
                _, g_off, _ = loaded[(code, vtune, state, "off")]
                f0, conductance_on = resonance(frequency, g_on, b_on)
                conductance_off = float(np.interp(f0, frequency, g_off))
                if conductance_off <= 0:
                    raise BenchError(f"passive tank shows no loss at code {code}, {vtune} V")
                ratio = (conductance_off - conductance_on) / conductance_off
                worst[state] = min(worst[state], ratio)
                key = f"ratio_{state}_{round(vtune * 100):03d}"
                against_tuning[key] = min(against_tuning.get(key, np.inf), ratio)

    figures = {"ratio_a": worst["a"], "ratio_b": worst["b"], "ratio_both": worst["both"]}
    figures.update(against_tuning)
    figures.update({f"{name}_ms": value * 1e3 for name, value in devices.items()})
    figures["cpu_s"] = setting.cpu_seconds
    report(**figures)


if __name__ == "__main__":
    main(bench)
