#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of process, supply, temperature and wire load.

Exits non-zero when a run failed, printed no figure, or missed a row, after writing the tables.
"""

import argparse
import concurrent.futures
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [Path("signoff/glert.toml"), Path("signoff/glert_blocks.toml")]
WORK = Path("build/crossings")
BENCHES = ["cell", "column", "keeper_sense", "wdrv", "decoder", "timing", "delay"]

# name: process, vdd, temp, wire factor; a point without vdd and temp runs at the corner and the rows' own at
POINTS = {
    "ss_hot": ("ss", 1.62, 85, 1.0),
    "ff_cold_low": ("ff", 1.62, -40, 1.0),
    "ff_hot_low": ("ff", 1.62, 85, 1.0),
    "tt_wire": ("tt", None, None, 1.2),
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.IGNORECASE)
RUN_AT = re.compile(r"^\* run at (\w+), ([-0-9.]+) V, ([-0-9.]+) C")


def spice_value(token):
    """A SPICE number such as 8.6f, 17.0f, 1e-15 or 2.5meg; anything else raises."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", token.lower())
    if not match:
        raise ValueError(f"not a number: {token}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def scale_wires(text, factor):
    """Every capacitor element outside .control times factor, except a line that calls itself a pin load.

    A plain capacitor in a block or a bench is a wire or load estimate, because every designed capacitor
    would be the kit's device. Returns the new text and the number of capacitors scaled.
    """
    lines = []
    count = 0
    in_control = False
    for line in text.splitlines(keepends=True):
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        elif not in_control and word[:1] == "c" and "pin load" not in word:
            body, dollar, comment = line.rstrip("\n").partition("$")
            fields = body.split()
            if len(fields) < 4:
                raise ValueError(f"capacitor line without a value: {line.strip()}")
            fields[3] = f"{spice_value(fields[3]) * factor:.6g}"
            line = " ".join(fields) + (" " + dollar + comment if dollar else "") + "\n"
            count += 1
        lines.append(line)
    return "".join(lines), count


def figures(log_text):
    """Figures printed one to a line as 'name = number' (echo and print); none at all raises."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise ValueError("no figure printed")
    return found


def file_hash(path):
    return hashlib.sha1(Path(path).read_bytes()).hexdigest()[:8]


def git_revision(path):
    """Last commit of a file, and whether the work tree differs from it."""
    log = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], cwd=ROOT, capture_output=True, text=True)
    commit = log.stdout.strip()
    if log.returncode != 0:
        return "outside git"
    if not commit:
        return "uncommitted"
    edited = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", str(path)], cwd=ROOT).returncode != 0
    return commit + (" with edits" if edited else "")


def config_of(bench):
    """The configuration that holds a bench."""
    for path in CONFIGS:
        if any(entry["name"] == bench for entry in tomllib.loads((ROOT / path).read_text()).get("bench", [])):
            return path
    raise SystemExit(f"no configuration in {', '.join(map(str, CONFIGS))} has the bench {bench}")


def write_wire_config(factor, config_path):
    """Scaled copies of the blocks and decks, and a configuration that points at them."""
    text = (ROOT / config_path).read_text()
    config = tomllib.loads(text)
    scaled = {}

    spice = ROOT / WORK / "spice"
    spice.mkdir(parents=True, exist_ok=True)
    for source in sorted((ROOT / "spice").glob("*.sp")):
        body, count = scale_wires(source.read_text(), factor)
        (spice / source.name).write_text(body)
        scaled[f"spice/{source.name}"] = count

    decks = ROOT / WORK / "benches"
    decks.mkdir(parents=True, exist_ok=True)
    for bench in config.get("bench", []):
        if "deck" not in bench:
            continue
        source = ROOT / bench["deck"]
        body, count = scale_wires(source.read_text(), factor)
        (decks / source.name).write_text(body)
        scaled[bench["deck"]] = count
        old = f'deck = "{bench["deck"]}"'
        if text.count(old) != 1:
            raise SystemExit(f"{config_path}: cannot find the one line {old}")
        text = text.replace(old, f'deck = "{WORK}/benches/{source.name}"')

    old = f'schematic = "{config["library"]["schematic"]}"'
    if config["library"]["schematic"] != "spice/{cell}.sp" or text.count(old) != 1:
        raise SystemExit(f"{config_path}: the library's schematic is not spice/{{cell}}.sp")
    text = text.replace(old, f'schematic = "{WORK}/spice/{{cell}}.sp"')

    path = WORK / config_path.name
    (ROOT / path).write_text(f"# written by benches/crossings.py: {config_path} with every wire estimate times {factor}\n" + text)
    return path, scaled


def simulate(config, point, bench):
    process, vdd, temp, _ = POINTS[point]
    out = WORK / "runs" / f"{point}_{bench}"
    command = ["signoff", "sim", str(config), bench, "--corner", process, "-j", "1", "--out", str(out)]
    if vdd is not None:
        command += ["--at", f"vdd={vdd}", "--at", f"temp={temp}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "signoff.log").write_text(result.stdout + result.stderr)
    return command, result.returncode, out


def blocks(out, layouts):
    """Each simulated netlist of a run: the block, whether schematic or extracted, and its revision."""
    found = []
    for netlist in sorted((ROOT / out / "netlists").glob("*.spice")):
        name, _, rest = netlist.name.partition(".")
        if rest == "schematic.spice":
            source = f"schematic {git_revision(Path('spice') / (name + '.sp'))}"
        else:
            layout = layouts.get(name, "layout")
            source = f"extracted from {layout}"
        found.append(f"{name} ({source}, netlist {file_hash(netlist)})")
    return found


def judge(out, point):
    """Figures, conditions and row verdicts of one run folder."""
    process, vdd, temp, _ = POINTS[point]
    runs = sorted((ROOT / out / "spec").glob("*/*/run.log"))
    if not runs:
        raise ValueError("no run log")
    conditions = set()
    seen = {}
    for log in runs:
        header = (log.parent / "run.sp").read_text().splitlines()[0]
        match = RUN_AT.match(header)
        if not match or match[1] != process:
            raise ValueError(f"{log.parent.name} did not run at {process}: {header}")
        if vdd is not None and (float(match[2]) != vdd or float(match[3]) != temp):
            raise ValueError(f"{log.parent.name} did not run at {vdd} V, {temp} C: {header}")
        conditions.add(f"{match[2]} V {match[3]} C")
        post = log.parent / "post.log"
        text = log.read_text() + (post.read_text() if post.exists() else "")
        for name, value in figures(text).items():
            seen.setdefault(name, []).append(value)
    rows = []
    table = ROOT / out / "spec" / "table.md"
    if table.exists():
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 8:
                rows.append({"about": cells[0], "limit": cells[1], "worst": cells[2], "unit": cells[3],
                             "status": cells[7]})
    return sorted(conditions), seen, rows


def span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def tables(report, scaled):
    """Runs with their verdicts, then each bench's figures by point, then the blocks each run simulated."""
    points = [point for point in POINTS if any(entry["point"] == point for entry in report)]
    lines = ["| Point | Bench | Conditions | Verdict | Command |", "|---|---|---|---|---|"]
    for entry in report:
        if "error" in entry:
            verdict = f"failed (exit {entry['exit']}): {entry['error']}"
        else:
            missed = [row for row in entry["rows"] if not row["status"].startswith("met")]
            verdict = f"{len(entry['rows']) - len(missed)} of {len(entry['rows'])} rows met" if entry["rows"] else "no row on this bench"
            verdict += "".join(f"; missed: {row['about']} {row['worst']} {row['unit']} ({row['limit']})" for row in missed)
            if entry["exit"] != 0:
                verdict = f"exit {entry['exit']}; " + verdict
        conditions = ", ".join(entry.get("conditions") or [])
        lines.append(f"| {entry['point']} | {entry['bench']} | {conditions} | {verdict} | `{entry['command']}` |")

    for bench in BENCHES:
        entries = {entry["point"]: entry for entry in report if entry["bench"] == bench}
        if not entries:
            continue
        names = []
        for entry in entries.values():
            names += [name for name in entry.get("figures", {}) if name not in names]
        lines += ["", f"Bench {bench}:", "", "| Figure | " + " | ".join(points) + " |", "|---|" + "---|" * len(points)]
        if not names:
            status = ["failed" if "error" in entries[point] else "none printed" if point in entries else "not run"
                      for point in points]
            lines.append("| no figure | " + " | ".join(status) + " |")
        for name in names:
            cells = []
            for point in points:
                entry = entries.get(point)
                if entry is None:
                    cells.append("not run")
                elif "error" in entry:
                    cells.append("failed")
                else:
                    values = entry["figures"].get(name)
                    cells.append(span(values) if values else "not printed")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")

    lines += ["", "| Point | Bench | Blocks simulated |", "|---|---|---|"]
    for entry in report:
        lines.append(f"| {entry['point']} | {entry['bench']} | {'; '.join(entry.get('blocks') or ['none found'])} |")
    if scaled:
        lines += ["", "Capacitors scaled for tt_wire: " + ", ".join(f"{name} {count}" for name, count in scaled.items())]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--points", default=",".join(POINTS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--table", action="store_true", help="rewrite the tables from crossings.json, run nothing")
    args = parser.parse_args()
    record = ROOT / WORK / "crossings.json"
    if args.table:
        kept = json.loads(record.read_text())
        lines = tables(kept["runs"], kept["scaled"])
        (ROOT / WORK / "crossings.md").write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        return 0
    points = args.points.split(",")
    benches = args.benches.split(",")

    configs = {}
    scaled = {}
    for point in points:
        factor = POINTS[point][3]
        for path in {config_of(bench) for bench in benches}:
            if factor == 1.0:
                configs[point, path] = path
            else:
                configs[point, path], more = write_wire_config(factor, path)
                scaled |= more
    layouts = {cell["name"]: cell["layout"] for cell in tomllib.loads((ROOT / CONFIGS[0]).read_text()).get("cell", [])
               if "layout" in cell}

    jobs = [(point, bench) for point in points for bench in benches]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: (job, simulate(configs[job[0], config_of(job[1])], *job)), jobs))

    # a rerun of some points or benches replaces their entries and keeps the others
    kept = json.loads(record.read_text()) if record.exists() else {"scaled": {}, "runs": []}
    fresh = {(point, bench) for point, bench in jobs}
    report = [entry for entry in kept["runs"] if (entry["point"], entry["bench"]) not in fresh]
    scaled = scaled or kept["scaled"]
    for (point, bench), (command, code, out) in results:
        entry = {"point": point, "bench": bench, "command": " ".join(command), "exit": code}
        try:
            entry["blocks"] = blocks(out, layouts)
            entry["conditions"], entry["figures"], entry["rows"] = judge(out, point)
        except (OSError, ValueError) as error:
            entry["error"] = str(error)
        report.append(entry)
    order = {(point, bench): index for index, (point, bench) in
             enumerate((point, bench) for point in POINTS for bench in BENCHES)}
    report.sort(key=lambda entry: order.get((entry["point"], entry["bench"]), len(order)))
    failed = sum(1 for entry in report if entry["exit"] != 0 or "error" in entry
                 or any(not row["status"].startswith("met") for row in entry.get("rows", [])))

    (ROOT / WORK).mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps({"scaled": scaled, "runs": report}, indent=1) + "\n")
    lines = tables(report, scaled)
    (ROOT / WORK / "crossings.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"{failed} of {len(report)} runs failed or missed a row")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
