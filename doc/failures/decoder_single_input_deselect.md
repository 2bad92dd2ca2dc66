# Decoder: slow deselect when one predecoder input moves

In the timing testbench at ss (1.62 V, -40 C), WREN reached half VDD 8.9 ps before the row gate of row 15 had fallen to half VDD at the edge that follows a calibration read (address 15 to 9). At the other two handovers of the bench the margin was 81 and 93 ps. From 15 to 9 only one input of each predecoder NAND falls, so a single 2.0 um PMOS pulls its output up (146 and 170 ps after the address against 103 ps when both inputs fall), and the row NOR falls 48 ps later. The previous row's wordlines moved by only 25 mV, but the order that glert_timing is built on was lost.

The predecoder PMOS were widened from 2.0 to 3.0 um. At ss the margin is now 24.6 ps, CLK to RDEN is unchanged at 0.649 ns, the previous row moves by 30 mV, and WREN to WL in the decoder testbench grew from 0.379 to 0.416 ns because the address lines carry more gate. The runs were `signoff sim signoff/glert.toml timing --corner ss` and `decoder --corner ss`, before and after, on the schematic.
