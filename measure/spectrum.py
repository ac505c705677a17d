"""Frequency, harmonic amplitude, power and phase of periodic waveforms."""

import numpy as np

from .waveform import (
    MeasureError,
    check_count,
    check_finite,
    check_positive,
    check_waveform,
    median_step,
    resample_uniform,
    time_window,
)

# Fewest samples per period of a measured component, before and after resampling
SOURCE_SAMPLES_PER_PERIOD = 8
GRID_SAMPLES_PER_PERIOD = 32

# Smallest half peak-to-peak taken as an oscillation, in volts. A stopped
# oscillator still shows solver noise of the order of vntol (1 uV), which
# would otherwise give a random frequency.
MINIMUM_AMPLITUDE = 1e-4


def rising_crossings(
    time, value, start=None, stop=None, hysteresis=0.05, minimum_amplitude=MINIMUM_AMPLITUDE
):
    """Times of the rising zero crossings of value minus its mean over the window.

    Crossing times are linearly interpolated between samples. A crossing only
    counts once the signal has been below minus ``hysteresis`` times its half
    peak-to-peak since the previous one, so small ripple near zero does not
    add crossings.
    """
    time, value = check_waveform(time, value)
    start, stop = time_window(time, start, stop)
    hysteresis = check_finite("hysteresis", hysteresis)
    if not 0 <= hysteresis < 1:
        raise MeasureError(f"hysteresis must be from 0 to below 1, got {hysteresis}")
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = value[inside]
    if t.size < 4:
        raise MeasureError("window holds fewer than four samples")

    v = v - _time_mean(t, v)
    _check_swing(v, minimum_amplitude)
    threshold = hysteresis * (v.max() - v.min()) / 2

    candidates = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0)) + 1
    lows = np.flatnonzero(v < -threshold)
    crossings = []
    previous = -1
    for index in candidates:
        armed = np.searchsorted(lows, previous, side="right")
        if armed < lows.size and lows[armed] < index:
            fraction = -v[index - 1] / (v[index] - v[index - 1])
            crossings.append(t[index - 1] + fraction * (t[index] - t[index - 1]))
            previous = index
    return np.array(crossings)


def mean_frequency(
    time,
    value,
    start=None,
    stop=None,
    hysteresis=0.05,
    fft_tolerance=None,
    minimum_amplitude=MINIMUM_AMPLITUDE,
):
    """Mean frequency over a window from interpolated rising zero crossings.

    With ``fft_tolerance`` set, the result must also agree with the dominant
    FFT frequency to that relative tolerance, or MeasureError is raised.
    """
    crossings = rising_crossings(time, value, start, stop, hysteresis, minimum_amplitude)
    if crossings.size < 3:
        raise MeasureError(f"found {crossings.size} rising crossings, need at least 3")
    result = float((crossings.size - 1) / (crossings[-1] - crossings[0]))

    if fft_tolerance is not None:
        fft_tolerance = check_positive("FFT tolerance", fft_tolerance)
        check = dominant_frequency(time, value, start, stop, minimum_amplitude)
        if abs(check - result) > fft_tolerance * result:
            raise MeasureError(
                f"zero crossings give {result:.6g} Hz but the FFT peak is at {check:.6g} Hz"
            )
    return result


def trapezoidal_frequency(time, frequency, start=None, stop=None):
    """The frequency that a trapezoidal-rule record running at ``frequency`` stands for.

    One trapezoidal step h turns a lossless resonator of angular frequency w
    by 2 atan(w h / 2) instead of w h, so a simulated tank runs slow by about
    (w h)^2 / 12, which is 0.05 % at 1 ps and 0.19 % at 2 ps at 12 GHz. We
    solve sum(2 atan(w h_i / 2)) = 2 pi frequency T over the record's own
    steps in the window, so the record must hold every accepted time point.
    """
    time, _ = check_waveform(time, time)
    frequency = check_positive("frequency", frequency)
    start, stop = time_window(time, start, stop)
    inside = time[(time >= start) & (time <= stop)]
    steps = np.diff(inside)
    if steps.size < 2:
        raise MeasureError("window holds fewer than three time points")
    if steps.max() * frequency > 0.25:
        raise MeasureError(f"a step of {steps.max():.3g} s is over a quarter period at {frequency:.6g} Hz")

    turned = 2 * np.pi * frequency * steps.sum()
    angular = 2 * np.pi * frequency
    for _ in range(50):
        error = np.sum(2 * np.arctan(angular * steps / 2)) - turned
        slope = np.sum(steps / (1 + (angular * steps / 2) ** 2))
        change = error / slope
        angular -= change
        if abs(change) < 1e-12 * angular:
            return float(angular / (2 * np.pi))
    raise MeasureError("the trapezoidal frequency correction did not converge")


