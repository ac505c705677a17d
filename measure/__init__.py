"""Measurements on ngspice results for the bitchirp benches."""

from .band import Band, BandChoice, choose_band
from .phasenoise import coupled_cores, leeson_dbc, noise_factor, refer_to_harmonic
from .spectrum import (
    dominant_frequency,
    harmonic_amplitude,
    mean_frequency,
    mode_phase_error,
    phase_deg,
    phasor,
    power_dbm,
    rejection_db,
    rising_crossings,
    wrap_degrees,
)
from .startup import envelope, final_amplitude, t80
from .waveform import MeasureError, Record, check_waveform, read_wrdata, resample_uniform

__all__ = [
    "Band",
    "BandChoice",
    "MeasureError",
    "Record",
    "check_waveform",
    "choose_band",
    "coupled_cores",
    "dominant_frequency",
    "envelope",
    "final_amplitude",
    "harmonic_amplitude",
    "leeson_dbc",
    "mean_frequency",
    "mode_phase_error",
    "noise_factor",
    "phase_deg",
    "phasor",
    "power_dbm",
    "read_wrdata",
    "refer_to_harmonic",
    "rejection_db",
    "resample_uniform",
    "rising_crossings",
    "t80",
    "wrap_degrees",
]
