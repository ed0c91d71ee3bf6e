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

The 160 fF enable load of the first bench was far above the real one. The ring puts about 7 fF on en and
11 fF on enb, and the bench now loads en, enb and sample with the ring and readout themselves plus 10 fF of
wire on each enable. On that load the first-cut drivers (12/28 um outputs behind 4/10 um predrivers) still
lost every pulse under about 60 ps at typ, with en peaking at 2 % of vdd for a dt of 50 ps, because the
predrivers were loaded by 40 um of output gate. The outputs are now 2/4.5 um.

Smaller drivers alone did not close the gap. Each stage here takes 40 to 50 ps at typ, and a pulse of
90 ps at enablex died in three stages (dt of 50 ps, 2.5/6 um outputs). An enable gate built on the wait
nodes, with the first edge through a two-high pmos stack and both-seen as a nor, took 100 ps to rise and
was dropped as well.

en then ended a fixed delay after the second edge, now called the tail. Two inverters after the
both-seen nand feed the enable gate, so en is at least the tail wide and no time difference is lost in
the drivers. The narrow pmos of the first inverter sets the tail, about 146 ps at typ. To
stay within 70 devices the nand lost its split stack, and a stop-first dt reads 6 to 9 ps wider than the
same start-first dt at typ.

Near zero the width still grows slower than dt. At typ it moves by less than 5 ps up to a dt of 10 ps and
by 6 to 11 ps at 20 ps. A second edge that comes within about 50 ps helps the first one pull enablex
down, so en rises up to 10 ps earlier, and the end of en moved 15 ps for the first 20 ps of dt.
Wider seen inverters (2/6 um) and a 5 um parallel pair changed neither. The width grows by one TDC step
over its value at a dt of 0 only at a dt of about 30 ps at typ, 45 to 50 ps at slow and 17 to 22 ps at
fast, so about 1.5 steps of dead zone remain, and at +5 and +10 ps the width is up to 1 ps below its
value at 0 (typ and slow).

The bench with the ring and readout as load has no operating point at slow and -40 C: gmin and source
stepping both fail and the transient does not start. Which block keeps the solver from converging has not
been found, so the enable generator is unverified at that corner, and at fast with 125 C and 1.14 V.

Delayed stop
------------

The enable generator now compares start with stop delayed by a fixed toff. The enable runs from the first of
start and the delayed stop to the second, plus the tail, so near lock it is about toff plus the tail wide and
its width is linear in the time difference through zero. The arbiter decides only near dt = -toff, where
sign goes high (the delayed stop came first). Below that point the logic folds the count on the count of the
tail alone (F). The bypass input selects the undelayed stop through the same two nand gates, and the start
path has a matching pair, so a zero-mode enable with bypass high is the tail alone.

With the stop delayed, the stop flop must become ready after the previous cycle's delayed stop and before
the earliest delayed stop of the measured cycle. For a sign that is right within half a period less 100 ps
either way, that is a window about 200 ps wide, centred toff after the start fall, whatever the frequency.
The arm delay from the start fall to a ready stop flop therefore has to match toff, not merely be short.

The stop delay was first four inverters with 1/2 um loads, 265 ps at typ and 382 ps at slow, and the arm
path took up to 310 ps to a ready flop. Lighter loads and faster arm devices brought toff to 192 ps at typ,
but the arm path then scaled by more than three from fast to slow against less than two for toff, so the
window centre moved by about 110 ps between the corners. A chain of nor gates, to give toff the arm path's
pmos stacks, kept the same ratio and was dropped. The arm devices are back at their first sizes and the
inverter loads are set so that the two corners share the error (0.5/1 um loads).

Arming from a tap ahead of the mux was tried with a request flop clocked by t3. In lock mode the start is
low when t3 rises, and the arm stack is level sensitive, so the block armed at the flop output, one cycle
early and only an eighth of a period before the start rise. No single tap serves every mode: each one either
races req, which changes on t2, or lies on the start fall of some mode. The request latch is clocked by the
start pin instead, ahead of the input gates. Clocked after them, it lost the request at slow and 600 MHz,
because req falls a quarter period after the lock-mode start falls at the mux input, and the mux fall and
the two gates took about 400 ps of that.

rst now also pulls disarm high through its own pmos and clears the sign latch. Before, disarm could rise only
while start was low, so a reset with start high left the flops and the sign in whatever state power-up gave.

