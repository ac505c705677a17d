"""Phase-noise estimate from Leeson's equation, the noise of the bias nodes that push the frequency and a .noise run."""

import numpy as np

from .waveform import MeasureError, check_count, check_finite, check_positive, check_waveform

BOLTZMANN = 1.380649e-23


def leeson_dbc(
    offset,
    carrier,
    amplitude,
    tank_resistance,
    loaded_q,
    noise_factor,
    temperature=300.0,
    flicker_corner=0.0,
):
    """Single-sideband phase noise L(fm) in dBc/Hz at ``offset`` Hz from ``carrier`` Hz.

        L(fm) = 10 log10( 2 F k T / Ps * (1 + (f0 / (2 QL fm))^2) * (1 + fc / fm) )
        Ps = A^2 / (2 Rp)

    A is the peak tank amplitude in volts across the parallel tank resistance
    Rp in ohms, T is in kelvin and fc is the flicker corner in Hz.
    """
    offset = check_positive("offset", offset)
    carrier = check_positive("carrier", carrier)
    amplitude = check_positive("amplitude", amplitude)
    tank_resistance = check_positive("tank resistance", tank_resistance)
    loaded_q = check_positive("loaded Q", loaded_q)
    noise_factor = check_positive("noise factor", noise_factor)
    temperature = check_positive("temperature", temperature)
    if noise_factor < 1:
        raise MeasureError(f"noise factor {noise_factor} is below 1")
    flicker_corner = check_finite("flicker corner", flicker_corner)
    if flicker_corner < 0:
        raise MeasureError(f"flicker corner cannot be negative, got {flicker_corner}")

    power = amplitude**2 / (2 * tank_resistance)
    floor = 2 * noise_factor * BOLTZMANN * temperature / power
    shaping = 1 + (carrier / (2 * loaded_q * offset)) ** 2
    flicker = 1 + flicker_corner / offset
    return float(10 * np.log10(floor * shaping * flicker))


def refer_to_harmonic(dbc, harmonic=2):
    """Phase noise after multiplying the carrier by ``harmonic`` (+6.02 dB for 2)."""
    harmonic = check_positive("harmonic", harmonic)
    return check_finite("phase noise", dbc) + float(20 * np.log10(harmonic))


def coupled_cores(dbc, cores=2):
    """Phase noise of ``cores`` equal cores locked together (-3.01 dB for 2)."""
    cores = check_count("core count", cores)
    return check_finite("phase noise", dbc) - float(10 * np.log10(cores))


def noise_factor(total_density, tank_density, squared=False):
    """Noise factor F = 1 + excess output noise over the tank loss's own output noise.

    ``total_density`` is the total output noise density at the tank and
    ``tank_density`` the part due to the tank loss alone, either one value or
    a list of contributions (several loss resistors) that add in power. Both
    are in V/sqrt(Hz), as ngspice reports onoise_spectrum and each device's
    onoise vector, so they are squared before the division. Pass
    ``squared=True`` for densities already in V^2/Hz.
    """
    total = check_finite("total density", total_density)
    try:
        parts = np.atleast_1d(np.asarray(tank_density, dtype=float))
    except (TypeError, ValueError):
        raise MeasureError(f"tank density is not numeric: {tank_density!r}") from None
    if parts.ndim != 1 or parts.size == 0 or not np.all(np.isfinite(parts)):
        raise MeasureError("tank density must be finite numbers")
    if total <= 0 or np.any(parts < 0):
        raise MeasureError("noise densities cannot be negative and the total must be positive")
    if squared:
        tank = float(parts.sum())
    else:
        total = total**2
        tank = float(np.sum(parts**2))
    if tank <= 0:
        raise MeasureError("tank noise is zero")

    # allow rounding in the printed densities, not a real shortfall
    if total < tank * (1 - 1e-6):
        raise MeasureError(f"total noise {total:.4g} is below the tank's own {tank:.4g}")
    return max(1.0, total / tank)


def _positive_array(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric: {values!r}") from None
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"{name} must be finite and positive, got {values}")
    return values


def _same_shape(values, *inputs):
    if all(np.ndim(value) == 0 for value in inputs):
        return float(values)
    return values


