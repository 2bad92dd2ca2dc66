# GLERT datasheet

GLERT is a 16-word by 16-bit synchronous SRAM macro in SKY130 (sky130_fd_pr 1.8 V devices) for a 100 MHz
microcontroller core. A word is a row, so there is no column multiplexer and no half-selected cell. The 11T bitcell
has a 6T storage core written through BL and BLB and a decoupled read buffer whose output is the single-ended read
bitline (RBL), so a read never disturbs the stored data and RBL needs no precharge phase. The read strobe comes from
a 16-step current-starved delay line whose code a start-up controller sets against a replica column.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, 100 MHz, 50% duty; the rising edge captures the inputs |
| CE | input | access enable, high true, ignored before READY |
| WE | input | high writes DIN to ADDR, low reads ADDR |
| ADDR[3:0] | input | word address (row) |
| DIN[15:0] | input | write data |
| DOUT[15:0] | output | read data, valid at the access time and held until the next read |
| RST_N | input | low resets the controller; its rising edge starts calibration. No release time is timed against CLK, and a release 0.2 ns after a rising edge misses the flip-flops' removal time (Controller); the reset synchroniser is not built (review_E10) |
| READY | output | high once calibration is done |
| CALFAIL | output | high with READY when the replica still failed at code 15 |
| IBIAS | input | reference current, 10 uA nominal (within 15%), into a diode-connected NMOS; it must be within its tolerance for at least 20.5 ns before RST_N rises, the time the delay step takes to settle within 2% after a step from 0 or 3 uA (settle bench, schematic delay line, longest of the five corners) |
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |

## Operation

ADDR, DIN, WE and CE are captured by master-slave registers at the rising edge of CLK. Inputs may change 0.2 ns
after the rising edge. Once the predecoded address has settled, RDEN (read) or WREN (write) rises for the high phase
of CLK.

A read raises RWL and lowers RWLB of the selected row, after KEEP_N has turned the RBL keepers off. A cell that stores
0 discharges RBL, and a cell that stores 1 drives it to VDD. RDEN also launches the delay line, whose STROBE fires
every sense latch at the calibrated code. Each sense latch samples RBL at the rising edge of STROBE and loads a static
output latch, which drives DOUT and holds it until the next strobe. When CLK falls the read wordline falls, and the
dummy read wordline at the far end of the rows falls last and turns the keepers on again.

A write raises WL of the selected row while the 16 write drivers pull BL or BLB low from the registered data. The
drivers hold their data until the dummy write wordline has fallen. Both bitlines are held at VDD between writes.

## Calibration

