#!/usr/bin/env python3
"""Plevo datasheet tables and plots."""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from collections import namedtuple
from datetime import datetime, timezone
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from plevo_meas.clip import OVERLOAD_SPAN  # noqa: E402
from plevo_meas.settle import FULL_SCALE_VPP, RANGE_OHMS, STARTUP_CHANNELS, WAKE_EN  # noqa: E402
from plevo_meas.wrdata import MeasurementError, read_columns, read_complex  # noqa: E402

# clip bench figures, input current at clipping in uA
CLIP_FIGURES = {"high": "clip_high_ua", "low": "clip_low_ua"}

# clip bench figures beyond clipping: name pattern, heading, unit
OVERLOAD_FIGURES = [
    ("vod_twice_{range}", "Output at twice the clipping current, DC", "V"),
    ("vod_pulse_{range}", "Output at the end of the 5 us pulse", "V"),
    ("overdrive_{range}", "5 us pulse over the clipping current", ""),
    ("recovery_{range}_us", "Recovery after the 5 us pulse", "us"),
]

# Model bench figures: printed name, unit shown, scale from the printed SI value, meaning. The names must
# match what the model bench prints, or the datasheet fails.
MODEL_FIGURES = [
    ("a0", "V/V", 1, "Op-amp open-loop gain"),
    ("fp1", "kHz", 1e-3, "Op-amp first pole"),
    ("fp2", "MHz", 1e-6, "Op-amp second pole"),
    ("cin", "pF", 1e12, "Op-amp input capacitance"),
    ("rout", "Ohm", 1, "Op-amp output resistance"),
    ("rf", "kOhm", 1e-3, "Feedback resistor of each side"),
    ("cf", "pF", 1e12, "Feedback capacitor of each side"),
    ("rlo", "kOhm", 1e-3, "Low-range branch with its switch on"),
    ("clo", "fF", 1e15, "Low-range branch capacitance"),
    ("en_white", "nV/rtHz", 1e9, "Input voltage noise, white"),
    ("en_corner", "Hz", 1, "Input voltage noise, 1/f corner"),
    ("en_exponent", "", 1, "Input voltage noise, slope of the 1/f part in power"),
    ("in", "pA/rtHz", 1e12, "Input current noise, white"),
    ("in_corner", "Hz", 1, "Input current noise, 1/f corner"),
    ("in_exponent", "", 1, "Input current noise, slope of the 1/f part in power"),
    ("idd", "uA", 1e6, "Supply current, high range"),
    ("idd_low", "uA", 1e6, "Supply current, low range"),
    ("riref", "kOhm", 1e-3, "iref pin resistance at 10 uA"),
    ("zt_high_delta", "dB", 1, "Model less transistors, 100 kHz, high range"),
    ("zt_low_delta", "dB", 1, "Model less transistors, 100 kHz, low range"),
]

# the model's wake-up figures, from the model_wake bench
MODEL_WAKE_FIGURES = [
    ("tau_wake", "ns", 1e9, "Wake-up time constant"),
    ("idd_off", "nA", 1e9, "Supply current with en low"),
    ("wake_t1_delta_high", "us", 1, "Model less transistors, time to 1 % after en rises, high range"),
    ("wake_t1_delta_low", "us", 1, "Model less transistors, time to 1 % after en rises, low range"),
]

# power-down bench figures: printed name, heading, scale from the printed value
ASLEEP_FIGURES = [
    ("pd_idd", "Supply current (nA)", 1e3),
    ("pd_input_current", "Larger input-pin current (nA)", 1),
    ("pd_vcmref_current", "vcmref current (nA)", 1),
]

# wake bench figures: printed name, heading, scale
WAKE_FIGURES = [
    ("t_settle_high", "Time to 1 %, high range (us)", 1),
    ("t_settle_low", "Time to 1 %, low range (us)", 1),
    ("t_settle_toggled", "Time to 1 %, rsel raised 1 us after en (us)", 1),
    ("err_high", "Error at 20 us, high range (%)", 1),
    ("err_low", "Error at 20 us, low range (%)", 1),
    ("err_toggled", "Error at 20 us, rsel raised (%)", 1),
]

