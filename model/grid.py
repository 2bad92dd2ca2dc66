#!/usr/bin/env python3
"""The model's records over supply, temperature and IBIAS at one corner: grid.py RUN_FOLDER CSV.

RUN_FOLDER is the corner's folder of a model bench run (signoff sim signoff/glert.toml model --corner C), whose
header.spice and cells.spice give the corner's models and cells. model/fit.py fits the model there at every
supply and temperature of the grid, and the model then calibrates at each grid point and IBIAS, and is used at
every other supply and temperature with the code it found. The rows are written to CSV.
"""

import csv
import itertools
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40.0, 27.0, 85.0)
CURRENTS = (8.5e-6, 10e-6, 11.5e-6)
SOURCES = ("rtl/glert_ctrl.sv", "model/glert_macro_model.sv", "model/access_tb.sv")
FIGURES = ("code", "calfail", "access_ns", "crossing_ns", "lag_ps", "column_lag_ps")
FIELDS = ["corner", "vdd", "temp", "ibias", "use_vdd", "use_temp", *FIGURES, "read"]


def model_run(program, params, vdd, temp, ibias, use_vdd, use_temp):
    command = ["vvp", "-n", str(program), f"+params={params}", f"+vdd={vdd:g}", f"+temp={temp:g}",
               f"+ibias={ibias:g}", f"+use_vdd={use_vdd:g}", f"+use_temp={use_temp:g}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    if "no access time" in text:
        code = re.search(r"at code (\d+)", text)
        return {"code": int(code[1]) if code else "", "read": "wrong"}
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, flags=re.MULTILINE))
    if result.returncode != 0 or not set(FIGURES) <= figures.keys():
        raise SystemExit(f"grid: the model stopped at {vdd} V, {temp} C, {ibias} A:\n{text}")
    return {key: figures[key] for key in FIGURES} | {"read": "ok"}


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.splitlines()[0])
    run = pathlib.Path(sys.argv[1]).resolve()
    table = pathlib.Path(sys.argv[2])
    corner = run.name
    folder = run / "grid"
    folder.mkdir(exist_ok=True)
    environment = os.environ | {
        "SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_IBIAS": "10e-6",
    }
    for needed in ("header.spice", "cells.spice"):
        if not (run / needed).is_file():
            raise SystemExit(f"grid: no {needed} in {run}")

    params = folder / "grid.params"
    points = ",".join(f"{vdd}:{temp:g}" for vdd, temp in itertools.product(SUPPLIES, TEMPERATURES))
    fitting = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py"), "--points", points, "--out",
                              str(params)], cwd=ROOT, env=environment)
    if fitting.returncode != 0:
        raise SystemExit(f"grid: model/fit.py failed at {corner}")

    program = folder / "access.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *SOURCES], cwd=ROOT, check=True)
    with open(table, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        for vdd, temp, ibias in itertools.product(SUPPLIES, TEMPERATURES, CURRENTS):
            for use_vdd, use_temp in itertools.product(SUPPLIES, TEMPERATURES):
                figures = model_run(program, params, vdd, temp, ibias, use_vdd, use_temp)
                writer.writerow({"corner": corner, "vdd": vdd, "temp": temp, "ibias": ibias, "use_vdd": use_vdd,
                                 "use_temp": use_temp} | figures)


if __name__ == "__main__":
    main()
