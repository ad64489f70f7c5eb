"""Waveform tables written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, garbled or lacks a needed signal."""


def read_table(path, required=()):
    # read the header written with wr_vecnames and wr_singlescale
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path} holds fewer than two samples")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveError(f"{path} does not start with a time column")

    # parse every row, refusing any that does not fit the header
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")

    # check the signals the caller needs
    table = {name: data[:, column] for column, name in enumerate(names)}
    missing = [name for name in required if name not in table]
    if missing:
        raise WaveError(f"{path} lacks {', '.join(missing)}")
    return table


def value_at(table, name, when):
    # interpolate a signal at one or more instants inside the record
    time = table["time"]
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise WaveError(f"{name} asked for outside the record")
    return np.interp(when, time, table[name])


def crossings(time, signal, level, direction):
    # find the interpolated times where a signal crosses a level
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction}")
    above = signal > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
