Segment design notes
====================

Design
------

The segment is two inverters. The first (2.55 um nmos, 5.9 um pmos) drives the middle node, which carries
the whole bank of switched cap_cmim, and the second (5 um, 13.3 um) is the output stage. The output stage
drives the next segment, a spine splitter, three tap mux leaves and 10 fF of wire, and no code touches its
node, so the load on every tap is the same at every code. Each cap is switched to vss by an nmos scaled
with it, and the codes are applied while the middle node is low, which is the rail that the switches hold.

=====  ======================  ===========  =========
bit    cap                     switch       weight
=====  ======================  ===========  =========
c0     6.53 x 6.53 um          2.88 um      1 coarse
c1     9.25 x 9.25 um          5.76 um      2 coarse
c2     9.25 x 18.5 um          11.5 um      4 coarse
f0     2.23 x 2.23 um          0.86 um      1 fine
f1     3.15 x 3.15 um          0.86 um      2 fine
f2     4.48 x 4.48 um          1.27 um      4 fine
f3     6.53 x 6.53 um          2.53 um      8 fine
=====  ======================  ===========  =========

The f3 cap is 7% larger than twice the f2 cap, because the small f0 and f1 switches add more than their
share of junction load.

Each code bit has a latch: a minimum transmission gate, an inverter, a second inverter that drives the
switch gate, and a weak keeper (1 um long) from the first inverter back to the held node. The latches
open on a pulse that starts when the middle node has fallen below about 0.3 V, which a low-threshold
inverter senses, and lasts about 300 ps at typ, set by a 0.7 um long inverter. The pulse fires only while the held copy of upd is high. upd
is passed into the segment while the middle node is high and held, with its own keeper, while it is low,
so a change of upd never cuts a pulse short. The segment holds 87 transistors and 7 capacitors, and its
input presents 16.4 fF (typ, 100 ps edges, coarse 2 and fine 8).

=======  =========  ==============================================================
port     direction  function
=======  =========  ==============================================================
in       input      clock from the receiver or the previous segment
c0..c2   input      coarse code, shared by the four segments
f0..f3   input      fine code of this segment
upd      input      update strobe from div4, high for two input cycles a logic cycle
out      output     tap
=======  =========  ==============================================================

