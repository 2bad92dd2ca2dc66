#!/usr/bin/env python3
"""Drift bench: the read path and the delay line at the four supply and temperature extremes of one corner.

Runs under signoff as a command bench. Each extreme gets three decks, written into $SIGNOFF_DIR after the corner's
header and cells: benches/drift_read.inc (timing, decoder, delay line and replica: CLK to START and the replica's
crossing), benches/drift_latch.inc (the replica latch's decision lag) and benches/drift_delay.inc (strobe at every
code, IBIAS nominal and 15% off both ways). CLK falls 5 ns after it rises (100 MHz, 50% duty). The figures come
from measure.drift and are printed as name = value.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.drift import Extreme, faults, found_code, judge, pair_strobes, rising, worst  # noqa: E402

EXTREMES = (("1v62_m40", 1.62, -40), ("1v62_85", 1.62, 85), ("1v98_m40", 1.98, -40), ("1v98_85", 1.98, 85))
TOLERANCE = 0.15
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
START_HIGH = (1.2e-9, 0.4e-9)
START_LOW = 2e-9
HALF_PERIOD = 5e-9


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"drift: {name} is not set; run under signoff")
    return value


def start_stimulus(vdd):
    """START stays high 1.2 ns plus 0.4 ns a code, low 2 ns; the code changes as the START source rises.

    In the macro the code register switches the line's code at the edge that starts a read, ahead of START by the
    timing bench's code lead. Here the code source switches with the START source, and START follows it through the
    timing block's gates only, so the code leads START by less than in the macro and the line's code decode must
    settle before the selected tap fires.
    """
    edge = 100e-12
    start = [(0.0, 0.0)]
    codes = [[(0.0, 0.0)] for _ in range(4)]
    rise = 1e-9
    for code in range(16):
        fall = rise + START_HIGH[0] + START_HIGH[1] * code
        start += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
        change = fall + START_LOW
        for bit in range(4):
            old = vdd * ((code >> bit) & 1)
            new = vdd * (((code + 1) >> bit) & 1) if code < 15 else old
            codes[bit] += [(change, old), (change + edge, new)]
        rise = fall + START_LOW
    stop = rise

    def pwl(points):
        return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"

    lines = [f"vstart start_src 0 {pwl(start)}"]
    lines += [f"vcode{bit} code{bit}_src 0 {pwl(codes[bit])}" for bit in range(4)]
    lines.append(f".csparam stop_time={stop:.6g}")
    return "\n".join(lines) + "\n"


def cell_text(netlist, depth=0):
    """The cell file with every .include put in place, so that an extracted block is searched too."""
    path = pathlib.Path(netlist)
    if depth > 4 or not path.is_file():
        raise SystemExit(f"drift: cannot read {path}")
    parts = []
    for line in path.read_text().splitlines():
        found = re.match(r"^\.include\s+\"?([^\"\s]+)\"?", line.strip(), flags=re.IGNORECASE)
        if found:
            target = pathlib.Path(found[1])
            parts.append(cell_text(target if target.is_absolute() else path.parent / target, depth + 1))
        else:
            parts.append(line)
    return "\n".join(parts)


def latch_state(netlist):
    """.ic of the replica latch at 1; a drawn replica is extracted flat, so its latch nodes are xks_NAME."""
    text = cell_text(netlist)
    match = re.search(r"^\.subckt glert_replica .*?^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SystemExit("drift: no glert_replica in the cells")
    joint = "_" if re.search(r"\bxks_master\b", match[0]) else "."
    nodes = [f"xrep.xks{joint}master", f"xrep.xks{joint}master_n", f"xrep.xks{joint}slave"]
    for node in nodes:
        if node.split(".", 1)[1] not in match[0] and joint == "_":
            raise SystemExit(f"drift: the replica has no node {node}")
    return f".ic v({nodes[0]})={{vdd}} v({nodes[1]})=0 v({nodes[2]})=0 v(rep)={{vdd}}\n"


def check_column_wires():
    """The columns' wire in benches/drift_loads.inc must match the extracted column within 3%."""
    extracted = ROOT / "build" / "extracted" / "glert_column.spice"
    loads = ROOT / "benches" / "drift_loads.inc"
    if not extracted.is_file():
        raise SystemExit(f"drift: no extracted column at {extracted}; run make extracted")
    totals = {}
    for first, second, value in re.findall(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", extracted.read_text(), flags=re.MULTILINE):
        for node in (first, second):
            totals[node] = totals.get(node, 0.0) + float(value)
    nodes = {"wl": "wl15", "rwl": "rwl15", "rwlb": "rwlb15", "keep_n": "keep_n", "strobe": "strobe"}
    found = dict(re.findall(r"^cw_columns_(\w+) \S+ vss (\S+)f$", loads.read_text(), flags=re.MULTILINE))
    if set(found) != set(nodes):
        raise SystemExit(f"drift: {loads} gives column wire on {sorted(found)}, not {sorted(nodes)}")
    for name, node in nodes.items():
        expected = 16 * totals.get(node, 0.0)
        if abs(float(found[name]) * 1e-15 - expected) > 0.03 * expected:
            raise SystemExit(f"drift: column wire on {name} is {found[name]} fF in {loads}, "
                             f"the extraction gives {expected * 1e15:.1f} fF")


def write_deck(folder, name, title, vdd, temp, lines, body):
    path = folder / f"{name}.sp"
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    text = (f"{title}\n.include {header}\n.include {netlist}\n.temp {temp}\n.param vdd={vdd}\n"
            f"{lines}.include {ROOT / 'benches' / body}\n.end\n")
    path.write_text(text)
    return path


def simulate(folder, path):
    """Runs one deck; the output goes to NAME.log; an ngspice failure stops the bench."""
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if status.returncode != 0:
        raise SystemExit(f"drift: ngspice failed on {path.name} (exit {status.returncode}), see {log}")
    for marker in ("Error", "error:", "Timestep too small", "doAnalyses"):
        if marker in text:
            raise SystemExit(f"drift: '{marker}' in {log}")
    return text


def figure(text, name, log):
    found = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"drift: {len(found)} values of {name} in {log}")
    return float(found[0])


