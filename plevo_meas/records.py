"""Long records of the channel from the Verilog-A model."""

import datetime
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from plevo_meas import model
from plevo_meas.loop import crossings
from plevo_meas.settle import FULL_SCALE_VPP, RANGE_OHMS
from plevo_meas.tone import harmonic_amplitudes, thd_db
from plevo_meas.wrdata import MeasurementError, read_columns, read_complex

CONFIGURATION = "signoff/plevo.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PARAMETERS = ["a0", "fp1", "fp2", "cin", "rout", "rf", "cf", "rlo", "clo",
              "en_white", "en_corner", "en_exponent", "in", "in_corner", "in_exponent", "idd", "riref"]
TONE_HZ = 20e3
# harmonics up to the fifth, from the last two periods
HARMONICS = 5


def fit(root, corner):
    """Run the model bench at one corner through signoff and return its fitted parameters and run folder."""
    print(f"records: fitting the model at {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIGURATION, "model", "--corner", corner],
                            cwd=root, capture_output=True, text=True)
    folder = root / "build" / "signoff" / "plevo.sim.model" / "spec" / "model" / corner
    log = folder / "command.log"
    if result.returncode != 0 or not log.is_file():
        raise MeasurementError(f"the model bench failed at {corner}: {result.stdout.strip()} {result.stderr.strip()}")
    return model.read_log_values(log.read_text(), PARAMETERS), folder


def simulate_model(root, folder, name, parameters, range_name, analysis, signal="dc 0 ac 1", source_noise=1):
    """Run one deck of the model in the fixture, in the given range, inside the model bench's run folder."""
    text = model.channel_deck(f"model record, {name}", folder / "header.spice",
                              model.model_cells(parameters), model.fixture_text(root, True),
                              analysis, range_level="{vdd}" if range_name == "high" else "0", signal=signal,
                              source_noise=source_noise)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(root / "build" / "signoff" / "plevo.sim.model" / "spice"))
    model.simulate(folder, name, text, environment)


def transistor_noise(root):
    """Run the transistor noise bench at tt through signoff and return its spectrum in each range."""
    print("records: simulating the transistor noise bench at tt", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIGURATION, "noise", "--corner", "tt"], cwd=root,
                            capture_output=True, text=True)
    folder = root / "build" / "signoff" / "plevo.sim.noise" / "spec" / "noise" / "tt"
    if result.returncode != 0:
        raise MeasurementError(f"the noise bench failed at tt: {result.stdout.strip()} {result.stderr.strip()}")
    return {range_name: read_columns(folder / f"noise_{range_name}.txt", 1) for range_name in ("high", "low")}


def noise_record(root):
    """Input-referred current noise from 1 Hz to 10 MHz in each range at tt, with a noiseless source."""
    parameters, folder = fit(root, "tt")
    spectra = {}
    for range_name in ("high", "low"):
        analysis = f"noise v(outp,outn) isignal dec 10 1 10meg\nsetplot previous\nwrdata noise_{range_name}.txt inoise_spectrum"
        simulate_model(root, folder, f"noise_{range_name}", parameters, range_name, analysis, source_noise=0)
        spectra[range_name] = read_columns(folder / f"noise_{range_name}.txt", 1)
    transistors = transistor_noise(root)

    lines = ["Input-referred current noise at tt with a noiseless source resistance, in pA/rtHz: the model, and",
             "the transistor channel's noise bench (extracted core) beside it.", "",
             f"{'frequency (Hz)':>15} {'high, model':>12} {'transistors':>12} {'low, model':>12} {'transistors':>12}"]
    frequency = spectra["high"][0]
    for decade in range(8):
        row = [f"{10**decade:15.4g}"]
        for range_name in ("high", "low"):
            for curve in (spectra[range_name], transistors[range_name]):
                density = np.interp(decade, np.log10(curve[0]), curve[1])
                row.append(f"{density * 1e12:12.4g}")
        lines.append(" ".join(row))
    lines += ["", f"Fitted op-amp noise: en {parameters['en_white'] * 1e9:.3g} nV/rtHz with a corner of "
              f"{parameters['en_corner']:.3g} Hz"
              f" and a slope of 1/f^{parameters['en_exponent']:.2f} in power,",
              f"in {parameters['in'] * 1e12:.3g} pA/rtHz into each input with a corner of {parameters['in_corner']:.3g} Hz"
              f" and a slope of 1/f^{parameters['in_exponent']:.2f}."]
    return lines


