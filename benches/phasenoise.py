"""Phase-noise estimate at 1 MHz from .noise, AC, Leeson's equation and the noise of the control and tail lines."""

import re

import numpy as np

from measure.phasenoise import (
    control_dbc,
    coupled_cores,
    density_at,
    leeson_dbc,
    mean_gate_density,
    noise_factor,
    pushing_dbc,
    pushing_gain,
    refer_to_harmonic,
    total_dbc,
    worst_code,
)
from measure.spectrum import harmonic_amplitude, mean_frequency
from measure.waveform import MeasureError, check_waveform

from . import band
from .circuit import (
    ANALOG,
    band_inputs,
    checked,
    core_net,
    leaf,
    logic_input,
    noise_density,
    noise_sources,
    pair_leaf,
    pair_leaf_bias,
    sources,
    tran,
)
from .common import MODELS, ROOT, BenchError, main, report
from .startup import settled_amplitude

# the ends of the bank, the lossiest code last
CODES = (0, 7)
VTUNE = 0.55
KVCO_POINTS = (0.45, 0.65)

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

# K_tail from a bench current each way into the tail line, about 20 mV on the line
LINE_CURRENT = 20e-6
TAIL_DEVICES = 2

# VB_BUF pushes through the buffer's load on the centre taps. Its gain was
# measured once from settled runs with 0.1 uA each way into the node, and
# this is the largest of tt in code 0 (-0.40), fast_hot in code 0 (-0.33)
# and slow_hot in code 7 (-0.22 GHz/V). Its term is printed from its .noise,
# and a term above the limit below would have to join the sum with a gain
# of its own corner.
BUFFER_BIAS = "xana.vb_buf"
BUFFER_BIAS_PUSHING = -0.40e9
UNCOUNTED = -115.0

# Control-line noise against offset, five points a decade, 1 MHz among them
CONTROL_SWEEP = (1e4, 1e8, 5)
PER_CODE = {
    "pn_leeson_ctrl_dbc": "pn_leeson_ctrl_code{}_dbc",
    "pn_leeson_dbc": "pn_leeson_code{}_dbc",
    "pn_ctrl_dbc": "pn_ctrl_code{}_dbc",
    "v_ctrl_nv": "v_ctrl_code{}_nv",
    "v_ctrl_both_nv": "v_ctrl_both_code{}_nv",
    "kvco_ghz_per_v": "kvco_code{}_ghz_per_v",
}
POLY_RESISTORS = {"rhigh", "rppd", "rsil"}
MOS = re.compile(r"^sg13_\w+_[np]mos$")
DEVICE_NOISE = re.compile(r"^onoise_total_[a-z]\.([\w.#]+)\.[\w#]+ = (\S+)$")

# the nominal input of every noise run, whose output alone is read
NOISE_INPUT = """
VNOISEIN noise_in 0 dc 0 ac 1
RNOISEIN noise_in 0 1k
"""
PROBES = """
IPA xana.tpa xana.tna dc 0 ac 1
IPB xana.tpb xana.tnb dc 0 ac 1
""" + NOISE_INPUT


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


def stimulus(setting, tails, code):
    body = sources(setting, VTUNE) + band_inputs(code, setting)
    for node, level in (("en_a", tails), ("en_b", tails), ("en_rf", 1), ("strobe", 0)):
        body += logic_input(node, level, setting)
    return body + ANALOG + "\n"


def oscillation_deck(setting, code, density):
    name = f"oscillation_{code}"
    body = stimulus(setting, 1, code) + noise_sources(setting, density) + tran(SETTLE)
    body += f"""
.save v(xana.tpa) v(xana.tna)
.control
run
wrdata {name}.txt {TANK}
.endc
"""
    return name, setting.deck(f"oscillation, both cores, code {code}", body)


