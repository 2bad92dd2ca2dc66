#!/usr/bin/env python3
"""Block simulations that give the macro model its parameters, and the parameter file that the model reads.

Runs under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR), either from model/bench.py at the corner's
own supply and temperature, or alone with --points for a grid of supply and temperature points:

    python3 model/fit.py --points 1.62:-40,1.8:27,1.98:85 --out build/model/ss.params

Each point runs four decks: benches/model_rbl.inc (read bitline capacitance, read, leak and keeper currents, STROBE
to DOUT), benches/model_path.inc (CLK to RDEN and START, RDEN to RWL, and after an address change CLK to the row
select and the select to RWL), benches/drift_latch.inc (the latch lag) and benches/drift_delay.inc (the delay line
at IBIAS nominal and 15% off both ways). A delay line that is not monotonic or misses a strobe gives no parameters:
fit_point returns the reason, and the parameter file is not written.
"""

import argparse
import os
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402
from measure import model as arithmetic  # noqa: E402

NAMES = ("clk_to_rden", "clk_to_start", "rden_to_rwl", "rwl_edge", "clk_to_select", "select_to_rwl", "c_rbl",
         "c_rbl_replica", "i_read", "i_read_replica", "i_leak", "i_keeper", "t0_a", "t0_b", "step_g0", "step_g1",
         "t_latch", "t_dout")
PATH_FIGURES = ("clk_to_rden", "clk_to_start", "rden_to_rwl", "rwl_edge", "clk_to_select_up", "clk_to_rwl_up",
                "clk_to_select_down", "clk_to_rwl_down", "select_to_rwl_up", "select_to_rwl_down")
TOLERANCE = 0.15
ROWS = 16
REGISTERS = (["rd", "wr"] + [f"a{index}" for index in range(4)] + [f"c{index}" for index in range(4)]
             + [f"d{index}" for index in range(16)])


def label(vdd, temp):
    return f"{vdd:g}".replace(".", "v") + "_" + f"{temp:g}".replace("-", "m")


