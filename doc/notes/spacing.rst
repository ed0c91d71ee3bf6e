Spacing bench
=============

The spacing bench measures how far each of the eight phases at the lane ends lies from its 250 ps place after trim,
with the trim codes chosen by the control logic. The figure ``spacing.error_ps`` is the largest ``|t(k+1) - t(k) -
T/8|`` over the eight adjacent rising edges of a lane, 315 to 360 degrees included, over the four lanes, at 500 MHz
with a 50% input.

The bench is a command bench (``scripts/spacing.py``). Its transistor runs share one deck of rx, line, spine and
tap_mux, fed at the input pins by a differential source of 50 ohm a leg with 50 ps edges. The probe and readings
runs add enable_gen and load each lane output with the 6.8 fF that a lane_load phase draws, and the spacing run
adds the four lane loads and loads start and stop with the 12.6 fF and 11.0 fF that enable_gen draws (charge over
swing at typ, hand deck). ngspice draws the mismatch of each device in netlist order, which a hand deck of three
inverters confirmed (devices appended after them left their draws alone, devices put before them shifted every
draw). The shared blocks therefore come first, so every run of a sample sees the same draw of them, and the
enable generator gets the same draw in the probe and the readings. The codes, the mux select, bypass, req, rst and upd come from sources of 500 ohm with 50 ps edges, as the
logic and the divider would drive them. The ring and readout are a capacitive load on en, enb and sample, and the
divider one on ck0 and t2, each equal to the charge over swing that the transistor block draws at the corner.

Runs
----

A sample is made of four ngspice runs and one Icarus run, in this order.

=========  ============================================================================  =========  ======
run        content                                                                       time step  cycles
=========  ============================================================================  =========  ======
ring       free-running ring with its readout, the divider and the receiver: the TDC     20 ps      2.5
           step, the loads on en, enb, sample, ck0 and t2, and the receiver delay
probe      the line at coarse 0 and 2 with fine 7, at coarse 2 with fine 11 and at       10 ps      6
           coarse 4 with fine 7; the zero mode with toff and with toff bypassed
readings   segment modes at fine B, gap, lock and lock swapped at fine A                 10 ps      14
model      dll_ctrl on the model plant, fitted to the two runs before, until locked      Icarus     \-
spacing    the codes that the logic holds after lock, lane edges of one cycle            10 ps      5
=========  ============================================================================  =========  ======

The probe gives the coarse code whose fine range holds a quarter of the half period nearest its middle, and the
fine code A there. The readings run holds that coarse code throughout, with every segment at fine B = A + 4 until
the segment modes are read and at A after. The enable generator arms on a start fall while req is high, and it must
see req low for a cycle before it arms again, so a reading takes two cycles. req rises with t2 in the cycle before
the measured one, as the divider drives it, and falls 3/8 of a period into the measured cycle, later than t2. The
arm latch needs req for some time after a lock-mode start fall. The probe's sources are timed from the receiver
delay of the ring run, and the later runs' from the one that the probe measures. The zero modes need no line edge,
so they are read in the probe run, which has the same device list, after a first enable that is left unused.

Every run starts with every code at its lowest, so that the first edges pass the line at every corner whatever the
code latches hold at the operating point. A segment whose latches come up heavy can still pass its first edge too
late to capture, so codes are taken as sure from the third cycle. Every segment code is changed just before ck0
rises, one cycle ahead of the edges that use it, because each segment captures its codes after its own rising edge
while upd is high, and upd is held high. The mux is switched in the cycle before a reading, after the old start tap
has fallen and armed the enable generator, while the start and stop taps of the old and the new mode are all low.
The readings are ordered so that every pair of neighbouring modes has such a time.

Plant fit
---------

The model plant (``model/dll_plant.sv``) is given figures that reproduce every tap time and enable width of the
readings run at its codes:

- each segment's gain and offset, from its rising delays at fine A and fine B;
- the fine span from the mean slope, and the coarse delays of other codes from the probe, shifted onto the
  readings;
- each segment's fall less rise delay, the ck0 duty and the ck0b skew, from the fine A cycles;
- toff as the zero-mode width less the bypassed width, and the tail as the bypassed width;
- for every other mode, the stop path offset that makes the plant's width equal the measured one, the zero mode's
  paths being the reference;
- the TDC step from the ring run, with no dead time, because the dead time cancels in every difference of two
  readings that trim and lock use.

