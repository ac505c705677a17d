"""Band search: settled frequencies of each code at three tuning voltages, and the choice."""

from measure.band import CODES, choose_band
from measure.spectrum import mean_frequency

from .circuit import ANALOG, band_inputs, checked, logic_input, noise_sources, sources, tran

POINTS = (0.15, 0.55, 0.95)
SETTLE = 4e-9
WINDOW = 1.5e-9


def settled_frequency(setting, code, vtune, sigma, name=None):
    """Output frequency (twice the tank's) of the analog macro, both cores on, in Hz."""
    name = name or f"band_{code}_{round(vtune * 100)}"
    vdd = setting.vdd
    body = sources(vdd, vtune) + band_inputs(code, vdd)
    for node in ("en_a", "en_b", "en_rf"):
        body += logic_input(node, 1, vdd)
    body += logic_input("strobe", 0, vdd)
    body += ANALOG + "\n" + noise_sources(sigma) + tran(SETTLE)
    body += f"""
.save v(xana.tpa) v(xana.tna)
.control
run
wrdata {name}.txt v(xana.tpa)-v(xana.tna)
.endc
"""
    setting.run(name, setting.deck(f"band {code} at {vtune} V", body))
    record = setting.waves(name, ["tank"])
    return 2 * checked(mean_frequency, record.time, record["tank"], SETTLE - WINDOW, SETTLE)


def search(setting, sigma):
    """Chosen code, the output frequency of every code at 0.55 V, and the
    frequencies at 0.15, 0.55 and 0.95 V of the codes that got all three.
    The choice follows the rule of measure.band.choose_band.

    Every code is simulated at 0.55 V first. With a band step near 270 MHz
    and about 1 GHz of tuning, only the three codes nearest 24.125 GHz there
    can cover the band, so only they get the two end points and the search
    costs 14 runs instead of 24.
    """
    middle = {code: settled_frequency(setting, code, 0.55, sigma) for code in CODES}
    near = sorted(CODES, key=lambda code: abs(middle[code] - 24.125e9))[:3]
    table = {}
    for code in near:
        low = settled_frequency(setting, code, POINTS[0], sigma)
        high = settled_frequency(setting, code, POINTS[2], sigma)
        table[code] = (low, middle[code], high)
    choice = checked(choose_band, table, codes=sorted(near))
    return choice, middle, table
