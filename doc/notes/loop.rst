Closed-loop notes
=================

Benches
-------

Three runs close the loop. The settling run of the loop bench has rx, tap_mux and enable_gen as transistors, the
segments, TDC, divider and spine as behavioural blocks fitted at the corner, and the logic co-simulated. ref10 is
the whole transistor deck for ten updates from a start in lock. loop-full is the whole transistor deck at typ
until settled, run outside CI. Every run powers up from 0 V, takes its register settings by a backdoor load as
reset ends, lets the logic calibrate its own Z and F and tracks from the preset codes.

=================  ==========================================  ==========================================
setting            settling run                                ref10 and loop-full
=================  ==========================================  ==========================================
start              line end 60 ps early                        ref10 five steps early, loop-full 60 ps early
calibration        32 readings each for Z and F                ref10 2 readings, loop-full 8
stop               130 ns after lock (64 input cycles)         ref10 at done, loop-full 300 ns after lock
solver             KLU, relative tolerance 2e-3                KLU, relative tolerance 1e-3
max step           30 ps                                       30 ps
=================  ==========================================  ==========================================

The co-simulation wrapper loads the calibration setting, the control register and the presets into the register
block as backdoor writes, on the falling edge after the port leaves reset, and gives the control write's proceed
pulse on the next edge, as a port write would. The sequencer therefore leaves its wait on the second logic edge.
The first reading reaches it only on the sixth, so the port writes, which ended the wait on the fourth, had cost
no simulated time: ref10 at typ gave the same reading trace, the same figures and the same 21,634 time points
with either wrapper (signoff sim of commit 8c810c9 against the wrapper of commit c684d1c, schematic with the
drawn ring). In ref10 the first update comes on the sixteenth logic edge.

=============  ==================================================================  ===================
logic edges    what runs                                                           set by
=============  ==================================================================  ===================
1              the logic leaves reset, the ring is held                            reset synchroniser
2 to 5         the ring leaves reset, the readout takes two positions and          readout pipeline
               registers the first count
6 and 7        two zero-mode readings give Z                                       calibration setting
8 to 12        bypass mode holds for two edges, three edges of reading latency,    mode change, setting
               two bypass readings give F
13 to 16       the presets load, the codes move, the first steady lock-mode        loop start
               reading arrives
16 to 25       ten updates                                                         ref10
=============  ==================================================================  ===================

The divider's first logic edge comes 4.8 ns after reset at typ, 7.1 ns at slow and 2.6 ns at fast. ref10 stops on
done at 204.8, 207.1 and 202.6 ns, and at 236 ns at the latest. Only the calibration setting belongs to the bench.
One reading a block would take 16 ns off the deck, but Z would then carry a single reading's read error (about
0.65 step rms) into every reading, against count errors of 0.34 to 0.79 steps and a limit of 1, so ref10 keeps
two. The wrapper raises done one logic edge after the integrator has moved for the number of updates given to it
(+updates), counting every logic edge from its first move. It prints every reading that the logic consumes (mode,
count, raw reading, Z, F, integrator, lock), and the loop bench and loop-full take the lock point apart from that
trace and the waveforms.

The block fits keep their form. A line fit with three-cycle states cost 1.03 CPU minutes at typ and 1.13 at slow,
against about 1.28 and 1.49 with four. It matched the four-cycle fit within 0.6 ps at coarse 0 to 4 at typ, but
read coarse 7 fine 15 22 ps short there, and at slow it read coarse 2 fine 15 3.8 ps short and coarse 3 to 4 25 to
93 ps short and moved the line end's rise time at coarse 0 from 60.9 to 56.1 ps. KLU gave the line fit the same
figures for no less CPU. The load deck's loads change from cycle to cycle (t4 takes 37.4 fF in cycles 2 and 3 and
18.8 fF in cycle 4 at slow), so it keeps its fourth cycle. The line fit keeps every coarse code, because the loop
bench hands the same line to the model, whose plant takes a delay and a fine span at every code. These were hand
runs of the fit decks with the corner headers that signoff writes.

Lock point
----------

The static error against ck0 is split into the receiver term (ck0b's rise against ck0's rise plus half a
period) and the detector term (t4 against ck0b at the mux inputs). The detector term is the lock enable's
width less the zero-mode enable's, less the path offset between the two modes from the mux inputs through the
enable generator. The enable difference is itself the error of the logic's Z and its mean reading after lock.

