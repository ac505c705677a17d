import subprocess

import numpy as np
import pytest

from measure import MeasureError, check_waveform, mean_frequency, read_wrdata, resample_uniform
from measure.waveform import vertex


def write(path, rows, header=None):
    lines = [] if header is None else [" ".join(header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def paired(time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    return np.column_stack(columns)


@pytest.fixture
def time():
    return np.linspace(0, 1e-9, 11)


# Good files

def test_paired_columns(tmp_path, time):
    path = write(tmp_path / "w.txt", paired(time, 2 * time, -time))
    record = read_wrdata(path, names=["v(a)", "v(b)"])
    assert record.names == ("v(a)", "v(b)")
    np.testing.assert_allclose(record.time, time)
    np.testing.assert_allclose(record["v(a)"], 2 * time)
    np.testing.assert_allclose(record["v(b)"], -time)
    np.testing.assert_allclose(record[1], -time)


def test_default_names(tmp_path, time):
    record = read_wrdata(write(tmp_path / "w.txt", paired(time, time, time)))
    assert record.names == ("v1", "v2")


def test_header_gives_names(tmp_path, time):
    path = write(tmp_path / "w.txt", paired(time, time, 3 * time), ["time", "v(a)", "time", "v(b)"])
    record = read_wrdata(path)
    assert record.names == ("v(a)", "v(b)")
    np.testing.assert_allclose(record["v(b)"], 3 * time)


def test_single_scale(tmp_path, time):
    rows = np.column_stack([time, time, 2 * time, 3 * time])
    path = write(tmp_path / "w.txt", rows, ["time", "a", "b", "c"])
    record = read_wrdata(path, single_scale=True)
    assert record.names == ("a", "b", "c")
    np.testing.assert_allclose(record["c"], 3 * time)


def test_ngspice_output(tmp_path):
    deck = tmp_path / "tone.cir"
    deck.write_text(
        "wrdata reader check\n"
        "v1 a 0 sin(0 0.5 12g)\n"
        "r1 a 0 1k\n"
        ".control\n"
        "set numdgt=12\n"
        "tran 1p 2n 0 1p\n"
        f"wrdata {tmp_path / 'tone.txt'} v(a)\n"
        ".endc\n"
        ".end\n"
    )
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)
    record = read_wrdata(tmp_path / "tone.txt", names=["a"])
    assert mean_frequency(record.time, record["a"]) == pytest.approx(12e9, rel=1e-4)


# Bad files

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    (tmp_path / "w.txt").write_text("\n  \n")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(tmp_path / "w.txt")


def test_non_numeric(tmp_path, time):
    path = write(tmp_path / "w.txt", paired(time, time))
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match=":5: not a number"):
        read_wrdata(path)


def test_ragged(tmp_path, time):
    path = write(tmp_path / "w.txt", paired(time, time))
    lines = path.read_text().splitlines()
    lines[3] = lines[3].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match=":4: 1 columns"):
        read_wrdata(path)


@pytest.mark.parametrize("kind", ["swapped", "repeated"])
def test_time_not_increasing(tmp_path, time, kind):
    time = time.copy()
    if kind == "swapped":
        time[[4, 5]] = time[[5, 4]]
    else:
        time[5] = time[4]
    path = write(tmp_path / "w.txt", paired(time, time))
    with pytest.raises(MeasureError, match=":6: time does not increase"):
        read_wrdata(path)


@pytest.mark.parametrize("word", ["nan", "-nan", "inf"])
def test_non_finite(tmp_path, time, word):
    path = write(tmp_path / "w.txt", paired(time, time))
    lines = path.read_text().splitlines()
    tokens = lines[6].split()
    tokens[1] = word
    lines[6] = " ".join(tokens)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="non-finite"):
        read_wrdata(path)


def test_time_columns_disagree(tmp_path, time):
    rows = paired(time, time, time)
    rows[5, 2] *= 1.01
    with pytest.raises(MeasureError, match="differs"):
        read_wrdata(write(tmp_path / "w.txt", rows))


def test_odd_column_count(tmp_path, time):
    rows = np.column_stack([time, time, time])
    with pytest.raises(MeasureError, match="pairs"):
        read_wrdata(write(tmp_path / "w.txt", rows))


def test_wrong_name_count(tmp_path, time):
    path = write(tmp_path / "w.txt", paired(time, time))
    with pytest.raises(MeasureError, match="names"):
        read_wrdata(path, names=["a", "b"])


def test_unknown_name(tmp_path, time):
    record = read_wrdata(write(tmp_path / "w.txt", paired(time, time)), names=["a"])
    with pytest.raises(MeasureError, match="no vector"):
        record["b"]


def test_single_line(tmp_path):
    path = write(tmp_path / "w.txt", [[0.0, 1.0]])
    with pytest.raises(MeasureError, match="fewer than two"):
        read_wrdata(path)


# In-memory waveforms

def test_resample_uniform():
    time = np.array([0.0, 0.1, 0.5, 0.6, 1.0])
    grid, value = resample_uniform(time, 3 * time + 1, 0.0, 1.0, 4)
    np.testing.assert_allclose(grid, [0, 0.25, 0.5, 0.75])
    np.testing.assert_allclose(value, 3 * grid + 1)
    with pytest.raises(MeasureError):
        resample_uniform(time, time, 0.0, 2.0, 4)
    with pytest.raises(MeasureError):
        resample_uniform(time, time, 0.0, 1.0, 0)
    with pytest.raises(MeasureError):
        resample_uniform(time[::-1], time, 0.0, 1.0, 4)


@pytest.mark.parametrize(
    "time, value",
    [
        ([0, 1, 2], [0, 1, 2]),
        ([0, 1, 2, 3], [0, 1, 2]),
        ([0, 1, 1, 3], [0, 1, 2, 3]),
        ([0, 1, 2, 3], [0, np.nan, 2, 3]),
        ([0, 1, 2, 3], ["a", "b", "c", "d"]),
        (np.zeros((2, 4)), np.zeros((2, 4))),
    ],
)
def test_check_waveform_rejects(time, value):
    with pytest.raises(MeasureError):
        check_waveform(time, value)


def test_vertex_between_samples():
    # a peak midway between samples 2 ps apart, 0.3 % above both
    time = np.arange(0, 80e-12, 2e-12)
    value = 0.75 * np.cos(2 * np.pi * 12.05e9 * (time - 41e-12))
    index = int(np.argmax(value))
    assert value[index] < 0.75 * (1 - 2e-3)
    assert vertex(time, value, index) == pytest.approx(0.75, rel=5e-5)


@pytest.mark.parametrize("index", [0, 2, 4])
def test_vertex_keeps_a_sample_that_is_no_inner_maximum(index):
    time = np.arange(5) * 1e-12
    value = np.array([0.5, 0.1, 0.3, 0.4, 0.2])
    assert vertex(time, value, index) == value[index]
