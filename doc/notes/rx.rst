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