=============================================  ========  ========  ========  ========  ========
figure (ps, positive late)                     typ, A    slow, A   typ, B    slow, B   fast, B
=============================================  ========  ========  ========  ========  ========
static error, t4 against ck0 + T/2             +29.0     +58.2     +8.2      +19.8     +3.0
receiver, ck0b against ck0 + T/2               -2.9      -5.0      -3.0      -4.9      -0.5
detector, t4 against ck0b at the mux           +31.9     +63.2     +11.1     +24.8     +3.5
lock enable less zero-mode enable              -2.3      +12.5     -5.1      -3.5      -2.4
Z error (Z × step less zero-mode enable)       -0.4      +10.5     -1.9      -1.8      -2.0
mean reading after lock                        +0.7      +2.8      -0.8      -0.2      -0.3
path offset, lock less zero mode               -34.2     -50.7     -16.2     -28.3     -6.0
ck0b to start, lock less zero mode             +12.8     +17.1     +12.0     +17.1     +9.4
line end to stop less ck0b to stop (zero)      -21.2     -34.2     -4.7      -11.5     +2.4
line end rise, 20 to 80 %                      9.5       9.7       69.6      62.1      62.3
ck0b rise, 20 to 80 %                          92.6      125.5     89.0      125.5     65.0
=============================================  ========  ========  ========  ========  ========

Run A is the loop bench of commit 68b32f3 with the trace added (two readings for Z, start 80 ps late). Run B is the
loop bench with eight readings and the line end's edge from the line fit, at slow from commit b841b64 (start 70 ps
late) and at typ and fast from commit 25c5cf3 (start 60 ps early), all with the receiver and ring of those commits.
All are signoff sim runs on schematics with the behavioural TDC. The receiver with switched loads (commit 5950b94)
and the resized ring came later and have not been run in the settling deck.

The loop rested 29 ps late at typ and 58 ps late at slow because the behavioural segments switched their
outputs in about 10 ps, while the transistor line end rises in 46 to 112 ps (typ, coarse 0 to 7) into its
loads. The tap mux's delay follows its input slope, so the fast line end passed the stop leaf 21 to 34 ps sooner
than the slow ck0b edge that the zero mode measures, and the loop moved the line end late by that much. Each
behavioural segment now makes its output a straight line through half supply, taking a whole edge time to swing,
started half an edge early on its timing ramp so that the delay is unchanged (benches/segment_behav.sp holds it
within 1.6 ps). The edge time is the line end's 20 to 80 % rise in the line fit at the run's coarse code, over
0.6. With it the loop settled 8.2 ps late at typ, 19.8 ps late at slow and 3.0 ps late at fast.

Two terms remain, and both belong to the IP rather than to the bench. ck0b reaches the mux with a 125 ps edge at
slow against the line end's 62 ps, so the stop path is still 11.5 ps faster in lock mode than in zero mode (4.7 ps
at typ). The start path from ck0b is 9 to 17 ps slower in lock mode than in zero mode in every run, whatever the
line end's edge, and at fast, where ck0b and the line end rise alike (65 and 62 ps), it is most of what is left.
The detector offset bench drives both inputs with equal 40 ps edges and sees neither. The settling run leaves the
orientation calibration out. A lock and a swapped block see the same two input edges, so that calibration cannot
remove the slope term, and whether it removes the start term has not been run. Both go away if ck0b and the line
end reach the mux with like edges and the lock mode's start path matches the zero mode's.

The verification run of commit a699da4 (switched-load receiver, drawn ring) settled 25.3 ps late at slow, 12.2 ps
at typ and 0.85 ps at fast. A hand deck of the tap mux alone at slow (ss, 125 C, 1.14 V, commit ba20273) separates
the two terms. Its taps come from 50 ohm sources with straight edges, its selects from sources, and its outputs
drive 4 fF each. With ck0b and t4 both rising in 62 ps (20 to 80 %), the lock mode's start and stop are both 19 ps
slower than the zero mode's, so the lock enable equals the zero-mode enable within 0.01 ps. With ck0b rising in
125 ps, as the receiver drives it at slow, the lock mode's start comes 16 ps after the zero mode's and its stop from
t4 7 ps before the zero mode's stop from ck0b, so the lock enable is 23.5 ps shorter and the loop moves the line end
late by as much. The mode paths are therefore matched, and both terms come from ck0b's slow edge. The receiver
drives ck0b into a dummy of ck0's load (about 82 fF at typ, for equal ck0 and ck0b edges), while the line end has
only the spine's t4 splitter and the mux behind it.

Static error at slow, attempts (limit 20 ps):

=====================================================  ==================================================
attempt                                                figure
=====================================================  ==================================================
settling deck with the line end's edge from the        19.8 ps late (loop bench, slow, commit b841b64)
line fit in place of 10 ps behavioural edges
switched-load receiver and drawn ring                  25.3 ps late (verification run, slow, commit a699da4)
two-inverter buffer ahead of every mux input in        buffer outputs 23 to 28 ps apart for ck0b's 125 ps
dll_top, four sizings from 0.7/1.6 um to 4/9.2 um      and t4's 62 ps edges, against the mux's own 23.5 ps
                                                       (hand mux deck, slow, commit ba20273); not kept
