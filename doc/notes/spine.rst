Spine design notes
==================

The first bench run failed on its own measures. Each lane end was timed from the second rising and falling
edges after 2.6 ns, and at 7 ns the run had ended before the last of them. The falling edge is now timed from
the measured rising edge, the window opens at 2.1 ns, and the run stops at 6.4 ns.

With the line driver pmos at 1.8 times the nmos, both outputs of every splitter lost 2 to 9 ps of high time at
every corner. The line driver rose more slowly than it fell under the wire and lane load, and it is common to
the phase and the antiphase path, so no other stage cancels it. The driver pmos is now 2.45 times the nmos.

With the pass gate as wide as the first inverter, antiphase arrived 4 to 10 ps after phase, most at slow. The
pass gate was faster than the inverter it stands in for. It was narrowed, with its pmos set for equal delay on
the rising edge and its nmos for the duty of phase on the falling edge.

A cross-coupled pair between the splitter outputs moved the phase to antiphase skew by 0.04 ps at typ, because
the stages it sits between are far stronger. It was removed, which saves 20 devices and some power.

At 0.13 um length the lane-end skew reached 7.4 ps in ten mismatch samples, and 6.3 ps with the splitter
devices twice as wide. The kit's length mismatch is 2 nm sigma whatever the device area, so a 0.13 um device keeps
a 1.5% length spread however wide it is. Every splitter and driver device is now at least 0.16 um long
(the line driver pmos 0.18 um, see Duty at the lane ends), which brought the worst of ten samples to 4.6 ps at
0.2 mW more. The longer devices shifted the pass gate balance,
which was trimmed again.

Fed from an inverter sized like the segment output driver (2 um nmos, 4 um pmos) in place of the 50 ohm
source, the tap edge is 90 ps from 10 to 90% at typ, and the lane-end skew rose to 15 ps at typ, 19 ps at
slow and 7 ps at fast. The lane-end duty error rose to 0.52% at typ, of which 0.24% is the driver's own. The
pass gate path has no stage that restores a slow input edge, while the inverter path restores it in its
first stage, so the two delays part as the tap edge slows. The spine input (44 fF, charge over swing at typ)
slows that edge further. This problem is open.

Two cures were simulated and dropped. A two-inverter buffer ahead of the splitter made the pass gate balance
depend on the buffer's drive, and no sizing found held the skew within 5 ps at every corner. A splitter
without a pass gate (one slow inverter against two fast ones) left 8.7 ps of skew at slow with the 50 ohm
source and 17.5 ps with the inverter driver.

The slow-edge skew was cured by an input inverter ahead of both paths. The antiphase pass gate and the phase
inverter chain now start from the same restored edge, so a slow tap edge delays both alike, and each tap sees
one inverter (5 um nmos, 13 um pmos) in place of the first stages of both paths. The pass gate had to be
widened (2 um nmos, 4 um pmos) because the restored edge is slower than the 50 ohm source it was trimmed
against, and the restore pmos ratio of 2.6 sets the duty of both paths. With the 50 ohm taps of the spine
bench (signoff sim, schematic) the lane-end duty error is 0.20% at typ, 0.33% at slow and 0.14% at fast, and
the worst adjacent spacing error is 3.5 ps, 7.6 ps and 3.5 ps. In ten mismatch samples at typ the duty error
lies between 0.20% and 0.34% and the spacing error between 3.6 and 7.0 ps. Fed at typ from a segment-like
driver (2 um and 4.8 um first stage, 80 fF on its middle node, 4 um and 10.8 um output stage), the duty error is 0.13% and
the spacing error 5.0 ps, of which about 2 ps is the driver's own duty. At slow that driver gives lane-end
duty errors of 7.5% with the old splitter and 8.0% with the new one, which points at the driver's 80 fF middle
node rather than the splitter, so that case is not counted yet.
The spacing error at slow and under mismatch is over the 5 ps budget. At slow the pass gate slows more than
the inverter chain, and under mismatch the restore inverter's trip point moves the phase and antiphase edges
apart. Both are open.

Duty at the lane ends
---------------------

The duty error of a lane phase is the sum of two parts. The first is the duty error of its tap, which the
antiphase of the same tap carries with the opposite sign, together with the phase against antiphase offset of
the splitter. The second is common to both outputs of a splitter and comes from the line driver, which rises
and falls into the wire and lane load at different rates. With the phase and antiphase duty errors of one tap
written as e1 and e2, the common part is (e1 + e2)/2 and the tap part (e1 - e2)/2.

