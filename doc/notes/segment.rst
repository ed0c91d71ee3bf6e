Segment design notes
====================

Design
------

The segment is two inverters, and every code bit switches a cap_cmim onto both nodes. The first inverter
(2 um nmos, 4.8 um pmos) drives the middle node and the second (4 um, 10.7 um) drives the output, which
carries the next segment, a spine splitter, three tap mux inputs and 10 fF of wire. The output cap of a
bit is twice its middle cap, matching the drive ratio of the two inverters, so each node carries half of
the delay and finishes its swing within the half period at far higher codes than a single loaded node.
The middle caps are switched to vss by nmos devices and the output caps to vdd by pmos devices, because
codes are applied while the middle node is low and the output high.

=====  ==========================  ==========================  =========
bit    middle cap (switch)         output cap (switch)         weight
=====  ==========================  ==========================  =========
c0     3.85 x 3.85 um (1 um n)     5.45 x 5.45 um (3 um p)     1 coarse
c1     5.45 x 5.45 um (2 um n)     5.45 x 10.9 um (6 um p)     2 coarse
c2     5.45 x 10.9 um (4 um n)     7.7 x 15.4 um (12 um p)     4 coarse
f0     1.32 x 1.32 um (0.3 um n)   1.86 x 1.86 um (0.33 um p)  1 fine
f1     1.86 x 1.86 um (0.3 um n)   2.64 x 2.64 um (0.65 um p)  2 fine
f2     2.64 x 2.64 um (0.44 um n)  3.72 x 3.72 um (1.3 um p)   4 fine
f3     3.85 x 3.85 um (0.88 um n)  5.46 x 5.46 um (2.6 um p)   8 fine
=====  ==========================  ==========================  =========

Each code bit has a dynamic latch (a minimum transmission gate and two inverters that drive the two
switches). The latches open on a pulse that starts when the middle node has fallen below about 0.3 V,
which a low-threshold inverter senses, and lasts two gate delays. The pulse fires only while the held
copy of upd is high. upd is passed into the segment while the middle node is high and held while it is
low, so a change of upd never cuts a pulse short. The segment holds 78 transistors and 14 capacitors.

=======  =========  ==============================================================
port     direction  function
=======  =========  ==============================================================
in       input      clock from the receiver or the previous segment
c0..c2   input      coarse code, shared by the four segments
f0..f3   input      fine code of this segment
upd      input      update strobe from div4, high for two input cycles a logic cycle
out      output     tap
=======  =========  ==============================================================

Code updates
------------

The logic changes its codes on the rising edge of clk_logic. div4 raises upd one input cycle later and
holds it for two cycles (see the div4 notes), so every segment takes the settled code on one or two of
its own edges inside that window and applies it while no edge is in flight in it. The new code takes
effect between a rising edge and the falling edge after it, so a step of the code changes that one high
pulse by the sum of the step over the segments it has passed. A coarse step changes it by at most four
coarse steps of one segment.

The hold nodes and the bottom plates of the open caps are dynamic. Through reset upd is high, so every
segment takes the reset code on each cycle, and the plates reach their running levels within a few
cycles of a running clock. The first edges after the clock starts are slow, because the plates start
from the operating point, and at the slow corner the first pulse can be lost. Every deck that holds the
segment needs .option rshunt=1e12 for the operating point at the cold corner.

Results
-------

Line bench, schematic, one run a corner. Coarse 0 to 3 and the fine sweep at coarse 2 run at 600 MHz and
coarse 4 to 7 at 400 MHz. The rise and fall difference is the largest over the four segments and over the
states whose line delay lies between 0.83 and 1.25 ns.

=====================================  ===========  ===========  ===========
figure                                 slow         typ          fast
=====================================  ===========  ===========  ===========
line, every code lowest (delay_min)    0.664 ns     0.469 ns     0.337 ns
line, every code highest (delay_max)   3.342 ns     2.184 ns     1.428 ns
coarse overlap                         218.5 ps     155.2 ps     100.7 ps
fine range in coarse steps, least      1.69         1.83         1.83
fine LSB, mean of four segments        9.35 ps      5.97 ps      3.79 ps
least fine step                        5.52 ps      3.72 ps      2.44 ps
rise and fall difference, lock codes   4.1 ps       8.6 ps       5.2 ps
lost edges                             0            0            0
code-step bad edges (code-step bench)  11           1            3
=====================================  ===========  ===========  ===========

The line bench was also run by hand at ss, -40 C, 1.14 V (cold) and at ff, 125 C, 1.14 V (hot), on an
earlier sizing with the middle switches half as wide and the fine bit 3 caps 7% smaller. It lost no edge at either, and read 0.598 and 0.416 ns with every code
lowest, 3.14 and 1.79 ns with every code highest, and coarse overlaps of 212 and 119 ps.

At typ and 500 MHz with the line at 1.03 ns (coarse 2, fine 9) the line draws 1.08 mW from its own
supply (a short run by hand with the spine as load).

Code states and frequency
-------------------------

