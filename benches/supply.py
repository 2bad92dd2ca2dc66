#!/usr/bin/env python3
"""Supply bench: the macro bench on the schematic column and replica, for the supply current at the typical corner.

The specification bounds the supply current on the schematic, while signoff simulates every other bench that holds a
column on its extraction. This command bench takes the periphery from $SIGNOFF_NETLIST, the column, replica and
their cells from their schematics under spice/, the core with the whole row-wire estimate from spice/gen_core.py,
and the stimulus with the schematic's node names from benches/gen_stimulus.py. It runs benches/macro.sp unchanged
around them and prints the deck's idd_ua and the pattern figures of measure.pattern.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATICS = ["glert_bitcell", "glert_repcell", "glert_keeper_sense", "glert_wdrv", "glert_column", "glert_replica"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"supply: {name} is not set; run under signoff")
    return value


def deck_body(folder):
    """benches/macro.sp after its title, with its includes pointed at the project and at this run's stimulus."""
    lines = (ROOT / "benches" / "macro.sp").read_text().splitlines()[1:]
    control = (ROOT / "benches" / "glert_ctrl.inc").read_text().replace("$ROOT", str(ROOT))
    (folder / "glert_ctrl.inc").write_text(control)
    targets = {
        "../spice/glert_macro.sp": folder / "glert_macro.sp",
        "glert_ctrl.inc": folder / "glert_ctrl.inc",
        "macro_stimulus.inc": folder / "macro_stimulus.inc",
    }
    body = []
    for line in lines:
        found = re.match(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", line.strip(), flags=re.IGNORECASE)
        if found:
            if found[1] not in targets:
                raise SystemExit(f"supply: benches/macro.sp includes {found[1]}, which this bench does not place")
            line = f".include {targets[found[1]]}"
        body.append(line)
    if sum(line.startswith(".include") for line in body) != len(targets):
        raise SystemExit("supply: benches/macro.sp does not include the macro, the controller and the stimulus")
    return body


def schematic_macro(folder):
    """spice/glert_macro.sp in the run folder, around a core that carries the row wires the schematic column lacks."""
    core = subprocess.run([sys.executable, str(ROOT / "spice" / "gen_core.py"), "--schematic", str(folder)])
    if core.returncode != 0:
        raise SystemExit("supply: the core generator failed")
    text = (ROOT / "spice" / "glert_macro.sp").read_text()
    include = re.compile(r"^\.include\s+glert_core\.sp\s*$", flags=re.MULTILINE | re.IGNORECASE)
    if len(include.findall(text)) != 1:
        raise SystemExit("supply: spice/glert_macro.sp does not include glert_core.sp once")
    (folder / "glert_macro.sp").write_text(include.sub(f".include {folder / 'glert_core.sp'}", text))


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
    vdd = environment("SIGNOFF_VDD")
    temp = environment("SIGNOFF_TEMP")
    (folder / ".spiceinit").write_text(SPICEINIT)

    # the periphery only; a column or replica here would be the extraction
    cells = netlist.read_text()
    for name in ("glert_column", "glert_replica"):
        if re.search(rf"^\.subckt\s+{name}\b|^\.include.*{name}", cells, flags=re.MULTILINE | re.IGNORECASE):
            raise SystemExit(f"supply: the cells hold {name}; list only the periphery in the bench's cell key")

    schematic_macro(folder)
    stimulus = subprocess.run([sys.executable, str(ROOT / "benches" / "gen_stimulus.py"), "--schematic", str(folder)])
    if stimulus.returncode != 0:
        raise SystemExit("supply: the stimulus generator failed")

    lines = ["glert supply current on the schematic column and replica", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / (name + '.sp')}" for name in SCHEMATICS]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += deck_body(folder)
    # the deck's own default supply comes after the header's, so the corner's is set again last
    end = lines.index(".end") if ".end" in lines else len(lines)
    lines.insert(end, f".param vdd={vdd}")
    deck = folder / "supply.sp"
    deck.write_text("\n".join(lines) + "\n")

    log = folder / "supply.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if status.returncode != 0:
        raise SystemExit(f"supply: ngspice failed (exit {status.returncode}), see {log}")
    for marker in ("Error", "error:", "Timestep too small", "doAnalyses", "non-existent node"):
        if marker in text:
            raise SystemExit(f"supply: '{marker}' in {log}")
    found = re.findall(r"^idd_ua\s*=\s*(\S+)", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"supply: {len(found)} values of idd_ua in {log}")
    print(f"idd_ua = {float(found[0]):.4f}")

    pattern = subprocess.run([sys.executable, "-m", "measure.pattern"], cwd=ROOT, capture_output=True, text=True,
                             env=os.environ | {"SIGNOFF_DIR": str(folder)})
    if pattern.returncode != 0:
        raise SystemExit(f"supply: the pattern check failed: {pattern.stderr.strip()}")
    print(pattern.stdout, end="")


if __name__ == "__main__":
    main()
