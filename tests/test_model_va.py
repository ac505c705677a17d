import math
import re

import numpy as np
import pytest

from benches.chirp import linearity
from benches.common import ROOT, BenchError
from benches.model_va import PARAMETERS, band_code, chirp, evaluate, parameter_defaults, read_parameters
from measure import coupled_cores, leeson_dbc, refer_to_harmonic
from measure.phasenoise import control_dbc, pushing_dbc, total_dbc

CASE = ROOT / "tests/cases/model_parameters_tt.txt"


@pytest.fixture
def defaults():
    return read_parameters(CASE)


def small_signal(parameters, vtune):
    p = parameters
    return (
        p["cv_base"]
        + p["cv_slope"] * (vtune - 0.55)
        - p["cv_step1"] * (1 + np.tanh((vtune - p["cv_mid1"]) / p["cv_width1"])) / 2
        - p["cv_step2"] * (1 + np.tanh((vtune - p["cv_mid2"]) / p["cv_width2"])) / 2
    )


def expected_frequency(parameters, code, vtune):
    count = int(parameters["points"])
    theta = 2 * np.pi * np.arange(count) / count
    varactor = np.sum(small_signal(parameters, vtune + parameters["swing"] * np.sin(theta)) * np.cos(theta) ** 2)
    varactor *= 2 / count
    bank = parameters[f"c_code{code}"] if code else 0.0
    capacitance = parameters["c_fixed"] + varactor + bank
    return 2 / (2 * np.pi * np.sqrt(parameters["l_even"] * capacitance))


# names and order

def test_parameters_match_the_model():
    text = (ROOT / "model/bitchirp.va").read_text()
    assert tuple(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)", text)) == PARAMETERS


def test_case_file(defaults):
    assert tuple(defaults) == PARAMETERS
    assert defaults == parameter_defaults()
    assert defaults["l_even"] == 1.24e-9 and defaults["points"] == 64
    assert band_code(CASE) == 3


# frequency

def test_frequency_without_swing(tmp_path, defaults):
    parameters = defaults | {"swing": 0.0}
    points = [(0, 0.15), (0, 0.488), (0, 0.95), (5, 0.34)]
    result = evaluate(tmp_path, parameters, points)
    for (code, vtune), value in result.frequencies.items():
        capacitance = parameters["c_fixed"] + small_signal(parameters, vtune) + (parameters[f"c_code{code}"] if code else 0)
        assert value == pytest.approx(2 / (2 * math.pi * math.sqrt(parameters["l_even"] * capacitance)), rel=1e-6)


def test_frequency_with_swing(tmp_path, defaults):
    parameters = defaults | {"swing": 0.3, "points": 16}
    points = [(0, vtune) for vtune in (0.15, 0.35, 0.5, 0.7, 0.95)]
    result = evaluate(tmp_path, parameters, points)
    for (code, vtune), value in result.frequencies.items():
        assert value == pytest.approx(expected_frequency(parameters, code, vtune), rel=1e-9)

    # the large-signal average really differs from the small-signal value
    flat = expected_frequency(parameters | {"swing": 0.0}, 0, 0.5)
    assert abs(result.frequencies[(0, 0.5)] / flat - 1) > 1e-3


def test_band_code_selects_its_capacitor(tmp_path, defaults):
    banks = {f"c_code{code}": code * 5e-15 + (code % 3) * 2e-15 for code in range(1, 8)}
    parameters = defaults | banks
    points = [(code, 0.55) for code in range(8)]
    result = evaluate(tmp_path, parameters, points)
    for point, value in result.frequencies.items():
        assert value == pytest.approx(expected_frequency(parameters, *point), rel=1e-9)
    assert result.frequencies[(0, 0.55)] > result.frequencies[(1, 0.55)] > result.frequencies[(7, 0.55)]


# leakage

def test_cancelled_fundamental_reads_240_db(tmp_path, defaults):
    parameters = defaults | {"eps_a_re": 2e-3, "eps_a_im": 1e-3, "eps_b_re": -2e-3, "eps_b_im": -1e-3}
    assert evaluate(tmp_path, parameters, [(0, 0.55)]).h1rej_db == pytest.approx(240, abs=1e-6)