After RST_N rises, the controller asserts CAL, which forces a read of row 15 at every rising edge whatever CE, WE and
ADDR are. The replica cell of row 15 holds 0 and its other 15 cells hold 1, which is the slowest read. The timing
block registers the controller's CODE at every rising edge like the address, so a code set at one edge is read at
the next, and it reaches the delay line ahead of START however late the controller's own clock tree and output stage
are. A trial reads once at code 0, which strobes ahead of the replica crossing and leaves the replica's latch at 1,
then reads its own code, and REP is sampled one edge later, where the next trial's code is set. The sense latch reads
a marginal 0 more easily when it held 0 before, so every trial starts from 1 (failure note "Replica latch history
moves the calibration at ff"). Four trials of a successive approximation find the smallest code c at which the replica
reads 0. When the search ends at 15, one more trial confirms code 15 and CALFAIL rises if the replica still reads 1.
The controller then sets min(c + 1, 15), raises READY, drops CAL and keeps the code until the next reset.

| Edge after RST_N rises | Controller sets | Read at this edge |
|---|---|---|
| 1 | CAL | none |
| 2 | code 7 | code 0 |
| 3 | code 0 | trial 1 (code 7) |
| 4, 6, 8 | REP of the last trial taken, next trial code | code 0 |
| 5, 7, 9 | code 0 | trials 2, 3, 4 |
| 10 | REP of trial 4 taken, min(c + 1, 15), READY; or code 15 | code 0 |
| 11 | (confirming trial only) | code 15 |
| 12 | (confirming trial only) CALFAIL, READY | code 15 |

READY rises at the tenth rising edge after RST_N (the twelfth after a confirming trial), and the first access is
accepted at the edge after READY. Before READY, DOUT is undefined.

## Electrical characteristics

The data columns and the replica are simulated from their drawn layout, extracted by Magic with capacitance only.
The timing block, decoder and delay line are schematics with estimated wire loads (0.2 fF/um on every net longer
than a cell), and the controller runs as logic in cosimulation. The figures come from `signoff sim
signoff/glert.toml BENCH` (the block benches from `signoff/glert_blocks.toml`) on this revision at the corners named,
except where the run column says otherwise.

| Parameter | Condition | Limit | Result | Run |
|---|---|---|---|---|
| Bits read wrong, checkerboard and inverse over all rows | tt, ss, ff, sf, fs | 0 | 0 at each | macro bench |
| Bits read wrong | tt, 1.4 V (stretch) | 0 | 0 | macro bench |
| Bits changed by a write and a read issued during calibration | tt, ss, ff, sf, fs | 0 | 0 at each | macro bench |
| Calibrated code | tt / ss / ff / sf / fs / tt at 1.4 V | | 3 / 3 / 3 / 3 / 4 / 3 | macro bench |
| Calibrated code | ff, 1.98 V, -40 C | | 3 | lag bench |
| Calibrated strobe after the replica RBL crossing, read of row 15 right after row 0 | tt / ss / ff / sf / fs | 150 to 800 ps | 279.4 / 430.4 / 215.3 / 296.7 / 415.1 ps | macro bench |
| The same strobe after data column 0's RBL crossing | tt / ss / ff / sf / fs | 150 to 800 ps | 322.2 / 472.8 / 251.8 / 323.5 / 485.2 ps | macro bench |
| Calibrated strobe after the replica crossing, smallest of two reads of row 15 right after row 0 / after the crossing of the slowest data column, each column's 0 read right after an all-bits address change | ff, 1.98 V, -40 C | 150 to 800 ps | 238.4 / 238.4 ps | lag bench |
| Bits read wrong in the four reads of the lag bench | ff, 1.98 V, -40 C | 0 | 0 | lag bench |
| Read access, CLK to the last DOUT at 50% | ss, 1.62 V, -40 C / 85 C | 5.0 ns (stretch 3.5 ns) | 2.46 / 2.73 ns | read bench |
| Lowest RBL before the code 15 strobe, selected cell 1, others 0 | ff, 1.98 V, 85 C | 80% of VDD | 99.99% | leak bench |
| Supply current, writes and reads alternating at 100 MHz, schematic column and replica without bitline wire estimates / with them | tt | 300 uA | 290.9 uA / above 300 uA (fails) | supply bench |
| Supply current, the same sequence, extracted columns | tt | none on this view | 428.3 uA | macro bench |
| Supply current, the same sequence, extracted columns | ss / ff / sf / fs / tt at 1.4 V | none | 362.4 / 513.6 / 448.1 / 408.1 / 317.4 uA | macro bench |
| Hold and read SNM, worst of 30 samples | 1.62 V, five corners, -40 and 85 C | 200 mV | 543.7 mV (sf, -40 C) | cell bench, schematic cell, CI of 12141e2 |
| Write margin, worst of 30 samples | 1.62 V, five corners, -40 and 85 C | 300 mV | 457.9 mV (fs) | cell bench, schematic cell, CI of 12141e2 |
| Replica against data column decision time, sigma of 30 samples | ss / fs | 37.5 ps | 26.4 / 32.9 ps | match bench at 66319e1 (redrawn replica) |
| Lag after drift, lowest / highest over the quantised range | five corners | 150 to 800 ps | 78.6 (fs) / 698.3 ps (ss) | drift bench |
| Latch lag plus the smallest step / plus twice the largest, IBIAS within 15% | five corners | 150 / 800 ps | 152.3 (ff) / 620.1 ps (ss) | drift bench |
| IBIAS settling to 2% of the step, from 0 / from 3 uA | five corners | 100 ns | 20.5 / 10.5 ns (10.5 / 10.5 ns at sf) | settle bench, schematic delay line, CI of 3053e41 |

The specification bounds the supply current on the schematic. signoff judges every row on the extracted columns, so
its supply_current row is listed as open with a reason that starts with `tool:`, and the supply bench
(`benches/supply.py`, row supply_schematic) runs the schematic against the limit. It runs the macro deck unchanged
with the schematic column and replica beside the periphery that signoff gives it, and with the stimulus written in
the schematic's node names, at `signoff sim signoff/glert.toml supply --corner tt` (290.9 uA in the CI of 3053e41, 0
bits wrong, code 2). That schematic column and replica carry no wire load on BL, BLB and RBL. With the 8.6 fF
estimate that Layout gives those nets on the schematic, on the 16 columns and the replica and with everything else as
in the supply bench, the macro alone drew 307.7 uA at tt on 4acf9db (where the same run
without the estimate gave 284.1 uA), so the row fails on the schematic too, before the controller's current is
counted. The controller's supply current is in neither figure. From its routed layout it draws about 69 uA at 1.8 V
and tt (124.1 uW, OpenSTA's estimate, Controller).

The lag bench (`benches/lag.sp`, `signoff sim signoff/glert.toml lag --corner ff`) holds the strobe lag where the
trials are shortest against the controller's clock-to-code time, at ff, 1.98 V, -40 C. It calibrates and then reads
rows 0, 15, 0 and 15, each right after an all-bits address change, with row 0 holding 0 in the even columns and row
15 in the odd ones and every other cell 1, so each data column reads its one 0 right after the address changed. The
deck runs gear integration with a 200 ps maximum step: with 100 ps the lags are 239.1 and 239.2 ps against 238.4
and 238.4 ps. At the same point the macro bench, whose step is left to the truncation error,
gives code 3 and 238.3 ps after the replica crossing (`signoff sim signoff/glert.toml macro --corner ff --at temp=-40
--at ctrl_lag=0.06n`, 3,463 s of analysis, not in CI).

The match figures come from the match bench on the redrawn replica at 66319e1, whose column and replica are the ones
of this revision. The lowest lag after drift misses its limit after three recorded attempts on the dummy-read line
(failure note "Strobe drift of the delay line"), and the case is listed in `signoff/pending` with the other open
items.

![Calibrated code and strobe lag over the corners](plots/corners.png)

![Butterfly at the worst corner](plots/butterfly.png)

The first plot gives the calibrated code and the strobe lag after the replica crossing at each corner (macro bench,
extracted columns, `signoff sim signoff/glert.toml macro` on this revision). The second is the butterfly of the schematic cell at the corner of the smallest
SNM, sf at 1.62 V and -40 C, without mismatch (578.7 mV, `signoff sim signoff/glert.toml cell --corner sf
--samples 0 --at vdd=1.62 --at temp=-40`).

## Macro model

model/glert_macro_model.sv is a real-number SystemVerilog model of the macro. It contains the controller
(rtl/glert_ctrl.sv) itself, so its calibration is the controller's own search against the model's replica. Every
read is computed from the following equations, with times after the rising edge of CLK:

| Quantity | Equation |
|---|---|
| RWL at half VDD | clk_to_rden + rden_to_rwl |
| start of the discharge | RWL at half VDD + rwl_edge / 2 (the read current ramps up over RWL's upper edge) |
| RBL at half VDD | start + c_rbl x (VDD / 2) / (i_read - n x i_leak), n the column's other cells at 1 |
| strobe | clk_to_start + T0 + code x step, T0 = t0_a + t0_b / IBIAS, step = 1 / (step_g0 + step_g1 x IBIAS) |
| a stored 0 reads 0 | strobe at least RBL at half VDD + t_latch |
| DOUT | strobe + t_dout |
| RBL back at 0.95 VDD | CLK falling + RWL delay + c_rbl x 0.95 VDD / i_keeper |

The replica is computed the same way with its own capacitance and read current and its 15 cells at 1. A strobe at
or after the falling edge of CLK leaves the word unknown, and so does a 1 read in a column whose RBL has not been
restored after a 0. The model assumes the 100 MHz clock (a 5 ns high phase).

The parameters come from block simulations at the corner, never from a table: model/fit.py runs the timing block
and decoder with their loads (benches/model_path.inc), the extracted column and replica for capacitance, read,
leakage and keeper currents and STROBE to DOUT (benches/model_rbl.inc), the replica latch's decision lag
(benches/drift_latch.inc) and the delay line at IBIAS nominal and 15% off both ways (benches/drift_delay.inc), and
writes them as a parameter file. Between the fitted supply and temperature points the parameters are interpolated
bilinearly, and outside them they are held at the nearest point.

A testbench instantiates the model with the macro's ports and VDD and IBIAS as real inputs:

```
iverilog -g2012 -o sim rtl/glert_ctrl.sv model/glert_macro_model.sv tb.sv
vvp -n sim +params=model.params +temp=27
```

Accesses before READY are dropped, DOUT is unknown until the first read of a written row, and every edge of the
calibration reads row 15 with the code registered at that edge, the one that the controller set at the edge before.
model/access_tb.sv is the testbench of the model bench: it calibrates, writes row 15 to 0 under 15 rows at 1, and
times a read of it.

### Agreement with the transistors

The model bench (`signoff sim signoff/glert.toml model --corner C`, this revision) fits the model at the corner's
supply and temperature and compares it with its own transistor read path: the timing block, decoder and delay line
as schematics, the extracted replica and one extracted data column, the other 15 columns as loads and the controller
in d_cosim, which calibrates against the replica before one 0 read of row 0, under 15 cells at 1, right after a read
of row 15. Each side is timed at its own calibrated code. The replica crossing is compared on its own, because a
trial that lands on the decision point can move a code by one step between two numerically different runs, and each
side's nearest trial margin is printed (the trial's strobe after the crossing and the latch lag, negative for a
trial that read 1).

| Corner | Code, model / transistors | Access | Error | Replica crossing after START | Error | Replica lag | Data column lag | Nearest trial margin |
|---|---|---|---|---|---|---|---|---|
| tt | 3 / 3 | 1.694 / 1.743 ns | 2.79% | 0.660 / 0.668 ns | 1.23% | 267.0 / 284.0 ps | 267.1 / 289.0 ps | 41.1 / 49.3 ps |
| ss | 3 / 3 | 2.416 / 2.481 ns | 2.62% | 0.843 / 0.874 ns | 3.54% | 422.4 / 419.0 ps | 422.5 / 420.0 ps | 53.6 / 37.2 ps |
| ff | 3 / 3 | 1.324 / 1.357 ns | 2.41% | 0.536 / 0.535 ns | 0.13% | 200.8 / 223.0 ps | 200.9 / 221.0 ps | 40.5 / 60.9 ps |
| sf | 3 / 3 | 1.387 / 1.432 ns | 3.12% | 0.507 / 0.497 ns | 1.95% | 266.3 / 304.0 ps | 266.4 / 306.0 ps | -72.6 / -47.2 ps |
| fs | 4 / 4 | 2.323 / 2.381 ns | 2.42% | 0.947 / 0.949 ns | 0.25% | 394.4 / 419.0 ps | 394.5 / 414.0 ps | -56.7 / -47.6 ps |

Each pair gives the model first. Limits: access error 10% (model_access), crossing error 5% (model_crossing), access
at ss 5.0 ns (model_access_ss), lag 150 to 800 ps (model_lag). The transistor access here is shorter than the read
bench's, which times the last DOUT of the whole macro. The fitted parameters at tt are c_rbl 69.2 fF, i_read
161.3 uA, rwl_edge 160.6 ps, T0 431 ps, step 165.2 ps, t_latch 60.7 ps and t_dout 305.7 ps. The bench takes about
5 to 6 minutes a corner (169 s of block simulations and 154 s for the transistor read path at tt).

### Records over supply, temperature and IBIAS

These records come from the model alone and are too long for CI. They were made with the model, timing block and
delay line of revision 6868bed and were not rerun on this revision. `make model-grid` fits the model at every corner
at 1.62, 1.8 and 1.98 V and -40, 27 and 85 C, lets it calibrate at each of these points with IBIAS at 8.5, 10 and
11.5 uA, and then uses the code it found at every supply and temperature of the grid (build/model/grid.csv, 1,215
runs). Every read of the grid returned the right word, and no calibration raised CALFAIL.

| Corner | Codes found | Access at the calibration point | Lag at the calibration point | Lag after supply and temperature move |
|---|---|---|---|---|
| tt | 3, 4 | 1.26 to 2.11 ns | 197.7 to 499.4 ps | 169.9 to 559.5 ps |
| ss | 3, 4 | 1.47 to 2.52 ns | 238.7 to 586.5 ps | 172.9 to 660.7 ps |
| ff | 3, 4 | 1.09 to 1.78 ns | 195.5 to 406.4 ps | 195.5 to 477.7 ps |
| sf | 3 | 1.25 to 1.92 ns | 228.9 to 449.3 ps | 228.9 to 449.3 ps |
| fs | 3, 4 | 1.27 to 2.14 ns | 183.9 to 455.4 ps | 135.3 to 455.4 ps |

The lag after a move fell to 135.3 ps at fs, below the specification's 150 ps, in line with the drift bench on the
transistors of that revision, which judged the worst case of the quantised range at 57.3 ps (ss). The model's figures are those of its codes as found, not the worst case over the range.

![Access from the model over supply and temperature](plots/model_access.png)

## Controller

The controller (glert_ctrl) is taken through the kit's stock OpenROAD flow on sky130hd by `make flow`
(`python3 flow/run.py`, results in build/flow), which is also the flow bench of `signoff/glert.toml`. Repair and
timing see four of the kit's Liberty views, and the routed layout is timed after extraction (nominal RC), one view a
session, with a 10 ns clock and a 5% early and late derate on cells and nets. Power is OpenSTA's estimate at the
typical view with every input but the clock toggling 0.1 times a cycle.

| Setting | Value |
|---|---|
| Views | ss 100 C 1.60 V, ss -40 C 1.60 V, ff -40 C 1.95 V, ff 100 C 1.95 V |
| Hold repair margin, core utilization | 0.1 ns, 25% |

| Result (routed layout, `signoff sim signoff/glert.toml flow` on this revision) | Value |
|---|---|
| Setup slack, ss hot / ss cold / ff cold / ff hot | 2.235 / 1.872 / 3.839 / 3.856 ns |
| Hold slack, the same views | 0.555 / 0.550 / 0.246 / 0.262 ns |
| CLK to CODE, latest / earliest, ss cold / typical / ff cold | 1.816 / 1.490, 0.917 / 0.758, 0.601 / 0.502 ns |
| CODE setup / hold slack at the macro's code register, worst view | 7.184 ns (ss cold) / 0.302 ns (ff cold) |
| Violations: routing DRC, antenna, KLayout DRC | 0, 0, 0 |
| Core area, standard-cell area, cells | 3,363 um2, 997 um2, 98 |
| Power at tt, 100 MHz | 124.1 uW (68.9 uA at 1.8 V) |

CODE is held to the macro's code register by an output delay of 1.0 ns before the next edge (setup) and of 0.2 ns
after the edge (hold, the input change time at which the timing bench holds the same register type). The CLK to
CODE figures include the clock tree (two clkbuf_4) and the 5% derate. The benches' cosimulated controller is retimed
by the same kit cells on transistors, which the Liberty tables time 1.2 to 1.7 times slower than the transistor
models, so its clock is delayed by a parameter (ctrl_lag) that gives the routed CLK to CODE without derate: 0.87 ns
at tt by default (0.875 ns, cosim bench), and 0.57 ns at ff, 1.98 V, -40 C in the rows at that point (0.574 ns).

RST_N reaches every flip-flop directly. The flow's constraints bound the reset tree to 5 ns and set the removal check
as a false path, so no release time of RST_N is timed against CLK. The flip-flops see CLK through the clock tree,
which is longer than 0.2 ns, so a release 0.2 ns after a rising edge at the pin falls inside their removal window at
the flow's slow, typical and fast views (OpenSTA on the routed layout with its SPEF, that release and no derate:
removal slack -0.77 ns at ss, -40 C, 1.60 V, -0.20 ns at tt and -0.04 ns at ff, -40 C, 1.95 V). The benches release
RST_N so, and their cosimulated controller has no removal time. The two-flop reset synchroniser that would make any
release time safe is not built (review_E10).

