# Timing registers: ratioed keepers stalled the slave

The first cut of the glert_timing registers held the master and slave nodes with weak unclocked inverters (0.42/1.0 um). In the timing testbench at tt, a register output falling from 1 to 0 took 0.87 ns after CLK (a0, a1 at edge 4) and WREN rose 1.16 ns after CLK, because the slave keeper pulled `s` low against the master inverter and the slave transmission gate. The slave node stalled near 0.8 V for about 0.6 ns and the supply current was 104 uA against a 55 uA budget.

The keepers were replaced by clocked feedback inverters that are off while their latch is open, so no node is written against a fight. The run that showed it was `signoff sim signoff/glert.toml timing --corner tt` on the first netlist.
