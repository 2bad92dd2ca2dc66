# Whole-macro run slowed by the XSPICE truncation tolerance

A test run of the macro's transistors without the controller advanced about 19 ns of transient a minute at tt.
The first runs of the macro and read benches with the controller printed "Reducing trtol to 1 for xspice 'A'
devices", because the controller's d_cosim instance and its bridges are A devices. With trtol at 1 the truncation
error control takes several times more steps through every analog edge of the macro, so those runs were stopped.

benches/glert_ctrl.inc now sets `.option xtrtol=7`, which keeps the analog default for the whole run. The
controller's events are breakpoints of the transient, so its edges are still resolved. The read bench at ss and
85 C then took 9.8 minutes for 165 ns.

The same test run showed that the operating point of a macro with unresolved latches takes several minutes. The
macro and read stimuli set every register, sense latch and bitcell by .ic, so the operating point has one solution.
