Segment design notes
====================

The first cut put three transmission-gate muxes in series in front of a minimum trim driver, and the
segment took 308 ps at typ with every code lowest. Each gate pair with its loads costs about 40 ps in this kit,
the three form one RC ladder from the previous segment's driver, and the trim node carried the output
driver's gate. A ladder of three gates alone measured 120 to 135 ps at typ whatever their width.

Three-state inverter muxes were tried in place of the gates, so that every stage drives its own node. The
segment became slower, not faster: a stage with two or three devices in series measured 130 to 180 ps at
typ at 1.2 V. A four-to-one three-state mux as the trim driver with a two-device output stage took 280 ps.
The kept design has two gate pairs in front of the trim driver and one behind it, which measured 256 ps at
typ. The shortest segment delay is not met (see below).

Plain inverters in the two- and four-cell chains gave stage weights of 1 : 1 : 2.5 instead of 1 : 2 : 4,
because the gating gate and the stage driver dominate each chain. The chains now use long-channel inverters
(0.35 um and 0.5 um), which brings the steps to within 10% of each other at typ.

The long-channel chains made rising edges 30 to 45 ps slower than falling ones. A long pmos loses more than
a long nmos, so their pmos is now 3.3 to 4 times the nmos.

With two inverters after the gating gate of the two-cell stage the chain had an odd number of inversions,
and the line lost edges (the measured delays came out negative). The stage now has one long-channel inverter.

At the fast corner the operating point did not converge. At -40 C the held code nodes and the open trim caps
have almost no leakage to set their DC level. The benches add a 1 Tohm shunt on every node
(.option rshunt=1e12); any deck that holds the transistor segment needs the same line.

The line bench first changed codes while edges were in flight. At the slow corner a segment at its top codes
takes more than half a period, so its latches switch while the falling edge is inside, edges were added or
dropped, and the counted edges no longer paired. Before every state the bench now leaves the line empty, moves
the codes and sends one long pulse that loads the latches. The same hazard stands in the circuit: the
retiming is only safe while a segment is shorter than half a period.

The behavioural segment first came out 2 to 5 ps late against its formula, and its error changed with the
time step. A sharp output stage driven from the ramp was crossed between time points. The output is now a
linear function of the timing ramp, so its crossings fall between time points exactly, and the input
threshold is sharp enough that the ramp starts within 0.5 ps of the input crossing. With a 10 ps step the
error is 0.56 ps at every corner. The model applies a code change at once, without retiming.

At the fast corner the fine range first spanned only 1.35 to 1.46 mean coarse cells, because the trim
caps do not slow down with the gates and the cap corner is 10% low there. The trim caps were made 13% larger,
which gives 1.51 to 1.65 cells at fast, 1.7 to 1.8 at typ and 1.6 to 1.9 at slow.

Not met: with every code lowest the segment takes 260 ps at typ and 368 ps at slow (target 184 ps at slow),
so the line (1.04 ns at typ, 1.47 ns at slow) cannot reach 0.83 ns, nor the 1.0 ns of a 500 MHz lock at
typ. The coarse cell is 113 ps at typ (budget 45 ps) and the fine step 11.9 ps (target 5 ps). The first
coarse step is the largest, and against it the fast fine range is 1.38 to 1.5 cells. Over the four segments
rising and falling edges differ by 22 ps at slow and 37 ps at fast at coarse 3, fine 7. Each of these comes
from the three selection stages in series and the heavy trim node, and needs a faster selection scheme
rather than more sizing.
