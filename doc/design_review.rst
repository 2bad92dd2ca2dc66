Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each
finding below is a failing case worked through the plan, with the fix taken into the design and the test or
run that covers it. Where the covering part is not built yet, the row names it and the case stands on the
pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The error count took 64 reads where the schedule makes 32, so a perfect macro scored 512 errors.
     - blocks rows
     - ``macro.errors`` counts the 512 bits of the 32 reads in the deck's own schedule.
     - ``tests/test_pattern.py``: a perfect record gives 0, a missing strobe 16, one flipped bit 1.
   * - R2
     - A sense latch transparent while STROBE is low reopens in the low phase. Once the keepers restore RBL,
       every DOUT goes to 1 and the replica always reads 1, which drives the search to code 15.
     - blocks rows
     - The latch samples at the rising edge of STROBE into a static output latch that holds until the next strobe.
     - macro bench samples DOUT just before the next rising edge; keeper_sense bench with STROBE falling and RBL restored.
   * - R3
     - Input latches that reopen at the falling edge while the wordline is still high rewrite a row with the
       next cycle's data or show the cell both bitlines high.
     - blocks rows
     - Master-slave input registers at the rising edge; write drivers hold data until WDONE; keepers come back
       at KEEP_N after the dummy read wordline falls.
     - macro bench with inputs changing 0.2 ns after the rising edge; column bench of the last write cycle.
   * - R4
     - An NMOS in series between the read buffer and RBL lifts RBL only to VDD minus a threshold, so the cell
       could not drive a 1.
     - costs margin
     - The buffer's output is RBL; M11 is the second read-wordline NMOS at the VSS end of the pull-down.
     - read bench reads a 1 right after a 0 in every column; leak bench; keeper restore in the column bench.
   * - R5
     - A schematic replica against extracted data columns shifts the crossings by about 1 fF of RBL load, enough
       to break a 0 read at ss.
     - costs margin
     - The replica is drawn by the column's script and extracted; until then it carries the column's wire-load estimate.
     - not built yet: the column and replica layouts (pending).
   * - R6
     - The step window let the code 15 strobe land after CLK falls at ff.
     - costs margin
     - Step window 170 to 280 ps; code 15 lands at least 200 ps before CLK falls.
     - leak bench fails when the code 15 strobe is missing and prints its time; delay bench prints ``t15_ns``.
   * - R7
     - Slow was paired with cold and fast with hot only, so the slowest discharge (slow NMOS, hot) and the earliest
       replica crossing (fast NMOS, cold) were never run.
     - costs margin
     - Corners sf at 1.62 V, 85 C and fs at 1.98 V, -40 C; access at ss at both temperatures.
     - function and strobe_lag rows at all five corners; access row at -40 and 85 C.
   * - R8
     - No bench reached either end of the search, so a margin step that wraps past 15 would pass.
     - blocks the planted-fault check
     - The logic bench sweeps the model's replica threshold over all 17 cases; a confirming read at 15 raises CALFAIL.
     - logic bench (``tests/glert_ctrl_tb.sv``, 17 cases, a reset in the middle of each search, 1,199 checks); the
       planted fault ``fault_logic`` (confirming branch dropped, code wraps to 0) gives 7 failures.
   * - R9
     - Accesses before READY had no mechanism to drop them, so a write landed during calibration.
     - costs margin
     - CE is gated by READY in glert_timing.
     - macro bench issues a write and a read during calibration; ``macro.cal_write_bits`` counts the bits changed.
   * - R10
     - Core and read-port PMOS on one n-well tied to VDD would force a redraw for the retention mode.
     - costs margin (later release)
     - Every PMOS of the cell and its n-well are on VDDC, tied to VDD in this release.
     - not built yet: LVS of the drawn column with VDDC as its own pin (pending).
   * - R11
     - The CI time of the locked rows, with whole-circuit runs of unknown length, could exceed its budget.
     - costs margin
     - The first whole-circuit run records its CPU time and peak memory; CI's parallelism comes from it. The
       whole-circuit decks end their control block with ``quit`` (they had run their transient twice), and leave
       the time step to the truncation error.
     - ``make time-macro``; the record is in the datasheet's simulation section.