In the spine bench at lock codes (hand runs of the bench deck with the codes held, schematic) the line driver
at 2.45 times its nmos gave a common part of +0.12% at typ, +0.28% at slow and +0.13% at fast. A driver pmos of
10.5 um moved it to -0.30%, -0.27% and -0.16%. At 11.4 um (2.33 times the nmos, 0.16 um long) the common part
lay within 0.07% at the three sign-off corners and at ss, -40 C, but reached +0.17% at ff, 125 C, where the
pmos gains on the nmos. The driver pmos is now 12.3 um and 0.18 um long (2.5 times the nmos), and the common
part lies between -0.04% and +0.10% at the eight corners of the table under Rise and fall in the segment notes
(spine bench with signed duty, runs in build/issue21/out/base for the 11.4 um driver and the segment before it,
and build/issue21/out/X for the present circuits). The restore inverter shifts the phase against the antiphase
and so adds to the tap part of every phase alike. The segments add between 0 and 0.7% to the tap part from t0 to
t3, in opposite directions at typ and at slow, so the restore pmos (now 12.35 um, 2.47 times the nmos) is set to
balance the worst tap part at typ against slow.

=======================================  =====  =====  =====
lane-end duty, worst phase               slow   typ    fast
=======================================  =====  =====  =====
restore 13 um, driver 12 um              0.99%  0.57%  0.72%
restore 12.35 um, driver 11.4 um         0.64%  0.60%  0.53%
restore 12.35 um, driver 12.3 x 0.18 um  0.30%  0.62%  0.57%
=======================================  =====  =====  =====

The first two rows are from the spine bench timed on its third input cycle, with the committed receiver of that
time (before the receiver with switched loads), the segment of that time and the codes found by the bench, the
first from hand runs of its deck and the second from `signoff sim` (build/sim-segment3-5), both on the schematic.
The third is the present bench and circuits (`signoff sim`, schematic, build/issue21/out/X). With the phase line driver pmos as wide as its nmos
(the spine_weak_pullup fault) the duty error at typ is 3.27% (hand run of the same deck), and 3.28% with
the single-run bench of b8bc322 (hand run in build/segment5/fault_typ).

Spine bench
-----------

The bench runs from the input pins through rx and the line into the spine and its four lanes, with the tap mux
in lock mode, the enable generator inputs and div4 on their nets. The codes are the same in every segment. The
bench finds them from the lag of the line end behind the ck0b edge that the detector pairs it with: at fine 0
and fine 15 of coarse 0, and then once more at the codes that those two lags give, taking a coarse step as
8.5 fine steps. The last lag corrects the fine code by its own slope.

The search and the timed cycle are one transient. Reset is held until 19.5 ns, so upd stays high and every
segment takes its code lines after each rising edge. The trials are timed on the input edges at 7.75, 11.75 and
15.75 ns. The run stops 2.25 ns after each of them, the control script reads the lags and steps the code
sources, and the segments take the new codes on the ck0 edge that follows, two input cycles ahead of the next
trial. A stop 1.5 ns after the trial edge came before the ck0b edge at slow, where ck0 rises 0.68 ns after the
input edge (build/sim-segment5-22). A segment
takes a code only after a rising edge has passed its first stage, so no timed edge sees a change. The code
sources step at once, and 1 kohm in each code line gives the lines an edge of about 20 ps. Reset is released a
quarter cycle ahead of the input edge at 19.75 ns, so upd runs as in lock, and every figure is taken on that
cycle. Every measure of the search and of the timed cycle is checked, and a missing edge stops the run
without figures.

The bench used to find its codes by a binary search with upd as a single strobe over the first 3 ns. Under
mismatch ck0 can start high at the operating point (the input pair sits at its common mode there), and then the
first capture pulse of each segment came one input cycle later, after the strobe had ended for segment 4. That
segment kept the codes of its operating point, the line delay did not follow the search, and the search ran to
coarse 7 (6 of 10 samples in the verification run). The latches now start on the bench's codes, as a power-up
under reset leaves them (upd is high through reset), and div4 drives upd with reset released before the timed
cycle.

At slow the first clock pulse shrinks along the line until segment 4 loses it, because the plates of the caps
charge on the first falling edge of each middle node, and segment 4 then makes its own first fall in the second
input cycle. The second cycle therefore still carried a start-up error of the line (about 40 ps in t4, and
33 ps of rise against fall in segment 3), which was most of the 3.04% duty error at slow in the verification
run. Every figure was then taken from the third rising input edge. The receiver with switched loads as first
committed (5950b94) gave its first regular ck0 edge only after about 5 ns at typ, because its toggle started
from the state of the operating point, and the third input cycle then read a ck0 high time of 758 ps (duty
error 12%). The receiver was changed since so that its toggle is decided at the operating point (7387d52), and
the later timing was kept, because it was verified at every corner below.
The first search trial is timed on the rising input edge at 7.75 ns, which leaves the line two whole cycles
after ck0 has started, and the timed cycle now comes six cycles later.