def test_equal_cores_leak(tmp_path, defaults):
    parameters = defaults | {"eps_a_re": 1e-3, "eps_b_re": 1e-3, "eta_a_re": 0.3, "eta_b_re": 0.3}
    expected = 20 * math.log10(3 * 2 * 0.3 / (0.2 * 2 * 1e-3))
    result = evaluate(tmp_path, parameters, [(0, 0.55)])
    assert result.h1rej_db == pytest.approx(expected, abs=1e-6)
    assert result["h1rej"] == result.h1rej_db and result["pn"] == result.pn_dbc


def leak_db(p, phi):
    turn = np.exp(1j * phi)
    h1 = p["gain_f1"] * abs(complex(p["eps_a_re"], p["eps_a_im"]) + complex(p["eps_b_re"], p["eps_b_im"]) * turn)
    h2 = p["gain_f2"] * abs(complex(p["eta_a_re"], p["eta_a_im"]) + complex(p["eta_b_re"], p["eta_b_im"]) * turn**2)
    return 20 * math.log10(h2 / h1)


def test_leak_with_phase_error(tmp_path, defaults):
    change = {
        "eps_a_re": 1e-3,
        "eps_a_im": 0.4e-3,
        "eps_b_re": -0.8e-3,
        "eps_b_im": 0.3e-3,
        "eta_a_re": 0.3,
        "eta_a_im": -0.05,
        "eta_b_re": 0.25,
        "eta_b_im": 0.1,
        "phi_ab": 0.2,
    }
    parameters = defaults | change
    result = evaluate(tmp_path, parameters, [(0, 0.55)]).h1rej_db
    assert result == pytest.approx(leak_db(parameters, 0.2), abs=1e-6)

    # core B's phase taken the other way round would read differently
    assert abs(leak_db(parameters, -0.2) - result) > 0.5


# K_VCO and phase noise

def slope(parameters, code, vtune, step=1e-4):
    return (expected_frequency(parameters, code, vtune + step) - expected_frequency(parameters, code, vtune - step)) / (
        2 * step
    )


@pytest.mark.parametrize("swing", [0.0, 0.3])
def test_kvco_is_the_slope_of_f_out(tmp_path, defaults, swing):
    parameters = defaults | {"swing": swing, "points": 16}
    for point in [(0, 0.3), (0, 0.55), (5, 0.8)]:
        result = evaluate(tmp_path, parameters, [point])
        assert result.kvco == pytest.approx(slope(parameters, *point), rel=1e-5)
        assert result["kvco"] == result.kvco


def expected_phase_noise(parameters, f_out, kvco, temperature):
    single = leeson_dbc(
        offset=parameters["offset"],
        carrier=f_out / 2,
        amplitude=parameters["amplitude"],
        tank_resistance=parameters["tank_r"],
        loaded_q=parameters["tank_q"],
        noise_factor=parameters["noise_factor"],
        temperature=temperature + 273.15,
        flicker_corner=parameters["flicker_corner"],
    )
    leeson = coupled_cores(refer_to_harmonic(single), int(parameters["cores"]))
    control = control_dbc(parameters["offset"], kvco, parameters["v_ctrl"])
    return leeson, control, pushing_dbc(parameters["offset"], parameters["k_tail"], parameters["v_tail"])


@pytest.mark.parametrize("temperature", [27.0, 105.0])
def test_phase_noise_is_leeson_plus_the_control_and_tail_lines(tmp_path, defaults, temperature):
    point = (2, 0.4)
    result = evaluate(tmp_path, defaults, [point], temperature=temperature)
    f_out = result.frequencies[point]
    leeson, control, tail = expected_phase_noise(defaults, f_out, slope(defaults, *point), temperature)
    assert result.pn_dbc == pytest.approx(total_dbc(leeson, control, tail), abs=1e-4)

    # the control term alone, once it dominates, moves 6.02 dB for twice the noise
    loud = [evaluate(tmp_path, defaults | {"v_ctrl": v_ctrl}, [point], temperature).pn_dbc for v_ctrl in (1e-6, 2e-6)]
    assert loud[1] - loud[0] == pytest.approx(6.02, abs=0.01)
    assert loud[0] == pytest.approx(control + 40, abs=0.01)


