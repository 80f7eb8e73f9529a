"""Settling, start-up and collector-emitter figures of the transient benches."""

import sys

import numpy as np

from plevo_meas.wrdata import MeasurementError, corner_parameter, read_columns, report, run_folder, run_script

HIGH_OHMS = 50e3
LOW_OHMS = 5e3
RANGE_OHMS = {"high": HIGH_OHMS, "low": LOW_OHMS}
# full-scale differential output, peak to peak
FULL_SCALE_VPP = 0.8

# toggle bench timing
TOGGLE_UP = 10e-6
TOGGLE_DOWN = 20e-6
SETTLE_TIME = 5e-6

# isolation bench timing, I's pulse from 5 to 10 us
PULSE_START = 5e-6

# Start-up channels in the bench's column order, each with its range and the time its references are
# valid (None where they never are), or for en_late the time en rises. The settled high and low
# references follow them in the files.
RAMP_END = 10e-6
STARTUP_CHANNELS = [
    ("early_high", "high", RAMP_END),
    ("early_low", "low", RAMP_END),
    ("late_high", "high", 21e-6),
    ("late_low", "low", 21e-6),
    ("iref_first", "high", 41e-6),
    ("vcmref_first", "high", 41e-6),
    ("slow_high", "high", 1.02e-3),
    ("slow_low", "low", 1.02e-3),
    ("en_late", "high", 15e-6),
    ("stalled", "high", None),
]
STARTUP_WAIT = 20e-6

# wake-up bench timing: en rises at 2 us, the toggled channel's rsel 1 us later, judged 20 us after en rises
WAKE_EN = 2e-6
WAKE_WAIT = 20e-6
WAKE_BAND = 1.0

# a settled output must hold its band this long before the run ends
SETTLED_SPAN = 5e-6


def value_at(time, signal, when):
    """Return the signal at a time inside the run, interpolated."""
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when:.3g} s lies outside the run ({time[0]:.3g} to {time[-1]:.3g} s)")
    return float(np.interp(when, time, signal))


def settling_error(value, final):
    """Return the error of a value against its final value, as a magnitude in percent."""
    if final == 0:
        raise MeasurementError("final value is zero, so no relative error exists")
    return abs(value - final) / abs(final) * 100


def check_ratio(value, expected, label):
    """Fail unless a value lies within 3.5 dB of what the range should give, a ratio between 2/3 and 3/2."""
    if expected == 0:
        raise MeasurementError(f"{label}: nothing to compare with, since the expected value is zero")
    ratio = value / expected
    if not 2 / 3 < ratio < 3 / 2:
        raise MeasurementError(f"{label}: {value:.4g} is {ratio:.3g} times the expected {expected:.4g}")
    return value


def check_transimpedance(output, current, nominal, label):
    """Fail unless a settled reference output is the input current times the nominal transimpedance, within 3.5 dB."""
    return check_ratio(output, current * nominal, f"{label}, settled output in V, which must serve as a final value")


def vce_max(collector1, collector2, tail):
    """Return the largest collector-emitter voltage of either side over the run."""
    return float(np.max(np.maximum(collector1, collector2) - tail))


def toggle(folder):
    current = corner_parameter("idc")
    time, toggled, high, low, collector1, collector2, tail = read_columns(folder / "toggle.txt", 6)
    final_high = check_transimpedance(high[-1], current, HIGH_OHMS, "high-range reference")
    final_low = check_transimpedance(low[-1], current, LOW_OHMS, "low-range reference")

    print("toggle: errors 5 us after each toggle", flush=True)
    report("err_up", settling_error(value_at(time, toggled, TOGGLE_UP + SETTLE_TIME), final_high))
    report("err_down", settling_error(value_at(time, toggled, TOGGLE_DOWN + SETTLE_TIME), final_low))
    report("vce_max", vce_max(collector1, collector2, tail))


def iq_toggle(folder):
    current = corner_parameter("idc")
    columns = read_columns(folder / "iq_toggle.txt", 10)
    time, channels, (high, low) = columns[0], {"i": columns[1], "q": columns[2]}, columns[3:5]
    collectors = {"i": columns[5:8], "q": columns[8:11]}
    final_high = check_transimpedance(high[-1], current, HIGH_OHMS, "high-range reference")
    final_low = check_transimpedance(low[-1], current, LOW_OHMS, "low-range reference")

    print("iq_toggle: errors 5 us after each toggle, both channels on the one rsel pin", flush=True)
    for name, output in channels.items():
        report(f"err_up_{name}", settling_error(value_at(time, output, TOGGLE_UP + SETTLE_TIME), final_high))
        report(f"err_down_{name}", settling_error(value_at(time, output, TOGGLE_DOWN + SETTLE_TIME), final_low))
    report("vce_max", max(vce_max(*collectors[name]) for name in channels))


def iq_isolation(folder):
    current = corner_parameter("idc")
    vce = []
    for name, ohms in RANGE_OHMS.items():
        columns = read_columns(folder / f"iq_isolation_{name}.txt", 9)
        time, overloaded, quiet, reference = columns[0:4]
        vce += [vce_max(*columns[4:7]), vce_max(*columns[7:10])]

        # judge Q from its settled value just before I's pulse to the end of the run
        before = check_transimpedance(value_at(time, quiet, PULSE_START), current, ohms,
                                      f"Q channel before the {name}-range pulse")
        after = time >= PULSE_START
        print(f"iq_isolation: {name} range, I peaks at {np.max(np.abs(overloaded)):.4g} V, Q rests at {before:.4g} V",
              flush=True)
        report(f"q_disturbance_{name}", np.max(np.abs(quiet[after] - before)) / abs(before) * 100)
        report(f"vcmref_step_{name}", np.max(np.abs(reference[after] - value_at(time, reference, PULSE_START))) * 1000)
    report("vce_max", max(vce))


