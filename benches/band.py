"""Band search: settled frequencies of each code at three tuning voltages, and the choice."""

from measure.band import BAND_CENTRE, CODES, choose_band
from measure.spectrum import harmonic_amplitude, mean_frequency, trapezoidal_frequency

from .circuit import ANALOG, TANKS, band_inputs, checked, logic_input, sources, tran
from .common import BenchError
from .stress import varactor_nodes, varactor_voltage

POINTS = (0.15, 0.55, 0.95)
SETTLE = 3.5e-9
WINDOW = 1e-9

# The trapezoidal rule runs a 12 GHz tank 0.19 % slow at a 2 ps step. That
# error is taken out of every settled frequency (trapezoidal_frequency), which
# leaves the figure nearer the step-converged one than a 1 ps run without it.
STEP = 2e-12
WORKERS = 3

# codes that set the bank's slope
PROBES = (2, 5)

# Only the settled frequency is read, so a short current pulse across each
# tank starts the cores. Start-up from noise is the start-up bench's.
KICK = "pwl(0 0 10p 20u 20p 0)"


# the bias block's tail line on the diode's side of its filter
LINE_FEED = "xana.xbias.tailline"
LINE = "xana.tailg"


def band_deck(setting, code, vtune, name, line_current=0.0):
    """One settled run; ``line_current`` (A) is a bench current into the tail line."""
    body = sources(setting, vtune) + band_inputs(code, setting)
    for node in ("en_a", "en_b", "en_rf"):
        body += logic_input(node, 1, setting)
    body += logic_input("strobe", 0, setting)
    body += ANALOG + "\n"
    body += "".join(f"IKICK{index} {positive} {negative} {KICK}\n" for index, (positive, negative) in enumerate(TANKS))
    body += tran(SETTLE, STEP)
    gates = " ".join(f"v({node})" for node in varactor_nodes(setting, "xana"))
    saved, line = gates, ""
    if line_current:
        body += f"ILINE 0 {LINE_FEED} dc {line_current:.6g}\n"
        saved += f" v({LINE})"
        line = f"wrdata {name}_line.txt v({LINE})\n"
    body += f"""
.save v(xana.tpa) v(xana.tna) {saved}
.control
run
wrdata {name}.txt v(xana.tpa)-v(xana.tna)
wrdata {name}_varactor.txt {gates}
{line}.endc
"""
    return name, setting.deck(f"band {code} at {vtune} V", body)


def record_name(prefix, code, vtune):
    return f"{prefix}_{code}_{round(vtune * 100):03d}"


def settled_frequencies(setting, points, prefix="band"):
    """Output frequency (twice the tank's) of the analog macro, both cores on, in Hz,
    for each (code, vtune) in ``points``. The runs go side by side."""
    decks = [band_deck(setting, code, vtune, record_name(prefix, code, vtune)) for code, vtune in points]
    setting.run_together(decks, workers=WORKERS)
    return {point: settled_tank(setting, *point, prefix=prefix)[0] for point in points}


def settled_tank(setting, code, vtune, prefix="band"):
    """Output frequency in Hz and the tank's differential amplitude in volts
    (fundamental, peak) of a run that settled_frequencies has made."""
    record = setting.waves(record_name(prefix, code, vtune), ["tank"])
    start = SETTLE - WINDOW
    frequency = checked(mean_frequency, record.time, record["tank"], start, SETTLE)
    amplitude = checked(harmonic_amplitude, record.time, record["tank"], frequency, start, SETTLE)
    return 2 * checked(trapezoidal_frequency, record.time, frequency, start, SETTLE), amplitude


def varactor_oxide(setting, code, vtune, prefix="band"):
    """Largest gate-to-channel voltage of the varactors over a run that settled_frequencies has made."""
    name = record_name(prefix, code, vtune)
    nodes = varactor_nodes(setting, "xana")
    return varactor_voltage(setting, setting.waves(f"{name}_varactor", nodes), "xana")


def predicted_middles(probed):
    """Frequencies at 0.55 V of every code from two probed codes.

    The bank adds capacitance in equal steps, so 1 / f^2 is a straight line
    in the code.
    """
    (low, f_low), (high, f_high) = sorted(probed.items())
    slope = (f_high**-2 - f_low**-2) / (high - low)
    if not slope > 0:
        raise BenchError(f"frequency does not fall with the band code ({f_low:.4g} Hz, {f_high:.4g} Hz)")
    return {code: (f_low**-2 + (code - low) * slope) ** -0.5 for code in CODES}


def search(setting):
    """Chosen code, the output frequencies at 0.55 V of the codes simulated,
    and the frequencies at 0.15, 0.55 and 0.95 V of the codes that got all three.
    The choice follows the rule of measure.band.choose_band.

    Two codes at 0.55 V predict the rest, and the three codes predicted
    nearest 24.125 GHz are simulated there, with a code beyond them when the
    nearest sits at the edge. Their ends are then simulated nearest first,
    and the first code that covers the band is the rule's choice, because
    every other covering code lies further from 24.125 GHz at 0.55 V. With
    about 1 GHz of tuning and a step near 270 MHz no code further out can
    cover, so the search usually costs 5 to 7 runs instead of 24.
    """
    middle = POINTS[1]
    found = settled_frequencies(setting, [(code, middle) for code in PROBES])
    predicted = predicted_middles({code: found[(code, middle)] for code in PROBES})
    near = sorted(sorted(CODES, key=lambda code: abs(predicted[code] - BAND_CENTRE))[:3])

    while True:
        found.update(settled_frequencies(setting, [(code, middle) for code in near if (code, middle) not in found]))
        nearest = min(near, key=lambda code: abs(found[(code, middle)] - BAND_CENTRE))
        outer = nearest - 1 if nearest == near[0] else nearest + 1 if nearest == near[-1] else None
        if outer is None or outer not in CODES or outer in near:
            break
        near = sorted(near + [outer])

    table = {}
    for code in sorted(near, key=lambda code: abs(found[(code, middle)] - BAND_CENTRE)):
        found.update(settled_frequencies(setting, [(code, POINTS[0]), (code, POINTS[2])]))
        table[code] = tuple(found[(code, vtune)] for vtune in POINTS)
        if checked(choose_band, {code: table[code]}, codes=[code]).covers:
            break

    choice = checked(choose_band, table, codes=sorted(table))
    middles = {code: value for (code, vtune), value in found.items() if vtune == middle}
    return choice, middles, table
