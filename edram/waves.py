"""Waveform tables written by ngspice's wrdata."""

from pathlib import Path

import numpy


class WaveError(Exception):
    """A waveform file that is missing, empty or cannot be read."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path}: the file is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first line names no columns starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} values where {len(names)} columns are named")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return {name: table[:, column] for column, name in enumerate(names)}


def column(table, name):
    """One named column, or an error that names what the table holds."""
    key = name.lower()
    if key not in table:
        raise WaveError(f"no column {name} among {', '.join(sorted(table))}")
    return table[key]


def value_at(time, values, when):
    """The linearly interpolated value at one time, which must lie inside the table."""
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"time {when:.4g} s lies outside the table ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(numpy.interp(when, time, values))


def minimum_between(time, values, start, end):
    """The lowest value from start to end, both inside the table, with both ends interpolated."""
    if not start < end:
        raise WaveError(f"empty span {start:.4g} to {end:.4g} s")
    low = min(value_at(time, values, start), value_at(time, values, end))
    inside = (time > start) & (time < end)
    if numpy.any(inside):
        low = min(low, float(values[inside].min()))
    return low


def first_crossing(time, values, level, after, rising):
    """The first time after a given time at which the values cross a level in one direction, or None."""
    start = int(numpy.searchsorted(time, after))
    for index in range(max(start, 1), len(time)):
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if rising else before > level >= now
        if crossed and time[index] > after:
            share = (level - before) / (now - before)
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    return None


# A level between these shares of the rail is undecided
LOW_SHARE = 0.3
HIGH_SHARE = 0.7


def logic_level(level, rail):
    """1 or 0 for a level near either rail, or None for one in between."""
    if level >= HIGH_SHARE * rail:
        return 1
    if level <= LOW_SHARE * rail:
        return 0
    return None