The first detector offset bench read 21.5 ps at slow, and a check deck gave a lock enable 12 ps wider than a
zero-mode enable at 600 MHz but 6 ps narrower at 500 MHz, with the mux outputs within 2 ps of each other.
The difference sat in the toff inverters and came from the simulator's default truncation-error tolerance
(trtol of 7), which let the time step grow across their slow edges. With trtol at 1 the two enables differ
by 2.3 ps and the path from the mux to the flops by 1.5 ps. The detector decks set trtol to 1, which takes
about 1.9 times the iterations.

Measured figures
----------------

The figures below come from check decks run by hand on the schematics (mux, enable generator, ring and
readout from 50 ohm sources with 40 ps edges, 500 MHz, trtol of 1), except the offset, which is the
detector_offset bench (schematic) run at each corner from commit ad65c73. toff is the lock enable at zero difference less the tail, and the tail is the
zero-mode enable with bypass high. The slope is the change of the lock enable from -20 to +20 ps over
40 ps, and the power is the supply of each block over four input cycles that hold one measurement.

========================================  =====  =====  =====
figure                                    typ    slow   fast
========================================  =====  =====  =====
toff (ps)                                 180    255    130
tail, narrowest enable (ps)               146    205    103
lock enable at zero difference (ps)       326    460    233
slope near zero (ps per ps)               0.98   0.89   0.91
zero-mode less lock enable (ps)           -0.3   -0.5   0.3
detector offset, bench (ps)               1.7    2.8    1.3
enable generator power (uW)               126    109    147
tap mux power (uW)                        302    209    451
========================================  =====  =====  =====

At 600 MHz the sign is right from -825 to +800 ps at typ, down to -775 ps at slow and up to +775 ps at
fast (check decks with trtol of 1, bisected to 25 ps, on the side where each corner binds). The limit is
733 ps either way. Run from power-up with every node at ground, the check deck also settles and measures at
ss, -40 C, 1.14 V (449 ps enable at zero difference) and at ff, 125 C, 1.14 V (294 ps).

In the TDC bench at slow, the reading nearest the fold (dt of -280 ps, the sign high) counted 2 steps where
the tail alone counts 4.6, and the next reading was in line. A check deck at slow through the mux, the
enable generator, the ring and the readout swept the lock pair from -300 to -245 ps in 5 ps steps at
500 MHz (trtol of 1) and measured en and enb at half supply. The narrowest en was 203.4 ps at -270 ps, where
start and the delayed stop arrive within 4 ps of each other, against 205.1 ps for the tail alone, and en
grew on either side to 219.5 ps at -300 ps. enb was 14 to 15 ps narrower than en throughout, the same as
for the tail alone. The enable is therefore never more than 2 ps short of the tail at the fold. The short
reading came from the ring, which stopped with taps 20 and 0 both between the rails (see the Vernier ring
notes).

Arming and the mux fall
-----------------------

The arm latch takes req while start is high and arms when start falls. In lock mode req rises a quarter
period after ck0b falls and falls one period later. With the pull-up mux at slow and 600 MHz the start
output falls 240 ps after ck0b, before req rises (417 ps), so req is taken in the next start-high phase and
the arm node rises at the following start fall, about 140 ps before req falls. A mux whose fall is slower
than the quarter period takes req in the same cycle instead, and then the arm node has only until the next
start rise. In the check deck with a 490 ps fall it rose 490 ps after the start fall and was discharged at
the start rise before disarm fell, so nothing armed. The start fall therefore has to stay within about
250 ps at slow and 600 MHz.

The enable output stages are 2.5/5.6 um behind 2.4/6 um and 2.4/4.8 um predrivers for the ring with doubled
stage enables. In the check deck at slow and 600 MHz, enb falls 10 ps after en rises and rises 7 ps after en
falls (8 ps and 6 ps at typ).

Detector offset with the resized ring
-------------------------------------

The detector offset bench (schematic, signoff sim) with the ring and enable generator of commit 7191d90 gave
the figures below, at the three corners and at the crossings of runs/crossings.toml. The CPU time is the
user time of the run. The ring and the enable generator hold no passive device, so slow and slow_bcs, and
fast and fast_wcs, run the same transistors and give the same figures.

=================================  ===========  ================  =============
corner                             offset (ps)  slope (steps/ps)  CPU (minutes)
=================================  ===========  ================  =============
typ                                0.76         0.0502            4.0
slow                               1.61         0.0429            3.8
fast                               2.88         0.0726            3.9
slow_cold (ss, -40 C, 1.14 V)      4.30         0.0404            3.9
fast_hot_low (ff, 125 C, 1.14 V)   2.07         0.0537            4.2
fast_wcs (ff, -40 C, 1.26 V)       2.88         0.0726            4.2
slow_bcs (ss, 125 C, 1.14 V)       1.61         0.0429            3.0
=================================  ===========  ================  =============

