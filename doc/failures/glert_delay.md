# glert_delay failures

## Stop switch between the stage switch and the mirror

With the stop NMOS placed between the input switch and the mirror device, the slow node fell from 1.8 V to about 0.7 V within 80 ps at tt, before any current from IBIAS mattered. The two internal nodes of the stack idle at 0 V and shared charge with the slow node, so the step (141 ps) was set by parasitics and not by IBIAS. The stop switch was moved under the mirror device. The run was `signoff sim signoff/glert.toml delay --corner tt`, probed at the nodes of stage 6.

## Mirror device on the slow node

Placing the mirror device at the slow node (with the switch below it) removed the charge sharing, but the step grew along the chain from 354 ps to over 520 ps at tt. Each stage's mirror source fell by about 0.35 V when its switch turned on and kicked the shared IBIAS line through the gate-source capacitance, and the diode restores the line only over nanoseconds. The mirror device went back to the vss side of the stack.

## Transmission gate on each mirror gate

Stopping a stage by passing the bias through a transmission gate to its mirror gate failed at ss. The bias line sits at 1.03 V at ss, -40 C and 1.62 V, where neither pass device has enough gate drive, so a re-enabled stage's mirror gate settled over several nanoseconds (0.84 V 3 ns after the code change) and step 1 read 532 ps. The stop is now an NMOS under the mirror device with a PMOS holding the slow node high.

## Tap position in the group gates

Steps at group boundaries were 26 ps shorter than the others at tt. A tap that enters a NAND4 further down its NMOS stack has to charge the internal nodes above it, about 8 ps a position. The odd groups now take their taps in reverse stack order and the NAND4 stack is minimum width, which leaves about 8 ps between adjacent steps.

## Restore inverter trips low (open)

The step at ss is 1.33 times that at tt (301 ps against 226 ps) although the stage current is set by IBIAS. The restore inverter only trips once the slow node has fallen to about 0.44 V at tt and 0.18 V at ss, -40 C, because the PMOS threshold is large against the supply. The mirror device is then in triode for the last part of the ramp, and more so at ss. Widening the restore PMOS to 1.68 um added load and made both corners slower (351 ps tt, 430 ps ss). A stage that charges its slow node through a PMOS mirror and trips on an NMOS threshold should keep its mirror saturated, and is the next change to try. The runs were `signoff sim signoff/glert.toml delay --corner tt` and `--corner ss`.
