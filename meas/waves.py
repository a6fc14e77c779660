# ------------------------------------------------------------------
# waves.py  reading ngspice wrdata files and sampling logic levels
# ------------------------------------------------------------------
import os

import numpy as np


class MeasurementError(Exception):
    pass


def environment_float(name):
    """A number that signoff passes in the environment, such as SIGNOFF_VDD."""
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set")
    try:
        return float(value)
    except ValueError as error:
        raise MeasurementError(f"{name} = {value!r} is not a number") from error


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: no 'time' column in the header")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 2:
        raise MeasurementError(f"{path}: {len(header)} columns expected")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    return {name: table[:, index] for index, name in enumerate(header)}


def require_columns(waves, names, path):
    for name in names:
        if name not in waves:
            raise MeasurementError(f"{path} has no {name} column")


def sample_logic(time, voltage, instants, vdd, margin=0.2):
    """Logic value (+1 or -1) of a waveform at each instant; a level between margins fails."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("a sampling instant lies outside the simulated time")
    levels = np.interp(instants, time, voltage) / vdd
    undecided = (levels > margin) & (levels < 1 - margin)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise MeasurementError(
            f"no valid logic level at t = {instants[first]:.4e} s ({levels[first] * vdd:.3f} V)")
    return np.where(levels >= 0.5, 1, -1)


def falling_edges(time, voltage, vdd):
    """Times at which a logic waveform falls through vdd/2, interpolated."""
    above = voltage > vdd / 2
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (voltage[index] - vdd / 2) / (voltage[index] - voltage[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])
