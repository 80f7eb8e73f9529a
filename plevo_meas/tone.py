"""Gain and distortion of the tone bench."""

import numpy as np

from plevo_meas.settle import HIGH_OHMS, LOW_OHMS
from plevo_meas.wrdata import MeasurementError, corner_parameter, read_columns, report, run_folder, run_script

HARMONICS = 9


def harmonic_amplitudes(time, signal, frequency, count=HARMONICS):
    """Return the amplitudes of the first `count` harmonics over a whole number of periods."""
    step = np.diff(time)
    if np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("samples are not on a uniform grid")
    samples_per_period = 1 / (frequency * step.mean())
    periods = int(np.floor(len(time) / samples_per_period + 1e-9))
    if periods < 1:
        raise MeasurementError(f"{len(time)} samples hold less than one period of {frequency:.4g} Hz")
    length = periods * samples_per_period
    if abs(length - round(length)) > 1e-3:
        raise MeasurementError(f"{frequency:.4g} Hz has no whole number of samples per period")
    length = int(round(length))

    kept_time = time[:length] - time[0]
    kept = signal[:length] - signal[:length].mean()
    orders = np.arange(1, count + 1)
    phasors = np.exp(-2j * np.pi * np.outer(orders, kept_time) * frequency)
    return 2 * np.abs(phasors @ kept) / length


def thd_db(amplitudes):
    """Return total harmonic distortion in dB from the harmonic amplitudes, fundamental first."""
    if amplitudes[0] <= 0:
        raise MeasurementError("no fundamental")
    return 20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def gain_error_db(amplitude, current, nominal):
    """Return the fundamental's transimpedance against the nominal, in dB."""
    return 20 * np.log10(amplitude / (current * nominal))


def main():
    frequency = corner_parameter("ftone")
    current = corner_parameter("iamp")
    time, high, low = read_columns(run_folder() / "tone.txt", 2)

    print("tone: high range", flush=True)
    high_amplitudes = harmonic_amplitudes(time, high, frequency)
    report("gain_high_err", gain_error_db(high_amplitudes[0], current, HIGH_OHMS))
    report("thd_high", thd_db(high_amplitudes))

    print("tone: low range", flush=True)
    low_amplitudes = harmonic_amplitudes(time, low, frequency)
    report("gain_low_err", gain_error_db(low_amplitudes[0], current, LOW_OHMS))
    report("thd_low", thd_db(low_amplitudes))


if __name__ == "__main__":
    run_script("tone", main)