The line places a dummy first stage (the segment's input inverter with 20 fF on its output) on t4, so
segment 4 carries the same load as the others.

Input edge
----------

The output stage follows the slope of the middle node, so the edge on a tap still slows as the codes of
its segment rise, and the delay of the next segment follows that slope. With equal codes, segments 2 to 4
see equal edges and agree within 3.1 ps at every corner. Segment 1 is driven by the receiver's ck0 buffer.
In the line and code-step benches it is driven by a stand-in for a segment at coarse 2 and fine 8: the
segment's first stage, one cap_cmim of 12.6 x 12.6 um, and its output stage. The cap was chosen so that
the stand-in's edge matches a segment's, 127 ps from 10% to 90% at typ into the line, spine and mux,
against 122 to 129 ps on t1 to t4. ck0 should match that edge. Segment 1 then agrees with the others
near coarse 2 and fine 8, is slower by up to 22 ps (slow) at the lowest codes, where the other segments
give sharper edges, and faster by up to 29 ps (slow) at the highest codes. In lock every segment has the
same coarse code and fine codes within the trim range, so the offset of segment 1 is a few fine steps at
most, which trim takes up.

Code updates
------------

The logic changes its codes on the rising edge of clk_logic. div4 raises upd one input cycle later and
holds it for two cycles (see the div4 notes), so every segment takes the settled code on one or two of
its own edges inside that window and applies it while no edge is in flight in it. The new code takes
effect between a rising edge and the falling edge after it, so a step of the code changes that one high
pulse by the sum of the step over the segments it has passed. At slow and 600 MHz a new code can still land
as the middle node begins to rise (see The first switch-on at slow).

Through reset upd is high, so every segment takes the reset code on each cycle. The plates of the open
caps float and reach their running levels within a few cycles of a running clock, so the first edges after
the clock starts are slow. Every deck that holds the segment needs .option rshunt=1e12 for the operating
point at the cold corner.

Results
-------

Line bench, schematic, one `signoff sim` run a corner on the tree of commit dadded3 with the faster latch
(build/sim-segment5-19 at slow, build/sim-segment5-20 at typ and build/sim-segment5-21 at fast). Coarse 0 to 2
with the fine sweep at coarse 2 run at 600 MHz, coarse 3 and 4 at 400 MHz and coarse 5 to 7 at 200 MHz. Where
the period changes, the next coarse code is run once more at the old period, and the fine range and overlap
of that step are taken against it, so that both ends of a step are timed at one frequency. The segment spread
is the largest difference between the four segment delays of one state, over every state and over the states
whose line delay lies between 0.83 and 1.25 ns. The rise and fall difference is the largest over the four
segments and over those same states.

=========================================  ===========  ===========  ===========
figure                                     slow         typ          fast
=========================================  ===========  ===========  ===========
line, every code lowest (delay_min)        0.651 ns     0.457 ns     0.331 ns
line, every code highest (delay_max)       3.287 ns     2.076 ns     1.371 ns
coarse overlap                             177.7 ps     142.2 ps     91.5 ps
fine range in coarse steps, least          1.65         1.78         1.79
fine LSB, mean of four segments            7.65 ps      5.57 ps      3.65 ps
least fine step                            5.56 ps      4.18 ps      2.85 ps
segment spread, every state                29.8 ps      19.0 ps      12.3 ps
segment spread, lock states                14.9 ps      5.2 ps       9.2 ps
spread of segments 2 to 4, every state     3.6 ps       1.7 ps       1.4 ps
rise and fall difference, lock states      3.5 ps       5.2 ps       7.6 ps
lost edges                                 0            0            0
code-step bad edges (code-step bench)      1            0            0
CPU minutes, line bench                    2.83         3.30         3.75
CPU minutes, code-step bench               0.70         0.74         0.92
=========================================  ===========  ===========  ===========

The spread of segments 2 to 4 is taken from the segment delays in the run logs. The code-step runs are
build/sim-segment5-12, build/sim-segment5-14 and build/sim-segment5-13. The CPU minutes are the user time of
each `signoff sim` run while the machine carried a load of 12 to 24 on eight cores (the ngspice analysis time
of the line bench was 324, 371 and 356 s). The verification run of a699da4 read 4.6 to 5.7 minutes for the old
line bench and 0.9 to 1.6 for the old code-step bench from ngspice's elapsed time under a like load.

At ss, -40 C, 1.14 V (runs/crossings.toml, build/sim-segment5-27, 2.9 CPU minutes) the line bench gives
delay_min 0.614 ns, delay_max 3.206 ns, a coarse overlap of 204.3 ps, a least fine step of 6.21 ps and no
lost edge.

The line tuning plot of the datasheet (doc/plots/line_tuning.png) is drawn by the line_tuning function of
scripts/plots.py from the typ run above, build/sim-segment5-20 (schematic).

At typ, 500 MHz, coarse 2 and fine 9 (line 1.07 ns) the edges on t1 to t4 rise and fall from 10% to 90%
in 122 to 129 ps, the stand-in's edge on t0 in 127 ps, and the line draws 0.99 mW from its own supply (short
run by hand with the spine, the mux leaves and the stand-in as in the line bench).

Code states and frequency
-------------------------

A single loaded node settles in about three times its delay. At 600 MHz a segment of more than about
450 ps at slow no longer brings its middle node to the rails within the half period, each segment then
shortens the high pulse further, and at slow with coarse 3 and fine 15 the pulse was lost after the third
segment (build/sim-line2-6). At 400 MHz the pulse shrinks the same way from about 650 ps a segment, at
coarse 6 and 7 at slow, where it spread the segments by 73 ps and closed the coarse overlap
(build/sim-line2-8).
The search never selects those states. It starts at coarse 0 and stops at the first late coarse code, so
at slow it goes no further than coarse 1 at 600 MHz and coarse 2 at 400 MHz, and at typ no further than
coarse 2 and 5. Only at fast does it reach coarse 5 at 600 MHz and coarse 7 at 400 MHz, and there a
segment takes at most 0.35 ns and its middle node settles within either half period. The line bench
runs every coarse code at a frequency at which its middle node settles at slow, which is 600 MHz up to
coarse 2, 400 MHz for coarse 3 and 4 and 200 MHz above. Short runs by hand, with every code held and
upd high, passed every edge at fast and 600 MHz with coarse 5 and with coarse 7, both at fine 15 (line
1.15 and 1.35 ns), and at typ and 400 MHz with coarse 5 and fine 15 (1.72 ns).

