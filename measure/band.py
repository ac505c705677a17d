"""Band code choice from settled output frequencies."""

from dataclasses import dataclass

import numpy as np

from .waveform import MeasureError

CODES = tuple(range(8))
BAND_BOTTOM = 23.9e9
BAND_TOP = 24.35e9
BAND_CENTRE = 24.125e9


@dataclass(frozen=True)
class Band:
    """One band code's tuning range in Hz and its margins to the required band."""

    code: int
    bottom: float
    middle: float
    top: float
    bottom_margin: float
    top_margin: float

    @property
    def margin(self):
        """Worse of the two end margins, negative where the band is not covered."""
        return min(self.bottom_margin, self.top_margin)

    @property
    def covers(self):
        return self.margin >= 0

    @property
    def centre_error(self):
        return abs(self.middle - BAND_CENTRE)


@dataclass(frozen=True)
class BandChoice:
    code: int
    covers: bool
    bands: tuple[Band, ...]


def choose_band(table, codes=None):
    """Choose the band code from settled output frequencies in Hz.

    ``table`` maps each code to its frequencies at VTUNE 0.15, 0.55 and
    0.95 V. Every code 0 to 7 must be present unless ``codes`` lists the
    simulated ones, and the table must hold exactly those codes.

    A code covers the band when its bottom is at most 23.9 GHz and its top at
    least 24.35 GHz. Among covering codes we take the one whose frequency at
    0.55 V is nearest 24.125 GHz. When none covers we take the largest
    worse-end margin, min(23.9 GHz - bottom, top - 24.35 GHz). Ties go to the
    lower code. The frequency may rise or fall with VTUNE depending on the
    varactor, so bottom and top are the lower and higher of the two ends,
    whichever VTUNE gives them.

    Frequencies below 1 GHz are rejected to catch a table given in GHz.
    """
    if codes is None:
        codes = CODES
    try:
        codes = tuple(codes)
    except TypeError:
        raise MeasureError(f"band codes must be a list, got {codes!r}") from None
    if not codes:
        raise MeasureError("no band codes given")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
            raise MeasureError(f"band code {code!r} is not one of 0 to 7")
    if len(set(codes)) != len(codes):
        raise MeasureError("band codes repeat")
    try:
        given = set(table)
    except TypeError:
        raise MeasureError("band table must map codes to frequencies") from None
    missing = sorted(set(codes) - given)
    if missing:
        raise MeasureError(f"band table lacks codes {missing}")
    extra = given - set(codes)
    if extra:
        raise MeasureError(f"band table has codes {sorted(extra, key=str)} that were not asked for")

    bands = tuple(_band(int(code), table[code]) for code in sorted(codes))
    covering = [band for band in bands if band.covers]
    if covering:
        chosen = min(covering, key=lambda band: (band.centre_error, band.code))
    else:
        chosen = max(bands, key=lambda band: (band.margin, -band.code))
    return BandChoice(code=chosen.code, covers=chosen.covers, bands=bands)


def _band(code, frequencies):
    try:
        values = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"band code {code}: frequencies are not numbers") from None
    if values.shape != (3,):
        raise MeasureError(f"band code {code}: need frequencies at 0.15, 0.55 and 0.95 V")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"band code {code}: frequency is NaN or infinite")
    if np.any(values < 1e9):
        raise MeasureError(f"band code {code}: frequency below 1 GHz, expected Hz")
    low_end, middle, high_end = (float(value) for value in values)
    bottom, top = min(low_end, high_end), max(low_end, high_end)
    return Band(
        code=code,
        bottom=bottom,
        middle=middle,
        top=top,
        bottom_margin=BAND_BOTTOM - bottom,
        top_margin=top - BAND_TOP,
    )
