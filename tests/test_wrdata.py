"""Tests of the wrdata reader."""

import numpy as np
import pytest

from plevo_meas.wrdata import MeasurementError, corner_parameter, read_columns, read_complex


def write(path, text):
    path.write_text(text)
    return path


def test_reads_scale_and_values(tmp_path):
    path = write(tmp_path / "data.txt", " 0 1 2\n 1 3 4\n 2 5 6\n")
    scale, first, second = read_columns(path, 2)
    assert np.array_equal(scale, [0, 1, 2])
    assert np.array_equal(first, [1, 3, 5])
    assert np.array_equal(second, [2, 4, 6])


def test_reads_complex_pairs(tmp_path):
    path = write(tmp_path / "ac.txt", " 1e3 1 -2 3 4\n 2e3 5 6 7 -8\n")
    frequency, first, second = read_complex(path, 2)
    assert np.array_equal(frequency, [1e3, 2e3])
    assert np.array_equal(first, [1 - 2j, 5 + 6j])
    assert np.array_equal(second, [3 + 4j, 7 - 8j])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_columns(tmp_path / "absent.txt", 1)


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "data.txt", " 0 1\n 1 oops\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_columns(path, 1)


def test_wrong_column_count_fails(tmp_path):
    path = write(tmp_path / "data.txt", " 0 1 2\n 1 3 4\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_columns(path, 1)


def test_not_a_number_fails(tmp_path):
    path = write(tmp_path / "data.txt", " 0 1\n 1 nan\n")
    with pytest.raises(MeasurementError, match="finite"):
        read_columns(path, 1)


def test_empty_file_fails(tmp_path):
    path = write(tmp_path / "data.txt", "")
    with pytest.raises(MeasurementError):
        read_columns(path, 1)


def test_corner_parameter(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-06")
    assert corner_parameter("idc") == 4e-6
    monkeypatch.setenv("SIGNOFF_IDC", "four")
    with pytest.raises(MeasurementError, match="not a number"):
        corner_parameter("idc")
    monkeypatch.delenv("SIGNOFF_IDC")
    with pytest.raises(MeasurementError, match="not set"):
        corner_parameter("idc")