A segment takes upd as its middle node settles low after a rising edge, so a state of the line bench
must hold upd low at that moment for the edge that times the state before, in every segment, and high for
the rising edge ahead of the one that times the state. At 600 and 400 MHz a state lasts three cycles, upd
is high from half a cycle to two and a half cycles in, and the third rising edge and the fall after it are
timed. States of the fine sweep are timed on their rise alone and last two cycles (upd from 0.3 to 1.7
cycles), and their timed rise is the first rise of the next state, which every segment passes before it
takes the next code. At 200 MHz the whole line (3.3 ns at slow with coarse 7 and fine 15) fits in one cycle,
so the states of coarse 5 to 7 last two cycles as well, with upd from 0.84 to 1.8 cycles, and are timed on
the first rise and fall of the next state. A window that closed at 1.45 cycles left segments 3 and 4 on
old codes at slow from coarse 5 on (build/sim-segment5-5, segment spread 264 ps), because segment 4's
middle node settles low about 3.2 ns after a rising edge there. Codes change 0.45 ns into a state. With the
faster latch (see The first switch-on at slow) a capture pulse of the rising edge a cycle earlier was still
open 0.1 ns into a state at slow, so segment 2 took each fine code of the sweep one state early from fine 1
to 6 (build/sim-segment5-15, least fine step 2.52 ps).

The code-step bench steps fine 7 to 8 and coarse 0 to 1 and back at 600 MHz, codes that the search
reaches at every corner.

Bench cost
----------

The line bench simulates 196.7 ns in 79 clock cycles. The states of coarse 5 to 7 took three cycles each
and the run two tail cycles of 5 ns before (230.2 ns), and the three mux gates on each tap are now one device
of their total width. The bench cannot lose the spine, because the model bench copies the line bench's tap
loads for its line fit. ngspice's options were compared on one deck at typ (hand runs with acct in
build/segment5, codes changing 0.1 ns into a state, the segment before the faster latch, the machine under a
load of 12 to 24):

================================  ==========  ===========  =========  =============  ==============
options                           iterations  time points  delay_min  least fine     segment spread
                                                                      step
================================  ==========  ===========  =========  =============  ==============
signoff's, maximum step 40 ps     39,516      10,050       0.4564 ns  3.97 ps        19.2 ps
maximum step 100 ps               40,166      9,889        0.4570 ns  4.34 ps        22.6 ps
trtol 14                          28,621      6,893        0.4641 ns  4.37 ps        18.8 ps
reltol 2e-3, maximum step 100 ps  26,886      6,054        0.4932 ns  2.30 ps        28.4 ps
================================  ==========  ===========  =========  =============  ==============

The looser tolerances move the shortest line by 8 and 37 ps, so the deck keeps signoff's options and a
maximum step of 40 ps. The verification run of a699da4 gave delay_min 0.456 ns and the least fine step
4.05 ps at typ with the old deck.

Measured as user plus system time of whole `signoff sim` runs (``signoff sim signoff/ottaro.toml line
--corner CORNER --out build/cpu_base/line-CORNER`` under `/usr/bin/time -v`, schematic, on a machine at a load
of 4 to 7), the line bench takes 2.13 CPU minutes at typ (commit 8c810c9), 1.47 at slow (82a5074) and 2.19 at
fast (a30beea), within the 2.5 minutes planned for it, and gives the figures of the Results table. The
code-step bench took 0.43 CPU minutes at typ
(``signoff sim signoff/ottaro.toml code_step --corner typ --out build/cpu_base/code_step-typ``, commit
f5189ce, no bad edge). The verification run's 3.9 to 6.2 minutes for the line bench were ngspice's elapsed
time on a loaded machine.