load on t4 so that the line end rises in 125 ps as     lock less zero-mode enable 0.0 ps at slow, but
ck0b does at slow (twice its 62 ps, which also         +19.1 ps at typ (ck0b 89 ps, t4 140 ps) and +21.0 ps
doubles its edge at typ and fast)                      at fast (65 and 125 ps), against -7.0 and -0.9 ps
                                                       without it (hand mux deck, commit ba20273); not kept
=====================================================  ==================================================

A static CMOS stage's delay follows its input slope about as much as the mux leaf does, so a buffer moves the term
without removing it. The receiver's edge is 2.0 times the line end's at slow but only 1.3 and 1.05 times at typ
and fast, so a fixed load on t4 trades the slow error for a larger early one at the other corners (about 20 ps
at fast, over the limit). The edges of the mux deck are those of run B. The term goes away only if the
receiver's ck0b rises as fast as a segment output, which needs ck0's load behind a buffer in dll_top and the
receiver's dummy cut to match, and that change to the receiver has not been made.

The segment of the lane-end duty repair (segment notes, Design failures) moved the static error at slow from
27.31 to 32.51 ps and at typ from 9.57 to 16.80 ps, and left fast at 3.97 ps (loop bench, `signoff sim` at each
corner on the schematic; runs build/issue21/out/base-loop-slow and -typ on the tree of commit fbbf82e and
build/p2/loop-slow, -typ and -fast on the present one). Its terms, in ps:

=============================================  =========  =========  =========  =========
figure (ps, positive late)                     slow,      slow,      typ,       typ,
                                               before     present    before     present
=============================================  =========  =========  =========  =========
static error                                   27.31      32.51      9.57       16.80
receiver, ck0b against ck0 + T/2               -8.24      -8.44      -3.12      -3.17
Z error (Z × step less zero-mode enable)       -6.19      +0.94      -1.15      +1.49
mean reading after lock                        -1.01      -4.04      -1.47      0.00
path offset, lock less zero mode               -37.12     -37.22     -17.06     -20.54
line end rise, 20 to 80 % (ps)                 60.9       63.0       69.1       61.2
lock coarse code                               0          0          2          1
=============================================  =========  =========  =========  =========

At slow the path offset, which ck0b's slow edge sets, is unchanged, and the rise comes from the zero
calibration's error and the mean lock reading, which moved by a quarter of a step (31 ps at slow) with the
change of the line. At typ the segment is slower, so the loop locks at coarse 1 in place of coarse 2, where the
line end rises in 61.2 ps against 69.1 ps. Against ck0b's 89 ps edge the path offset grows by 3.5 ps, and the
zero calibration's error and the mean reading add 4.1 ps.

Z from two readings is good only to half a step, since a block sum of n readings of the ring telescopes to within
one step. In run A at slow Z was 10.5 ps high. loop-full takes eight readings each for Z and F (an eighth of a
step), which costs twelve logic cycles. The settling run takes 32, as the product does, for the reason given
under settling time and model agreement.

The co-simulation reported 13 time reversals of under 1 ps in a 600 ns run (at logic clock edges, where
ngspice rejected a step after Icarus had passed it) and "XSPICE time is behind vtime" at the same points. An
event then lands up to the rejected stretch late, which is far under a step. Lock was not declared early
either: in run A at typ the integrator had dithered within a quarter code (1456 to 1472) for eight updates when
lock came at 463 ns.

Settling time and model agreement
---------------------------------

The model runs from the same register settings and preset codes as the settling run and holds 128 updates after
lock. Both records are taken apart by the same code. Each starts at the last sample of the plateau at the preset
codes. Its settled value is the mean of its last quarter, and its approach runs until the error first comes
within one fine LSB of that value. The fine LSB is the line's step for one segment code at the run's coarse code
in the line fit (3.5, 5.7 and 10.1 ps at fast, typ and slow). The time constant is fitted on the approach as the
model notes describe under model bench, so a loop that dithers by a code after lock is compared and not refused.
loop.model_ratio is the model's time constant over the settling run's.

Both records also give their loop gain per update as the product of three factors, each fitted over the record
from its first move. The integrator's move per step of reading comes from each lock-mode reading in the logic's
trace and the integrator's change by the next reading. It is 16 LSB by design, and negative because a late line
end reads positive. The line delay per integrator LSB comes from the line end against the integrator's code bits,
at the lag between the two that fits best. The reading per ps of line error comes from each reading against the
line end of the edge that it measured, which was launched two updates before the reading is traced. The bench
prints the model's factors over the settling run's and names the one furthest from 1.

