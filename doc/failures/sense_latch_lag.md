# Sense latch too slow at ss, cold

The first glert_keeper_sense was a plain master-slave flip-flop behind an rbl input inverter, with the output buffered by two more inverters. At ss, -40 C, benches/keeper_sense.sp gave a lag of 210 ps from the rbl half-VDD crossing to the first strobe that reads 0, against 0 to 120 ps, and 0.39 ns from STROBE to q, against 0.35 ns. The input inverter took 154 ps to answer the slowly falling rbl, and a minimum master pass gate left the master node 0.5 V behind rbl.

The input inverter was removed, so rbl enters the master through a 1.68 um pass gate and the master inverter's trip sets the sense level. The slave's nmos pass gate and its feedback pmos take STROBE itself, and q is the slave inverter's output. The lag is now 8 to 111 ps over ss, ff, sf and fs at -40 and 85 C, and STROBE to q at most 0.25 ns at ss.