In one of ten mismatch samples at typ (sample 2) the operating point failed even after gmin and source
stepping: the rppd models of the receiver went to nan during the first Newton steps. A starting guess
(.nodeset) on the receiver's bias nodes, near their typ values, lets the same draw converge by gmin stepping in
26 s (hand run). The guess does not fix the solution, which is still found by the solver. In the verification run of
commit 796d2a6 the operating points of samples 1 and 5 at typ failed gmin and source stepping and converged only
through ngspice's transient operating point, which signoff notes, since a node may then float or be unsettled.

With the receiver with switched loads and the bench timed at 7.75 ns (commit ef570e8, `signoff sim`,
schematic) the lane-end duty error is as follows. The four crossings were run from runs/crossings.toml, one at a
time.

================================  ======  ========  =========  ==========  ===
corner                            duty    tap part  ck0 error  lock codes  run
================================  ======  ========  =========  ==========  ===
typ                               0.735%  0.484%    +0.40 ps   2, 6        19
slow (ss, 1.14 V, 125 C, wcs)     0.385%  0.474%    -4.82 ps   0, 8        18
fast (ff, 1.26 V, -40 C, bcs)     0.484%  0.551%    +1.80 ps   4, 11       18
slow_cold (ss, 1.14 V, -40 C)     0.223%  0.304%    -1.42 ps   0, 9        14
fast_hot_low (ff, 1.14 V, 125 C)  1.423%  1.210%    +4.41 ps   2, 12       15
fast_wcs (ff, 1.26 V, -40 C)      0.412%  0.483%    +2.42 ps   3, 11       16
slow_bcs (ss, 1.14 V, 125 C)      0.492%  0.568%    -7.66 ps   0, 10       17
================================  ======  ========  =========  ==========  ===

The runs are build/sim-segment3-N. With the segment of that time, whose rise less fall reached about +10 ps
at ff, 125 C, 1.14 V, the lane-end duty there was over 0.75%.

With the single-run bench of commit b8bc322 and the faster segment latch (`signoff sim`, schematic, the receiver
of commit 0e6d27e, CPU minutes under a machine load of about 12):

=====================  ======  ========  =========  ==========  =====================  ===========
corner                 duty    tap part  ck0 error  lock codes  run                    CPU minutes
=====================  ======  ========  =========  ==========  =====================  ===========
typ                    0.739%  0.489%    +0.82 ps   2, 6        build/sim-segment5-25  1.7
slow                   0.249%  0.339%    -2.60 ps   0, 8        build/sim-segment5-23  1.4
fast                   0.469%  0.537%    +2.38 ps   4, 11       build/sim-segment5-24  1.6
=====================  ======  ========  =========  ==========  =====================  ===========

The typ CPU time is that of build/sim-segment5-18, the same deck with its stops 0.75 ns earlier, which gave the
same codes and figures. Two mismatch samples at typ in build/sim-segment5-25 took coarse 2 and fine 6 and gave
0.471% and 1.290% (sample 2, tap part 1.168%, ck0 high time 1.33 ps long). Both operating points converged.
The draws differ from those of the verification run, because the device list of the deck has changed. At ff,
125 C, 1.14 V (runs/crossings.toml, build/sim-segment5-28) the bench found coarse 2 and fine 12 and gave
1.431% (tap part 1.218%, ck0 high time 4.88 ps long), as before.

Ten mismatch samples at typ (build/sim-segment3-9, from commit 792e47b, before the receiver with switched
loads, timed on the third input cycle) all took their codes, at coarse 2 and fine 5 or 6. The operating point
of sample 2 still failed with the guess, so nine samples gave a figure:

=======  =====  =====  =====  =====  =====  =====  =====  =====  =====
sample   1      3      4      5      6      7      8      9      10
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====
duty     0.81%  0.53%  0.28%  0.74%  1.32%  1.06%  0.97%  1.44%  1.80%
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====

ck0 stays within 7.6 ps of its half period in these samples, and within 4.2 ps in the four worst. The tap part
carries the rest: the rise less the fall of single segments reaches -16.3 ps (sample 10, segment 2), where the
three segments at nominal give -2.4 to -3.0 ps. The slew-limited first stage of the segment turns the current
mismatch of its nmos and pmos into rise against fall, as it does over the corners (see the segment notes).

The bench used to make three search runs to 10.2 ns and a timed run to 11.1 ns, each from its own operating
point, which cost 1.9 to 3.3 CPU minutes a run in the verification run of a699da4 against 1.5 in the budget.
The single run to 23.1 ns took 97 CPU seconds at typ in a hand run on this machine under a load of about 12
(lock codes 2 and 6, lane-end duty 0.730% against 0.735% from the four runs on the same tree). On the tree of
commit c3c9fb6 with the faster segment latch of this session, `signoff sim` at typ (build/sim-segment5-18) took
102 CPU seconds under the same load, found coarse 2 and fine 6 with the line end 9.6 ps after its ck0b edge,
and gave a lane-end duty error of 0.739% (tap part 0.488%, ck0 high time 0.82 ps long). ngspice's resource
report at the end of the run gives elapsed time only, so the CPU time is that of the process.