Lock and static error stand on the settling run alone. signoff voids a command bench's run if the command exits
non-zero or prints a line that reads as an error, such as one that begins with "error:" or an ngspice failure
message. The bench therefore exits with an error only when a fit or the settling run fails. A comparison that
cannot be made prints a line beginning "note: no model_ratio" with the reason, and an unexpected failure of the
comparison leaves its message in comparison.txt in the run folder. model_ratio then goes unprinted and only
model_agreement fails.

Until commit f5189ce the time constant was the 1/e crossing of the distance from the mean of the record's last
quarter, and a record whose last two eighths differed by more than 5 % of the step was refused. A settled loop
dithers by a fine code, so the check refused the settling record at typ and the model's record at slow in the
verification run of commit 37eacd2. The bench printed the refusal as an error, which voided the run with its lock
and static error. A 300 ns hold after lock (commit c541c1b) let the typ record through but not the model's record
at slow. The settling run now holds the 16 updates after lock that the static error is taken over, 130 ns.

Results
~~~~~~~

Every run below is a signoff sim of the loop bench from a clean copy of the named commit, with the drawn ring's
extracted netlist and every other block as a schematic. CPU minutes are the user and system time of the whole
bench as /usr/bin/time reports it. The loop gain is the settling run's (T) and the model's (M).

===========================  =======  ==========  ========  ========  ======  ==============  =======
run                          lock     static      settling  model     ratio   loop gain       CPU
                             (ns)     error (ps)  (ns)      (ns)              T / M           (min)
===========================  =======  ==========  ========  ========  ======  ==============  =======
typ, 667b1ea                 1056.5   9.57        104.0     103.5     0.995   0.0642/0.0616   22.8
slow, 667b1ea                970.7    27.31       83.8      75.4      0.900   0.0722/0.0843   20.1
fast, 667b1ea                1134.4   3.80        126.9     121.6     0.958   0.0530/0.0519   28.0
fast, f5189ce (1)            798.4    7.01        142.5     114.9     0.806   0.0521/0.0541   19.7
slow, f5189ce (1)            554.7    27.74       81.6      63.9      0.783   0.0784/0.0850   12.7
typ, f5189ce (2)             1056.5   9.57        104.0     100.9     0.971   0.0588/0.0598   22.1
typ, 05c18a2 (3)             656.6    11.92       104.5     105.7     1.011   0.0600/0.0711   17.0
typ, 05c18a2                 1056.5   9.57        104.0     103.5     0.995   0.0633/0.0705   24.3
===========================  =======  ==========  ========  ========  ======  ==============  =======

Commit 667b1ea is the present bench: 32 readings for each zero count, the plant's codes captured in input cycle 1,
the fixed reading lag, the co-simulation wrapper's backdoor register load and a stop at 1600 ns at the latest.
Runs (1) took 8 readings and had the plant's capture in cycle 2. Run (2) is commit f5189ce with 32 readings set in
the copy. Run (3) took 8 readings, set in the copy. The runs of commits f5189ce and 05c18a2 chose the reading lag
by fit, which at typ picked a lag of 0 for the model and put its reading gain 16 % high. The fast run of commit
05c18a2 stopped at the former limit of 1200 ns, 8 updates after lock, and is not listed. Every run of the present
bench locks, and model_agreement holds at every corner. In these runs the static error missed its limit at slow by 7.3 ps.
Its cause is ck0b's slow edge at the mux (lock point, above).

Trace of the fast ratio
~~~~~~~~~~~~~~~~~~~~~~~

At fast the 1/e rule gave 116.6 ns on the model against 148.7 ns on transistors, a ratio of 0.784 (the signoff
sim recorded in commit f50fa0f). With the fit on the approach the same start gave 114.9 against 142.5 ns, 0.806 (fast, f5189ce). The
loop gains per update agreed within 4 %, with integrator moves of 16 LSB a step in both, 0.0548 and 0.0550 ps per
LSB, and 1.030 and 0.988 steps of reading per step of line error. Over the first ten updates after the first
move both errors fell by about 6 % an update. The gain was therefore not the cause.

The difference was the loop's latency. The lock-mode enable rises 5.39 ns after the ck0 edge that raises
clk_logic, on ck0b of input cycle 2, so the measured edge is launched in cycle 2 in both. The divider opens upd at
the first ck0 edge after clk_logic rises, and a segment takes its code while upd and its output are high, so in
the settling run the edge of cycle 2 already carries a code that the logic set at the start of the update. The
plant captured codes in cycle 2, so its first edge with a new code was that of cycle 3, and each of its readings
saw the line one update older than the transistor loop's. For a loop d(n + 1) = d(n) - G d(n - L) with
G = 0.054, one update more of L shortens the decay time constant from 127 to 117 ns. The plant now captures in
cycle 1 (model notes, design notes). On the fits of the fast and slow runs of commit f5189ce the model's time
constant then rose from 114.9 to 121.1 ns at fast and from 63.9 to 73.2 ns at slow (hand runs of model_bench
with +update_cycle=1). The lock point (a ck0b skew of -8.4 to +8.4 ps in the plant), the start (60 to 75 ps
early) and the ring's start phase moved the model's time constant at fast by under 3 %.

