import re
from pathlib import Path

import pytest
import tomllib

from benches.even_mode_q_report import ReportError, build

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/bitchirp.limits.toml"
CORNER = "slow_hot"
TOP = "* cores on the shared transformer\nXX TPA TNA CTA TPB TNB CTB xfmr{}\nXTA CTA VDD trap\n"
XFMR = ".subckt xfmr TPA TNA CTA TPB TNB CTB\n+ lhalf=0.258n khalf=0.6 kcoil=0.5 q=15 fq=12e9 cwind=5f\n.ends xfmr\n"

PRINTED = {
    "main": {
        "f_out_ghz": 24.15,
        "p_out_dbm": -15.42,
        "h1_rej_db": 63.7,
        "p_supply_mw": 11.8,
        "band_code": 4,
        "tap_2f_a_mv": 61.0,
        "tap_2f_b_mv": 60.5,
        "cm_peak_low_ghz": 23.1,
        "core_vmax_v": 1.41,
        "cpu_s": 200.0,
    },
    "phasenoise": {
        "pn_1mhz_dbc": -95.5,
        "noise_factor": 6.9,
        "loaded_q": 19.3,
        "tank_ohm": 1935.0,
        "amplitude_v": 1.52,
        "f0_ghz": 12.07,
        "pair_leaf_flicker_corner_mhz": 12.3,
    },
    "margin": {"ratio_a": 2.40, "ratio_b": 2.41, "ratio_both": 4.66, "ratio_a_015": 2.5, "cpu_s": 90.0},
}

RAISED = {
    "main": {"f_out_ghz": 24.13, "p_out_dbm": -17.10, "h1_rej_db": 60.2, "core_vmax_v": 1.32},
    "phasenoise": {"pn_1mhz_dbc": -93.0, "loaded_q": 14.1, "tank_ohm": 1420.0, "amplitude_v": 1.31},
    "margin": {"ratio_a": 2.05, "ratio_b": 2.06, "ratio_both": 3.90},
}

# rows that signoff judges at slow_hot under --samples 0
ROWS = {
    "main_every_corner": "main.f_out_ghz",
    "output_power": "main.p_out_dbm",
    "fundamental_rejection": "main.h1_rej_db",
    "phase_noise": "phasenoise.pn_1mhz_dbc",
}


def about(name):
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows[name].get("about", name).replace("|", r"\|")


def figures(variant, changes=None):
    printed = {bench: dict(values) for bench, values in PRINTED.items()}
    if variant == "raised":
        for bench, values in RAISED.items():
            printed[bench].update(values)
    for bench, values in (changes or {}).items():
        printed[bench].update(values)
    return printed


def write_run(folder, variant, printed, missed=(), crashed=None, dropped=(), wall=600.0):
    """One run folder as make even-mode-q leaves it."""
    spec = folder / "signoff" / "spec"
    spec.mkdir(parents=True)
    summaries, values = [], ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    for bench, found in printed.items():
        found = {name: value for name, value in found.items() if f"{bench}.{name}" not in dropped}
        log = spec / bench / CORNER / "command.log"
        log.parent.mkdir(parents=True)
        (log.parent / "cells.spice").write_text(
            f"* The cells of bench {bench}\n* vco_core, extracted by the project\n* vco_core\n* buffer\n"
        )
        if bench == crashed:
            log.write_text(f"{bench} failed: timestep too small\n")
            fault = f"the command of bench {bench} exited with 1: {bench} failed: timestep too small"
            summaries.append(f"{bench} {CORNER}: {fault}")
        else:
            log.write_text("".join(f"{name} = {value}\n" for name, value in found.items()))
            summaries.append(f"{bench} {CORNER}: " + ", ".join(f"{name}={value}" for name, value in found.items()))
        for row, figure in ROWS.items():
            if figure.split(".")[0] != bench:
                continue
            if bench == crashed:
                table.append(f"| {about(row)} | at most 1 |  |  |  |  |  | not measured |")
                continue
            value = found[figure.split(".")[1]]
            values.append(f"{row},{CORNER},{value},,schematic")
            status = "missed" if figure in missed else "met"
            found_at = f"{value} |  | {CORNER} | {value} | {value}"
            table.append(f"| {about(row)} | at most 1 | {found_at} | {status} on the schematic |")
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    (spec / "table.md").write_text("\n".join(table) + "\n")
    (folder / "signoff.txt").write_text("\n".join(summaries) + "\nNot a sign-off.\n")
    sim = "signoff sim signoff/bitchirp.toml main phasenoise margin"
    sim += f" --corner {CORNER} --samples 0 -j 1 --out ../signoff"
    (folder / "command.txt").write_text(f"cd build/even_mode_q/{variant}/project && {sim}\n")
    (folder / "signoff.time").write_text(f"Command exited with non-zero status 1\n{wall} 1100.0 40.0\n")

    project = folder / "project" / "spice"
    project.mkdir(parents=True)
    (project / "xfmr.spice").write_text(XFMR)
    (project / "bitchirp.spice").write_text(TOP.format(" q=10" if variant == "raised" else ""))