# every row of the specification in datasheet order, with its parameter and condition
ROWS = {
    "noise_1k": ("Input-referred current noise", "high range, 1 kHz, noiseless source resistance"),
    "zt_high": ("Transimpedance error against 50 kOhm", "high range, 100 kHz"),
    "zt_low": ("Transimpedance error against 5 kOhm", "low range, 100 kHz"),
    "zt_low_ss_high_supply": ("Transimpedance error against 5 kOhm", "low range, 100 kHz"),
    "bw_high": ("-3 dB bandwidth", "high range"),
    "bw_low": ("-3 dB bandwidth", "low range"),
    "pm_dm_high": ("Differential loop phase margin", "high range"),
    "pm_dm_low": ("Differential loop phase margin", "low range"),
    "pm_cm_high": ("Common-mode loop phase margin", "high range"),
    "pm_cm_low": ("Common-mode loop phase margin", "low range"),
    "settle_up": ("Settling error 5 us after a range change", "low to high, 4 uA DC input"),
    "settle_down": ("Settling error 5 us after a range change", "high to low, 4 uA DC input"),
    "mc_yield": ("Samples meeting the transimpedance and bandwidth rows", "mismatch"),
    "idd": ("Supply current", "high range, 4 uA DC input"),
    "idd_quiescent_tt": ("Supply current", "high range, 4 uA DC input"),
    "idd_quiescent": ("Supply current", "high range, 4 uA DC input"),
    "idd_low_range": ("Supply current", "low range, 4 uA DC input"),
    "psrr_high": ("Differential output per volt of vdd", "high range, 10 Hz, 4 uA DC input"),
    "psrr_low": ("Differential output per volt of vdd", "low range, 10 Hz, 4 uA DC input"),
    "vce_startup": ("Largest npn collector-emitter voltage", "every start-up sequence"),
    "vce_toggle": ("Largest npn collector-emitter voltage", "both range changes, 4 uA DC input"),
    "tail_saturation": ("Input-pair tail margin to saturation", "bases at 1.1 V"),
    "clamp_rest": ("Collector clamp current at rest", "either range, the larger of the two clamps"),
    "startup_vod": ("Output error 20 us after valid references", "4 uA DC input"),
    "startup_vocm": ("Output common-mode error against vcmref", "20 us after valid references"),
    "function_high_tt": ("Gain error of a 20 kHz tone", "high range, 0.8 Vpp output"),
    "function_low_tt": ("Gain error of a 20 kHz tone", "low range, 0.8 Vpp output"),
    "function_high": ("Gain error of a 20 kHz tone", "high range, 0.8 Vpp output"),
    "function_low": ("Gain error of a 20 kHz tone", "low range, 0.8 Vpp output"),
    "model_high": ("Model less transistors, transimpedance", "high range, 100 kHz"),
    "model_low": ("Model less transistors, transimpedance", "low range, 100 kHz"),
    "model_high_ss_high_supply": ("Model less transistors, transimpedance", "high range, 100 kHz"),
    "model_low_ss_high_supply": ("Model less transistors, transimpedance", "low range, 100 kHz"),
    "overload_hold_high": ("Least output over the output at full scale", "high range, 8 to 64 uA DC input"),
    "overload_hold_low": ("Least output over the output at full scale", "low range, 80 to 640 uA DC input"),
    "overload_recover_high": ("Recovery to within 4 mV of the final output",
                              "high range, after the 30 us pulse from 4 to 64 uA"),
    "overload_recover_low": ("Recovery to within 4 mV of the final output",
                             "low range, after the 30 us pulse from 40 to 640 uA"),
    "overload_sign_high": ("Differential output in overload", "high range, end of the 5 us pulse to 96 uA"),
    "overload_vce_high": ("Largest npn collector-emitter voltage", "high range, DC sweep and both pulses"),
    "overload_vce_low": ("Largest npn collector-emitter voltage", "low range, DC sweep and both pulses"),
    "overload_vce_high_ss_high_supply": ("Largest npn collector-emitter voltage",
                                         "high range, DC sweep and both pulses"),
    "overload_vce_low_ss_high_supply": ("Largest npn collector-emitter voltage",
                                        "low range, DC sweep and both pulses"),
    "overload_veb_high": ("Largest reverse emitter-base voltage of the input pair",
                          "high range, DC sweep and 5 us pulse"),
    "overload_veb_low": ("Largest reverse emitter-base voltage of the input pair",
                         "low range, DC sweep and 5 us pulse"),
    "offset_3sigma": ("Untrimmed differential output offset", "high range, zero input"),
    "thd_high": ("Total harmonic distortion", "high range, 0.8 Vpp output, 20 kHz"),
    "phase_high_sigma": ("Spread of the transimpedance phase at 1 MHz", "high range, one channel, mismatch"),
    "phase_low_sigma": ("Spread of the transimpedance phase at 1 MHz", "low range, one channel, mismatch"),
    "zt_low_sigma": ("Spread of the transimpedance at 100 kHz", "low range, one channel, mismatch"),
    "flat_pm_dm_high": ("Differential loop phase margin, loop broken in the flat netlist", "high range"),
    "flat_pm_dm_low": ("Differential loop phase margin, loop broken in the flat netlist", "low range"),
    "flat_pm_cm_high": ("Common-mode loop phase margin, loop broken in the flat netlist", "high range"),
    "flat_pm_cm_low": ("Common-mode loop phase margin, loop broken in the flat netlist", "low range"),
    "iq_gain_high": ("I less Q transimpedance", "high range, 100 kHz, mismatch"),
    "iq_gain_low": ("I less Q transimpedance", "low range, 100 kHz, mismatch"),
    "iq_phase_high": ("I less Q transimpedance phase", "high range, 1 MHz, mismatch"),
    "iq_phase_low": ("I less Q transimpedance phase", "low range, 1 MHz, mismatch"),
    "iq_phase_nominal": ("I less Q transimpedance phase, no mismatch", "1 MHz, the larger of the two ranges with its sign"),
    "iq_settle_up_i": ("Settling error of I 5 us after a range change", "low to high, 4 uA DC input"),
    "iq_settle_down_i": ("Settling error of I 5 us after a range change", "high to low, 4 uA DC input"),
    "iq_settle_up_q": ("Settling error of Q 5 us after a range change", "low to high, 4 uA DC input"),
    "iq_settle_down_q": ("Settling error of Q 5 us after a range change", "high to low, 4 uA DC input"),
    "iq_vce_toggle": ("Largest npn collector-emitter voltage of either channel", "both range changes, 4 uA DC input"),
    "iq_isolation_high": ("Change of the Q output while I is overloaded",
                          "high range, 4 uA DC into Q, 96 uA pulse into I"),
    "iq_isolation_low": ("Change of the Q output while I is overloaded",
                         "low range, 4 uA DC into Q, 960 uA pulse into I"),
    "pd_idd": ("Supply current with en low", "settled, the reference's current source included"),
    "pd_input_current": ("Current into either input with en low", "settled"),
    "pd_vcmref_current": ("Current into vcmref with en low", "settled"),
    "wake_settle_high": ("Settling error 20 us after en rises", "high range, 4 uA DC input"),
    "wake_settle_low": ("Settling error 20 us after en rises", "low range, 4 uA DC input"),
    "wake_settle_toggled": ("Settling error 20 us after en rises", "low to high range 1 us after en, 4 uA DC input"),
    "wake_vce": ("Largest npn collector-emitter voltage", "every wake-up, 4 uA DC input"),
    "iq_wake_settle_i": ("Settling error of I 20 us after en rises", "the worse range, 4 uA DC input"),
    "iq_wake_settle_q": ("Settling error of Q 20 us after en rises", "the worse range, 4 uA DC input"),
    "iq_wake_vce": ("Largest npn collector-emitter voltage of either channel", "asleep and waking, 4 uA DC input"),
    "model_wake_high": ("Model less transistors, time to 1 % after en rises", "high range, 4 uA DC input"),
    "model_wake_low": ("Model less transistors, time to 1 % after en rises", "low range, 4 uA DC input"),
}

# every row of the pair's own specification, with its parameter and condition
PAIR_ROWS = {
    "iq_phase_drawn": ("I less Q transimpedance phase, extracted pair",
                       "1 MHz, the larger of the two ranges with its sign"),
}

# rows of the I/Q pair section in order, from the channel's run or the pair's, which the electrical table
# leaves out
PAIR_SECTION = ("iq_gain_high", "iq_gain_low", "iq_phase_high", "iq_phase_low", "iq_phase_nominal", "iq_phase_drawn",
                "iq_settle_up_i", "iq_settle_down_i", "iq_settle_up_q", "iq_settle_down_q", "iq_vce_toggle",
                "iq_isolation_high", "iq_isolation_low")

# rows of the overload section in order, which the electrical table leaves out
OVERLOAD_SECTION = ("overload_hold_high", "overload_hold_low", "overload_recover_high", "overload_recover_low",
                    "overload_sign_high", "overload_vce_high", "overload_vce_low",
                    "overload_vce_high_ss_high_supply", "overload_vce_low_ss_high_supply", "overload_veb_high",
                    "overload_veb_low")

# rows of the power-down section in order, which the electrical table leaves out
POWERDOWN_SECTION = ("pd_idd", "pd_input_current", "pd_vcmref_current", "wake_settle_high", "wake_settle_low",
                     "wake_settle_toggled", "wake_vce", "iq_wake_settle_i", "iq_wake_settle_q", "iq_wake_vce",
                     "model_wake_high", "model_wake_low")

# rows shown on another scale than printed
ROW_SCALES = {"mc_yield": (30, "of 30")}

# plots
PLOT_CORNERS = ("tt", "ss_hot", "ff_cold")
TRANSIENT_CORNER = "tt"
CORNER_STYLES = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}
RANGE_COLOURS = {"high": "tab:blue", "low": "tab:orange"}
# the wake-up plot's span, in us from en rising
WAKE_SHOWN = (-0.5, 3.0)
PLOT_WIDTH_INCHES = 7.0
PLOT_DPI = 100

MARKER = re.compile(r"<!-- (BEGIN|END) generated: ([\w-]+) -->")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
LOGS = ("run.log", "post.log", "command.log")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
LEAF_CELLS = ("plevo_bias", "plevo_input_stage", "plevo_second_stage", "plevo_cmfb", "plevo_feedback")