The settling run's own time constant depends on its zero calibration. With 8 readings at fast Z was 13.625
steps, so near lock the readings stood at -0.625 for 20 updates, the integrator crept by 10 LSB an update, and
the fit gave 142.5 ns. With 32 readings the same start gave 126.9 ns. The model's time constant moved by under
1 % at fast and by up to 10 % at slow over ring start phases and dead times that change its Z fraction.

A smaller difference remains in the detector. Against t4 less ck0b at the mux inputs, the transistor lock-mode
enable follows the line end at 1.00 to 1.03 of its move beyond 40 ps from lock but at 0.91 to 0.93 within 40 ps,
at all three corners (the runs of commit f5189ce), while the model's enable follows it exactly. Giving the plant
the fast run's measured bend as an offset on the lock-mode stop moved its time constant from 114.9 to 120.8 ns
(hand run, not kept), so the bend is worth about 5 %. At slow the present bench puts the transistor's reading
gain at 0.93 of a step per step against the model's 1.07, and that factor is the one it names there. The plant
does not carry the bend, whose cause in the tap mux and enable generator has not been taken apart.

Calibration readings
~~~~~~~~~~~~~~~~~~~~

With 8 readings for each zero count in place of 32 (typ, commit 05c18a2, run (3) against the run below it) the
settling run locked at 656.6 ns in place of 1056.5 ns, and the bench took 17.0 in place of 24.3 CPU minutes. Z
came out 0.34 ps long against 1.15 ps short, and the static error was 11.92 ps against 9.57 ps. At slow the static
error was 27.74 ps with 8 readings and 27.31 ps with 32, over the 20 ps limit either way. Since the static error
does not hold its limit at every corner with 8 readings, the settling run takes 32, and with them the fast corner
locks at 1134.4 ns, so the run stops at 1600 ns at the latest.

Loads of the behavioural blocks
-------------------------------

The settling run once drove behavioural segments with no input capacitance and had no spine, so ck0 and the
taps were lighter than in the IP. It settled 29.5 ps late where the whole transistor loop settled 31 ps early.
Every behavioural block now presents the input load of the transistor block it stands for. The segment carries
its own input capacitance. The spine (model/spine_behav.spice), the ring and readout (en, enb, sample) and the
divider (ck0, t2) are loaded by capacitors that the loop bench measures at the corner, from the source charge of
each pin over both edges with the transistor block and its own loads behind it. At typ the spine takes 41 fF on
each of t0 to t3 and 20 fF on t4, whose splitter drives no line.

Block fits
----------

The loop and ref10 benches run a short line fit: the transistor line with its real loads through the sixteen
states of every coarse code at fine codes 0 and 15, one logic cycle each, with the update strobe from a source
timed as the divider's. The loop bench takes the line end's edge time from the same fit and the TDC step from the
enable fit that the model needs anyway. ref10 takes the step from the free-running ring. The fits cost about 5
CPU minutes a corner.

The loop bench at slow on commit 4cde8a4 (segment latches of commit 67e7bdb) stopped in its line fit, because the
line lost edges: one output edge at the change to coarse 3 fine 15 and one at coarse 4 fine 0, three after coarse 7
fine 0, and two of the four cycles of coarse 7 fine 15, where the line is about 2.6 ns long. The same fit at slow
with the segment of commit a699da4 in place of the present one passed every edge (hand run of the loop bench's line
fit deck, 1.7 CPU minutes), so the loss comes with the segment change of commit 67e7bdb.

The cause is in the fit's timing. Its strobe was high from 4.26 to 8.26 ns into each 8 ns state, so it was still
open when the codes of the next state moved at 8 ns, and the faster latch took them while the measured edge was
inside the line. The strobe now opens 3.6 ns into a state, after the previous state's measured edge has left the
line (3.3 ns at coarse 7 and slow in the line bench), and closes 5.8 ns in, before the measured cycle starts. The
loop bench's fit at slow then passed every edge (schematic), rising from 695 ps at coarse 0 fine 0 through every
state to 2309 ps at coarse 5 fine 15. At coarse 6 and 7 fine 15 it reads less than at fine 0, as the slow fit of
commit 94155b0 did. That has not been traced. The loop never sets those codes near its lock point, and the line
bench measures them at 200 MHz.

Tolerances
----------