def oscillation(setting, code):
    """Fundamental frequency and its amplitude at core A's tank, both cores on and settled."""
    record = setting.waves(f"oscillation_{code}", ["tank"])
    time, tank = record.time, record["tank"]
    start = SETTLE - WINDOW
    frequency = checked(mean_frequency, time, tank, start, SETTLE)

    settled_amplitude(time, tank, frequency, WINDOW / 2, SETTLED)
    return frequency, checked(harmonic_amplitude, time, tank, frequency, start, SETTLE)


def small_signal(setting, code, tails, points):
    """Noise current density across core A's tank at ``points``, tails off or on.

    Every noise source of interest acts as a current across the tank, so the
    output noise over the squared transfer from an even-mode current into
    both tanks gives it. With the tails on the small-signal circuit has
    negative resistance, but AC and .noise are linear solves and still give
    the transfer.

    The sweep has three points because ngspice 45 returns only the first for
    ``ac lin 2``. The noise analysis comes first so that its plot is noise1.
    """
    name = f"tank_{'on' if tails else 'off'}_{code}"
    sweep = f"lin {len(points)} {points[0]:.9g} {points[-1]:.9g}"
    body = stimulus(setting, tails, code) + PROBES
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


def passive_tank(setting, code, frequency):
    """Loaded Q and parallel resistance at core A's tank, tails off, both tanks driven in the even mode."""
    low, high, count = SWEEP
    name = f"tank_sweep_{code}"
    body = stimulus(setting, 0, code) + PROBES
    body += f"""
.control
ac lin {count} {low * frequency:.6g} {high * frequency:.6g}
wrdata {name}.txt mag({TANK})
.endc
"""
    setting.run(name, setting.deck("passive tank, even mode", body))
    record = setting.waves(name, ["impedance"])
    _, resistance, quality = checked(resonance, record.time, record["impedance"])
    return quality, resistance


def leaf_noise(setting):
    """Flicker corner of a pair device's drain current, and the tail leaf's
    own noise at its gate at OFFSET (V/sqrt(Hz)), from block runs of the two
    leaves biased at core A's operating point, tails on.

    We take the pair's corner because the pair's white noise is what the
    noise factor counts across the tank. The pair leaf's tail reaches its
    source through 1 ohm, whose voltage reads the drain noise current flat
    over the whole sweep. The tail leaf's current is read the same way
    through a noiseless 1 ohm, with its gate on the input source, so the
    input-referred density is the leaf's own noise at the gate. The bank is
    coupled through capacitors, so the DC point and these figures are the
    same in every code.
    """
    low, high = FLICKER_SWEEP
    vdd = setting.vdd
    body = stimulus(setting, 1, CODES[0]) + PROBES + pair_leaf() + leaf("tail")
    body += f"""
XLEAF leaf_drain leaf_drain leaf_tail 0 pair_leaf
RLEAF leaf_tail leaf_source 1
VLEAFD leaf_drain 0 dc 0
VLEAFS leaf_source 0 dc 0
XTLEAF tleaf_tail tleaf_gate tleaf_en vdd 0 tail_leaf
RTLEAF tleaf_tail tleaf_sense 1 noisy=0
VTLEAFT tleaf_sense 0 dc 0
VTLEAFG tleaf_gate 0 dc 0 ac 1
VTLEAFEN tleaf_en 0 dc {vdd}
"""
    bias = "\n".join(pair_leaf_bias(setting))
    tail = f"xana.xca.{core_net(setting, 'tail')}"
    body += f"""
.control
{bias}
let tleaf_gate = v(xana.tailg)
let tleaf_tail = v({tail})
alter vtleafg dc = $&tleaf_gate
alter vtleaft dc = $&tleaf_tail
noise v(leaf_tail, leaf_source) VNOISEIN dec 5 {low:.6g} {high:.6g} 1
setplot noise1
wrdata flicker.txt onoise_{LEAF_DEVICE}
noise v(tleaf_tail, tleaf_sense) VTLEAFG dec 5 {low:.6g} {high:.6g}
setplot noise3
wrdata tail_leaf.txt inoise_spectrum
.endc
"""
    setting.run("flicker", setting.deck("pair and tail leaf noise", body))
    record = setting.waves("flicker", ["density"])
    corner = checked(flicker_corner, record.time, record["density"] ** 2)
    record = setting.waves("tail_leaf", ["density"])
    return corner, checked(density_at, record.time, record["density"], OFFSET)


