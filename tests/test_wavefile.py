import numpy as np
import pytest

from meas import wavefile
from meas.wavefile import DataError
from records import write

CASES = __file__.rsplit("/", 1)[0] + "/cases"


def test_reads_columns_by_node_name(tmp_path):
    path = tmp_path / "wave.txt"
    write(path, {"time": np.array([0.0, 1.0, 2.0]), "v(ain)": np.array([1.0, 2.0, 3.0])})
    wave = wavefile.read(str(path))
    assert list(wave) == ["time", "ain"]
    assert wave["ain"][2] == 3.0


def test_falling_edge_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    clock = np.array([5.0, 5.0, 0.0, 0.0])
    assert wavefile.falling_edges(time, clock) == pytest.approx([1.5])


def test_rising_edge_is_not_taken():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    clock = np.array([0.0, 0.0, 5.0, 5.0])
    assert len(wavefile.falling_edges(time, clock)) == 0


@pytest.mark.parametrize("case", ["garbled.txt", "short_row.txt", "time_back.txt", "empty.txt", "no_time.txt"])
def test_bad_files_fail(case):
    with pytest.raises(DataError):
        wavefile.read(f"{CASES}/{case}")


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        wavefile.read(str(tmp_path / "absent.txt"))


def test_missing_column_fails():
    with pytest.raises(DataError):
        wavefile.need({"time": np.zeros(2)}, "time", "clk")


def test_repeated_time_keeps_the_later_row(tmp_path):
    path = tmp_path / "wave.txt"
    write(path, {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v(ain)": np.array([1.0, 2.0, 5.0, 3.0])})
    wave = wavefile.read(str(path))
    assert list(wave["time"]) == [0.0, 1.0, 2.0]
    assert list(wave["ain"]) == [1.0, 5.0, 3.0]
