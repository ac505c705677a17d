from pathlib import Path

import numpy as np
import pytest

from benches.datasheet_plots import (
    main,
    phase_noise_curve,
    phase_noise_plot,
    phase_noise_terms,
    selftest_plot,
    startup_plot,
    tuning_curves,
    tuning_plot,
)
from benches.tuning import SWEEP
from measure import MeasureError

F0 = 12e9
VDD = 1.2
BOLTZMANN = 1.380649e-23
HEADER = "* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n"


def run_folder(path):
    (path / "header.spice").write_text(HEADER)
    (path / "cells.spice").write_text("* The cells of bench x\n* vco_core, extracted by the project\n")
    return path


def write_record(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def assert_png(path):
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG") and len(data) > 1000


# Start-up

ENABLE = 1.025e-9
TAUS = {"a": 1.5e-9, "b": 2.0e-9, "both": 1.0e-9}


def startup_record(path, state, tau):
    time = np.arange(6001) * 4e-12
    edge = np.clip((time - 1e-9) / 50e-12, 0, 1) * VDD
    amplitude = np.where(time > ENABLE, 0.4 * (1 - np.exp(-np.clip(time - ENABLE, 0, None) / tau)), 1e-4)
    tank = amplitude * np.sin(2 * np.pi * F0 * time)
    quiet = np.zeros_like(time)
    tank_a = quiet if state == "b" else tank
    tank_b = quiet if state == "a" else tank
    en_a = quiet if state == "b" else edge
    en_b = quiet if state == "a" else edge
    write_record(path / f"startup_{state}.txt", time, [tank_a, tank_b, en_a, en_b, quiet + 1e-3, quiet + 1e-3, quiet + 0.54])


def test_startup_marks_each_state_at_80_percent(tmp_path):
    folder = run_folder(tmp_path)
    for state, tau in TAUS.items():
        startup_record(folder, state, tau)
    output = tmp_path / "startup.png"
    settled = startup_plot(folder, output, "signoff sim x startup --corner tt")
    for state, tau in TAUS.items():
        assert settled[state] == pytest.approx(tau * np.log(5), rel=0.03)
    assert_png(output)


def test_startup_without_a_state_fails(tmp_path):
    folder = run_folder(tmp_path)
    startup_record(folder, "a", TAUS["a"])
    startup_record(folder, "b", TAUS["b"])
    with pytest.raises(MeasureError):
        startup_plot(folder, tmp_path / "startup.png")


def test_startup_with_a_garbled_record_fails(tmp_path):
    folder = run_folder(tmp_path)
    for state, tau in TAUS.items():
        startup_record(folder, state, tau)
    record = folder / "startup_b.txt"
    lines = record.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        startup_plot(folder, tmp_path / "startup.png")


def test_startup_without_a_header_fails(tmp_path):
    folder = run_folder(tmp_path)
    for state, tau in TAUS.items():
        startup_record(folder, state, tau)
    (folder / "header.spice").unlink()
    with pytest.raises(MeasureError):
        startup_plot(folder, tmp_path / "startup.png")


# Phase noise

PRINTED = {
    "f0_ghz": 12.05,
    "amplitude_v": 0.6,
    "tank_ohm": 300.0,
    "loaded_q": 10.0,
    "noise_factor": 2.5,
    "pair_leaf_flicker_corner_mhz": 0.3,
}
KVCO = 1.2e9
KTAIL = -4.0e9
SPECTRUM = np.logspace(4, 8, 21)


def leeson_at_output(offset):
    power = PRINTED["amplitude_v"] ** 2 / (2 * PRINTED["tank_ohm"])
    floor = 2 * PRINTED["noise_factor"] * BOLTZMANN * 300.15 / power
    shaping = 1 + (PRINTED["f0_ghz"] * 1e9 / (2 * PRINTED["loaded_q"] * offset)) ** 2
    flicker = 1 + PRINTED["pair_leaf_flicker_corner_mhz"] * 1e6 / offset
    return 10 * np.log10(floor * shaping * flicker) + 10 * np.log10(4) - 10 * np.log10(2)


def control_density(offset):
    """40 nV/sqrt(Hz) at 1 MHz, falling as 1/sqrt(f)."""
    return 40e-9 * np.sqrt(1e6 / np.asarray(offset))


def control_at_output(offset):
    return 20 * np.log10(KVCO * control_density(offset) / (np.sqrt(2) * offset))


def line_density(offset):
    """1 nV/sqrt(Hz) at 1 MHz behind a single-pole filter."""
    return 1e-9 * 1e6 / np.asarray(offset)


def device_density(offset):
    """2 nV/sqrt(Hz) white, with a 1 MHz flicker corner."""
    return 2e-9 * np.sqrt(1 + 1e6 / np.asarray(offset))


def tail_at_output(offset):
    density = np.sqrt(line_density(offset) ** 2 + device_density(offset) ** 2 / 2)
    return 20 * np.log10(abs(KTAIL) * density / (np.sqrt(2) * offset))


def total_at_output(offset):
    terms = (leeson_at_output(offset), control_at_output(offset), tail_at_output(offset))
    return 10 * np.log10(sum(10 ** (term / 10) for term in terms))


def bench_figures(code=7, **change):
    figures = PRINTED | {
        "pn_1mhz_dbc": total_at_output(1e6),
        "pn_leeson_dbc": leeson_at_output(1e6),
        "pn_ctrl_dbc": control_at_output(1e6),
        "pn_tail_dbc": tail_at_output(1e6),
        "kvco_ghz_per_v": KVCO / 1e9,
        "ktail_ghz_per_v": KTAIL / 1e9,
        "v_ctrl_nv": 40.0,
        "v_tail_nv": 1.7,
        "pn_code": code,
    }
    return figures | change


def phase_noise_log(folder, printed, spectrum_codes=(7,)):
    lines = ["bench started"] + [f"{name} = {value:.6g}" for name, value in printed.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    for code in spectrum_codes:
        write_record(folder / f"control_{code}.txt", SPECTRUM, [control_density(SPECTRUM)])
        write_record(folder / f"tail_line_{code}.txt", SPECTRUM, [line_density(SPECTRUM)])
    write_record(folder / "tail_leaf.txt", SPECTRUM, [device_density(SPECTRUM)])


def test_control_term_known_answer():
    assert control_at_output(1e6) == pytest.approx(-89.39, abs=0.01)


def test_tail_term_known_answer():
    # sqrt(1 + 4) nV/sqrt(Hz) at 4 GHz/V
    assert tail_at_output(1e6) == pytest.approx(-103.98, abs=0.01)


def test_phase_noise_curve_follows_leeson():
    offsets = [1e4, 1e6, 1e8]
    curve = phase_noise_curve(PRINTED, 27, offsets)
    assert curve == pytest.approx([leeson_at_output(offset) for offset in offsets], abs=1e-6)


def test_phase_noise_terms_add_in_power(tmp_path):
    folder = run_folder(tmp_path)
    phase_noise_log(folder, bench_figures())
    offsets = np.array([1e4, 3e5, 1e6, 1e8])
    leeson, control, tail, total = phase_noise_terms(folder, bench_figures(), 27, offsets)
    assert leeson == pytest.approx(leeson_at_output(offsets), abs=1e-6)
    assert control == pytest.approx(control_at_output(offsets), abs=1e-6)
    # the leaf's spectrum bends between the record's points, which log-log interpolation does not follow
    assert tail == pytest.approx(tail_at_output(offsets), abs=0.02)
    assert total == pytest.approx(total_at_output(offsets), abs=0.02)


def test_phase_noise_marks_the_printed_1mhz_figure(tmp_path):
    folder = run_folder(tmp_path)
    phase_noise_log(folder, bench_figures())
    output = tmp_path / "phase_noise.png"
    offset, marked = phase_noise_plot(folder, output)
    assert offset == 1e6
    assert marked == pytest.approx(total_at_output(1e6), abs=0.01)
    assert marked > leeson_at_output(1e6) + 1
    assert_png(output)


@pytest.mark.parametrize("name", ["pn_1mhz_dbc", "pn_leeson_dbc", "pn_ctrl_dbc", "pn_tail_dbc"])
def test_phase_noise_that_the_curve_does_not_reproduce_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    figures = bench_figures()
    phase_noise_log(folder, figures | {name: figures[name] + 3.01})
    with pytest.raises(MeasureError, match="printed"):
        phase_noise_plot(folder, tmp_path / "phase_noise.png")


def test_phase_noise_with_swapped_terms_fails(tmp_path):
    folder = run_folder(tmp_path)
    figures = bench_figures()
    swapped = {"pn_leeson_dbc": figures["pn_ctrl_dbc"], "pn_ctrl_dbc": figures["pn_leeson_dbc"]}
    phase_noise_log(folder, figures | swapped)
    with pytest.raises(MeasureError, match="printed"):
        phase_noise_plot(folder, tmp_path / "phase_noise.png")


def test_phase_noise_reads_the_worse_codes_record(tmp_path):
    folder = run_folder(tmp_path)
    phase_noise_log(folder, bench_figures(code=0), spectrum_codes=(7,))
    with pytest.raises(MeasureError, match="control_0"):
        phase_noise_plot(folder, tmp_path / "phase_noise.png")
    phase_noise_log(folder, bench_figures(code=3), spectrum_codes=(3,))
    with pytest.raises(MeasureError, match="code"):
        phase_noise_plot(folder, tmp_path / "phase_noise.png")


def test_phase_noise_with_a_short_record_fails(tmp_path):
    folder = run_folder(tmp_path)
    phase_noise_log(folder, bench_figures())
    narrow = SPECTRUM[SPECTRUM <= 1e7]
    write_record(folder / "control_7.txt", narrow, [control_density(narrow)])
    with pytest.raises(MeasureError, match="outside"):
        phase_noise_plot(folder, tmp_path / "phase_noise.png")


def test_phase_noise_without_a_figure_fails(tmp_path):
    folder = run_folder(tmp_path)
    printed = bench_figures()
    del printed["loaded_q"]
    phase_noise_log(folder, printed)
    with pytest.raises(MeasureError, match="loaded_q"):
        phase_noise_plot(folder, tmp_path / "phase_noise.png")


def test_phase_noise_without_bench_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        phase_noise_plot(run_folder(tmp_path), tmp_path / "phase_noise.png")


# Self-test

def high(time, start, stop):
    return VDD * ((time >= start) & (time < stop))


def selftest_record(path, bits):
    time = np.arange(1601) * 1e-10
    nanoseconds = time * 1e9
    en_a = high(nanoseconds, 20.5, 60.5) + high(nanoseconds, 100.5, 140.5)
    en_b = high(nanoseconds, 60.5, 140.5)
    strobe = sum(high(nanoseconds, start, start + 5) for start in (55.5, 95.5, 135.5))
    so_valid = high(nanoseconds, 141, 156)
    so = sum(high(nanoseconds, 141 + 5 * index, 146 + 5 * index) * bit for index, bit in enumerate(bits))
    done = high(nanoseconds, 156, 161)
    tank = 0.3 * np.sin(2 * np.pi * F0 * time)
    detector = 0.2 * (en_a + en_b * bits[1]) / VDD
    write_record(path, time, [tank, detector, en_a, en_b, strobe, so, so_valid, done])


def test_selftest_reads_the_bits_of_both_runs(tmp_path):
    folder = run_folder(tmp_path)
    selftest_record(folder / "healthy.txt", [1, 1, 1])
    selftest_record(folder / "dead_b.txt", [1, 0, 1])
    output = tmp_path / "selftest.png"
    bits = selftest_plot(folder, output, "signoff sim x selftest --corner tt")
    assert bits == {"healthy": [1, 1, 1], "dead_b": [1, 0, 1]}
    assert_png(output)


def test_selftest_draws_the_healthy_run_alone(tmp_path):
    folder = run_folder(tmp_path)
    selftest_record(folder / "healthy.txt", [1, 1, 0])
    output = tmp_path / "selftest.png"
    assert selftest_plot(folder, output) == {"healthy": [1, 1, 0]}
    assert_png(output)


def test_selftest_without_the_healthy_run_fails(tmp_path):
    folder = run_folder(tmp_path)
    selftest_record(folder / "dead_b.txt", [1, 0, 1])
    with pytest.raises(MeasureError):
        selftest_plot(folder, tmp_path / "selftest.png")


def test_selftest_record_without_en_b_fails(tmp_path):
    folder = run_folder(tmp_path)
    time = np.arange(100) * 1e-9
    write_record(folder / "healthy.txt", time, [np.zeros(100)] * 7)
    with pytest.raises(MeasureError, match="names"):
        selftest_plot(folder, tmp_path / "selftest.png")


def test_selftest_without_so_valid_fails(tmp_path):
    folder = run_folder(tmp_path)
    selftest_record(folder / "healthy.txt", [1, 1, 1])
    record = folder / "healthy.txt"
    table = np.loadtxt(record)
    table[:, 13] = 0
    np.savetxt(record, table, fmt="%.12e")
    with pytest.raises(MeasureError, match="SO_VALID"):
        selftest_plot(folder, tmp_path / "selftest.png")


# Command line

def test_command_line_fails_on_an_empty_folder(tmp_path, capsys):
    output = tmp_path / "startup.png"
    with pytest.raises(SystemExit) as stop:
        main(["startup", str(run_folder(tmp_path)), str(output)])
    assert stop.value.code == 1
    assert "startup_a.txt" in capsys.readouterr().err
    assert not output.exists()


# Tuning curves through the model

def model_folder(path, code=3):
    run_folder(path)
    parameters = (Path(__file__).parent / "cases/model_parameters_tt.txt").read_text()
    (path / "model_parameters.txt").write_text(parameters.replace("band_code = 3", f"band_code = {code}"))
    printed = "".join(f"f_{round(vtune * 100):03d}_ghz = {23.5 + vtune:.3f}\n" for vtune in SWEEP)
    (path / "command.log").write_text(printed)
    return path


def test_tuning_curves_fall_with_code_and_rise_with_vtune(tmp_path):
    code, curves, measured = tuning_curves(model_folder(tmp_path, code=5))
    assert code == 5
    assert sorted(curves) == list(range(8))
    for curve in curves.values():
        assert np.all(np.diff(curve) > 0)
    assert all(curves[number][8] > curves[number + 1][8] for number in range(7))
    assert measured[0] == pytest.approx(23.65e9)


def test_tuning_plot_draws_four_corners(tmp_path):
    for corner in ("tt", "slow_cold", "slow_hot", "fast_hot"):
        (tmp_path / corner).mkdir()
        model_folder(tmp_path / corner)
    tuning_plot(tmp_path, tmp_path / "tuning.png", run="test")
    assert_png(tmp_path / "tuning.png")


def test_tuning_curves_need_the_parameters(tmp_path):
    model_folder(tmp_path)
    (tmp_path / "model_parameters.txt").unlink()
    with pytest.raises(MeasureError):
        tuning_curves(tmp_path)
    model_folder(tmp_path)
    (tmp_path / "command.log").write_text("f_015_ghz = 23.6\n")
    with pytest.raises(MeasureError):
        tuning_curves(tmp_path)
