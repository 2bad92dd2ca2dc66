#!/usr/bin/env python3
"""Model bench: the macro model fitted at the corner against its own transistor read path.

Runs under signoff as a command bench, once a corner. model/fit.py runs the block simulations and writes the
parameter file, Icarus runs the model's testbench (model/access_tb.sv) on it, and benches/model_read.inc runs the
transistor read path: timing block, decoder, delay line, the extracted replica and one extracted data column, the
other 15 columns as loads, and the controller in d_cosim, which calibrates against the replica before one 0 read
of row 0 right after row 15. Figures are printed as name = number; the trials and the wall time of each part as
plain lines.

A delay line that is not monotonic or misses a strobe gives the model no parameters. The bench then says why in a
plain line and prints the model's figures as values that fail their rows (BROKEN_LINE), and runs nothing further.
"""

import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import drift  # noqa: E402
import fit  # noqa: E402
from measure import model as compare  # noqa: E402

SOURCES = ("rtl/glert_ctrl.sv", "model/glert_macro_model.sv", "model/access_tb.sv")
COSIM = ROOT / "build" / "rtl" / "glert_ctrl_cosim.so"
# the model's testbench waits on DOUT, so a read that never moves it would run the clock forever
MODEL_SECONDS = 120
# a strobe 10 ns ahead of the crossing, no access within the clock period, and errors of a whole figure
BROKEN_LINE = {"lag_ps": -10000.0, "access_ns": 10.0, "access_error_pct": 100.0, "crossing_error_pct": 100.0}


def run(command, log, cwd=ROOT, timeout=None):
    with open(log, "w") as stream:
        try:
            status = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"model: {' '.join(map(str, command))} did not finish in {timeout} s, see {log}") from None
    text = pathlib.Path(log).read_text()
    if status.returncode != 0:
        raise SystemExit(f"model: {' '.join(map(str, command))} failed (exit {status.returncode}), see {log}")
    return text


def model_run(folder, params, vdd, temp, ibias):
    program = folder / "access.vvp"
    run(["iverilog", "-g2012", "-o", str(program), *SOURCES], folder / "iverilog.log")
    text = run(["vvp", "-n", str(program), f"+params={params}", f"+vdd={vdd:g}", f"+temp={temp:g}",
                f"+ibias={ibias:g}"], folder / "model.log", timeout=MODEL_SECONDS)
    if "FATAL" in text or "Error" in text:
        raise SystemExit(f"model: the model's testbench stopped, see {folder / 'model.log'}")
    return compare.parse_model(text)


def controller_block(folder):
    """The controller's cosimulation block with the project's and the kit's paths put in."""
    run(["make", "-s", "cosim"], folder / "cosim.log")
    if not COSIM.is_file():
        raise SystemExit(f"model: no {COSIM}")
    text = (ROOT / "benches" / "glert_ctrl.inc").read_text()
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", drift.environment("PDK_ROOT"))
    path = folder / "glert_ctrl.inc"
    path.write_text(text)
    return path


def transistor_run(folder, vdd, temp, ibias, separator):
    block = controller_block(folder)
    lines = fit.register_ic() + fit.column_ic("xcol", 0, separator) + fit.latch_ic(("xcol", "xrep"), separator)
    path = drift.write_deck(folder, "read", "glert model transistor read path", vdd, temp,
                            f".param ibias={ibias:.6g}\n" + "\n".join(lines) + f"\n.include {block}\n",
                            "model_read.inc")
    text = drift.simulate(folder, path)
    try:
        return compare.parse_read(text, vdd)
    except ValueError as error:
        raise SystemExit(f"model: {error}, see {path.with_suffix('.log')}") from None


# block figures printed beside the model's: printed name, parameter, scale to the printed unit
BLOCK_FIGURES = (("clk_to_rden_ps", "clk_to_rden", 1e12), ("clk_to_start_ps", "clk_to_start", 1e12),
                 ("rden_to_rwl_ps", "rden_to_rwl", 1e12), ("rwl_edge_ps", "rwl_edge", 1e12),
                 ("clk_to_select_ps", "clk_to_select", 1e12), ("select_to_rwl_ps", "select_to_rwl", 1e12),
                 ("c_rbl_ff", "c_rbl", 1e15), ("c_rbl_replica_ff", "c_rbl_replica", 1e15),
                 ("i_read_ua", "i_read", 1e6), ("i_read_replica_ua", "i_read_replica", 1e6),
                 ("i_leak_pa", "i_leak", 1e12), ("i_keeper_ua", "i_keeper", 1e6),
                 ("t_latch_ps", "t_latch", 1e12), ("t_dout_ps", "t_dout", 1e12))


