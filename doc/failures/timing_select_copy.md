# Timing: enables timed by a copy of the row select

The enables now rise after a copy of the slowest row select edge inside glert_timing, in place of the four-inverter phase delay. The copy is an address register whose output falls at every rising edge and is reset while CLK is low, then the address complement, the predecoder and the row NOR, each switched on the input and edge that the decoder's slowest select takes. The first two versions were not kept.

1. Copy at the decoder's full scale, driving two-input phase gates in place of the delayed clock. At ss (1.62 V, -40 C) in the short testbench (`benches/select.sp`), RDEN rose 257 ps after the newly addressed row gate, but it fell 0.84 ns after the falling clock edge against 0.59 ns before, because the copy's reset goes through the register's minimum feedback stack and four more stages. The phase gates became three-input NANDs with ckp, so the enables fall 0.41 to 0.53 ns after the edge whatever the copy does.
2. Copy at full scale with three-input phase gates. The timing testbench at tt drew 90.8 uA against 73.0 uA before, of which the copy took 15.0 uA and the phase gates 5.1 uA (the copy and the gates on their own supply sources in a copy of the testbench). The copy switches on every cycle, whether or not an access is made.

3. Copy at half scale (register, address complement and predecoder with their loads), which took 8.9 uA against
   15.0 uA and the block 84.5 uA at tt. The minimum devices of the register (the reset stack and the feedback on the
   slave) do not scale, so this copy was 105 ps slower than the full one at ss, and CLK to RDEN reached 1.12 ns.
   The strobe at code 15 must land 200 ps before CLK falls, and every picosecond of CLK to START comes out of the
   delay line's range at ss, so the half-scale copy was not kept.
4. Copy at full scale without the predecoder, its register output rising, so that it settles one gate ahead of the
   select. CLK to RDEN fell to 0.79 ns at ss, but WREN rose 12.2 ps (ss) and 29.2 ps (ff) before the select of the
   newly written row (timing bench, write of row 12 after row 3). Not kept.

The copy is at the decoder's full scale with three-input phase gates (version 2). The timing bench
(`signoff sim signoff/glert.toml timing --corner C`, schematic) gives:

| Figure | tt | ss | ff |
|---|---|---|---|
| Enable after the newly addressed row gate, worst (select_lead_ps) | 133.6 ps | 217.8 ps | 97.3 ps |
| CLK to RDEN, read of row 5 after row 10 | 0.691 ns | 1.015 ns | 0.536 ns |
| Timing block supply current | 90.8 uA | 78.3 uA | 108.3 uA |

| Figure at ss, short testbench | Phase delay | Copy, full scale | Copy, half scale |
|---|---|---|---|
| RDEN after the new row gate, worst all-bits change | -232 ps | 247 ps | 353 ps |
| START to RWL, all-bits change | 488 ps | 244 ps | 244 ps |
| START to RWL, same row | 247 ps | 244 ps | 244 ps |
| CLK to RDEN | 0.533 ns | 1.010 ns | 1.115 ns |
| CLK falling to RDEN falling | 0.590 ns | 0.529 ns | 0.528 ns |

The short testbench (`benches/select.sp`, run with ngspice on signoff's ss header) holds the timing block and decoder
on the schematic, with 17 cells and 17 fF on every row line, and reads rows 10, 5, 5, 10, 0, 15, 0, 0. The
phase-delay column comes from main at 66319e1. CLK to RDEN grows by about 0.48 ns at ss, against the 0.2 ns that
the select alone would have cost, because the phase gates add their own two stages after the copy, and the copy
switches on every cycle, whether or not an access is made.

With this copy START rises 1.02 ns after CLK at ss, 1.62 V, -40 C on the drift bench, and the code 15 strobe of the
delay line with IBIAS 15% low comes 84.8 ps after CLK falls there (failure note "Strobe drift of the delay line").