def dominant_frequency(time, value, start=None, stop=None, minimum_amplitude=MINIMUM_AMPLITUDE):
    """Frequency of the largest spectral line, DC excluded.

    The Hann-windowed FFT is zero padded eight times and the peak is refined
    by a parabola through the log magnitudes of the three top bins.
    """
    time, value = check_waveform(time, value)
    start, stop = time_window(time, start, stop)
    duration = stop - start
    points = max(256, int(np.ceil(duration / median_step(time, start, stop))))
    _, samples = resample_uniform(time, value, start, stop, points)
    _check_swing(samples, minimum_amplitude)
    samples = (samples - samples.mean()) * np.hanning(points)
    size = 1 << int(np.ceil(np.log2(8 * points)))
    magnitude = np.abs(np.fft.rfft(samples, size))

    # skip the DC lobe, which is 2 bins wide for Hann before padding
    first = 2 * size // points + 1
    peak = first + int(np.argmax(magnitude[first:-1]))
    if peak <= first:
        raise MeasureError("no spectral line above DC in the window")
    left, centre, right = np.log(magnitude[peak - 1 : peak + 2] + 1e-300)
    curvature = left - 2 * centre + right
    offset = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    step = points / duration / size
    return float((peak + offset) * step)


def phasor(time, value, frequency, start=None, stop=None, base_frequency=None):
    """Complex amplitude of the component at ``frequency`` by a single-bin DFT.

    The window keeps its stop and moves its start later to hold a whole number
    of periods of ``base_frequency`` (default ``frequency``), at least two. The
    signal is resampled onto a uniform grid, its mean removed, and weighted by
    a periodic Hann window. Dividing by half the window sum corrects the
    coherent gain, so a cosine of amplitude A at ``frequency`` returns A times
    exp(j phase), phase referred to time zero.

    Linear interpolation reads slightly low when the source step is coarse
    (about 0.25% for 24 GHz at 1 ps steps).
    """
    time, value = check_waveform(time, value)
    frequency = check_positive("frequency", frequency)
    base = frequency if base_frequency is None else check_positive("base frequency", base_frequency)
    start, stop = time_window(time, start, stop)

    periods = int(np.floor((stop - start) * base * (1 + 1e-9)))
    if periods < 2:
        raise MeasureError(
            f"window of {stop - start:.4g} s holds {periods} periods at {base:.6g} Hz, need 2"
        )
    start = stop - periods / base

    step = median_step(time, start, stop)
    if step * frequency * SOURCE_SAMPLES_PER_PERIOD > 1:
        raise MeasureError(
            f"time step is too coarse for {frequency:.6g} Hz, "
            f"need {SOURCE_SAMPLES_PER_PERIOD} samples a period"
        )
    duration = stop - start
    points = max(
        256,
        int(np.ceil(duration / step)),
        int(np.ceil(duration * frequency * GRID_SAMPLES_PER_PERIOD)),
    )
    grid, samples = resample_uniform(time, value, start, stop, points)
    weight = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    samples = samples - samples.mean()
    total = np.sum(weight * samples * np.exp(-2j * np.pi * frequency * grid))
    return 2 * total / weight.sum()


def harmonic_amplitude(time, value, frequency, start=None, stop=None, base_frequency=None):
    """Peak amplitude of the component at ``frequency``; see ``phasor``."""
    return float(abs(phasor(time, value, frequency, start, stop, base_frequency)))