def control_voltage(setting, cores):
    """B-source expression of the mean varactor gate against VS, over ``cores`` (xana.xca and so on)."""
    gates = [f"v({core}.{core_net(setting, side)})" for core in cores for side in ("gp", "gn")]
    sources = [f"v({core}.{core_net(setting, 'vs')})" for core in cores]
    return f"({'+'.join(gates)})/{len(gates)}-({'+'.join(sources)})/{len(sources)}"


def control_record(code, both=False):
    """Name of the record of the control-line noise spectrum in one code."""
    return f"control_{'both_' if both else ''}{code}"


def control_noise(setting, code):
    """Offsets and the noise spectra (V/sqrt(Hz)) of core A's control voltage,
    both cores' mean, the tail line at the tail gates and the buffer's bias
    VB_BUF, both tails on, at the DC operating point.

    The B sources are probes of the bench alone and load nothing. The first
    run keeps every device's share for check_noise_sources.
    """
    low, high, per_decade = CONTROL_SWEEP
    name = control_record(code)
    both = control_record(code, both=True)
    line = f"tail_line_{code}"
    buffer = f"buffer_bias_{code}"
    sweep = f"dec {per_decade} {low:.6g} {high:.6g}"
    body = stimulus(setting, 1, code) + NOISE_INPUT
    body += f"BCTRL ctrl 0 v={control_voltage(setting, ['xana.xca'])}\n"
    body += f"BCTRLBOTH ctrl_both 0 v={control_voltage(setting, ['xana.xca', 'xana.xcb'])}\n"
    body += f"""
.control
noise v(ctrl) VNOISEIN {sweep} 1
setplot noise1
wrdata {name}.txt onoise_spectrum
setplot noise2
print all > {name}_devices.txt
noise v(ctrl_both) VNOISEIN {sweep}
setplot noise3
wrdata {both}.txt onoise_spectrum
noise v({band.LINE}) VNOISEIN {sweep}
setplot noise5
wrdata {line}.txt onoise_spectrum
noise v({BUFFER_BIAS}) VNOISEIN {sweep}
setplot noise7
wrdata {buffer}.txt onoise_spectrum
.endc
"""
    setting.run(name, setting.deck(f"control-line noise, code {code}", body))
    core_a = setting.waves(name, ["density"])
    cores = setting.waves(both, ["density"])
    tail_line = setting.waves(line, ["density"])
    buffer_bias = setting.waves(buffer, ["density"])
    for record in (cores, tail_line, buffer_bias):
        if not np.array_equal(core_a.time, record.time):
            raise BenchError(f"the noise runs of code {code} ran at different offsets")
    checked_count = check_noise_sources(setting.folder / f"{name}_devices.txt", macro_devices(setting))
    spectra = {
        "core_a": core_a["density"],
        "cores": cores["density"],
        "line": tail_line["density"],
        "buffer_bias": buffer_bias["density"],
    }
    return core_a.time, spectra, checked_count


def subcircuits(texts):
    """Instances of every subcircuit in SPICE texts, as {name: [(instance, model)]}, lower case."""
    found = {}
    for text in texts:
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.lower().split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt" and len(words) > 1:
                current = found.setdefault(words[1], [])
                current.clear()
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                named = [word for word in words[1:] if "=" not in word]
                if named:
                    current.append((words[0], named[-1]))
    return found


