import math
import os

import numpy as np


class WaveformError(ValueError):
    pass


def checked_record(t, v):
    # a sampled waveform as float arrays, refused when short, uneven, not finite or not rising in time
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 2 or len(v) != len(t):
        raise ValueError(f"{len(t)} time points and {len(v)} values, at least 2 of each and equal counts are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise")
    return t, v


def find_fault(path, header, rows):
    for number, line in rows:
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} fields, expected {len(header)}"
                " (truncated or damaged row)"
            )
    for number, line in rows:
        for column, field in zip(header, line.split()):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(
                    f"{path}: line {number}, column {column}: '{field}' is not a number"
                ) from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}: line {number}, column {column}: '{field}' is not finite")


def read_table(path, names=None):
    path = os.fspath(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None

    # header
    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise WaveformError(f"{path}: empty file")
    header_number, header_line = rows.pop(0)
    header = header_line.split()
    if header[0] != "time":
        raise WaveformError(
            f"{path}: no header line (line {header_number} starts with '{header[0]}', expected 'time')"
        )
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated column name in header '{header_line.strip()}'")

    # requested columns
    if isinstance(names, str):
        names = [names]
    wanted = list(header) if names is None else ["time"] + [name for name in names if name != "time"]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (columns are {', '.join(header)})")

    # rows
    data = None
    if rows:
        # loadtxt is fast but vague about faults, so a failed or suspect parse is rescanned line by line
        # to name the line and column.
        try:
            data = np.loadtxt([line for _, line in rows], ndmin=2, comments=None)
        except ValueError:
            pass
    if data is None or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        find_fault(path, header, rows)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data row(s), at least 2 are needed")
    if data is None:
        raise WaveformError(f"{path}: rows could not be read")

    # time axis
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(
            f"{path}: time does not increase at line {rows[index][0]} "
            f"({data[index - 1, 0]:g} then {data[index, 0]:g})"
        )

    return {name: data[:, header.index(name)].copy() for name in wanted}


def read_point(path, name):
    """One value from a table of a single frequency point, as wrdata writes it after `ac lin 1`."""
    path = os.fspath(path)
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header = lines[0].split()
    if header[0] != "frequency" or name not in header:
        raise WaveformError(f"{path}: expected a frequency column and {name} (header is '{lines[0].strip()}')")
    if len(lines) != 2:
        raise WaveformError(f"{path}: {len(lines) - 1} data rows, exactly 1 is needed")
    fields = lines[1].split()
    if len(fields) != len(header):
        raise WaveformError(f"{path}: line 2 has {len(fields)} fields for {len(header)} columns")
    try:
        value = float(fields[header.index(name)])
    except ValueError:
        raise WaveformError(f"{path}: {name} '{fields[header.index(name)]}' is not a number") from None
    if not np.isfinite(value):
        raise WaveformError(f"{path}: {name} is not finite")
    return value
