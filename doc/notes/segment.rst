Segment design notes
====================

Design
------

The segment is two inverters. The first (2.55 um nmos 0.13 um long, 6.23 um pmos 0.14 um long) drives the
middle node, which carries the whole bank of switched cap_cmim, and the second (5.18 um nmos 0.16 um long,
14.3 um pmos 0.14 um long) is the output stage. The lengths set how far the high time drifts over the corners
(see Rise and fall). The output stage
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

Line bench, schematic, one `signoff sim` run a corner on the circuits of the lane-end duty repair
(build/p2/line-slow, line-typ and line-fast; the code-step runs are build/p2/code_step-slow, -typ and -fast).
Coarse 0 to 2 with the fine sweep at coarse 2 run at 600 MHz, coarse 3 and 4 at 400 MHz and coarse 5 to 7 at
200 MHz. Where the period changes, the next coarse code is run once more at the old period, and the fine range
and overlap of that step are taken against it, so that both ends of a step are timed at one frequency. The
segment spread is the largest difference between the four segment delays of one state, over every state and
over the states whose line delay lies between 0.83 and 1.25 ns. The rise and fall difference is the largest
over the four segments and over those same states.

=========================================  ===========  ===========  ===========
figure                                     slow         typ          fast
=========================================  ===========  ===========  ===========
line, every code lowest (delay_min)        0.695 ns     0.491 ns     0.361 ns
line, every code highest (delay_max)       3.369 ns     2.143 ns     1.427 ns
coarse overlap                             172.5 ps     145.7 ps     94.7 ps
fine range in coarse steps, least          1.64         1.77         1.79
fine LSB, mean of four segments            7.57 ps      5.65 ps      3.76 ps
least fine step                            4.95 ps      4.61 ps      2.41 ps
segment spread, every state                29.2 ps      18.9 ps      11.5 ps
segment spread, lock states                14.3 ps      5.3 ps       10.6 ps
spread of segments 2 to 4, every state     4.4 ps       1.7 ps       1.6 ps
rise and fall difference, lock states      1.2 ps       4.2 ps       8.7 ps
lost edges                                 0            0            0
code-step bad edges (code-step bench)      0            0            0
=========================================  ===========  ===========  ===========

The spread of segments 2 to 4 is taken from the segment delays in the run logs. The segment is slower than
the one before the lane-end duty repair by 6.8% at slow and 7.4% at typ with every code lowest (0.651 and
0.457 ns then), which leaves 41 ps of the trim room at slow.

At ss, -40 C, 1.14 V (runs/crossings.toml, build/crossings/line-slow_cold) the line bench gives delay_min
0.650 ns, delay_max 3.247 ns, a coarse overlap of 204.3 ps, a least fine step of 5.85 ps and no lost edge.

The line tuning plot of the datasheet (doc/plots/line_tuning.png) is drawn by the line_tuning function of
scripts/plots.py from the typ line run of the verification run (schematic).

With the segment of commit a699da4, at typ, 500 MHz, coarse 2 and fine 9 (line 1.07 ns), the edges on t1 to
t4 rose and fell from 10% to 90% in 122 to 129 ps, the stand-in's edge on t0 in 127 ps, and the line drew
0.99 mW from its own supply (short run by hand with the spine, the mux leaves and the stand-in as in the line
bench). Neither was run again with the present segment.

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
fast (a30beea), within the 2.5 minutes planned for it, with the segment of those commits. The code-step
bench took 0.43 CPU minutes at typ at its former 40 ps maximum step
(``signoff sim signoff/ottaro.toml code_step --corner typ --out build/cpu_base/code_step-typ``, commit
f5189ce, no bad edge), and takes 0.59 at its 10 ps step (the same command into
build/cpu_base/code_step-typ-10p, commit 6004dc8, no bad edge, no other job on the machine). The verification run's 3.9 to 6.2 minutes for the line bench were ngspice's elapsed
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

The segment of commit fbbf82e (every stage device 0.13 um long, first stage 2.55 and 5.9 um, output stage 5
and 13.3 um) lost 10.5 to 12.4 ps of high time a segment at ff, 1.26 V, 125 C, and the lane-end duty there was
1.768% (spine bench; 1.431% at ff, 1.14 V, 125 C). The first stage's nmos gains most on its pmos at ff and
125 C, and the sign-off corners never showed it, since fast is ff at -40 C. The duty_fast_hot row now runs the
spine bench there. A first-stage pmos 0.14 um long (6.33 um) and an output nmos 0.16 um long (5.18 um), with
the spine's line driver pmos 0.18 um long, brought that corner to 0.29%, but ss, 1.14 V, -40 C went to 0.99%
and the code-step bench lost 2 edges at ff, 1.14 V, 125 C. Output pmos 0.14 and 0.15 um long, at several
widths, then traded ff at -40 C against typ and ss at -40 C in the spine bench at eight corners (runs in
build/issue21/out). 15 um at 0.14 um put every one of the eight within 0.665%, but the loop bench's line fit at
slow then lost the high pulse at coarse 7 and 500 MHz, where the middle node no longer settles within a half
period and each segment's share of the pulse adds up. That balance follows the first stage: with a 0.14 um
pmos, 6.21 um lost the low pulse and 6.25 um the high one (hand runs of the fit deck, build/issue21/fit), and
the segment before this change passed at 5.9 um but failed at 5.85 and 5.95 um. The first-stage pmos is now
6.23 um and the output pmos 14.3 um, which puts the eight corners within 0.623%.
At its 40 ps maximum step the code-step bench scattered single delays by over 1 ps, near its 1 ps band, and
it now steps at most 10 ps.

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
(middle fall less middle rise) plus the skew of the output stage (output rise less output fall). The first
stage drives the bank with a slew-limited edge, so its skew follows the ratio of the nmos to the pmos
current. The output stage is driven by that slow edge and takes up a third of the first stage's drift at
most. Each segment takes its rise less fall off the high time of every later tap, so the error adds up along
the line, and phase 7, the complement of t3, carries it from three segments.

