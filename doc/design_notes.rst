Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the fix that is now in the netlist or bench. Figures come from schematic runs.

Bias
----

Plain beta multiplier spread too far
   Its current goes as 1/(mu R^2), and the rppd temperature coefficient is only about +170 ppm/K, so the current spanned 0.68 to 1.18 of its typical value over the four corners. rhigh would be worse. A second branch now places the gate-source voltage of a wide, weakly inverted NMOS across rppd. That current falls with temperature, and the two are summed at a ratio of about 0.6 to 1, which holds the outputs within -9 % to +11 %.

A flat temperature curve that was not real
   The first sizing looked flat over temperature only because the mirror NMOS was in triode. The loop was resized for about 0.35 V of overdrive with vp well above vn, and device regions are now checked before a flat point is trusted.

RDY ahead of the output current
   The ready detector sensed the loop current, which settles before the second branch has charged its drive node, so RDY rose about 130 ns before there was any output current. The detector now compares a copy of the output current with a copy of the loop current, is precharged while EN is low, and RDY also waits for the start-up kick to end.

Local loop of the second branch
   Its drive node and resistor node gave two poles about 50 MHz apart and 48 degrees of margin at ff_cold. A 4u/4u NMOS gate capacitor on the drive node makes a dominant pole and 76 to 78 degrees of margin, at the cost of about 100 ns of start-up.

Zero-current state
   Without the kick the loop stayed off through a slow ramp. The kick path is gated by EN, so it never fights the power-down clamps.

Benches
-------

Operating point of the whole chip
   The map bench first started from a DC operating point with the supplies up. ngspice could not find it (gmin and source stepping both failed, then the transient operating point), because the flip-flops and latches have no unique state. The supplies now ramp from zero in 0.5 us, so the first operating point is the unpowered one, and EN rises after the ramp.

A parameter named ln
   A .param called ln shadows the built-in function and breaks the PSP model cards with "Undefined parameter [l]". Bench parameters avoid the names of ngspice functions.
