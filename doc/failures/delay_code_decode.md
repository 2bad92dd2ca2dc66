# Delay line: code decode slower than START

## Symptom
After the select path was shortened (failure note "Timing: enables timed by a copy of the row select", version 5),
the model bench at sf (1.98 V, -40 C) calibrated its transistor read path at code 2 where the model found code 3.
The trial at code 1 read 0 with its strobe 80.5 ps after the replica crossing, although the delay line alone puts
the code 1 strobe 484.8 ps after START and the crossing came 491.0 ps after it. The transistor side's lag was
160.7 ps and data column 0's lag 145.0 ps, against 150 ps. The model's crossing error rose to 5.82% against 5%,
because the last trial was then a read at code 0 (`signoff sim signoff/glert.toml model --corner sf`).

## Cause
The controller sets a trial's code at the rising edge that starts its read. On the model bench's read path at sf,
with the nodes of the line saved, CODE0 rose 348 ps after CLK and START 402 ps after it, against 0.61 ns before
the select path was shortened. The code then has to pass the code inverter, a code NOR2 (low0 to low3, each
carrying four 3.0 um select devices of the tap selector and 10 fF of wire) and a chain-stop NAND2 before the stage
of the selected tap is released. Stage 1's stop (run1) rose 613 ps after CLK, 15 ps after tap 0 (598 ps), so stage
1 waited for it and the code 1 strobe came 61 ps late. The drift and model benches changed the code 1 ns before
START rose and never saw it.

## Fix
The code inverters are 1.0/2.0 um, the code NOR2s 1.5 um NMOS and 4.0 um PMOS, and the chain-stop NAND2s 0.84 um
NMOS and 1.68 um PMOS, so the stage of the selected tap is released before tap 0 fires. The drift bench, which also
gives the model its delay-line parameters, now switches the code with its START source, so the code reaches the
line shortly before START, as on the read path.

| Run | Result |
|---|---|
| drift bench at sf, code changed 50 ps before the START source, code decode of the first line | window_low 101.8 ps, lag after drift -214.1 to 991.6 ps |
| the same with the code inverters and NOR2s sized up, minimum stop gates | window_low 185.0 ps, lag after drift 104.3 to 576.3 ps |
| model bench at sf, that line | transistor read path at code 2, trial at code 1 passed 3.6 ps beyond the latch lag |
| model bench at sf, stop gates sized up as well | transistor read path at code 3 like the model, lag 295.0 ps, crossing error 3.03% |
| drift bench at ff and sf, code switched with the START source, the committed line | window_low 152.3 ps (ff) and 185.6 ps (sf) |

The drift runs are `signoff sim signoff/glert.toml drift --corner C` and the model runs `signoff sim
signoff/glert.toml model --corner sf`. The controller's code-to-START time is not a constraint of the flow. The
datasheet gives it as an input rule of the delay line.

The routed controller's CODE came later still, after START, and the code is now registered in the timing block,
which the flow times (failure note "Calibration: trial code after START"). The sizes above stay, so the line keeps
its margin for a code that leads START by only 50 ps.
