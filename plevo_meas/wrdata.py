"""ngspice wrdata reader."""

import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """Raised when a measurement's input is missing, garbled or can't give a figure."""


def read_columns(path, count):
    """Return the columns of a wrdata file written with wr_singlescale: the scale and `count` values."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})") from None
    if table.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    if table.shape[1] != count + 1:
        raise MeasurementError(f"{path}: {table.shape[1]} columns, expected {count + 1}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not a finite number")
    return [table[:, index] for index in range(count + 1)]


def read_complex(path, count):
    """Return the frequency and `count` complex vectors of a wrdata file of an AC run."""
    columns = read_columns(path, 2 * count)
    values = [columns[1 + 2 * index] + 1j * columns[2 + 2 * index] for index in range(count)]
    return [columns[0]] + values


def run_folder():
    """Return the folder of the current run, which signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def corner_files():
    """Return the corner's header and cell netlist that signoff gives a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    return header, netlist


def report(name, value):
    """Print one figure in the form that signoff reads."""
    print(f"{name} = {value:.6g}", flush=True)


def corner_parameter(name):
    """Return a bench parameter of the current corner, which signoff sets as SIGNOFF_<NAME>."""
    key = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(key)
    if text is None:
        raise MeasurementError(f"{key} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{key} is not a number: {text!r}") from None


def run_script(name, main, *arguments):
    """Run a post script's main, turning a measurement error into a message and exit status 1."""
    try:
        main(*arguments)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
