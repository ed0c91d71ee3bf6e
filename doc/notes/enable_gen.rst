Enable generator design notes
=============================

The first enable gate was an and-or-invert on the active-low flop outputs with a three-high pmos stack. A pmos
here carries about 35 uA/um at a gate drive of 0.7 V (typ), so the stack pulled up only once its input was near
ground, and a 55 ps pulse never reached the drivers. The flop outputs now go through inverters, and the first
edge pulls enablex down through an nmos stack.

With 4/8 um output stages on the 160 fF enable load and small predrivers, pulses below about 100 ps were lost
in the driver. A fanout-of-four inverter takes about 80 ps here at typ. The drivers are tapered at a fanout
of about three.

The enb path first had a 3/6 um transmission gate. enb fell 18 ps before en rose and rose 34 ps after en fell
(dt of 300 ps, typ). A wide nmos (8 um) and a narrow pmos (3 um) balance the two edges within about 5 ps.

The cap acts through the flop clears. In the first cut en ran for half a period plus 530 ps at typ, and the
larger clear devices bring it to half a period plus about 290 ps. Gating the first driver stage with disarm
loaded disarm enough to slow it by 200 ps, so that stage was dropped.

A slow both-seen gate (1 um wide, 0.3 um long) as a reset delay made the width non-linear (27 ps for a dt of
50 ps, 171 ps for 100 ps) and did not close the gap near zero, so it was removed. The flops are never reset
by both-seen here, since en is the exclusive-or of two set flops cleared only at disarm, so there is no reset
race to cover. What remains near zero is a dead zone of the en driver. Below a dt of about 60 ps at typ and
100 ps at slow, en does not reach mid-rail, and near the edge of the dead zone sample is a runt.

rst discharges the armed node instead of acting on disarm directly, which saves three devices. The block
disarms at the next low phase of start, not at once.

The stop edge flop is ready only after arming, which takes about 460 ps from the start tap at typ (170 ps
through the mux, 180 ps in the arm flop, 100 ps to ready). A stop edge that comes earlier than that after
the start fall is missed and read as start first, with the next stop edge. At 500 MHz and typ a dt of -300 ps
reads correctly and -800 ps does not. Faster arm devices gained only 40 ps and were not kept.

In the bench, the bisection for the sign flip first set its bounds from a vector of the previous plot. After
the next transient that vector was gone, and the bounds came up empty. The bounds are now copied to strings
before each run.