def thd_record(root):
    """THD of a 20 kHz tone against output amplitude in each range at tt, up to and past clipping."""
    parameters, folder = fit(root, "tt")
    lines = ["THD of a 20 kHz tone against differential output amplitude, model at tt, harmonics 2 to 5.",
             f"Full scale is {FULL_SCALE_VPP} Vpp differential.", ""]
    step = 1 / TONE_HZ / 400
    for range_name in ("high", "low"):
        full_scale_amplitude = FULL_SCALE_VPP / 2 / RANGE_OHMS[range_name]
        lines.append(f"{range_name} range")
        lines.append(f"{'input (uA)':>12} {'input / full scale':>20} {'output (Vpp)':>14} {'THD (dB)':>10}")
        for share in (0.25, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0):
            amplitude = share * full_scale_amplitude
            name = f"thd_{range_name}_{share:g}"
            analysis = (f"tran {step:.4g} {4 / TONE_HZ:.4g} 0 {step:.4g}\nlinearize v(outp) v(outn)\n"
                        f"wrdata {name}.txt v(outp) - v(outn)")
            simulate_model(root, folder, name, parameters, range_name, analysis,
                           signal=f"dc 0 sin(0 {amplitude:.6g} {TONE_HZ:g})")
            time, output = read_columns(folder / f"{name}.txt", 1)
            last = time >= time[-1] - 2 / TONE_HZ - 1e-15
            amplitudes = harmonic_amplitudes(time[last], output[last], TONE_HZ, HARMONICS)
            thd, output_amplitude = thd_db(amplitudes), amplitudes[0]
            lines.append(f"{amplitude * 1e6:12.4g} {share:20.3g} {2 * output_amplitude:14.4g} {thd:10.1f}")
        lines.append("")
    lines.append("The model's output limits are its default parameters, from the clipping bench at tt. Below clipping the")
    lines.append("model has no weak nonlinearity, so its THD there only shows the numerical floor. The transistor THD at")
    lines.append("full scale is the sign-off's thd_high row.")
    return lines


def bandwidth(frequency, values):
    """Return the -3 dB frequency against the value at the first frequency, and the peaking in dB."""
    magnitude = 20 * np.log10(np.abs(values))
    falls = crossings(frequency, magnitude, magnitude[0] - 3)
    if not falls:
        raise MeasurementError("the response does not fall by 3 dB in the sweep")
    return falls[0][2], max(0.0, float(magnitude.max() - magnitude[0]))


def zt_record(root):
    """Transimpedance against frequency in each range at every corner."""
    lines = ["Transimpedance of the model from 1 kHz to 200 MHz, fitted at each corner.", "",
             f"{'corner':>8} {'range':>6} {'at 100 kHz (dB ohm)':>20} {'error (dB)':>11} {'-3 dB (MHz)':>12} {'peaking (dB)':>13}"]
    for corner in CORNERS:
        parameters, folder = fit(root, corner)
        for range_name in ("high", "low"):
            name = f"zt_{range_name}"
            simulate_model(root, folder, name, parameters, range_name,
                           f"ac dec 40 1k 200meg\nwrdata {name}.txt v(outp) - v(outn)")
            frequency, output = read_complex(folder / f"{name}.txt", 1)
            magnitude_db = 20 * np.log10(np.abs(output))
            at_compare = float(np.interp(np.log10(model.COMPARE_HZ), np.log10(frequency), magnitude_db))
            edge, peaking = bandwidth(frequency, output)
            error = at_compare - 20 * math.log10(RANGE_OHMS[range_name])
            lines.append(f"{corner:>8} {range_name:>6} {at_compare:20.3f} {error:11.3f} {edge / 1e6:12.3f} {peaking:13.2f}")
    lines += ["", "The model's bandwidth follows from its two-pole fit of the op-amp. The transistor channel's bandwidths",
              "are the sign-off's rows bw_high and bw_low on the ac bench."]
    return lines


RECORDS = {"noise": noise_record, "thd": thd_record, "zt": zt_record}


def write_record(root, name, lines, failure, command=None):
    """Write a record with its command and date into doc/records/, failures included."""
    command = command or f"python3 -m plevo_meas.records {name} (make record-{name})"
    path = root / "doc" / "records" / f"{name}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/records"],
                           cwd=root, capture_output=True, text=True).stdout.strip()
    heading = [f"Plevo record: {name}",
               f"Command: {command}",
               f"Run on {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC at commit {commit or 'unknown'}"
               + (" with uncommitted changes" if dirty else ""), ""]
    ending = ["", f"FAILED: {failure}"] if failure else ["", "Completed."]
    path.write_text("\n".join(heading + lines + ending) + "\n")
    print(f"records: wrote {path.relative_to(root)}", flush=True)


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in RECORDS:
        print(f"usage: python3 -m plevo_meas.records {{{','.join(RECORDS)}}}", file=sys.stderr)
        return 2
    root = Path.cwd()
    name = arguments[0]
    try:
        lines = RECORDS[name](root)
    except MeasurementError as error:
        write_record(root, name, [], str(error))
        print(f"records: {name}: {error}", file=sys.stderr)
        return 1
    write_record(root, name, lines, None)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
