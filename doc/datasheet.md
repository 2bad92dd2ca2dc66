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

RESULTS_SECTION
