Jitter budget notes
===================

Method
------

The added random jitter at a lane end is an estimate from device noise and simulated sensitivities. It is
never the jitter of a transient, because ngspice devices make no noise in a transient. The jitter bench
(scripts/jitter.py) runs at each corner and combines two kinds of runs: transients that give the sensitivity
of the lane-end edge to a small charge on each switching node, and noise analyses of each node's own devices,
frozen at the bias points that the node passes through while it switches.

The lane end is the sampler clock of lane 3, the lane furthest along the spine wire, on phase 3 (rising taps)
and phase 7 (the complement, falling taps). These two phases pass through the receiver, three segments, the
tap 3 splitter and the lane buffer, which is the longest path to a lane. The figure is the worse of the two
edges.

The bench runs these decks, all on the corner's models and the cells as they stand:

.. list-table:: Decks
   :header-rows: 1

   * - deck
     - content
     - gives
   * - loads
     - tap mux, divider, one spine splitter with its wire, one lane, each pin driven at its own phase
     - input capacitance of the blocks that the line deck holds as loads
   * - codes
     - the line at coarse codes 0 and 7, fine code 8
     - the lock codes, by straight interpolation to half a period
   * - line
     - the four segments, the tap 3 splitter, both of its wires and lane 3 as transistors, fed by an inverter
       pair sized like the receiver's driver; the other blocks on the taps by their measured load
     - sensitivities of the segments, spine and lane load; the charge that ck0 drives
   * - rx
     - the receiver from a 400 mVppd source through 50 ohm a leg, ck0 and ck0b loaded by that charge
     - sensitivities of the receiver's CMOS stages
   * - front end
     - the receiver at its balanced point, source resistors noiseless
     - differential noise of the second stage's output
   * - frozen
     - the devices on each kicked node, their terminals held at the voltages of one kick instant
     - each node's noise current at each instant

Sensitivities. The line deck is run twice for nine cycles, once clean and once with a triangular current
pulse of 1.5 fC (10 ps wide) on each kicked node. Cycle 0 takes the codes, cycle 1 lets the line leave its
operating point, cycles 2 to 7 carry the kicks at six instants around each node's own transition (-1.2 to
+0.5 of its 10-90% time), and cycle 8 is clean. Every
stage of the line, splitter and lane is kicked in every cycle. Its sensitivity is the shift of its own
measured edge less the shift of the edge ahead of it, per kick charge, so each stage's kick is told apart from
the others. The spine wire is timed at the lane pin together with its driver. The receiver deck kicks one node
a half period and times ck0. The kicks run from 1.6 transition times ahead of the node's crossing, but not
before ck0's edge of the other path, to 20 ps past ck0's edge. A receiver of up to six kicked nodes gets ten
instants a node, and a larger one shares 60 cycles among its nodes, at least six instants each. Every reference
run is as long as its kicked run. Sensitivities are in ps per fC.

The bench knows the receiver by its node names: the differential output of the linear front end and the nodes
after it, for each receiver listed in RECEIVERS in the script. A receiver that matches none stops the bench
with a message, and its nodes must be listed there. Every netlist that the bench reads for device names is the
one that it simulates.

Device noise. For every kicked node and kick instant, the frozen deck holds the node at its transient voltage
through a 1 MH inductor, which is open at every noise frequency, and the other terminals of its devices by
sources. A unit AC current source on the node refers the noise of those devices to a current there
(inoise). The white level is taken at 1 GHz and the flicker coefficient from 10 kHz. The edge variance is half
the white density times the integral of the squared sensitivity over the kick instants. The flicker part of a
node adds coherently over the instants of one edge, and different nodes add in power.

Receiver front end. The loads of the input pair (x and y) are linear around the crossing, and a kick on
them cannot be told apart from the previous edge. Their noise is taken instead as the differential noise of
y - x at the balanced point (10 kHz to 100 GHz, which holds the termination, the bias network, the input pair
and its switches) over the slope of y - x at its crossing ahead of ck0's edge in the clean receiver run.

Combination. Each source gives a white edge variance, spread evenly over the band up to half the 500 MHz
edge rate, and a flicker coefficient. The lane-end density is integrated from 10 kHz to 250 MHz.