Value = namedtuple("Value", "where value unit netlist")
Run = namedtuple("Run", "folder config report values date")


class DatasheetError(Exception):
    """Raised when a needed run, file, section or figure is missing or unreadable."""


def read_figures(folder, names):
    """Return the named figures that a bench printed as 'name = value' into its run folder's logs."""
    folder = Path(folder)
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no {' or '.join(LOGS)}, so the bench did not run there")
    printed = {}
    for log in logs:
        for line_number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            match = FIGURE_LINE.match(line)
            if not match or match[1] not in names:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise DatasheetError(f"{log}:{line_number}: {match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{log}:{line_number}: {match[1]} is {match[2]}")
            if match[1] in printed and printed[match[1]] != value:
                raise DatasheetError(f"{log}:{line_number}: {match[1]} printed twice, "
                                     f"as {printed[match[1]]:g} and {value:g}")
            printed[match[1]] = value
    missing = [name for name in names if name not in printed]
    if missing:
        raise DatasheetError(f"{folder}: {', '.join(missing)} not printed in {' or '.join(log.name for log in logs)}")
    return {name: printed[name] for name in names}


def read_values(path):
    """Return the rows of a run's values.csv, each a list of Values."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header} is not {','.join(VALUES_HEADER)}")
        for fields in reader:
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{reader.line_num}: {len(fields)} fields, "
                                     f"expected {len(VALUES_HEADER)}")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{reader.line_num}: value {text!r} of {row} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{reader.line_num}: value of {row} is {text}")
            values.setdefault(row, []).append(Value(where, value, unit, netlist))
    return values


def load_configuration(path):
    """Return a sign-off configuration with its included files merged in."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        with path.open("rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None

    merged = {key: [] for key in ("corner", "spec", "bench", "cell")}
    merged["library"] = {}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = load_configuration(ROOT / name)
        for key in ("corner", "spec", "bench", "cell"):
            merged[key] += part[key]
        merged["library"].update(part["library"])
    for key in ("corner", "spec", "bench", "cell"):
        merged[key] += config.get(key, [])
    merged["name"] = config.get("name", path.stem)
    merged["library"].update(config.get("library", {}))
    return merged


def read_report(folder):
    """Return a run's report.json and the date it was written."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so {folder} holds no finished sign-off run")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    for key in ("name", "verdict", "checks", "inputs", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r} section")
    date = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).date().isoformat()
    return report, date


def load_run(folder):
    """Return a sign-off run folder with its configuration, report and values."""
    folder = Path(folder)
    report, date = read_report(folder)
    config = load_configuration(ROOT / "signoff" / f"{report['name']}.toml")
    values = read_values(folder / "spec" / "values.csv")
    return Run(folder, config, report, values, date)


def git(*arguments):
    """Return the output of a git command in the project."""
    try:
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {error}") from None
    return result.stdout


def changed_inputs(report):
    """Return the run's inputs under version control whose content differs from the working tree."""
    tracked = set(git("ls-files", "-z").split("\0"))
    changed = []
    for name, digest in report["inputs"].items():
        if name not in tracked:
            continue
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def number(value):
    """Format a figure for a table."""
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        mantissa, exponent = f"{value:.2e}".split("e")
        return f"{mantissa}e{int(exponent)}"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def table(header, rows):
    """Return a Markdown table."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def spoken_list(names):
    """Join names as in a sentence: a, b and c."""
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def corner_names(config):
    return [corner["name"] for corner in config["corner"]]


def bench_names(config):
    return {bench["name"] for bench in config["bench"]}


def drawn_cells(config):
    """Return the cells that a configuration gives a layout, from its library and its own cell entries."""
    library = config.get("library", {})
    layouts = {name: library.get("layout", "") for name in library.get("cells", [])}
    layouts.update({cell["name"]: cell.get("layout", layouts.get(cell["name"], "")) for cell in config["cell"]})
    return [name for name, layout in layouts.items() if layout]


def source_label(config):
    """Name what the channel's benches simulate, from the cells that the configuration draws."""
    drawn = drawn_cells(config)
    if sorted(drawn) == sorted(LEAF_CELLS):
        return "extracted leaves"
    if not drawn:
        return "schematic"
    return "extracted " + ", ".join(drawn)


def row_corners(spec, corners):
    """Return the corners that a row runs at: its own, tt alone for mismatch samples, or every corner."""
    if "corners" in spec:
        return spec["corners"]
    return ["tt"] if "samples" in spec else corners


def corner_condition(spec):
    """Describe where a row runs when it runs at fewer than every corner."""
    corners = spec.get("corners")
    listed = spoken_list(corners) if corners else "every corner"
    if "samples" in spec:
        listed = spoken_list(corners or ["tt"])
        statistic = ", mean and 3 sigma" if spec.get("statistic") == "3sigma" else ""
        return f"{spec['samples']} samples at {listed}{statistic}"
    if "at" in spec:
        units = {"vdd": " V", "temp": " C"}
        settings = ", ".join(f"{name} {value}{units.get(name, '')}" for name, value in spec["at"].items())
        return f"{listed} at {settings}"
    if corners:
        return f"{listed} only"
    return ""


def limit_text(spec, scale=1):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low * scale)} to {number(high * scale)}"
    if high is not None:
        return f"at most {number(high * scale)}"
    if low is not None:
        return f"at least {number(low * scale)}"
    raise DatasheetError(f"row {spec['name']} has no limit")


def summarise_row(spec, values, corners, origin="values.csv"):
    """Return the least, typical (tt) and greatest value of a row, the typical None where the row has none.

    A row with its own settings (at) has a typical value only where it runs at tt with a single setting.
    """
    name = spec["name"]
    found = values.get(name, [])
    plain = "samples" not in spec and "at" not in spec
    for corner in row_corners(spec, corners):
        if plain:
            present = any(value.where == corner for value in found)
        else:
            present = any(value.where.startswith((corner + " ", corner + ",")) for value in found)
        if not present:
            raise DatasheetError(f"{origin}: row {name} has no value at {corner}")
    for value in found:
        if value.unit != spec.get("unit", ""):
            raise DatasheetError(f"{origin}: row {name} is in {value.unit!r}, the specification's in "
                                 f"{spec.get('unit', '')!r}")
    numbers = [value.value for value in found]
    typical = [value.value for value in found if value.where == "tt"]
    if plain:
        return min(numbers), (typical[0] if typical else None), max(numbers)
    typical = [value.value for value in found if value.where.startswith("tt ")]
    single = "samples" not in spec and len(typical) == 1
    return min(numbers), (typical[0] if single else None), max(numbers)


def row_status(report, spec, origin="report.json"):
    """Return a row's status as the run's report gives it."""
    check = report["checks"].get("spec")
    if check is None:
        raise DatasheetError(f"{origin}: no spec check")
    name = spec["name"]
    if spec.get("stretch"):
        pattern = re.compile(rf"^stretch row {re.escape(name)}, ([^:]+):")
        for note in check.get("notes", []):
            match = pattern.match(note)
            if match:
                return match[1].replace(" on the schematic", "") + " (stretch)"
        raise DatasheetError(f"{origin}: no note on stretch row {name}")
    for item in check.get("items", []):
        if item.get("name") == name:
            if item.get("status") == "pass":
                return "met"
            return "pending" if item.get("pending") else "not met"
    raise DatasheetError(f"{origin}: no item for row {name}")