@pytest.mark.parametrize("k_tail", [-4e9, 4e9])
def test_tail_term(tmp_path, defaults, k_tail):
    point = (0, 0.55)
    parameters = defaults | {"k_tail": k_tail, "offset": 1e6}

    # a loud tail line alone: 20 log10(4 GHz/V 1 uV / (sqrt(2) 1 MHz))
    loud = evaluate(tmp_path, parameters | {"v_tail": 1e-6}, [point]).pn_dbc
    assert loud == pytest.approx(-50.969, abs=0.005)

    # a tail term as large as the rest adds 3.01 dB
    rest = evaluate(tmp_path, parameters | {"v_tail": 1e-15}, [point]).pn_dbc
    v_tail = math.sqrt(2) * 1e6 * 10 ** (rest / 20) / abs(k_tail)
    both = evaluate(tmp_path, parameters | {"v_tail": v_tail}, [point]).pn_dbc
    assert both - rest == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("name", ["v_ctrl", "v_tail"])
@pytest.mark.parametrize("density", [0.0, -1e-9])
def test_line_noise_must_be_positive(tmp_path, defaults, name, density):
    with pytest.raises(BenchError):
        evaluate(tmp_path, defaults | {name: density}, [(0, 0.55)])


# phase

def test_phase_at_constant_frequency(tmp_path, defaults):
    record = chirp(tmp_path, defaults, 0, low=0.55, high=0.55, ramp=10e-6, fall=1e-6, step=20e-9)
    f_out = expected_frequency(defaults, 0, 0.55)
    assert np.allclose(record.f_out, f_out, rtol=1e-9)
    assert np.abs(record.phase - (f_out - defaults["f_ref"]) * record.time).max() < 1e-4
    assert record.phase[-1] == pytest.approx((f_out - defaults["f_ref"]) * 11e-6, abs=1e-4)


def test_chirp_phase_against_exact_integral(tmp_path, defaults):
    code = 0
    record = chirp(tmp_path, defaults, code)
    offset = record.f_out - defaults["f_ref"]
    assert np.abs(offset).max() > 1e9

    # VTUNE is straight between its corners, so a fine grid of it gives the exact phase
    grid = np.linspace(0, record.time[-1], 200001)
    vtune = np.interp(grid, record.time, record.vtune)
    levels = np.linspace(0.14, 0.96, 8201)
    table = np.array([expected_frequency(defaults, code, level) for level in levels])
    rate = np.interp(vtune, levels, table) - defaults["f_ref"]
    phase = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (rate[1:] + rate[:-1]) / 2)])
    assert np.abs(record.phase - np.interp(record.time, grid, phase)).max() < 0.01

    figures, _ = linearity(record, defaults["f_ref"])
    assert figures["phase_mismatch_cycles"] < 1e-3
    assert figures["span_mhz"] == pytest.approx(
        (expected_frequency(defaults, code, 0.95) - expected_frequency(defaults, code, 0.15)) / 1e6, rel=1e-3
    )


# parameters file

def test_missing_file(tmp_path):
    with pytest.raises(BenchError):
        read_parameters(tmp_path / "none.txt")


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: lines + ["swing 0.4"],
        lambda lines: lines + ["swing = 0.4 V"],
        lambda lines: lines + ["bogus = 1"],
        lambda lines: [line for line in lines if not line.startswith("tank_q")],
        lambda lines: [line.replace("0.488", "nan") for line in lines],
        lambda lines: [line.replace("= 64", "= 6.5") for line in lines],
        lambda lines: lines + ["cv_mid1 = 0.5"],
        lambda lines: [line.replace("k_tail = -4.4e9", "k_tail = -4.4 GHz/V") for line in lines],
        lambda lines: [line for line in lines if not line.startswith("v_tail")],
    ],
    ids=["no equals", "trailing word", "unknown", "missing", "not finite", "fractional count", "twice", "unit", "no tail"],
)
def test_garbled_file(tmp_path, edit):
    path = tmp_path / "model_parameters.txt"
    path.write_text("\n".join(edit(CASE.read_text().splitlines())) + "\n")
    with pytest.raises(BenchError):
        read_parameters(path)


def test_band_code_line(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text(CASE.read_text().replace("band_code = 3", "band_code = 9"))
    with pytest.raises(BenchError):
        band_code(path)
    path.write_text(CASE.read_text().replace("band_code = 3", ""))
    with pytest.raises(BenchError):
        band_code(path)
    assert tuple(read_parameters(path)) == PARAMETERS
