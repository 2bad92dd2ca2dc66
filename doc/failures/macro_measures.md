# Macro bench measures that failed on their second evaluation

The first macro runs at ss and fs read every bit correctly, but signoff took no value for the strobe lag or the supply
current. The deck runs its transient from a .control block, and ngspice evaluates the netlist's .meas lines once at
`run` and again at the end of the batch run. The `param=` measures that scaled the lag to ps and the current to uA
passed the first time and printed "failed" the second time, which became the last value printed. A measure written as
`avg par('-i(vsup)*1e6')` failed the other way round: its hidden node was not in the control block's save list, and
ngspice printed "Error: measure ... no such vector" at `run`.

The supply current is now the average of a probe source (`bidd idd 0 v=-i(vsup)*1e6`) whose node is saved, and the
strobe lag is computed by measure/pattern.py from the record that the deck writes on a 20 ps grid. Both came out of
the CI run at every corner (tt 269 uA and 228 ps).

The first tt run also hit signoff's default 30-minute bench time-out. The macro bench now has `minutes = 150` and
the read bench `minutes = 60`.
