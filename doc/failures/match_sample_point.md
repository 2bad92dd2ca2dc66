# Match bench on the extracted columns at ss

## Symptoms
The first CI run with the columns extracted (`signoff run signoff/glert.toml`, ss, 1.62 V, -40 C, 30 mismatch
samples) gave replica_bracket 1 in 6 of the 60 searches and a replica_skew sigma of 656.6 ps. In those searches a
column never read 0, even with its strobe 2.2 ns after RWL. At fs the same run gave 32.5 ps and no bracket error.

## Cause
The bench read Q 600 ps after the strobe source started. In the failing samples the latch had decided correctly: a
rerun of sample 2 with its inner nets saved shows the master holding 0 and master_n high by the time STROBE is up,
but the slave node rising through its 0.42 um pass gates and the clock inverters' extracted wiring (9.9 fF on the
inverted clock) so slowly that Q crossed VDD/2 about 470 ps after STROBE and was still at 0.95 V at the sample. A 0
decided in time was counted as a 1, so the search moved to later strobes, met the same slow output, and ended at the
bracket's end.

## Fix
The bench now reads Q 1.2 ns after the strobe source starts. Rerun by hand with that sample point, samples 2, 7 and
19 at ss give skews of 20.0, 65.0 and -5.1 ps with no bracket error, and the decision times fall from 730 to 870 ps
to 590 to 655 ps after RWL, because the early sample had added the slow output to every search.

The slow output itself stands: STROBE to DOUT reaches about 0.47 ns at ss, -40 C in sample 2 on the extracted
column, against the 0.35 ns that the plan's access budget gives the sense latch. Access at ss on the extracted
columns is 2.47 and 2.65 ns against 5.0 ns, so no row is missed, and the budget is listed as open. Wider slave pass
gates and a shorter inverted clock line in the drawn latch would bring it back.