def power_dbm(amplitude, load=50.0):
    """Power in dBm of a sine of peak ``amplitude`` volts into ``load`` ohms."""
    amplitude = check_positive("amplitude", amplitude)
    load = check_positive("load", load)
    return float(10 * np.log10(amplitude**2 / (2 * load) / 1e-3))


def rejection_db(time, value, fundamental, harmonic=2, against=1, start=None, stop=None):
    """Level of ``harmonic`` times the fundamental over ``against`` times it, in dB.

    With the defaults the result is positive when the second harmonic is
    larger than the fundamental. Both components are taken over the same
    window of whole fundamental periods.
    """
    fundamental = check_positive("fundamental", fundamental)
    harmonic = check_count("harmonic", harmonic)
    against = check_count("against", against)
    wanted = harmonic_amplitude(time, value, harmonic * fundamental, start, stop, fundamental)
    unwanted = harmonic_amplitude(time, value, against * fundamental, start, stop, fundamental)
    if wanted <= 0 or unwanted <= 0:
        raise MeasureError("a component is exactly zero, rejection is undefined")
    return float(20 * np.log10(wanted / unwanted))


def wrap_degrees(angle):
    """Wrap an angle in degrees to the range (-180, 180]."""
    wrapped = (check_finite("angle", angle) + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def phase_deg(time, first, second, frequency=None, start=None, stop=None):
    """Phase of ``second`` relative to ``first`` at ``frequency``, in degrees.

    Positive means ``second`` leads. Both waveforms share the time axis.
    Without a given frequency it is measured on ``first`` over the window.
    """
    time, first = check_waveform(time, first)
    time, second = check_waveform(time, second)
    if frequency is None:
        frequency = mean_frequency(time, first, start, stop)
    reference = phasor(time, first, frequency, start, stop)
    other = phasor(time, second, frequency, start, stop)
    if reference == 0 or other == 0:
        raise MeasureError("a waveform has no component at the frequency, phase is undefined")
    return wrap_degrees(np.degrees(np.angle(other * np.conj(reference))))


def mode_phase_error(
    time, first, second, frequency=None, mode=0.0, cycles=40, window_cycles=5, stop=None
):
    """Worst absolute phase error of ``second`` against ``first`` from ``mode`` degrees.

    The last ``cycles`` cycles before ``stop`` (default the end of the record)
    are cut into consecutive windows of ``window_cycles`` cycles, and the
    phase is measured in each. Without a given frequency it is measured on
    ``first`` over the same span.
    """
    time, first = check_waveform(time, first)
    time, second = check_waveform(time, second)
    mode = check_finite("mode", mode)
    cycles = check_count("cycles", cycles)
    window_cycles = check_count("window cycles", window_cycles)
    if cycles % window_cycles:
        raise MeasureError(f"{cycles} cycles do not split into windows of {window_cycles}")
    _, stop = time_window(time, None, stop)

    if frequency is None:
        # a rough figure from the last half of the record sets the span to measure over
        rough = mean_frequency(time, first, time[0] + (stop - time[0]) / 2, stop)
        start, _ = time_window(time, stop - cycles / rough, stop)
        frequency = mean_frequency(time, first, start, stop)
    frequency = check_positive("frequency", frequency)
    start = stop - cycles / frequency
    time_window(time, start, stop)

    worst = 0.0
    for index in range(cycles // window_cycles):
        left = start + index * window_cycles / frequency
        right = left + window_cycles / frequency
        error = wrap_degrees(phase_deg(time, first, second, frequency, left, min(right, stop)) - mode)
        worst = max(worst, abs(error))
    return worst


def _check_swing(value, minimum_amplitude):
    minimum_amplitude = check_finite("minimum amplitude", minimum_amplitude)
    swing = (value.max() - value.min()) / 2
    if swing <= 0 or swing < minimum_amplitude:
        raise MeasureError(
            f"waveform is flat over the window ({swing:.3g} half peak-to-peak, "
            f"need {minimum_amplitude:.3g})"
        )


def _time_mean(time, value):
    return float(np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))