The bench now also has an operating point at ss, -40 C and 1.14 V with the ring and readout as load.

Detector offset with the drawn ring
-----------------------------------

The verification run of commit a699da4 (drawn ring, extraction) gave 8.09 ps at slow, with a fitted slope
of 0.0248 steps a ps. A rerun of the same bench from commit ba20273 gave 8.09 ps again (signoff sim,
4.0 CPU minutes). Two parts were found in it.

The first is the mux. A check deck at slow (the detector offset deck cut to four zero-mode readings and
lock readings at -40, 0 and +40 ps, drawn ring, trtol of 1, run by hand) gave a lock enable at zero
difference of 461.2 ps against 458.6 ps for the zero-mode enables, which moves the crossing by about
-2.7 ps. The paths from ck0b to the start output differed by 21 ps between the two modes, because lock
mode runs on the complement select lines, which droop as a stack discharges, and zero mode on the true
lines, which the bench holds stiff (see the tap mux notes). With both polarities driven alike the same
deck gave 459.8 ps against 460.3 ps.

The second is the reading itself. In the rerun the eight zero-mode counts ranged from 11 to 14 steps, so a
held position carries about 0.65 steps rms of error. The zero count Z is fitted to the unwrapped positions
of its block and the lock count to those of the sweep, and with 8 zero-mode readings against 17 lock
readings Z was the weaker of the two. For independent position errors of 0.65 steps the crossing then
scatters by about 3.4 ps rms at slow, and by 2.2 ps rms with 12 zero-mode readings.

The runs below are signoff sim runs of the detector offset bench on the drawn ring with the matched mux
(commit 7f8a1d8 with 12 zero-mode readings, and the deck with 17 zero-mode readings that followed it),
except the two hand runs, which ran the deck with 17 zero-mode readings on the same netlists. The hand run
at slow and the bench at slow read 2.81 and 3.33 ps from the same deck and subcircuits, which were only
included from other files.

================================  =========  ===========  ================  =============
corner                            zero-mode  offset (ps)  slope (steps/ps)  CPU (minutes)
                                  readings
================================  =========  ===========  ================  =============
typ                               12         0.09         0.0447            4.7
slow                              12         0.68         0.0305            4.0
fast                              12         0.26         0.0576            5.2
slow_cold (ss, -40 C, 1.14 V)     12         5.89         0.0255            4.8
fast_hot_low (ff, 125 C, 1.14 V)  12         2.72         0.0431            4.5
slow, hand run                    17         2.81         0.0260            4.2
slow_cold, hand run               17         0.61         0.0286            4.8
typ                               17         1.89         0.0414            4.5
slow                              17         3.33         0.0260            3.9
fast                              17         0.38         0.0605            4.9
fast_hot_low (ff, 125 C, 1.14 V)  17         1.18         0.0394            4.2
slow_cold (ss, -40 C, 1.14 V)     17         0.61         0.0286            4.2
================================  =========  ===========  ================  =============

A check deck at slow_cold, cut as above, gave zero-mode enables of 446.6 to 449.7 ps (448.4 ps mean) and a
lock enable at zero difference of 448.0 ps, so the circuit is matched there too, and the 5.89 ps came from
the readings. The first seven figures scatter by 2.7 ps rms, more than the estimate for independent
errors. The ring's tap errors repeat with its phase, and a count of 12 steps visits only seven of the 42
states, so they do not average out over a block. A slot more or less moves every later reading to another
ring phase, which is why the figures change from deck to deck. The deck now takes 17 zero-mode readings,
as many as the sweep, at about 15% more time.

Bench cost
----------

The detector decks take 8 to 9 CPU seconds a reading with the truncation-error tolerance at 1.
Three cuts were tried on the detector offset deck and none was kept:

===================================================  ==========  =============  ===========
deck                                                 corner      CPU (minutes)  offset (ps)
===================================================  ==========  =============  ===========
17 lock readings, 8 zero-mode, tolerance 1           typ         4.2            0.76
same, tolerance 2                                    typ         3.4            1.24
9 lock readings (10 ps apart), 6 zero-mode, 1 flush  slow        2.2            5.06
===================================================  ==========  =============  ===========