def electrical_section(run):
    """Return the electrical characteristics table of the channel's run."""
    specs = {spec["name"]: spec for spec in run.config["spec"]}
    if set(specs) != set(ROWS):
        unknown = sorted(set(specs) - set(ROWS))
        lost = sorted(set(ROWS) - set(specs))
        raise DatasheetError(f"rows of the specification and of the datasheet differ: "
                             f"not in the datasheet {unknown}, not in the specification {lost}")
    benches = bench_names(run.config)
    corners = corner_names(run.config)
    label = source_label(run.config)

    rows, skipped = [], {}
    for name, (parameter, condition) in ROWS.items():
        if name in PAIR_SECTION or name in OVERLOAD_SECTION or name in POWERDOWN_SECTION:
            continue
        spec = specs[name]
        bench = spec["figure"].split(".")[0]
        scale, unit = ROW_SCALES.get(name, (1, spec.get("unit", "")))
        where = corner_condition(spec)
        source = "model less " + label if bench in ("model", "model_wake") else label
        if bench in benches:
            least, typical, greatest = summarise_row(spec, run.values, corners, run.folder / "spec" / "values.csv")
            shown = "-" if typical is None else number(typical * scale)
            figures = [number(least * scale), shown, number(greatest * scale)]
        else:
            skipped.setdefault(bench, []).append(name)
            figures = ["not run"] * 3
        rows.append([name, parameter, ", ".join(part for part in (condition, where) if part), *figures,
                     unit, limit_text(spec, scale), source, row_status(run.report, spec, run.folder / "report.json")])

    text = table(["Row", "Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Status"], rows)
    for bench, names in skipped.items():
        text += (f"\n\n{'Rows' if len(names) > 1 else 'Row'} {' and '.join(names)} "
                 f"{'were' if len(names) > 1 else 'was'} not run, because the configuration "
                 f"{run.config['name']} has no bench named {bench}.")
    return text


def run_section(runs, commit, draft_files):
    """Name the runs that the tables and plots come from, with the corners of the first, the channel's."""
    listed = spoken_list(f"{run.config['name']} (written on {run.date}, verdict SIGNOFF {run.report['verdict']})"
                         for run in runs)
    text = (f"The tables and plots of this datasheet come from the sign-off runs of the configurations {listed}, "
            f"on commit {commit}.")
    if draft_files:
        text += (f" This is a development draft. The runs' inputs differ from commit {commit} in "
                 f"{', '.join(draft_files)}, so the figures do not describe that commit.")

    rows = []
    for corner in runs[0].config["corner"]:
        models = [corner.get(kind, "typical") for kind in ("res", "cap", "hbt")]
        rows.append([corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C",
                     models[0] if len(set(models)) == 1 else ", ".join(models)])
    return text + "\n\n" + table(["Corner", "Process", "vdd", "Temperature", "Resistors, capacitors, HBT"], rows)


def corner_folders(folder, config):
    """Return a bench's corner folders in the configuration's corner order."""
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder, so the bench did not run")
    order = {name: index for index, name in enumerate(corner_names(config))}
    folders = sorted((path for path in folder.iterdir() if path.is_dir()),
                     key=lambda path: (order.get(path.name, len(order)), path.name))
    if not folders:
        raise DatasheetError(f"{folder}: no corner folder")
    return folders


def section_rows(run, names):
    """Return the table of a section's rows of the specification, in the given order."""
    specs = {spec["name"]: spec for spec in run.config["spec"]}
    missing = [name for name in names if name not in specs]
    if missing:
        raise DatasheetError(f"the configuration {run.config['name']} has no row {', '.join(missing)}")
    values_path = run.folder / "spec" / "values.csv"
    label = source_label(run.config)
    row_lines = []
    for name in names:
        spec = specs[name]
        parameter, condition = ROWS[name]
        least, typical, greatest = summarise_row(spec, run.values, corner_names(run.config), values_path)
        where = corner_condition(spec)
        source = "model less " + label if spec["figure"].startswith(("model.", "model_wake.")) else label
        row_lines.append([name, parameter, ", ".join(part for part in (condition, where) if part), number(least),
                          "-" if typical is None else number(typical), number(greatest), spec.get("unit", ""),
                          limit_text(spec), source, row_status(run.report, spec, run.folder / "report.json")])
    header = ["Row", "Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Status"]
    return table(header, row_lines)


def overload_section(run):
    """Return each range's clipping current, the overload rows, and the figures beyond clipping of the clip bench."""
    if "clip" not in bench_names(run.config):
        raise DatasheetError(f"the configuration {run.config['name']} has no bench named clip, "
                             "so the overload section can't be written")
    overload_names = [pattern.format(range=range_name) for pattern, *_ in OVERLOAD_FIGURES for range_name in CLIP_FIGURES]
    figures = {path.name: read_figures(path, list(CLIP_FIGURES.values()) + overload_names)
               for path in corner_folders(run.folder / "spec" / "clip", run.config)}
    if "tt" not in figures:
        raise DatasheetError(f"{run.folder / 'spec' / 'clip'}: no tt folder")

    # clipping current of each range
    rows = []
    for range_name, figure in CLIP_FIGURES.items():
        ohms = RANGE_OHMS[range_name]
        full_scale = FULL_SCALE_VPP / 2 / ohms * 1e6
        least_corner = min(figures, key=lambda corner: figures[corner][figure])
        least = figures[least_corner][figure]
        rows.append([range_name, f"{ohms / 1e3:g} kOhm", f"{FULL_SCALE_VPP:g} Vpp", f"{full_scale:g}",
                     number(figures["tt"][figure]), f"{number(least)} at {least_corner}", f"{least / full_scale:.2f}"])
    corners = spoken_list(figures)
    text = (table(["Range", "Transimpedance", "Full-scale output", "Full-scale input (uA peak)",
                   "Clipping input at tt (uA)", "Least clipping input (uA)", "Least clipping over full scale"], rows)
            + f"\n\nThe clipping currents are the figures {' and '.join(CLIP_FIGURES.values())} of the clip "
            f"bench at {corners}.")

    # overload rows of the specification
    text += "\n\n" + section_rows(run, OVERLOAD_SECTION)

    # figures beyond clipping
    overload_rows = []
    for pattern, heading, unit in OVERLOAD_FIGURES:
        cells = [heading + (f" ({unit})" if unit else "")]
        for range_name in CLIP_FIGURES:
            name = pattern.format(range=range_name)
            values = [figures[corner][name] for corner in figures]
            cells.append(f"{number(figures['tt'][name])} ({number(min(values))} to {number(max(values))})")
        overload_rows.append(cells)
    names = spoken_list(pattern.format(range="high") for pattern, *_ in OVERLOAD_FIGURES)
    return (text + "\n\n"
            + table(["Beyond clipping, at tt (least to greatest over the corners)", "High range", "Low range"],
                    overload_rows)
            + f"\n\nThe figures beyond clipping are {names} of the clip bench, and the same figures of the low "
            "range, at the same corners.")