.. list-table:: Treatment of each source
   :header-rows: 1

   * - source
     - phase 3 (rising taps)
     - phase 7 (falling taps)
   * - rx
     - passes whole
     - passes whole
   * - segments 1 to 3, rising-edge noise
     - ``|1 - 0.75 H(f)|^2``
     - ``|0.75 H(f)|^2``
   * - segment 4, rising-edge noise
     - ``|0.75 H(f)|^2``
     - ``|0.75 H(f)|^2``
   * - segments 1 to 3, falling-edge noise
     - none
     - passes whole
   * - segment 4, falling-edge noise
     - none
     - none
   * - spine, lane load
     - passes whole
     - passes whole

H(f) is the first-order loop, 1 / (1 + j f / f_bw), with f_bw = G f_update / 2 pi = 1.19 MHz for the nominal
gain G = 0.06 and an update every four input cycles. The loop compares the rising line end with ck0b and moves
all four segments alike, so tap 3 takes three quarters of each correction. Noise of segment 4 reaches tap 3
only through the loop, and the corrections reach the complement phases as well. The receiver's noise is
common to the line input and the detector's reference and is passed to the lane end whole. Its correction
by the loop, which would lower it below 1.2 MHz, is not counted.

Not included: the tap mux, enable generator and TDC (their noise reaches the line only through the loop
bandwidth), the splitters of the other taps and lanes 0 to 2 (held as loads), supply noise and mismatch. The
bench prints jitter.rj_ps, the jitter of each lane edge, each source's share of the worse one, the lock
codes and line delay used, and its CPU minutes by deck. It writes phase_noise.csv, from which
``make jitter-plot`` draws doc/plots/phase_noise.png.

Results
-------

The figures below come from ``signoff sim signoff/ottaro.toml jitter --corner CORNER`` on the schematics with
the switched-load receiver: at typ from commit dfb1023 (folder build/jitter_full/typ, from which
doc/plots/phase_noise.png is drawn), at slow from commit f5189ce and at fast from commit 82a5074, all with the
bench as it stands. The
bench holds no ring, so the drawn ring plays no part. They are estimates from device noise and sensitivities.
Each source's figure is the square root of its share of the worse edge's variance. Phase 7 was the worse edge
at every corner. The CPU minutes are user plus system time of the whole `signoff sim` run, as `/usr/bin/time
-v` gives them.

.. list-table:: Jitter bench, 10 kHz to 250 MHz, ps rms
   :header-rows: 1

   * - corner
     - codes (coarse, fine)
     - line delay
     - phase 3
     - phase 7
     - rx
     - segments
     - spine
     - lane load
     - CPU minutes
   * - typ
     - 2, 7
     - 1037 ps
     - 0.313
     - 0.326
     - 0.19
     - 0.21
     - 0.13
     - 0.10
     - 1.74
   * - slow
     - 0, 9
     - 1008 ps
     - 0.523
     - 0.528
     - 0.36
     - 0.28
     - 0.21
     - 0.17
     - 2.21
   * - fast
     - 4, 12
     - 1017 ps
     - 0.199
     - 0.213
     - 0.10
     - 0.16
     - 0.08
     - 0.06
     - 1.94

The receiver's front end alone gives 0.14, 0.31 and 0.07 ps on phase 7 (typ, slow, fast): 1.23, 1.31 and
1.15 mV rms of differential noise over slopes of 8.5, 4.3 and 15.6 mV/ps. These were worked out afterwards
from each run's own front-end noise and receiver record with the bench's functions. The receiver takes 34%
of the variance at typ, 46% at slow and 21% at fast, and stays under the plan's 0.5 ps at every corner, as
do the line (0.9 ps planned) and the spine with the lanes (0.6 ps planned). Segment 4 adds less than 0.4%
through the loop. doc/plots/phase_noise.png is drawn from the typ run above by ``make jitter-plot
JITTER_RUN=build/cpu_jitter/typ_after``, and its title names that run.

The loop gain enters through the segments alone. With the typ run's sources (its records read again by the
bench's functions), a gain 40% below or above the nominal 0.06 gives 0.3133 and 0.3128 ps on phase 3 and
0.3259 and 0.3263 ps on phase 7, against 0.3130 and 0.3261 ps, because the segments' noise is mostly white
and lies above the loop bandwidth.

Kicks of 0.75 fC in place of 1.5 fC, tried at typ with the earlier receiver (two resistor-loaded pairs,
0.825 ps on phase 7), gave 0.827 ps on phase 7. The segments' share went from 6.36 to 6.69%, the spine's
from 2.59 to 2.64% and the lane load's from 1.42 to 1.51%, so no contribution moved by more than 5% in ps.

