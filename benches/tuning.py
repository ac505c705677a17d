"""Tuning range of the chosen band code, and the three points of its neighbours."""

import numpy as np

from measure.band import CODES

from . import band
from .common import main, report

SWEEP = tuple(round(0.15 + 0.1 * step, 2) for step in range(9))


def point_name(vtune):
    return f"{round(vtune * 100):03d}"


def bench(setting):
    choice, middle, table = band.search(setting)
    code = choice.code
    known = {(number, vtune): value for number, values in table.items() for vtune, value in zip(band.POINTS, values)}
    known.update({(number, band.POINTS[1]): value for number, value in middle.items()})

    # sweep in the chosen code, and the neighbours' three points
    neighbours = [number for number in (code - 1, code + 1) if number in CODES]
    wanted = [(code, vtune) for vtune in SWEEP] + [(number, vtune) for number in neighbours for vtune in band.POINTS]
    fresh = [point for point in wanted if point not in known]
    known.update(band.settled_frequencies(setting, fresh, prefix="tuning"))

    sweep = np.array([known[(code, vtune)] for vtune in SWEEP])
    slope = np.mean(np.diff(sweep) / np.diff(SWEEP))
    points = {
        f"f_c{number}_{point_name(vtune)}_ghz": known[(number, vtune)] / 1e9
        for number in sorted([code, *neighbours])
        for vtune in band.POINTS
    }
    # the search made some points of the chosen code and this bench the rest
    oxide = max(
        band.varactor_oxide(setting, code, vtune, prefix="tuning" if (code, vtune) in fresh else "band")
        for vtune in SWEEP
    )
    report(
        f_bottom_ghz=sweep.min() / 1e9,
        f_top_ghz=sweep.max() / 1e9,
        band_code=code,
        kvco_ghz_per_v=slope / 1e9,
        varactor_vmax_v=oxide,
        **points,
        cpu_s=setting.cpu_seconds,
    )


if __name__ == "__main__":
    main(bench)