def time_in_band(time, error, release, band):
    """Return the time from the sample at release until the error stays within band."""
    outside = np.nonzero(error[release:] > band)[0]
    if len(outside) == 0:
        return 0.0
    last = release + outside[-1]
    if last == len(time) - 1:
        raise MeasurementError("the output is outside the band at the end of the run")
    share = (error[last] - band) / (error[last] - error[last + 1])
    settled = time[last] + share * (time[last + 1] - time[last])
    if time[-1] - settled < SETTLED_SPAN:
        raise MeasurementError(
            f"the output holds the band for only {(time[-1] - settled) * 1e6:.3g} us before the run ends"
        )
    return float(settled - time[release])


def settling_time(time, signal, final, start, band):
    """Return the time from start after which the signal stays within band percent of its final value."""
    release = int(np.searchsorted(time, start))
    if release == len(time):
        raise MeasurementError(f"{start:.3g} s lies after the end of the run ({time[-1]:.3g} s)")
    error = np.abs(signal - final) / abs(final) * 100
    return time_in_band(time, error, release, band) + float(time[release] - start)


def wake(folder):
    current = corner_parameter("idc")
    columns = read_columns(folder / "wake.txt", 14)
    time, waking, (high, low) = columns[0], dict(zip(("high", "low", "toggled"), columns[1:4])), columns[4:6]
    finals = {
        "high": check_transimpedance(high[-1], current, HIGH_OHMS, "high-range reference"),
        "low": check_transimpedance(low[-1], current, LOW_OHMS, "low-range reference"),
    }
    finals["toggled"] = finals["high"]
    vce = [vce_max(*columns[6 + 3 * index : 9 + 3 * index]) for index in range(3)]

    print("wake: errors 20 us after en rises, and the time to within 1 % of the final value", flush=True)
    for name, output in waking.items():
        report(f"err_{name}", settling_error(value_at(time, output, WAKE_EN + WAKE_WAIT), finals[name]))
        report(f"t_settle_{name}", settling_time(time, output, finals[name], WAKE_EN, WAKE_BAND) * 1e6)
    report("vce_max", max(vce))


def iq_wake(folder):
    current = corner_parameter("idc")
    columns = read_columns(folder / "iq_wake.txt", 18)
    time = columns[0]
    waking = {("i", "high"): columns[1], ("q", "high"): columns[2], ("i", "low"): columns[3], ("q", "low"): columns[4]}
    finals = {
        "high": check_transimpedance(columns[5][-1], current, HIGH_OHMS, "high-range reference"),
        "low": check_transimpedance(columns[6][-1], current, LOW_OHMS, "low-range reference"),
    }
    vce = [vce_max(*columns[7 + 3 * index : 10 + 3 * index]) for index in range(4)]

    print("iq_wake: errors 20 us after en rises, both channels on the one en pin", flush=True)
    errors = {"i": [], "q": []}
    for (channel, name), output in waking.items():
        error = settling_error(value_at(time, output, WAKE_EN + WAKE_WAIT), finals[name])
        errors[channel].append(error)
        report(f"err_{channel}_{name}", error)
        report(f"t_settle_{channel}_{name}", settling_time(time, output, finals[name], WAKE_EN, WAKE_BAND) * 1e6)
    for channel, values in errors.items():
        report(f"err_{channel}", max(values))
    report("vce_max", max(vce))


def startup(folder):
    current = corner_parameter("idc")
    reference = corner_parameter("vcmref")
    count = len(STARTUP_CHANNELS)
    outputs = read_columns(folder / "startup_outputs.txt", 2 * (count + 2))
    collectors = read_columns(folder / "startup_collectors.txt", 3 * count)
    time = outputs[0]
    if collectors[0].shape != time.shape or not np.allclose(collectors[0], time):
        raise MeasurementError("startup files have different time points")

    # settled references, one a range
    differential = [outputs[1 + 2 * index] - outputs[2 + 2 * index] for index in range(count + 2)]
    common = [(outputs[1 + 2 * index] + outputs[2 + 2 * index]) / 2 for index in range(count + 2)]
    finals = {
        "high": check_transimpedance(differential[count][-1], current, HIGH_OHMS, "high-range reference"),
        "low": check_transimpedance(differential[count + 1][-1], current, LOW_OHMS, "low-range reference"),
    }

    # judge each ramped channel once its references are valid, and watch VCE over the whole run
    differential_errors = []
    common_errors = []
    vce = []
    for index, (name, channel_range, valid) in enumerate(STARTUP_CHANNELS):
        vce.append(vce_max(*collectors[1 + 3 * index : 4 + 3 * index]))
        line = f"startup: {name}, vce_max {vce[-1]:.4g} V"
        if valid is not None:
            when = valid + STARTUP_WAIT
            differential_errors.append(settling_error(value_at(time, differential[index], when), finals[channel_range]))
            common_errors.append(abs(value_at(time, common[index], when) - reference) * 1000)
            line += f", vod error {differential_errors[-1]:.3g} %, vocm error {common_errors[-1]:.3g} mV"
        print(line, flush=True)

    report("vod_err", max(differential_errors))
    report("vocm_err", max(common_errors))
    report("vce_max", max(vce))


def main(arguments):
    benches = {"toggle": toggle, "startup": startup, "iq_toggle": iq_toggle, "iq_isolation": iq_isolation, "wake": wake,
                "iq_wake": iq_wake}
    if len(arguments) != 1 or arguments[0] not in benches:
        raise MeasurementError(f"usage: python3 -m plevo_meas.settle {'|'.join(benches)}")
    benches[arguments[0]](run_folder())


if __name__ == "__main__":
    run_script("settle", main, sys.argv[1:])
