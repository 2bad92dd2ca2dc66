# Decoder: row select settles after the enable

CLK to RDEN is budgeted with the predecode settled, but only the deselect of the previous row is ordered against the enables. At ss (1.62 V, -40 C) in the timing testbench, the newly addressed row gate rises 0.72 to 0.77 ns after CLK, while RDEN and WREN are at half VDD 0.54 to 0.56 ns after CLK. The wordline of the new row therefore follows its row gate, not the enable, and RDEN to RWL from the decoder testbench (0.243 ns at ss, where the address settles well before RDEN) understates CLK to RWL by about 0.2 ns. The select edge goes through the slow edges of three stages: the address complement rising (PMOS 1.2 um, 126 ps), the predecoder NAND falling through its NMOS stack (165 ps) and the row NOR rising through its PMOS stack (145 ps).

The figures come from crossing times added to a copy of the timing testbench at ss, on the schematic, after the address register change in the note on the timing and decoder current. Before that change the row gate rose 0.86 to 0.91 ns after CLK. No row holds the select edge yet. Faster select needs wider address complement PMOS, predecoder NMOS and row NOR PMOS, which adds to the predecoder current that is already over its budget.
