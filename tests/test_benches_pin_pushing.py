import math
import re
from pathlib import Path

import pytest

from benches.common import BenchError
from benches.crossed_report import ReportError
from benches.pin_pushing import STEP, allowed_density, pair_decks, pin_gain, transfers
from benches.pin_pushing_report import build

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/bitchirp.limits.toml"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")


# Pin gain


def test_pin_gain_adds_the_paths_as_phasors():
    gain = pin_gain(-4e9, -1.5e9, 0.005 - 0.0002j, 0.9 + 0.01j, -60e6)
    assert gain.real == pytest.approx(-1430e6, rel=1e-9)
    assert gain.imag == pytest.approx(-14.2e6, rel=1e-9)


def test_pin_gain_of_paths_that_cancel_leaves_the_direct_path():
    assert abs(pin_gain(-2e9, -1e9, 0.01j, -0.02j, 35e6)) == pytest.approx(35e6, rel=1e-9)
    assert pin_gain(-2e9, -1e9, 0.01j, -0.02j) == pytest.approx(0)


@pytest.mark.parametrize("parts", [(float("nan"), 1e9, 0.1, 0.1), (1e9, 1e9, "0.1", 0.1), (1e9, None, 0.1, 0.1)])
def test_pin_gain_refuses_a_garbled_input(parts):
    with pytest.raises(BenchError):
        pin_gain(*parts)


# Allowance


def test_allowance_fills_half_the_room():
    # a total 3.01 dB under the ceiling leaves half of it for the pin
    total = -94 - 10 * math.log10(2)
    density = allowed_density(total, 1e9, -94)
    assert density == pytest.approx(10**-4.7 * 1e6 / 1e9, rel=1e-9)

    pin = 10 * math.log10((1e9 * density) ** 2 / (2 * 1e6**2))
    assert 10 * math.log10(10 ** (pin / 10) + 10 ** (total / 10)) == pytest.approx(-94, abs=1e-9)


def test_allowance_scales_with_the_gain_and_ignores_its_phase():
    assert allowed_density(-96.1, -2.354e9, -94) == pytest.approx(allowed_density(-96.1, 1.177e9, -94) / 2)
    assert allowed_density(-96.1, 1.177e9j, -94) == pytest.approx(1.48445e-8, rel=1e-4)


@pytest.mark.parametrize("total", [-94.0, -93.2])
def test_no_allowance_at_or_above_the_ceiling(total):
    assert allowed_density(total, 1e9, -94) == 0


@pytest.mark.parametrize("args", [(float("nan"), 1e9, -94), (-96, 0, -94), (-96, "1e9", -94), (-96, 1e9, None)])
def test_allowance_refuses_a_garbled_input(args):
    with pytest.raises(BenchError):
        allowed_density(*args)


# Transfer deck's log

LOG = """RESULT tail_op 0.543
RESULT bias_op 0.797
RESULT vdd_tail_real 0.0045
RESULT vdd_tail_imag -0.00024
RESULT vdd_ctrl_real 0.905
RESULT vdd_ctrl_imag 0.0119
RESULT iref_tail_real -3.0e-05
RESULT iref_tail_imag -0.00064
RESULT iref_ctrl_real -5.2e-05
RESULT iref_ctrl_imag 7.5e-05
"""


def test_transfers_from_the_log():
    tail, bias, gains = transfers(LOG)
    assert (tail, bias) == (0.543, 0.797)
    assert gains[("vdd", "ctrl")] == complex(0.905, 0.0119)
    assert gains[("iref", "tail")] == complex(-3.0e-05, -0.00064)


def test_transfers_need_every_part():
    with pytest.raises(BenchError, match="iref_ctrl_imag"):
        transfers(LOG.replace("RESULT iref_ctrl_imag", "RESULT iref_ctrl_img"))


# Settled pairs


class Setting:
    vdd = 1.2
    core_extracted = True
    held = {0: (960.0, 1.6e-15), 1: (1690.0, 1.8e-15)}
    lines = {"tailg": 0.54, "vb_var": 0.8}

    def deck(self, title, body):
        return body


def held_levels(deck):
    supply = float(re.search(r"^VDD vdd 0 (\S+)$", deck, re.M)[1])
    sources = dict(re.findall(r"^VHOLD\d+ (hold\d+) 0 (\S+)$", deck, re.M))
    nodes = dict(re.findall(r"^RHOLD\d+ (hold\d+) (\S+) 1$", deck, re.M))
    levels = {nodes[hold]: float(volts) for hold, volts in sources.items()}
    return supply, levels["xana.tailg"], levels["xana.vb_var"]


def test_each_pair_steps_its_own_input():
    decks = dict(pair_decks(Setting(), 0.54, 0.80))
    found = {name.rsplit("_", 2)[0]: held_levels(deck) for name, deck in decks.items()}
    assert found["supply_down"] == pytest.approx((1.2 - STEP, 0.54, 0.80))
    assert found["supply_up"] == pytest.approx((1.2 + STEP, 0.54, 0.80))
    assert found["tail_up"] == pytest.approx((1.2, 0.54 + STEP, 0.80))
    assert found["bias_down"] == pytest.approx((1.2, 0.54, 0.80 - STEP))
    assert re.search(r"^Ven_a en_a_source 0 1.22$", decks["supply_up_3_055"], re.M)


# Report