Bench cost
----------

The bench prints its own CPU minutes by deck. At typ (commit dfb1023) the whole run took 1.74 CPU minutes, the
receiver decks 0.82 of them, the line decks 0.57, the code deck 0.10 and the load, front-end and frozen decks
together 0.17. The runs at slow and fast took 2.21 and 1.94 CPU minutes.

A receiver reference of 16 cycles, continued by repeating its last period and checked against the clean cycle
after the kicks, took the three corners from 6.25 to 5.40 CPU minutes with the jitter on phase 7 moved by at most
0.00004 ps (commit 741a55c). It was taken out again, because the reference it compared the kicked run with was
then partly a repeated waveform rather than a simulated one, for less than a CPU minute a CI run.

The receiver has 15 kicked nodes at six instants each, 90 kicked cycles a run, and every deck steps at no
more than 10 ps, 200 steps a 2 ns cycle. Kicks on both edges of ck0 already share each cycle, and a receiver
node moves ck0 until ck0 crosses, so two nodes cannot share one. The line's reference keeps its full length,
because the plates of the open caps settle for many cycles (see Failures).

Failures
--------

With the segment of the lane-end duty repair at slow, the first pulse of the line deck was lost in segment 4,
whose open-cap plates still sat at their operating point, and the first line-end edge after it came 102 ps
later than the edge two cycles on, over the bench's 100 ps check of a kicked transition against its reference
cycle (verification run of commit 24ef38f). The kicks now start a cycle later, so the reference cycle is the
second after the clock starts; the three corners then gave 0.330, 0.524 and 0.214 ps (build/p3/jitter-typ, -slow
and -fast).

The first line deck compared its kicked cycles with one clean cycle, repeated every period. The line was
still settling after its codes were taken, by up to 0.2 ps a cycle on the rising taps and several ps on the
falling ones, because the plates of the switched-off caps float and are pumped for many cycles. The clean run
now lasts as long as the kicked run and is compared cycle by cycle.

A run with kicks of 1e-6 fC moved the driver output t0 by up to 0.36 ps against the clean run, and every edge
downstream with it. ngspice restarts its integration at each breakpoint of the kick sources, and edges near
those breakpoints come out a little early or late. Each stage's sensitivity is therefore its own shift less the
shift of the edge ahead of it, which leaves 0.05 to 0.3 ps per stage, and the kick was raised from 0.5 to
1.5 fC. The check of the clean cycle after the kicks
compares stages, not edges, and waits 1 ns after the last kick.

The first receiver deck timed its cycles from the first input edge, but the source's first high phase is a
quarter period, so every later cycle starts three quarters of a period after it. No transition was found in
the window. The receiver's cycles now start there.

The lock codes were first taken from segment 1 alone, driven by the inverter pair without the other loads on
t0. Its input edge was faster than in the line, and the codes gave 1140 ps of line at typ. The code deck now
runs the whole line with the stand-in loads. Its first version timed the second rising edge in a fixed window,
which missed the line end at coarse 7 (1.88 ns at typ); the input now makes only two rising edges and the last
rising edge of the line end is timed.

The receiver's two differential stages were first kicked like the CMOS stages. The sensitivity of the second
stage was still -5.3 ps/fC at the first kick instant, 830 ps ahead of its crossing, where the kick lands before
the previous edge of the other path is timed. The stage remembers more than half a period, so its kicks cannot
be separated from that edge. Those kicks gave about 0.56 ps for the front end at typ, against 0.73 ps from its
noise voltage over its slope, which is used now.

With every frozen state in one deck the noise run took 1.7 CPU minutes, since each of the 356 noise analyses
solved the whole deck. The states now run in groups of 40, in 0.17 CPU minutes.

A fast run failed with "no device drives xrx.converta", because the receiver in the tree had been redrawn with
other node names while the bench named the old ones. The bench now picks its receiver from the node sets it
knows, and takes device names from the netlist that it simulates rather than from circuits/.

The receiver decks grow with the receiver's kicked nodes. The switched-load receiver, with a toggle
flip-flop and 15 kicked nodes, was first timed at 1.75 CPU minutes in its decks at typ on a machine under
load, which put the bench near 3.9 minutes. Measured as user plus system time on a lightly loaded machine
(see Bench cost), its decks took 0.85 to 0.98 minutes and the bench 1.9 to 2.2 with a full-length reference,
and take 0.56 to 0.64 and 1.8 with the short one.
