"""Strobe lag after a drift of supply and temperature, from block simulations of the read path and the delay line.

At one extreme A of the supply and temperature range, X_A is the replica RBL's half-VDD crossing after START, t_A the
latch's decision lag (the lag after the crossing from which a latch reads 0), S_A(k) the strobe at code k after START
and s_A the steps S_A(k) - S_A(k - 1). The search ends at the smallest code c with S_A(c) - X_A >= t_A and sets
k_A = min(c + 1, 15), so the calibrated lag lies between t_A + s_A and t_A + 2 s_A, wherever the crossing falls
between two codes. The code is kept while the macro moves to extreme B, and the drift of code k from A to B is

    D_k(A, B) = (S_B(k) - X_B) - (S_A(k) - X_A),

the change of that code's lag after the crossing. It is taken at k_A and one code either side (within 1 to 15),
because mismatch between the replica and a data column moves a crossing by less than one step. The lag after drift
is judged at the ends of the quantised range, never at the one code found:

    lag_low  = min over A != B and k of  t_A + smallest s_A + D_k(A, B)
    lag_high = max over A != B and k of  t_A + 2 x largest s_A + D_k(A, B)

The window without drift is t_A + smallest s_A and t_A + 2 x largest s_A at each extreme. Times are in seconds,
figures in ps.

A strobe that did not come is nan. A line with a missing strobe, or whose strobes do not rise with the code, is
broken: judge() then gives every figure BROKEN_PS beyond its limit (lower bounds at -BROKEN_PS, upper bounds at
+BROKEN_PS), so that each row fails, and faults() says which codes are at fault.
"""

from dataclasses import dataclass
import math

CODES = 16
LAST = CODES - 1
BROKEN_PS = 1e6
FIGURES = ("window_low_ps", "window_high_ps", "lag_low_ps", "lag_high_ps", "drift_ps", "code0_lead_ps",
           "code14_lag_ps", "code15_margin_ps", "step_min_ps", "step_max_ps")
LOWER_BOUNDS = ("window_low_ps", "lag_low_ps", "code0_lead_ps", "code14_lag_ps", "code15_margin_ps", "step_min_ps")


@dataclass(frozen=True)
class Extreme:
    """One supply and temperature extreme: crossing, latch lag, strobe at every code (nan if missing), CLK fall."""

    name: str
    crossing: float
    latch_lag: float
    strobes: tuple
    fall: float

    def __post_init__(self):
        values = (self.crossing, self.latch_lag, self.fall)
        if len(self.strobes) != CODES:
            raise ValueError(f"{self.name}: {len(self.strobes)} strobe times, not {CODES}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"{self.name}: a time is missing or not finite")
        if not all(isinstance(value, (int, float)) and not math.isinf(value) for value in self.strobes):
            raise ValueError(f"{self.name}: a strobe time is not a number")
        if self.crossing <= 0 or self.fall <= 0:
            raise ValueError(f"{self.name}: a time after START is not positive")

    @property
    def steps(self):
        return [later - earlier for earlier, later in zip(self.strobes, self.strobes[1:])]

    def lag(self, code):
        return self.strobes[code] - self.crossing


def rising(times, values, level):
    """Times at which a sampled waveform rises through level, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("a waveform needs equal numbers of times and values, at least two")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def pair_strobes(starts, strobes):
    """Strobe after its own START rise for each of the 16 pulses, nan where a pulse saw no strobe or more than one.

    A strobe belongs to the pulse whose rise precedes it, up to the next rise, so that one missing strobe never
    shifts the codes after it.
    """
    if len(starts) != CODES:
        raise ValueError(f"{len(starts)} START pulses, not {CODES}")
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise ValueError("START rises are not in order")
    ends = list(starts[1:]) + [math.inf]
    paired = []
    for begin, end in zip(starts, ends):
        inside = [time - begin for time in strobes if begin <= time < end]
        paired.append(inside[0] if len(inside) == 1 else math.nan)
    return tuple(paired)


def faults(extreme):
    """Plain text naming the missing strobes and the codes out of order, or an empty string for a sound line."""
    missing = [code for code, time in enumerate(extreme.strobes) if math.isnan(time)]
    present = [(code, time) for code, time in enumerate(extreme.strobes) if not math.isnan(time)]
    early = bool(present) and present[0][1] <= 0
    disorder = [f"{earlier} to {later}" for (earlier, first), (later, second) in zip(present, present[1:])
                if second <= first]
    parts = []
    if missing:
        parts.append("no strobe at code " + ", ".join(str(code) for code in missing))
    if early:
        parts.append("code 0 strobe before START")
    if disorder:
        parts.append("codes out of order: " + ", ".join(disorder))
    return "; ".join(parts)


def first_pass(extreme):
    """Smallest code whose strobe comes at least the latch lag after the crossing, or None."""
    for code in range(CODES):
        if extreme.lag(code) >= extreme.latch_lag:
            return code
    return None


def found_code(extreme):
    """The code that the controller keeps: min(c + 1, 15), or 15 when no code reads 0."""
    code = first_pass(extreme)
    return LAST if code is None else min(code + 1, LAST)


def codes_in_reach(extreme):
    code = found_code(extreme)
    return [near for near in (code - 1, code, code + 1) if 1 <= near <= LAST]


def drift(found_at, used_at, code):
    """D_k(A, B): how much later the strobe of code k lands after the crossing at B than at A."""
    return used_at.lag(code) - found_at.lag(code)


def judge(extremes):
    """Figures in ps over the extremes of one process corner at one IBIAS."""
    if len(extremes) < 2:
        raise ValueError("drift needs at least two extremes")
    if len({extreme.name for extreme in extremes}) != len(extremes):
        raise ValueError("an extreme is named twice")
    if any(faults(extreme) for extreme in extremes):
        return {name: -BROKEN_PS if name in LOWER_BOUNDS else BROKEN_PS for name in FIGURES}

    low = {extreme.name: extreme.latch_lag + min(extreme.steps) for extreme in extremes}
    high = {extreme.name: extreme.latch_lag + 2 * max(extreme.steps) for extreme in extremes}
    drifts = [(found_at, used_at, drift(found_at, used_at, code))
              for found_at in extremes for used_at in extremes if used_at is not found_at
              for code in codes_in_reach(found_at)]

    figures = {
        "window_low_ps": min(low.values()),
        "window_high_ps": max(high.values()),
        "lag_low_ps": min(low[found_at.name] + value for found_at, _, value in drifts),
        "lag_high_ps": max(high[found_at.name] + value for found_at, _, value in drifts),
        "drift_ps": max(abs(value) for _, _, value in drifts),
        "code0_lead_ps": min(extreme.crossing - extreme.strobes[0] for extreme in extremes),
        "code14_lag_ps": min(extreme.lag(LAST - 1) for extreme in extremes),
        "code15_margin_ps": min(extreme.fall - extreme.strobes[LAST] for extreme in extremes),
        "step_min_ps": min(min(extreme.steps) for extreme in extremes),
        "step_max_ps": max(max(extreme.steps) for extreme in extremes),
    }
    return {name: value * 1e12 for name, value in figures.items()}


def worst(sets):
    """The worst of each figure over several judged sets (each IBIAS of the tolerance)."""
    if not sets:
        raise ValueError("no figures to combine")
    names = set(sets[0])
    if any(set(figures) != names for figures in sets):
        raise ValueError("the sets hold different figures")
    return {name: (min if name in LOWER_BOUNDS else max)(figures[name] for figures in sets) for name in sorted(names)}
