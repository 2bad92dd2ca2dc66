"""Logic bench: the controller's Icarus reset test and its self-checking bench around the macro model."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ["rtl/glert_ctrl.sv"]
RESET_BENCH = CONTROLLER + ["tests/glert_ctrl_reset_tb.sv"]
MODEL_BENCH = CONTROLLER + ["model/glert_macro_model.sv", "tests/glert_ctrl_tb.sv"]
CASES = 18
IBIAS = 10e-6

FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
UNKNOWN = re.compile(r"unknown output at .+")
UNKNOWN_COUNT = re.compile(r"unknown_outputs = (\d+)")
CASE = re.compile(r"case .+: code (\d+|[xXzZ]), READY at edge (\d+), CALFAIL ([01xXzZ])")
FAILURE = re.compile(r"FAIL at [0-9.]+ ns: .+")
CHECKS = re.compile(r"checks = (\d+)")
FAILURES = re.compile(r"failures = (\d+)")


class BenchError(Exception):
    pass


def parse_reset(text):
    """Unknown outputs counted by the reset test; every line must be one that it prints."""
    unknown = 0
    counts = []
    for line in text.splitlines():
        if UNKNOWN.fullmatch(line):
            unknown += 1
        elif match := UNKNOWN_COUNT.fullmatch(line):
            counts.append(int(match.group(1)))
        elif not FINISH.fullmatch(line):
            raise BenchError(f"reset test: unparsed line: {line!r}")
    if len(counts) != 1:
        raise BenchError(f"reset test: {len(counts)} unknown_outputs lines, expected one")
    if counts[0] != unknown:
        raise BenchError(f"reset test: unknown_outputs = {counts[0]} but {unknown} unknown output lines")
    return counts[0]


def parse_controller(text):
    """Failed and run checks of the controller bench, which must report every case."""
    cases = 0
    failed = 0
    checks = []
    failures = []
    for line in text.splitlines():
        if CASE.fullmatch(line):
            cases += 1
        elif FAILURE.fullmatch(line):
            failed += 1
        elif match := CHECKS.fullmatch(line):
            checks.append(int(match.group(1)))
        elif match := FAILURES.fullmatch(line):
            failures.append(int(match.group(1)))
        elif not FINISH.fullmatch(line):
            raise BenchError(f"controller bench: unparsed line: {line!r}")
    if len(checks) != 1 or len(failures) != 1:
        raise BenchError("controller bench: the checks or failures line is missing or repeated")
    if cases != CASES:
        raise BenchError(f"controller bench: {cases} cases reported, expected {CASES}")
    if failures[0] != failed:
        raise BenchError(f"controller bench: failures = {failures[0]} but {failed} FAIL lines")
    if checks[0] < CASES or failures[0] > checks[0]:
        raise BenchError(f"controller bench: {failures[0]} failures of {checks[0]} checks")
    return failures[0], checks[0]


def run(command, what):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        raise BenchError(f"{what} wrote to stderr:\n{result.stderr}")
    return result.stdout


def fitted_parameters(folder):
    """The model's parameters from model/fit.py's block simulations at this corner."""
    fit = ROOT / "model" / "fit.py"
    if not fit.is_file():
        raise BenchError("model/fit.py is missing, so the model has no parameters")
    path = folder / "model.params"
    subprocess.run([sys.executable, str(fit), "--out", str(path)], cwd=ROOT, check=True)
    if not path.is_file():
        raise BenchError(f"model/fit.py wrote no {path}")
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", type=Path, help="parameter file in place of model/fit.py, never used by CI")
    parser.add_argument("--out", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args()

    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))

    try:
        # reset test
        reset_sim = folder / "glert_ctrl_reset.vvp"
        run(["iverilog", "-g2012", "-o", str(reset_sim)] + RESET_BENCH, "iverilog (reset test)")
        reset_text = run(["vvp", "-n", str(reset_sim)], "vvp (reset test)")
        unknown = parse_reset(reset_text)

        # controller bench around the model
        params = args.params.resolve() if args.params else fitted_parameters(folder)
        bench_sim = folder / "glert_ctrl_tb.vvp"
        run(["iverilog", "-g2012", "-o", str(bench_sim)] + MODEL_BENCH, "iverilog (controller bench)")
        bench_text = run(["vvp", "-n", str(bench_sim), f"+params={params}", f"+vdd={vdd}", f"+temp={temp}",
                          f"+ibias={IBIAS}"], "vvp (controller bench)")
        failures, checks = parse_controller(bench_text)
    except (BenchError, subprocess.CalledProcessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    # echoed only once both outputs have been read in full, so a broken run prints no figure
    print(reset_text, end="")
    print(bench_text, end="")
    print(f"logic bench: {unknown} unknown outputs, {failures} failed of {checks} checks", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