def block_figures(values, extras, ibias):
    figures = {name: values[key] * scale for name, key, scale in BLOCK_FIGURES}
    figures["clk_to_rwl_change_transistor_ps"] = max(extras["clk_to_rwl_up"], extras["clk_to_rwl_down"]) * 1e12
    if "broken" not in extras:
        figures["t0_ps"] = (values["t0_a"] + values["t0_b"] / ibias) * 1e12
        figures["step_ps"] = 1e12 / (values["step_g0"] + values["step_g1"] * ibias)
    return figures


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")


def main():
    folder = pathlib.Path(drift.environment("SIGNOFF_DIR"))
    corner = drift.environment("SIGNOFF_CORNER")
    vdd = float(drift.environment("SIGNOFF_VDD"))
    temp = float(drift.environment("SIGNOFF_TEMP"))
    ibias = float(os.environ.get("SIGNOFF_IBIAS") or 10e-6)
    walls = {}

    began = time.monotonic()
    values, extras, block_times = fit.fit_point(folder, vdd, temp, ibias)
    walls["block simulations"] = time.monotonic() - began
    for direction in ("up", "down"):
        print(f"address bits {direction}: CLK to select {extras[f'clk_to_select_{direction}'] * 1e12:.1f} ps, "
              f"select to RWL {extras[f'select_to_rwl_{direction}'] * 1e12:.1f} ps, "
              f"CLK to RWL {extras[f'clk_to_rwl_{direction}'] * 1e12:.1f} ps")

    if "broken" in extras:
        print(f"delay line broken, so the model has no parameters and its figures are set to fail: {extras['broken']}")
        if extras["strobes"] is not None:
            print("strobe times after START (ns): " + " ".join(f"{value * 1e9:.3f}" for value in extras["strobes"]))
        for part, seconds in list(block_times.items()) + list(walls.items()):
            print(f"wall time of {part}: {seconds:.0f} s")
        print_figures(BROKEN_LINE | block_figures(values, extras, ibias))
        return

    params = folder / "model.params"
    fit.write_params(params, corner, [(vdd, temp, values)])

    began = time.monotonic()
    try:
        model = model_run(folder, params, vdd, temp, ibias)
    except ValueError as error:
        raise SystemExit(f"model: {error}, see {folder / 'model.log'}") from None
    walls["model"] = time.monotonic() - began

    began = time.monotonic()
    transistor = transistor_run(folder, vdd, temp, ibias, fit.joint(drift.environment("SIGNOFF_NETLIST")))
    walls["transistor read path"] = time.monotonic() - began

    try:
        if not transistor.ready or transistor.calfail:
            raise ValueError("the transistor read path did not calibrate (READY low or CALFAIL high)")
        trials = compare.transistor_trials(transistor, values["t_latch"], vdd)
        if compare.search(trials) != transistor.code:
            raise ValueError(f"the controller kept code {transistor.code}, its trials give {compare.search(trials)}")
        if model.calfail:
            raise ValueError("the model raised CALFAIL")
        if compare.search(model.trials) != model.code:
            raise ValueError(f"the model kept code {model.code}, its trials give {compare.search(model.trials)}")
        crossing = compare.crossing_after_start(transistor)
        nearest = compare.nearest_trial(model.trials)
        nearest_transistor = compare.nearest_trial(trials)
        figures = {
            "access_error_pct": compare.error_pct(model.access, transistor.access),
            "crossing_error_pct": compare.error_pct(model.crossing, crossing),
        }
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None
    figures |= {
        "code": model.code,
        "code_transistor": transistor.code,
        "access_ns": model.access * 1e9,
        "access_transistor_ns": transistor.access * 1e9,
        "crossing_ns": model.crossing * 1e9,
        "crossing_transistor_ns": crossing * 1e9,
        "lag_ps": model.lag * 1e12,
        # the strobe of the access read, because the search reads the kept code only when a trial happens to
        # be at it
        "lag_transistor_ps": (transistor.strobe_after_start - crossing) * 1e12,
        "column_lag_ps": model.column_lag * 1e12,
        "column_lag_transistor_ps": transistor.column_lag * 1e12,
        "nearest_margin_ps": nearest.margin_ps,
        "nearest_code": nearest.code,
        "nearest_margin_transistor_ps": nearest_transistor.margin_ps,
        "nearest_code_transistor": nearest_transistor.code,
    } | block_figures(values, extras, ibias)

    for side, side_trials in (("model", model.trials), ("transistor", trials)):
        for index, trial in enumerate(side_trials, 1):
            print(f"{side} trial {index}: code {trial.code}, margin {trial.margin_ps:.1f} ps, "
                  f"{'reads 0' if trial.reads_zero else 'reads 1'}")
    if model.code != transistor.code:
        print(f"codes differ (model {model.code}, transistor {transistor.code}); "
              + compare.marginal_trial(model.trials, trials))
    for part, seconds in list(block_times.items()) + list(walls.items()):
        print(f"wall time of {part}: {seconds:.0f} s")
    print_figures(figures)


if __name__ == "__main__":
    main()
