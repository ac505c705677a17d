from pathlib import Path

import pytest
import tomllib

from benches.crossed_report import ReportError, build

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/bitchirp.limits.toml"
CORNER = "slow_cold_bcs"

# figures as the benches print them
PRINTED = {
    "tuning": {"f_bottom_ghz": 23.71, "f_top_ghz": 24.52, "band_code": 3, "kvco_ghz_per_v": 1.3},
    "margin": {"ratio_a": 2.61, "ratio_b": 2.63, "ratio_both": 4.95},
    "startup": {
        "t80_a_ns": 2.04,
        "tail_current_5ns_pct_a": 98.4,
        "t80_b_ns": 2.05,
        "tail_current_5ns_pct_b": 98.4,
        "t80_both_ns": 1.68,
        "tail_current_5ns_pct_both": 97.1,
        "mode_phase_deg": 0.0006,
    },
    "main": {
        "f_out_ghz": 24.1,
        "p_out_dbm": -12.5,
        "h1_rej_db": 55.0,
        "p_supply_mw": 12.0,
        "band_code": 3,
        "tap_2f_a_mv": 61.0,
        "tap_2f_b_mv": 60.5,
        "core_vmax_v": 1.45,
    },
}

# rows that signoff judges, and their figures
ROWS = {
    "main_typical": "main.f_out_ghz",
    "main_every_corner": "main.f_out_ghz",
    "output_power": "main.p_out_dbm",
    "fundamental_rejection": "main.h1_rej_db",
    "tuning_bottom": "tuning.f_bottom_ghz",
    "tuning_top": "tuning.f_top_ghz",
    "startup_core_a": "startup.t80_a_ns",
    "startup_core_b": "startup.t80_b_ns",
    "startup_both": "startup.t80_both_ns",
    "coupling_mode": "startup.mode_phase_deg",
}


def about(name):
    """The row's label in table.md, read from the locked limits as signoff does."""
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows[name].get("about", name).replace("|", r"\|")


def write_runs(folder, printed=PRINTED, missed=(), crashed=None, unit_log=None, extracted=False):
    """A runs folder as make crossed leaves it, for one crossing."""
    (folder / "commit.txt").write_text("abc1234\n")
    crossing = folder / CORNER
    spec = crossing / "signoff" / "spec"
    spec.mkdir(parents=True)

    summaries, values = [], ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    for bench, figures in printed.items():
        log = spec / bench / CORNER / "command.log"
        log.parent.mkdir(parents=True)
        first = "* vco_core, extracted by Magic\n" if extracted else ""
        (log.parent / "cells.spice").write_text(f"* The cells of bench {bench}\n{first}* vco_core\n* buffer\n")
        if bench == crashed:
            log.write_text(f"{bench} failed: timestep too small\n")
            fault = f"the command of bench {bench} exited with 1: {bench} failed: timestep too small"
            summaries.append(f"{bench} {CORNER}: {fault}")
        else:
            log.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
            summaries.append(f"{bench} {CORNER}: " + ", ".join(f"{name}={value}" for name, value in figures.items()))
        for row, figure in ROWS.items():
            if figure.split(".")[0] != bench:
                continue
            if bench == crashed:
                table.append(f"| {about(row)} | at most 1 |  |  |  |  |  | not measured |")
                continue
            value = figures[figure.split(".")[1]]
            values.append(f"{row},{CORNER},{value},,schematic")
            status = "missed" if figure in missed else "met"
            found = f"{value} |  | {CORNER} | {value} | {value}"
            table.append(f"| {about(row)} | at most 1 | {found} | {status} on the schematic |")
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    (spec / "table.md").write_text("\n".join(table) + "\n")
    (crossing / "signoff.txt").write_text("\n".join(summaries) + "\nNot a sign-off.\n")
    sim = f"signoff sim targets/crossed.toml tuning margin startup main --corner {CORNER} --samples 0 -j 1"
    (crossing / "command.txt").write_text(f"{sim} --out build/crossed/{CORNER}/signoff\n")
    (crossing / "signoff.time").write_text("Command exited with non-zero status 1\n600.0 1100.0 20.0\n")

    units = crossing / "units"
    units.mkdir()
    for deck in ("peakdet_unit", "comparator_unit"):
        (units / f"{deck}.log").write_text(unit_log or "step_mv = 1.5e+02\nfailures = 0.000000e+00\n")
        (units / f"{deck}.time").write_text("150.0 148.0 2.0\n")
    return crossing


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "crossed.toml"
    path.write_text(
        'include = "signoff/bitchirp.toml"\n\n[[corner]]\n'
        f'name = "{CORNER}"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\nres = "bcs"\ncap = "bcs"\nhbt = "bcs"\n'
    )
    return path