PIN = {
    "band_code": 3,
    "f_out_ghz": 21.6244,
    "tail_op_v": 0.543086,
    "vb_var_op_v": 0.796508,
    "h_vdd_tail_mv_per_v": 4.56423,
    "h_vdd_tail_deg": -3.02711,
    "h_vdd_ctrl_mv_per_v": 904.959,
    "h_vdd_ctrl_deg": 0.753061,
    "h_iref_tail_mv_per_unit": 0.64059,
    "h_iref_tail_deg": -92.7072,
    "h_iref_ctrl_mv_per_unit": 0.0910768,
    "h_iref_ctrl_deg": 124.963,
    "k_tail_mhz_per_v": -3836.86,
    "k_ctrl_mhz_per_v": -1223.46,
    "k_direct_mhz_per_v": -52.4564,
    "k_vdd_mhz_per_v": 1177.11,
    "k_vdd_deg": -179.337,
    "k_iref_mhz_per_unit": 2.37063,
    "k_iref_deg": 85.6468,
    "cpu_s": 57.35,
}
COMMAND = (
    "signoff sim targets/pin_pushing.toml phasenoise pin_pushing "
    "--corner tt,slow_cold,slow_hot,fast_hot -j 1 --out build/pin_pushing/signoff"
)


def write_runs(folder, totals=None, crashed=None, command=COMMAND):
    """A runs folder as make pin-pushing leaves it."""
    totals = totals or {}
    spec = folder / "signoff" / "spec"
    summaries = []
    for corner in CORNERS:
        printed = {"pin_pushing": PIN, "phasenoise": {"pn_1mhz_dbc": totals.get(corner, -96.1), "pn_code": 0}}
        for bench, found in printed.items():
            run = spec / bench / corner
            run.mkdir(parents=True)
            (run / "cells.spice").write_text(f"* The cells of bench {bench}\n* vco_core, extracted by the project\n")
            if (bench, corner) == crashed:
                (run / "command.log").write_text(f"{bench} failed: timestep too small\n")
                summaries.append(f"{bench} {corner}: the command of bench {bench} exited with 1: timestep too small")
                continue
            (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in found.items()))
            summaries.append(f"{bench} {corner}: " + ", ".join(f"{name}={value}" for name, value in found.items()))
    (folder / "signoff.txt").write_text("\n".join(summaries) + "\nNot a sign-off.\n")
    (folder / "command.txt").write_text(command + "\n")
    (folder / "commit.txt").write_text("abc1234-dirty\n")
    (folder / "signoff.time").write_text("Command exited with non-zero status 1\n1200.0 2500.0 60.0\n")
    return folder


def table_line(text, heading):
    block = text.split(f"   * - {heading}\n", 1)[1].split("\n   * - ", 1)[0]
    return re.findall(r"^     - (.*)$", block, re.M)


def test_report_of_a_known_run(tmp_path):
    text, missed = build(write_runs(tmp_path), LIMITS)
    assert missed == []
    assert text.startswith(".. Generated by make pin-pushing with python3 -m benches.pin_pushing_report")
    assert COMMAND in text
    assert "commit abc1234 with uncommitted changes" in " ".join(text.split())
    assert "vco_core's extracted netlist" in " ".join(text.split())
    assert table_line(text, "Largest VDD noise (nV/sqrt(Hz))") == ["14.8"] * 4
    assert table_line(text, "Largest IREF noise (ppm/sqrt(Hz))") == ["7.37"] * 4
    assert table_line(text, "Largest IREF noise at 50 uA (pA/sqrt(Hz))") == ["369"] * 4
    assert table_line(text, "K_VDD at 1 MHz (MHz/V)") == ["1177 at -179 deg"] * 4


def test_report_names_a_corner_without_room(tmp_path):
    text, missed = build(write_runs(tmp_path, totals={"slow_hot": -93.5, "fast_hot": -91.0}), LIMITS)
    assert table_line(text, "Largest VDD noise (nV/sqrt(Hz))") == ["14.8", "14.8", "none", "none"]
    assert any(line.startswith("- slow_hot:") and "no noise on VDD or IREF" in line for line in missed)
    assert any(line.startswith("- fast_hot:") and "misses the row of -92" in line for line in missed)


def test_report_marks_a_crashed_bench(tmp_path):
    text, missed = build(write_runs(tmp_path, crashed=("phasenoise", "slow_cold")), LIMITS)
    assert table_line(text, "Largest VDD noise (nV/sqrt(Hz))")[1] == "failed"
    assert table_line(text, "K_VDD at 1 MHz (MHz/V)")[1] == "1177 at -179 deg"
    assert any("slow_cold: bench phasenoise failed" in line for line in missed)


@pytest.mark.parametrize(
    "damage",
    [
        lambda runs: (runs / "commit.txt").unlink(),
        lambda runs: (runs / "signoff.time").write_text("garbage\n"),
        lambda runs: (runs / "command.txt").write_text(COMMAND.replace("slow_hot,", "") + "\n"),
        lambda runs: (runs / "signoff/spec/pin_pushing/tt/command.log").write_text("k_vdd_mhz_per_v = fast\n"),
        lambda runs: (runs / "signoff/spec/phasenoise/fast_hot/command.log").write_text("pn_code = 0\n"),
        lambda runs: (runs / "signoff.txt").write_text("Not a sign-off.\n"),
    ],
)
def test_missing_or_garbled_input_fails(tmp_path, damage):
    runs = write_runs(tmp_path)
    damage(runs)
    with pytest.raises(ReportError):
        build(runs, LIMITS)
