# CI over its time limit: operating points and shared jobs

## Symptoms
The CI run of ec182da was stopped at CI's limit of 7,200 s while `signoff/glert.toml` was rerunning its planted
faults, after its spec check. The lag bench, new in that revision, had taken 2,051 s at ff, 1.98 V, -40 C, of
which only 362 s were its transient. The macro runs at ff and sf took 2,046 and 3,277 s against about 1,500 s at
the other corners.

## Cause
A bench that holds a node by .ic pays for it at every iteration of the transient's operating point. ngspice
clears the row of each held node by looking up every node of the circuit, which at 28,240 equations and 593 held
nodes (every register, sense latch and bitcell on both sides) cost about 2.2 s an iteration against about 20 ms
for an iteration of the transient (perf on the lag bench run; the time is spent walking the node list). Where the
direct iteration fails (ff, sf, and ff at -40 C), dynamic gmin stepping then took 560 to 680 iterations, so the
operating point took 558 s (ff), 1,578 s (sf) and 1,471 s (lag bench) against 150 to 200 s at tt, ss and fs.

Beside that, the block benches shared the four jobs of `signoff/glert.toml` with the whole-circuit runs while the
other four cores were idle, and signoff reruns a planted fault with the jobs divided by the number of faults, so
each of the three faults ran on one core.

## What did not work
- .nodeset in place of .ic: gmin stepping lost the start state, and 459 nodes of the sf operating point differed
  from the one with .ic (bitcells that had flipped).
- A direct iteration limit of 1,000: no convergence after some 300 iterations at sf.
- `rshunt=1e12`: the direct iteration still failed at sf and ff, -40 C.
- `gminsteps=0`, so that a failed direct iteration goes to source stepping: on the timing bench at sf it took 385
  iterations against 2,011 and gave the same operating point within 30 uV at every node, but on the lag bench
  source stepping failed, which without gmin stepping leaves no operating point.

## Fix
- Each latch and bitcell is held by one node, whose other side follows from it (320 held nodes instead of 593,
  `benches/gen_stimulus.py`).
- The block benches, and the model rows other than the locked model_access with their planted slip, are in
  `signoff/glert_blocks.toml`, which `make test` runs beside `signoff/glert.toml` with three jobs. The four
  whole-circuit jobs stay as they were.

The CI run of 3053e41 then took 4,310 s on 8 cores, with every row at its earlier figure (datasheet, Simulation
record). The operating point at sf and on the lag bench still takes gmin stepping.
