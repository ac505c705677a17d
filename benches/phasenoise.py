"""Phase-noise estimate at 1 MHz from .noise, AC and Leeson's equation."""

import numpy as np

from measure.phasenoise import coupled_cores, leeson_dbc, noise_factor, refer_to_harmonic
from measure.spectrum import harmonic_amplitude, mean_frequency
from measure.waveform import MeasureError, check_waveform

from .circuit import (
    ANALOG,
    band_inputs,
    checked,
    logic_input,
    noise_density,
    noise_sources,
    pair_leaf,
    pair_leaf_bias,
    sources,
    tran,
)
from .common import BenchError, main, report
from .startup import settled_amplitude

# near mid band
CODE = 3
VTUNE = 0.55

SETTLE = 5e-9
WINDOW = 1.5e-9
SETTLED = 0.02
OFFSET = 1e6
EVALUATE = 0.9
CHECK = 0.85
SPREAD = 0.2
SWEEP = (0.7, 1.5, 801)
FLICKER_SWEEP = (1e4, 1e8)
FIT_ERROR = 0.1
LEAF_DEVICE = "n.xleaf.xm1.nsg13_lv_nmos"
TANK = "v(xana.tpa)-v(xana.tna)"
PROBES = """
IPA xana.tpa xana.tna dc 0 ac 1
IPB xana.tpb xana.tnb dc 0 ac 1
VNOISEIN noise_in 0 dc 0 ac 1
RNOISEIN noise_in 0 1k
"""


def resonance(frequency, impedance):
    """Peak frequency, peak |Z| and loaded Q from the -3 dB bandwidth of |Z|."""
    frequency, impedance = check_waveform(frequency, impedance)
    peak = int(np.argmax(impedance))
    level = impedance[peak] / np.sqrt(2)
    below = np.flatnonzero(impedance[:peak] < level)
    above = np.flatnonzero(impedance[peak:] < level)
    if below.size == 0 or above.size == 0:
        raise MeasureError("the -3 dB points lie outside the sweep")
    low, high = below[-1], peak + above[0]
    lower = np.interp(level, impedance[low : low + 2], frequency[low : low + 2])
    upper = np.interp(level, impedance[high - 1 : high + 1][::-1], frequency[high - 1 : high + 1][::-1])
    return float(frequency[peak]), float(impedance[peak]), float(frequency[peak] / (upper - lower))


def flicker_corner(frequency, density):
    """Corner fc of a noise density S = W (1 + fc / f), fitted in V^2/Hz.

    The fit weighs every point by its own size, so the white floor is set by
    the upper points and the 1/f slope by the lower ones. A spectrum that is
    not of this form fails rather than giving a corner.
    """
    frequency, density = check_waveform(frequency, density)
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasureError("frequencies and densities must be positive")
    terms = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(terms, np.ones_like(frequency), rcond=None)
    if not (white > 0 and flicker >= 0):
        raise MeasureError(f"noise does not fit a white floor and a 1/f part (W {white:.3g}, K {flicker:.3g})")
    error = np.max(np.abs((white + flicker / frequency) / density - 1))
    if error > FIT_ERROR:
        raise MeasureError(f"white plus 1/f fits the noise only to {error:.0%}")
    return float(flicker / white)


def stimulus(setting, tails):
    vdd = setting.vdd
    body = sources(vdd, VTUNE) + band_inputs(CODE, vdd)
    for node, level in (("en_a", tails), ("en_b", tails), ("en_rf", 1), ("strobe", 0)):
        body += logic_input(node, level, vdd)
    return body + ANALOG + "\n"


def oscillation(setting, density):
    """Fundamental frequency and its amplitude at core A's tank, both cores on and settled."""
    body = stimulus(setting, 1) + noise_sources(setting, density) + tran(SETTLE)
    body += f"""
.save v(xana.tpa) v(xana.tna)
.control
run
wrdata oscillation.txt {TANK}
.endc
"""
    setting.run("oscillation", setting.deck("oscillation, both cores", body))
    record = setting.waves("oscillation", ["tank"])
    time, tank = record.time, record["tank"]
    start = SETTLE - WINDOW
    frequency = checked(mean_frequency, time, tank, start, SETTLE)

    settled_amplitude(time, tank, frequency, WINDOW / 2, SETTLED)
    return frequency, checked(harmonic_amplitude, time, tank, frequency, start, SETTLE)


