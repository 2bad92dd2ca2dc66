# GLERT

GLERT is a 16-word by 16-bit synchronous SRAM macro in SKY130 for the scratchpad of a 100 MHz microcontroller
core. Each bitcell has eleven transistors: a 6T storage core written through BL and BLB, and a tri-state read
buffer, driven from QN and enabled by the read wordline, whose output is the single-ended read bitline (RBL). A
PMOS keeper holds RBL at VDD while the macro is idle and releases it for a read, so there is no precharge phase.
The read strobe comes from a 16-step current-starved delay line. After reset, a SystemVerilog controller reads a
replica column whose selected cell holds 0 and whose other cells hold 1, searches the 4-bit delay code by
successive approximation, adds one step of margin and raises READY.

```
 CLK CE WE ADDR[3:0] DIN[15:0]         RST_N   READY CALFAIL
   |  |  |     |        |                |        ^     ^
 +-v--v--v-----v--------v---+       +----v--------+-----+-+
 | glert_timing             |<-CAL--| glert_ctrl (SV,     |
 | registers, clock, phases |<-RDY--| d_cosim, Verilator) |<-REP-+
 | code register            |<-CODE-|                     |      |
 +--+-------+------+-----+--+       +---------------------+      |
  A, A_N RDEN,WREN START  D[15:0], C[3:0]                        |
    |       |      |      |                                      |
 +--v-------v--+   |   +--v-------------------------------+      |
 |glert_decoder|   +-->| glert_delay (IBIAS)  -> STROBE   |      |
 +--+-------+--+       +---------------+------------------+      |
    |       | DWL, DRWL (dummy rows: WDONE, KEEP_N)              |
    | WL, RWL, RWLB [15:0]             | STROBE                  |
    v                                  v                         |
 +--------------------------------------------------------+      |
 | 16 x glert_column (16 cells, keeper, sense, write drv) |-> DOUT[15:0]
 |  1 x glert_replica (16 tied cells, keeper, sense)      |------+
 +--------------------------------------------------------+
```

## Results

The data columns and the replica are simulated from their drawn layout (`layout/`), extracted by Magic with
capacitance only, and the timing block, decoder and delay line from their schematics with estimated wire loads. The
column and replica pass DRC, LVS and extraction in `signoff/glert_column.toml`. The figures come from `signoff sim`
runs of the benches named on this revision, and CI repeats every row at its corners. The datasheet
(`doc/datasheet.md`) gives each figure with its run.

| Row | Limit | Result | Run |
|---|---|---|---|
| Bits read wrong, checkerboard and inverse, tt, ss, ff, sf, fs | 0 | 0 at each | macro bench |
| Bits read wrong at 1.4 V, tt (stretch) | 0 | 0 | macro bench |
| Calibrated strobe after the replica crossing, read right after an all-bits address change | 150 to 800 ps | 279 (tt), 430 (ss), 215 (ff), 297 (sf), 415 ps (fs) | macro bench |
| The same strobe after data column 0's crossing | 150 to 800 ps | 322 (tt), 473 (ss), 252 (ff), 324 (sf), 485 ps (fs) | macro bench |
| The same strobe at ff, 1.98 V, -40 C, after the replica's crossing and after the slowest data column's, each read right after an all-bits address change | 150 to 800 ps | 238.4 ps and 238.4 ps, code 3, 0 bits wrong | lag bench |
| Lag after drift over supply and temperature | 150 to 800 ps | 78.6 (fs) to 698.3 ps (ss), open | drift bench |
| Supply current, alternating writes and reads at 100 MHz, tt | at most 300 uA on the schematic | fails: 290.9 uA on the schematic column and replica without their bitline wire estimates, above 300 uA with the 8.6 fF estimate on every BL, BLB and RBL, 428.3 uA on the extracted columns, controller 69 uA beside them | supply bench; macro bench |
| Read access, ss, 1.62 V | at most 5.0 ns (stretch 3.5) | 2.46 ns at -40 C, 2.73 ns at 85 C | read bench |
| RBL hold before the code 15 strobe, ff | at least 80% of VDD | 99.99% | leak bench |
| Hold and read SNM, worst of 30 samples, 1.62 V | at least 200 mV | 544 mV (sf, -40 C) | cell bench, schematic cell, CI of 12141e2 |
| Write margin, worst of 30 samples, 1.62 V | at least 300 mV | 458 mV (fs) | cell bench, schematic cell, CI of 12141e2 |
| Replica against data column, sigma of the decision-time skew | at most 37.5 ps | 26.4 ps (ss), 32.9 ps (fs) | match bench at 66319e1 |
| Writes issued during calibration | 0 bits changed | 0 at every corner | macro bench |
| Model's access against the transistors, each at its own calibrated code | within 10% | 2.41 to 3.12% (same code at every corner) | model bench |
| Model's replica crossing against the transistors | within 5% | 0.13 to 3.54% | model bench |
| Controller bench, 17 replica thresholds, reset, access and search schedule checks | 0 failures | 0 of 1,199 checks | logic bench |

