import numpy as np
import pytest

from benches.common import BenchError
from benches.detector_amplitude import (
    CASES,
    falling_edges,
    level_before,
    rising_edges,
    staircase,
    state_amplitudes,
    strobe_pwl,
)
from benches.detector_mismatch import decisions, expected_bits, margin, tank_inputs, trip_point
from benches.detector_run import amplitudes, read_values, worst_cases
from measure import MeasureError, Record

F0 = 12e9
STEP = 1e-12
VDD = 1.08
HEADER = "row,where,value,unit,netlist\n"


# Stimulus

def test_staircase_holds_each_level_for_one_state():
    text = staircase([0.5, 0.2], start=1e-9, length=10e-9, edge=1e-10)
    assert text == "pwl(0 0 1e-09 0 1.1e-09 0.5 1.1e-08 0.5 1.11e-08 0.2 2.1e-08 0.2 2.11e-08 0)"


def test_strobe_rises_35_ns_into_each_state():
    numbers = [float(word) for word in strobe_pwl(1.2, count=2, start=0)[4:-1].split()]
    times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert rising_edges(times, levels, 0.6) == pytest.approx([35.025e-9, 75.025e-9])
    assert falling_edges(times, levels, 0.6) == pytest.approx([40.025e-9, 80.025e-9])


# Edges and levels

def test_edges_are_interpolated():
    time = np.linspace(0, 10e-9, 11)
    value = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1], dtype=float)
    assert rising_edges(time, value, 0.25) == pytest.approx([1.25e-9, 7.25e-9])
    assert falling_edges(time, value, 0.25) == pytest.approx([4.75e-9])


def test_level_before_removes_whole_periods_of_ripple():
    time = np.arange(0, 5e-9, STEP)
    value = 0.12 + 0.03 * np.sin(2 * np.pi * F0 * time + 0.4)
    assert level_before(time, value, 4e-9, 1 / F0) == pytest.approx(0.12, abs=1e-5)


def test_level_before_needs_the_window_inside_the_record():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(MeasureError):
        level_before(time, np.ones_like(time), 0.2e-9, 1 / F0)
    with pytest.raises(MeasureError):
        level_before(time, np.ones_like(time), 0.8e-9, -1 / F0)


# Tank amplitude per state