The ratio of the currents moves with process, supply and temperature along different lines, so no one
length takes the drift out at every corner, and the device lengths set how far the high time drifts between
the corners. A first-stage pmos 0.14 um long gains less on
its nmos at ff and 125 C than one 0.13 um long, an output nmos 0.16 um long and an output pmos 0.14 um long
take up part of the rest, and the widths of the two pmos centre the lane-end duty between typ and the fast
and cold corners. The table gives the high time that each stage of the line adds at lock codes, from the
spine bench at 500 MHz with the signed duty of every tap printed (a copy of benches/spine.sp with echo
lines added, `signoff sim` at each corner, schematic, runs in build/issue21/out/X). ck0 is the receiver's
high-time error, and a segment adds minus its rise less fall.

=====================================  ==========  ======  =========  =========  =========  =============
corner                                 lock codes  ck0     segment 1  segment 2  segment 3  lane-end duty
=====================================  ==========  ======  =========  =========  =========  =============
typ                                    1, 12       +0.6    -0.7       +3.7       +3.4       0.623%
slow (ss, 1.14 V, 125 C, wcs)          0, 7        -2.9    -5.2       +1.3       +1.1       0.295%
fast (ff, 1.26 V, -40 C, bcs)          4, 8        +2.2    -5.1       -5.1       -5.1       0.570%
ff, 1.26 V, 125 C, bcs                 3, 9        +4.1    -4.7       -4.4       -4.0       0.556%
ss, 1.14 V, -40 C, wcs                 0, 8        -1.1    -9.0       -2.7       -3.2       0.578%
ff, 1.14 V, 125 C, bcs                 2, 9        +4.7    -4.4       -3.9       -3.6       0.436%
ff, 1.26 V, -40 C, wcs                 3, 9        +2.6    -5.1       -5.1       -5.1       0.548%
ss, 1.14 V, 125 C, bcs                 0, 8        -5.3    -4.8       +1.7       +1.4       0.391%
=====================================  ==========  ======  =========  =========  =========  =============

The figures are in ps of high time. Over the eight corners segments 2 and 3 lie within 8.8 ps of each
other, longest at typ and shortest at ff at either temperature.
Segment 1 takes its input edge from the receiver's ck0 driver, which is not a segment's edge, and at ss loses
about 6 ps more than the others (see Not met). The spine shifts the phase and antiphase outputs of a
tap apart and back by up to 0.3% (see the spine notes), and the lane-end duty is the worst of the 32 lane
phases.

Under mismatch the same stage spreads the figure much further, because the slew-limited first stage turns
the current mismatch of its nmos and pmos into rise against fall as it does over the corners. The first
stage's nmos is 0.13 um long, and the kit keeps the length spread at 2 nm whatever the width, so longer and
larger devices in that stage would cut that part, at a cost in delay that the trim room at slow must absorb.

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

- Rise and fall differ by up to 4.21 ps at typ, 1.17 ps at slow and 8.67 ps at fast over the four segments in
  the lock states of the line bench, and by up to 7.35 ps at ff, 125 C, 1.14 V and 9.08 ps at ff, 1.26 V,
  -40 C with wcs passives (runs/crossings.md), against the plan's 1 ps. The lengths and widths spread the drift
  over the corners (see Rise and fall) but do not remove it. The cure needs two stages with equal slew-limited
  loads at a drive that still meets the trim room at slow.
- Under mismatch the lane-end duty misses 0.75% in five of ten samples at typ (duty_mismatch, spine bench,
  0.33 to 1.49%).
- With the receiver's ck0 edge (spine bench at lock codes, 500 MHz) segment 1 takes 4.2 ps more high time
  off than segments 2 and 3 at typ, 6.4 ps more at slow, none at fast and 6.0 ps at ss, -40 C, 1.14 V (table
  under Rise and fall), because its input edge comes from the receiver's ck0 driver and not from a segment.
  ck0 should be driven with a tap's edge. In the line bench, whose stand-in is a segment at coarse 2 and fine
  8, the four segments spread by up to 14.3 ps in the lock states at slow.
- The line draws 0.99 mW at typ and 500 MHz, against the 0.9 mW budget (measured before the faster latch and
  the present output stage).

The code-step bench counts no bad edge at the three corners and at the four crossings, but the first switch-on
at slow is still there: at fine 7 to 8 segment 3's fall comes 2.7 ps early at slow and segment 1's 1.9 ps early
at ss, -40 C, 1.14 V, 0.2 and 0.3 ps inside the bench's band (runs build/p2/code_step-slow and
build/crossings/code_step-slow_cold). A reset code that turns every cap on once, which upd takes through reset,
would set those plates from the logic.
