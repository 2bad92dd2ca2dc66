# Timing: enables timed by a copy of the row select

The enables rise after a copy of the slowest row select edge inside glert_timing, in place of the four-inverter phase delay. The copy is an address register whose output switches at every rising edge and is restored while CLK is low, then the decoder's gates after it, each switched on the input and edge that the decoder's slowest select takes. Four versions were not kept. The first two had the address complement as an inverter in the decoder and in the copy.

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

Version 2 (the copy at full scale with three-input phase gates) was kept first. With it, START rose 1.02 ns after
CLK at ss, 1.62 V, -40 C on the drift bench, and the code 15 strobe of the delay line with IBIAS 15% low came
84.8 ps after CLK falls (failure note "Strobe drift of the delay line"). The short testbench showed where the time
went at ss (`benches/select.sp` on signoff's ss header, with the nodes of the path saved, times after CLK at half
VDD):

| Node | Version 2 | Version 5 |
|---|---|---|
| ckp rising | 146 ps | 128 ps |
| address register output, newly addressed row | 319 ps | 258 ps |
| address complement | 436 ps | from the register, 260 ps |
| predecoder output falling | 584 ps | 381 ps |
| row gate rising (row 5 after row 10) | 760 ps | 512 ps |
| copy of the row gate rising | 810 ps | 495 ps |
| RDEN rising | 1010 ps | 659 ps |
| START rising | 998 ps | 640 ps |

5. The address registers give both rails, each from its own slave latch fed by a second master output, so the
   address complement is no longer a gate of the select path. The copy's register output rises (the slower edge,
   through the slave's NMOS on ckp) and drives both inputs of the copy predecoder, as an all-bits address change
   drives both inputs of the new row's predecoder. The copy's row gate is 2.5 times the decoder's, so that with its
   three phase gates it is as fast as a row gate with its two enable gates, and the copy's extra loads make up the
   predecoder's four row gates. The decoder's predecoder NMOS went from 1.0 to 1.5 um and the row gate PMOS from 1.68
   to 2.5 um, the registers' slaves and master outputs from 0.84 to 1.26 um, their output PMOS from 2.8 to 4.2 um,
   the ckp driver from 1.2/2.4 and 3.0/8.0 um to 2.0/4.0 and 5.0/12.0 um, and the START inverter from 0.84/2.0 to
   1.2/3.0 um. The address lines carry 8.6 fF of wire each inside the decoder, in the macro as on the benches.

Version 5 is in spice/glert_timing.sp. The timing bench (`signoff sim signoff/glert.toml timing --corner C`,
schematic) gives:

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Enable after the newly addressed row gate, worst (select_lead_ps) | 90.5 ps | 136.4 ps | 69.2 ps | 77.6 ps | 111.3 ps |
| CLK to RDEN, read of row 5 after row 10 | 0.467 ns | 0.662 ns | 0.366 ns | 0.394 ns | 0.572 ns |
| Timing block supply current | 101.5 uA | 87.4 uA | 122.2 uA | 108.8 uA | 94.5 uA |

On the drift bench START now rises 0.660 ns after CLK at ss, 1.62 V, -40 C, and the code 15 strobe with IBIAS 15%
low lands 248.8 ps before CLK falls (`signoff sim signoff/glert.toml drift --corner ss`, with the delay line's
faster code decode and stage 1's longer capacitor of this revision). The timing block draws
10.7 uA more at tt than version 2, for the four complement slaves, the wider clock driver and the larger copy.
CLK to RDEN still misses the 0.45 ns budget at ss, and the miss stays on the pending list.
