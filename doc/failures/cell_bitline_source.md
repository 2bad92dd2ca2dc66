# Idle bitline sag in the cell bench

With 1 kOhm in series with each bitline, the idle bitline of the write-trip ramp sat at 1.49 V instead of 1.62 V at tt, because it carries about 130 uA into the 0 node through the pass gate once WL is on. The trip was then measured with the other bitline well below VDD, which reads pessimistic. benches/cell.sp now drives the bitlines through 100 Ohm, and measure/cell.py rejects a trip taken while the other bitline is below 0.9 VDD.