def noisy_devices(texts, top="bitchirp_analog", prefix="xana", bias="bias"):
    """Paths of every poly resistor under ``top`` and every MOS device in its bias cell."""
    cells = subcircuits(texts)
    for name in (top, bias):
        if name not in cells:
            raise BenchError(f"no subcircuit {name} in the netlists")
    resistors, bias_devices = [], []

    def walk(cell, path, in_bias):
        for instance, model in cells[cell]:
            name = f"{path}.{instance}"
            if model in POLY_RESISTORS:
                resistors.append(name)
            elif in_bias and MOS.match(model):
                bias_devices.append(name)
            elif model in cells:
                walk(model, name, in_bias or model == bias)

    walk(top, prefix, False)
    if not resistors or not bias_devices:
        raise BenchError(f"{top} holds {len(resistors)} poly resistors and {len(bias_devices)} bias devices")
    return resistors + bias_devices


def macro_devices(setting):
    texts = [setting.netlist.read_text()] + [(ROOT / model).read_text() for model in MODELS]
    return noisy_devices(texts)


def check_noise_sources(path, devices):
    """Fail unless every device in ``devices`` adds noise in an ngspice noise
    summary (``print all`` of the integrated plot). Returns how many were checked.

    The kit's devices are subcircuits, so ngspice names each noise total after
    the device inside, such as n.xana.xca.x26.nr1. ngspice 45 prints an OSDI
    resistor's total as 1e10 times its body's thermal part, so only a share
    above zero is read here, never its size.
    """
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the noise summary {path}: {error}") from None
    shares = {}
    for line in lines:
        match = DEVICE_NOISE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}: {line.strip()!r} is not a number") from None
            shares[match.group(1)] = max(shares.get(match.group(1), 0.0), value)
    if not shares:
        raise BenchError(f"{path} holds no device noise totals")
    silent = [device for device in devices if not shares.get(device, 0) > 0]
    if silent:
        raise BenchError(f"{path}: no noise from " + ", ".join(silent))
    return len(devices)


def tuning_gains(setting):
    """K_VCO at the output in Hz/V about VTUNE 0.55 V for each code, from
    settled frequencies at 0.45 and 0.65 V."""
    low, high = KVCO_POINTS
    found = band.settled_frequencies(setting, [(code, vtune) for code in CODES for vtune in KVCO_POINTS], "kvco")
    gains = {code: (found[(code, high)] - found[(code, low)]) / (high - low) for code in CODES}
    for code, gain in gains.items():
        if not gain > 0:
            raise BenchError(f"frequency does not rise with VTUNE in code {code} ({gain:.4g} Hz/V)")
    return gains


def leeson_term(setting, code, corner):
    """Leeson's term at the output in one code, and the figures that set it."""
    frequency, amplitude = oscillation(setting, code)

    # noise factor 10% below f0, where neither transfer is singular
    points = np.linspace(CHECK, EVALUATE, 3) * frequency
    tank = small_signal(setting, code, 0, points)
    total = small_signal(setting, code, 1, points)
    check = checked(noise_factor, total[0], tank[0], squared=True)
    factor = checked(noise_factor, total[-1], tank[-1], squared=True)
    if abs(check - factor) > SPREAD * factor:
        raise BenchError(f"noise factor {factor:.3g} at {EVALUATE} f0 but {check:.3g} at {CHECK} f0 in code {code}")

    quality, resistance = passive_tank(setting, code, frequency)
    fundamental = checked(
        leeson_dbc, OFFSET, frequency, amplitude, resistance, quality, factor, setting.temp + 273.15, corner
    )
    output = checked(coupled_cores, checked(refer_to_harmonic, fundamental))
    return output, {
        "noise_factor": factor,
        "loaded_q": quality,
        "tank_ohm": resistance,
        "amplitude_v": amplitude,
        "f0_ghz": frequency / 1e9,
    }