A hand run of the typ deck with acct (build/cpu_hand/line) made 39,303 transient iterations over 8064
accepted and 1892 rejected time points. Each 600 MHz cycle holds about 82 of them, each 400 MHz cycle about
100 and each 200 MHz cycle about 165, because the slow segments of coarse 5 to 7 move through most of the
cycle and steps there stay at 25 to 40 ps. The 600 MHz states hold half the points, the 400 MHz states 19%,
the 200 MHz states with the tail 27% and the warm-up 4.5%. No state was shortened. A state of three cycles
has two untimed cycles and a state of two cycles one, and each takes its code one cycle ahead of the timed
rise. A segment holds upd as its middle node falls after a rising edge, so dropping a cycle from a state that
times a fall needs upd low as segment 4's middle node falls for the timed rise of the state before and high
as segment 1's falls for the next rise. At slow the line at coarse 2 and fine 15 takes 1.76 ns
(build/cpu_base/line-slow), so segment 4's middle node falls about 1.6 ns after t0 rises and segment 1's
about 1.9 ns after it, one period later. Over the three corners this leaves about 0.2 ns for upd at
600 MHz and about 0.5 ns at 400 MHz. Shortening the 400 MHz states alone would save about 6% of the bench,
so it was not tried. The 200 MHz states need their period at slow (3.3 ns of line at coarse 7).

The KLU solver was tried on the typ deck beside an unchanged copy under the same load (build/cpu_hand/line_ab):
141.6 against 143.3 CPU seconds, with the same row figures and no line delay more than 0.44 ps apart, so
the deck keeps the default solver.
The maximum step is the bound in the 200 MHz states only, and a larger one moved the least fine step and the
segment spread (table above). The bench was therefore left as it is.

Design failures
---------------

Three transmission-gate muxes in series in front of a minimum trim driver gave 308 ps at typ with every
code lowest, and three-state inverter muxes were slower. Selection by muxes was dropped for capacitive
tuning.

The first capacitive segment loaded the middle node alone and drove the next segment from the next
inverter, with no restoring stage. At slow and 600 MHz a line of such segments lost every edge from the
third segment on with the codes highest, because the one node could not finish its swing in the half
period.

The second segment split the bank between the middle node and the output, in the ratio of the drives.
Each node then carried half of the delay, but the tap edge followed the segment's own codes, and each
segment's delay followed the edge it was given. In build/sim-line-23 at typ segment 1, fed by a sharp
edge, was 20 to 25% shorter than segments 2 to 4 at every code (228 against 277 ps at fine 9), so trim
needed about 11 fine codes against its range of -8 to 7. Output caps switched in while the output was
still rising also dipped the tap through their floating plates (11 bad code-step edges at slow). The bank
was moved off the output.

Four inverters with a bank on each of the first two nodes and a restoring pair behind them measured
155 ps at typ with no bank at all (quick runs by hand), far over the 184 ps a segment allowed at slow. The
bank went back onto a single middle node, followed by one output stage, which meets the lowest-code limit
with 18 ps a segment to spare at slow. The price is the edge dependence described under Input edge, and
the short swing of the middle node at the highest codes at 600 MHz.

The line bench paired edges by their count from the start. At slow the first pulse after the operating
point was lost in the third segment, because the plates of the open caps start at the operating point. The
bench now starts with two 200 MHz cycles at the lowest codes, and its states run in rising order of delay,
because a large step down narrows one high pulse by the step.

The first latch pulse followed the rising output edge, while the middle node was still near 0.5 V, and a
cap switched in then pushed the middle node up and moved the next edge by up to 100 ps at slow. The pulse
now waits for the middle node to pass about 0.3 V. A pulse that began as upd rose was cut short and left a
code half taken, so upd is held inside the segment while the middle node is low.

The dynamic hold nodes let the code lines couple in through the closed latches, and a segment's delay
moved as soon as its code lines changed, before upd. Every held node now has a keeper. With 1 um keepers
and the old pulse of about 150 ps, the pulse rose to only 0.8 V and the keepers won against the latch
switches, so at fine 7 to 8 segment 3 kept f3 off while f0 to f2 drifted off, and one edge ran 40 ps short
(code-step bench, typ, build/sim-line2-14). The keepers are now 2 um long and the pulse twice as wide.

In the code-step bench reset was released just before the first code change, so the delays before that
change were timed with the divider stopped. ck0's load changes once div4 runs, and segment 1 moved by 3 ps
without a code change. Reset is now released a logic cycle earlier.

The first switch-on at slow
---------------------------

