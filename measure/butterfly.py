"""Static noise margin from butterfly curves, and the write trip of a bitline sweep."""

import numpy as np


def rotated(x, y):
    """A transfer curve in axes turned by 45 degrees, as v over increasing u."""
    u = (np.asarray(x, float) - np.asarray(y, float)) / np.sqrt(2)
    v = (np.asarray(x, float) + np.asarray(y, float)) / np.sqrt(2)
    order = np.argsort(u, kind="stable")
    return u[order], v[order]


def lobes(forward, backward):
    """Sides of the largest squares in the two lobes of a butterfly.

    forward is (q, qn) with q forced and qn the response of the inverter driving qn; backward is
    (q, qn) with qn forced and q the response of the other inverter. The square's diagonal lies along
    (1, 1), so in the turned axes its side is the gap between the curves divided by sqrt(2).
    """
    u_forward, v_forward = rotated(*forward)
    u_backward, v_backward = rotated(*backward)
    if len(u_forward) < 3 or len(u_backward) < 3:
        raise ValueError("a transfer curve needs at least three points")
    low = max(u_forward[0], u_backward[0])
    high = min(u_forward[-1], u_backward[-1])
    if not low < high:
        raise ValueError("transfer curves do not overlap")

    # a gap between piecewise-linear curves peaks at a breakpoint of one of them
    grid = np.unique(np.concatenate((u_forward, u_backward, [low, high])))
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u_forward, v_forward) - np.interp(grid, u_backward, v_backward)
    upper = max(float(np.max(gap)), 0.0) / np.sqrt(2)
    lower = max(float(np.max(-gap)), 0.0) / np.sqrt(2)
    return upper, lower


def snm(forward, backward):
    """Static noise margin: the smaller lobe's square."""
    return min(lobes(forward, backward))


def falling_crossing(time, values, level, after=-np.inf):
    """First time after a given one at which values fall through level, interpolated."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    index = np.flatnonzero((values[:-1] >= level) & (values[1:] < level) & (time[1:] > after))
    if index.size == 0:
        return None
    i = index[0]
    return float(time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]))


def write_trips(record, vdd):
    """Bitline levels at which each side flips in a slow write ramp: bl first (q from 1), then blb.

    The cell starts with q at 1. bl falls until q flips, returns to VDD, and then blb falls until qn
    flips back. The level is the falling bitline at the moment its node crosses VDD/2, so a ramp that
    is not quasi-static reads low, never high.
    """
    time, bl, blb, q, qn = (np.asarray(record[name], float) for name in ("time", "bl", "blb", "q", "qn"))
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise ValueError("write record needs rising time")
    if q[0] < vdd / 2 or qn[0] > vdd / 2:
        raise ValueError("cell does not start with q at 1")
    half = vdd / 2
    first = falling_crossing(time, q, half)
    if first is None:
        raise ValueError("q never flips while bl falls")
    second = falling_crossing(time, qn, half, after=first)
    if second is None:
        raise ValueError("qn never flips while blb falls")
    levels = {}
    for name, moment, falling, other in (("bl", first, bl, blb), ("blb", second, blb, bl)):
        if np.interp(moment, time, other) < 0.9 * vdd:
            raise ValueError(f"the other bitline is below 0.9 VDD when {name} flips the cell")
        levels[name] = float(np.interp(moment, time, falling))
    return levels