def tail_gain(setting, code):
    """K_tail at the output in Hz/V in one code at VTUNE 0.55 V, from settled
    runs with a bench current each way into the tail line on the diode's side
    of its filter, and the two levels of the line at the tail gates."""
    runs = {"tail_down": -LINE_CURRENT, "tail_up": LINE_CURRENT}
    names = {prefix: band.record_name(prefix, code, VTUNE) for prefix in runs}
    setting.run_together([band.band_deck(setting, code, VTUNE, names[prefix], current) for prefix, current in runs.items()])
    levels, frequencies = [], []
    for prefix in runs:
        frequencies.append(band.settled_tank(setting, code, VTUNE, prefix)[0])
        record = setting.waves(names[prefix] + "_line", ["line"])
        levels.append(float(np.mean(record["line"][record.time >= band.SETTLE - band.WINDOW])))
    return checked(pushing_gain, frequencies, levels), levels


def bench(setting):
    densities = {code: noise_density(setting, code, VTUNE) for code in CODES}
    setting.run_together([oscillation_deck(setting, code, densities[code]) for code in CODES])
    gains = tuning_gains(setting)
    corner, tail_device = leaf_noise(setting)

    results, lines, buffer_bias = {}, {}, {}
    for code in CODES:
        leeson, figures = leeson_term(setting, code, corner)
        offsets, spectra, devices = control_noise(setting, code)
        lines[code] = checked(density_at, offsets, spectra["line"], OFFSET)
        buffer_bias[code] = checked(density_at, offsets, spectra["buffer_bias"], OFFSET)
        v_ctrl = checked(density_at, offsets, spectra["core_a"], OFFSET)
        control = checked(control_dbc, OFFSET, gains[code], v_ctrl)
        results[code] = {
            "pn_leeson_ctrl_dbc": checked(total_dbc, leeson, control),
            "pn_leeson_dbc": leeson,
            "pn_ctrl_dbc": control,
            "v_ctrl_nv": v_ctrl * 1e9,
            "v_ctrl_both_nv": checked(density_at, offsets, spectra["cores"], OFFSET) * 1e9,
            "kvco_ghz_per_v": gains[code] / 1e9,
            **figures,
        }

    # The tail line's term is read in the code whose Leeson term is worse,
    # and that code must stay the worse one once the term is added.
    worst, _ = checked(worst_code, {code: result["pn_leeson_dbc"] for code, result in results.items()})
    gain, levels = tail_gain(setting, worst)
    v_tail = checked(mean_gate_density, lines[worst], tail_device, TAIL_DEVICES)
    tail = checked(pushing_dbc, OFFSET, gain, v_tail)
    total = checked(total_dbc, results[worst]["pn_leeson_dbc"], results[worst]["pn_ctrl_dbc"], tail)
    for code, result in results.items():
        if code != worst and result["pn_leeson_ctrl_dbc"] > total:
            raise BenchError(
                f"code {code} reads {result['pn_leeson_ctrl_dbc']:.2f} dBc/Hz without its tail term, "
                f"above {total:.2f} in code {worst} with it"
            )

    buffer_term = checked(pushing_dbc, OFFSET, BUFFER_BIAS_PUSHING, buffer_bias[worst])
    if buffer_term > UNCOUNTED:
        raise BenchError(f"VB_BUF's term is {buffer_term:.1f} dBc/Hz, above {UNCOUNTED:.0f}, and is not in the sum")

    per_code = {
        pattern.format(code): results[code][name] for code in CODES for name, pattern in PER_CODE.items()
    }
    report(
        pn_1mhz_dbc=total,
        **results[worst],
        pn_tail_dbc=tail,
        v_tail_nv=v_tail * 1e9,
        v_tail_line_nv=lines[worst] * 1e9,
        v_tail_device_nv=tail_device * 1e9,
        ktail_ghz_per_v=gain / 1e9,
        tail_line_step_mv=(levels[1] - levels[0]) * 1e3,
        v_buffer_bias_nv=buffer_bias[worst] * 1e9,
        pn_buffer_bias_dbc=buffer_term,
        pn_code=worst,
        pair_leaf_flicker_corner_mhz=corner / 1e6,
        **per_code,
        noise_devices_checked=devices,
        cpu_s=setting.cpu_seconds,
    )


if __name__ == "__main__":
    main(bench)
