"""Amplitude envelope and start-up time of an oscillating node."""

import numpy as np

from .spectrum import mean_frequency
from .waveform import MeasureError, check_finite, check_positive, check_waveform, time_window, vertex


def envelope(time, value, reference=None, frequency=None, start=None):
    """Cycle-by-cycle amplitude of an oscillation, as (cycle centres, amplitudes).

    The record from ``start`` is cut into consecutive intervals of one period
    and each gives half its peak-to-peak value, stamped at the interval
    centre, with each peak taken between samples (waveform.vertex). Half
    peak-to-peak ignores a slowly moving common mode. Pass the other node
    of a differential pair as ``reference``. Without a given
    frequency it is measured over the last half of the record, where the
    oscillation is expected to have settled.
    """
    time, value = check_waveform(time, value)
    if reference is not None:
        time, reference = check_waveform(time, reference)
        value = value - reference
    start, stop = time_window(time, start, None)
    if frequency is None:
        frequency = mean_frequency(time, value, start + (stop - start) / 2, stop)
    period = 1 / check_positive("frequency", frequency)

    count = int(np.floor((stop - start) / period))
    if count < 2:
        raise MeasureError("record holds fewer than two periods after start")
    edges = np.searchsorted(time, start + period * np.arange(count + 1))
    centres = start + period * (np.arange(count) + 0.5)
    amplitudes = np.empty(count)
    for index in range(count):
        first = edges[index]
        cycle = value[first : edges[index + 1]]
        if cycle.size < 2:
            raise MeasureError("time step is too coarse to resolve single cycles")
        top = vertex(time, value, first + int(np.argmax(cycle)))
        bottom = -vertex(time, -value, first + int(np.argmin(cycle)))
        amplitudes[index] = (top - bottom) / 2
    return centres, amplitudes


def final_amplitude(centres, amplitudes, window):
    """Mean of the envelope over its last ``window`` seconds."""
    try:
        centres = np.asarray(centres, dtype=float)
        amplitudes = np.asarray(amplitudes, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("envelope is not numeric") from None
    window = check_positive("window", window)
    if centres.ndim != 1 or centres.shape != amplitudes.shape or centres.size == 0:
        raise MeasureError("envelope times and amplitudes must be equal, non-empty vectors")
    if not (np.all(np.isfinite(centres)) and np.all(np.isfinite(amplitudes))):
        raise MeasureError("envelope contains NaN or infinite values")
    if window > centres[-1] - centres[0]:
        raise MeasureError(f"final window of {window:.4g} s is longer than the envelope")
    last = amplitudes[centres >= centres[-1] - window]
    result = float(last.mean())
    if result <= 0:
        raise MeasureError("final amplitude is zero")
    return result


def t80(
    time,
    value,
    enable_time,
    final_window,
    reference=None,
    frequency=None,
    level=0.8,
    hold=0.7,
):
    """Time from ``enable_time`` until the oscillation has settled near its final amplitude.

    The final amplitude is the envelope mean over the last ``final_window``
    seconds. The result is the first time the envelope reaches ``level``
    (80%) of it and never again falls below ``hold`` (70%), so a brief
    overshoot that collapses again does not count. The crossing is
    interpolated between cycle centres. The envelope starts at the enable
    time, which must lie inside the record. Note that with ``uic`` ngspice
    writes its first point one step after zero, so an enable at zero is
    rejected.
    """
    time, value = check_waveform(time, value)
    enable_time = check_finite("enable time", enable_time)
    if not time[0] <= enable_time < time[-1]:
        raise MeasureError(f"enable time {enable_time:.6g} s is outside the record")
    level = check_finite("level", level)
    hold = check_finite("hold", hold)
    if not 0 < hold <= level <= 1:
        raise MeasureError(f"need 0 < hold <= level <= 1, got hold {hold}, level {level}")

    centres, amplitudes = envelope(time, value, reference, frequency, enable_time)
    final = final_amplitude(centres, amplitudes, final_window)

    below = np.flatnonzero(amplitudes < hold * final)
    first = below[-1] + 1 if below.size else 0
    reached = np.flatnonzero(amplitudes[first:] >= level * final)
    if reached.size == 0:
        raise MeasureError(f"envelope never settles above {level:.0%} of its final amplitude")
    index = first + reached[0]

    if index == 0:
        settled = centres[0]
    else:
        low, high = amplitudes[index - 1], amplitudes[index]
        fraction = (level * final - low) / (high - low)
        settled = centres[index - 1] + fraction * (centres[index] - centres[index - 1])
    return float(settled - enable_time)