def write_runs(runs, default=None, raised=None, walls=(600.0, 900.0)):
    runs.mkdir()
    (runs / "commit.txt").write_text("abc1234-dirty\n")
    for (variant, options), wall in zip((("default", default or {}), ("raised", raised or {})), walls):
        options = dict(options)
        printed = figures(variant, options.pop("changes", None))
        write_run(runs / variant, variant, printed, wall=wall, **options)
    return runs


def table_line(text, heading):
    """The cells of one line of the results table."""
    table = text.split("\nResults\n-------\n", 1)[1].split("\nMisses\n", 1)[0]
    block = table.split(f"   * - {heading}\n", 1)[1].split("\n   * - ", 1)[0]
    return re.findall(r"^     - (.*)$", block, re.M)


def test_known_input(tmp_path):
    text, missed = build(write_runs(tmp_path / "runs"), LIMITS)
    assert text.startswith(".. Generated by make even-mode-q with python3 -m benches.even_mode_q_report")
    assert missed == []
    prose = " ".join(text.split())
    assert "Q 15 at 12 GHz on its own, 0.83 nH in series with 4.15 ohm" in prose
    assert "effective Q in operation is 22.5" in prose
    assert "series resistance to 6.22 ohm (its own Q 10)" in prose
    assert "vco_core's extracted netlist" in prose
    assert "ss MOS, resistors, MIM and HBT at wcs, 1.08 V and 105 C" in prose
    assert "commit abc1234 with uncommitted changes" in prose
    assert "     - Even-mode Q 22.5\n     - Even-mode Q 15\n" in text

    assert table_line(text, "Output power (dBm)") == [
        "at least -18 dBm, row output_power",
        "-15.42 (met)",
        "-17.10 (met)",
        "-1.68",
    ]
    assert table_line(text, "Phase noise at 1 MHz (dBc/Hz)") == [
        "at most -92 dBc/Hz, row phase_noise",
        "-95.5 (met)",
        "-93.0 (met)",
        "+2.5",
    ]
    assert table_line(text, "Margin, both cores") == [
        "at least 2, row margin_both over 40 samples, nominal device judged here",
        "4.66 (met)",
        "3.90 (met)",
        "-0.76",
    ]
    assert table_line(text, "Loaded Q, tails off") == ["none", "19.3", "14.1", "-5.2"]
    assert table_line(text, "Supply power (mW)")[0] == "none at slow_hot (row supply_power at tt)"
    assert table_line(text, "Largest core terminal voltage (V)")[0].startswith("at most 1.5 V, bitchirp architecture")
    assert "Every figure meets its limit in both runs." in text
    assert "   cd build/even_mode_q/VARIANT/project && signoff sim signoff/bitchirp.toml main phasenoise" in text


@pytest.mark.parametrize("walls", [(600.0, 900.0), (900.0, 600.0)], ids=["raised longer", "default longer"])
def test_run_time_takes_the_longer_wall(tmp_path, walls):
    text, _ = build(write_runs(tmp_path / "runs", walls=walls), LIMITS)
    run = text.split("\nRun\n---\n", 1)[1]
    # side by side: the longer of 10 and 15 min; CPU (1140 s each) adds up
    assert "   * - Both\n     - 15.0\n     - 38.0\n" in run


