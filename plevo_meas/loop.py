"""Loop gain and phase margin from double injection."""

import numpy as np

from plevo_meas.wrdata import MeasurementError, read_complex, report, run_folder, run_script


def loop_gain(voltage_run_node, current_run_probe):
    """Return the loop gain from Middlebrook's double injection.

    voltage_run_node is the load-side node voltage when the probe source injects 1 V, and
    current_run_probe is the current through the probe source, from the driver side to the
    load side, when 1 A is injected into the load-side node.
    """
    voltage_gain = -(voltage_run_node + 1) / voltage_run_node
    current_gain = -current_run_probe / (1 + current_run_probe)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def crossings(frequency, values, level):
    """Return the frequencies, interpolated in log frequency, where values cross a level in either direction."""
    above = values > level
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = (values[index] - level) / (values[index] - values[index + 1])
        log_frequency = np.log10(frequency[index : index + 2])
        found.append((index, share, 10 ** (log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))))
    return found


def phase_margin(frequency, gain):
    """Return the phase margin in degrees and the unity-gain frequency of a loop gain that crosses unity once."""
    log_magnitude = np.log10(np.abs(gain))
    if log_magnitude[0] <= 0:
        raise MeasurementError(f"loop gain {np.abs(gain[0]):.3g} at {frequency[0]:.3g} Hz, no loop to judge")
    unity = crossings(frequency, log_magnitude, 0.0)
    if not unity:
        raise MeasurementError("loop gain never falls below 1")
    if len(unity) > 1:
        places = ", ".join(f"{crossing[2]:.4g}" for crossing in unity)
        raise MeasurementError(f"loop gain crosses unity {len(unity)} times (at {places} Hz), so no single margin exists")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop gain phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, the loop is not negative feedback")
    index, share, unity_frequency = unity[0]
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return 180 + crossing_phase, unity_frequency


def gain_margin(frequency, gain):
    """Return the gain margin in dB at the first -180 deg phase crossing, and that frequency.

    When the phase never reaches -180 deg in the sweep, the figure is the attenuation at the top of the
    sweep, a lower bound, and the frequency returned is None.
    """
    phase = np.degrees(np.unwrap(np.angle(gain)))
    magnitude_db = 20 * np.log10(np.abs(gain))
    lag = crossings(frequency, phase, -180.0)
    if not lag:
        return -magnitude_db[-1], None
    index, share, frequency_180 = lag[0]
    return -(magnitude_db[index] + share * (magnitude_db[index + 1] - magnitude_db[index])), frequency_180


def mode_gain(folder, mode, loop_range):
    """Return frequency and loop gain of one mode (dm or cm) in one range from the bench's files."""
    sign = -1 if mode == "dm" else 1
    voltage = read_complex(folder / f"loop_{mode}_voltage_{loop_range}.txt", 4)
    current = read_complex(folder / f"loop_{mode}_current_{loop_range}.txt", 4)
    if voltage[0].shape != current[0].shape or not np.allclose(voltage[0], current[0]):
        raise MeasurementError(f"loop_{mode}_*_{loop_range}: the two runs have different frequencies")

    # combine the two sides in the mode's coordinates
    node = (voltage[1] + sign * voltage[2]) / 2
    probe = (current[3] + sign * current[4]) / 2
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = loop_gain(node, probe)
    if not np.all(np.isfinite(gain)):
        raise MeasurementError(f"loop_{mode}_*_{loop_range}: the two sides give no {mode} loop gain")
    return voltage[0], gain


def main():
    folder = run_folder()
    for mode in ("dm", "cm"):
        for loop_range in ("high", "low"):
            print(f"loop: {mode} loop, {loop_range} range", flush=True)
            frequency, gain = mode_gain(folder, mode, loop_range)
            margin, unity = phase_margin(frequency, gain)
            report(f"pm_{mode}_{loop_range}", margin)
            report(f"unity_{mode}_{loop_range}_mhz", unity / 1e6)

            # print the gain margin, or its lower bound when the phase stays above -180 deg
            attenuation, frequency_180 = gain_margin(frequency, gain)
            if frequency_180 is None:
                print(f"loop: phase stays above -180 deg up to {frequency[-1]:.3g} Hz, "
                      f"so the gain margin is at least {attenuation:.1f} dB", flush=True)
            report(f"gm_{mode}_{loop_range}", attenuation)


if __name__ == "__main__":
    run_script("loop", main)
