"""Phase-noise estimate from Leeson's equation and a .noise run."""

import numpy as np

from .waveform import MeasureError, check_count, check_finite, check_positive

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
