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
| RST_N | input | low resets the controller; its rising edge starts calibration |
| READY | output | high once calibration is done |
| CALFAIL | output | high with READY when the replica still failed at code 15 |
| IBIAS | input | reference current, 10 uA nominal (within 15%), into a diode-connected NMOS; it must be within its tolerance before RST_N rises |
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
ADDR are. The replica cell of row 15 holds 0 and its other 15 cells hold 1, which is the slowest read. A trial sets
its code one cycle before its read and samples REP one cycle after it. Four trials of a successive approximation find
the smallest code c at which the replica reads 0. When the search ends at 15, one more trial confirms code 15 and
CALFAIL rises if the replica still reads 1. The controller then sets min(c + 1, 15), raises READY and keeps the code
until the next reset. READY rises at the ninth rising edge after RST_N (the eleventh after a confirming trial), and the
first access is accepted at the edge after READY. Before READY, DOUT is undefined.

## Electrical characteristics

All figures come from the transistor-level schematic with estimated wire loads (0.2 fF/um on every net longer than
a cell). Nothing is drawn yet, so no figure comes from an extracted layout, and no figure comes from a model.

| Parameter | Condition | Limit | Result | Run |
|---|---|---|---|---|
| Bits read wrong, checkerboard and inverse over all rows | tt, ss, ff, sf, fs | 0 | 0 | macro bench |
| Bits read wrong | tt, 1.4 V (stretch) | 0 | 0 | macro bench |
| Read access, CLK to the last DOUT at 50% | ss, 1.62 V, -40 C / 85 C | 5.0 ns (stretch 3.5 ns) | 2.09 / 2.20 ns | read bench |
| Calibrated strobe after the replica RBL crossing | tt / ss / ff / sf / fs | 150 to 800 ps | 228 / 397 / 254 / 464 / 286 ps | macro bench |
| Supply current, writes and reads alternating at 100 MHz | tt | 300 uA | 269 uA | macro bench |
| Supply current, the same sequence | ss / ff / sf / fs / tt at 1.4 V | none | 230 / 331 / 237 / 300 / 201 uA | macro bench |
| Lowest RBL before the code 15 strobe, selected cell 1, others 0 | ff, 1.98 V, 85 C | 80% of VDD | 99.7% | leak bench |
| Hold and read SNM, nominal | 1.62 V, tt, 27 C | none | 653 mV | cell bench |
| Hold and read SNM, worst of 30 samples | 1.62 V, five corners, -40 and 85 C | 200 mV | 544 mV | cell bench |
| Write margin, nominal | 1.62 V, tt, 27 C | none | 614 mV | cell bench |
| Write margin, worst of 30 samples | 1.62 V, five corners, -40 and 85 C | 300 mV | 458 mV | cell bench |
| Replica against data column decision time, sigma of 30 samples | ss / sf | 37.5 ps | 25.4 / 19.5 ps | match bench |

The controller's supply current is not in the macro's figure, because the controller runs as logic in cosimulation.

The runs are `signoff sim signoff/glert.toml BENCH --corner CORNER` on this revision, where BENCH is the bench named
in the table. The CI run of `signoff run` repeats every row at every corner that the limits name, and its report
(build/signoff/glert/report.json) holds the figures of that run.

## Block timing

Block benches at the corner named, each block loaded by its next stage (schematic).

| Step | tt | ss, -40 C | ss, 85 C | Budget at ss |
|---|---|---|---|---|
| CLK at the pin to RDEN (timing bench) | 0.45 ns | 0.65 ns | 0.64 ns | 0.45 ns |
| RDEN to RWL at 50% (decoder bench) | 0.18 ns | 0.27 ns | 0.26 ns | 0.55 ns |
| RWL to RBL at VDD/2 (column bench) | 0.30 ns | | 0.49 ns | 0.65 ns |
| STROBE to DOUT at 50% (keeper_sense bench) | | 0.23 to 0.25 ns | 0.23 to 0.25 ns | 0.35 ns |
| Keeper restore to 0.95 VDD (column bench) | | 1.12 ns | | 2 ns |

The delay line (delay bench) gives T0 of 0.36 ns at tt and 0.56 ns at ss, and steps of 217 to 258 ps at tt, 290 to
329 ps at ss, 211 to 245 ps at ff, 230 to 271 ps at sf and 207 to 247 ps at fs. The steps at ss exceed the 280 ps
budget, so the code 15 strobe at ss lands after CLK falls. The function rows passed at ss with this delay line, and
the missed budget is listed as open.

## Simulation record

The whole-circuit runs hold about 4,800 MOSFETs and run under signoff's own start-up file (one thread, KLU).

| Run | Simulated | Elapsed | Peak memory |
|---|---|---|---|
| macro bench, tt | 775 ns | 39 min | 4.4 GB |
| macro bench, ss | 775 ns | 39 min | 4.4 GB |
| macro bench, fs | 775 ns | 40 min | 4.4 GB |
| read bench, ss, -40 C | 165 ns | 5.1 min | 4.4 GB |

These runs shared the machine with four other runs of the same size. The memory sets CI's parallelism to five runs
(`JOBS` in the Makefile), which keeps the peak of a CI run near 22 GB. A whole CI run (`.ci/run` on a clean clone,
8 cores) took 4546 s, and its five macro runs at tt, ss, ff, sf and fs took 38 to 40 minutes each. `make time-macro`
repeats the tt runs (1.8 V and the 1.4 V stretch point) under `/usr/bin/time`.
