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


def phase_margin(frequency, gain):
    """Return the phase margin in degrees and the unity-gain frequency of a loop gain."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no loop to judge")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below 1")
    index = below[0]

    # interpolate the crossing in log frequency and log magnitude
    log_magnitude = np.log10(magnitude[index - 1 : index + 1])
    share = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    log_frequency = np.log10(frequency[index - 1 : index + 1])
    unity = 10 ** (log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop gain phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, the loop is not negative feedback")
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180 + crossing_phase, unity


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
    return voltage[0], loop_gain(node, probe)


def main():
    folder = run_folder()
    for mode in ("dm", "cm"):
        for loop_range in ("high", "low"):
            print(f"loop: {mode} loop, {loop_range} range", flush=True)
            frequency, gain = mode_gain(folder, mode, loop_range)
            margin, unity = phase_margin(frequency, gain)
            report(f"pm_{mode}_{loop_range}", margin)
            report(f"unity_{mode}_{loop_range}_mhz", unity / 1e6)


if __name__ == "__main__":
    run_script("loop", main)
