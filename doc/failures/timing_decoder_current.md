# Timing and decoder blocks over their current budgets

At tt, with writes and reads alternating at 100 MHz, the timing testbench drew 77.9 uA against the 55 uA budget for the clock buffer, input registers and phase gates, and the decoder testbench drew 42.6 uA against the 30 uA budget for the decoder, wordlines and dummy rows. CLK to RDEN was 0.649 ns at ss against 0.45 ns.

## Where the current goes

Each group of devices was put on its own zero-volt supply source in a copy of the netlists, and the testbenches were run unchanged at tt (ngspice on the schematic, copies of the `signoff sim` decks in the work folder). The timing groups include the charge of the nets they drive in the decoder.

| Timing group | Before (uA) | After (uA) |
|---|---|---|
| clock buffer (ckp, ckn and their wires) | 22.5 | 23.0 |
| data registers and the D lines | 21.3 | 21.3 |
| RDEN phase gate and the RDEN line | 9.5 | 5.0 |
| WREN phase gate and the WREN line | 9.1 | 9.0 |
| phase delay | 5.3 | 4.1 |
| address registers | 2.9 | 3.2 |
| RDEN and WREN registers | 2.6 | 2.5 |
| CAL, READY and request gates | 2.3 | 2.3 |
| START phase gate | 1.9 | 1.9 |
| CAL override of the address | 0.6 | 0.7 |

| Decoder group | Before (uA) | After (uA) |
|---|---|---|
| read NAND and RWL driver | 6.8 | 7.1 |
| dummy read row | 6.9 | 2.9 |
| keeper enable (KEEP_N) | 6.2 | 6.2 |
| write NAND and WL driver | 4.9 | 4.9 |
| dummy write row | 4.9 | 2.6 |
| RWLB | 4.4 | 4.1 |
| WDONE | 4.2 | 4.2 |
| predecoders | 2.6 | 2.6 |
| row NOR gates | 1.0 | 0.8 |
| address complements | 0.7 | 0.7 |

The RWL, RWLB, WL, KEEP_N and WDONE groups are mostly the charge of the testbench loads (17 cells and 17 fF of wire a line, 34 um of keepers, 16 write driver enables), which are fixed. The data registers spend most of theirs on the D lines (17 fF and a driver gate each), which all toggle with the data. The register clock gates (eight of 0.42 um in each of the 22 registers) and the clock wires are most of the clock current.

## Attempts

1. Decoder. RWLB is now driven by an inverter from the row's own RWL instead of a NAND on RDEN and the row gate, which takes 40 um of gate off RDEN and one gate off each row NOR. The dummy rows are copies of a row at 0.42 of its driver and load. At tt the decoder went from 42.6 to 36.1 uA, and RDEN to RWL at ss from 0.269 to 0.243 ns. RWLB now falls 150 to 210 ps after RWL, which no row holds because either order leaves RBL where the keeper put it. The worst excursion of an unselected line fell from 51.5 to 2.9 mV in the timing testbench at tt, because RDEN no longer couples into every RWLB through its NAND.
2. Timing. The slave of the four address registers was widened (0.84 um transmission gate, 0.84/1.68 um master output), which took CLK to A at ss from 0.433 to 0.308 ns, so the phase delay was cut from six stages to four and the RDEN driver was sized for its lighter load. At ss CLK to RDEN went from 0.649 to 0.542 ns with the enable order margin up from 24.6 to 62.0 ps; at tt the block went from 77.9 to 73.0 uA.
3. Clock buffer at two thirds of its width (ckn inverter 2.0/4.0 um, ckp driver 2.0/5.0 um), tried on a copy at tt and not kept. The block drew 71.1 against 73.0 uA, but CLK to A grew by 25 ps and the enable order margin fell from 38.0 to 33.7 ps, which would give back part of the CLK to RDEN gain at ss.

A row gate with its PMOS halved (0.84 um) was also tried on the decoder and reverted, because the row select edge then set WREN to WL at ss (0.416 to 0.459 ns).

## What is left

After these changes, at tt the timing block draws 73.0 uA against 55 uA and the decoder 36.1 uA against 30 uA, and CLK to RDEN at ss is 0.542 ns against 0.45 ns. The runs are `signoff sim signoff/glert.toml timing --corner C` and `decoder --corner C` at the five corners, on the schematic. The clock and the data registers alone take 44 uA. Gating the data register clock with the write request would remove their clock load on read cycles, but its hold margin against DIN moving 0.2 ns after the edge has not been designed or simulated. CLK to RDEN is bounded by the deselect of the previous row. Three more phase stages cannot be removed without a faster address path, and the row select path settles later than RDEN anyway (see the note on the row select after the enable).

The decoder testbench loads each row with 0.6 um pass gates, 1.0 um read gates and 1.5 um read pull-ups, and KEEP_N with 2.0 um keepers, while glert_bitcell and glert_keeper_sense have 0.84, 0.84, 0.64 and 0.84 um. The write data lines carry a 1 um gate in the timing testbench, against 4.26 um of gate in glert_wdrv. The dummy rows now follow the bitcell, so they are slower than the testbench rows, which adds to the WDONE and KEEP_N margins there.
