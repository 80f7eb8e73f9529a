"""Tests of the settling, start-up and collector-emitter figures."""

import numpy as np
import pytest

from plevo_meas.settle import (
    STARTUP_CHANNELS,
    check_transimpedance,
    iq_isolation,
    iq_toggle,
    iq_wake,
    settling_error,
    settling_time,
    startup,
    toggle,
    value_at,
    vce_max,
    wake,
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


def startup_files(folder, vod_errors, vocm_errors, vces, reference_scale=1.0):
    """Ramped channels that settle to known errors 10 us after their references are valid, then settled references.

    Each ramped channel shows a 50% error and a 0 V common mode until then, so judging it early shows.
    The stalled channel never settles, so judging it at all shows too.
    """
    time = np.linspace(0, 1.045e-3, 4181)
    finals = {"high": 0.2, "low": 0.02}
    outputs = [time]
    collectors = [time]
    for index, (name, channel_range, valid) in enumerate(STARTUP_CHANNELS):
        if valid is None:
            differential = np.zeros_like(time)
            common = np.full_like(time, 0.5)
        else:
            settled = time >= valid + 10e-6
            final = finals[channel_range]
            differential = np.where(settled, final * (1 + vod_errors[index] / 100), 1.5 * final)
            common = np.where(settled, 1.1 + vocm_errors[index] / 1000, 0.0)
        outputs += [common + differential / 2, common - differential / 2]

        # one collector peaks once, 0.4 V above a tail at 0.5 V elsewhere
        tail = np.full_like(time, 0.5)
        peak = np.where(np.abs(time - 30e-6 - 20e-6 * index) < 1e-6, 0.5 + vces[index], 0.9)
        first, second = (peak, np.full_like(time, 0.9)) if index % 2 else (np.full_like(time, 0.9), peak)
        collectors += [first, second, tail]
    for final in (finals["high"] * reference_scale, finals["low"]):
        outputs += [np.full_like(time, 1.1 + final / 2), np.full_like(time, 1.1 - final / 2)]
    np.savetxt(folder / "startup_outputs.txt", np.column_stack(outputs))
    np.savetxt(folder / "startup_collectors.txt", np.column_stack(collectors))


def run_startup(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    monkeypatch.setenv("SIGNOFF_VCMREF", "1.1")
    startup(folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


# unequal, non-zero values a channel, with the stalled channel last
VOD_ERRORS = [0.3, -0.2, 0.5, 0.1, -0.7, 0.4, 0.6, -0.25, 0.35, 0.0]
VOCM_ERRORS = [2.0, -3.0, 1.0, 4.5, -1.5, 3.5, -6.0, 2.5, -2.0, 0.0]
VCES = [0.81, 0.86, 0.95, 1.02, 1.19, 0.9, 1.12, 1.1, 0.97, 1.17]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_startup_takes_the_worst_channel(tmp_path, monkeypatch, capsys, order):
    judged = len(STARTUP_CHANNELS) - 1
    if order == "reversed":
        vod = VOD_ERRORS[judged - 1 :: -1] + [0.0]
        vocm = VOCM_ERRORS[judged - 1 :: -1] + [0.0]
        vce = VCES[judged - 1 :: -1] + [VCES[-1]]
    else:
        vod, vocm, vce = VOD_ERRORS, VOCM_ERRORS, VCES
    startup_files(tmp_path, vod, vocm, vce)
    printed = run_startup(tmp_path, monkeypatch, capsys)
    assert printed["vod_err"] == pytest.approx(0.7, rel=1e-3)
    assert printed["vocm_err"] == pytest.approx(6.0, rel=1e-3)
    assert printed["vce_max"] == pytest.approx(1.19, rel=1e-3)


def test_startup_counts_the_stalled_channel_vce(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path, VOD_ERRORS, VOCM_ERRORS, VCES[:-1] + [1.31])
    printed = run_startup(tmp_path, monkeypatch, capsys)
    assert printed["vce_max"] == pytest.approx(1.31, rel=1e-3)


def test_startup_judges_late_channels_late(tmp_path, monkeypatch, capsys):
    """A slow channel judged at another channel's time would read its 50% pre-settling error."""
    startup_files(tmp_path, VOD_ERRORS, VOCM_ERRORS, VCES)
    printed = run_startup(tmp_path, monkeypatch, capsys)
    assert printed["vod_err"] < 1


def test_startup_against_wrong_reference_fails(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path, VOD_ERRORS, VOCM_ERRORS, VCES, reference_scale=0.1)
    with pytest.raises(MeasurementError, match="high-range reference"):
        run_startup(tmp_path, monkeypatch, capsys)


def test_startup_short_run_fails(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path, VOD_ERRORS, VOCM_ERRORS, VCES)
    table = np.loadtxt(tmp_path / "startup_outputs.txt")
    np.savetxt(tmp_path / "startup_outputs.txt", table[table[:, 0] < 1e-3])
    table = np.loadtxt(tmp_path / "startup_collectors.txt")
    np.savetxt(tmp_path / "startup_collectors.txt", table[table[:, 0] < 1e-3])
    with pytest.raises(MeasurementError, match="outside the run"):
        run_startup(tmp_path, monkeypatch, capsys)


def test_startup_missing_column_fails(tmp_path, monkeypatch, capsys):
    startup_files(tmp_path, VOD_ERRORS, VOCM_ERRORS, VCES)
    table = np.loadtxt(tmp_path / "startup_collectors.txt")
    np.savetxt(tmp_path / "startup_collectors.txt", table[:, :-1])
    with pytest.raises(MeasurementError, match="columns"):
        run_startup(tmp_path, monkeypatch, capsys)


def iq_toggle_file(folder, q_lag=1.0):
    """Pair toggled with I settling at tau 1 us and Q at tau q_lag us, and Q's collector peaking at 22 us."""
    time = np.linspace(0, 26e-6, 2601)
    outputs = []
    for tau in (1e-6, q_lag * 1e-6):
        toggled = np.where(time < 10e-6, 0.02, 0.2 - 0.18 * np.exp(-(time - 10e-6) / tau))
        outputs.append(np.where(time < 20e-6, toggled, 0.02 + 0.18 * np.exp(-(time - 20e-6) / tau)))
    high = np.full_like(time, 0.2)
    low = np.full_like(time, 0.02)
    tail = np.full_like(time, 0.45)
    flat = np.full_like(time, 1.0)
    peak = np.where(np.abs(time - 22e-6) < 0.1e-6, 1.4, 1.0)
    np.savetxt(folder / "iq_toggle.txt",
               np.column_stack([time, *outputs, high, low, flat, flat, tail, flat, peak, tail]))


def test_iq_toggle_gives_each_channel(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    iq_toggle_file(tmp_path, q_lag=2.0)
    iq_toggle(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["err_up_i"]) == pytest.approx(0.18 * np.exp(-5) / 0.2 * 100, rel=1e-3)
    assert float(printed["err_up_q"]) == pytest.approx(0.18 * np.exp(-2.5) / 0.2 * 100, rel=1e-3)
    assert float(printed["err_down_q"]) == pytest.approx(0.18 * np.exp(-2.5) / 0.02 * 100, rel=1e-3)
    assert float(printed["vce_max"]) == pytest.approx(0.95)


def test_iq_toggle_missing_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    np.savetxt(tmp_path / "iq_toggle.txt", np.zeros((3, 8)))
    with pytest.raises(MeasurementError, match="columns"):
        iq_toggle(tmp_path)


def iq_isolation_files(folder, disturbance=0.001, skip=None):
    """Both ranges, with Q stepped by a known fraction of its value from 6 to 8 us and the reference by 10 mV."""
    time = np.linspace(0, 25e-6, 2501)
    for name, ohms in (("high", 50e3), ("low", 5e3)):
        if name == skip:
            continue
        rest = 4e-6 * ohms
        quiet = np.where((time > 6e-6) & (time < 8e-6), rest * (1 + disturbance), rest)
        overloaded = np.where((time > 5e-6) & (time < 10e-6), 1.9, rest)
        reference = np.where((time > 5e-6) & (time < 10e-6), 1.11, 1.1)
        flat = np.full_like(time, 1.0)
        tail = np.full_like(time, 0.4)
        np.savetxt(folder / f"iq_isolation_{name}.txt",
                   np.column_stack([time, overloaded, quiet, reference, flat, flat, tail, flat, flat, tail]))


def test_iq_isolation_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    iq_isolation_files(tmp_path, disturbance=0.002)
    iq_isolation(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["q_disturbance_high"]) == pytest.approx(0.2, rel=1e-3)
    assert float(printed["q_disturbance_low"]) == pytest.approx(0.2, rel=1e-3)
    assert float(printed["vcmref_step_high"]) == pytest.approx(10.0, rel=1e-3)
    assert float(printed["vce_max"]) == pytest.approx(0.6)


def test_iq_isolation_without_the_low_range_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    iq_isolation_files(tmp_path, skip="low")
    with pytest.raises(MeasurementError, match="iq_isolation_low.txt: no such file"):
        iq_isolation(tmp_path)


def test_settling_time_is_the_last_exit_from_the_band():
    time = np.linspace(0, 15e-6, 15001)
    signal = 1 - np.exp(-(time - 2e-6) / 1e-6)
    signal[time < 2e-6] = 0
    # a first-order rise from zero enters 1 % at ln(100) time constants
    assert settling_time(time, signal, 1.0, 2e-6, 1.0) == pytest.approx(np.log(100) * 1e-6, abs=2e-9)
    late_spike = signal.copy()
    late_spike[(time > 8e-6) & (time < 8.1e-6)] = 1.05
    assert settling_time(time, late_spike, 1.0, 2e-6, 1.0) == pytest.approx(6.1e-6, abs=2e-9)


def test_settling_time_of_a_settled_signal_is_zero():
    time = np.linspace(0, 1e-6, 11)
    assert settling_time(time, np.full_like(time, 0.2), 0.2, 0.0, 1.0) == 0.0


def test_settling_time_unsettled_at_the_end_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="end of the run"):
        settling_time(time, np.full_like(time, 0.1), 0.2, 0.0, 1.0)


def test_settling_time_needs_the_band_held_before_the_end():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.where(time < 8e-6, 0.5, 1.0)
    with pytest.raises(MeasurementError, match="holds the band for only"):
        settling_time(time, signal, 1.0, 0.0, 1.0)


def rise(time, final, tau, start=2e-6):
    """Return an output that rests at zero until start and then rises to final with one time constant."""
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def wake_file(folder, scale=1.0):
    """Waking outputs with time constants of 1, 2 and 3 us, references, and one collector peak a channel."""
    time = np.linspace(0, 22.5e-6, 4501)
    high, low = np.full_like(time, 0.2 * scale), np.full_like(time, 0.02 * scale)
    columns = [time, rise(time, 0.2, 1e-6), rise(time, 0.02, 2e-6), rise(time, 0.2, 3e-6), high, low]
    for peak in (0.9, 1.2, 1.0):
        tail = np.full_like(time, 0.4)
        columns += [np.where(np.abs(time - 3e-6) < 0.1e-6, 0.4 + peak, 1.0), np.full_like(time, 1.0), tail]
    np.savetxt(folder / "wake.txt", np.column_stack(columns))


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_wake_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    wake_file(tmp_path)
    wake(tmp_path)
    printed = printed_figures(capsys)
    for name, tau in (("high", 1e-6), ("low", 2e-6), ("toggled", 3e-6)):
        assert printed[f"err_{name}"] == pytest.approx(np.exp(-20e-6 / tau) * 100, rel=1e-3)
        assert printed[f"t_settle_{name}"] == pytest.approx(np.log(100) * tau * 1e6, abs=0.01)
    assert printed["vce_max"] == pytest.approx(1.2)


def test_wake_with_wrong_reference_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    wake_file(tmp_path, scale=0.1)
    with pytest.raises(MeasurementError, match="reference"):
        wake(tmp_path)


def test_iq_wake_takes_each_channel_worst_range(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    time = np.linspace(0, 22.5e-6, 4501)
    columns = [time, rise(time, 0.2, 1e-6), rise(time, 0.2, 2e-6), rise(time, 0.02, 3e-6), rise(time, 0.02, 1.5e-6),
               np.full_like(time, 0.2), np.full_like(time, 0.02)]
    for peak in (0.9, 1.3, 1.0, 1.1):
        columns += [np.full_like(time, 1.0), np.where(np.abs(time - 5e-6) < 0.1e-6, 0.4 + peak, 1.0),
                    np.full_like(time, 0.4)]
    np.savetxt(tmp_path / "iq_wake.txt", np.column_stack(columns))
    iq_wake(tmp_path)
    printed = printed_figures(capsys)
    assert printed["err_i"] == pytest.approx(np.exp(-20 / 3) * 100, rel=1e-3)
    assert printed["err_q"] == pytest.approx(np.exp(-20 / 2) * 100, rel=1e-3)
    assert printed["t_settle_q_low"] == pytest.approx(np.log(100) * 1.5, abs=0.01)
    assert printed["vce_max"] == pytest.approx(1.3)


def test_iq_wake_missing_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_IDC", "4e-6")
    time = np.linspace(0, 22.5e-6, 11)
    np.savetxt(tmp_path / "iq_wake.txt", np.column_stack([time] * 18))
    with pytest.raises(MeasurementError, match="columns"):
        iq_wake(tmp_path)