def powerdown_section(run):
    """Return the currents asleep and the wake-up figures at each corner, and the power-down rows."""
    benches = bench_names(run.config)
    for bench in ("powerdown", "wake"):
        if bench not in benches:
            raise DatasheetError(f"the configuration {run.config['name']} has no bench named {bench}, "
                                 "so the power-down section can't be written")
    for spec in run.config["spec"]:
        bench = spec["figure"].split(".")[0]
        if spec["name"] in POWERDOWN_SECTION and bench not in benches:
            raise DatasheetError(f"the configuration {run.config['name']} has no bench named {bench}, "
                                 f"so row {spec['name']} can't be shown")

    # currents asleep and wake-up figures at each corner
    tables = []
    for bench, figures in (("powerdown", ASLEEP_FIGURES), ("wake", WAKE_FIGURES)):
        folder = run.folder / "spec" / bench
        names = [name for name, *_ in figures]
        printed = {path.name: read_figures(path, names) for path in corner_folders(folder, run.config)}
        if "tt" not in printed:
            raise DatasheetError(f"{folder}: no tt folder")
        rows = [[corner] + [number(values[name] * scale) for name, _, scale in figures]
                for corner, values in printed.items()]
        tables.append(table(["Corner"] + [heading for _, heading, _ in figures], rows))
        tables.append(f"These are {spoken_list(names)} of the {bench} bench at {spoken_list(printed)}.")

    return "\n\n".join(tables + [section_rows(run, POWERDOWN_SECTION)])


def read_sweep(path):
    """Return the input current and the differential output of a clip bench DC sweep."""
    try:
        current, output, *_ = read_columns(path, 6)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    if current[0] != 0 or np.any(np.diff(current) <= 0):
        raise DatasheetError(f"{path}: the input current does not rise from zero")
    return current, output


def core_section(core):
    """Return the drawn core's area, DRC and LVS from the core's run."""
    checks = core.report["checks"]
    for name in ("drc", "lvs"):
        if name not in checks:
            raise DatasheetError(f"{core.folder / 'report.json'}: no {name} check")
    cells = drawn_cells(core.config)
    if not cells:
        raise DatasheetError(f"the configuration {core.config['name']} draws no cell")
    area_rows = {spec["figure"]: spec["name"] for spec in core.config["spec"] if spec["figure"].endswith(".area_um2")}

    rows, total = [], 0.0
    for cell in cells:
        figure = f"{cell}.area_um2"
        if figure in area_rows and area_rows[figure] in core.values:
            area = core.values[area_rows[figure]][0].value
        elif figure in core.report["figures"]:
            area = core.report["figures"][figure]
        else:
            raise DatasheetError(f"{core.folder}: no area of {cell} in values.csv or report.json")
        total += area
        results = []
        for check in ("drc", "lvs"):
            item = next((item for item in checks[check].get("items", []) if item.get("name") == cell), None)
            if item is None:
                raise DatasheetError(f"{core.folder / 'report.json'}: no {check} item for {cell}")
            results.append(item["text"] if item.get("status") == "pass" else f"{item.get('status')}: {item['text']}")
        rows.append([cell, f"{area:.0f}", *results])
    return (table(["Cell", "Area (um2)", "DRC", "LVS"], rows)
            + f"\n\nThe drawn leaves take {total:.0f} um2 in all.")


LefPin = namedtuple("LefPin", "name direction layers box")


def read_lef(path, cell=None):
    """Return a macro's size (width, height in um) and its pins, placed from its lower left corner, from a LEF file.

    With a cell given, the LEF's macro must be that cell.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    size, origin, pins, pin, layer, macros = None, (0.0, 0.0), [], None, None, []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        try:
            if words[0] == "MACRO":
                macros.append(words[1])
            elif words[0] == "SIZE":
                size = (float(words[1]), float(words[3]))
            elif words[0] == "ORIGIN":
                origin = (float(words[1]), float(words[2]))
            elif words[0] == "PIN":
                pin = {"name": words[1], "direction": "", "layers": [], "rects": []}
            elif pin and words[0] == "DIRECTION":
                pin["direction"] = words[1].lower()
            elif pin and words[0] == "LAYER":
                layer = words[1]
            elif pin and words[0] == "RECT":
                x1, y1, x2, y2 = (float(word) for word in words[1:5])
                pin["rects"].append([x1 + origin[0], y1 + origin[1], x2 + origin[0], y2 + origin[1]])
                if layer not in pin["layers"]:
                    pin["layers"].append(layer)
            elif pin and words[:2] == ["END", pin["name"]]:
                if not pin["rects"]:
                    raise DatasheetError(f"{path}: pin {pin['name']} has no RECT")
                rects = np.array(pin["rects"])
                box = (rects[:, 0].min(), rects[:, 1].min(), rects[:, 2].max(), rects[:, 3].max())
                pins.append(LefPin(pin["name"], pin["direction"], pin["layers"], box))
                pin = None
        except (IndexError, ValueError):
            raise DatasheetError(f"{path}:{line_number}: unreadable line {line.strip()!r}") from None
    if cell is not None and macros != [cell]:
        raise DatasheetError(f"{path}: holds the macros {macros}, not {cell} alone")
    if size is None:
        raise DatasheetError(f"{path}: no SIZE")
    if pin is not None:
        raise DatasheetError(f"{path}: pin {pin['name']} has no END")
    if not pins:
        raise DatasheetError(f"{path}: no PIN")
    return size, pins


def pin_edge(box, size):
    """Name the macro edge that a pin's box touches, or 'inside'."""
    x1, y1, x2, y2 = box
    width, height = size
    touching = [edge for edge, gap in (("left", x1), ("right", width - x2), ("bottom", y1), ("top", height - y2))
                if gap < 1e-3]
    return " and ".join(touching) if touching else "inside"


def macro_description(run, lef_path):
    """Return a drawn macro's size, checks and pins, from its run and its LEF."""
    report_path = run.folder / "report.json"
    checks = run.report["checks"]
    cells = drawn_cells(run.config)
    if len(cells) != 1:
        raise DatasheetError(f"the configuration {run.config['name']} draws {len(cells)} cells, not one macro")
    cell = cells[0]
    results = []
    for name in ("drc", "lvs", "lef"):
        items = [item for item in checks.get(name, {}).get("items", [])
                 if item.get("name") == cell or item.get("name", "").startswith(cell + "/")]
        if not items:
            raise DatasheetError(f"{report_path}: no {name} item for {cell}")
        texts = [item["text"] if item.get("status") == "pass" else f"{item.get('status')}: {item['text']}"
                 for item in items]
        results.append(f"{name.upper()}: {', '.join(texts)}")
    area = run.report["figures"].get(f"{cell}.area_um2")
    if area is None:
        raise DatasheetError(f"{report_path}: no area of {cell}")

    size, pins = read_lef(lef_path, cell)
    pin_rows = []
    for pin in pins:
        x1, y1, x2, y2 = pin.box
        pin_rows.append([pin.name, pin.direction, ", ".join(pin.layers), f"{(x1 + x2) / 2:.2f}", f"{(y1 + y2) / 2:.2f}",
                         pin_edge(pin.box, size)])

    return (f"The macro {cell} is {size[0]:g} um wide and {size[1]:g} um high ({area:.0f} um2). "
            f"{'. '.join(results)}.\n\n"
            + table(["Pin", "Direction", "Layer", "x (um)", "y (um)", "Edge"], pin_rows)
            + "\n\nThe pin positions are the centres of the pins' shapes in the macro's LEF, measured from the "
            "macro's lower left corner.")


