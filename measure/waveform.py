"""Waveform files from ngspice and the checks shared by every measurement."""

import io
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give a trustworthy figure."""


@dataclass(frozen=True, eq=False)
class Record:
    """Vectors written by one ngspice ``wrdata`` call, on a shared time scale."""

    time: np.ndarray
    names: tuple[str, ...]
    values: np.ndarray

    def __getitem__(self, key):
        if isinstance(key, str):
            if key not in self.names:
                raise MeasureError(f"no vector {key!r} in record (has {', '.join(self.names)})")
            return self.values[self.names.index(key)]
        return self.values[key]


def read_wrdata(path, names=None, single_scale=False):
    """Read an ascii file written by ngspice ``wrdata``.

    By default every vector comes as a pair of columns (time, value). Pass
    ``single_scale=True`` for files written with ``set wr_singlescale``. A
    header line from ``set wr_vecnames`` is accepted and gives the names,
    otherwise names are taken from ``names`` or default to v1, v2 and so on.

    ngspice prints 8 significant digits by default, which can merge close
    time points in long transients. Benches should ``set numdgt=15`` before
    ``wrdata``, because a repeated time point is rejected here.
    """
    try:
        path = Path(path)
        text = path.read_text()
    except TypeError:
        raise MeasureError(f"not a file name: {path!r}") from None
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    numbered = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    header = None
    first_tokens = numbered[0][1].split()
    if not any(_is_number(token) for token in first_tokens):
        header = first_tokens
        numbered = numbered[1:]
    if len(numbered) < 2:
        raise MeasureError(f"{path}: fewer than two data lines")

    body = "\n".join(line for _, line in numbered)
    try:
        table = np.loadtxt(io.StringIO(body), comments=None, ndmin=2)
    except ValueError as error:
        _locate_garbage(path, numbered)
        raise MeasureError(f"{path}: {error}") from None
    width = table.shape[1]
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise MeasureError(f"{path}:{numbered[row][0]}: non-finite value")

    if header is not None and len(header) != width:
        raise MeasureError(f"{path}: header has {len(header)} names for {width} columns")

    if single_scale:
        if width < 2:
            raise MeasureError(f"{path}: need a time column and at least one vector")
        time = table[:, 0]
        values = np.ascontiguousarray(table[:, 1:].T)
        found = header[1:] if header else None
    else:
        if width % 2:
            raise MeasureError(f"{path}: {width} columns cannot be time and value pairs")
        time = table[:, 0]
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], time):
                raise MeasureError(f"{path}: time column {column + 1} differs from column 1")
        values = np.ascontiguousarray(table[:, 1::2].T)
        found = header[1::2] if header else None

    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}:{numbered[row][0]}: time does not increase")

    count = values.shape[0]
    if names is not None:
        names = tuple(names)
        if len(names) != count:
            raise MeasureError(f"{path}: {len(names)} names given for {count} vectors")
    elif found is not None:
        names = tuple(found)
    else:
        names = tuple(f"v{index + 1}" for index in range(count))
    return Record(time=time, names=names, values=values)


def _locate_garbage(path, numbered):
    width = len(numbered[0][1].split())
    for number, line in numbered:
        tokens = line.split()
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        bad = [token for token in tokens if not _is_number(token)]
        if bad:
            raise MeasureError(f"{path}:{number}: not a number: {bad[0]!r}")


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def check_waveform(time, value, minimum_points=4):
    """Return time and value as float arrays, or raise if they are unusable."""
    try:
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"waveform is not numeric ({error})") from None
    if time.ndim != 1 or value.ndim != 1:
        raise MeasureError("time and value must be one-dimensional")
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points, value has {value.size}")
    if time.size < minimum_points:
        raise MeasureError(f"waveform has {time.size} points, need at least {minimum_points}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform contains NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def check_finite(name, number):
    """Return number as a float, or raise unless it is finite."""
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {number!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} must be finite, got {number}")
    return number


def check_positive(name, number):
    """Return number as a float, or raise unless it is finite and positive."""
    number = check_finite(name, number)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def check_count(name, number):
    """Return number as an int, or raise unless it is a whole number of at least 1."""
    try:
        whole = not isinstance(number, bool) and int(number) == number
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole or number < 1:
        raise MeasureError(f"{name} must be a whole number of at least 1, got {number!r}")
    return int(number)


def time_window(time, start=None, stop=None):
    """Return the window bounds, defaulting to the record, checked against it."""
    first, last = float(time[0]), float(time[-1])
    try:
        start = first if start is None else float(start)
        stop = last if stop is None else float(stop)
    except (TypeError, ValueError):
        raise MeasureError(f"window bounds are not numbers: {start!r}, {stop!r}") from None
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise MeasureError("window bounds must be finite")
    if start < first or stop > last:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s is outside the record {first:.6g} to {last:.6g} s"
        )
    if stop <= start:
        raise MeasureError(f"window stop {stop:.6g} s is not after start {start:.6g} s")
    return start, stop


def median_step(time, start, stop):
    """Median time step of the samples inside a window."""
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasureError("window holds fewer than two samples")
    return float(np.median(np.diff(inside)))


def resample_uniform(time, value, start, stop, points):
    """Linear interpolation onto ``points`` uniform steps from start, stop excluded.

    Leaving out the end point makes a window of whole periods wrap exactly,
    which is what a DFT bin assumes.
    """
    time, value = check_waveform(time, value, minimum_points=2)
    start, stop = time_window(time, start, stop)
    points = check_count("points", points)
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def vertex(time, value, index):
    """Sample ``index`` of a local maximum, raised to the vertex of the parabola
    through it and its two neighbours.

    A 12 GHz swing sampled every 2 ps can peak 0.3 % above its largest sample,
    and every 4.5 ps 1.4 %. A sample that is not above both neighbours, or one
    at either end, is returned as it is.
    """
    top = float(value[index])
    if index <= 0 or index >= len(value) - 1:
        return top
    t0, t1, t2 = (float(time[index + step]) for step in (-1, 0, 1))
    v0, v2 = float(value[index - 1]), float(value[index + 1])
    if v0 > top or v2 > top:
        return top
    left, right = (top - v0) / (t1 - t0), (v2 - top) / (t2 - t1)
    curvature = (right - left) / (t2 - t0)
    if not curvature < 0:
        return top
    moment = (t0 + t1) / 2 - left / (2 * curvature)
    return top + left * (moment - t1) + curvature * (moment - t0) * (moment - t1)


def level_before(time, value, moment, period, periods=4):
    """Time average of ``value`` over whole periods that end at ``moment``.

    The hold node carries ripple at the tank frequency, so its level is the
    mean over whole periods rather than one point.
    """
    time, value = check_waveform(time, value)
    moment = check_finite("moment", moment)
    span = check_positive("period", period) * periods
    start, stop = time_window(time, moment - span, moment)
    grid = np.linspace(start, stop, 64 * periods + 1)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))
