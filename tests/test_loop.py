"""Tests of the loop-gain measurement."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from plevo_meas.loop import loop_gain, mode_gain, phase_margin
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
