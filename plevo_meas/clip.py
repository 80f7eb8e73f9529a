"""Clipping current and overload recovery."""

import numpy as np

from plevo_meas.settle import FULL_SCALE_VPP, RANGE_OHMS, check_ratio, time_in_band, vce_max
from plevo_meas.wrdata import MeasurementError, read_columns, report, run_folder, run_script

COMPRESSION_DB = 1.0

# fit the small-signal slope up to half full scale
SMALL_SIGNAL_SHARE = 0.5

# A fall smaller than this counts as solver noise, not as a fold in the transfer curve.
MONOTONIC_TOLERANCE = 1e-3

RECOVERY_BAND = 0.01

# overload rows: hold up to 8 times full scale, recover to within 1 % of the full-scale output
OVERLOAD_SPAN = 8
RECOVER_SHARE = 0.01


def polarity(current):
    """Return +1 or -1 for a sweep that starts at zero and runs one way."""
    if current[0] != 0:
        raise MeasurementError(f"sweep starts at {current[0]:.3g} A, not at zero")
    steps = np.diff(current)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("sweep current does not run one way")
    return 1.0 if current[-1] > 0 else -1.0


def small_signal_transimpedance(current, output, limit):
    """Return the slope of a straight line through the sweep up to limit."""
    near = np.abs(current) <= limit
    if np.count_nonzero(near) < 3:
        raise MeasurementError(f"fewer than three sweep points up to {limit * 1e6:.3g} uA")
    return float(np.polyfit(current[near], output[near], 1)[0])


def response(current, output):
    """Return the input magnitude and the output change from zero input, both signed with the input."""
    sign = polarity(current)
    return sign * current, sign * (output - output[0])


def clipping_current(current, output, transimpedance):
    """Return the input magnitude at which the output falls COMPRESSION_DB short of transimpedance times the input."""
    magnitude, change = response(current, output)
    ratio = change[1:] / (transimpedance * magnitude[1:])
    limit = 10 ** (-COMPRESSION_DB / 20)
    short = np.nonzero(ratio < limit)[0]
    if len(short) == 0:
        raise MeasurementError(f"the output never falls {COMPRESSION_DB:g} dB short up to {magnitude[-1] * 1e6:.4g} uA")
    index = short[0]
    if index == 0:
        raise MeasurementError(f"the output is already {COMPRESSION_DB:g} dB short at the first sweep step")
    share = (ratio[index - 1] - limit) / (ratio[index - 1] - ratio[index])
    return float(magnitude[index] + share * (magnitude[index + 1] - magnitude[index]))


def output_at(current, output, magnitude):
    """Return the output, signed with the input, at an input magnitude inside the sweep."""
    sign = polarity(current)
    swept = sign * current
    if magnitude > swept[-1]:
        raise MeasurementError(f"{magnitude * 1e6:.4g} uA lies beyond the sweep's {swept[-1] * 1e6:.4g} uA")
    return float(np.interp(magnitude, swept, sign * output))


def is_monotonic(current, output, tolerance=MONOTONIC_TOLERANCE):
    """Return whether the output, signed with the input, never falls more than tolerance below its peak so far."""
    signed = response(current, output)[1]
    return bool(np.all(signed >= np.maximum.accumulate(signed) - tolerance))


def veb_max(base1, base2, tail):
    """Return the largest emitter-base reverse voltage of either side over the run."""
    return float(np.max(tail - np.minimum(base1, base2)))


def release_index(current):
    """Return the first sample after the overload pulse that is back at the final input current."""
    base, peak = current[-1], np.max(current)
    if peak - base <= abs(base) * 1e-3:
        raise MeasurementError("no overload pulse in the input current")
    raised = np.nonzero(current > base + 0.01 * (peak - base))[0]
    if raised[-1] == len(current) - 1:
        raise MeasurementError("the overload pulse is never released")
    return raised[-1] + 1


def pulse_output(current, output):
    """Return the output at the end of the overload pulse's top."""
    release_index(current)
    peak = np.max(current)
    top = np.nonzero(current >= peak - 0.01 * (peak - current[-1]))[0]
    return float(output[top[-1]])


def recovery_time(time, current, output, band=RECOVERY_BAND):
    """Return the time from the pulse's release until the output stays within band of its final value."""
    release = release_index(current)
    final = output[-1]
    if final == 0:
        raise MeasurementError("final output is zero, so no relative band exists")
    return time_in_band(time, np.abs(output - final) / abs(final), release, band)


