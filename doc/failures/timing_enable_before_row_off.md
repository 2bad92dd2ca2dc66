# Timing: enables rose while the previous row was still selected

With a two-stage phase delay, WREN rose 40 ps before the previous row gate had fallen in glert_decoder. In the timing testbench at tt, WL0 and WL6 rose to full VDD at edges 10 and 2, where the previous address (row 0 after an idle cycle, row 6 after a dropped read) was still decoded when WREN arrived. The address path from the clock pin to the row gate is five stages after ckp (slave gate, register output, address complement, predecoder, row NOR), and the enables had only four.

The phase delay was lengthened to six inverters, the clock buffer was split so that ckn comes from the pin in one stage, and the address complement, predecoder and row NOR in the decoder were made faster on the deselect edge. The unselected rows now move by at most 60 mV (unloaded wordlines) at tt, ss and ff. The cost is CLK to RDEN, which is 0.65 ns at ss against the 0.45 ns budget. The runs that showed it were `signoff sim signoff/glert.toml timing --corner tt` with the four-stage and six-stage delays.
