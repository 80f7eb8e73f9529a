"""Tests of the tone measurement."""

import numpy as np
import pytest

from plevo_meas.tone import gain_error_db, harmonic_amplitudes, main, thd_db
from plevo_meas.wrdata import MeasurementError


def tone(amplitudes, frequency=20e3, step=20e-9, periods=2, offset=0.01):
    time = 50e-6 + np.arange(int(round(periods / (frequency * step))) + 1) * step
    signal = offset + sum(
        amplitude * np.sin(2 * np.pi * (order + 1) * frequency * time + 0.3 * order)
        for order, amplitude in enumerate(amplitudes)
    )
    return time, signal


def test_harmonics_of_known_tone():
    time, signal = tone([0.4, 0.004, 0.0, 0.002])
    amplitudes = harmonic_amplitudes(time, signal, 20e3)
    assert amplitudes[0] == pytest.approx(0.4, rel=1e-4)
    assert amplitudes[1] == pytest.approx(0.004, rel=1e-3)
    assert amplitudes[3] == pytest.approx(0.002, rel=1e-3)
    assert thd_db(amplitudes) == pytest.approx(20 * np.log10(np.hypot(0.004, 0.002) / 0.4), abs=0.01)


def test_gain_error():
    assert gain_error_db(0.4, 8e-6, 50e3) == pytest.approx(0.0, abs=1e-9)
    assert gain_error_db(0.8, 8e-6, 50e3) == pytest.approx(6.02, abs=0.01)
    assert gain_error_db(0.04, 8e-6, 5e3) == pytest.approx(0.0, abs=1e-9)


def test_wrong_frequency_gives_no_fundamental():
    time, signal = tone([0.4], frequency=40e3)
    amplitudes = harmonic_amplitudes(time, signal, 20e3)
    assert amplitudes[0] < 1e-6
    assert amplitudes[1] == pytest.approx(0.4, rel=1e-4)


def test_short_record_fails():
    time, signal = tone([0.4], periods=0.5)
    with pytest.raises(MeasurementError, match="less than one period"):
        harmonic_amplitudes(time, signal, 20e3)


def test_uneven_grid_fails():
    time, signal = tone([0.4])
    time[10] += 5e-9
    with pytest.raises(MeasurementError, match="uniform"):
        harmonic_amplitudes(time, signal, 20e3)


def test_silent_output_fails():
    with pytest.raises(MeasurementError, match="fundamental"):
        thd_db(np.zeros(9))


def tone_file(folder, high_amplitude, low_amplitude):
    """The bench's record: one settling period dropped, two kept, from 50 us on a 20 ns grid."""
    time, high = tone([high_amplitude, 0.001 * abs(high_amplitude)])
    _, low = tone([low_amplitude, 0.0002 * abs(low_amplitude)])
    np.savetxt(folder / "tone.txt", np.column_stack([time, high, low]))


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_FTONE", "20e3")
    monkeypatch.setenv("SIGNOFF_IAMP", "8e-6")
    main()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_main_judges_each_range_against_its_own_nominal(tmp_path, monkeypatch, capsys):
    tone_file(tmp_path, 0.4 * 10 ** (0.3 / 20), 0.04 * 10 ** (-0.2 / 20))
    printed = run_main(tmp_path, monkeypatch, capsys)
    assert printed["gain_high_err"] == pytest.approx(0.3, abs=0.01)
    assert printed["gain_low_err"] == pytest.approx(-0.2, abs=0.01)
    assert printed["thd_high"] == pytest.approx(-60, abs=0.1)
    assert printed["thd_low"] == pytest.approx(-74, abs=0.1)


def test_main_shows_a_factor_of_two(tmp_path, monkeypatch, capsys):
    tone_file(tmp_path, 0.8, 0.04)
    printed = run_main(tmp_path, monkeypatch, capsys)
    assert printed["gain_high_err"] == pytest.approx(6.02, abs=0.01)
    assert printed["gain_low_err"] == pytest.approx(0.0, abs=0.01)


def test_main_with_inverted_output_fails(tmp_path, monkeypatch, capsys):
    tone_file(tmp_path, 0.4, -0.04)
    with pytest.raises(MeasurementError, match="low range: the output is inverted"):
        run_main(tmp_path, monkeypatch, capsys)


def test_main_with_missing_record_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError, match="no such file"):
        run_main(tmp_path, monkeypatch, capsys)
