# Model's replica crossing early against the transistors

## Symptom
The first model bench runs put the model's replica crossing after START 7.7 to 14.6% ahead of the transistor read
path's (model.crossing_error_pct 10.55 at tt, 14.64 at ss, 10.55 at ff, 12.96 at sf, 7.66 at fs), against the 5% of the
model_crossing row. The access stayed within 2.5% at every corner, because both sides calibrated to the same code
and the access is timed by the strobe.

## Cause
The model starts the discharge at RWL's half-VDD point with the full read current of a cell whose RWL is at VDD.
The drawn row is slow: in the model bench's read path deck at tt, RWL of row 15 takes 208 ps from 10% to 90% and
128 ps from 50% to 90%, and the read stack carries only part of its current until RWL is near VDD. At tt the
replica crosses 420 ps after RWL's half-VDD point in that deck, against the 381 ps that C x VDD/2 / I gives with
the block's capacitance (68.3 fF) and effective current (161.3 uA). The keeper is not the cause: KEEP_N is above
1.6 V 33 ps before RWL reaches half VDD.

## Fix
The path deck (benches/model_path.inc) also times RWL from half VDD to 90% of VDD, and the model takes it as the
parameter rwl_edge. The read current is taken to ramp from nothing at RWL's half-VDD point to its full value at
90%, which removes the charge of half that time at full current, so the discharge counts from RWL at half VDD plus
half of rwl_edge (128 ps at tt, 179 ps at ss). With it the crossing error is 0.10% at tt, 3.08% at ss, 0.48% at ff,
1.91% at sf and 0.02% at fs (`signoff sim signoff/glert.toml model --corner C`), and the model_crossing row is met
at every corner.