def small_signal(setting, tails, points):
    """Noise current density across core A's tank at ``points``, tails off or on.

    Every noise source of interest acts as a current across the tank, so the
    output noise over the squared transfer from an even-mode current into
    both tanks gives it. With the tails on the small-signal circuit has
    negative resistance, but AC and .noise are linear solves and still give
    the transfer.

    The sweep has three points because ngspice 45 returns only the first for
    ``ac lin 2``. The noise analysis comes first so that its plot is noise1.
    """
    name = f"tank_{'on' if tails else 'off'}"
    sweep = f"lin {len(points)} {points[0]:.9g} {points[-1]:.9g}"
    body = stimulus(setting, tails) + PROBES
    body += f"""
.control
noise v(xana.tpa, xana.tna) VNOISEIN {sweep}
setplot noise1
wrdata {name}_noise.txt onoise_spectrum
ac {sweep}
wrdata {name}_z.txt real({TANK}) imag({TANK})
.endc
"""
    setting.run(name, setting.deck(f"tank noise, tails {'on' if tails else 'off'}", body))
    impedance = setting.waves(f"{name}_z", ["real", "imaginary"])
    noise = setting.waves(f"{name}_noise", ["density"])
    for record in (impedance, noise):
        if record.time.shape != (len(points),) or not np.allclose(record.time, points, rtol=1e-6):
            raise BenchError(f"{name} ran at {record.time} Hz, not at {points}")
    magnitude = np.hypot(impedance["real"], impedance["imaginary"])
    if np.any(magnitude <= 0):
        raise BenchError(f"{name}: tank impedance is zero")
    return noise["density"] ** 2 / magnitude**2


def passive_tank(setting, frequency):
    """Loaded Q and parallel resistance at core A's tank, tails off, both tanks driven in the even mode."""
    low, high, count = SWEEP
    body = stimulus(setting, 0) + PROBES
    body += f"""
.control
ac lin {count} {low * frequency:.6g} {high * frequency:.6g}
wrdata tank_sweep.txt mag({TANK})
.endc
"""
    setting.run("tank_sweep", setting.deck("passive tank, even mode", body))
    record = setting.waves("tank_sweep", ["impedance"])
    _, resistance, quality = checked(resonance, record.time, record["impedance"])
    return quality, resistance


def pair_flicker(setting):
    """Flicker corner of a pair device's drain current, from a block run of the
    pair leaf biased at core A's tank and tail voltages, tails on.

    We take the pair and not the tail because the pair's white noise is what
    the noise factor counts across the tank. The leaf's tail reaches its
    source through 1 ohm, whose voltage reads the drain noise current flat
    over the whole sweep.
    """
    low, high = FLICKER_SWEEP
    body = stimulus(setting, 1) + PROBES + pair_leaf()
    body += """
XLEAF leaf_drain leaf_drain leaf_tail 0 pair_leaf
RLEAF leaf_tail leaf_source 1
VLEAFD leaf_drain 0 dc 0
VLEAFS leaf_source 0 dc 0
"""
    bias = "\n".join(pair_leaf_bias(setting))
    body += f"""
.control
{bias}
noise v(leaf_tail, leaf_source) VNOISEIN dec 5 {low:.6g} {high:.6g} 1
setplot noise1
wrdata flicker.txt onoise_{LEAF_DEVICE}
.endc
"""
    setting.run("flicker", setting.deck("pair leaf noise", body))
    record = setting.waves("flicker", ["density"])
    return checked(flicker_corner, record.time, record["density"] ** 2)


def bench(setting):
    density = noise_density(setting, CODE, VTUNE)
    frequency, amplitude = oscillation(setting, density)

    # noise factor 10% below f0, where neither transfer is singular
    points = np.linspace(CHECK, EVALUATE, 3) * frequency
    tank = small_signal(setting, 0, points)
    total = small_signal(setting, 1, points)
    check = checked(noise_factor, total[0], tank[0], squared=True)
    factor = checked(noise_factor, total[-1], tank[-1], squared=True)
    if abs(check - factor) > SPREAD * factor:
        raise BenchError(f"noise factor {factor:.3g} at {EVALUATE} f0 but {check:.3g} at {CHECK} f0")

    quality, resistance = passive_tank(setting, frequency)
    corner = pair_flicker(setting)

    fundamental = checked(
        leeson_dbc, OFFSET, frequency, amplitude, resistance, quality, factor, setting.temp + 273.15, corner
    )
    output = checked(coupled_cores, checked(refer_to_harmonic, fundamental))
    report(
        pn_1mhz_dbc=output,
        noise_factor=factor,
        loaded_q=quality,
        tank_ohm=resistance,
        amplitude_v=amplitude,
        f0_ghz=frequency / 1e9,
        pair_leaf_flicker_corner_mhz=corner / 1e6,
    )


if __name__ == "__main__":
    main(bench)