ngspice holds trtol at 1 in any deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices" in the
log), so the option has no effect in the settling, ref10 and loop-full decks. The step is set by the relative
tolerance and the maximum step. The settings were compared on a window of the settling deck at typ: 250 ns from
power-up, holding the Z and F calibration (12 zero-mode and 11 bypass enables) and the first 7 lock-mode enables
after the preset (coarse 2, integrator 476), with the segment parameters, loads and TDC step of the loop bench's
own fits at typ. The circuits are those of commit ba20273 and the logic wrapper of commit 23a70d8, schematic.
Counts move by one step between runs as the ring's held residue shifts, so the comparison is made on the mean
enable widths and on the line end against ck0b over the 90 input cycles of the calibration, when the codes are
the same in every run. A tenth of a limit is 2 ps for the static error and 0.1 step (2.3 ps) for ref_count.

=================================  =======  =======  ==========  ==========  ==========  ===========  ===========
setting                            CPU min  points   zero-mode   bypass      lock-mode   t4 - ck0b    t4 - ck0b
                                                     width (ps)  width (ps)  width (ps)  mean (ps)    worst (ps)
=================================  =======  =======  ==========  ==========  ==========  ===========  ===========
sparse, reltol 1e-3 (reference)    11.07    46190    318.66      137.0       256.2       -297.68      --
KLU, reltol 1e-3                   9.96     46140    -0.05       +0.05       -0.25       +0.04        1.31
KLU, reltol 2e-3                   6.28     33740    +0.79       +0.36       -0.20       -0.20        2.09
KLU, reltol 5e-3                   4.49     20147    +3.88       +2.14       +3.52       -2.11        18.78
=================================  =======  =======  ==========  ==========  ==========  ===========  ===========

Rows below the reference give the difference from it. A run with trtol of 7 and KLU gave the same time points as
KLU alone (46140), which is how the trtol limit was found. The settling run takes KLU and a relative tolerance of
2e-3: the lock enable less the zero-mode enable moves by 1.0 ps and the line end by 0.2 ps on the mean, within
the tenth of the static error limit, for 43 % less CPU. At 5e-3 the zero-mode enable moved by 3.9 ps and single
cycles of the line end by up to 19 ps. ref10 keeps the kit header's 1e-3 with KLU and a 30 ps maximum step. A whole
ref10 run at typ with 2e-3 took 20.1 in place of 23.7 CPU minutes and read a count error of 0.16 in place of 0.22
steps, within the tenth of its limit, but its lock-mode enables moved by 1.9 ps on the mean and 8.3 ps on one, so
the 15 % was not taken.

A line fit with a 100 ps maximum step in place of 20 ps took 1.8 in place of 3.1 CPU minutes, but its delays moved
by up to 11.8 ps (4.8 ps on the mean) and the line end's edge from 69.1 to 75.7 ps, because the step sat at its
maximum for 89 % of the simulated time. The fits keep their steps. A chain of four behavioural segments alone
takes 129 time points a ns at trtol of 1 and 53 at 7, and wider limits on its ramp current, output clip and
input threshold took that down by at most 14 %.

Time points of the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling run at typ takes about 93 accepted time points a simulated ns, 187 an input cycle, and rejects another
39 for every 100 it accepts. With trtol held at 1, the step is set by the truncation error on the deck's femtofarad
nodes, most of them in the transistor blocks, against the charge tolerance (chgtol, 1e-14 C by default), which
bounds the charge error allowed on a node whatever its size. On a 60 ns window of the deck, a charge tolerance of
1e-13 C took the stretch from 20 to 60 ns down from 3811 to 2218 points, and 1e-15 C took it up to 6409. Every
other candidate moved the count by under 10 %. The step falls to between 0.05 and 2 ps at each corner of the input
source and at each event of the co-simulation (ck0, t2, en, sample and sign through the input bridge), and regrows
by a factor of 2 a step. Between them it stays near 12 ps, well under the 30 ps maximum.

The candidates were compared on hand runs of the settling deck as the loop bench writes it at typ, with the fits of
the loop bench run at the end of this section (coarse 2, integrator 475, TDC step 23.51 ps, line end rise 69.09
ps), one thread, commit cd0d1a6, schematic. With 32 readings for each zero count the calibration lasts until about
590 ns, so the window runs take 8 readings (calibration setting 3), and a run to 280 ns then holds 12 zero-mode, 11
bypass and 11 lock-mode enables. The line end against ck0b is the mean over the 92 input cycles from 20 ns to the
preset, when the codes are the same in every run. Rows below the first give the change from it. A cut was to be
kept only if every enable width and the line end moved by less than 0.3 ps. The time points and iterations are the
measure, since the CPU minutes move with the machine's load.

