from benches import band
from benches.tuning import SWEEP, point_name


def test_sweep_holds_the_search_points():
    assert len(SWEEP) == 9
    assert all(point in SWEEP for point in band.POINTS)
    assert SWEEP[0] == 0.15 and SWEEP[-1] == 0.95


def test_point_names():
    assert [point_name(vtune) for vtune in band.POINTS] == ["015", "055", "095"]
    assert point_name(SWEEP[1]) == "025"