def control_dbc(offset, kvco, vctrl):
    """Phase noise in dBc/Hz that noise on the varactor's control voltage makes.

        L_ctrl(fm) = 20 log10( K_VCO v_ctrl(fm) / (sqrt(2) fm) )

    ``kvco`` is in Hz/V at the output and ``vctrl`` in V/sqrt(Hz) at
    ``offset`` Hz. Arrays of offsets and densities give a curve.
    """
    offset = _positive_array("offset", offset)
    kvco = _positive_array("K_VCO", kvco)
    vctrl = _positive_array("control noise density", vctrl)
    try:
        values = 20 * np.log10(kvco * vctrl / (np.sqrt(2) * offset))
    except ValueError:
        raise MeasureError(f"offsets {offset.shape} and densities {vctrl.shape} do not match") from None
    return _same_shape(values, offset, kvco, vctrl)


def pushing_gain(frequencies, voltages):
    """Pushing gain K = df/dV in Hz/V from a pair of settled runs.

    ``frequencies`` are the two runs' output frequencies in Hz and
    ``voltages`` the bias node's two levels in volts, in the same order.
    The sign is kept: the tail line pulls the frequency down as it rises.
    """
    frequencies = _pair("frequencies", frequencies)
    voltages = _pair("voltages", voltages)
    if np.any(frequencies <= 0):
        raise MeasureError(f"frequencies must be positive, got {frequencies}")
    step = voltages[1] - voltages[0]
    if abs(step) < 1e-6:
        raise MeasureError(f"the two runs put the node {step * 1e3:.3g} mV apart, too close for a gain")
    return float((frequencies[1] - frequencies[0]) / step)


def _pair(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} are not numeric: {values!r}") from None
    if values.shape != (2,) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} must be two finite numbers, got {values!r}")
    return values


def pushing_dbc(offset, gain, density):
    """Phase noise in dBc/Hz that noise on a bias node makes through its pushing gain.

        L_N(fm) = 20 log10( |K_N| v_N(fm) / (sqrt(2) fm) )

    ``gain`` is K_N in Hz/V at the output, of either sign, and ``density``
    the node's noise in V/sqrt(Hz) at ``offset`` Hz.
    """
    gain = check_finite("pushing gain", gain)
    if gain == 0:
        raise MeasureError("a pushing gain of zero gives no term")
    return control_dbc(offset, abs(gain), density)


def mean_gate_density(line, device, devices=2):
    """Noise density in V/sqrt(Hz) on the mean of ``devices`` gates that share one line.

    The line's own noise ``line`` is common to every gate, while each
    device's gate-referred noise ``device`` is its own and averages down.
    """
    line = check_positive("line noise density", line)
    device = check_positive("device noise density", device)
    devices = check_count("device count", devices)
    return float(np.sqrt(line**2 + device**2 / devices))


def total_dbc(*terms):
    """Phase-noise terms in dBc/Hz added in power."""
    if not terms:
        raise MeasureError("no phase-noise terms to add")
    arrays = []
    for term in terms:
        try:
            array = np.asarray(term, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"phase-noise term is not numeric: {term!r}") from None
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasureError(f"phase-noise term must be finite, got {term!r}")
        arrays.append(array)
    try:
        power = sum(10 ** (array / 10) for array in arrays)
    except ValueError:
        raise MeasureError("phase-noise terms do not match in shape") from None
    return _same_shape(10 * np.log10(power), *terms)


def density_at(frequency, density, offset):
    """A noise density at ``offset``, interpolated in log-log between sweep points."""
    frequency, density = check_waveform(frequency, density, minimum_points=2)
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasureError("frequencies and densities must be positive")
    offset = _positive_array("offset", offset)
    if np.any(offset < frequency[0] * (1 - 1e-9)) or np.any(offset > frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"offset {offset} Hz lies outside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    values = np.exp(np.interp(np.log(offset), np.log(frequency), np.log(density)))
    return _same_shape(values, offset)


def worst_code(totals):
    """The band code with the highest (worst) phase noise, and that figure, from {code: dBc/Hz}."""
    if not totals:
        raise MeasureError("no phase-noise figures to compare")
    checked = {code: check_finite(f"phase noise of code {code}", value) for code, value in totals.items()}
    code = max(checked, key=checked.get)
    return code, checked[code]
