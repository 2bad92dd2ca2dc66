# Strobe drift of the delay line

## Cause

The controller keeps its code until the next reset while supply and temperature move. The lag after drift is
judged at the ends of the quantised range: t + smallest step + D at the low end and t + 2 x largest step + D at the
high end, where t is the latch's decision lag and D the change of one code's lag after the replica crossing between
the extreme where the code was found and the extreme where it is used. The crossing moves a long way over the range.
On the drift bench at tt with the extracted replica it lies 0.451 ns after START at 1.98 V, -40 C and 0.780 ns at
1.62 V, 85 C, and at ss 0.526 and 0.937 ns. A strobe that moves less than the crossing leaves the difference as drift.

The first glert_delay took its stage current from IBIAS alone, so its steps shrank when the read path slowed, and
its NAND and NOR tap tree added about 300 ps of gate delay to T0 that did not follow the read path at all.

## Three recorded attempts

All figures come from the drift bench (`signoff sim signoff/glert.toml drift --corner C --out ...`). The first line
was run with the schematic replica. The redesign and the tuned line were run with the extracted replica, which is
the view the rows are judged on. Limits are the specification's: a lag after drift of 150 to 800 ps, and the
project's rows on the window, code 0, code 14 and code 15.

| Line | Corner | drift_low | drift_high | window_low | window_high | code0_lead | code15_margin |
|---|---|---|---|---|---|---|---|
| first line (schematic replica) | all five | -50.6 to 9.7 | 879.8 to 1142.9 | met | 839.4 at ss | met | -1037 at ss |
| redesign | tt | 61.6 | 637.7 | 178.5 | 526.1 | 191.8 | 1099.3 |
| redesign | ss | 50.5 | 764.7 | 203.1 | 635.6 | 225.4 | 396.2 |
| redesign | ff | 78.0 | 522.4 | 153.4 | 431.8 | 155.0 | 1640.1 |
| redesign | fs | 26.9 | 596.2 | 148.4 | 510.7 | 223.2 | 1191.1 |
| redesign | sf | 41.7 | 612.8 | 191.0 | 521.8 | 123.4 | 819.6 |
| tuned line | tt | 106.0 | 615.9 | 175.6 | 522.6 | 190.4 | 963.3 |
| tuned line | ss | 57.3 | 749.0 | 207.9 | 629.4 | 223.5 | 294.6 |
| tuned line | ff | 93.1 | 513.0 | 157.5 | 438.2 | 152.2 | 1463.9 |
| tuned line | fs | 107.6 | 584.3 | 153.9 | 507.3 | 219.7 | 1044.1 |
| tuned line | sf | 64.5 | 621.9 | 188.5 | 534.6 | 164.0 | 803.1 |

The redesign's sf row comes from a run on an earlier extraction of the replica. Its other rows, and every row of
the tuned line, come from runs on the extraction now in build/extracted (output folders t3base_C and t3final_C).

The redesign keeps the block's ports and takes T0 from a dummy read bitline: a read stack like the cell's, gated by
START, discharges a small node that an inverter with a high trip turns into tap 0. The tap selector is one dynamic
node (pick_n) with a three-device stack per tap and a three-stage strobe driver. The slow node of every stage falls
through a copy of the read stack and a mirror of IBIAS, its restore inverter trips near VDD/2, and every stage is
cleared at once when START falls, because a ripple reset left the selected tap high into the next cycle.

The tuned line keeps that topology. The read stack copy in each stage is twice as wide (0.84 um at l = 0.5), the
IBIAS mirror is halved (1.8 times the diode), and the slow-node capacitor is 0.74 by 0.5 um. The steps then grow
from -40 to 85 C instead of shrinking, which removes most of the temperature drift of the redesign.

## Why drift_low stays out of reach

Each pair of extremes gives a drift that is close to a straight line in the code, D(k) = dT0 + k ds - dX, with dX the
move of the crossing, dT0 that of T0 and ds that of the step. The bench takes k at the code found and one code
either side, so a step that follows the supply spreads D by 2 ds over the three codes.

