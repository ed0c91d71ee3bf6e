rx design notes
===============

The first termination was drawn as rppd 2 um by 1 um, and the pin swing in the bench implied about 160 ohm,
because the model adds a head resistance of 35 ohm um over the width at each end. It was resized to 8 um by
2.8 um, which also keeps the current density low at 800 mVppd.

The first receiver was a Bazes pair followed by an inverter, a weak cross-coupled pair and the drivers. Its
ck0 duty error was 10 ps at typ and up to 45 ps over the input range at slow, because the single-ended stages
pass on the difference of their rising and falling delays. Making the cross-coupled pair as strong as the stage
that drives it, adding a second pair across ck0 and ck0b and a dummy gate load on ck0b brought it to about
2 ps at the three corners.

The Bazes pair stopped amplifying at ss, -40 C and 1.14 V with a 0.7 V common mode and 200 mVppd (both
outputs settled near mid-rail and ck0 stopped). The threshold voltage is about 0.52 V there, so the stacked
nmos and pmos pairs and their two tails need more than the supply. The receiver was changed to two inverters,
each AC coupled through cap_cmim and biased at its trip point by a replica inverter through rppd. The common
mode then no longer matters, and the cross-coupled pairs still average the two legs.

The AC-coupled receiver first showed a duty error of 150 ps at 11 ns, because the bench legs started at their
low level and the coupling capacitors were still charging with a time constant of 7.5 ns. The bias resistor was
cut to 15 kohm (about 2 ns) and the bench legs start at the common mode. A deck that starts the clock from one
level must allow about 10 ns before it measures anything that depends on the ck0 duty.

Still open: the duty error is -3.3 ps at ss, -40 C, 1.14 V and +3.7 ps at ff, 125 C, 1.14 V, where the
ck0/ck0b skew is also 4.8 ps. At 200 mVppd the duty error reaches 8 ps at slow and over 30 ps at ss, -40 C,
where the input inverters are slow. The dummy on ck0b is
sized for the estimated loads (15 fF of gates and 10 fF of wire on ck0, 5 fF and 5 fF on ck0b) and must be
revised once the real loads are known, because 1 um of extra driver pmos moves the duty by about 6 ps.

Mismatch is not under control. In eight samples at typ with the nominal input the duty error of ck0 ranged
from 2.5 to 27.8 ps and the ck0/ck0b skew from 2.0 to 4.8 ps, because the trip points of the two input
inverters differ from the shared replica by some millivolts and the input slope is only about 4 mV/ps a leg.
Input inverters of 4 um by 0.5 um cut the spread to 2.2 to 15.4 ps but moved the nominal error to -10 ps, and
0.16 um lengths throughout did not help. A duty-cycle correction loop or a trim of the two bias points is
needed before the lane-end duty row can be met under mismatch.

Differential front ends
-----------------------

Several differential front ends were simulated by hand at typ against 40 fF on each output, with ten mismatch
samples at 400 mVppd. None is in the netlist yet, and the receiver above is still the one in use.

An nmos pair (32 um by 0.5 um) with rppd loads and a replica-set common mode, followed by two current-mirror
stages and the cross-coupled output stages, spread the ck0 duty error from -4.5 to 15.0 ps, with 12 ps of
systematic error and 460 ps of delay. The mirror stages rise slowly and fall fast, and the small inverters
after them see slopes of about 3 mV/ps, so their trip-point mismatch still dominates.

The same pair DC coupled into the existing AC-coupled inverter pair spread it from -11.3 to -0.3 ps at
0.93 mW. The pair's own offset (about 2.5 mV, so 12 mV at its output) reaches the inverters through a
first stage whose time constant is near 100 ps, so the error is roughly the input offset times that time
constant over the linear input range, about 2.5 ps rms. The limit asks for 0.6 ps rms at 200 mVppd, which
with 50 ps edges needs below 0.6 mV of input offset and a front end much faster than its input edge. An open
receiver of that size does not fit the 0.8 mW budget.

A correction loop that compares the average of ck0 with half the supply and steers the pair's gate bias
through an nmos pair with rppd loads was also tried. Its operating point settles with the outputs balanced,
but its loop gain is about 8 and its time constant about 15 ns, so the duty error was still moving by
several picoseconds after 40 ns, and with the second AC coupling left in place the loop was open at DC
and ran to the rails under mismatch. A duty loop with an integrator and a defined start state is the
remaining cure. Its time constant then sets how long every deck that starts the clock must run before it
measures the ck0 duty.
