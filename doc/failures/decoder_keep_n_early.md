# Decoder: KEEP_N fell before the read wordline was off

In the first cut of glert_decoder each row's read NAND drove RWLB directly and fed the RWL inverter, while the dummy read row had only the inverter on its NAND. The dummy NAND therefore rose faster than a real one at the end of a read. In the decoder testbench at tt, KEEP_N fell to 90% of VDD 354 ps before the selected RWL fell to 10%, so the keepers would have turned on against a cell still pulling RBL low. RWLB also fell 185 ps ahead of RWL.

RWLB now has its own NAND gate in every row, sized so that its single heavy stage matches the two-stage RWL path, and the dummy read row copies the RWL path exactly. With the keeper enable inverter made slow to fall, KEEP_N returns 244 ps after RWL is off and the RWLB skew is 8 ps at tt. The run that showed it was `signoff sim signoff/glert.toml decoder --corner tt` on the first netlist.
