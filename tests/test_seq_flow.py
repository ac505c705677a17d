from pathlib import Path

import pytest

from benches import seq_flow
from benches.seq_flow import (BenchError, antenna_violations, box_area, cell_usage, drc_violations,
                              setup_problems, worst, worst_slack)

CASES = Path(__file__).resolve().parent / "cases" / "seq_flow"
TIMING = (CASES / "timing_slow.log").read_text()
LAYOUT = (CASES / "layout.log").read_text()
DRC = (CASES / "drc_shorts.rpt").read_text()


def test_worst_slack_of_each_side():
    assert worst_slack(TIMING, "max") == pytest.approx(2.6713)
    assert worst_slack(TIMING, "min") == pytest.approx(0.3684)


def test_negative_slack_keeps_its_sign():
    text = TIMING.replace("worst slack min 0.3684", "worst slack min -0.0420")
    assert worst_slack(text, "min") == pytest.approx(-0.042)


@pytest.mark.parametrize("text", [
    TIMING.replace("worst slack max 2.6713\n", ""),
    TIMING + "worst slack max 1.0000\n",
    TIMING.replace("worst slack max 2.6713", "worst slack max INF"),
    TIMING.replace("worst slack max 2.6713", "worst slack max 1e+30"),
    TIMING.replace("worst slack max 2.6713", "worst slack max 2.67.13"),
    "",
])
def test_worst_slack_missing_or_garbled(text):
    with pytest.raises(BenchError):
        worst_slack(text, "max")


def test_setup_problems():
    assert setup_problems(TIMING) == []
    text = TIMING.replace("check_setup end", "Warning: There is 1 unconstrained endpoint.\ncheck_setup end")
    assert setup_problems(text) == ["Warning: There is 1 unconstrained endpoint."]
    with pytest.raises(BenchError):
        setup_problems(TIMING.replace("check_setup end\n", ""))


@pytest.mark.parametrize("by_corner", [
    {"slow": 0.3684, "fast": -0.1251},
    {"fast": -0.1251, "slow": 0.3684},
])
def test_worst_corner_in_either_order(by_corner):
    assert worst(by_corner) == ("fast", -0.1251)


def test_worst_of_nothing():
    with pytest.raises(BenchError):
        worst({})


def test_drc_violations():
    assert drc_violations(DRC) == 3
    assert drc_violations("") == 0


@pytest.mark.parametrize("text", [
    DRC.rsplit("\n", 2)[0],
    DRC.replace("\tsrcs:", "\tsources:", 1),
    DRC.replace("on Layer Metal3", "on Metal3"),
    "Number of violations = 3\n",
])
def test_drc_violations_garbled(text):
    with pytest.raises(BenchError):
        drc_violations(text)


def test_antenna_violations():
    assert antenna_violations(LAYOUT) == 0
    assert antenna_violations(LAYOUT.replace("Found 0 net violations", "Found 12 net violations")) == 12
    with pytest.raises(BenchError):
        antenna_violations(LAYOUT.replace("[INFO ANT-0002] Found 0 net violations.\n", ""))
    with pytest.raises(BenchError):
        antenna_violations(LAYOUT + "[INFO ANT-0002] Found 0 net violations.\n")


def test_cell_usage():
    rows = cell_usage(LAYOUT)
    assert rows["Total"] == (708, pytest.approx(4379.96))
    assert rows["Fill cell"][0] == 571
    assert rows["Total"][0] - rows["Fill cell"][0] == 137


@pytest.mark.parametrize("text", [
    LAYOUT.replace("  Total                                   708    4379.96\n", ""),
    LAYOUT.replace("571", "570"),
    LAYOUT.replace("2407.71", "2407.71 um2"),
    LAYOUT.replace("Cell type report:", "Cell report:"),
])
def test_cell_usage_garbled(text):
    with pytest.raises(BenchError):
        cell_usage(text)


def test_box_area():
    assert box_area(LAYOUT, "core") == pytest.approx(68.16 * 64.26)
    assert box_area(LAYOUT, "die") == pytest.approx(103.74 ** 2)
    with pytest.raises(BenchError):
        box_area(LAYOUT.replace("core box", "core"), "core")
    with pytest.raises(BenchError):
        box_area(LAYOUT.replace("85.9200 83.1600", "17.7600 83.1600"), "core")


def test_bench_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert seq_flow.main() == 1
    captured = capsys.readouterr()
    assert "seq_flow:" in captured.err
    assert "setup_slack_ns" not in captured.out