Rows not yet met or not yet built, and the plan's budgets that are missed, are listed in `signoff/pending`, which
`make test` prints. The supply row stands there with a reason that starts with `tool:`, because the specification
bounds it on the schematic and signoff judges the macro on the extracted columns. The controller's routed layout
meets 100 MHz with a 5% derate (setup slack 1.872 ns, hold slack 0.246 ns, no violations, flow bench), and its
CODE meets the macro's code register with 7.184 ns of setup and 0.302 ns of hold slack.

## Use

Two commands do all the work from a clone, once the tools below are on the machine:

```
make macro    # the whole circuit at tt (and at 1.4 V): calibration, checkerboard and inverse over all rows
make test     # pytest of the measurement code, signoff run on signoff/glert_column.toml, then on signoff/glert.toml
              # and signoff/glert_blocks.toml side by side
```

`make flow` takes the controller through the OpenROAD flow into build/flow, and `make model-grid` fits the model at
every corner over supply and temperature and runs it over that grid and IBIAS (build/model/grid.csv), a record
for the datasheet. `make test` is the command that CI (`.ci/run`) calls. It ends by printing `signoff/pending`, the list of rows
and parts that are not met or not built yet, each with its reason.

## Sign-off

The project is judged by `signoff`, a tool that the project needs but does not contain. Only its last line,
`SIGNOFF PASS`, is a sign-off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
The limits are the specification's, copied unchanged into `signoff/glert.limits.toml`.
`signoff/glert_blocks.toml` holds the block benches at the same corners, so that they run beside the whole-circuit
runs of `signoff/glert.toml` on the cores that those leave free, and each configuration ends with its own verdict.

## Tools

ngspice 45 with XSPICE and d_cosim, Verilator (through ngspice's vlnggen script), Icarus Verilog 13, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, yosys, KLayout, Magic and netgen, Python 3 with NumPy and pytest (and
matplotlib for the datasheet's plots), GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one block a file; `glert_core.sp` is typed out by `gen_core.py` |
| rtl/ | glert_ctrl and its cosimulation wrapper |
| model/ | the real-number macro model, its testbench, the parameter fit and the model bench |
| flow/ | the controller's OpenROAD configuration, constraints and flow script |
| benches/ | ngspice decks; the macro, read and leak stimuli are typed out by `gen_stimulus.py` |
| layout/ | the Magic script that draws the column and the replica |
| measure/ | Python measurement code (SNM, write trip, pattern check, drift, model comparison) |
| tests/ | pytest of measure/, the controller's SystemVerilog benches, planted faults, own inputs in cases/ |
| signoff/ | configurations, the locked limits copy, pending |
| doc/ | datasheet, design review table, failure notes, plots |
