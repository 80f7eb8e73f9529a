"""Tests of the model fit and of the Verilog-A model."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from plevo_meas import model
from plevo_meas.settle import settling_time
from plevo_meas.wrdata import MeasurementError, read_columns, read_complex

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
        model.main([])


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(MeasurementError):
        model.simulate(tmp_path, "broken", "broken deck\nr1 a 0 1k\n.control\nac dec 10 1 10\nprint v(nowhere)\n.endc\n.end\n")


def run_model_case(tmp_path, case):
    """Compile the model and run a test deck on it, returning ngspice's output."""
    print("compiling model/plevo.va", flush=True)
    subprocess.run(["openvaf", str(ROOT / "model" / "plevo.va"), "-o", str(tmp_path / "plevo.osdi")],
                   check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {tmp_path / 'plevo.osdi'}\n")
    deck = (CASES / case).read_text().replace("OUTDIR", str(tmp_path))
    (tmp_path / "run.sp").write_text(deck)
    print(f"simulating {case}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={"PATH": shutil.os.environ["PATH"], "HOME": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def test_verilog_a_model_in_the_fixture(tmp_path):
    """Compile the model, and check its transimpedance and polarity in both ranges."""
    result = run_model_case(tmp_path, "model_channel.sp")

    # 10 uA into inp gives +0.5 V in the high range
    outputs = model.read_log_values(result.stdout, ["v(outp)", "v(outn)"])
    assert outputs["v(outp)"] - outputs["v(outn)"] == pytest.approx(0.5, rel=1e-3)
    assert (outputs["v(outp)"] + outputs["v(outn)"]) / 2 == pytest.approx(1.1, abs=1e-4)

    # 50 kOhm and 5 kOhm at 100 Hz
    for name, expected in [("high", 50e3), ("low", 2 * 25e3 * 2.5e3 / 27.5e3)]:
        frequency, output = read_complex(tmp_path / f"model_{name}.txt", 1)
        assert abs(output[0]) == pytest.approx(expected, rel=1e-3)
        assert abs(output[0].imag) < 0.01 * abs(output[0])


def test_verilog_a_model_asleep_and_waking(tmp_path):
    """With en low the outputs rest at the inputs and the pins draw their leakage; en high wakes the channel."""
    run_model_case(tmp_path, "model_wake.sp")
    time, outp, outn, inp, inn, supply, iref = read_columns(tmp_path / "model_wake.txt", 6)

    # asleep, 10 uA flows through the source resistors alone, and the outputs follow the opposite inputs
    asleep = time < 0.9e-6
    assert inp[asleep] == pytest.approx(1.3, abs=1e-3)
    assert inn[asleep] == pytest.approx(0.9, abs=1e-3)
    assert outp[asleep] == pytest.approx(inn[asleep], abs=1e-6)
    assert outn[asleep] == pytest.approx(inp[asleep], abs=1e-6)

    # The open iref pin rises a junction's drop above vdd, and the forced 10 uA returns through the vdd pin,
    # so the supply draws idd_off less 10 uA.
    assert np.all((iref[asleep] > 1.8) & (iref[asleep] < 2.8))
    assert -supply[asleep] == pytest.approx(5e-9 - 10e-6, abs=1e-11)

    # awake, 10 uA gives +0.5 V, reached neither at once nor late
    output = outp - outn
    assert output[-1] == pytest.approx(0.5, rel=1e-3)
    assert -supply[-1] == pytest.approx(170e-6, rel=1e-3)
    assert iref[-1] == pytest.approx(10e-6 * 68.6e3, rel=1e-3)
    settle = settling_time(time, output, output[-1], 1e-6, 1.0)
    print(f"woken to within 1 % in {settle * 1e9:.0f} ns with a time constant of 100 ns", flush=True)
    assert 20e-9 < settle < 1e-6


def test_model_subcircuit_passes_en():
    cells = model.model_cells({"tau_wake": 1e-7})
    assert ".subckt plevo inp inn outp outn rsel en iref vcmref vdd vss" in cells
    assert "nmodel inp inn outp outn rsel en iref vcmref vdd vss plevo_card" in cells
    assert "tau_wake=1e-07" in cells


def linear_settle(tau):
    """Settling times that grow linearly with the time constant, a range apart, as the model's roughly do."""
    return {"high": 0.15e-6 + 0.6 * tau, "low": 0.09e-6 + 1.3 * tau}


def test_time_constant_fit_known_answer():
    target = {"high": 0.27e-6, "low": 0.33e-6}
    calls = []

    def settle(tau):
        calls.append(tau)
        return linear_settle(tau)

    tau, times = model.fit_time_constant(target, settle, 1e-9, 4 * 0.33e-6)
    expected = (0.30e-6 - 0.12e-6) / 0.95
    print(f"fitted {tau * 1e9:.2f} ns in {len(calls)} runs, expected {expected * 1e9:.2f} ns", flush=True)
    assert np.mean(list(times.values())) == pytest.approx(0.30e-6, abs=1e-9)
    assert tau == pytest.approx(expected, abs=2e-9)
    assert times == linear_settle(tau)
    assert len(calls) < 30


def test_time_constant_fit_at_its_bounds():
    # transistors faster than the model ever is: the least time constant
    tau, times = model.fit_time_constant({"high": 0.1e-6, "low": 0.1e-6}, linear_settle, 1e-9, 1e-6)
    assert tau == 1e-9
    assert times == linear_settle(1e-9)

    # transistors slower than the model at the greatest time constant
    with pytest.raises(MeasurementError, match="sooner than the transistors"):
        model.fit_time_constant({"high": 3e-6, "low": 3e-6}, linear_settle, 1e-9, 1e-6)

    # ranges that differ between the two
    with pytest.raises(MeasurementError, match="settling times of"):
        model.fit_time_constant({"high": 0.3e-6}, linear_settle, 1e-9, 1e-6)
