# Calibration: trial code after START

## Symptom
With the benches' controller retimed to the routed controller's clock-to-output time, the calibration at ff, 1.98 V,
-40 C ended at code 15 with the strobe 1740.2 ps after the replica crossing, against 800 ps (lag bench of this
revision run on the circuits and controller of 1f9f58e, `signoff sim signoff/glert.toml lag --corner ff`). Every
trial read strobed 0.62 ns after CLK, 0.13 ns ahead of the replica crossing at 0.75 ns, whatever its code, so every
trial failed. The project's benches had passed because their cosimulated controller put CODE out through a 10 ps
cosimulation delay, 10 ps bridges and a buf_1, ahead of START (CODE0 348 ps after CLK and START 402 ps at sf on the
model bench's read path, failure note "Delay line: code decode slower than START").

## Cause
In a search trial the controller set the trial code at the rising edge that started the trial's read, and the delay
line took CODE straight from the controller. The routed controller passes CLK through two clkbuf_4 to a dfrtp_1 and
a buf_2 port buffer, and OpenSTA with the layout's parasitics and no derate gives CLK to CODE of 0.57 ns at ff,
-40 C, 1.95 V, 0.87 ns at tt and 1.73 ns at ss, -40 C, 1.60 V. START rises 0.35 to 0.66 ns after CLK. At ff, cold,
the code reached the line while tap 0 fired, and STROBE followed tap 0 in every trial. A code that comes a little
earlier releases the selected stage late instead, so the trial strobes late and can pass one code early (failure
note "Delay line: code decode slower than START").
The flow bounded CODE only against the next edge, on the assumption that a code is set one cycle before its read,
which the search trials did not keep.

## Fix
The timing block registers CODE at every rising edge with four master-slave registers like the write-data
registers, and the delay line takes the registered code, so a code set at one edge is read at the next and reaches
the line ahead of START. The controller sets code 0 at one edge, the trial code at the next, and takes REP one edge
after the trial's read, where it sets the next trial's code, so every trial, the first included, follows a code 0
read. READY rises one edge later than before. The flow holds CODE to the register: settled 1 ns before the next edge
and not moved until 0.2 ns after the edge. The benches' controller is retimed by the routed controller's cells on
transistors (two clkbuf_4, dfrtp_1 flip-flops, buf_2 port buffers, 10 fF a port), whose clock starts ctrl_lag after
the pin, because the kit's Liberty tables time these cells 1.2 to 1.7 times slower than its transistor models:
0.2 ns gives the routed 0.87 ns at tt and 0.06 ns the routed 0.57 ns at ff, 1.98 V, -40 C (cosim bench, 0.875 and
0.574 ns). The model takes the code registered at the read's own edge.

The rows at ff, 1.98 V, -40 C are on a bench of their own, the lag bench: calibration, then reads of rows 0, 15, 0
and 15, each right after an all-bits address change, with every data column's one 0 on one of those rows, on gear
integration with a 200 ps maximum step. The macro deck keeps its step, left to the truncation error, because the
same gear setting took 3,196 s of analysis at sf against 1,915 s (macro bench of 1f9f58e with its own step).

| Run | Result |
|---|---|
| lag bench, ff, 1.98 V, -40 C, circuits and controller of 1f9f58e | code 15, lag 1740.2 ps, every trial strobed at 0.62 ns after CLK |
| lag bench, the same point, this revision | code 3, lag 238.4 ps after the replica and after the slowest data column, 0 bits wrong |
| the same with a 100 ps maximum step | 239.1 and 239.2 ps |
| macro bench, this revision, ff, 1.98 V, -40 C, step left to the truncation error | code 3, lag 238.3 ps, 3,463 s of analysis |
| macro bench on 1f9f58e's circuits, ff, 1.98 V, -40 C, the controller retimed without ctrl_lag (CODE 0.45 ns after CLK), gear with a 200 ps / 100 ps maximum step | code 3, lag 236.1 / 236.0 ps, 3,335 / 3,232 s of analysis |
| macro bench on 1f9f58e's circuits, sf, the same controller, gear with a 200 ps maximum step | code 4, lag 436.8 ps, 3,196 s of analysis |
| macro bench, this revision, five corners and tt at 1.4 V | 0 bits wrong; codes 3, 3, 3, 3, 4 and 3; lags in the datasheet |
| timing bench, five corners | registered code ahead of START by 128.3 (ff) to 214.0 ps (ss) |
| timing bench at 1.62 and 1.98 V, -40 and 85 C of every corner | at least 107.9 ps (ff, 1.98 V, -40 C) |
| flow bench | CODE setup slack 7.184 ns, hold slack 0.302 ns, worst of four views with the 5% derate |
| logic bench | 0 failures of 1,199 checks, READY at the tenth edge (twelfth with a confirming trial) |
| model bench, five corners | same code on both sides, access error 2.41 to 3.12% |