## Block timing

Block benches at the corner named, each block loaded by its next stage (schematic). The CLK to RDEN and RDEN to
RWL rows and the block currents come from `signoff sim signoff/glert_blocks.toml timing decoder --corner C` on this
revision (ss at 85 C with `--at temp=85`). The other rows of the first table were not rerun on this revision.

| Step | tt | ss, -40 C | ss, 85 C | Budget at ss |
|---|---|---|---|---|
| CLK at the pin to RDEN, read of row 5 after row 10 (timing bench) | 0.47 ns | 0.66 ns | 0.66 ns | 0.45 ns |
| RDEN to RWL at 50% (decoder bench) | 0.16 ns | 0.23 ns | 0.23 ns | 0.55 ns |
| RWL to RBL at VDD/2 (column bench) | 0.30 ns | | 0.49 ns | 0.65 ns |
| STROBE to DOUT at 50% (keeper_sense bench) | | 0.23 to 0.25 ns | 0.23 to 0.25 ns | 0.35 ns |
| Keeper restore to 0.95 VDD (column bench) | | 1.12 ns | | 2 ns |

The address registers give both rails of the address to the decoder. RDEN, WREN and START rise after a copy of
the slowest row select in the timing block (an address register whose output rises at every edge, a predecoder with
both inputs rising and a row gate, at the decoder's sizes and loads), so that RWL follows RDEN on every read,
calibration included. RDEN rises 69.2 ps (ff) to 136.4 ps (ss) after the newly addressed row gate (row
select_order), and CLK to RDEN misses its budget by the cost of the copy and two phase gates (failure note "Timing:
enables timed by a copy of the row select").

The delay code is registered in the timing block with the same master-slave register as the write data, so the
delay line's code changes only at a rising edge and ahead of START. The registered code leads START by 160.8 (tt),
214.0 (ss), 128.3 (ff), 129.1 (sf) and 202.3 ps (fs) (timing bench, row code_lead, at least 50 ps), and by at least
107.9 ps (ff, 1.98 V, -40 C) at the four supply and temperature extremes of every corner (`signoff sim
signoff/glert_blocks.toml timing --corner tt,ss,ff,sf,fs --at vdd=1.62,1.98 --at temp=-40,85`, every timing row met at the
20 points). The controller's CODE may change from 0.2 ns after a rising edge and must be settled 1 ns before the
next, which the flow times (Controller).

The block benches draw the following supply currents with writes and reads alternating at 100 MHz (idd_ua). The
timing bench has the timing block on its own supply with the decoder as its load, and the decoder bench has the
decoder with its row, keeper and write driver loads.

| Block | tt | ss | ff | sf | fs | Budget at tt |
|---|---|---|---|---|---|---|
| glert_timing (timing bench) | 105.3 uA | 90.7 uA | 127.0 uA | 112.9 uA | 98.1 uA | 55 uA |
| glert_decoder (decoder bench) | 33.4 uA | 28.7 uA | 44.1 uA | 36.3 uA | 31.4 uA | 30 uA |

Both blocks miss their budgets at tt, and the misses are listed as open. The four code registers, clocked at every
edge, take 3.8 uA of the timing block's figure at tt (101.5 uA without them).

The delay line takes T0 from a dummy read: a row driver like the decoder's, one read stack at the cell's sizes and a
MOS capacitor of 1.5 by 1.0 um on the dummy bitline, sensed by an inverter near half VDD. Each of its 16 stages
discharges a slow node through a copy of the read stack at the cell's sizes and a mirror of IBIAS, and one inverter
on the tap select drives STROBE. The code lines settle before tap 0 fires for a code that leads START by 50 ps or
more (failure note "Delay line: code decode slower than START"), and the registered code leads it by at least 107.9 ps.
The drift bench (`signoff sim signoff/glert_blocks.toml drift --corner C`, schematic delay line with the extracted replica)
gives, at nominal IBIAS:

| Corner | T0, 1.98 V, -40 C to 1.62 V, 85 C | Steps at 1.62 V, -40 C | Steps at 1.98 V, 85 C |
|---|---|---|---|
| tt | 0.343 to 0.539 ns | 183.3 to 196.7 ps | 144.3 to 155.4 ps |
| ss | 0.399 to 0.651 ns | 212.8 to 229.1 ps | 164.7 to 178.4 ps |
| ff | 0.300 to 0.454 ns | 160.9 to 170.7 ps | 128.6 to 137.0 ps |
| sf | 0.335 to 0.515 ns | 191.9 to 204.3 ps | 149.4 to 157.6 ps |
| fs | 0.356 to 0.574 ns | 180.3 to 192.9 ps | 141.6 to 154.0 ps |

Over every supply and temperature extreme and IBIAS nominal and 15% off, the latch lag plus the smallest step is at
least 152.3 ps (ff) and the lag plus twice the largest step at most 620.1 ps (ss), code 0 leads the earliest replica
crossing by at least 141.4 ps (ff), code 14 strobes at least 1.58 ns after the latest, and the code 15 strobe lands
at least 247.4 ps (ss) before CLK falls. A code found at one extreme and used at another keeps a lag of at most
698.3 ps (ss), but the lag can fall to 78.6 ps (fs) against the specification's 150 ps, which is open (failure note
"Strobe drift of the delay line"). The delay bench at tt gives 10.2 uA static (IBIAS into its diode) and 90.3 uA
switching in a code 4 cycle; the settle bench gives at most 20.5 ns (CI of 3053e41).

## Simulation record

The whole-circuit runs hold about 5,100 MOSFETs and run under signoff's own start-up file (one thread, KLU). The
macro and read decks leave the time step to the truncation error (no maximum step) with device bypass, the lag deck
uses gear integration with a 200 ps maximum step, and every
deck that starts its transient from a control block ends the block with `quit`, since batch mode would otherwise
run the transient a second time. The macro deck runs 79 cycles at 100 MHz (calibration, a read-back of the row that
calibration must leave alone, the checkerboard writes, 32 alternating reads and inverse writes, and the inverse
reads). The figures below were taken with one to four other runs on the machine.

| Run | View | Time points | Analysis | Elapsed | Peak memory |
|---|---|---|---|---|---|
| macro bench, tt, before the run-time work | schematic | | 3,031 s | 39 min | 4.4 GB |
| macro bench, tt | schematic | 7,704 | 559 s | 671 s | 4.0 GB |
| macro bench, tt | extracted columns, compact draw, first delay line | 7,162 | 766 s | 903 s | 4.0 GB |
| macro bench, tt / ss / ff / sf / fs (CI of 092451c) | extracted columns | 7,400 / 7,468 / 7,546 / 7,665 / 6,946 | 737 / 738 / 743 / 1,246 / 680 s | 864 / 867 / 845 / 1,332 / 806 s | 4.4 GB |
| macro bench, tt, 1.4 V (CI of 092451c) | extracted columns | 6,650 | 684 s | 791 s | 4.4 GB |
| macro bench, tt / ss / ff / sf / fs, `signoff sim` on ec182da | extracted columns | 8,867 / 9,311 / 8,364 / 9,864 / 8,664 | 1,294 / 1,438 / 1,825 / 3,079 / 1,219 s | | |
| macro bench, tt, 1.4 V, `signoff sim` on ec182da | extracted columns | 8,590 | 1,242 s | | |
| lag bench, ff, 1.98 V, -40 C, 200 ps / 100 ps maximum step, `signoff sim` on ec182da | extracted columns | 3,380 / 4,053 | 1,834 / 2,039 s | 2,051 / 2,270 s | |
| macro bench, tt / ss / ff / sf / fs (CI of 3053e41, one held node a latch and bitcell) | extracted columns | 8,875 / 9,311 / 8,364 / 9,864 / 8,662 | 1,181 / 1,069 / 1,068 / 1,759 / 1,229 s | 1,320 / 1,261 / 1,252 / 1,943 / 1,377 s | |
| macro bench, tt, 1.4 V (CI of 3053e41) | extracted columns | 8,588 | 956 s | 1,065 s | |
| lag bench, ff, 1.98 V, -40 C (CI of 3053e41) | extracted columns | 3,380 | 775 s | 934 s | |
| read bench, ss, -40 C / 85 C (CI of 3053e41) | extracted columns | | 250 / 242 s | 417 / 438 s | |
| supply bench, tt (CI of 3053e41) | schematic column and replica | | 893 s | 1,027 s | |
| read bench, ss, -40 C / 85 C (CI of 092451c) | extracted columns | | 162 / 190 s | 261 / 334 s | |
| macro bench, tt, on the schematic columns after the other runs (CI of 092451c) | schematic columns | | | about 12 min, alone | |
| supply bench, tt (`signoff sim`, other runs on the machine) | schematic column and replica | | | about 11 min | |

The whole CI run of 092451c (`.ci/run`, 8 cores, four jobs) took 3,095 s: about 2,350 s for the rows of
`signoff/glert.toml`, in which the sf macro run was the longest, and about 12 minutes for the schematic supply run
that followed it, since a fifth whole-circuit run would not fit in memory beside the four. The CI run of 12141e2 took
2,920 s (macro runs 779 to 1,179 s elapsed, sf again the longest). The schematic supply run is now the supply bench
inside `signoff/glert.toml`, so it shares the four jobs with the other whole-circuit runs instead of following them.
On this revision the model bench takes about 4 minutes a corner, the logic bench about 2 minutes and the flow bench
about 2 minutes. The CI run of ec182da was stopped at CI's limit of 7,200 s, because the operating point of the
whole-circuit runs at ff, sf and the lag bench's ff, -40 C took 558 to 1,578 s (failure note "CI over its time limit:
operating points and shared jobs"). Each held node of the start state costs the operating point a pass over every
node of the circuit at each iteration, so every latch and bitcell is now held by one node (320 instead of 593). The
block benches, and the model rows other than model_access with their planted slip, run in `signoff/glert_blocks.toml`
beside the four whole-circuit jobs of `signoff/glert.toml`, with three jobs of their own. Every row gave its earlier
figure to the digits printed, except the schematic supply current (290.9 uA against 291.0 uA). The CI run of 3053e41
(`.ci/run` on a clean clone, 8 cores) took 4,310 s: 3,860 s for the rows of `signoff/glert.toml`, in which the lag
and supply runs came last, and 406 s for its two planted faults, while `signoff/glert_blocks.toml` took 1,720 s for
its rows and 316 s for its fault beside it. The CI run of 8ee1687 on the same machine, with the same verdicts, took
5,636 s (rows of `signoff/glert.toml` 5,107 s, macro runs 1,327 to 2,450 s elapsed), so the machine's load moves CI
time by about a third. CI time is still over the specification's 30 minutes, and the case is listed as open
(`macro_run_time`). Three measures were taken on the run time and recorded: KLU (the read bench from 538 to 302 s of
analysis), the XSPICE truncation tolerance kept at the analog default (failure note "Whole-macro run slowed by the
XSPICE truncation tolerance"), and a single transient with no maximum step and device bypass (39 to 11 minutes on the
schematic). `make time-macro` repeats the tt runs and prints the time points and analysis time.

## Layout

The data column (glert_column) and the replica column (glert_replica) are drawn by one Magic script,
`layout/glert_column.tcl`, from the PDK's device generators under the ordinary logic rules. `make layout` writes
their GDS to build/layout. The cell is drawn once and tiled 16 times in one orientation, so every read port meets
RBL with the same geometry, and the replica cell is the same drawing with its tie and its shorted pass gates.

In the cell the devices are turned so that their gates run along the row, and the eleven devices form five columns,
each a chain of shared diffusion: the pass gates, the core pull-downs, the core pull-ups, the read pull-up and the read
pull-down. One poly line carries QN through both core devices of the first inverter and the middle devices of both
read stacks. The pull-ups and the read pull-up sit in an n-well on VDDC that runs through the whole column, and every
cell has its own n-tap and two p-taps. The column nets (BL, BLB, VSS, VDDC, RBL) run vertically in metal2 and the row
lines (WL, RWL, RWLB) horizontally in metal3. The generators' diffusion contacts carry local interconnect only, and
metal1 is added where a contact must reach metal2, which keeps Q, QN and the bit lines free of metal1 strips.

The keeper and sense latch are drawn in six rows below the array (slave stage, clock inverters, master stage, each as
an NMOS row and a PMOS row whose gates lie one above the other), and the write driver in four rows above it. Each row
is one cell wide: a 0.6 um slot grid with the shared net of two devices in the slot between them, gates and slots on
metal2 tracks, and metal3 lines joining the rows. Every periphery device is on VDD. `doc/plots/column_layout.png`
shows the column (write driver at the top, keeper and sense latch at the bottom) and one cell six times larger.

| Cell | Size | Area | Area per bit |
|---|---|---|---|
| glert_bitcell (also glert_repcell) | 7.79 x 2.43 um | 18.9 um2 | 18.9 um2 |
| glert_column, 16 cells, keeper, sense latch, write driver | 7.79 x 82.4 um | 642.0 um2 | 40.1 um2 |
| glert_replica, 16 tied cells, keeper, sense latch | 7.79 x 62.2 um | 484.5 um2 | |

The areas are signoff's figures (CELL.area_um2, the bounding box including the implants) from `signoff run
signoff/glert_column.toml` on this revision. The cells are tiled at a 2.32 um pitch. For comparison, OpenRAM's 1 kB
SKY130 macro takes 23.3 um2 a bit, SRAM22's 64 x 32 macro 33.6 um2 a bit, and a 16 x 16 flip-flop register file
39 um2 a bit in its cells alone. The GLERT cell carries eleven devices against the six of those macros' cells, and
its column of 16 words spends more than half of its area on the periphery. The drawn part of the macro, 16 data
columns and the replica, takes 16 x 642.0 + 484.5 = 10,756 um2 (42.0 um2 a bit); the decoder, timing block and delay
line are not drawn, and the routed controller's core takes 3,363 um2 (Controller).

Both columns pass DRC in the kit's KLayout deck and in Magic's full rules, and LVS (netgen, sizes within 1%), and are
extracted with capacitance only. Wiring capacitance of the extracted data column (sum of every capacitor on the net,
`signoff extract signoff/glert_column.toml`), against the 8.6 fF that the schematic's estimate gives BL, BLB and RBL:

| Net | Wiring |
|---|---|
| RBL (replica RBL) | 18.7 fF (17.8 fF) |
| BL, BLB | 14.4 fF, 12.0 fF |
| Q, QN of a cell | 1.2 fF, 1.6 fF |
| sense latch clocks (inverted, true) | 9.9 fF, 4.8 fF |
| master latch (in, out), slave latch, DOUT | 5.1 fF, 5.9 fF, 4.4 fF, 3.4 fF |
| write enable (true, inverted), inverted data | 6.1 fF, 4.1 fF, 5.1 fF |

RWL to RBL at VDD/2, reading a stored 0 (column bench, extracted column, `signoff run signoff/glert_column.toml`):

| Corner | -40 C | 85 C | Budget |
|---|---|---|---|
| tt, 1.80 V | 0.304 ns | 0.413 ns | |
| ss, 1.62 V | 0.427 ns | 0.591 ns | 0.65 ns at ss |
| ff, 1.98 V | 0.229 ns | 0.304 ns | |

The same bench reads and writes without error at every corner, and the keeper restores RBL to 0.95 VDD in 1.36 ns at
ss, -40 C against the 2 ns budget.

`signoff/glert.toml` takes both columns from this extraction (`make extracted` writes build/extracted), so the macro,
read, leak, match and drift benches simulate the drawn columns with the periphery blocks as schematics. The
extraction is flat, and the stimuli name the cells' inner nets in its form (`xm.xcore.xcol0.xc3_q`), so a run that
fell back to a schematic column would stop at its first initial condition. The drawn wiring is heavier than the old
estimate, and the periphery rows draw 1.8 to 2 times the schematic's charge per access, so the macro draws more
current on the extracted columns than on the schematic (Electrical characteristics).

## Crossings

The corners pair process with one supply and one temperature. Each block's shortest bench was also run once at the
crossings that the supply and temperature ranges allow: slow process hot, fast process cold and hot at the low
supply, and the typical corner with every wire estimate 20% higher. `python3 benches/crossings.py` runs them,
two simulations at a time, and writes build/crossings/crossings.md. The slow and fast
points are `signoff sim CONFIG BENCH --corner ss --at vdd=1.62 --at temp=85` and its like, with the configuration
that holds the bench. For the wire
point the script writes copies of spice/*.sp and of the bench decks into build/crossings, with every plain
capacitor times 1.2 except the DOUT pin load, and configurations that point the schematics and decks at them.
A plain capacitor in this project is always a wire or load estimate. The delay bench's 68 fF strobe load, of which
51 fF stands for sense-latch gates, is scaled whole. A drawn block is simulated from its extraction and keeps its
extracted capacitance.

The runs below were made on an earlier revision and were not rerun after the timing block, decoder and delay line
changed (listed as open, review_E13): glert_bitcell, glert_keeper_sense and glert_wdrv as committed, glert_decoder
with the 3.0 um predecoder PMOS, and glert_column extracted from its drawn layout (build/layout/glert_column.gds).
The column's figures therefore come from the extracted layout, and all others from the schematic. The cell bench
runs 30 fixed-seed mismatch samples at each point, so its figures are the range of the samples. At the wire point
the cell bench keeps its rows' own 1.62 V at -40 and 85 C. Every row on the cell, column, keeper_sense, wdrv,
decoder and timing benches was met at every point (3, 2, 1, 1, 4 and 6 rows).

| Figure | ss, 1.62 V, 85 C | ff, 1.62 V, -40 C | ff, 1.62 V, 85 C | tt, 1.8 V, 27 C, wires x 1.2 |
|---|---|---|---|---|
| cell: hold and read SNM (mV) | 618.6 to 660.2 | 620.8 to 667.7 | 586.9 to 625.8 | 603.9 to 675.7 |
| cell: write margin (mV) | 525.8 to 640.2 | 575 to 685 | 569.2 to 682.2 | 544.1 to 660.9 |
| column: RWL to RBL at VDD/2, reading 0 (ns) | 0.6685 | 0.3351 | 0.4559 | 0.4118 |
| column: keeper restore to 0.95 VDD (ns) | 1.376 | 1.065 | 0.9903 | 1.029 |
| column: lowest written 1 at the end of the last write (V) | 1.585 | 1.588 | 1.589 | 1.766 |
| column: errors (read 0, 1 after 0, 1, data written and held) | 0 | 0 | 0 | 0 |
| keeper_sense: RWL to RBL at VDD/2 (ns) | 0.5583 | 0.2711 | 0.3757 | 0.3485 |
| keeper_sense: STROBE to DOUT falling / rising (ns) | 0.2527 / 0.1902 | 0.162 / 0.1277 | 0.1671 / 0.1267 | 0.168 / 0.1284 |
| keeper_sense: keeper restore to 0.95 VDD (ns) | 1.19 | 0.8883 | 0.8513 | 0.9111 |
| keeper_sense: latch lag t after the RBL crossing (ps) | 87.33 | 47.75 | 40.54 | 43 |
| keeper_sense: DOUT hold errors | 0 | 0 | 0 | 0 |
| wdrv: WREN to BL / BLB at 10% of VDD (ns) | 0.323 / 0.3173 | 0.212 / 0.2072 | 0.2281 / 0.2228 | 0.2276 / 0.223 |
| wdrv: WL to cell flip, 0 / 1 (ns) | 0.04936 / 0.1029 | 0.03663 / 0.07147 | 0.03998 / 0.073 | 0.03747 / 0.07161 |
| wdrv: lowest BL / BLB (mV) | 0.001419 / 0.001432 | 2.72e-05 / 4.955e-05 | 0.03298 / 0.03294 | 0.0003443 / 0.000357 |
| wdrv: write errors | 0 | 0 | 0 | 0 |
| decoder: RDEN to RWL, slowest / fastest row (ns) | 0.2628 / 0.2619 | 0.1883 / 0.1878 | 0.1914 / 0.1911 | 0.1887 / 0.188 |
| decoder: WREN to WL, slowest row (ns) | 0.4071 | 0.2627 | 0.2605 | 0.2519 |
| decoder: WREN to WDONE (ns) | 0.5352 | 0.3987 | 0.3807 | 0.3888 |
| decoder: WDONE after the last WL is off (ps) | 154.6 | 123.6 | 104.9 | 112.8 |
| decoder: KEEP_N ahead of RWL / after RWL is off (ps) | 90.53 / 354.4 | 58.58 / 273 | 64.37 / 226.5 | 63.73 / 246.6 |
| decoder: RWLB against RWL skew (ps) | 28.96 | 15.04 | 29.4 | 15.41 |
| decoder: address to WREN (ns) | 0.3369 | 0.2949 | 0.29 | 0.2948 |
| decoder: supply current (uA) | 38.1 | 37.34 | 41.75 | 44.96 |
| decoder: largest glitch of an unselected line (mV) | 19.7 | 18.32 | 21.2 | 21.02 |
| timing: capture errors | 0 | 0 | 0 | 0 |
| timing: CLK to RDEN / WREN / address (ns) | 0.6361 / 0.626 / 0.4128 | 0.4538 / 0.446 / 0.2894 | 0.4569 / 0.4496 / 0.2872 | 0.451 / 0.447 / 0.2917 |
| timing: enable after the previous row gate (ps) | 47.73 | 31.36 | 44.91 | 33.86 |
| timing: DIN / CAL hold (ps) | 112 / 286.9 | 141.7 / 238 | 139.1 / 230.9 | 142.3 / 237 |
| timing: glitch of never-selected / previous rows (mV) | 44.02 / 27.08 | 50.06 / 29.56 | 57.59 / 30.66 | 60.92 / 31.36 |
| timing: supply current (uA) | 70.2 | 68.17 | 73.05 | 82.17 |

The delay line was in the middle of a change when these runs were made, so it was run in two revisions. The line
as committed (glert_delay at e03f73a, run from a copy of this revision with that file and its bench) gives all
17 strobes at every point:

| Figure | ss, 1.62 V, 85 C | ff, 1.62 V, -40 C | ff, 1.62 V, 85 C | tt, 1.8 V, 27 C, wires x 1.2 |
|---|---|---|---|---|
| T0 (ns) | 0.5221 | 0.378 | 0.3597 | 0.3911 |
| strobe at code 15 (ns) | 4.267 | 3.821 | 3.287 | 3.777 |
| step, smallest / mean / largest (ps) | 238.8 / 249.6 / 279.5 | 221.2 / 229.5 / 258 | 187.6 / 195.2 / 223 | 217.3 / 225.7 / 258.1 |
| strobes seen of 17 | 17 | 17 | 17 | 17 |
| supply current, static / switching / average (uA) | 11.51 / 29.3 / 40.81 | 10.01 / 29.71 / 39.72 | 10.79 / 31.78 / 42.57 | 10.02 / 37.01 / 47.03 |
| switching current at code 4 (uA) | 20.18 | 21.14 | 22.12 | 26.89 |

At ss, 1.62 V, 85 C the committed line's code 15 strobe comes 4.267 ns after START, which with CLK to START near
the timing bench's 0.636 ns is about 0.1 ns before CLK falls, short of the 200 ps that the strobe budget asks for.
That budget is already open at ss in `signoff/pending`.

The select-node line in the work tree at the time of the run (glert_delay netlist 6ab9180c) stopped working at
ss, 1.62 V, 85 C: only 12 of the 17 strobes came, the steps reached 372.9 ps, and the measures of codes 12 to 15
failed (T0 0.8317 ns, static supply current 10.04 uA). At the other points it gave 17 strobes:

| Figure | ff, 1.62 V, -40 C | ff, 1.62 V, 85 C | tt, 1.8 V, 27 C, wires x 1.2 |
|---|---|---|---|
| T0 (ns) | 0.5747 | 0.5863 | 0.5966 |
| strobe at code 15 (ns) | 4.269 | 4.52 | 4.538 |
| step, smallest / mean / largest (ps) | 241.9 / 246.3 / 248.4 | 256.5 / 262.2 / 264.4 | 258.1 / 262.8 / 264.6 |
| supply current, static / switching / average (uA) | 10.04 / 93.26 / 103.3 | 10.76 / 73.07 / 83.83 | 10.06 / 90.12 / 100.2 |
| switching current at code 4 (uA) | 39.16 | 36.82 | 45.47 |

That line was not landed. Neither line is the one now committed, whose figures are in Block timing, and the drift
bench holds the code 15 case as a row at every corner.