def macro_section(macro, lef_path):
    """Return the channel macro's size, checks, pins and rows from its run and its LEF."""
    corners = corner_names(macro.config)
    row_lines = []
    for spec in macro.config["spec"]:
        least, typical, greatest = summarise_row(spec, macro.values, corners, macro.folder / "spec" / "values.csv")
        status = row_status(macro.report, spec, macro.folder / "report.json")
        row_lines.append([spec["name"], number(least), "-" if typical is None else number(typical), number(greatest),
                          spec.get("unit", ""), limit_text(spec), status])

    return (macro_description(macro, lef_path)
            + " The rows below are simulated on the macro extracted flat, so the top-level wiring counts.\n\n"
            + table(["Row", "Min", "Typ", "Max", "Unit", "Limit", "Status"], row_lines))


def sample_intervals(spec, values, origin="values.csv"):
    """Return each corner's interval of a 3 sigma row, as (corner, mean - 3 sigma, mean + 3 sigma).

    The run writes the two edges of the interval as two values under one place, and no mean.
    """
    name = spec["name"]
    intervals = []
    for corner in row_corners(spec, []):
        where = f"{corner}, 3sigma of {spec['samples']} samples"
        edges = [value.value for value in values.get(name, []) if value.where == where]
        if len(edges) != 2:
            raise DatasheetError(f"{origin}: row {name} has {len(edges)} values at {where!r}, not the two edges "
                                 "of its interval")
        intervals.append((corner, min(edges), max(edges)))
    unknown = sorted({value.where for value in values.get(name, [])} -
                     {f"{corner}, 3sigma of {spec['samples']} samples" for corner, *_ in intervals})
    if unknown:
        raise DatasheetError(f"{origin}: row {name} has values at {', '.join(map(repr, unknown))}, "
                             "which its specification does not run")
    return intervals


def pair_section(channel, pair, lef_path, commit, draft):
    """Return the I/Q pair's size, checks and pins, and its rows from the channel's run and its own."""
    channel_specs = {spec["name"]: spec for spec in channel.config["spec"]}
    pair_specs = {spec["name"]: spec for spec in pair.config["spec"]}
    if set(pair_specs) != set(PAIR_ROWS):
        raise DatasheetError(f"rows of the configuration {pair.config['name']} and of the datasheet's pair section "
                             f"differ: not in the datasheet {sorted(set(pair_specs) - set(PAIR_ROWS))}, "
                             f"not in the configuration {sorted(set(PAIR_ROWS) - set(pair_specs))}")

    rows, monte_carlo, samples = [], [], set()
    for name in PAIR_SECTION:
        run, specs = (pair, pair_specs) if name in PAIR_ROWS else (channel, channel_specs)
        if name not in specs:
            raise DatasheetError(f"the configuration {run.config['name']} has no row {name}")
        spec = specs[name]
        parameter, condition = PAIR_ROWS.get(name) or ROWS[name]
        bench = spec["figure"].split(".")[0]
        if bench not in bench_names(run.config):
            raise DatasheetError(f"the configuration {run.config['name']} has no bench named {bench}, "
                                 f"so row {name} can't be shown")
        values_path = run.folder / "spec" / "values.csv"
        least, typical, greatest = summarise_row(spec, run.values, corner_names(run.config), values_path)
        label = f"{run.config['name']} on commit {commit}" + (", draft" if draft else "")
        where = corner_condition(spec)
        rows.append([name, parameter, ", ".join(part for part in (condition, where) if part), number(least),
                     "-" if typical is None else number(typical), number(greatest), spec.get("unit", ""),
                     limit_text(spec), source_label(run.config), label,
                     row_status(run.report, spec, run.folder / "report.json")])

        # list each corner's mean and 3 sigma
        if "samples" in spec:
            if spec.get("statistic") != "3sigma":
                raise DatasheetError(f"row {name} has the statistic {spec.get('statistic')!r}, and the pair "
                                     "section shows only 3sigma rows")
            samples.add(spec["samples"])
            for corner, low, high in sample_intervals(spec, run.values, values_path):
                monte_carlo.append([name, corner, number((low + high) / 2), number((high - low) / 2),
                                    f"{number(low)} to {number(high)}", spec.get("unit", ""), limit_text(spec)])

    text = (macro_description(pair, lef_path) + "\n\n"
            + table(["Row", "Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run", "Status"],
                    rows))
    if monte_carlo:
        counts = " or ".join(str(count) for count in sorted(samples))
        text += (f"\n\nThe mismatch rows run {counts} fixed-seed samples of the pair at each of their corners, "
                 "and each is judged on the interval from its mean less 3 sigma to its mean plus 3 sigma, which "
                 "must lie within the limit. Min and max above are the outer edges of those intervals over the "
                 "corners. The run records only the two edges of each interval, so the mean and 3 sigma below are "
                 "its centre and half its width.\n\n"
                 + table(["Row", "Corner", "Mean", "3 sigma", "Interval", "Unit", "Limit"], monte_carlo))
    return text


def model_section(run):
    """Return the model bench's parameters at each corner, or say why there are none."""
    if "model" not in bench_names(run.config):
        print(f"datasheet: the configuration {run.config['name']} has no bench named model, "
              "so the model section is left without parameters", flush=True)
        return (f"The configuration {run.config['name']} has no bench named model, so this run gives no "
                "model parameters.")
    if "model_wake" not in bench_names(run.config):
        raise DatasheetError(f"the configuration {run.config['name']} has a bench named model and none named "
                             "model_wake, so the model's wake-up parameters are missing")
    # the model bench also runs where an own row adds a supply, which the wake-up rows leave out
    rows, corners = [], None
    for bench, entries in (("model", MODEL_FIGURES), ("model_wake", MODEL_WAKE_FIGURES)):
        folders = corner_folders(run.folder / "spec" / bench, run.config)
        names = [name for name, *_ in entries]
        figures = {path.name: read_figures(path, names) for path in folders}
        if corners is None:
            corners = list(figures)
        elif not set(figures) <= set(corners):
            raise DatasheetError(f"the {bench} bench ran at {', '.join(figures)}, the model bench at "
                                 f"{', '.join(corners)}")
        rows += [[f"{meaning} ({name})", unit,
                  *(number(figures[corner][name] * scale) if corner in figures else "not run" for corner in corners)]
                 for name, unit, scale, meaning in entries]
    return table(["Parameter", "Unit", *corners], rows)


def specification_limit(config, figure, bound):
    """Return the specification's bound (min or max) on a bench figure."""
    for spec in config["spec"]:
        if spec["figure"] == figure and bound in spec:
            return spec[bound]
    raise DatasheetError(f"the configuration {config['name']} has no {bound} on {figure}")


def plot_footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.4")