At slow and 600 MHz the capture pulse of the original latch started about 130 ps after the middle node had
passed 0.3 V, and the switch gates changed 370 ps later, when the input was already falling (code-step bench
at slow, fine 7 to 8, segment 1, hand probe of build/sim-segment5-4). A new code therefore landed on the
middle node's rise. A cap that has been open since the operating point sits 0.3 V below vss while the middle
node is low, and its switch then pulls the plate up and lifts the middle node, so the next fall came 7 to
15 ps early. The code-step bench counted 1 such edge with the spine on the taps (build/sim-segment5-2) and 3,
in segments 1, 3 and 4, with the splitter input stand-in of this session (build/sim-segment5-4). Four cures
were simulated with the code-step bench at slow (hand runs in build/segment5):

- A clear device on each plate, an eighth of its switch, driven from the capture pulse. The pulse lasts about
  750 ps at slow and runs into the middle node's rise, so every fall while upd was high took about 90 ps
  more, and the bench counted 46 bad edges.
- Clear devices a quarter of the switch, driven by a nand of settled and the input and an inverter. They
  turned off two gate delays after the input fell, every fall took 70 ps more, and the bench counted 3.
- A series pair on each plate, one device on the input and one on settled. The bench counted none at slow,
  but 1 and 2 at typ (transition edges 0.1 to 0.4 ps outside the band, with either order of the pair), and
  the line bench at slow lost fine monotonicity (segment 2 at fine 1 came out 10 ps long, least step -2.75 ps,
  build/sim-segment5-6). Settled falls slowly after a rise, so it was still high when the next rise came and
  the clear loaded the falling middle node. With a low-threshold detector of its own in place of settled
  the pair still held the plates while the input fell, every fall took about 10 ps more at typ, and the
  bench counted 5 at typ (build/sim-segment5-10).
- A faster latch with no new device: keepers 1 um long in place of 2 um, which halves the gate load on the
  first latch inverter, the pulse pull-up pmos 2.4 um in place of 1.6 um, and the drivers of the f2 and f3
  switches twice as wide. The bench counts 1 at slow (segment 3, fall 16 ps early), none at typ and none at
  fast (build/sim-segment5-12, -14 and -13). Wider first latch inverters and pulse inverter on top of that
  gave 5 at slow (hand run), because the held node then takes longer to charge, and a pulse pull-up of
  3.2 um gave 1 at slow and 1 at typ (hand runs).

The faster latch is kept. A clear that holds the plates only for a short time after the middle node has
settled, ending before the input falls at every corner, would need a one-shot of its own and about 20 more
devices a segment, and was not built.

Rise and fall
-------------

The rise of a segment is the fall of the middle node plus the rise of the output, and its fall is the rise
of the middle node plus the fall of the output, so the rise less the fall is the skew of the first stage
(middle fall less middle rise) plus the skew of the output stage (output rise less output fall). The table
gives both at codes near a 250 ps segment, 500 MHz, from hand runs of three segments in series fed by the
line bench's stand-in, each tap loaded by a spine restore inverter, three mux gates and 10 fF, codes held
and upd high (schematic, middle segment).

=======================  =====  =========  ===============  ===============  ==============
corner                   code   segment    first stage      output stage     rise less fall
=======================  =====  =========  ===============  ===============  ==============
tt, 1.2 V, 27 C          2, 5   242 ps     +8.8 ps          -11.2 ps         -2.4 ps
ss, 1.14 V, 125 C, wcs   0, 8   243 ps     +13.0 ps         -9.4 ps          +3.7 ps
ff, 1.26 V, -40 C, bcs   4, 11  247 ps     +19.2 ps         -13.9 ps         +5.3 ps
ss, 1.14 V, -40 C, wcs   0, 8   232 ps     +10.5 ps         -11.1 ps         -0.6 ps
ff, 1.14 V, 125 C, bcs   2, 8   229 ps     +25.9 ps         -15.4 ps         +10.5 ps
ff, 1.26 V, -40 C, wcs   3, 8   233 ps     +18.3 ps         -13.7 ps         +4.6 ps
ss, 1.14 V, 125 C, bcs   0, 12  261 ps     +12.6 ps         -9.6 ps          +3.0 ps
=======================  =====  =========  ===============  ===============  ==============

The first stage drives the bank with a slew-limited edge, so its skew follows the ratio of the nmos to the
pmos saturation current, which moves by about 7% of the stage delay from typ to fast and by more at ff,
125 C, 1.14 V. The output stage is driven by that slow edge and moves by a third of it at most. With every
cap switched in, the rise less the fall is -25 ps at typ and +45 ps at ff, 125 C, 1.14 V, and with every cap
off -2.8 and -0.8 ps, which places the error in the loaded node and not in the plates of the open caps.

