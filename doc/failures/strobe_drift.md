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

## Three recorded attempts on the first lines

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

## Dummy-read line

The line now in spice/glert_delay.sp takes code 0 from a dummy read and each step from a read stack copy beside an
IBIAS mirror.

| Part | Devices | Sizes |
|---|---|---|
| dummy row | two inverters on START | 0.42/0.84 um, then 0.84/2.0 um |
| dummy read | precharge PMOS on the dummy row, read stack like the cell's, MOS capacitor | 0.84/0.15 um each, capacitor 1.5 by 1.0 um |
| sense | inverter on the dummy bitline, tap 0 | 0.84/2.0 um |
| stage current | read stack copy at the cell's sizes (middle device on the buffered START), IBIAS mirror | 0.84/0.15 um, mirror 2.5/0.5 um (ten times the diode's w/l) |
| stage capacitor | xcap, MOS capacitor on the slow node | 2.5 by 0.72 um (stage 1 2.5 by 0.80 um, below) |
| stage clear | PMOS on the buffered START | 3.0 um |
| tap select | group, code and tap devices in series on pick_n | 3.0 um each |
| strobe driver | one inverter on pick_n | 16 um PMOS, 1.0 um NMOS |
| START buffer | two inverters to start_local | 0.84/1.68 um, then 4.0/8.0 um |

START carries 10 fF of wire and the local START another 10 fF. The drift bench drives START through the timing
block's own gate and inverter at the sizes of xstart1 and xstart2 (a NAND2 in the three sizings below, the NAND3 of
the present timing block since), loads
the rows with the 16 data columns' extracted wire (wl15 2.42 fF, rwl15 2.20 fF and rwlb15 2.07 fF a column) and loads
the keeper enable and the strobe with the columns' own wire (0.76 and 5.11 fF a column). With the row wire and the
lighter START the replica's crossing after START is 0.8734 ns at ss, 1.62 V, -40 C (0.7726 ns on the bench before),
and the columns' strobe wire is more than half of the strobe driver's load (about 150 fF in all). A strobe is
paired with the START pulse that precedes it, and a missing or doubled strobe is reported as a broken line whose
figures fail every row.

Three sizings of this line were run at the five corners. The first had the mirror at 5 by 1 um, the dummy capacitor
at 2.0 by 1.0 um and xcap at 2.5 by 0.9 um. The second shortened the mirror to 2.5 by 0.5 um, which lightened the
bias line (ibias_settling 60.5 ns at tt before, 20.5 ns after), and took the dummy capacitor to 1.5 by 1.0 um and
xcap to 2.5 by 0.75 um. The third widened the START buffer, because stage 1 ran 20 to 40 ps longer than the others
while start_local was still rising, and took xcap to 2.5 by 0.72 um for the code 15 margin. Every figure below
comes from `signoff sim signoff/glert.toml drift --corner C --out /tmp/delay/RUN`, schematic line, extracted replica,
on a work tree whose timing block was that of 66319e1 (RDEN and START after a four-inverter phase delay).

