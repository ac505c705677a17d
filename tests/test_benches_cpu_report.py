import pytest

from benches.cpu_report import main, summary, table


def write(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def rows_by_line(rows):
    return {row[0]: row for row in rows}


def test_minutes_by_line_and_the_rest_of_the_total(tmp_path):
    record = write(
        tmp_path / "cpu.txt",
        [
            "selftest tt sample=0 1800",
            "selftest slow_hot sample=0 1500",
            "seq_flow tt sample=0 120",
            "seq_bench tt sample=0 60",
            "core_margin slow_hot sample=0 90",
        ],
    )
    rows = rows_by_line(table(*summary(record), total_minutes=100.0, wall_minutes=31.0))
    assert rows["selftest"][1:4] == (2, pytest.approx(55.0), 55)
    assert rows["selftest"][4] == ""
    assert rows["seq_flow and seq_bench"][2] == pytest.approx(3.0)
    # core_margin is not a line of its own, so it stays in the rest
    assert rows["faults, builds, extraction, tests"][2] == pytest.approx(100.0 - 55.0 - 3.0)
    assert rows["total"][2] == pytest.approx(100.0)
    assert rows["calibration"][4] == "not built yet"
    assert rows["wall time (budget on 8 cores)"][4] == "over"


def test_an_overrun_is_flagged(tmp_path):
    record = write(tmp_path / "cpu.txt", ["main tt sample=0 1021", "main slow_hot sample=0 1"])
    rows = rows_by_line(table(*summary(record)))
    assert rows["main"][2] == pytest.approx(17.0333, abs=1e-3)
    assert rows["main"][4] == "over"


@pytest.mark.parametrize("line", ["main tt 12.5", "main tt sample=0 twelve"])
def test_a_garbled_record_fails(tmp_path, line):
    record = write(tmp_path / "cpu.txt", [line])
    with pytest.raises(ValueError):
        summary(record)


def test_a_missing_or_empty_record_fails(tmp_path):
    assert main([str(tmp_path / "missing.txt")]) == 1
    assert main([str(write(tmp_path / "empty.txt", []))]) == 1
