"""Tests of the settling, start-up and collector-emitter figures."""

import numpy as np
import pytest

from plevo_meas.settle import (
    check_transimpedance,
    settling_error,
    startup,
    toggle,
    value_at,
    vce_max,
)
from plevo_meas.wrdata import MeasurementError


def test_value_at_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    assert value_at(time, np.array([0.0, 10.0, 30.0]), 1.5) == pytest.approx(20.0)


def test_value_at_outside_run_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasurementError, match="outside"):
        value_at(time, time, 1.5)


def test_settling_error_is_a_magnitude():
    assert settling_error(0.19, 0.2) == pytest.approx(5.0)
    assert settling_error(0.21, 0.2) == pytest.approx(5.0)
    assert settling_error(-0.19, -0.2) == pytest.approx(5.0)


def test_settling_error_of_zero_final_fails():
    with pytest.raises(MeasurementError, match="zero"):
        settling_error(0.1, 0.0)


def test_transimpedance_check():
    assert check_transimpedance(0.2, 4e-6, 50e3, "high") == 0.2
    with pytest.raises(MeasurementError, match="high"):
        check_transimpedance(0.4, 4e-6, 50e3, "high")
    with pytest.raises(MeasurementError):
        check_transimpedance(0.1, 4e-6, 50e3, "high")
    with pytest.raises(MeasurementError):
        check_transimpedance(-0.2, 4e-6, 50e3, "high")
    with pytest.raises(MeasurementError):
        check_transimpedance(0.2, 4e-6, 5e3, "low")


def test_vce_max_takes_either_collector():
    tail = np.array([0.4, 0.4, 0.4])
    first = np.array([1.0, 1.6, 1.0])
    second = np.array([1.0, 1.2, 1.3])
    assert vce_max(first, second, tail) == pytest.approx(1.2)
    assert vce_max(second, first, tail) == pytest.approx(1.2)


def toggle_file(folder, scale=1.0):
    """Toggled output settling exponentially (tau 1 us) to each reference, with known errors at 15 and 25 us."""
    time = np.linspace(0, 26e-6, 2601)
    high = np.full_like(time, 0.2 * scale)
    low = np.full_like(time, 0.02 * scale)
    toggled = np.where(time < 10e-6, 0.02, 0.2 - 0.18 * np.exp(-(time - 10e-6) / 1e-6))
    toggled = np.where(time < 20e-6, toggled, 0.02 + 0.18 * np.exp(-(time - 20e-6) / 1e-6))
    tail = np.full_like(time, 0.45)
    first = np.where(time < 12e-6, 1.0, 1.1)
    second = np.where(time < 22e-6, 1.0, 1.3)
    np.savetxt(folder / "toggle.txt", np.column_stack([time, toggled, high, low, first, second, tail]))


def test_toggle_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    toggle_file(tmp_path)
    toggle(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["err_up"]) == pytest.approx(0.18 * np.exp(-5) / 0.2 * 100, rel=1e-3)
    assert float(printed["err_down"]) == pytest.approx(0.18 * np.exp(-5) / 0.02 * 100, rel=1e-3)
    assert float(printed["vce_max"]) == pytest.approx(0.85)


def test_toggle_with_wrong_reference_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    toggle_file(tmp_path, scale=-1.0)
    with pytest.raises(MeasurementError, match="reference"):
        toggle(tmp_path)


def test_toggle_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    with pytest.raises(MeasurementError, match="no such file"):
        toggle(tmp_path)


def startup_files(folder, stuck_channel=None):
    time = np.linspace(0, 61e-6, 611)
    outputs = [time]
    for index, differential in enumerate([0.2, 0.02, 0.2, 0.02, 0.2, 0.02]):
        common = np.full_like(time, 1.1)
        if index == stuck_channel:
            common = np.zeros_like(time)
            differential = 0.0
        outputs += [common + differential / 2, common - differential / 2]
    np.savetxt(folder / "startup_outputs.txt", np.column_stack(outputs))
    collectors = [time]
    for index in range(4):
        collectors += [np.full_like(time, 1.0 + 0.1 * index), np.full_like(time, 0.9), np.full_like(time, 0.4)]
    np.savetxt(folder / "startup_collectors.txt", np.column_stack(collectors))


def test_startup_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    monkeypatch.setenv("SIGNOFF_VCMREF", "1.1")
    startup_files(tmp_path)
    startup(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["vod_err"]) == pytest.approx(0.0, abs=1e-9)
    assert float(printed["vocm_err"]) == pytest.approx(0.0, abs=1e-6)
    assert float(printed["vce_max"]) == pytest.approx(0.9)


def test_stuck_channel_shows(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    monkeypatch.setenv("SIGNOFF_VCMREF", "1.1")
    startup_files(tmp_path, stuck_channel=2)
    startup(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["vod_err"]) == pytest.approx(100.0)
    assert float(printed["vocm_err"]) == pytest.approx(1100.0)


def test_stuck_reference_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    monkeypatch.setenv("SIGNOFF_VCMREF", "1.1")
    startup_files(tmp_path, stuck_channel=4)
    with pytest.raises(MeasurementError, match="high-range reference"):
        startup(tmp_path)