Neither width moves the corners apart. One um of first-stage pmos moves the difference by 30 ps at typ and
25 ps at fast, and one um of output pmos by -4.4 and -3.5 ps. A first-stage pmos of 0.2 um length (9.1 um
wide) brought the typ and fast figures within 3.4 ps of each other but took slow 17 ps away from them. A
split bank, half on the middle node with nmos switches to vss and half on the output with pmos switches to
vdd, both stages 2.55 and 5.9 um and a 54 fF cap_cmim on the middle node for the tap load, gave +3.6 ps at
typ, +1.3 ps at fast and +8.8 ps at slow with every code lowest, with a shortest segment of 183 ps at typ and
297 ps at slow, far over the 184 ps that trim room allows at slow. It was not pursued. The segment is
unchanged, and the spine is set to share the duty error between the corners (see the spine notes).

Under mismatch the same stage spreads the figure much further. In ten spine bench samples at typ single
segments reached -16.3, -14.5 and -12.1 ps (build/sim-segment3-9), which puts the lane-end duty of four of nine
samples over 0.75%. The first and output stages use 0.13 um devices, whose length spread the kit keeps at
2 nm whatever the width. Longer and larger devices in both stages would cut that part, at a cost in delay
that the trim room at slow must absorb.

In the spine bench the segments at lock codes give -2.4 to -3.0 ps at typ, +3.4 to +5.5 ps at slow and
+4.1 to +5.0 ps at fast (hand runs of the bench deck, schematic).

Code capture under mismatch
---------------------------

In 6 of 10 mismatch samples of the verification run's spine bench the line delay did not follow the code
search. Samples 2 and 3 were run again at typ (build/sim-segment3-1) and sample 2 was traced by hand: ck0
starts high at the operating point in that draw, the first capture pulses came at the second rising ck0
edge, and segment 4's pulse came after the bench's upd strobe had ended at 3.5 ns. Segment 4 kept the all-off
state of its operating point, so the bench saw a line that was too short at every trial. Every segment
captured whenever its pulse met upd. In the product upd is high through reset and for two input cycles of
every logic cycle, so the fault was in the bench's strobe. With upd from div4, the latches starting on the
bench's codes and the timed cycle moved to the third input edge, sample 2 locks at coarse 2 and fine 7 with
the line end 6 ps from its ck0b edge (build/sim-segment3-4).

Not met
-------

- Rise and fall differ by -2.4 ps at typ, +3.7 ps at slow and +5.3 ps at fast at lock codes, and by
  +10.5 ps at ff, 125 C, 1.14 V (see Rise and fall), against 1 ps. The cure needs two stages with equal
  slew-limited loads at a drive that still meets the trim room at slow.
- Under mismatch single segments reach -16 ps of rise against fall (spine bench, ten samples at typ), and the
  lane-end duty misses 0.75% in four of nine samples (duty_mismatch).
- With the receiver's ck0 edge (spine bench at lock codes, 500 MHz) segment 1 rises 4.5 ps slower than
  segments 2 and 3 at slow, 3.0 ps faster at typ and 9.0 ps faster at fast, because its input edge comes
  from the receiver's ck0 driver and not from a segment. ck0 should be driven with a tap's edge (122 to
  129 ps from 10 to 90% at typ). In the
  line bench, whose stand-in is a segment at coarse 2 and fine 8, segment 1 is off by up to 15 ps in the lock
  states at slow. Segments 2 to 4 stay within 3.1 ps.
- The code-step bench counts 1 bad edge at slow (segment 3, fall 16 ps early at fine 7 to 8), none at typ and
  none at fast with the faster latch (build/sim-segment5-12, -14 and -13), and none at ss, -40 C, 1.14 V
  (runs/crossings.toml, build/sim-segment5-26). No edge is lost, added or cut short,
  and every segment takes each step once and in time. At slow a new code can still land as the middle node
  begins to rise, and a cap that has been open since the operating point then lifts the middle node (see The
  first switch-on at slow). A reset code that turns every cap on once, which upd takes through reset, would
  set those plates from the logic.
- The line draws 0.99 mW at typ and 500 MHz, against the 0.9 mW budget.
