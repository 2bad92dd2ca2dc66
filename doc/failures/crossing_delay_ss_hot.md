# Delay line at the slow corner, hot, low supply

The crossings run (`benches/crossings.py`, delay bench at ss, 1.62 V, 85 C) found the select-node delay line of the work tree at that time (glert_delay netlist 6ab9180c) giving only 12 of the 17 strobes of the bench. The steps reached 372.9 ps and T0 was 0.832 ns, so code 12 would come about 5 ns after START, which is where the bench's START pulse ends. The measures of codes 12 to 15 failed and the run ended with an error. The same line gave all 17 strobes at ff, 1.62 V, -40 and 85 C and at tt with the wires 20% heavier (steps 242 to 265 ps), and the committed line (e03f73a) gave all 17 at ss, 1.62 V, 85 C with steps of 239 to 280 ps.

The locked ss corner is cold, so no CI run sees this case. The line was not probed further here, and no fix is made yet.