===================================  ====  ========  ========  ==========  ==========  ==========  ==========  =========
settling deck to 280 ns              CPU   accepted  rejected  Newton      zero-mode   bypass      lock-mode   t4 - ck0b
                                     min   points    points    iterations  width (ps)  width (ps)  width (ps)  mean (ps)
===================================  ====  ========  ========  ==========  ==========  ==========  ==========  =========
as the loop bench writes it          2.89  26024     10167     138893      320.01      136.77      258.65      -266.59
logic outputs that no block reads    2.92  25907     10278     139040      +0.02       +0.00       -0.21       +0.20
(clk_logic, done, lost, acc and the
fail flags) left as event nodes
input source as a function of time,  3.32  24295     10888     136783      +0.17       +0.27       -1.48       +0.87
so its corners set no breakpoints
chgtol 2e-14                         2.55  21454     7775      116795      +1.59       +0.63       +0.38       -0.84
chgtol 4e-14                         2.10  17980     5742      97765       +0.97       +0.44       -0.77       -2.47
chgtol 1e-13                         1.80  15544     3310      80931       +3.14       +4.79       +3.83       +3.28
===================================  ====  ========  ========  ==========  ==========  ==========  ==========  =========

The logic outputs that no block reads cost nothing, because they switch within a picosecond of an event at the
co-simulation's input, where the step has already been cut. The charge tolerance is the one setting that cuts the
count, and already at 2e-14 C it moves the zero-mode enable by 1.6 ps. Nothing was kept. The settling run is
unchanged, and the whole bench was not run a second time, nor at slow or fast.

The smaller candidates were screened on the deck to 60 ns, which holds power-up and zero-mode calibration only.

========================================================  ===========  ==========
settling deck to 60 ns                                    points from  Newton
                                                          20 to 60 ns  iterations
========================================================  ===========  ==========
as the loop bench writes it                               3811         28511
bridge and co-simulation delays of 1 fs in place of 1 ps  3811         28511
output bridge edges of 10 ps in place of 40 ps            3849         28687
segment ramp limit 0.1 V and overshoot margin 0.4,        3676         27069
in place of 0.05 V and 0.2
segment output clipped with quadratic corners 25 mV wide  3903         28566
trapezoidal damping (xmu) 0.4                             3739         28484
input source as a function of time                        3507         27665
charge tolerance (chgtol) 1e-13 C                         2218         16666
charge tolerance (chgtol) 1e-15 C                         6409         44478
segments replaced by sources of their edges as            3189         23031
functions of time (cost probe only)
========================================================  ===========  ==========

