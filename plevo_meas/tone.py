"""Gain and distortion of the tone bench."""

import numpy as np

from plevo_meas.settle import HIGH_OHMS, LOW_OHMS
from plevo_meas.wrdata import MeasurementError, corner_parameter, read_columns, report, run_folder, run_script

HARMONICS = 9


def harmonic_phasors(time, signal, frequency, count=HARMONICS):
    """Return the complex amplitudes of the first `count` harmonics over a whole number of periods.

    Phases are taken from the first sample, so a sine that starts there has a phasor at -90 deg.
    """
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
    return 2 * (phasors @ kept) / length


def harmonic_amplitudes(time, signal, frequency, count=HARMONICS):
    """Return the amplitudes of the first `count` harmonics over a whole number of periods."""
    return np.abs(harmonic_phasors(time, signal, frequency, count))


def check_polarity(fundamental, label):
    """Fail unless the fundamental is in phase with the input sine rather than inverted."""
    in_phase = (1j * fundamental).real
    if in_phase <= 0:
        raise MeasurementError(f"{label}: the output is inverted against the input current")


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

    for name, signal, nominal in (("high", high, HIGH_OHMS), ("low", low, LOW_OHMS)):
        print(f"tone: {name} range", flush=True)
        phasors = harmonic_phasors(time, signal, frequency)
        check_polarity(phasors[0], f"{name} range")
        amplitudes = np.abs(phasors)
        report(f"gain_{name}_err", gain_error_db(amplitudes[0], current, nominal))
        report(f"thd_{name}", thd_db(amplitudes))


if __name__ == "__main__":
    run_script("tone", main)
