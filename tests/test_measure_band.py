import numpy as np
import pytest

from measure import MeasureError, choose_band

GHZ = 1e9


def table(**bands):
    """Every code far below the band unless given as code_N=(f015, f055, f095) in GHz."""
    result = {code: (20.0 * GHZ, 20.3 * GHZ, 20.6 * GHZ) for code in range(8)}
    for name, frequencies in bands.items():
        result[int(name.split("_")[1])] = tuple(float(np.round(value * GHZ)) for value in frequencies)
    return result


# Covering codes

@pytest.mark.parametrize(
    "bands, chosen",
    [
        (dict(code_3=(23.7, 24.20, 24.6), code_4=(23.6, 24.11, 24.5), code_5=(23.5, 24.05, 24.4)), 4),
        (dict(code_3=(23.7, 24.11, 24.6), code_4=(23.6, 24.20, 24.5), code_5=(23.5, 24.05, 24.4)), 3),
        (dict(code_1=(23.7, 24.10, 24.6), code_6=(23.6, 24.15, 24.5)), 1),
        (dict(code_6=(23.7, 24.10, 24.6), code_1=(23.6, 24.15, 24.5)), 1),
    ],
)
def test_nearest_centre_among_covering(bands, chosen):
    choice = choose_band(table(**bands))
    assert choice.code == chosen
    assert choice.covers


def test_covering_beats_better_centre():
    choice = choose_band(table(code_2=(23.8, 24.125, 24.30), code_6=(23.5, 24.30, 24.4)))
    assert choice.code == 6
    assert choice.covers


def test_falling_tuning_curve():
    choice = choose_band(table(code_5=(24.5, 24.12, 23.8), code_4=(23.85, 24.2, 24.36)))
    assert choice.code == 5
    band = choice.bands[5]
    assert band.bottom == 23.8 * GHZ and band.top == 24.5 * GHZ
    assert band.margin == pytest.approx(0.1 * GHZ)


# No code covers

@pytest.mark.parametrize(
    "bands, chosen, margin",
    [
        (dict(code_2=(23.95, 24.1, 24.45), code_5=(23.8, 24.2, 24.33)), 5, -0.02),
        (dict(code_2=(23.8, 24.2, 24.33), code_5=(23.95, 24.1, 24.45)), 2, -0.02),
        (dict(code_2=(23.92, 24.1, 24.45), code_5=(23.8, 24.2, 24.30)), 2, -0.02),
        (dict(code_2=(23.8, 24.2, 24.30), code_5=(23.92, 24.1, 24.45)), 5, -0.02),
    ],
)
def test_best_worse_end_margin(bands, chosen, margin):
    choice = choose_band(table(**bands))
    assert choice.code == chosen
    assert not choice.covers
    assert choice.bands[chosen].margin == pytest.approx(margin * GHZ)


def test_margin_tie_goes_to_lower_code():
    choice = choose_band(table(code_6=(23.95, 24.1, 24.45), code_3=(23.8, 24.2, 24.30)))
    assert choice.code == 3


def test_margins_reported_for_every_code():
    choice = choose_band(table(code_4=(23.7, 24.1, 24.5)))
    assert [band.code for band in choice.bands] == list(range(8))
    band = choice.bands[4]
    assert band.bottom_margin == pytest.approx(0.2 * GHZ)
    assert band.top_margin == pytest.approx(0.15 * GHZ)
    assert band.margin == pytest.approx(0.15 * GHZ)
    assert band.centre_error == pytest.approx(0.025 * GHZ)
    assert choice.bands[0].margin == pytest.approx((20.6 - 24.35) * GHZ)


# Subsets and bad tables

def test_explicit_subset():
    full = table(code_4=(23.7, 24.1, 24.5), code_5=(23.6, 24.12, 24.4))
    subset = {code: full[code] for code in (0, 2, 4, 7)}
    choice = choose_band(subset, codes=[0, 2, 4, 7])
    assert choice.code == 4
    assert [band.code for band in choice.bands] == [0, 2, 4, 7]


def test_missing_code_without_subset():
    bands = table()
    del bands[6]
    with pytest.raises(MeasureError, match="lacks codes \\[6\\]"):
        choose_band(bands)


@pytest.mark.parametrize(
    "bands, codes",
    [
        ({}, None),
        ({}, []),
        (table(), []),
        ({0: (23.7e9, 24.1e9, 24.5e9)}, [0, 1]),
        ({0: (23.7e9, 24.1e9, 24.5e9), 1: (23.7e9, 24.1e9, 24.5e9)}, [0]),
        ({8: (23.7e9, 24.1e9, 24.5e9)}, [8]),
        ({0: (23.7e9, 24.1e9, 24.5e9)}, [0, 0]),
        (table(code_3=(23.7, np.nan, 24.5)), None),
        (table(code_3=(23.7, 24.1)), None),
        ({code: (23.7, 24.1, 24.5) for code in range(8)}, None),
        ({code: ("a", "b", "c") for code in range(8)}, None),
        (None, None),
    ],
)
def test_bad_tables(bands, codes):
    with pytest.raises(MeasureError):
        choose_band(bands, codes)