The cost probe, whose t3 and t4 sources jump at the end of each cycle, puts what any segment model could save at
about a sixth of the points. A chain of the four behavioural segments alone (coarse 2, fine 8, a 2 ns clock, the
settling deck's tolerances) takes 76 accepted points a ns, mostly at the corners of each ramp and output. The wider
ramp limit saves 4 % of them in the chain but lengthens each rising delay by 0.2 to 0.4 ps. The quadratic output
clip keeps the delays within 0.03 ps and gives the line end exactly the 20 to 80 % time of the fit (69.09 ps
against 69.46 ps with the present clip, both with a 3 ps maximum step), but saves nothing in the deck. Note that in
the same chain the falling delays of segments 2 to 4 came out between 260.7 and 276.2 ps, against 267.4 to 268.3 ps
with a 3 ps maximum step, while the rising delays stayed within 0.4 ps of theirs. The scatter does not enter the
settling run's figures, which are taken at rising edges of the line end and ck0b.

The loop bench run that the windows were compared against is `signoff sim signoff/ottaro.toml loop --corner typ` of
commit cd0d1a6 (schematic, with the drawn ring's extracted netlist). It locked at 1056.5 ns with a static error of
9.57 ps and a model ratio of 0.995, as before. It took 14.6 CPU minutes, 12.6 of them in the settling run (1187 ns
simulated, 110695 accepted and 43476 rejected time points, 590994 Newton iterations).

Cost
----

=========================================  =======  =======  =======  =======  =======  =======
settling run (CPU, one thread)             typ, A   slow, A  typ, B   slow, B  fast, B  typ, C
=========================================  =======  =======  =======  =======  =======  =======
simulated time to the stop (ns)            599      489      657      705      812      787
time points                                110920   86497    118898   104238   160649   103356
Newton iterations                          394321   304974   447559   374629   596203   392935
rejected time points                       26188    19426    35054    22875    47414    29611
CPU minutes of the run                     23.6     18.2     26.9     21.4     36.0     18.5
=========================================  =======  =======  =======  =======  =======  =======

Run C is the loop bench at typ with KLU and a relative tolerance of 2e-3 (signoff sim of commit 23a70d8, with the
receiver start-up of commit ee8e8a1 and the segment latches of commit 67e7bdb, schematic). It locked at 657 ns and
settled 8.5 ps late (receiver -3.0 ps, detector +11.5 ps, path offset -16.8 ps), with a model ratio of 0.954 (115.5
ns against 110.2 ns on the model). Its fits took 4.3 CPU minutes and the model 0.002, so the bench took 22.9 CPU
minutes against 30.2 in the verification run. Device evaluation took 86 % of the run (1127 of 1303 s). The run costs
1.4 CPU seconds a simulated ns, against 2.4 in run B at typ. Its length is set by the loop: 196 ns of power-up and
calibration with eight readings for each zero count, 461 ns from the first tracking update to the lock declaration
(whose 16 steady updates take 128 ns of it), and 130 ns of judged updates. The bench therefore still takes about
twice its 12-minute budget.

ref10 stops one logic edge after its tenth update. A hand run of the whole deck at typ (circuits of commit ba20273,
benches of commit 23a70d8, coarse 1 and integrator 2010, the enable fit's step of 23.48 ps) stopped at 204.8 ns with
ten updates, where the fixed stop had been 236 ns. It took 23.7 CPU minutes (29951 time points, 6.9 CPU seconds a
ns), read a count error of 0.22 steps, and drew 4.29 mW from 12 ns to the stop. Its first 150 ns agree with a
reference run held below a 10 ps step with the sparse solver within 0.5 ps on the mean zero-mode, bypass and
lock-mode widths, 0.06 ps on lock less zero, and 0.03 ps on the line end against ck0b, and the reference cost 7.9
CPU seconds a ns. With the fits (about 4 CPU minutes) ref10 takes about 28 CPU minutes at typ, against 32.2 in the
verification run.

The lock transient plot (doc/plots/lock_transient.png) is drawn from the loop bench's settling run at typ in the
verification run of commit 62fb51a, by `python3 scripts/plots.py` with that run's output folder. It shows the fine
code and the line end against ck0 plus half a period from power-up: the reset codes through the calibration of 32
zero-mode and 32 bypass readings, the preset at about 590 ns, and the settling to lock at 1056 ns. The segments are
behavioural, and rx, tap_mux and enable_gen are schematics.

Earlier failures
----------------

The behavioural segments were first planned as Verilog delays inside the co-simulated logic. The ivlng shim
only advances Icarus when ngspice calls it on an input event, so a delayed assignment came out at the next
input edge instead (a 250 ps delay read as 1 ns in a two-node check deck, with and without irreversible=1).
The behavioural segments are B-source circuits in SPICE instead, and the Verilog models (TDC, divider) change
their outputs only on input events.

The first behavioural segment switched its ramp and output through limits a millivolt wide. The settling run
then took 17 Newton iterations a time point, and 10 ns of it took 150 s. Limits of 50 mV (tanh) on the ramp
current and a 40 per volt output slope brought it to about 3.5 iterations a point and 12 s, with the delay
within 1 ps of its formula at a 10 ps step and within 4 ps at 20 ps. A first slewed output that followed a
comparator through a 50 mV limit started its edge about 15 ps early, because the slew began on the
comparator's tail. The output is now a clipped straight line on the ramp itself.

A 400 ns settling run at typ, with stand-in line fits and the first enable generator, declared lock at 172 ns
with the line end still 68 ps late, and ended 47 ps late. The enable generator gave no en pulse for time differences below
about 60 ps, so every reading there was zero and only the sign-only half step (0.6 ps an update at typ) moved
the line, while the lock detector counted the zero readings as good ones. The enable now ends a fixed time
after the second edge, so no pulse is ever narrow.

The first segment could not reach a 1.0 ns line at typ (1.04 ns with every code lowest), so the loop had no
lock point at 500 MHz. Its bypass multiplexers cost 40 to 180 ps a stage. The segment was redrawn with both
code banks as switched capacitors on one node between two inverters.

The whole transistor deck had no operating point at fast (-40 C), because the AC-coupled receiver sits at its
trip point at DC and every clocked node downstream is undefined. The whole deck and the settling deck power up:
the supply ramps from 0 V in 1 ns with rst rising beside it, which is the state a real power-up reaches.

A ref10 run at typ with the simulator's default truncation-error tolerance (trtol of 7) read 1.23 steps less
than the measured error on average, and the whole transistor loop settled 63 ps early. The same tolerance had
let the time step grow across the slow edges of the enable generator's toff chain. The settling and whole decks
run at trtol of 1.

The settling run at fast hit its 40-minute limit in the verification run of commit 94155b0, and a typ run of
commit b841b64 hit it on a loaded machine. The limit is wall time, so it is now 80 minutes for the run and 120
for the bench, and the fast run of commit 25c5cf3 finished in 36 CPU minutes.
