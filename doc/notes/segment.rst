Segment design notes
====================

The segment is two inverters with a switched capacitor node between them. The first inverter (2 um
nmos, 4.4 um pmos) drives the node, which carries a binary cap_cmim bank for the coarse code (units of
about 45 fF, weights 1, 2 and 4) and one for the fine code (units of about 6.6 fF, weights 1 to 8),
each cap switched to vss by an nmos scaled with it. The output inverter (4 um, 9.6 um) drives the next
segment, one spine splitter, one tap mux input and the wire. Both edges cross the same node, one on the
nmos and one on the pmos, so the first inverter's pmos ratio sets the rise and fall balance. The seven
code bits are retimed by the dynamic latches of the first cut, opened by a pulse made from the
segment's own rising output edge. The segment holds 63 transistors and seven capacitors.

The first cut put three transmission-gate muxes in series in front of a minimum trim driver, and the
segment took 308 ps at typ with every code lowest. Each gate pair with its loads costs about 40 ps in
this kit, and the three form one RC ladder from the previous segment's driver. Three-state inverter
muxes made it slower (130 to 180 ps a stage with two or three devices in series), and a four-to-one
three-state mux as the trim driver took 280 ps. The best mux segment measured 260 ps at typ and 368 ps at
slow with every code lowest, so selection by muxes was dropped for capacitive coarse tuning.

Plain inverters in the mux design's two- and four-cell chains gave stage weights of 1 : 1 : 2.5 instead
of 1 : 2 : 4, because the gating gate and the stage driver dominated each chain. Long-channel chains
fixed the weights but made rising edges 30 to 45 ps slower than falling ones. An odd number of
inversions in one chain lost edges (negative delays).

At the fast corner the operating point did not converge. At -40 C the held code nodes and the open
caps have almost no leakage to set their DC level. Every deck that holds the transistor segment needs
.option rshunt=1e12.

The line bench first changed codes while edges were in flight. At the slow corner a segment at its top
codes takes more than half a period, so its latches switched while the falling edge was inside and
edges were added or dropped. Before every state the bench now leaves the line empty, moves the codes
and sends one long pulse that loads the latches. The same hazard stands in the circuit: the retiming is
only safe while a segment is shorter than half a period.

The behavioural segment first came out 2 to 5 ps late against its formula, and its error changed with
the time step. A sharp output stage driven from the ramp was crossed between time points. Its output
is now a linear function of the timing ramp, and the input threshold is sharp enough that the ramp
starts within 0.5 ps of the input crossing. With a 10 ps step the error is 0.56 ps at every corner.
The model applies a code change at once, without retiming.

A capacitive path of four inverters (coarse bank after the first, fine bank after the second, two to
restore the edge and drive the output) measured 213 ps at typ with every code lowest. In this kit an
inverter stage costs about 50 ps at typ even at a fanout of three, so four of them with the open banks
left no room for 184 ps at slow. The path now has two inverters.

With the coarse bank on the middle node and the fine bank on the output, the fine range of a segment
in the line ran from 51 ps at coarse 0 to 88 ps at coarse 7, and the coarse overlap went negative
(-26 ps) at the lowest codes. The output stage's drive depends on the slope of its input, so the fine
step followed the coarse code. Both banks now load the middle node, which keeps the fine range at a
fixed ratio of the coarse step (1.6 to 1.8 at typ over the low codes).

A sizing bench that loaded the output with an estimated splitter input gave 113 ps at typ with every
code lowest, and the same segment measured 136 ps in the line bench with the real spine, tap mux and
lanes. The splitter's pass gate adds its junctions to the input, so the estimate was about 25 fF light.
The sizing bench now loads each output with a real spine splitter, and the first inverter was raised
from 1.5 um to 2 um, which gives 123 ps at typ in the line.

Switching the bank at the middle node cannot keep its full swing at the top codes: with every code
highest the node's time constant is about half of the half period, so at 500 MHz the node starts each
edge short of the rail. The top coarse steps shrink (60 ps at coarse 0 to 35 ps at coarse 7 at typ)
and so does the fine range there. The loop only needs these codes at the fast corner, where they
are shorter.

The first capacitive line bench at the slow corner measured coarse steps of 95 ps (target 75 ps), and
from coarse 4 with fine 15 upward the line lost edges, so every later state paired the wrong edges and
printed delays of tens of nanoseconds. The bank had been sized against the light sizing bench. The
coarse caps were made 15% smaller, which gives 52 ps at typ and 83 ps at slow at coarse 0 and
keeps the lowest codes. The loss itself comes from the bench's load pulse: after eight nanoseconds
at one level the first 1 ns pulse enters a segment whose middle node needs more than that to swing,
it leaves narrower, and three segments later it is gone. The rise counts of t0 and t4 then no longer
pair. It remains at slow from coarse 5 with fine 15 upward (a segment above about 570 ps).

The line bench now loads the line with the real spine, its four lanes, the tap mux at select 0 and an
enable generator held in reset. With them it takes about 8.5 CPU minutes a corner, against about 5
with the gate-load stand-ins.

Simulated in the line bench at 500 MHz (per segment, a quarter of the line):

=====================================  ========  ========  ========
figure                                 slow      typ       fast
=====================================  ========  ========  ========
every code lowest                      176 ps    123 ps    89 ps
every code highest                     (lost)    484 ps    345 ps
coarse step, coarse 0 to 1 and 6 to 7  83, --    52, 36    33, 26
fine LSB, segment 1 at coarse 3        8.0 ps    5.6 ps    3.8 ps
least fine step                        6.0 ps    4.7 ps    2.9 ps
coarse overlap (line)                  (lost)    137 ps    115 ps
=====================================  ========  ========  ========

The line is 1.0 ns at typ near coarse 2, fine 4. At those codes the line draws 0.80 mW at typ
(0.74 mW slow, 0.87 mW fast), and rising and falling edges differ by 3 to 5 ps a segment at typ
and fast, 4.5 ps at slow for an inner segment and 16 ps for the first, which is driven by the
kit-inverter stand-in for the receiver.

Not met:

- At slow, from coarse 5 with fine 15 upward (a segment above about 570 ps), the line loses the
  first pulse after the bench's load pulse, so those states and the coarse overlap print wrong
  values. The lowest codes, 1.0 ns and 1.25 ns are reached well below that.
- The coarse step is not uniform, because the middle node does not finish its swing within the
  half period at the top codes: 52 to 36 ps at typ (target 48), 83 to 54 ps at slow (target 75) and
  33 to 26 ps at fast (target 32).
- Fine LSB at typ is 5.6 ps (target 5), 3.8 ps at fast (target 3.2).
- The first segment's edges differ by 16 ps at slow.
- Line power at coarse 3, fine 7 (1.24 ns at typ) is 0.98 mW. At lock it is within 0.9 mW.
- The line bench takes about 8.5 CPU minutes a corner (target 6).