def joint(netlist):
    """'_' when the column is extracted flat (xc15_q), '.' for the schematic's hierarchy."""
    text = drift.cell_text(netlist)
    found = re.search(r"^\.subckt glert_column .*?^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise SystemExit("model: no glert_column in the cells")
    if re.search(r"\bxc15_qn\b", found[0]) and re.search(r"\bxks_master\b", found[0]):
        return "_"
    if re.search(r"^xc15\s", found[0], flags=re.MULTILINE) and re.search(r"^xks\s", found[0], flags=re.MULTILINE):
        return "."
    raise SystemExit("model: the column has neither the extraction's nor the schematic's cell names")


def column_ic(instance, zero_row, separator):
    """Every cell of a column at 1 except zero_row (None for none) at 0."""
    lines = []
    for row in range(ROWS):
        level = 0 if row == zero_row else 1
        cell = f"{instance}.xc{row}{separator}"
        lines.append(f".ic v({cell}q)={{{level}*vdd}} v({cell}qn)={{{1 - level}*vdd}}")
    return lines


def latch_ic(instances, separator):
    """Sense latches holding 1, so that a 0 read moves DOUT."""
    return [f".ic v({instance}.xks{separator}master)={{vdd}} v({instance}.xks{separator}master_n)=0 "
            f"v({instance}.xks{separator}slave)=0" for instance in instances]


def register_ic(instance="xtiming"):
    """Registers hold no access, address 0 and code 0."""
    return ([f".ic v({instance}.xreg_{name}.s)={{vdd}}" for name in REGISTERS]
            + [f".ic v({instance}.xreg_a{index}.s_n)=0" for index in range(4)])


def records(text, name, count, log):
    rows = re.findall(rf"^{name} (.*)$", text, flags=re.MULTILINE)
    if len(rows) != count:
        raise SystemExit(f"model: {len(rows)} {name} records in {log}, not {count}")
    try:
        return [[float(word) for word in row.split()] for row in rows]
    except ValueError:
        raise SystemExit(f"model: unparsed {name} record in {log}") from None


def bitline(folder, name, vdd, temp, separator):
    lines = column_ic("xcol", 15, separator) + column_ic("xleak", None, separator)
    lines += latch_ic(("xcol", "xrep", "xleak"), separator)
    path = drift.write_deck(folder, f"rbl_{name}", f"glert model read bitline, {name}", vdd, temp,
                            "\n".join(lines) + "\n", "model_rbl.inc")
    text = drift.simulate(folder, path)
    log = path.with_suffix(".log")
    values = {key: drift.figure(text, key, log) for key in ("c_rbl", "c_rbl_replica", "i_leak", "t_dout")}

    read = records(text, "read_step", 11, log)
    levels = [row[0] for row in read]
    if abs(max(levels) - vdd) > 1e-3 * vdd or abs(min(levels) - vdd / 2) > 1e-3 * vdd:
        raise SystemExit(f"model: the read sweep in {log} does not run from vdd to vdd/2")
    values["i_read"] = arithmetic.effective_current(levels, [row[1] for row in read])
    values["i_read_replica"] = arithmetic.effective_current(levels, [row[2] for row in read])

    keeper = records(text, "keeper_step", 11, log)
    levels = [row[0] for row in keeper]
    if abs(min(levels)) > 1e-6 or abs(max(levels) - 0.95 * vdd) > 1e-3 * vdd:
        raise SystemExit(f"model: the keeper sweep in {log} does not run from 0 to 0.95 vdd")
    values["i_keeper"] = arithmetic.effective_current(levels, [row[1] for row in keeper])

    for key in ("c_rbl", "c_rbl_replica", "t_dout"):
        if not values[key] > 0:
            raise SystemExit(f"model: {key} = {values[key]} in {log} is not positive")
    return values


def read_path(folder, name, vdd, temp, ibias, separator):
    lines = register_ic() + column_ic("xcol", 15, separator) + column_ic("xcol_select", 15, separator)
    lines += latch_ic(("xcol", "xrep", "xcol_select", "xrep_select"), separator)
    path = drift.write_deck(folder, f"path_{name}", f"glert model read path timing, {name}", vdd, temp,
                            f".param ibias={ibias:.6g}\n" + "\n".join(lines) + "\n", "model_path.inc")
    text = drift.simulate(folder, path)
    log = path.with_suffix(".log")
    figures = {key: drift.figure(text, key, log) for key in PATH_FIGURES}
    for key, value in figures.items():
        if not 0 < value < 5e-9:
            raise SystemExit(f"model: {key} = {value} in {log} is not within the clock's high phase")

    # the row select after an address change, from the direction whose select and row driver end later
    direction = max(("up", "down"), key=lambda way: figures[f"clk_to_select_{way}"] + figures[f"select_to_rwl_{way}"])
    values = {key: figures[key] for key in ("clk_to_rden", "clk_to_start", "rden_to_rwl", "rwl_edge")}
    values["clk_to_select"] = figures[f"clk_to_select_{direction}"]
    values["select_to_rwl"] = figures[f"select_to_rwl_{direction}"]
    extras = {key: figures[key] for key in PATH_FIGURES[4:]}
    return values, extras


def latch(folder, name, vdd, temp):
    path = drift.write_deck(folder, f"latch_{name}", f"glert model latch lag, {name}", vdd, temp,
                            drift.latch_state(drift.environment("SIGNOFF_NETLIST")), "drift_latch.inc")
    text = drift.simulate(folder, path)
    log = path.with_suffix(".log")
    if drift.figure(text, "bracket_errors", log) != 0:
        raise SystemExit(f"model: the latch search in {log} did not bracket the decision")
    return {"t_latch": drift.figure(text, "latch_lag_ps", log) * 1e-12}


def delay(folder, name, vdd, temp, ibias):
    """The delay line's parameters, or the reason why its line is broken."""
    currents = {"low": ibias * (1 - TOLERANCE), "nominal": ibias, "high": ibias * (1 + TOLERANCE)}
    # the bench pairs each strobe with its own START pulse and gives NaN where a pulse has none or two, so a
    # broken line comes back as strobe times; any stop of the bench is a failed run
    strobes = drift.delay_line(folder, name, vdd, temp, currents)
    if len(strobes) != len(currents):
        raise SystemExit(f"model: {len(strobes)} strobe records at {name}, not {len(currents)}")
    for (key, current), times in zip(currents.items(), strobes):
        try:
            reason = arithmetic.broken_line(times)
        except ValueError as error:
            raise SystemExit(f"model: unreadable strobe times at {name}, IBIAS {key}: {error}") from None
        if reason:
            return {}, {"broken": f"IBIAS {key} ({current * 1e6:.3g} uA): {reason}", "strobes": times}
    biases = list(currents.values())
    t0 = [times[0] for times in strobes]
    steps = [arithmetic.mean_step(times) for times in strobes]
    t0_a, t0_b = arithmetic.fit_t0(biases, t0)
    step_g0, step_g1 = arithmetic.fit_step(biases, steps)
    return {"t0_a": t0_a, "t0_b": t0_b, "step_g0": step_g0, "step_g1": step_g1}, {}


def fit_point(folder, vdd, temp, ibias):
    """The parameters at one supply and temperature, the extra figures and the wall time of each block deck.

    A broken delay line leaves the delay parameters out and puts its reason in the extras under "broken".
    """
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text(drift.SPICEINIT)
    separator = joint(drift.environment("SIGNOFF_NETLIST"))
    name = label(vdd, temp)
    values = {}
    extras = {}
    times = {}
    for part, run in (("bitline", lambda: (bitline(folder, name, vdd, temp, separator), {})),
                      ("path", lambda: read_path(folder, name, vdd, temp, ibias, separator)),
                      ("latch", lambda: (latch(folder, name, vdd, temp), {})),
                      ("delay", lambda: delay(folder, name, vdd, temp, ibias))):
        began = time.monotonic()
        found, more = run()
        values.update(found)
        extras.update(more)
        times[part] = time.monotonic() - began
    missing = [key for key in NAMES if key not in values]
    if missing and "broken" not in extras:
        raise SystemExit(f"model: no {', '.join(missing)} at {name}")
    return values, extras, times


def write_params(path, corner, points):
    """points: (vdd, temp, parameters) for each point."""
    lines = [f"# generated by model/fit.py from block simulations at corner {corner}",
             "# SI units; one 'point VDD TEMP' line opens each point"]
    for vdd, temp, values in points:
        lines.append(f"point {vdd:g} {temp:g}")
        lines += [f"{key} {values[key]:.6e}" for key in NAMES]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def parse_points(text):
    points = []
    for item in text.split(","):
        try:
            vdd, temp = (float(word) for word in item.split(":"))
        except ValueError:
            raise SystemExit(f"model: point '{item}' is not VDD:TEMP") from None
        points.append((vdd, temp))
    if not points or len(set(points)) != len(points):
        raise SystemExit("model: the points are empty or repeat")
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--points", help="VDD:TEMP,... (default: the corner's own point)")
    parser.add_argument("--out", help="parameter file (default: model.params in $SIGNOFF_DIR)")
    options = parser.parse_args()

    folder = pathlib.Path(drift.environment("SIGNOFF_DIR"))
    corner = drift.environment("SIGNOFF_CORNER")
    ibias = float(os.environ.get("SIGNOFF_IBIAS") or 10e-6)
    if options.points:
        points = parse_points(options.points)
    else:
        points = [(float(drift.environment("SIGNOFF_VDD")), float(drift.environment("SIGNOFF_TEMP")))]
    fitted = []
    for vdd, temp in points:
        values, extras, _ = fit_point(folder, vdd, temp, ibias)
        if "broken" in extras:
            raise SystemExit(f"model: no parameters at {vdd:g} V, {temp:g} C, the delay line is broken: "
                             f"{extras['broken']}")
        fitted.append((vdd, temp, values))
    write_params(options.out or folder / "model.params", corner, fitted)


if __name__ == "__main__":
    main()
