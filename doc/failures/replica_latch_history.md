# Replica latch history moves the calibration at ff

## Symptom
With the read phase after the row select and the dummy-read delay line, the macro bench at ff (1.98 V, 85 C)
calibrated to code 2 and gave a strobe lag of 89.1 ps after the replica crossing and 126.1 ps after data column 0's
crossing, against 150 ps (`signoff sim signoff/glert.toml macro --corner tt,ss,ff,sf,fs`, extracted columns). The
drift bench at ff, whose latch lag is 27.1 ps at 1.98 V, 85 C, places the code found there at 3. In the macro the
trial at code 1 passed with its strobe 28.5 ps before the replica's crossing, so the search ended one code low. sf
landed at 152.2 ps, code 2.

## Cause
The search's trial at code 1 came right after the trial at code 3, which had passed, so the replica latch held 0.
Rerun to 100 ns with the replica's latch nodes saved, once with the macro bench's settings and once with a 10 ps
maximum step and no device bypass, the trial read at code 1 came 43 ps before the crossing and still read 0. The
master closes about 100 ps after STROBE is at half VDD at this corner, by then RBL is 0.85 V and the master, which
lags RBL through its pass gates, sits at its trip point (0.98 V). The slave's pass gate opens on the strobe and
drives the old output back into the master's inverter while the master decides, so the old value wins. The same read
in the drift bench's read-path deck with the replica latch starting at 1 (the drift latch deck's starting state)
read 1 at lags from -45 to -15 ps. The latch lag that the calibration arithmetic assumes is that of a latch that
held 1, and a trial that follows a passing trial sees a lag about 70 ps shorter at ff.

## Fix
Every trial now reads once at code 0 before its own read. Code 0 strobes at least 100 ps before the earliest replica
crossing (row code0_lead, 131.3 ps at ff), so the replica latch holds 1 when the trial's read starts. The controller
sets code 0 at one edge and the trial code at the next, and samples REP one edge later, so a trial still takes two
cycles and READY rises at the same edge. The code reaches the delay line about 0.1 ns after the edge, and START rises
0.5 to 1.05 ns after it. The macro model takes the code set at the read's own edge.

A data column's latch shows the same history, but a data read is judged at the calibrated lag, and a 0 read after a
1 is the case the calibration now sees. The latch itself (the slave pass gate opening on the strobe) is unchanged,
because it is part of the drawn column.

## Open points
A review of the change worked the search cycle by cycle on the controller's RTL in an abstract testbench. The
first trial, at code 7, has no code 0 read before it, because CAL reaches the timing block one edge after LAUNCH and
the trial code is set at that edge. It starts from whatever the replica latch held before reset, and it can pass
early only when the first passing code is 8. No corner comes near that (the codes found are 2 to 4, and code 14
strobes at least 1.58 ns after the latest replica crossing on the drift bench), so the first trial was left as it
is. A fix moves READY one edge later. Two points were not measured: the latch's early-pass window from 0 at sf,
1.98 V, -40 C, where code 0 leads the crossing by the least, and the time from the code change to START in the
routed controller, which the flow does not constrain. In the macro bench at ff the read at the edge where the code
changed strobed within 1 ps of the read one cycle later at the same code.

The model bench's testbench printed a trial line whenever the read code changed, so with the code 0 reads between
trials it gave 8 trials and the bench stopped ("8 trials, not 4"). model/access_tb.sv now prints the first, third,
fifth and seventh calibration reads, the same reads that the transistor side takes as trials.

Both open points were closed when the timing block began to register the code (failure note "Calibration: trial
code after START"): the first trial now follows a code 0 read like the others, and the code reaches the delay line
at least 107.9 ps before START at every corner and supply and temperature extreme.