At the slow corner and 600 MHz the line passes every edge up to coarse 4 with fine 15 (2.36 ns) once
running, and loses edges from coarse 5 with fine 15, because the four segments then take about 650 ps
each and the nodes no longer finish their swing (runs by hand with every code held and upd high; the
limit at coarse 5 was found before the middle switches were doubled). The search cannot reach those
states at 600 MHz. It starts at coarse 0 and stops at the first late coarse code, and at the slow corner
the line is late at coarse 1 with any fine code (0.95 ns and more), so fine lock and trim work at
coarse 0 or 1, whose highest state is 1.51 ns. The lowest frequency at which a coarse code can be set is the one that puts the half period
near the line delay at that code, and every state up to coarse 7 with fine 15 passes at 400 MHz. The line
bench therefore runs coarse 4 to 7 at 400 MHz. At the fast corner the search does reach coarse 4 and 5
at 600 MHz, which the bench does not run there. By hand, the line passed every edge at fast and 600 MHz
with coarse 7 and fine 15 (1.43 ns).

Design failures
---------------

Three transmission-gate muxes in series in front of a minimum trim driver gave 308 ps at typ with every
code lowest, and three-state inverter muxes were slower. Selection by muxes was dropped for capacitive
tuning.

A four-inverter path with the banks after the first and second inverters measured 213 ps at typ with
every code lowest, which leaves no room for 184 ps a segment at slow. The segment has two inverters.

The first capacitive segment loaded the middle node alone. At slow and 600 MHz a line of such segments
lost every edge from the third segment on with the codes highest, because the one node could not finish
its swing in the half period. Loading both nodes in the ratio of the drives cut the delay of each node
by half, and the line now passes up to coarse 4 with fine 15 there.

The line bench paired edges by their count from the start. At slow the first pulse after the operating
point was lost in the third segment, because the bottom plates of the open caps start at the operating
point and load the first edge as if every cap were switched in. The count was then one off for the rest
of the run. The bench now starts with two 200 MHz cycles at the lowest codes. A state order with large
steps down lost a pulse the same way, because the new code narrows one high pulse by the step, so the
states run in rising order of delay.

The first latch pulse followed the rising output edge. At that moment the middle node is still near
0.5 V, and a cap switched in then had its plate far below ground; pulling the plate to vss pushed the
middle node up and moved the next edge by up to 100 ps at slow on a coarse step. The pulse now waits for
the middle node to pass about 0.3 V. A pulse that began as upd rose was cut short and left a code half
taken, so upd is now held inside the segment while the middle node is low.

The first fine bit 3 caps left the step from 7 to 8 at 2.5 ps at typ against an LSB of 5.8 ps, because
the minimum switches of f0 and f1 add more than their share of junction load. The bit 3 caps were made
7% larger, which gave 4.3 ps for that step in segment 1 and 6.7 to 8.4 ps in the others.

With the middle switches half as wide (1 um of nmos for each 45 fF), rise and fall at lock codes differed
by up to 10.5 ps at slow, where the rise was late, and 6.8 ps at fast, where the fall was late. A pmos
ratio moves every corner alike and could not close that spread. The likely cause was the on-resistance
of the narrow switches, highest at slow, which hid the middle caps more on one edge than the other. Doubling the middle switches brought the spread to
about 5 ps, and the second pmos was trimmed from 10.8 to 10.7 um to centre it.

Not met
-------

- Rise and fall differ by up to 4.1 ps at slow, 8.6 ps at typ and 5.2 ps at fast at lock codes, against
  1 ps. At typ segments 2 to 4 stay within 2.3 ps and segment 1, driven by the bench's stand-in for the
  receiver, is 3.7 to 8.6 ps late on the fall. Segment 4, whose output carries no next segment, is the
  worst at slow (4.1 ps), and at fast every segment is 2.4 to 5.2 ps late on the fall. The spread between
  slow and fast is about 5 ps, so no pmos ratio alone meets it.
- The code-step bench counts 11 bad edges at slow, 1 at typ and 3 at fast. No edge is lost, added or
  cut short. At slow, seven edges leave the band between the old and the new delay by 2 to 8 ps, most of
  them falling edges in the segment after one that has just taken its code. The output caps switch in
  while the output is high, and the charge on their plates dips the output, by an estimate from the
  plate clamp level about 0.15 V for c2, just before the next segment's falling edge. Applying the output
  caps in a second pulse while the output is low would avoid it. The others, at slow and typ, are
  segments whose falling delay moved as soon as the code lines changed, before upd: the code edges
  couple through the closed latches into the dynamic hold nodes. A keeper on each hold node, or more
  capacitance on it, would hold it. At fast, 1 to 2 ps overshoots after a step down are counted.
- Line power at typ, 500 MHz and 1.03 ns is 1.08 mW, against the 0.9 mW budget, because both nodes now
  carry switched caps.
- ngspice reported 149 s of analysis time for the line bench at slow, 206 s at typ and 222 s at fast,
  against 120 CPU seconds, while the machine ran ten to thirteen simulations on eight cores. At the cold
  and hot crossings the same run took 141 and 140 s of user time for 191 s of analysis time.