def recovery_within(time, current, output, volts):
    """Return the time from the pulse's release until the output stays within volts of its final value."""
    if not volts > 0:
        raise MeasurementError(f"a band of {volts:.3g} V can't be held")
    return time_in_band(time, np.abs(output - output[-1]), release_index(current), volts)


def hold_ratio(current, output, full_scale, span=OVERLOAD_SPAN):
    """Return the least output from full scale to span times full scale over the output at full scale.

    Both outputs are changes from zero input, signed with the input, so a reversed output gives a negative share.
    """
    magnitude, change = response(current, output)
    top = span * full_scale

    # The sweep may end exactly at the top, which rounding can put a hair short.
    if top > magnitude[-1] * (1 + 1e-9):
        raise MeasurementError(f"the sweep stops at {magnitude[-1] * 1e6:.4g} uA, short of {top * 1e6:.4g} uA")
    at_full_scale, at_top = np.interp([full_scale, top], magnitude, change)
    if at_full_scale <= 0:
        raise MeasurementError(f"the output at full scale is {at_full_scale:.4g} V, so no share of it exists")
    inside = change[(magnitude > full_scale) & (magnitude < top)]
    least = min(at_full_scale, at_top, *inside)
    return float(least / at_full_scale)


def sweep_range(folder, name):
    """Print the clipping figures of one range from its sweep and its two overload runs."""
    nominal = RANGE_OHMS[name]
    full_scale = FULL_SCALE_VPP / 2 / nominal

    # clip against the sweep's own small-signal slope
    current, output, collector1, collector2, tail, base1, base2 = read_columns(folder / f"clip_{name}.txt", 6)
    transimpedance = check_ratio(
        small_signal_transimpedance(current, output, SMALL_SIGNAL_SHARE * full_scale),
        nominal,
        f"{name} range small-signal transimpedance",
    )
    clip = clipping_current(current, output, transimpedance)
    vce = [vce_max(collector1, collector2, tail)]
    veb = [veb_max(base1, base2, tail)]
    print(f"clip: {name} range, {transimpedance:.5g} Ohm at small signal, clips at {clip * 1e6:.4g} uA", flush=True)
    report(f"clip_{name}_ua", clip * 1e6)
    report(f"clip_{name}_fs", clip / full_scale)
    report(f"vod_twice_{name}", output_at(current, output, 2 * clip))
    report(f"monotonic_{name}", int(is_monotonic(current, output)))
    report(f"hold_{name}", hold_ratio(current, output, full_scale))

    # time the recovery from the overload pulse
    time, current, output, collector1, collector2, tail, base1, base2 = read_columns(
        folder / f"clip_recovery_{name}.txt", 7
    )
    check_ratio(output[-1], nominal * current[-1], f"{name} range final output")
    vce.append(vce_max(collector1, collector2, tail))
    veb.append(veb_max(base1, base2, tail))
    report(f"vce_max_{name}", max(vce))
    report(f"veb_max_{name}", max(veb))
    report(f"overdrive_{name}", np.max(current) / clip)
    report(f"vod_pulse_{name}", pulse_output(current, output))
    report(f"recovery_{name}_us", recovery_time(time, current, output) * 1e6)

    # hold and recover at 8 times full scale
    time, current, output, collector1, collector2, tail = read_columns(folder / f"clip_overload_{name}.txt", 5)
    peak = OVERLOAD_SPAN * full_scale
    if not np.isclose(np.max(current), peak, rtol=1e-3):
        raise MeasurementError(f"{name} range long pulse peaks at {np.max(current) * 1e6:.4g} uA, not {peak * 1e6:.4g} uA")
    check_ratio(output[-1], nominal * current[-1], f"{name} range final output after the long pulse")
    vce.append(vce_max(collector1, collector2, tail))
    report(f"recover_{name}_us", recovery_within(time, current, output, RECOVER_SHARE * FULL_SCALE_VPP / 2) * 1e6)
    report(f"vce_over_{name}", max(vce))


def main():
    folder = run_folder()
    for name in RANGE_OHMS:
        sweep_range(folder, name)


if __name__ == "__main__":
    run_script("clip", main)
