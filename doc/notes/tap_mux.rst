Tap mux design notes
====================

The first cut was an nmos pass tree behind one inverter on each tap. The pass devices left the line's falling
edge about a threshold short, at 0.6 V at typ, and the output inverter never switched cleanly. A keeper large
enough to restore the level fought the rising edge, which then took about 350 ps through the tree. The taps now
drive the foot of nmos stacks directly, and each tree output has a pmos pull-up.

With shared tap buffers, an unselected leaf on the same buffer as the selected one carried a partial path that
switched with the tap, so the start and stop buffers of some codes saw different loads (found by working
through the eight codes). With the tap device at the foot of each stack, only the path to the pull-up is ever
charged, and unselected leaves stay discharged.
Every leaf still has its own tap device, so the two stacks of a pair are identical for every code.

A 0.25 um pull-up made the line's falling edge reach start about 280 ps later than the rising edge at typ,
which delayed arming and stretched the cap. A 1.0 um pull-up against 4 um stack devices brings the two within
about 15 ps. The price is static current while the selected tap is high (mux_power_uw in the enable bench).

With minimum select inverters, an edge in one tree kicked the shared select lines through the switch overlap
capacitance and moved the other tree's edge. In code 0 the start and stop delays differed by 13 ps with the
edges 100 ps apart, against 2 ps with them 300 ps apart. Stiff select inverters and a 6 um gate capacitor on
each of the six select lines keep the difference within about 1.5 ps for every code at typ.

The enable generator clocks its arm flop from start, which left stop about 7 fF lighter. The matching gate area on
stop is placed here, because the enable generator has no devices to spare.
