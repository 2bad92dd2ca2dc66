"""Reading ngspice wrdata records (wr_singlescale, wr_vecnames) and sampling them."""

import re

import numpy as np

from measure.sweep import read_table


def read_record(path):
    """Columns of a transient wrdata file by normalised name; a missing, empty or garbled file raises."""
    header, table = read_table(path, scale="time")
    names = [normalise(word) for word in header]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a column is named twice")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: table[:, column] for column, name in enumerate(names)}


def normalise(name):
    """v(xm.xcol0.q) and xm.xcol0_q both become xm.xcol0.q in lower case."""
    name = name.lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match[1] if match else name


def column(record, suffix):
    """The one column whose name ends with the dotted suffix, where an extracted cell may flatten dots to _."""
    pattern = re.compile(r"(^|[._])" + r"[._]".join(map(re.escape, suffix.lower().split("."))) + r"$")
    found = [name for name in record if pattern.search(name)]
    if len(found) != 1:
        raise KeyError(f"record has {len(found)} columns ending in {suffix}")
    return record[found[0]]


def at(record, values, time):
    """Linear sample of one column; a time outside the record raises."""
    times = record["time"]
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"time {time:g} s is outside the record ({times[0]:g} to {times[-1]:g} s)")
    return float(np.interp(time, times, values))


def rises_between(record, values, level, start, stop):
    """Whether the column crosses level upwards within the window."""
    times = record["time"]
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError("window outside the record")
    inside = (times >= start) & (times <= stop)
    trace = np.concatenate(([at(record, values, start)], values[inside], [at(record, values, stop)]))
    return bool(np.any((trace[:-1] < level) & (trace[1:] >= level)))


def crossing(record, values, level, start, stop, rising):
    """Time of the first crossing of level in the given direction within the window; none raises."""
    times = record["time"]
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError("window outside the record")
    inside = np.flatnonzero((times >= start) & (times <= stop))
    for first, second in zip(inside[:-1], inside[1:]):
        low, high = values[first], values[second]
        if (low < level <= high) if rising else (low > level >= high):
            return float(times[first] + (level - low) * (times[second] - times[first]) / (high - low))
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V between {start:g} and {stop:g} s")
