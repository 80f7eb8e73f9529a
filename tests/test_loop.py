"""Tests of the loop-gain measurement."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from plevo_meas.loop import gain_margin, loop_gain, main, mode_gain, phase_margin
from plevo_meas.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def two_pole_margin(dc_gain, first_pole, second_pole):
    """Closed-form phase margin and unity frequency of a two-pole loop."""
    a = 1 / (first_pole**2 * second_pole**2)
    b = 1 / first_pole**2 + 1 / second_pole**2
    c = 1 - dc_gain**2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = np.degrees(np.arctan(unity / first_pole) + np.arctan(unity / second_pole))
    return 180 - phase, unity


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 9, 2000)
    for dc_gain, second_pole in [(1e4, 10e6), (2e4, 10e6), (1e4, 3e6)]:
        expected_margin, expected_unity = two_pole_margin(dc_gain, 1e3, second_pole)
        margin, unity = phase_margin(frequency, two_pole(frequency, dc_gain, 1e3, second_pole))
        assert margin == pytest.approx(expected_margin, abs=0.2)
        assert unity == pytest.approx(expected_unity, rel=0.01)


def test_doubled_gain_moves_margin():
    frequency = np.logspace(0, 9, 2000)
    single, _ = phase_margin(frequency, two_pole(frequency, 1e4, 1e3, 10e6))
    double, _ = phase_margin(frequency, two_pole(frequency, 2e4, 1e3, 10e6))
    assert single - double > 5


def test_positive_feedback_fails():
    frequency = np.logspace(0, 9, 500)
    with pytest.raises(MeasurementError, match="not negative feedback"):
        phase_margin(frequency, -two_pole(frequency, 1e4, 1e3, 10e6))


def test_no_loop_gain_fails():
    frequency = np.logspace(0, 9, 500)
    with pytest.raises(MeasurementError, match="no loop"):
        phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 10e6))


def test_gain_that_never_falls_fails():
    frequency = np.logspace(0, 3, 100)
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(frequency, two_pole(frequency, 1e6, 1e6, 1e7))


def test_double_injection_matches_known_loop(tmp_path):
    """A transconductor into an RC node with a loaded divider back: the loop gain is known in closed form."""
    deck = (CASES / "known_loop.sp").read_text().replace("OUTDIR", str(tmp_path))
    (tmp_path / "known_loop.sp").write_text(deck)
    print("test: running ngspice on the known loop", flush=True)
    subprocess.run(["ngspice", "-b", "known_loop.sp"], cwd=tmp_path, check=True, capture_output=True)

    voltage = np.loadtxt(tmp_path / "known_voltage.txt")
    current = np.loadtxt(tmp_path / "known_current.txt")
    frequency = voltage[:, 0]
    gain = loop_gain(voltage[:, 1] + 1j * voltage[:, 2], current[:, 3] + 1j * current[:, 4])

    s = 2j * np.pi * frequency
    driver = 1 / (1 / 100e3 + s * 10e-12)
    lower = 1 / (1 / 10e3 + s * 1e-12)
    load = 10e3 + lower
    expected = 1e-3 / (1 / driver + 1 / load) * lower / load
    assert np.allclose(gain, expected, rtol=1e-3)


def test_mode_gain_combines_sides(tmp_path):
    """Opposite-sign sides add in the differential mode, equal sides in the common mode."""
    frequency = np.logspace(3, 9, 50)
    gain = two_pole(frequency, 1e3, 1e4, 50e6)
    node = -1 / (1 + gain)
    probe = -(3 * gain + 5) / (3 * gain + 6)
    expected = loop_gain(node, probe)
    for mode, sign in (("dm", -1), ("cm", 1)):
        for name in ("voltage", "current"):
            columns = [frequency]
            for value in (node, sign * node, probe, sign * probe):
                columns += [value.real, value.imag]
            np.savetxt(tmp_path / f"loop_{mode}_{name}_high.txt", np.column_stack(columns))
    for mode in ("dm", "cm"):
        _, measured = mode_gain(tmp_path, mode, "high")
        assert np.allclose(measured, expected, rtol=1e-9)


def test_mode_gain_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        mode_gain(tmp_path, "dm", "low")


def test_second_unity_crossing_fails():
    """A resonance above the crossover lifts the loop back over unity."""
    frequency = np.logspace(0, 9, 4000)
    s = 2j * np.pi * frequency
    resonance = 1 / (1 + 0.02 * s / (2 * np.pi * 200e6) + (s / (2 * np.pi * 200e6)) ** 2)
    gain = two_pole(frequency, 1e4, 1e3, 100e6) * resonance
    with pytest.raises(MeasurementError, match="crosses unity 3 times"):
        phase_margin(frequency, gain)


def test_gain_margin_of_three_pole_loop():
    """Three equal poles at 1 MHz reach -180 deg at sqrt(3) MHz, where the gain is 1/8 of DC."""
    frequency = np.logspace(3, 9, 3000)
    s = 2j * np.pi * frequency
    gain = 4 / (1 + s / (2 * np.pi * 1e6)) ** 3
    margin, frequency_180 = gain_margin(frequency, gain)
    assert frequency_180 == pytest.approx(np.sqrt(3) * 1e6, rel=1e-3)
    assert margin == pytest.approx(20 * np.log10(2), abs=0.01)


def test_gain_margin_bound_when_phase_stays_above():
    frequency = np.logspace(3, 8, 500)
    margin, frequency_180 = gain_margin(frequency, two_pole(frequency, 100, 1e3, 1e6))
    assert frequency_180 is None
    assert margin == pytest.approx(-20 * np.log10(abs(two_pole(frequency, 100, 1e3, 1e6)[-1])), abs=1e-9)


# a distinct loop for each mode and range, so a file read for the wrong one shows
LOOPS = {("dm", "high"): (1e4, 20e6), ("dm", "low"): (2e4, 8e6), ("cm", "high"): (5e3, 30e6), ("cm", "low"): (3e3, 12e6)}


def loop_files(folder, swapped_dm=False):
    """Probe files whose double-injection loop gain is exactly each two-pole loop of LOOPS."""
    frequency = np.logspace(3, 9, 1200)
    for (mode, loop_range), (dc_gain, second_pole) in LOOPS.items():
        gain = two_pole(frequency, dc_gain, 1e3, second_pole)
        node = -1 / (2 * gain + 2)
        probe = -(2 * gain + 1) / (2 * gain + 2)
        sign = 1 if mode == "cm" or swapped_dm else -1
        for name in ("voltage", "current"):
            columns = [frequency]
            for value in (node, sign * node, probe, sign * probe):
                columns += [value.real, value.imag]
            np.savetxt(folder / f"loop_{mode}_{name}_{loop_range}.txt", np.column_stack(columns))


def test_main_reports_each_mode_and_range(tmp_path, monkeypatch, capsys):
    loop_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}
    for (mode, loop_range), (dc_gain, second_pole) in LOOPS.items():
        expected_margin, expected_unity = two_pole_margin(dc_gain, 1e3, second_pole)
        assert printed[f"pm_{mode}_{loop_range}"] == pytest.approx(expected_margin, abs=0.2)
        assert printed[f"unity_{mode}_{loop_range}_mhz"] == pytest.approx(expected_unity / 1e6, rel=0.01)
        assert f"gm_{mode}_{loop_range}" in printed


def test_main_with_swapped_side_fails(tmp_path, monkeypatch):
    loop_files(tmp_path, swapped_dm=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="no dm loop gain"):
        main()