Cost
----

A spine run is one transient of 23.1 ns over about 720 devices. The 10 ps maximum step sets nearly every time
point (2477 at typ), device evaluation takes about 90% of the transient and factoring and solving the matrix 7%
(``rusage all`` in hand runs of the deck that ``signoff sim`` wrote). The operating point took a sixth of the run,
about 10 s at typ, because the plain Newton attempt fails before gmin stepping and the initial condition on the 28
held code nodes stiffens the solve. The deck now skips the plain attempt (``.option noopiter``) and gives the held
codes as a node set. At typ the transient's operating point then took 4.4 s in place of 10.5 s and agreed with the
old one within 2 uV on every node (hand runs of the same deck, analysis time). The deck also keeps only the
vectors that its measures read. The figures below are from ``signoff sim signoff/ottaro.toml spine --corner typ``
with ``--samples 0`` or ``--samples 2 -j 1``, on the schematic of the circuits of commit 1a6c71c, with the bench of
that commit (before) and with the present bench (after), in the folders build/cpu_spine/before2-typ, after-typ,
before-s2 and after-s2. CPU seconds are user plus system time from ``/usr/bin/time -v``, with before and after run
side by side under the same load of five to seven other jobs.

=============================  =====  ======  ====  ======  ======  =========  ======
run                            CPU s  coarse  fine  lag ps  ck0 ps  tap part   duty
=============================  =====  ======  ====  ======  ======  =========  ======
typ, before                    63.2   2       6     9.55    +0.82   0.4885%    0.739%
typ, after                     66.6   2       6     9.55    +0.82   0.4885%    0.739%
typ and samples 1, 2, before   223.3  2       6     \-      \-      \-         \-
typ and samples 1, 2, after    215.4  2       6     \-      \-      \-         \-
=============================  =====  ======  ====  ======  ======  =========  ======

Samples 1 and 2 read 0.471% and 1.2895% in both forms, with every printed figure equal, so the draws and the
operating points are the same. At slow and fast the two forms also printed the same figures (0.2485% and 0.4685%,
build/cpu_spine/before-slow, after-slow, before-fast and after-fast). With the spine_weak_pullup fault applied to
the same circuits both forms read 3.2835% at typ. The operating point of sample 1 fails both gmin stepping methods and converges by
source stepping, which took 101 s of the run before and 83 s after (elapsed time in the log). Whole-run CPU
moves by up to 15% with the load (54 to 81 s for the same typ deck in this session), which hides the saving in
single runs. In hand runs of the two decks side by side the operating point took 10.8 s before and 5.6 s after, of
78 and 76 s, so the cut is about 5 s a run, 7 to 9%. KLU was tried as well. It cut factoring and solving from 4.0
to 1.9 s, but its operating point took 20 s and left the floating plates of the fine bank 0.59 V away from the
sparse solver's, so it was not taken.

The lead before the timed cycle was not shortened, because the figure is not settled when it is taken. A search
with the fine 15 codes set ahead of the first trial, trials on the input edges at 3.75, 5.75 and 9.75 ns and the
timed cycle at 13.75 ns took 43.3 s in place of 54.2 s at typ and found the same codes, but read a duty error of
0.7245% against 0.739%. A hand run of that deck carried on to 40 ns with the lock codes held (lane 0, phase 7, the
worst phase at typ):

============================  =======  =======  =======  =======  =======  =======  =======
ck0 rise of the cycle (ns)    14.2     18.2     22.2     26.2     30.2     34.2     36.2
============================  =======  =======  =======  =======  =======  =======  =======
duty error                    0.723%   0.740%   0.736%   0.749%   0.742%   0.753%   0.747%
c0 plate, segment 3, low (V)  -0.315   -0.307   -0.300   -0.294   -0.290   -0.286   -0.284
============================  =======  =======  =======  =======  =======  =======  =======

The error rises by about 0.03% over 20 ns and swings by up to 0.018% with the divider's four-cycle pattern, whose
first cycle after reset is the one the bench times. The plates of the bank's open capacitors float behind their
off switches and are driven below ground on each falling edge of the middle node, where the switch and its junction
let a little charge in. Their level creeps up from cycle to cycle, and the segments' rise less fall moves with it
long after the first cycles. The bench's figure is therefore a reading taken 20 ns after the operating point.
With the segment of that time the hand run above passed 0.75% at 34 ns. The present circuits read 0.623% at typ
and 0.570% at fast, 0.127% and 0.18% under the limit, but the drift has not been run again with them, so the
settled duty is open.