The first two rows are hand runs of the deck, the third is the detector offset bench, all on the schematic
at commit 7191d90 (user CPU time of ngspice). The offset is
the difference of two block means, and each held position carries the ring's own error (see the Vernier
ring notes), so fewer readings take the figure to the limit. A request held high to get one reading every
input cycle gave one enable and no more, because the arm latch needs req low between measurements.

With the drawn ring the detector offset deck at slow takes about 7.5 CPU seconds a reading (9967
Newton iterations for 2070 accepted and 565 rejected time points in the ten slots of the check deck
above, 90% of the time in device evaluation). Only a fifth of the time points fall while en is high,
and the rest come in bursts at every clock edge, about 200 accepted points a reading. The options below
were compared on that check deck at slow, hand runs, user CPU seconds of ngspice, with the enables taken
at half supply. The first four rows have the mux before its select drivers were matched, the rest the
present mux.

=========================================  ===========  ==========  ============  ==========================
deck                                       CPU (s)      iterations  zero-mode en  lock en at -40 / 0 / +40
                                                                    (ps)          (ps)
=========================================  ===========  ==========  ============  ==========================
trtol 1, max step 50 ps (the bench)        80.4         9967        458.6         421.8 / 461.2 / 498.7
trtol 7                                    47.3                     456.3         427.7 / 475.9 / 491.1
trtol 1, gear integration                  116.0        13810       462.8         424.0 / 463.6 / 499.0
trtol 1, ck0 held low                      79.2         9936        459.4         421.9 / 460.0 / 498.6
trtol 1 (the bench)                        82.3                     460.3         421.4 / 459.8 / 498.8
trtol 1, max step 200 ps                   81.9         9906        460.6         421.4 / 461.5 / 498.8
trtol 2                                    64.1         7611        460.7         416.4 / 460.5 / 498.8
trtol 1, vntol 1e-4, abstol 1e-10          79.1         9411        460.3         421.4 / 461.2 / 498.6
trtol 1, vntol 1e-5                        80.5         9736        460.3         421.4 / 461.6 / 498.7
=========================================  ===========  ==========  ============  ==========================

Repeated runs that differ only in such options spread by about 1 ps at trtol 1. trtol of 2 moved the lock
enable at -40 ps by 5 ps and trtol of 7 moved it at 0 by 15 ps, and the other options saved at most 5%
of the iterations, so the bench keeps trtol of 1 and a 50 ps step. Held low, ck0 saved nothing, since it
reaches only unselected leaves and dummies. The reading count is set by the sweep and by the scatter of
Z, so the deck stays at 3.9 to 4.9 CPU minutes a corner, over the 2 minutes planned for it.

The TDC bench has 126 readings at 500 and 600 MHz, of which 101 are the sweep and 19 the zero counts and
flushes, and it took 18.0 CPU minutes at slow (commit 7f8a1d8), against 6 planned. To fit, a reading
would have to cost about 3 CPU seconds instead of 8.6, which none of the options above comes near.

The deck was measured again as user plus system time of whole `signoff sim` runs (``signoff sim
signoff/ottaro.toml detector_offset --corner CORNER --out build/cpu_base/detector_offset-CORNER``, drawn ring,
`/usr/bin/time -v`): 2.90 CPU minutes at typ (commit 8c810c9), 2.88 at slow (82a5074) and 3.05 at fast
(a30beea), with offsets of 1.89, 3.33 and 0.38 ps, the figures of the earlier runs of this deck. The verification run's 5.5 to 6.9 minutes
were wall minutes on a loaded machine. A hand run of the typ deck with acct (build/cpu_hand/det) made 41,984
Newton iterations over 8741 accepted and 2407 rejected time points, and 94% of its time went to device
evaluation. Each zero-mode slot holds about 213 time points and each lock slot about 247, spread over the
whole slot at 10 to 25 ps a step, so the 50 ps maximum step never binds. The reset cycle and the two flushed
slots hold 560 points (6.4%), the flushed lock slot 238 (2.7%) and the time after the last reading 104 (1.2%).
Every other slot is one of the 17 zero-mode or 17 lock readings that the row needs.

The KLU solver was tried on the same deck (build/cpu_hand/det_klu): 165 against 171 CPU seconds, with an
offset of 1.68 ps against 1.89 ps. A side-by-side run of the line deck under the same load gave 141.6 s
with KLU and 143.3 s without (see the segment notes), so the solver saves nothing measurable, and the deck
keeps its options and its slots. User time varies with the load of the machine: the line deck took 128 to
224 CPU seconds in three runs with the same options on this machine within an hour.