def read_path(folder, label, vdd, temp, ibias):
    values = {}
    state = latch_state(environment("SIGNOFF_NETLIST"))
    path = write_deck(folder, f"read_{label}", f"glert drift read path, {label}", vdd, temp,
                      f".param ibias={ibias:.6g}\n" + state, "drift_read.inc")
    text = simulate(folder, path)
    for name in ("clk_to_start_ns", "clk_to_rden_ns", "clk_to_rwl_ns", "crossing_ns", "strobe0_ns"):
        values[name] = figure(text, name, path.with_suffix(".log"))

    path = write_deck(folder, f"latch_{label}", f"glert drift latch lag, {label}", vdd, temp, state, "drift_latch.inc")
    text = simulate(folder, path)
    for name in ("latch_lag_ps", "bracket_errors"):
        values[name] = figure(text, name, path.with_suffix(".log"))
    if values["bracket_errors"] != 0:
        raise SystemExit(f"drift: the latch search at {label} did not bracket the decision")
    return values


def strobe_times(path, vdd, label):
    """Strobe after START for each of the 16 START pulses, by time window; nan where a pulse has no strobe or two."""
    try:
        lines = path.read_text().split("\n")
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except (OSError, ValueError) as failure:
        raise SystemExit(f"drift: unparsed waveform {path} at {label}: {failure}") from None
    if len(rows) < 100 or any(len(row) != 3 for row in rows):
        raise SystemExit(f"drift: waveform {path} at {label} is not time, START, STROBE")
    times, start, strobe = zip(*rows)
    try:
        return pair_strobes(rising(times, start, vdd / 2), rising(times, strobe, vdd / 2))
    except ValueError as failure:
        raise SystemExit(f"drift: {path} at {label}: {failure}") from None


def delay_line(folder, label, vdd, temp, currents):
    lines = "".join(f".csparam ibias_{name}={value:.6g}\n" for name, value in currents.items())
    path = write_deck(folder, f"delay_{label}", f"glert drift delay line, {label}", vdd, temp,
                      lines + start_stimulus(vdd), "drift_delay.inc")
    text = simulate(folder, path)
    records = re.findall(r"^strobe_record (.*)$", text, flags=re.MULTILINE)
    if len(records) != len(currents):
        raise SystemExit(f"drift: {len(records)} strobe records at {label}, not {len(currents)}")
    strobes = []
    for point, record in enumerate(records):
        words = record.split()
        if len(words) != 3 or words[0] != str(point):
            raise SystemExit(f"drift: unparsed strobe record at {label}: {record}")
        wave = folder / f"delay_{label}_{point}.data"
        try:
            (folder / words[2]).replace(wave)
        except OSError as failure:
            raise SystemExit(f"drift: no waveform for strobe record at {label}: {failure}") from None
        strobes.append(strobe_times(wave, vdd, label))
    return strobes


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    (folder / ".spiceinit").write_text(SPICEINIT)
    check_column_wires()
    nominal = float(os.environ.get("SIGNOFF_IBIAS") or 10e-6)
    currents = {"low": nominal * (1 - TOLERANCE), "nominal": nominal, "high": nominal * (1 + TOLERANCE)}

    sets = {name: [] for name in currents}
    for label, vdd, temp in EXTREMES:
        read = read_path(folder, label, vdd, temp, nominal)
        strobes = delay_line(folder, label, vdd, temp, currents)
        for name, times in zip(currents, strobes):
            fall = HALF_PERIOD - read["clk_to_start_ns"] * 1e-9
            sets[name].append(Extreme(label, read["crossing_ns"] * 1e-9, read["latch_lag_ps"] * 1e-12, times, fall))
        nominal_set = sets["nominal"][-1]
        for name in currents:
            broken = faults(sets[name][-1])
            if broken:
                print(f"drift: broken line at {label}, IBIAS {name}: {broken}")
        print(f"crossing_ns_{label} = {read['crossing_ns']:.4f}")
        print(f"latch_lag_ps_{label} = {read['latch_lag_ps']:.1f}")
        print(f"clk_to_start_ns_{label} = {read['clk_to_start_ns']:.4f}")
        print(f"rden_to_rwl_ns_{label} = {read['clk_to_rwl_ns'] - read['clk_to_rden_ns']:.4f}")
        print(f"t0_start_check_ns_{label} = {read['strobe0_ns']:.4f}")
        if not faults(nominal_set):
            steps = nominal_set.steps
            print(f"t0_ns_{label} = {nominal_set.strobes[0] * 1e9:.4f}")
            print(f"step_min_ps_{label} = {min(steps) * 1e12:.1f}")
            print(f"step_max_ps_{label} = {max(steps) * 1e12:.1f}")
            print(f"code_{label} = {found_code(nominal_set)}")

    judged = {name: judge(extremes) for name, extremes in sets.items()}
    for name, figures in judged.items():
        for key in ("window_low_ps", "window_high_ps", "lag_low_ps", "lag_high_ps", "drift_ps"):
            print(f"{key}_ibias_{name} = {figures[key]:.1f}")
    for key, value in worst(list(judged.values())).items():
        print(f"{key} = {value:.1f}")


if __name__ == "__main__":
    main()
