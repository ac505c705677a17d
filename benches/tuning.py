"""Tuning range of the chosen band code, and the three points of its neighbours."""

import numpy as np

from measure.band import CODES

from . import band
from .circuit import noise_sigma
from .common import main, report

SWEEP = tuple(round(0.15 + 0.1 * step, 2) for step in range(9))


def point_name(vtune):
    return f"{round(vtune * 100):03d}"


def bench(setting):
    sigma = noise_sigma(setting)
    choice, middle, table = band.search(setting, sigma)
    code = choice.code

    def frequency(number, vtune):
        if vtune == band.POINTS[1]:
            return middle[number]
        if number in table and vtune in band.POINTS:
            return table[number][band.POINTS.index(vtune)]
        return band.settled_frequency(setting, number, vtune, sigma, name=f"tuning_{number}_{point_name(vtune)}")

    # sweep in the chosen code
    sweep = np.array([frequency(code, vtune) for vtune in SWEEP])
    slope = np.mean(np.diff(sweep) / np.diff(SWEEP))

    # chosen code and its neighbours at the search points
    points = {}
    for neighbour in (code - 1, code, code + 1):
        if neighbour not in CODES:
            continue
        for vtune in band.POINTS:
            if neighbour == code:
                value = sweep[SWEEP.index(vtune)]
            else:
                value = frequency(neighbour, vtune)
            points[f"f_c{neighbour}_{point_name(vtune)}_ghz"] = value / 1e9

    report(
        f_bottom_ghz=sweep.min() / 1e9,
        f_top_ghz=sweep.max() / 1e9,
        band_code=code,
        kvco_ghz_per_v=slope / 1e9,
        **points,
    )


if __name__ == "__main__":
    main(bench)