def sequence(levels, frequency=F0, stop=125e-9):
    """TPA and TNA with one amplitude per 40 ns state from 2 ns, and a strobe 35 ns into each state."""
    time = np.arange(0, stop, STEP)
    state = np.clip(((time - 2e-9) // 40e-9).astype(int), 0, 2)
    amplitude = np.array(levels)[state] * (time >= 2e-9)
    tank = amplitude * np.sin(2 * np.pi * frequency * time)
    phase = (time - 2e-9) % 40e-9
    strobe = np.where((time >= 2e-9) & (phase >= 35e-9) & (time < 122e-9), VDD, 0.0)
    detector = 0.2 * amplitude
    names = ("tpa", "tna", "detector", "strobe")
    return Record(time=time, names=names, values=np.vstack([1.2 + tank, 1.2 - tank, detector, strobe]))


def test_state_amplitudes_of_a_known_sequence():
    found = state_amplitudes(sequence([0.6, 0.3, 0.5]), VDD)
    for state, level in zip(("a", "b", "both"), (0.6, 0.3, 0.5)):
        amplitude, frequency, detector = found[state]
        assert amplitude == pytest.approx(level, rel=2e-3)
        assert frequency == pytest.approx(F0, rel=1e-3)
        assert detector == pytest.approx(0.2 * level, rel=1e-3)


def test_stopped_tank_is_read_at_the_frequency_of_state_a():
    found = state_amplitudes(sequence([0.6, 0.0, 0.0]), VDD)
    assert found["b"][0] < 1e-6
    assert found["b"][1] == found["a"][1]


def test_state_amplitudes_reject_a_dead_state_a_and_missing_strobes():
    with pytest.raises(BenchError, match="does not swing"):
        state_amplitudes(sequence([0.0, 0.3, 0.5]), VDD)
    with pytest.raises(BenchError, match="strobes"):
        state_amplitudes(sequence([0.6, 0.3, 0.5], stop=100e-9), VDD)


# Decisions and trip point

def test_expected_bits_follow_half_the_healthy_tank():
    amplitude = dict.fromkeys(CASES, 0.5) | {"dead_b_b": 0.01, "dead_b_both": 0.24}
    bits = expected_bits(amplitude)
    assert bits == dict.fromkeys(CASES, 1) | {"dead_b_b": 0, "dead_b_both": 0}
    with pytest.raises(BenchError):
        expected_bits(amplitude | {"healthy_b": 0.0})


def test_trip_point_lies_between_the_nearest_opposite_decisions():
    differences = [0.025, 0.125, 0.075, 0.1, 0.0875, 0.08125, 0.078125]
    bits = [0, 1, 0, 1, 1, 1, 0]
    trip, width = trip_point(differences, bits)
    assert trip == pytest.approx((0.078125 + 0.08125) / 2)
    assert width == pytest.approx(0.08125 - 0.078125)


def test_trip_point_rejects_crossed_or_one_sided_decisions():
    with pytest.raises(MeasureError, match="lies above"):
        trip_point([0.07, 0.08, 0.09], [0, 1, 0])
    with pytest.raises(MeasureError, match="never bracket"):
        trip_point([0.07, 0.08], [1, 1])
    with pytest.raises(MeasureError):
        trip_point([0.07, 0.08], [0, 2])
    with pytest.raises(MeasureError):
        trip_point([0.07, float("nan")], [0, 1])


def test_margin_sign_follows_the_expected_decision():
    assert margin(0.120, 0.080, 1) == pytest.approx(0.040)
    assert margin(0.120, 0.080, 0) == pytest.approx(-0.040)
    assert margin(0.010, 0.080, 0) == pytest.approx(0.070)
    with pytest.raises(MeasureError):
        margin(0.010, 0.080, 2)


def test_decisions_read_level_and_latched_q():
    time = np.arange(0, 20e-9, 10e-12)
    strobe = np.where((time >= 5e-9) & (time < 10e-9), VDD, 0.0)
    strobe += np.where(time >= 15e-9, VDD, 0.0) * (time < 19e-9)
    detector = np.where(time < 12e-9, 0.1, 0.03)
    q = np.where(time > 5.5e-9, VDD, 0.0) * (time < 15.5e-9)
    record = Record(time=time, names=("tpa", "detector", "strobe", "q"), values=np.vstack([np.zeros_like(time), detector, strobe, q]))
    (first, second) = decisions(record, VDD, F0, 2)
    assert first[:2] == (pytest.approx(0.1), 1)
    assert second[:2] == (pytest.approx(0.03), 0)
    with pytest.raises(BenchError):
        decisions(record, VDD, F0, 3)


def test_decisions_refuse_a_q_between_the_rails():
    time = np.arange(0, 12e-9, 10e-12)
    strobe = np.where((time >= 5e-9) & (time < 10e-9), VDD, 0.0)
    record = Record(time=time, names=("tpa", "detector", "strobe", "q"), values=np.vstack([0 * time, 0 * time, strobe, 0 * time + VDD / 2]))
    with pytest.raises(BenchError, match="neither"):
        decisions(record, VDD, F0, 1)


def test_tank_inputs_must_all_be_given():
    given = {f"SIGNOFF_TANK_{case.upper()}": "0.4" for case in CASES} | {"SIGNOFF_TANK_GHZ": "11.9"}
    found, frequency = tank_inputs(given)
    assert found == dict.fromkeys(CASES, 0.4)
    assert frequency == pytest.approx(11.9e9)
    with pytest.raises(BenchError, match="unset"):
        tank_inputs({name: value for name, value in given.items() if name != "SIGNOFF_TANK_DEAD_B_B"})
    with pytest.raises(BenchError):
        tank_inputs(given | {"SIGNOFF_TANK_HEALTHY_A": "half"})


# Results of the signoff runs

def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def sample_lines(margins, wrong=None):
    lines = []
    for case in CASES:
        for sample, value in enumerate(margins, 1):
            lines.append(f"margin_{case},slow_hot sample {sample},{value},mV,schematic")
            lines.append(f"wrong_{case},slow_hot sample {sample},{(wrong or {}).get((case, sample), 0)},,schematic")
    return lines


@pytest.mark.parametrize("margins, sample", [([12.5, -3.0, 40.0], 2), ([-3.0, 12.5, 40.0], 1), ([40.0, 12.5, -3.0], 3)])
def test_worst_case_is_the_least_margin_in_any_order(tmp_path, margins, sample):
    found = worst_cases(read_values(values_file(tmp_path, sample_lines(margins, {("dead_b_b", 2): 1}))), 3)
    assert found["healthy_a"] == (-3.0, sample, 0)
    assert found["dead_b_b"] == (-3.0, sample, 1)


def test_worst_cases_need_every_sample(tmp_path):
    lines = sample_lines([1.0, 2.0])
    with pytest.raises(MeasureError, match="expected 3"):
        worst_cases(read_values(values_file(tmp_path, lines)), 3)
    with pytest.raises(MeasureError, match="twice"):
        worst_cases(read_values(values_file(tmp_path, lines + lines[:1])), 2)
    with pytest.raises(MeasureError, match="not 0 or 1"):
        worst_cases(read_values(values_file(tmp_path, sample_lines([1.0], {("healthy_b", 1): 0.5}))), 1)


def test_garbled_values_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_values(tmp_path / "missing.csv")
    path = tmp_path / "values.csv"
    path.write_text("row;where;value\nmargin_healthy_a;slow_hot sample 1;3\n")
    with pytest.raises(MeasureError, match="header"):
        read_values(path)
    with pytest.raises(MeasureError, match="not a number"):
        read_values(values_file(tmp_path, ["margin_healthy_a,slow_hot sample 1,3.0x,mV,schematic"]))
    with pytest.raises(MeasureError, match="fields"):
        read_values(values_file(tmp_path, ["margin_healthy_a,slow_hot sample 1,3.0"]))
    with pytest.raises(MeasureError, match="names no sample"):
        worst_cases(read_values(values_file(tmp_path, ["margin_healthy_a,slow_hot,3.0,mV,schematic"])), 1)


def test_figures_from_an_extracted_netlist_are_refused(tmp_path):
    with pytest.raises(MeasureError, match="not the schematic"):
        read_values(values_file(tmp_path, ["tank_healthy_a,slow_hot,0.6,V,layout"]))


def test_amplitudes_need_every_case_once(tmp_path):
    lines = [f"tank_{case},slow_hot,{0.1 * index:.1f},V,schematic" for index, case in enumerate(CASES, 1)]
    lines.append("tank_frequency,slow_hot,11.9,GHz,schematic")
    found, frequency = amplitudes(read_values(values_file(tmp_path, lines)))
    assert found["dead_b_both"] == pytest.approx(0.6)
    assert frequency == pytest.approx(11.9)
    with pytest.raises(MeasureError, match="no value"):
        amplitudes(read_values(values_file(tmp_path, lines[1:])))
    with pytest.raises(MeasureError, match="twice"):
        amplitudes(read_values(values_file(tmp_path, lines + lines[:1])))