Measured on the redesign at tt, T0 copied 62% of the crossing's move with supply (1.98 to 1.62 V at -40 C) but only
14 to 22% of its move with temperature, and its steps shrank by a few ps from -40 to 85 C. The worst pair was
1.98 V, -40 C to 1.62 V, 85 C, where dX = 329 ps and dT0 = 137 ps.

Scaling every step of the measured redesign by a common factor (the slow-node capacitor) shows that the step alone
can't close the row. The figures below come from the strobe times of the runs above, with the steps scaled and T0
and the read path kept.

| Corner | step factor | drift_low | code15_margin |
|---|---|---|---|
| tt | 1.0 | 62 | 1099 |
| tt | 1.2 | 107 | 487 |
| tt | 1.3 | 108 | 181 |
| ss | 1.0 | 50 | 396 |
| ss | 1.1 | 105 | 36 |
| ss | 1.2 | 105 | -324 |
| fs | 1.3 | 85 | 311 |
| fs | 1.5 | 128 | -275 |

A longer step raises t + smallest step, but it also lowers the code found at the fast extreme, so the drift grows
with it, and at ss the code 15 strobe reaches the falling clock edge before drift_low passes 105 ps. Copying more of
the crossing's move into T0 alone did not help either: adding a fixed share of dX to T0 at every extreme moved the
worst pair to 1.62 V, -40 C against 1.98 V, 85 C, where the steps' supply slope dominates, and the best drift_low at
tt stayed below 100 ps.

The three rows bound the step from both sides at ss. The code 15 strobe must land 200 ps before CLK falls, so at
1.62 V the largest step with IBIAS 15% low must stay below (4.45 - 0.46 - 0.20) / 15 = 0.253 ns, with 4.45 ns the
falling edge after START and 0.46 ns the strobe at code 0. At 1.98 V, -40 C, drift_low needs a smallest step of at
least 150 - t + |D| = 150 - 61 + |D| ps. On the tuned line the largest step at ss (249.3 ps, IBIAS 15% low) is 1.69
times the smallest (147.2 ps, IBIAS 15% high), so the two meet only when |D| <= 253 / 1.69 - 89 = 61 ps. The tuned
line's worst drift at ss is 305 ps, and no step size meets drift_low, window_low and code15_margin together at
ss with it, nor at tt, where the worst drift is 231 ps.

Closing the row needs a T0 that follows temperature as well as supply. On the tuned line at tt and 1.62 V, T0 moves
by 18 ps from -40 to 85 C while the crossing moves by 139 ps, because T0 is mostly the gate delay of the sense
inverter, the pick_n stack and the strobe driver. Code 0 must still lead the earliest crossing by 100 ps, and the
lead at ff is 155 ps on the redesign, which leaves little room to make the dummy discharge a larger part of T0. A
capacitor of 0.84 by 0.5 um on the dummy bitline raised drift_low at tt from 62 to 77 ps on the redesign and took
24 ps of the code 0 lead, and it gave nothing once the steps followed temperature, so it was left out. These two figures come from runs of the
delay line alone at the four extremes, with the crossing and latch lag taken from the redesign's drift runs. A dummy path that copies the row gate and driver as well as the read stack, at a fraction set by
the code 0 lead, is the next candidate. It was not built in this revision.

## State

The tuned line is in spice/glert_delay.sp. It meets window_low, window_high, code0_lead, code14_lag, code15_margin
and drift_high at every corner that was run, and misses drift_low at all five (57.3 ps at ss to 107.6 ps at fs), which stands on the pending list with its
best figure. The settle bench gives 10.5 ns at all five corners, the first pair of strobes after IBIAS reaches its
value. On the delay bench at tt the line draws 10.1 uA of static bias (IBIAS into its diode) and 45.6 uA of
switching current in a cycle at code 4, against 24.2 uA for the first line on the same bench, because every stage
now also discharges through its read stack copy.