The logic cold-starts on the plant from reset: zero calibration, coarse search, fine lock, orientation offset,
trim and set-point correction, as on the chip. Its readings come from the model ring, which keeps its residue
between enables. Once it has held lock for 32 updates, the codes on its outputs at that moment are the codes of
the spacing run, and the trim offsets and set-point are read through the register port. The search may settle on
a coarse code next to the readings' one, and the segment fit then holds at that code only as far as each
segment's gain and offset carry over.

Figures
-------

==================  ====  ===================================================================================
figure              unit  meaning
==================  ====  ===================================================================================
error_ps            ps    spacing error at the lane ends, the row's figure
line_end_ps         ps    t4 less ck0b in the spacing run
reading_coarse            coarse code of the readings
reading_fine              fine code A
step_ps             ps    TDC step from the ring run
toff_ps, tail_ps    ps    enable generator figures from the zero modes
fine_span_ps        ps    fine code 0 to 15 of a mean segment
width_MODE_ps       ps    enable width of each reading
trim_NAME                 codes, trim offsets, set-point in steps, passes and flags of the model run
NAME_cpu_min        min   CPU minutes of each ngspice run, and cpu_min their sum
==================  ====  ===================================================================================

Results
-------

The table below comes from ``signoff sim`` runs of the bench with the receiver's start-up circuit and the deck
order above, one run at slow, one at fast and one at typ with its six mismatch samples (schematic, 2026-12-21,
the tree of the spacing bench's deck order commit with the segment, mux and logic of that time). Every run found
ck0's first rise in its first input cycle and gave a figure. The ck0 column is ck0's high time less half a period
in the readings at fine A, the line end is t4 less ck0b in the spacing run, and the line error is where the logic
held the model's line end at lock. CPU minutes are the sum of the four ngspice runs, with the readings and spacing
runs alone in parentheses, taken while the machine ran other benches.

==============  ========  ======  ===========  ==========  ======  ============  ============  =========  ============
run             error ps  ck0 ps  line end ps  line error  coarse  fine codes    trim offsets  set-point  CPU minutes
==============  ========  ======  ===========  ==========  ======  ============  ============  =========  ============
typ             17.0      +1.1    +10.3        +10.3       2       6 6 6 6       0 0 0 0       +0.016     4.00 (2.67)
slow            31.1      -0.9    +37.6        +20.7       0       8 8 8 9       0 0 0 0       +0.188     4.43 (3.07)
fast            4.0       +3.2    -0.3         -0.1        4       10 9 10 11    0 -1 0 0      -0.047     4.42 (2.89)
typ sample 1    15.1      +0.6    +6.5         +8.7        2       7 6 7 5       +1 +1 +1 0    -0.078     4.11 (2.72)
typ sample 2    28.7      +1.6    +9.7         +9.7        2       7 6 6 6       0 0 0 0       -0.109     3.77 (2.33)
typ sample 3    10.3      +1.7    +4.4         +2.0        2       5 6 5 6       +1 +1 0 +1    -0.344     3.67 (2.28)
typ sample 4    14.4      -0.6    +6.2         +3.9        2       6 7 7 5       0 +1 0 -1     +0.047     3.78 (2.50)
typ sample 5    14.5      -0.5    +8.9         +7.1        2       5 7 6 5       0 +1 0 0      -0.172     3.69 (2.38)
typ sample 6    31.8      +3.6    +4.8         +17.7       2       6 7 7 7       0 +1 +1 +1    +0.250     3.65 (2.46)
==============  ========  ======  ===========  ==========  ======  ============  ============  =========  ============

The spacing row is met at typ and fast and missed at slow, and the mismatch row is missed in samples 2 and 6. The
intervals at the lane ends, from 0 to 45 degrees up to 315 to 360 degrees (lane 0, the other lanes within
0.1 ps), show where the error sits:

==============  ==================================================
run             intervals less 250 ps
==============  ==================================================
typ             +2.6 +5.3 +1.8 -12.5 +5.1 +9.4 +5.3 -16.9
slow            +6.5 +7.1 +3.0 -25.8 +12.8 +16.2 +11.2 -31.1
fast            -0.2 +0.7 +1.3 -1.5 -2.0 -1.2 -1.2 +4.0
typ sample 2    +7.2 +1.9 +0.7 -11.0 +12.6 +11.9 +5.3 -28.7
typ sample 6    -1.3 +5.7 +1.7 -6.2 +5.1 +18.2 +8.7 -31.8
==============  ==================================================

The worst interval is 315 to 360 degrees in every run that misses. It ends on ck0's next rise and starts on t3's
fall, so it is short by t3's high time less ck0's. ck0 is high within 3.6 ps of half a period, and at slow the
segments fall 4.6, 9.7, 9.4 and 7.7 ps later than they rise (plant fit of the readings), so t3 is high about
24 ps longer than ck0. The 135 to 180 degree interval is short by the line end's lateness against ck0b. At slow
the logic held the model's line 20.7 ps late at lock with a set-point of 0.19 steps (6 ps), and the readings give
the gap mode's stop path 26.7 ps longer than the zero mode's, against 1.1 to 2.1 ps for the segment modes and
-21.4 and +19.6 ps for lock and lock swapped. How the rest of the 20.7 ps arises on the model was not traced.
Trim compares rising edges and corrects neither share. Both lie outside the receiver, in the segments' rise and
fall delays, the mux paths and the lock point.

The first table below comes from one ``signoff sim`` run of the bench at typ with its mismatch samples (schematic), made
with the receiver of switched loads and a toggle, and with the ring, segment, spine and logic of the same tree.
Samples 3 to 6 were stopped before they finished to leave the machine to other runs, so they have no figures.
The ck0 column is ck0's high time less half a period, and the interval column is the 315 to 360 degree interval
less 250 ps, both in the measured cycle at the lane ends.

==============  ========  ======  ============  ===========  ============  ============  =========  ============
run             error ps  ck0 ps  315-360 ps    line end ps  fine codes    trim offsets  set-point  CPU minutes
==============  ========  ======  ============  ===========  ============  ============  =========  ============
typ             22.1      +0.5    -22.1         +15.4        6 6 7 6       0 0 0 0       +0.078     4.97 (3.43)
typ sample 1    12.3      +0.1    -12.3         -0.3         4 5 7 6       -1 -1 +1 +1   -0.250     6.71 (4.69)
typ sample 2    12.4      +0.7    -12.4         +16.5        6 6 6 7       0 -1 0 +1     +0.422     5.31 (3.68)
==============  ========  ======  ============  ===========  ============  ============  =========  ============

The coarse code is 2 in every run. In sample 2 ck0 is now high 0.7 ps over half the period, against 16.7 ps with
the previous receiver, and the 315 to 360 degree interval is 12.4 ps short instead of 43.3 ps. Sample 1 went from
14.3 to 12.3 ps. At typ without mismatch, however, the figure rose from 4.7 to 22.1 ps. ck0 is high within 0.5 ps
there, and the segments are within 7 ps of each other, but the line end sits 15.4 ps late against ck0b, so the 135
to 180 and 315 to 360 degree intervals are 18.4 and 22.1 ps short. The logic on the model held a line error of 8.5
ps at lock, where the previous run held -1.9 ps, and took no trim pass. The TDC step of the ring run fell from 22.7
to 17.7 ps with the resized ring, and the lock and lock swapped widths now agree within 2 ps, so the plant fit and
the lock point have moved with the ring, the segments and the logic together, and the run does not separate their
shares. In sample 1 the ring run timed the receiver's second rising edge one period late (2445 ps), because the
receiver missed its first input edge there; the probe measures the receiver delay again from its own cycles, so the
later runs were timed right. A sample took 5.0 to 6.7 CPU minutes on a loaded machine, over the 2 minutes planned,
and the readings run of 14 cycles carries half of that. The bench was not shortened.

The figures below come from one spacing bench run at each corner and one run of the six mismatch samples at typ
(``signoff sim``, schematic), made one after the other with the previous receiver (two resistor-loaded stages and
cross-coupled converters). Codes are the coarse code, the four segment fine codes, the trim offsets and the
set-point that the logic held after lock on the model. CPU minutes are the sum of the four ngspice runs of a
sample, with the readings and spacing runs alone in parentheses.

==============  ========  ===========  ======  ============  ============  =========  ============
run             error ps  line end ps  coarse  fine codes    trim offsets  set-point  CPU minutes
==============  ========  ===========  ======  ============  ============  =========  ============
typ             4.7       +1.5         2       6 5 5 6       +1 0 0 +1     -0.047     3.86 (2.68)
slow            16.5      +12.7        0       8 8 9 8       0 0 0 0       -0.234     3.71 (2.51)
fast            17.1      -5.1         4       11 10 10 11   +1 0 0 +1     -0.031     3.69 (2.61)
typ sample 1    14.4      +0.1         2       5 6 6 6       0 +1 +2 +1    +0.109     4.36 (2.97)
typ sample 2    43.3      +3.1         2       7 5 7 8       +1 -1 +1 +2   +0.031     5.16 (3.66)
typ sample 3    8.3       -0.1         2       6 6 5 6       +1 +1 0 +1    -0.172     4.74 (3.32)
typ sample 4    14.8      +3.0         2       4 6 5 6       -1 +1 0 +2    -0.078     3.74 (2.52)
typ sample 5    10.5      -0.5         2       6 5 7 6       0 -1 0 0      +0.094     3.79 (2.48)
typ sample 6    24.2      -3.7         2       6 7 6 5       0 +1 0 0      -0.344     3.12 (2.07)
==============  ========  ===========  ======  ============  ============  =========  ============

The line end is t4 less ck0b, and the set-point is in TDC steps. At typ every interval is within 4.7 ps. At slow
the 135 to 180 degree interval is 16.5 ps short: the lock and lock swapped modes read 10 ps short and long and the
gap mode 10.7 ps long (mux path offsets against the zero mode), so the line end sits 12.7 ps late against ck0b. At
fast every segment falls 4 ps earlier than it rises, so t3 is high 16 ps short of t0 and the 315 to 360 degree
interval is 17.1 ps long. Trim compares rising edges only and corrects neither.

The mismatch row misses in sample 2 only. Its worst interval is the 315 to 360 degree one, which follows the high
times of ck0 and of the line taps, because the complement phases are the taps' falling edges. In sample 2 ck0 is
high 16.7 ps over half the period and the segments fall 5 to 15 ps later than they rise, so that interval is 43 ps
short. Sample 6 reaches 24.2 ps. An earlier run of the six samples, on the receiver before
its last change, gave 9.5 to 90.1 ps, with ck0 high 33 ps long in its worst sample. The three runs of every sample
show the same ck0 high time within 0.5 ps, which confirms that they share one mismatch draw. The CPU minutes of the
samples were taken while the machine ran other benches, and range from 3.1 to 5.2.

Cost
----

A sample takes 3.7 to 4.4 CPU minutes in the runs above, against the 2 minutes planned: about 0.4 for the ring
run, 0.8 to 1.2 for the probe, 1.6 to 2.1 for the readings and 0.6 to 1.1 for the spacing run. The full deck
carries 25 input cycles at a 10 ps step. The readings need two cycles each, because the enable generator must
see req low for a cycle before it arms again, and a 20 ps step moved enable widths by up to 3.7 ps (design
notes below). Two cuts were made or weighed:

- The lanes left the probe and readings and the enable generator left the spacing run, each replaced by its input
  load, which takes about 80 and 110 of some 770 devices out of those runs. The runs before took 3.1 to 5.2 CPU
  minutes on the same loaded machine, so the saving could not be told apart from the load.
- Running the readings on from the probe in one deck would save one operating point and the readings' first
  cycle, but the readings' codes follow from the probe's timing, which an ngspice run cannot feed back to itself.

The row's budget is not met, and the bench was not shortened further.

The cost was taken apart again on the circuits of commit 1a6c71c (schematic, ``signoff sim signoff/ottaro.toml
spacing --corner typ --samples 0``, build/cpu_spacing/before-typ), where the bench took 137.6 CPU seconds by
``/usr/bin/time -v`` with one other run beside it. The operating points were timed in hand runs of the same decks
(a 4 ps transient, ngspice's analysis time), as they stood and without the plain Newton attempt that fails ahead of
gmin stepping (``.option noopiter``).

========  =========  ===========  ===========  ===============  =================
run       simulated  time points  CPU minutes  operating point  without Newton
                                               (s)              attempt (s)
========  =========  ===========  ===========  ===============  =================
ring      5.0 ns     368          0.13         5.6              3.3
probe     13.5 ns    1516         0.62         1.8              1.2
readings  29.5 ns    3281         1.03         2.3              1.1
spacing   11.5 ns    1247         0.46         2.8              3.0
========  =========  ===========  ===========  ===============  =================

The probe, readings and spacing runs sit at their 10 ps maximum step for about 90% of their time points, so their
cost follows their simulated cycles, and no cycle can go:

- the probe holds two start cycles, after which the codes are sure, and one cycle for each of its four line states;
- each reading takes two cycles, because the arm latch must see req low for a whole cycle before it arms again,
  and the plant takes a figure from each of the seven modes;
- the spacing figure still moved between the third, fourth and fifth cycles of the same run (14.9, 16.3 and
  17.0 ps, with ck0 high 0.64, 0.90 and 1.02 ps over half the period), so the measured cycle is not late enough to
  spare one, and the spine notes (cost) show the segments drifting for tens of ns.

The ring and readings runs now skip the plain Newton attempt, which saves about 3.5 s a sample, and every run keeps
only the vectors that it writes. All four runs skipped it at first. Their operating points agreed within 3.3 uV at
typ, but at fast and in sample 1 the probe's coarse delays moved by 0.03 and 0.06 ps, and the logic on the model
then took another trim decision. At fast segments 1 and 2 held fine 11 and 11 with no trim offset in place of 12
and 10 with an offset of -1 on segment 2, and the spacing figure moved from 9.29 to 9.44 ps. In sample 1 segment 4
held fine 6 in place of 5, and the figure moved by 0.005 ps. Both moves lie within the 0.3 ps that the time step
resolves, but they show the logic at a tie there, so the probe and the spacing run, which gained nothing, keep the
attempt. The readings' figures did not move in any run. The floating plates of the open bank capacitors are a
likely cause of the probe's sensitivity, because their operating point depends on the solver's path (a KLU solve
of the spine deck put them 0.59 V away), but this was not traced.

The table compares the bench of commit 1a6c71c (before) with the present one (after) on the same circuits. CPU
seconds are those of the whole ``signoff sim`` run under a load of five to seven other jobs, with the typ runs side
by side. Every printed figure of the present bench matched the bench of commit 1a6c71c at typ, at fast and in both
samples, except the ring's loads in the fourth decimal of a fF.

==================================  =====  ========  ===========  ======  ============  =========
run                                 CPU s  error ps  line end ps  coarse  fine codes    set-point
==================================  =====  ========  ===========  ======  ============  =========
typ, before (before2-typ)           155.1  16.997    10.26        2       6 6 6 6       +0.016
typ, after (after-typ, first form)  158.6  16.997    10.26        2       6 6 6 6       +0.016
fast, before (before-fast)          204.2  9.287     -0.54        4       12 10 11 11   +0.016
fast, after (after3-fast)           183.2  9.287     -0.54        4       12 10 11 11   +0.016
typ sample 1, before and after      \-     15.088    6.48         2       7 6 7 5       -0.078
typ sample 2, before and after      \-     28.714    9.68         2       7 6 6 6       -0.109
==================================  =====  ========  ===========  ======  ============  =========

The runs are in build/cpu_spacing. The samples are from ``--samples 2 -j 1`` (before-s2 and after3-s2, 500.5 and
501.0 CPU seconds for the nominal run and both samples). Whole-run CPU moves by more than the saving with the
load, so the saving shows only in the operating point times above. At slow the first form, with every run skipping
the Newton attempt, printed the same figures as before (16.64 ps, before-slow and after-slow), so the present form
was not run there.

Merging the probe and the readings into one transient was weighed again. The readings' codes follow from the
probe, so the run would stop after the probe's last wavefront, and a mux change from the probe's zero mode to
segment 1 leaves no time with every tap low, so a transition cycle would be needed. That costs about what the
saved operating point and start-up gain.

Design notes
------------

A first line table stepped every coarse code with the four segments at fine 0, 15, 0, 15 and the reverse in turn,
to time both ends of the fine range in one cycle. A segment's delay depends on the edge that the segment before it
drives, and that edge depends on the other segment's code, so segments at equal codes read up to 56 ps apart. The
probe now holds the four segments at one code.

With a 20 ps largest time step the lane-end intervals moved by up to 1.2 ps against a 5 ps step, and with 10 ps by
0.3 ps. A readings run at 20 ps gave enable widths less their tap time differences 0.5 to 3.7 ps away from the
same run at 10 ps, unevenly over the modes, which is as large as the trim steps. Every run but the ring run uses
10 ps. A tighter local truncation tolerance (trtol of 1) cost as much as a 10 ps step and was no more accurate.

In the spacing run the first cycle after the codes are captured read up to 3.6 ps away from the next. The
receiver's coupling capacitors start at their mean charge, which is close to their steady state but not at it,
because the inverters they drive load them unevenly over a cycle. ck0's high time then grows by about 1.7 ps over
the first six cycles, and the spacing figure at typ fell from 63.9 ps in the third cycle to 62.5 ps in the fifth
and 62.1 ps in the eighth (spacing deck at typ, schematic). The fifth cycle is measured.

The enable generator arms on a start fall while req is high and needs req low for a cycle before it arms again.
With req high in every cycle the readings run made one enable and no more, so readings now come every second
cycle. A mux switch between the zero mode and segment 1 has no time with every tap low, because ck0 and ck0b are
complements, and at slow an enable in flight was cut by the switch and the next reading never armed. The mux now
switches in the idle cycle before each reading, and the readings are ordered so that neighbouring modes share a
time with their taps low. At slow the probe's first reading armed only partly, because req fell 140 ps after the
lock-mode start: the receiver is 175 ps slower there than the nominal delay that the probe timed req from. req
now falls 3/8 of a period into the measured cycle. A later receiver came out at 835 ps at slow, and the probe then
found no line edge where it looked, so the probe's sources are now timed from the receiver delay that the ring run
measures.

The readings give the tap mux's path offset of each mode against the zero mode, as the widths less the tap time
differences less toff and the tail. With the receiver and the mux as they stood in the first working runs of the
bench, modes that start from ck0 or ck0b read long and modes that stop on ck0b read short, against near zero for
the segment modes between line taps:

======  =========  ======  ============  ======  ===============
corner  segment 1  lock    lock swapped  gap     segments 2 to 4
======  =========  ======  ============  ======  ===============
typ     +35.9      +23.7   -24.5         -27.0   -2.4 to +1.7
slow    +31.1      +12.0   -11.8         -16.1   -1.7 to +2.9
fast    +35.3      +27.9   -27.9         -30.5   -0.7 to +1.1
======  =========  ======  ============  ======  ===============

The figures are in ps, from the readings runs of the spacing bench at each corner (schematic). At typ ck0 and ck0b
rose in 81 and 90 ps (20 to 80%) and the line taps in 130 ps, so the mux saw the receiver's edges and the
segments' edges at different points of their swing. Trim copied the segment 1 offset into the first segment,
which came out 35 ps short at the taps at typ. In the runs of the results below the offsets are within 3 ps at
typ and 5.2 ps at fast, and up to 10.7 ps at slow, where lock, lock swapped and gap change sign against the
table above.

With the switched-load receiver the bench gave no figure at slow, at fast, or in samples 3 and 6 of the
verification run of 2026-12-21 (commit a699da4). The receiver's toggle can miss its first input cycle after the
operating point (at slow ck0 first rose at 3.2 ns against 0.63 ns), so the readings deck found no enable in its
first window at slow, and the ring run found no second ck0 rise within its 5 ns at fast. A node set of ck0 and the
toggle's slave low in both decks gave 9.9 ps at fast, but slow failed as before and three of six mismatch samples
then stopped in the same way, so it was not kept.

The receiver now has a start-up circuit that sets the toggle's state at the operating point (receiver notes,
start-up), and in every run of the results above ck0 first rose in the first input cycle (1.26 ns at slow and
0.89 ns at fast in the probe runs, against the crossing at 0.5 ns). Its first version, a node that is high at DC,
gave 8.06 ps at fast, but the spacing run at slow found no operating point, with and without a node set of the
receiver's start state. Every deck now carries a node set with the receiver's start node and slave output low,
which is the state that the circuit sets, and with the present circuit every run found its operating point.

The spacing at slow rose from 16.6 ps (verification run of commit 37eacd2) to 26.5 ps (verification run of commit
62fb51a), over the 25 ps limit, with no change to the bench or the circuits. The model's plant now captures new
codes in input cycle 1, as the divider's strobe and the segment latches do (model notes), and the logic on the
model ended its hold on the other of the two fine codes that a settled loop dithers between: fine 8, 9, 9, 9 in
place of 8, 9, 8, 9, one fine LSB (10.1 ps) later. The model's line end rests 27.8 ps late at slow, the static error
of the loop bench at slow, so the later code takes the 315 to 360 degree interval 10 ps further short. The row had
therefore been met in one dither state only. The same change moved the trim offsets and set-point of samples 2 and
6 (28.7 to 23.1 ps and 31.8 to 37.4 ps). There is no fix in the bench: the spacing at slow follows the lock point
at slow, which the lock pair's unequal edges set (closed-loop notes, lock point), and it is listed in the pending
list until that is mended.