| Line | Corner | drift_low | drift_high | window_low | window_high | code0_lead | code14_lag | code15_margin | Run |
|---|---|---|---|---|---|---|---|---|---|
| first sizing | tt | 99.4 | 582.7 | 180.5 | 503.1 | 139.6 | 1767.5 | 1107.3 | /tmp/delay/A1_tt |
| first sizing | ss | 111.2 | 691.0 | 201.5 | 607.0 | 158.9 | 1999.7 | 407.3 | /tmp/delay/A1_ss |
| first sizing | ff | 75.8 | 485.1 | 151.0 | 414.0 | 115.7 | 1592.4 | 1642.6 | /tmp/delay/A1_ff |
| first sizing | sf | 56.9 | 609.2 | 188.1 | 535.7 | 130.1 | 1862.1 | 916.6 | /tmp/delay/A1_sf |
| first sizing | fs | 96.7 | 554.0 | 152.2 | 498.4 | 152.1 | 1682.5 | 1070.5 | /tmp/delay/A1_fs |
| second sizing | tt | 111.6 | 606.8 | 184.5 | 549.2 | 162.3 | 1817.1 | 999.9 | /tmp/delay/A2_tt |
| second sizing | ss | 135.1 | 717.7 | 214.6 | 652.6 | 186.2 | 2057.4 | 324.1 | /tmp/delay/A2_ss |
| second sizing | ff | 86.1 | 506.5 | 157.4 | 459.2 | 135.2 | 1632.3 | 1535.8 | /tmp/delay/A2_ff |
| second sizing | sf | 68.0 | 626.3 | 189.0 | 588.7 | 152.0 | 1902.2 | 902.5 | /tmp/delay/A2_sf |
| second sizing | fs | 80.1 | 579.7 | 164.1 | 522.3 | 176.0 | 1753.5 | 959.3 | /tmp/delay/A2_fs |
| third sizing | tt | 115.1 | 580.5 | 178.7 | 503.9 | 154.4 | 1766.3 | 1064.5 | /tmp/delay/A3_tt |
| third sizing | ss | 133.5 | 694.6 | 202.5 | 606.3 | 178.0 | 2002.7 | 393.9 | /tmp/delay/A3_ss |
| third sizing | ff | 89.0 | 480.9 | 152.2 | 416.5 | 131.5 | 1580.2 | 1594.8 | /tmp/delay/A3_ff |
| third sizing | sf | 89.6 | 582.6 | 183.5 | 504.6 | 142.9 | 1842.1 | 995.1 | /tmp/delay/A3_sf |
| third sizing | fs | 82.1 | 563.8 | 152.9 | 505.6 | 173.4 | 1705.6 | 1020.2 | /tmp/delay/A3_fs |

The line is monotonic with a strobe for every START pulse at every corner, extreme and IBIAS of these runs. Per
extreme at ss on the third sizing (IBIAS nominal; X is the replica crossing after START, t the latch lag, T0 the
code 0 strobe after START and s the steps):

| Extreme | X (ns) | t (ps) | T0 (ns) | s (ps) | RDEN to RWL (ns) | CLK to START (ns) |
|---|---|---|---|---|---|---|
| 1.62 V, -40 C | 0.8734 | 147.8 | 0.6307 | 207 to 222 | 0.2763 | 0.5247 |
| 1.62 V, 85 C | 1.0296 | 117.8 | 0.6741 | 201 to 225 | 0.2648 | 0.5157 |
| 1.98 V, -40 C | 0.5946 | 60.7 | 0.4166 | 152 to 163 | 0.1811 | 0.3598 |
| 1.98 V, 85 C | 0.7424 | 46.6 | 0.4732 | 160 to 173 | 0.1931 | 0.3839 |

## Why the dummy read is not enough

T0 now follows the crossing with supply (at ss it moves 0.214 ns from 1.62 to 1.98 V at -40 C against 0.279 ns for
the crossing) but much less with temperature (44 against 156 ps at 1.62 V). The dummy discharge is about a third of
T0 and slows by about 25% from -40 to 85 C like the cell's, while the sense inverter, the tap select and the strobe
driver (170 ps at ff, 1.98 V, -40 C to 360 ps at ss, 1.62 V, -40 C) get faster. A larger dummy capacitor spends the code 0 lead at 1.98 V, -40 C, which is
the binding extreme at ff (131.5 ps on the third sizing).

At tt, ss, ff and sf the worst pair is the code found at 1.62 V, -40 C (code 3) used one code higher at 1.98 V, 85 C.
The steps there are 30 to 50 ps shorter, four times over, and T0 moves 13 to 27 ps further than the crossing. At fs the worst
pair is the code found at 1.98 V, -40 C used at 1.62 V, 85 C, where T0 lags the crossing's temperature move. The
reverse pairs keep 220 ps or more, so the figures are one-sided: over the five corners the strobe should move less
than the crossing with supply and more than the crossing with temperature. A larger mirror share flattened the
steps over supply only a little (in runs of the line alone at ss, -40 C, the step ratio from 1.98 to 1.62 V went
from 1.46 to 1.35 as the mirror grew from one to ten times the diode), because about half of each step is the
restore inverter's delay and the rising tap, which follow the supply like any gate.

