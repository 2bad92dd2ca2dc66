# Start state of the benches on the extracted columns

## Symptoms
With the column and replica taken from their extraction, the first leak and macro runs stopped before the
transient. ngspice warned "IC on non-existent node" for every array node and then failed with ".ic syntax error".
The drift bench stopped with "no glert_replica in the cells".

## Cause
The extraction is flat, so a cell's node xc3.q of the schematic is the net xc3_q of the column. signoff renames such
probes one level below an instance of the deck (xcol.xc3.q), but not through glert_macro and glert_core, so the
macro, read and leak stimuli still named the schematic's nodes. The first fix wrote both views' names and let
ngspice drop the absent ones: ngspice fails on an ignored node whose value is an expression such as {vdd}, and
signoff voids a run that logs the warning at all. The drift bench searched the cell file for the replica, which is
now an .include of the extraction.

## Fix
The stimulus generator writes the extraction's flat names (`python3 benches/gen_stimulus.py`), and writes the
schematic's names only with `--schematic`, which the supply bench (benches/supply.py) uses. A run on
the wrong view therefore stops at its first initial condition. The macro bench reads the row that calibration must
leave alone back through DOUT, so it no longer probes a cell. The drift bench reads the cell file with its includes
put in place.