def results_row(text):
    table = text.split("\nResults\n-------\n", 1)[1]
    return table.split(f"   * - {CORNER}\n", 1)[1].split("\n\n", 1)[0]


def make(tmp_path, config):
    return build(tmp_path / "runs", config, LIMITS)


def test_known_input(tmp_path, config):
    (tmp_path / "runs").mkdir()
    write_runs(tmp_path / "runs")
    text = make(tmp_path, config)
    assert text.startswith(".. Generated by make crossed with python3 -m benches.crossed_report")
    assert "schematic netlists" in text
    row = results_row(text)
    assert "3 / 3" in row
    assert "23.710 (met)" in row
    assert "2.61 / 2.63 / 4.95 (met)" in row
    assert "98.4 / 98.4 / 97.1 (met)" in row
    assert "0 / 0 (met)" in row
    assert "1.450 (met)" in row
    assert "61.0 / 60.5\n" in row + "\n"
    assert "Every figure meets its bound at every crossing." in text
    assert "abc1234" in text
    assert "   signoff sim targets/crossed.toml tuning margin startup main --corner CROSSING" in text
    # signoff 10 min, units 2.5 min side by side; CPU 18.67 + 5 min
    assert "     - 12.5\n     - 23.7" in text


@pytest.mark.parametrize(
    "damage",
    [
        lambda crossing: (crossing / "signoff/spec/values.csv").unlink(),
        lambda crossing: (crossing / "units/comparator_unit.log").unlink(),
        lambda crossing: (crossing / "signoff/spec/margin" / CORNER / "command.log").unlink(),
        lambda crossing: (crossing / "signoff.txt").write_text("Not a sign-off.\n"),
        lambda crossing: (crossing / "signoff/spec/values.csv").write_text(
            f"row,where,value,unit,netlist\noutput_power,{CORNER},abc,dBm,schematic\n"
        ),
        lambda crossing: (crossing / "signoff/spec/table.md").write_text("nothing to see\n"),
        lambda crossing: (crossing / "signoff/spec/margin" / CORNER / "command.log").write_text("ratio_a = 2..6\n"),
        lambda crossing: (crossing / "signoff/spec/margin" / CORNER / "command.log").write_text("ratio_a = 2.6\n"),
        lambda crossing: (crossing / "signoff.time").write_text("soon\n"),
        lambda crossing: (crossing / "command.txt").unlink(),
    ],
    ids=[
        "no values",
        "no unit log",
        "no bench log",
        "no run summary",
        "value no number",
        "no table",
        "figure no number",
        "figure missing",
        "time garbled",
        "no command",
    ],
)
def test_missing_or_garbled_input_fails(tmp_path, config, damage):
    (tmp_path / "runs").mkdir()
    damage(write_runs(tmp_path / "runs"))
    with pytest.raises(ReportError):
        make(tmp_path, config)


def test_misses_are_reported(tmp_path, config):
    (tmp_path / "runs").mkdir()
    printed = {bench: dict(figures) for bench, figures in PRINTED.items()}
    printed["main"]["p_out_dbm"] = -19.2
    printed["margin"]["ratio_b"] = 1.8
    printed["main"]["core_vmax_v"] = 1.55
    unit_log = "Error: no such vector failures\n"
    write_runs(tmp_path / "runs", printed, missed={"main.p_out_dbm"}, crashed="startup", unit_log=unit_log)
    text = make(tmp_path, config)
    row = results_row(text)
    assert "-19.20 (missed)" in row
    assert "2.61 / 1.80 / 4.95 (missed)" in row
    assert "1.550 (missed)" in row
    assert "crashed / crashed / crashed (missed)" in row
    assert "crashed / crashed (missed)" in row
    assert "55.0 (met)" in row
    misses = text.split("Misses\n------\n", 1)[1].split("\nRun\n", 1)[0]
    assert "Power (dBm) reads -19.20 (missed)" in misses
    assert "startup failed: timestep too small" in misses
    assert "peakdet_unit crashed, Error: no such vector failures." in misses
    assert "t80" not in misses
    assert "Every figure meets" not in text


def test_extracted_cell_is_named(tmp_path, config):
    (tmp_path / "runs").mkdir()
    write_runs(tmp_path / "runs", extracted=True)
    text = make(tmp_path, config)
    assert "     - vco_core extracted, the rest schematic\n" in text
    assert "schematic netlists" not in text