The next candidate keeps the dummy read for T0 and gives the stage a current that grows with temperature and
little with supply, so that the step at 1.98 V, 85 C is no shorter than at 1.62 V, -40 C, for example a share from
a long-channel device (in a deck of the devices alone at ss, 1.62 V, a 0.9 by 1 um NMOS with its gate on vdd took
46% longer to discharge 30 fF from 90 to 50% of vdd at 85 C than at -40 C, the read stack 30%), and a restore
inverter that is a smaller part of the step.

## Code 15 after the read phase waits for the row select

The timing block now raises START after a copy of the slowest row select (failure note "Timing: enables timed by a
copy of the row select"). On the drift bench at ss START rises 1.024 ns after CLK at 1.62 V, -40 C, against
0.525 ns on the timing block of the three sizings above, and the read path is the same after START. The code 15
strobe therefore comes 0.5 ns later after CLK: code15_margin is -84.8 ps at ss against at least 200 ps
(`signoff sim signoff/glert.toml drift --corner ss`, this revision), and 534 to 1244 ps at the other corners.

Two rows bound the line from both sides. Code 15 must land 200 ps before CLK falls, so at ss, 1.62 V with IBIAS 15%
low, T0 + 15 x largest step <= 5.0 - 0.2 ns - CLK to START. The window's low end needs t + smallest step >= 150 ps
at 1.98 V, 85 C with IBIAS 15% high, where t is 27.1 ps at ff and 18.5 ps at fs. The line's largest step at ss
(231.2 ps) is 1.84 times its smallest at ff, 1.98 V, 85 C (125.6 ps). With T0 = 0.63 ns at ss the two rows then
need T0 + 15 x 1.84 x (150 - 27.1) ps = 4.02 ns after START, so CLK to START at ss may be at most about 0.78 ns.
The row select alone settles 0.72 to 0.77 ns after CLK at ss, so no read phase that waits for it leaves room for
code 15 with this line.

Three attempts on the step ratio were run as the drift bench's delay-line decks on a changed glert_delay at the
four extremes of ss and ff (benches/drift_delay.inc at IBIAS nominal and 15% off both ways), judged by
measure/drift.py with the crossings, latch lags and CLK to START of two drift runs made on this revision before
the bench's last two changes (START then came through a NAND2, and the read repeated row 15); the line itself
gives -83.9 ps and 152.2 ps there. The attempts were not run through the whole drift bench, and none was kept.

| Attempt | Change to the line | code15_margin, ss | window_low, ff | Largest step at ss over smallest at ff |
|---|---|---|---|---|
| none | the line of this revision | -83.9 ps | 152.2 ps | 1.85 |
| 1 | stage restore PMOS 2.5 um, tap select devices 5 um, strobe PMOS 24 um, sense inverter 1.26/3.0 um | 116.3 ps | 143.5 ps | 1.89 |
| 2 | step capacitor in two parts: NMOS 2.5 by 0.5 um and a PMOS 2.5 by 0.72 um with its source, drain and well on vdd | -446.3 ps | 165.1 ps | 1.85 |
| 3 | no read-stack copy in the stages (IBIAS mirror alone), step capacitor 2.5 by 0.3 um | -937.6 ps | 203.0 ps | 1.66 |

Attempt 1 makes every stage faster, which shortens every step alike: code 15 gains 200 ps and the window at ff
loses 9 ps, so the ratio stays. The PMOS capacitor of attempt 2 was meant to add capacitance only at high supply,
where it inverts for more of the swing, but it added about as much at 1.62 V. Attempt 3 takes the ratio to 1.66,
because the mirror's current does not follow process; scaled to meet code 15 its steps would leave window_low at ff
at about 156 ps, with no margin on either row, and without the read-stack copy the lowest lag after drift falls to
108.2 ps at ss and 86.5 ps at ff. The code found at ss is 3 or
4 at every extreme; a code 15 strobe 84.8 ps after the falling edge still comes before RDEN falls (0.53 ns after CLK
at ss on the select bench), but no bench reads with it. The candidates named then were a read phase that starts sooner
after CLK (address complements from the registers, which take one gate out of the select path and its copy) or a
line whose step ratio over process, supply and IBIAS stays below about 1.6.

### Fix: a shorter select path

The fix came from the read phase, not the line. The address registers now give both rails, so the address
complement left the select path and its copy, and the predecoder, row gate, registers, clock driver and START
driver were sized for speed (failure note "Timing: enables timed by a copy of the row select", version 5). START
rises 0.660 ns after CLK at ss, 1.62 V, -40 C on the drift bench (1.024 ns before), and the line is unchanged. The
code 15 strobe with IBIAS 15% low lands 248.8 ps before CLK falls at ss, and code15_margin is met at all five
corners (table below).

## First step

Tap 0 comes from the dummy read's sense inverter, whose edge is faster than a restore inverter's, so stage 1 starts
sooner and the first step ran 9 to 14 ps shorter than the others at every extreme. Once the bench changed the code
shortly before START (failure note "Delay line: code decode slower than START"), the first step set window_low at
ff, 1.98 V, 85 C with IBIAS 15% high: 27.1 ps of latch lag and a 123.2 ps step gave 150.3 ps. Stage 1's capacitor
is now 2.5 by 0.80 um, which gave 154.6 ps there with that stimulus, and 152.3 ps with the code switched with the
START source and the stop gates sized up, as committed (`signoff sim signoff/glert.toml drift --corner ff`). The
smallest step at ff is then that from code 3 to code 4.

## State

The third sizing of the dummy-read line is in spice/glert_delay.sp, with the faster code decode and stage 1's longer
capacitor. The drift bench reads row 15 right after row 0, drives START through the timing block's NAND3 and
inverter at their present sizes and switches the code with its START source. It gives
(`signoff sim signoff/glert.toml drift --corner C`, schematic line, extracted replica):

| Corner | drift_low | drift_high | window_low | window_high | code0_lead | code14_lag | code15_margin |
|---|---|---|---|---|---|---|---|
| tt | 124.0 | 584.1 | 181.6 | 513.5 | 174.1 | 1760.4 | 926.4 |
| ss | 146.8 | 698.6 | 206.1 | 620.1 | 201.5 | 1997.7 | 248.8 |
| ff | 98.8 | 484.7 | 152.3 | 421.7 | 144.0 | 1576.8 | 1478.9 |
| sf | 102.9 | 583.3 | 185.6 | 511.6 | 162.5 | 1840.9 | 868.7 |
| fs | 78.6 | 572.7 | 156.4 | 515.6 | 187.4 | 1705.9 | 896.5 |

All figures are in ps. drift_low misses 150 ps at all five corners after three recorded attempts on this line and
stands on the pending list. Every other row is met. Against the runs with the slower select path and the code changed 1 ns before START,
drift_low moved by -4.3 (fs) to +12.1 ps (ss). The lag after drift is quantised, so a change of a few ps in one
strobe can move the code found at an extreme by one and a figure by tens of ps.
With the slower path the replica's crossing after START was the same as on a read that repeats row 15 (0.8705
against 0.8706 ns at ss, 1.62 V, -40 C), because RWL follows RDEN on every read. That comparison was not rerun with
the shorter path.

The settle bench gives 20.5 ns at tt and ss (`signoff sim signoff/glert.toml settle --corner C`). The delay bench
loads the strobe as the macro does (17 latch clocks, 1 fF of core wire and the columns' 81.8 fF). On it the line
draws 10.2 uA (tt) and 10.1 uA (ss) of static bias, and 90.3 uA (tt) and 80.2 uA (ss) of switching current in a
cycle at code 4 (`signoff sim signoff/glert.toml delay --corner C`). Its code 0 strobe comes 0.427 ns (tt) and
0.587 ns (ss) after START, with steps of 160.6 to 167.1 ps (tt) and 215.5 to 221.1 ps (ss) at IBIAS nominal.