def png(figure):
    """Return a figure as PNG bytes without a timestamp or version, so that a rerun gives the same file."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)
    return buffer.getvalue()


def new_figure(rows=1, height=4.2):
    figure, axes = plt.subplots(rows, 1, figsize=(PLOT_WIDTH_INCHES, height), sharex=True, squeeze=False)
    return figure, axes[:, 0]


def corner_plot(run, bench, curve, ylabel, origin, marker=None):
    """Plot one curve of each range at the plot corners on log axes, from a bench's wrdata files.

    curve(folder, range_name) returns the frequency and the values to plot.
    """
    figure, (axes,) = new_figure()
    for corner in PLOT_CORNERS:
        for range_name in ("high", "low"):
            frequency, values = curve(run.folder / "spec" / bench / corner, range_name)
            axes.loglog(frequency, values, CORNER_STYLES[corner], color=RANGE_COLOURS[range_name],
                        label=f"{range_name} range, {corner}")
    if marker:
        marker(axes)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    plot_footer(figure, f"{bench} bench at {', '.join(PLOT_CORNERS)}, {origin}")
    return png(figure)


def transimpedance_plot(run, origin):
    """Plot each range's differential transimpedance at the plot corners."""
    def curve(folder, range_name):
        frequency, output = read_complex(folder / f"zt_{range_name}.txt", 1)
        return frequency, np.abs(output) / 1e3

    return corner_plot(run, "ac", curve, "Transimpedance (kOhm)", origin)


def noise_plot(run, origin):
    """Plot each range's input-referred current noise at the plot corners, with the 1 kHz limit."""
    limit = specification_limit(run.config, "noise.in_1k", "max")

    def curve(folder, range_name):
        frequency, density = read_columns(folder / f"noise_{range_name}.txt", 1)
        return frequency, density * 1e12

    def marker(axes):
        axes.plot([1e3], [limit], "v", color="tab:red", label=f"limit at 1 kHz, high range ({limit:g} pA/rtHz)")

    return corner_plot(run, "noise", curve, "Input current noise (pA/rtHz)", origin, marker)


def toggle_plot(run, origin):
    """Plot the toggled channel's output against both settled ranges, and its npn VCE."""
    limit = specification_limit(run.config, "toggle.vce_max", "max")
    time, toggled, high, low, collector1, collector2, tail = read_columns(
        run.folder / "spec" / "toggle" / TRANSIENT_CORNER / "toggle.txt", 6)
    microseconds = time * 1e6
    figure, (output, vce) = new_figure(2, 5.0)
    output.plot(microseconds, toggled, color="tab:green", label="toggled channel")
    output.plot(microseconds, high, "--", color=RANGE_COLOURS["high"], label="settled high range")
    output.plot(microseconds, low, "--", color=RANGE_COLOURS["low"], label="settled low range")
    output.set_ylabel("outp - outn (V)")
    output.legend(fontsize=7)
    vce.plot(microseconds, np.maximum(collector1, collector2) - tail, color="tab:green", label="largest npn VCE")
    vce.axhline(limit, color="tab:red", linestyle=":", label=f"limit {limit:g} V")
    vce.set_ylabel("VCE (V)")
    vce.set_xlabel("Time (us)")
    vce.legend(fontsize=7)
    for axes in (output, vce):
        axes.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    plot_footer(figure, f"toggle bench at {TRANSIENT_CORNER}, {origin}")
    return png(figure)


def startup_plot(run, origin):
    """Plot every start-up channel's differential output and largest npn VCE on a log time axis."""
    limit = specification_limit(run.config, "startup.vce_max", "max")
    folder = run.folder / "spec" / "startup" / TRANSIENT_CORNER
    count = len(STARTUP_CHANNELS)
    outputs = read_columns(folder / "startup_outputs.txt", 2 * (count + 2))
    collectors = read_columns(folder / "startup_collectors.txt", 3 * count)
    time = outputs[0]
    if collectors[0].shape != time.shape or not np.allclose(collectors[0], time):
        raise DatasheetError(f"{folder}: the start-up files have different time points")

    colours = plt.get_cmap("tab10").colors
    shown = time > 0
    microseconds = time[shown] * 1e6
    figure, (output, vce) = new_figure(2, 5.6)
    for index, (name, _, _) in enumerate(STARTUP_CHANNELS):
        differential = outputs[1 + 2 * index] - outputs[2 + 2 * index]
        output.plot(microseconds, differential[shown], color=colours[index], label=name)
        largest = np.maximum(collectors[1 + 3 * index], collectors[2 + 3 * index]) - collectors[3 + 3 * index]
        vce.plot(microseconds, largest[shown], color=colours[index])
    vce.axhline(limit, color="tab:red", linestyle=":", label=f"limit {limit:g} V")
    output.set_xscale("log")
    output.set_xlim(1, microseconds[-1])
    output.set_ylabel("outp - outn (V)")
    output.legend(fontsize=6, ncol=3)
    vce.set_ylabel("Largest npn VCE (V)")
    vce.set_xlabel("Time from the start of the supply ramp (us)")
    vce.legend(fontsize=7)
    for axes in (output, vce):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    plot_footer(figure, f"startup bench at {TRANSIENT_CORNER}, {origin}")
    return png(figure)


