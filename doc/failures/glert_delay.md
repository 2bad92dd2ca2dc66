# glert_delay failures

## Stop switch between the stage switch and the mirror

With the stop NMOS placed between the input switch and the mirror device, the slow node fell from 1.8 V to about 0.7 V within 80 ps at tt, before any current from IBIAS mattered. The two internal nodes of the stack idle at 0 V and shared charge with the slow node, so the step (141 ps) was set by parasitics and not by IBIAS. The stop switch was moved under the mirror device. The run was `signoff sim signoff/glert.toml delay --corner tt`, probed at the nodes of stage 6.

## Mirror device on the slow node

Placing the mirror device at the slow node (with the switch below it) removed the charge sharing, but the step grew along the chain from 354 ps to over 520 ps at tt. Each stage's mirror source fell by about 0.35 V when its switch turned on and kicked the shared IBIAS line through the gate-source capacitance, and the diode restores the line only over nanoseconds. The mirror device went back to the vss side of the stack.

## Transmission gate on each mirror gate

Stopping a stage by passing the bias through a transmission gate to its mirror gate failed at ss. The bias line sits at 1.03 V at ss, -40 C and 1.62 V, where neither pass device has enough gate drive, so a re-enabled stage's mirror gate settled over several nanoseconds (0.84 V 3 ns after the code change) and step 1 read 532 ps. The stop is now an NMOS under the mirror device with a PMOS holding the slow node high.

## Tap position in the group gates

Steps at group boundaries were 26 ps shorter than the others at tt. A tap that enters a NAND4 further down its NMOS stack has to charge the internal nodes above it, about 8 ps a position. The odd groups now take their taps in reverse stack order and the NAND4 stack is minimum width, which leaves about 8 ps between adjacent steps. The NAND tree has since been replaced by one precharged select node with a three-device stack per tap (tap at the bottom), so every code has the same path to STROBE.

## Restore inverter trips low

The step at ss was 1.33 times that at tt (301 ps against 226 ps) although the stage current is set by IBIAS. Probing stage 5 showed that the restore output crossed half supply 60 ps to 95 ps after the slow node had passed the restore's static trip point, so at ss and -40 C the slow node was near 0.35 V when the tap rose and the mirror device was in triode. The restore (0.84/0.42 um) was too weak for the tap it drives. The fix has three parts. The restore is now 1.68/0.84 um with the same ratio, so the static trip stays near VDD/2. Its load is the next stage and one 0.84 um stack device of the tap select. The mirror device is twice the diode. In a ten-stage chain testbench at the five corners this took the ratio of the slowest to the fastest step from 1.49 to 1.22. The runs were `signoff sim signoff/glert.toml delay --corner tt` and `--corner ss`.

## Restore skewed to a strong PMOS

A 2 um restore PMOS against a minimum NMOS made the step even across the process corners (258 ps to 262 ps) but left it 12% longer at -40 C than at 85 C, and 319 ps at ss. The restore then trips near VDD - |Vtp|, so the swing of the slow node follows the PMOS threshold, which rises in the cold. The restore ratio went back to 2 to 1. This was seen in the ten-stage chain testbench, `tt` at -40 C and 85 C.

## Wide mirror device

A mirror device of 2.4/1 um (with a 2/1 um diode) halved the step to 96 ps at tt. Its drain sits at 0 V between pulses, and when the switch closes the slow node shares charge with it before any mirror current matters. The mirror stays at 1/1 um, twice the 0.5/1 um diode.

## Feedback device on the slow node

An NMOS from the slow node to vss, gated by the tap, was tried to empty the slow node once the restore trips and so end the restore crowbar current. Without a series device the stage latched during reset (the minimum preset cannot overcome it) and drew 750 uA. With a series device opened by the stage input it worked, but the extra tap load lengthened the step from 243 ps to 277 ps at tt and the switching current at code 4 rose from 36 uA to 40 uA. It was removed.

## Global preset of the slow nodes

Presetting every slow node from one buffered START line took the preset gate off each tap and made the steps within a run even (227 ps to 234 ps at tt). The first step was 45 ps long in the chain testbench while the line and tap0 rose together, and the line itself, 16 preset gates and 10 fF of wire switching every cycle, added about 4 uA at every code. The ss to tt step ratio stayed at 1.27 in the full bench. Each stage is preset from its own input again, and the select node is precharged from START directly so that a code 0 strobe does not fight the precharge.

## Step at ss with IBIAS 15% low (open)

At ss, 1.62 V and -40 C the step is 251 ps to 263 ps, 1.27 times the tt step, and 280 ps to 294 ps with IBIAS at 8.5 uA. The code 15 strobe then lands 4.56 ns after START (5.01 ns at 8.5 uA). Most of the remainder is the restore delay, which does not scale with IBIAS and is longest at ss and in the cold. Lowering the mirror current to pull ss into the window would push tt at 85 C and 11.5 uA below 170 ps. A restore whose trip is referred to the bias voltage, so that the swing shrinks where the restore is slow, is the next change to try. The runs were `signoff sim signoff/glert.toml delay --corner ss --at ibias=8.5u,11.5u`.

## Switching current (open)

The switching current at code 4 is 36 uA at tt, 29 uA at ss and 43 uA at ff, against 25 uA. The strobe load alone takes about 13 uA at 1.8 V. Each running stage adds about 3 uA, most of it crowbar current in the larger restore while its input ramps, and the select node with its wire adds about 5 uA. The run was `signoff sim signoff/glert.toml delay --corner tt`.

## Idle current at ss

At ss and -40 C the idle supply current is 14.2 uA against 10.1 uA at tt. About 3 uA flows from the precharged select node into the stacks whose top device is on (0.35 uA to 0.88 uA each), although the tap devices below them carry no drain current. It does not change with IBIAS and is not seen at ss and 85 C. The path was not traced further. The run was the ss bench deck with device currents saved at 19.5 ns.