Cases found after the plan was fixed
------------------------------------

A second reading of the plan, and the first block simulations, gave the cases below. They are kept here in the same
form. A case that is still open stands on the pending list with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - In the PDK's models the corner named sf has the fast NMOS and the slow PMOS, and fs the slow NMOS and the
       fast PMOS (the PDK's parameters_fet_sf.spice lowers the NMOS threshold by 27 mV and raises its mobility by 5%). The corners
       sf at 1.62 V and 85 C and fs at 1.98 V and -40 C were chosen to run the slowest RBL discharge and the
       earliest replica crossing, so neither of those cases is run by the function and strobe_lag rows.
     - leaves the range unverified
     - Fixed. The locked limits now put sf at 1.98 V and -40 C (earliest replica crossing, weakest keeper restore)
       and fs at 1.62 V and 85 C (slowest RBL discharge, hardest write). The replica rows moved from sf to fs.
     - function and strobe_lag at sf and fs in ``signoff run signoff/glert.toml``; ``replica_skew`` and
       ``replica_bracket`` at ss and fs.
   * - S1
     - The code is frozen after reset. Calibrated at one supply and temperature, the macro then runs at another:
       the delay line with a constant IBIAS changes little with VDD while the read path slows at low VDD and
       high temperature, so a code found at 1.98 V and -40 C may strobe before the crossing at 1.62 V and 85 C.
     - can block function
     - Partly fixed. glert_delay takes T0 from a dummy read bitline and part of each stage's current from a copy of
       the read stack, so its strobe follows the read path over supply. T0 follows the crossing's move with
       temperature only in part, and the lag after drift reaches 57.3 ps at ss against 150 ps after three recorded
       attempts (failure note "Strobe drift of the delay line").
     - ``drift`` bench at five corners on the extracted replica: ``strobe_drift_high`` met, ``strobe_drift_low``
       open on the pending list with its best figure.
   * - S2
     - The calibrated margin is one step beyond the replica's own decision time. Mismatch between the replica's
       latch and cells and a data column's can take most of it, and no bench simulated it.
     - can block function
     - None needed in the circuit: with 30 samples on the extracted columns the sigma of the skew is 26.6 ps at ss
       and 33.0 ps at fs. The bench reads Q 1.2 ns after the strobe, because the drawn latch's output can take
       0.6 ns to settle at ss, cold (failure note "Match bench on the extracted columns at ss").
     - ``match`` bench at ss and fs, 30 samples, on the extracted columns: rows ``replica_skew`` (sigma at most 37.5 ps, so 4 sigma stays
       below 150 ps) and ``replica_bracket``.
   * - S3
     - The strobe_lag row sees one point of the quantised lag at each corner, between t + step and t + 2 step, so it
       can pass where another die or temperature misses 150 ps.
     - costs margin
     - The latch's own lag t and the smallest and largest step at every supply and temperature extreme, with
       IBIAS nominal and 15% off, bound the lag: 153.9 to 629.4 ps over the five corners.
     - ``drift`` bench: rows ``strobe_window_low``, ``strobe_window_high``, ``code0_lead``, ``code14_lag`` and
       ``code15_margin`` at every corner.
   * - S4
     - Calibration may run before IBIAS has settled. A slow delay line at a low IBIAS ends the search early and
       the code is too small once IBIAS reaches its value.
     - can block function
     - The ports table requires IBIAS within its tolerance before RST_N rises.
     - ``settle`` bench, IBIAS stepped from 0 and from 3 uA to 10 uA: at most 20.5 ns over the five corners (row
       ``ibias_settling``, at most 100 ns); the ports table asks for IBIAS within tolerance for that long before
       RST_N rises.

Second round, on the first whole circuit
----------------------------------------

The landed first circuit was reviewed again, with runs at corners and crossings, by a reviewer who had only the
specification and the revised plan. The cases are kept in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The PDK names its skewed corners PMOS first, so the corners sf at 1.62 V, 85 C and fs at 1.98 V, -40 C ran
       the fast NMOS hot and the slow NMOS cold, and neither the slowest discharge nor the earliest crossing (K1).
     - leaves the range unverified
     - sf runs at 1.98 V, -40 C (earliest replica crossing, weakest keeper restore) and fs at 1.62 V, 85 C (slowest
       RBL discharge, hardest write). The replica rows that mean the slow NMOS run at ss and fs.
     - function and strobe_lag at all five corners; ``replica_skew`` and ``replica_bracket`` at ss and fs.
   * - D2
     - A code found at 1.98 V, -40 C strobes before a data column's crossing at 1.62 V, 85 C, because the read path
       slows by about 260 ps while the delay line barely moves, so a stored 0 reads as 1 with READY high.
     - blocks function
     - Not fixed in the landed delay line. A line with a read-stack T0 and read-stack stage current was drawn and
       reached a lag after drift of 42 to 80 ps in the drift bench, but was not run in the macro.
     - drift bench, rows ``strobe_drift_low`` and ``strobe_drift_high`` at every corner; open on the pending list
       (-50.6 to 9.7 ps and 879.8 to 1142.9 ps on the landed line, schematic).
   * - D3
     - A drift figure taken at the one code that a search finds passes a die that lands just after a code.
     - can block function
     - measure/drift.py judges the code found and one code either side, over every pair of supply and temperature
       extremes and IBIAS within 15%.
     - tests/test_drift.py; drift bench at every corner.
   * - D4
     - The steps cannot hold 150 to 800 ps with IBIAS 15% off, and the code 15 strobe lands after CLK falls at ss.
     - blocks rows
     - Not fixed in the landed delay line.
     - drift bench rows ``strobe_window_low``, ``strobe_window_high``, ``code0_lead``, ``code14_lag``,
       ``code15_margin``; the high end (839.4 ps at ss) and code 15 (up to 1037 ps after CLK falls) are open.
   * - D5
     - A model compared at a forced code holds nothing of the read bitline, and a marginal trial moves the code.
     - blocks rows
     - The model and its transistor read path each calibrate by the controller's own search, and access is compared
       at each side's own code with both codes printed. The replica crossing after START is compared on its own
       (model_crossing), and the planted fault in the delay line moves the model's lag out of its window.
     - model bench at every corner (``model.access_error_pct``, ``model.crossing_error_pct``, the trial margins);
       ``fault_model`` on the model_lag row.
   * - D6
     - Five whole-circuit runs at 4.4 GB exceed the 20 GB peak, and a whole-macro run of 39 minutes makes CI miss
       its time on a two-core machine.
     - blocks rows
     - At most four runs in flight (``JOBS = 4``). The decks that started their transient from a control block
       ran it a second time in batch mode; they now end the block with ``quit``. The macro and read decks leave
       the step to the truncation error (no 50 ps maximum) with device bypass, and the post interpolates the
       simulator's own points.
     - the datasheet's simulation record; the CI time that ``.ci/run`` prints.
   * - D7
     - Every whole-macro run logged "redefinition of .subckt glert_keeper_sense, ignored", so a schematic copy could
       stand in for an extracted block unseen.
     - can block function
     - signoff/glert.toml takes the column and the replica from their extraction (``build/extracted``, written by
       ``make extracted``), and the schematics no longer carry wire estimates. A bench's cell file then includes the
       two extracted netlists and holds glert_keeper_sense and glert_bitcell nowhere. The extraction is flat, so
       the macro, read and leak stimuli name the cells' and latches' inner nets in its form
       (``xm.xcore.xcol0.xc3_q``), and signoff voids a run in which ngspice ignores an initial condition on a net
       that does not exist. A run that gives figures has therefore simulated the extracted columns.
     - every macro, read and leak run of ``signoff run signoff/glert.toml``; the cell file of each run
       (``cells.spice``) includes ``build/extracted/glert_column.spice`` and ``glert_replica.spice``.
   * - L1
     - The first drawn column put every block in one row of devices (68.8 um2 a cell). RBL carried 22 fF and BL and
       BLB 23 fF against the 8.6 fF estimate, the sense latch's inner clock took 300 ps to fall at fs, and the
       macro at tt drew 513 uA against 300 uA.
     - blocks rows
     - The cell was redrawn in five chains of shared diffusion (18.9 um2) and the periphery in NMOS and PMOS rows
       one cell wide. RBL carries 18.7 fF, BL 14.4 fF and BLB 12.0 fF, the match bench at fs holds (sigma 32.5 ps),
       The macro at tt draws 378 uA with the extracted columns, above the 300 uA that the specification sets on
       the schematic.
     - ``signoff/glert_column.toml`` (DRC, LVS, extraction, RWL to RBL); every macro row of
       ``signoff/glert.toml`` on the extracted columns; the supply bench (row supply_schematic) for the supply row
       on the schematic.
   * - C1
     - RST_N reaches the controller's 17 flip-flops directly. Released close to a clock edge, some flip-flops can
       leave reset a cycle before the others (``state`` in SEARCH while ``reading`` is still 0), so REP is sampled
       before any read and the code is wrong. Found by reading the RTL during the flow work; not simulated.
     - wrong code after reset
     - None in the logic this release: a synchroniser would move READY by two edges against the whole-circuit
       schedule. The flow bounds the reset tree to 5 ns, but no release time is timed against CLK, and the
       benches' release 0.2 ns after a rising edge misses the flip-flops' removal time (E10).
     - the datasheet's Ports and Controller sections; ``flow/constraint.sdc``.
   * - M1
     - The model's replica crossing came 7.7 to 14.6% early, because it started the discharge at RWL's half-VDD
       point with the full read current while the drawn row takes 128 ps (tt) from half VDD to 90%.
     - blocks rows
     - The path deck times RWL's upper edge (rwl_edge), and the model counts the discharge from its middle.
     - model bench, model_crossing row (0.02 to 3.08%); failure note "Model's replica crossing early against the
       transistors".

Third round, on the read path after an address change
-----------------------------------------------------

A third reading of the specification and the architecture against runs of the landed circuit at corners gave the cases
E1 to E13. E1 to E9 and E12 are taken into this revision; E10, E11 and E13 (controller reset and clock gate, supply current
with the controller, documents) are not, and stand on the pending list. Two cases found while building the fixes (E14 and E15) are kept in the
same form. Figures name their runs; ``signoff sim signoff/glert.toml BENCH --corner C`` on this revision unless the
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A read right after an address change raised RWL about 0.2 ns later than a calibration read, which repeats
       row 15, because the new row's select settled after RDEN: at ss, code 2, a stored 0 on row 5 read as 1 right
       after a read of row 10.
     - blocks function at the lag floor
     - RDEN, WREN and START rise after a copy of the slowest row select inside glert_timing, switched at every
       rising edge (failure note "Timing: enables timed by a copy of the row select"). CLK to RDEN at ss grew from
       0.53 to 1.02 ns, and is 0.66 ns with the shorter select path of E14.
     - ``select`` bench and row ``select_order``; the macro bench reads row 15 right after row 0 and prints that
       lag (row ``column_lag``); the drift bench reads row 15 right after row 0; the model bench reads row 0
       right after row 15. Macro bench: strobe after the replica crossing 224.7 (ff) to 421.5 ps (ss), after data column 0's crossing
       262.6 (ff) to 484.7 ps (fs); select_order 69.2 ps (ff) to 136.4 ps (ss).
   * - E2
     - T0 was mostly gate delay and moved 18 ps while the crossing moved 139 ps over temperature at tt.
     - blocks a specification row
     - T0 comes from a dummy read: a row driver like the decoder's, one read stack at the cell's sizes and a MOS
       capacitor of 1.5 by 1.0 um on the dummy bitline, sensed by an inverter near half VDD, with no row gate copy
       and one strobe inverter after the tap select.
     - drift bench at five corners. The lowest lag after drift rose from 57.3 ps (ss) to between 78.6 ps (fs) and 146.8 ps (ss), still below 150
       ps, so ``strobe_drift_low`` stays on the pending list after three recorded attempts on this line (failure
       note "Strobe drift of the delay line").
   * - E3
     - The stages' read-stack copies were 0.5 um long against the cell's 0.15 um.
     - costs margin
     - Each stage's read-stack copy is at the cell's sizes (0.84 by 0.15 um), its middle device on the buffered
       START so that the clear never fights it (failure note "Delay stages that do not clear").
     - drift bench, window rows at five corners: latch lag plus the smallest step at least 152.3 ps (ff), plus twice the
       largest at most 620.1 ps (ss).
   * - E4
     - Ending the read at the strobe instead of the falling edge fails.
     - blocks function if built
     - Not built; code15_margin stays against the falling edge.
     - row ``code15_margin``; see E14.
   * - E5
     - The data column drew a metal2 VDD strap over the read pull-downs that the replica lacked.
     - costs margin
     - The replica gets the same strap (layout/glert_column.tcl); both RBLs carry 18.73 fF.
     - ``signoff run signoff/glert_column.toml`` (DRC, LVS, extraction); match bench at ss and fs on the redrawn
       replica at 66319e1: sigma 26.4 ps (ss) and 32.9 ps (fs), no bracket error.
   * - E6
     - Row wires were counted twice with the extracted columns.
     - costs margin
     - spice/gen_core.py writes 1 fF (the wire from the decoder to the array) on each row and column line when the
       columns are extracted, and the full 17 fF estimate with ``--schematic`` for the schematic columns (supply
       bench). The drift, model and delay benches carry the columns' extracted wire, and benches/drift.py checks it
       against the extraction within 3%.
     - macro bench on the extracted columns (428.3 uA at tt), supply bench on the schematic columns (290.9 uA at tt).
   * - E7
     - START had no wire load and the drift bench drove it with a stronger gate than the timing block's.
     - costs margin
     - START carries 10 fF of wire to a local buffer in the delay line; the drift, delay and settle benches drive
       START through the timing block's own NAND3 and inverter at its sizes.
     - drift bench.
   * - E8
     - The model timed every read from the steady-address select figure.
     - blocks the model's records
     - The model takes the later of RDEN plus RDEN to RWL and CLK to select plus select to RWL whenever the row
       changes.
     - model bench, which reads row 0 right after row 15 and prints the model's data-column lag beside the
       transistors': data column lag 208.1 / 218.0 ps (ff) to 457.1 / 417.0 ps (ss), model first.
   * - E9
     - The planted fault of the model row voided two of five model runs, because the benches paired strobes with
       START pulses by count.
     - blocks the faults check
     - Each strobe is paired with its own START pulse by time window; a missing or out-of-order strobe is a broken
       line whose figures fail every row of the drift and model benches. The planted fault is a slipped decimal
       point on the step capacitor of every stage (tests/faults/delay_step_cap.patch).
     - ``fault_model`` on the model_lag row at five corners: a broken line at each, the first missing strobe at code 2 (ss, fs) to code 5
       (ff). The slip is caught through the broken-line
       figures; no slip of the line was found that the model rows catch at every corner with the line intact
       (failure note "Planted delay-line slip voids the model bench").
   * - E10
     - RST_N reaches the controller's flops directly, and its removal is untimed.
     - blocks function in an SoC
     - Not built in this revision.
     - none yet; on the pending list (``review_E10``).
   * - E11
     - The controller stays clocked after READY, and its current is not counted with the macro's.
     - blocks a specification row
     - Not built in this revision.
     - none yet; on the pending list (``review_E11``).
   * - E12
     - A trial that lands close to its decision point can move one side's code in the model comparison.
     - costs margin
     - Each side's nearest trial margin is printed beside the codes.
     - model bench at five corners: nearest margins 48.5 / 65.1 ps (tt) to -52.6 / -32.6 ps (sf), model first,
       with both sides at the same code at every corner.
   * - E13
     - Documents name runs of older revisions and keep rows that no longer hold.
     - costs trust
     - In part: the tables of this revision name their runs, and make targets that do not exist are no longer
       named. The Layout, Crossings and model-grid records are of older revisions.
     - none yet; on the pending list (``review_E13``).
   * - E14
     - With the read phase after the row select (E1), START rises 1.02 ns after CLK at ss, and the code 15 strobe
       with IBIAS 15% low comes 84.8 ps after CLK falls, against at least 200 ps before.
     - costs margin (codes found at ss are 3 and 4)
     - The select path was shortened instead of the line: the address registers give both rails, so the address
       complement left the select path and its copy, and the predecoder, row gate, registers, clock driver and
       START driver were sized for speed. START rises 0.660 ns after CLK at ss, 1.62 V, -40 C (failure note
       "Timing: enables timed by a copy of the row select", version 5).
     - row ``code15_margin`` on the drift bench at five corners: 247.4 ps (ss) to 1477.8 ps (ff) before CLK falls.
   * - E15
     - The sense latch reads a marginal 0 more easily when it held 0 before. A search trial right after a passing
       trial passed at ff with its strobe 43 ps before the replica crossing, and the macro calibrated one code low
       (strobe lag 89.1 ps at ff, against 150 ps).
     - blocks a specification row
     - Every trial first reads at code 0, which leaves the replica latch at 1 (failure note "Replica latch history
       moves the calibration at ff"). With the code registered (E17) the first trial has its code 0 read too.
     - macro bench at five corners, row ``strobe_lag``: 224.7 ps at ff (code 3) against 89.1 ps (code 2) before; logic bench (0 failures of 875 checks).
   * - E16
     - With START 0.40 ns after CLK at sf (E14), a trial's code, set at the edge that starts its read, reached the
       delay line 54 ps before START, and the stage of the selected tap was released 15 ps after tap 0 fired. The
       strobe at code 1 came 61 ps late, the trial read 0 and the model bench's transistor read path calibrated
       at code 2 (data column lag 145.0 ps).
     - blocks a specification row
     - The delay line's code inverters, code NOR2s and chain-stop NAND2s were sized to release the selected stage
       before tap 0 fires, and the drift bench switches the code with its START source (failure note "Delay line:
       code decode slower than START").
     - model bench at sf: code 3 on both sides, lag 295.0 ps on the transistors; drift bench at five corners with
       the code switched with START (figures in the failure note "Strobe drift of the delay line").
   * - E17
     - Routed CODE came after START, so trials read a late code and calibration ended one code low (lag 110 ps at
       ff, 1.98 V, -40 C).
     - blocks a specification row
     - CODE registered in the timing block (failure note "Calibration: trial code after START").
     - lag bench; row ``code_lead``; flow bench.

The shorter select path of E14 was read by one reviewer who had no part in it, from the specification, the
architecture and a description of the change, with the block benches' decks at twelve supply and temperature
points. Its two findings cost margin and block nothing.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S5
     - The timing block draws 10.7 uA more at tt, which leaves 13.4 uA below the 300 uA supply limit, and the
       decoder's own share was not reported.
     - costs margin
     - None. The decoder draws 33.4 uA at tt against 33.6 uA before (decoder bench), and the supply bench gives the
       total.
     - supply bench at tt (row ``supply_schematic``).
   * - S6
     - The smallest enable lead after a newly addressed row gate is at ff, 1.98 V, -40 C (69.0 ps in the
       review's deck), a point the timing bench does not run.
     - costs margin
     - None. The lead stays positive at every point run. Mismatch over the six stages of the copy was estimated,
       not simulated, to be well below it.
     - timing bench at five corners (row ``select_order``) and at the four supply and temperature extremes of each
       (60.3 ps at ff, 1.98 V, -40 C, not in CI); the review's run at twelve points (not in CI).

The code register of E17 was read by one reviewer who had no part in it, from the specification, the architecture
and a description of the change, working the search edge by edge. Its findings on the documents were taken into the
datasheet. One finding costs margin.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S7
     - The four code registers are clocked at every edge after calibration, when the code no longer changes, and
       add to the supply current.
     - costs margin
     - None. They draw 3.8 uA at tt (timing bench, 105.3 against 101.5 uA); gating the clock after READY is part of
       the unbuilt clock gating (E11).
     - timing bench at five corners; supply bench at tt (row ``supply_schematic``).