def overload_plot(run, origin):
    """Plot each range's DC sweep at every corner of the clip bench, with the span that the hold rows judge."""
    folders = corner_folders(run.folder / "spec" / "clip", run.config)
    colours = plt.get_cmap("tab10").colors
    figure, axes = plt.subplots(2, 1, figsize=(PLOT_WIDTH_INCHES, 5.6), squeeze=False)
    for panel, range_name in zip(axes[:, 0], CLIP_FIGURES):
        full_scale = FULL_SCALE_VPP / 2 / RANGE_OHMS[range_name] * 1e6
        for index, folder in enumerate(folders):
            current, output = read_sweep(folder / f"clip_{range_name}.txt")
            panel.plot(current * 1e6, output, color=colours[index % len(colours)], label=folder.name)
        panel.axvspan(full_scale, OVERLOAD_SPAN * full_scale, color="0.9", zorder=0,
                      label=f"full scale to {OVERLOAD_SPAN} times")
        panel.axhline(FULL_SCALE_VPP / 2, color="0.4", linestyle=":",
                      label=f"full-scale output {FULL_SCALE_VPP / 2:g} V")
        panel.set_title(f"{range_name} range, {RANGE_OHMS[range_name] / 1e3:g} kOhm", fontsize=9)
        panel.set_ylabel("outp - outn (V)")
        panel.set_xlim(left=0)
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=6, ncol=4, loc="lower right")
    axes[-1, 0].set_xlabel("Input current (uA)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    plot_footer(figure, f"clip bench at {', '.join(folder.name for folder in folders)}, {origin}")
    return png(figure)


def wake_plot(run, origin):
    """Plot the differential output of each waking channel against the time after en rises, with the settled ones."""
    try:
        columns = read_columns(run.folder / "spec" / "wake" / TRANSIENT_CORNER / "wake.txt", 14)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    time, (high, low, toggled, settled_high, settled_low) = columns[0], columns[1:6]
    microseconds = (time - WAKE_EN) * 1e6
    shown = (microseconds >= WAKE_SHOWN[0]) & (microseconds <= WAKE_SHOWN[1])
    if np.count_nonzero(shown) < 2:
        raise DatasheetError(f"{run.folder / 'spec' / 'wake' / TRANSIENT_CORNER}: wake.txt holds no time from "
                             f"{WAKE_SHOWN[0]} to {WAKE_SHOWN[1]} us after en rises")
    figure, (axes,) = new_figure(1, 3.8)
    axes.plot(microseconds[shown], high[shown], color=RANGE_COLOURS["high"], label="high range")
    axes.plot(microseconds[shown], low[shown], color=RANGE_COLOURS["low"], label="low range")
    axes.plot(microseconds[shown], toggled[shown], "--", color="tab:green",
              label="low range, rsel raised 1 us after en")
    axes.axhline(settled_high[-1], color=RANGE_COLOURS["high"], linestyle=":", label="settled high range")
    axes.axhline(settled_low[-1], color=RANGE_COLOURS["low"], linestyle=":", label="settled low range")
    axes.axvline(0, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlim(*WAKE_SHOWN)
    axes.set_xlabel("Time after en rises (us)")
    axes.set_ylabel("outp - outn (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    plot_footer(figure, f"wake bench at {TRANSIENT_CORNER}, {origin}")
    return png(figure)


# plot file, caption, maker
PLOTS = [
    ("transimpedance.png", "Differential transimpedance of each range at {corners} (ac bench)", transimpedance_plot),
    ("noise.png", "Input-referred current noise of each range at {corners}, source resistance noiseless "
                  "(noise bench)", noise_plot),
    ("toggle.png", "Range change with a 4 uA DC input, low to high at 10 us and back at 20 us, at {transient} "
                   "(toggle bench)", toggle_plot),
    ("startup.png", "Every start-up sequence with a 4 uA DC input at {transient}, the supply ramped over the "
                    "first 10 us (startup bench)", startup_plot),
    ("overload.png", "Differential output over a DC sweep of the input current in each range at {swept}, the span "
                     "from full scale to {span} times full scale shaded (clip bench)", overload_plot),
    ("wake.png", "Wake-up with a 4 uA DC input at {transient}, in each range and once with rsel raised 1 us after en "
                 "rises (wake bench)", wake_plot),
]


def make_plots(run, commit, draft, link):
    """Return each plot's PNG bytes and the Markdown that shows them, each linked as link/NAME."""
    origin = f"{run.config['name']} run on commit {commit}" + (", development draft" if draft else "")
    swept = [folder.name for folder in corner_folders(run.folder / "spec" / "clip", run.config)]
    images, text = {}, []
    for name, caption, maker in PLOTS:
        print(f"datasheet: plot {name}", flush=True)
        images[name] = maker(run, origin)
        caption = caption.format(corners=", ".join(PLOT_CORNERS), transient=TRANSIENT_CORNER, swept=", ".join(swept),
                                 span=OVERLOAD_SPAN)
        text.append(f"![{caption}]({link}/{name})\n\n*{caption}, from the {origin}.*")
    return images, "\n\n".join(text)


def replace_sections(text, contents, origin="datasheet"):
    """Return the datasheet with every generated section replaced, and the hand-written text kept."""
    markers = list(MARKER.finditer(text))
    if len(markers) % 2:
        raise DatasheetError(f"{origin}: a generated section has no end marker")
    pieces, position, seen = [], 0, []
    for begin, end in zip(markers[::2], markers[1::2]):
        if begin[1] != "BEGIN" or end[1] != "END" or begin[2] != end[2]:
            raise DatasheetError(f"{origin}: {begin[0]} is followed by {end[0]}")
        name = begin[2]
        if name not in contents:
            raise DatasheetError(f"{origin}: unknown generated section {name}")
        if name in seen:
            raise DatasheetError(f"{origin}: generated section {name} appears twice")
        seen.append(name)
        pieces += [text[position:begin.end()], "\n\n", contents[name].strip(), "\n\n"]
        position = end.start()
    missing = [name for name in contents if name not in seen]
    if missing:
        raise DatasheetError(f"{origin}: no generated section {', '.join(missing)}")
    return "".join(pieces) + text[position:]


def generate(channel_folder, core_folder, macro_folder, lef, pair_folder, pair_lef, datasheet, plots_folder, draft):
    """Write the datasheet's generated sections and plots from four sign-off runs and the macros' LEFs."""
    datasheet = Path(datasheet)
    if not datasheet.is_file():
        raise DatasheetError(f"{datasheet}: no such file")

    print(f"datasheet: reading {channel_folder}, {core_folder}, {macro_folder} and {pair_folder}", flush=True)
    channel = load_run(channel_folder)
    core = load_run(core_folder)
    macro = load_run(macro_folder)
    pair = load_run(pair_folder)
    runs = (channel, core, macro, pair)
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = sorted(set().union(*(changed_inputs(run.report) for run in runs)))
    if changed and not draft:
        raise DatasheetError(f"the runs' inputs differ from the working tree in {', '.join(changed)}, so the "
                             f"runs don't describe commit {commit}. Rerun the sign-off, or pass --draft.")

    contents = {
        "run": run_section(runs, commit, changed if draft else []),
        "electrical": electrical_section(channel),
        "clipping": overload_section(channel),
        "powerdown": powerdown_section(channel),
        "core": core_section(core),
        "macro": macro_section(macro, lef),
        "pair": pair_section(channel, pair, pair_lef, commit, draft),
        "model": model_section(channel),
    }
    link = Path(os.path.relpath(Path(plots_folder).resolve(), datasheet.resolve().parent)).as_posix()
    images, contents["plots"] = make_plots(channel, commit, draft, link)
    text = replace_sections(datasheet.read_text(), contents, datasheet)

    # write only once everything has been read
    plots_folder = Path(plots_folder)
    plots_folder.mkdir(parents=True, exist_ok=True)
    for name, data in images.items():
        (plots_folder / name).write_bytes(data)
        print(f"datasheet: wrote {plots_folder / name} ({len(data) // 1024} kB)", flush=True)
    datasheet.write_text(text)
    print(f"datasheet: wrote {datasheet} from the runs on commit {commit}{', as a draft' if draft else ''}",
          flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables and plots from the last sign-off runs.")
    parser.add_argument("--channel", default=ROOT / "build/signoff/plevo", type=Path,
                        help="the channel's run folder")
    parser.add_argument("--core", default=ROOT / "build/signoff/plevo_core", type=Path,
                        help="the drawn leaves' run folder")
    parser.add_argument("--macro", default=ROOT / "build/signoff/plevo_macro", type=Path,
                        help="the drawn macro's run folder")
    parser.add_argument("--lef", default=ROOT / "build/layout/plevo.lef", type=Path, help="the macro's LEF")
    parser.add_argument("--pair", default=ROOT / "build/signoff/plevo_iq", type=Path,
                        help="the drawn I/Q pair's run folder")
    parser.add_argument("--pair-lef", default=ROOT / "build/layout/plevo_iq.lef", type=Path, help="the pair's LEF")
    parser.add_argument("--datasheet", default=ROOT / "doc/datasheet.md", type=Path)
    parser.add_argument("--plots", default=ROOT / "doc/plots", type=Path)
    parser.add_argument("--draft", action="store_true",
                        help="accept runs whose inputs differ from the working tree, and mark the output as a draft")
    options = parser.parse_args(arguments)
    try:
        generate(options.channel, options.core, options.macro, options.lef, options.pair, options.pair_lef,
                 options.datasheet, options.plots, options.draft)
    except (DatasheetError, MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
