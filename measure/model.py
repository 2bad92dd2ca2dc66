"""Macro model against the transistor read path: parameter arithmetic, parsing and comparison.

The block simulations give the model's parameters (model/fit.py), and the model's testbench and the transistor read
path deck each calibrate and time one read (model/bench.py). Times are in seconds and currents in amperes unless a
name says otherwise.
"""

from dataclasses import dataclass
import math
import re

CODES = 16
LAST = CODES - 1
SEARCH_BITS = 4
CAL_READS = 8

# The controller samples REP after reads 2, 4, 6 and 8 of the deck. Each trial follows a read at code 0, which
# leaves the replica's latch at 1.
TRIAL_READS = (2, 4, 6, 8)


def _finite(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{what} is missing or not finite")
    return float(value)


def effective_current(levels, currents):
    """1 / mean(1 / I) over the swept levels, the current that moves the swing in the same time."""
    if len(levels) != len(currents) or len(levels) < 2:
        raise ValueError("an effective current needs at least two levels, each with its current")
    pairs = sorted((_finite(level, "a level"), _finite(current, "a current")) for level, current in zip(levels, currents))
    if any(current <= 0 for _, current in pairs):
        raise ValueError("a current in the sweep is not positive")
    if any(upper[0] <= lower[0] for lower, upper in zip(pairs, pairs[1:])):
        raise ValueError("the levels of the sweep repeat")
    area = sum((upper[0] - lower[0]) * (1 / lower[1] + 1 / upper[1]) / 2 for lower, upper in zip(pairs, pairs[1:]))
    return (pairs[-1][0] - pairs[0][0]) / area


def capacitance(charge, swing):
    """Charge moved over a swing."""
    charge = _finite(charge, "the charge")
    swing = _finite(swing, "the swing")
    if charge <= 0 or swing <= 0:
        raise ValueError("the charge and the swing must be positive")
    return charge / swing


def _least_squares(xs, ys):
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("a fit needs at least two points")
    xs = [_finite(x, "a fit abscissa") for x in xs]
    ys = [_finite(y, "a fit value") for y in ys]
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise ValueError("the fit points share one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def fit_t0(ibias, t0):
    """T0 = t0_a + t0_b / IBIAS, least squares over the bias points; returns (t0_a, t0_b)."""
    if any(_finite(value, "a bias current") <= 0 for value in ibias):
        raise ValueError("a bias current is not positive")
    return _least_squares([1 / value for value in ibias], t0)


def fit_step(ibias, steps):
    """step = 1 / (step_g0 + step_g1 x IBIAS), least squares of 1 / step; returns (step_g0, step_g1)."""
    if any(_finite(value, "a step") <= 0 for value in steps):
        raise ValueError("a delay step is not positive")
    return _least_squares(list(ibias), [1 / value for value in steps])


def mean_step(strobes):
    """Average step of a delay line from its strobe times at codes 0 to 15."""
    if len(strobes) != CODES:
        raise ValueError(f"{len(strobes)} strobe times, not {CODES}")
    strobes = [_finite(value, "a strobe time") for value in strobes]
    step = (strobes[-1] - strobes[0]) / LAST
    if step <= 0:
        raise ValueError("the strobe does not move later with the code")
    return step


def broken_line(strobes):
    """Why strobe times at codes 0 to 15 (s after START, NaN where a strobe is missing) are no delay line, else None.

    A line is broken where a strobe is missing, is not after START or is not later than the one at the code below.
    """
    if len(strobes) != CODES:
        raise ValueError(f"{len(strobes)} strobe times, not {CODES}")
    for code, value in enumerate(strobes):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isinf(value):
            raise ValueError(f"the strobe time at code {code} is not a number")
    for code, value in enumerate(strobes):
        if math.isnan(value):
            return f"no strobe at code {code}"
        if code == 0 and value <= 0:
            return f"the strobe at code 0 ({value * 1e9:.3f} ns) is not after START"
        if code > 0 and value <= strobes[code - 1]:
            return (f"the strobe at code {code} ({value * 1e9:.3f} ns after START) is not later than at code "
                    f"{code - 1} ({strobes[code - 1] * 1e9:.3f} ns)")
    return None


def error_pct(model, transistor):
    """100 x |model - transistor| / transistor."""
    model = _finite(model, "the model's figure")
    transistor = _finite(transistor, "the transistor figure")
    if transistor <= 0:
        raise ValueError("the transistor figure must be positive")
    return 100 * abs(model - transistor) / transistor


@dataclass(frozen=True)
class Trial:
    """One calibration trial: its code, strobe minus replica crossing minus latch lag (ps), and its decision."""

    code: int
    margin_ps: float
    reads_zero: bool


def search(trials):
    """The controller's code from its trials: successive approximation from code 7, then one step of margin."""
    if len(trials) != SEARCH_BITS:
        raise ValueError(f"{len(trials)} trials, not {SEARCH_BITS}")
    failing = 0
    for bit, trial in zip(range(SEARCH_BITS - 1, -1, -1), trials):
        expected = failing | ((1 << bit) - 1)
        if trial.code != expected:
            raise ValueError(f"trial at code {trial.code} where the search sets {expected}")
        if not trial.reads_zero:
            failing |= 1 << bit
    return min(failing + 1, LAST)


def nearest_trial(trials):
    """The trial whose margin is closest to zero, on either side of it; the first of equals."""
    if not trials:
        raise ValueError("no trials")
    for trial in trials:
        _finite(trial.margin_ps, "a trial margin")
    return min(trials, key=lambda trial: abs(trial.margin_ps))


def marginal_trial(model_trials, transistor_trials):
    """Text lines on the trial that moved one side's code: the first same code that the two sides decided apart.

    Where no such trial exists, the trial closest to its decision point on either side is named.
    """
    if not model_trials or not transistor_trials:
        raise ValueError("no trials to compare")
    for index, (model, transistor) in enumerate(zip(model_trials, transistor_trials)):
        if model.code != transistor.code:
            break
        if model.reads_zero != transistor.reads_zero:
            return (f"marginal trial {index + 1} at code {model.code}: model margin {model.margin_ps:.1f} ps "
                    f"({'reads 0' if model.reads_zero else 'reads 1'}), transistor margin "
                    f"{transistor.margin_ps:.1f} ps ({'reads 0' if transistor.reads_zero else 'reads 1'})")
    closest = min(((abs(trial.margin_ps), side, index, trial)
                   for side, trials in (("model", model_trials), ("transistor", transistor_trials))
                   for index, trial in enumerate(trials)), key=lambda item: item[0])
    _, side, index, trial = closest
    return (f"closest trial: {side} trial {index + 1} at code {trial.code}, margin {trial.margin_ps:.1f} ps "
            f"({'reads 0' if trial.reads_zero else 'reads 1'})")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class ModelRun:
    code: int
    calfail: int
    access: float
    crossing: float
    lag: float
    column_lag: float
    trials: tuple


MODEL_FIGURES = ("code", "calfail", "access_ns", "crossing_ns", "lag_ps", "column_lag_ps")


def parse_model(text):
    """The model testbench's lines: code, calfail, access_ns, crossing_ns, lag_ps, column_lag_ps and one trial line
    per code."""
    values = {}
    trials = []
    for line in text.splitlines():
        line = line.strip()
        found = re.fullmatch(rf"({'|'.join(MODEL_FIGURES)}) = ({NUMBER})", line)
        if found:
            if found[1] in values:
                raise ValueError(f"the model printed {found[1]} twice")
            values[found[1]] = float(found[2])
            continue
        found = re.fullmatch(rf"trial (\d+) ({NUMBER})", line)
        if found:
            margin = float(found[2])
            trials.append(Trial(int(found[1]), margin, margin >= 0))
            continue
        if line.startswith(MODEL_FIGURES + ("trial",)):
            raise ValueError(f"unparsed model line: {line}")
    missing = [name for name in MODEL_FIGURES if name not in values]
    if missing:
        raise ValueError(f"the model printed no {', '.join(missing)}")
    if not trials:
        raise ValueError("the model printed no trial")
    for name in ("code", "calfail"):
        if values[name] != int(values[name]):
            raise ValueError(f"the model's {name} is not an integer")
    return ModelRun(int(values["code"]), int(values["calfail"]), values["access_ns"] * 1e-9,
                    values["crossing_ns"] * 1e-9, values["lag_ps"] * 1e-12, values["column_lag_ps"] * 1e-12,
                    tuple(trials))


@dataclass(frozen=True)
class Read:
    """One calibration read of the transistor deck: clock edge, START, replica crossing and STROBE (s), the delay line's
    registered code, REP level (V)."""

    index: int
    edge: float
    start: float
    crossing: float
    strobe: float
    code: int
    rep: float


@dataclass(frozen=True)
class TransistorRun:
    reads: tuple
    code: int
    ready: bool
    calfail: bool
    access: float
    column_lag: float
    strobe_after_start: float


def _level(value, vdd, what):
    """A logic level from a voltage, which must sit within 10% of VDD of a rail."""
    if value < 0.1 * vdd and value > -0.1 * vdd:
        return 0
    if abs(value - vdd) < 0.1 * vdd:
        return 1
    raise ValueError(f"{what} at {value:.3g} V is neither low nor high")


def parse_read(text, vdd):
    """The transistor read path's read, controller and access lines."""
    vdd = _finite(vdd, "the supply")
    reads = {}
    controller = None
    access = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("read", "controller", "access"):
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise ValueError(f"unparsed read path line: {line.strip()}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise ValueError(f"a value is not finite: {line.strip()}")
        if words[0] == "read":
            if len(numbers) != 10 or numbers[0] != int(numbers[0]):
                raise ValueError(f"unparsed read path line: {line.strip()}")
            index = int(numbers[0])
            if index in reads:
                raise ValueError(f"read {index} printed twice")
            bits = [_level(value, vdd, f"code bit {bit} of read {index}") for bit, value in enumerate(numbers[5:9])]
            code = sum(bit << position for position, bit in enumerate(bits))
            reads[index] = Read(index, *numbers[1:5], code, numbers[9])
        elif words[0] == "controller":
            if len(numbers) != 6 or controller is not None:
                raise ValueError(f"unparsed or repeated controller line: {line.strip()}")
            controller = numbers
        else:
            if len(numbers) != 6 or access is not None:
                raise ValueError(f"unparsed or repeated access line: {line.strip()}")
            access = numbers
    if sorted(reads) != list(range(1, CAL_READS + 1)):
        raise ValueError(f"the read path printed reads {sorted(reads)}, not 1 to {CAL_READS}")
    if controller is None or access is None:
        raise ValueError("the read path printed no controller or no access line")

    ready = _level(controller[0], vdd, "READY") == 1
    calfail = _level(controller[1], vdd, "CALFAIL") == 1
    code = sum(_level(value, vdd, f"final code bit {bit}") << bit for bit, value in enumerate(controller[2:]))
    clock, dout, dout_before, column, strobe, start = access
    if _level(dout_before, vdd, "DOUT before the 0 read") != 1:
        raise ValueError("DOUT was not high before the 0 read, so its fall is no access")
    if not clock < column < dout or not clock < start < strobe < dout:
        raise ValueError("the access read's clock, column crossing, START, strobe and DOUT are out of order")
    for read in reads.values():
        if not read.edge < read.start < read.crossing or not read.start < read.strobe < read.edge + 10e-9:
            raise ValueError(f"read {read.index} is out of order")
    return TransistorRun(tuple(reads[index] for index in sorted(reads)), code, ready, calfail, dout - clock,
                         strobe - column, strobe - start)


def transistor_trials(run, latch_lag, vdd):
    """The controller's trials from the deck's reads, each with its margin against the block's latch lag."""
    latch_lag = _finite(latch_lag, "the latch lag")
    trials = []
    for index in TRIAL_READS:
        before = run.reads[index - 2]
        if before.code != 0:
            raise ValueError(f"read {before.index} is at code {before.code}, not at code 0 ahead of trial read {index}")
        read = run.reads[index - 1]
        margin = (read.strobe - read.start) - (read.crossing - read.start) - latch_lag
        trials.append(Trial(read.code, margin * 1e12, _level(read.rep, vdd, f"REP after read {index}") == 0))
    return trials


def crossing_after_start(run):
    """The replica's crossing after START in the last trial, where the address has been steady for a cycle."""
    read = run.reads[TRIAL_READS[-1] - 1]
    return read.crossing - read.start