def test_misses_and_failures_are_listed(tmp_path):
    raised = {
        "changes": {"main": {"p_out_dbm": -18.5, "core_vmax_v": 1.55}, "margin": {"ratio_a": 1.99, "ratio_b": 2.0}},
        "missed": {"main.p_out_dbm"},
        "crashed": "phasenoise",
    }
    default = {"dropped": {"phasenoise.loaded_q"}}
    text, missed = build(write_runs(tmp_path / "runs", default, raised), LIMITS)

    assert table_line(text, "Output power (dBm)")[1:] == ["-15.42 (met)", "-18.50 (missed)", "-3.08"]
    assert table_line(text, "Margin, core A alone")[1:] == ["2.40 (met)", "1.99 (missed)", "-0.41"]
    assert table_line(text, "Margin, core B alone")[1:] == ["2.41 (met)", "2.00 (met)", "-0.41"]
    assert table_line(text, "Largest core terminal voltage (V)")[1:] == ["1.410 (met)", "1.550 (missed)", "+0.140"]
    assert table_line(text, "Phase noise at 1 MHz (dBc/Hz)")[1:] == ["-95.5 (met)", "failed", ""]
    assert table_line(text, "Loaded Q, tails off")[1:] == ["failed", "failed", ""]

    listed = "\n".join(missed)
    assert "- loss raised: Output power (dBm) reads -18.50 (missed)." in listed
    assert "- loss raised: Margin, core A alone reads 1.99 (missed)." in listed
    assert "- loss raised: Largest core terminal voltage (V) reads 1.550 (missed)." in listed
    assert "- loss raised: bench phasenoise failed, so its figures read failed. signoff says: the command" in listed
    assert "timestep too small" in listed
    assert "- as designed: Loaded Q, tails off failed, bench phasenoise printed no loaded_q." in listed
    assert "core B alone" not in listed
    assert "Phase noise" not in listed
    assert "- as designed: Output power" not in listed
    assert "Misses\n------\n\n" + missed[0] in text
    assert "Every figure meets" not in text


def damage_top(run):
    (run / "project/spice/bitchirp.spice").write_text(TOP.format(""))


@pytest.mark.parametrize(
    "damage",
    [
        lambda runs: (runs / "raised/signoff/spec/values.csv").unlink(),
        lambda runs: (runs / "default/signoff.txt").unlink(),
        lambda runs: (runs / "raised/signoff.txt").write_text("Not a sign-off.\n"),
        lambda runs: (runs / "default/signoff/spec/table.md").write_text("nothing to see\n"),
        lambda runs: (runs / "default/signoff/spec/margin" / CORNER / "command.log").write_text("ratio_a = 2..4\n"),
        lambda runs: (runs / "default/signoff/spec/main" / CORNER / "command.log").unlink(),
        lambda runs: (runs / "raised/signoff.time").write_text("soon\n"),
        lambda runs: (runs / "raised/command.txt").unlink(),
        lambda runs: (runs / "raised/command.txt").write_text("signoff sim signoff/bitchirp.toml main --corner tt\n"),
        lambda runs: damage_top(runs / "raised"),
        lambda runs: (runs / "default/project/spice/xfmr.spice").write_text(".subckt xfmr A B lhalf=0.258n\n.ends\n"),
        lambda runs: (runs / "default/project/spice/bitchirp.spice").write_text("* no transformer\n"),
        lambda runs: (runs / "raised/project/spice/bitchirp.spice").write_text(TOP.format(" q=ten")),
        lambda runs: (runs / "commit.txt").write_text(""),
    ],
    ids=[
        "no values",
        "no run output",
        "no bench summary",
        "no table",
        "figure no number",
        "no bench log",
        "time garbled",
        "no command",
        "wrong corner",
        "patch not applied",
        "no winding Q",
        "no transformer",
        "Q no number",
        "no commit",
    ],
)
def test_missing_or_garbled_input_fails(tmp_path, damage):
    runs = write_runs(tmp_path / "runs")
    damage(runs)
    with pytest.raises(ReportError):
        build(runs, LIMITS)


def test_signoff_verdict_missing_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    table = runs / "raised/signoff/spec/table.md"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if "Leeson" not in line) + "\n")
    with pytest.raises(ReportError, match="no verdict on phasenoise.pn_1mhz_dbc"):
        build(runs, LIMITS)
