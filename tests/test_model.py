"""Tests of the model fit and of the Verilog-A model."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from plevo_meas import model
from plevo_meas.wrdata import MeasurementError, read_complex

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def two_pole(frequency, a0, fp1, fp2):
    s = 2j * np.pi * frequency
    return a0 / ((1 + s / (2 * np.pi * fp1)) * (1 + s / (2 * np.pi * fp2)))


def test_opamp_fit_known_answer():
    frequency = np.logspace(0, 10, 1001)
    a0, fp1, fp2 = model.fit_opamp(frequency, two_pole(frequency, 1.6e5, 85, 3e8))
    assert a0 == pytest.approx(1.6e5, rel=1e-3)
    assert fp1 == pytest.approx(85, rel=0.01)
    assert fp2 == pytest.approx(3e8, rel=0.02)


def test_opamp_fit_refuses_an_inverting_gain():
    frequency = np.logspace(0, 10, 1001)
    with pytest.raises(MeasurementError, match="not a non-inverting gain"):
        model.fit_opamp(frequency, -two_pole(frequency, 1.6e5, 85, 3e8))


def test_opamp_fit_refuses_a_single_pole():
    frequency = np.logspace(0, 8, 801)
    with pytest.raises(MeasurementError, match="no second pole"):
        model.fit_opamp(frequency, two_pole(frequency, 1.6e5, 85, 1e12))


def test_feedback_fit_known_answer():
    omega = 2 * math.pi * 100e3
    high = 1 / 25e3 + 1j * omega * 1.2e-12
    low = high + 1 / 2.8e3 + 1j * omega * 20e-15
    rf, cf, rlo, clo = model.fit_feedback(high, low, 100e3)
    assert rf == pytest.approx(25e3, rel=1e-9)
    assert cf == pytest.approx(1.2e-12, rel=1e-9)
    assert rlo == pytest.approx(2.8e3, rel=1e-9)
    assert clo == pytest.approx(20e-15, rel=1e-6)


def test_feedback_fit_refuses_a_reversed_current():
    omega = 2 * math.pi * 100e3
    high = 1 / 25e3 + 1j * omega * 1.2e-12
    with pytest.raises(MeasurementError, match="not a resistor"):
        model.fit_feedback(-high, -2 * high, 100e3)


def test_flicker_fit_known_answer():
    frequency = np.logspace(0, 6, 61)
    for exponent in (1.0, 1.2):
        density = 7e-9 * np.sqrt(1 + (3e3 / frequency) ** exponent)
        white, corner, fitted_exponent = model.fit_flicker(frequency, density, 100e3)
        assert white == pytest.approx(7e-9, rel=1e-3)
        assert corner == pytest.approx(3e3, rel=1e-3)
        assert fitted_exponent == pytest.approx(exponent, abs=1e-9)


def test_current_noise_known_answer():
    voltage = np.full(5, 7e-9)
    current = 0.1e-12
    with_source = np.sqrt(voltage**2 + 2 * (current * 100e3) ** 2)
    assert model.current_noise(voltage, with_source, 100e3) == pytest.approx(np.full(5, current), rel=1e-9)
    with pytest.raises(MeasurementError, match="add no noise"):
        model.current_noise(voltage, voltage, 100e3)


def test_log_values_missing_twice_or_garbled():
    log = "idd_op = 3.56e-04\nviref_op = 7.1e-01\nviref_op = 7.2e-01\nvocm_op = nan\nbad = 1.1.1\n"
    assert model.read_log_values(log, ["idd_op"]) == {"idd_op": pytest.approx(3.56e-4)}
    for name, message in [("absent", "0 times"), ("viref_op", "2 times"), ("vocm_op", "not finite"), ("bad", "not a number")]:
        with pytest.raises(MeasurementError, match=message):
            model.read_log_values(log, [name])


def test_sweep_without_comparison_frequency():
    assert model.compare_index(np.array([10e3, 100e3, 1e6])) == 1
    with pytest.raises(MeasurementError, match="misses"):
        model.compare_index(np.array([10e3, 90e3, 1e6]))


def test_bench_without_signoff_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        model.main()


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(MeasurementError):
        model.simulate(tmp_path, "broken", "broken deck\nr1 a 0 1k\n.control\nac dec 10 1 10\nprint v(nowhere)\n.endc\n.end\n")


def test_verilog_a_model_in_the_fixture(tmp_path):
    """Compile the model, and check its transimpedance and polarity in both ranges."""
    print("compiling model/plevo.va", flush=True)
    subprocess.run(["openvaf", str(ROOT / "model" / "plevo.va"), "-o", str(tmp_path / "plevo.osdi")],
                   check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {tmp_path / 'plevo.osdi'}\n")
    deck = (CASES / "model_channel.sp").read_text().replace("OUTDIR", str(tmp_path))
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={"PATH": shutil.os.environ["PATH"], "HOME": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr

    # 10 uA into inp gives +0.5 V in the high range
    outputs = model.read_log_values(result.stdout, ["v(outp)", "v(outn)"])
    assert outputs["v(outp)"] - outputs["v(outn)"] == pytest.approx(0.5, rel=1e-3)
    assert (outputs["v(outp)"] + outputs["v(outn)"]) / 2 == pytest.approx(1.1, abs=1e-4)

    # 50 kOhm and 5 kOhm at 100 Hz
    for name, expected in [("high", 50e3), ("low", 2 * 25e3 * 2.5e3 / 27.5e3)]:
        frequency, output = read_complex(tmp_path / f"model_{name}.txt", 1)
        assert abs(output[0]) == pytest.approx(expected, rel=1e-3)
        assert abs(output[0].imag) < 0.01 * abs(output[0])
