dll_ctrl notes
==============

Design
------

The control logic runs on clk_logic, a quarter of the input rate, and takes one TDC reading a cycle. The readout's
ring state and period are decoded ahead of their register, the position is formed after it, and the count is the
forward phase advance since the previous reading, modulo the 672 positions of the two counters. The count is
registered once more, so every reading reaches the loop one update after it is sampled. Every reading is worked in
1/64 of a TDC step.

Each reading is the count, negated or not, plus an offset that depends only on the mode, the arbiter's sign and
the calibration. The offsets (one for the blocks, one for the loop) are formed beside the decode from Z, F, e and
the set-point and are registered with the count, so one adder lies between the count and each reading. A block
reading is not formed on its own: its offset, the count (or its complement, with the negation's one as a carry)
and the block sum are added in carry-save form, so one carry chain lies between the count register and the sum.

A block's decision (the next mode, the next code) is taken on the edge of its last reading. The figures drawn
from its sum (Z, F, e, the fine LSB, the set-point correction and the search's step back to the nearer code) are
written one edge later from the registered sum, which stays in place until the next block's first reading. The
set-point correction is held for one more edge before it is added, and an early search block is kept from the
registered sum too, so that no register enable waits for the sign of a sum.

Near lock the enable is toff + tail + dt wide, so the reading is the count less the zero-mode count Z. When the
arbiter says that the delayed stop came first, the enable is tail - toff - dt wide, and the reading folds onto the
same line as 2F - Z - count, where F is the count of the tail alone. Lock swapped readings are negated, the
set-point is subtracted after that negation, and the loop subtracts the orientation offset e as well. A positive
reading means a late line end, and the integrator moves against it.

The integrator holds 4 integer and 8 fraction bits and moves by r/16 of a code each lock-mode update. The two bits
of the reading below an integrator LSB are carried to the next update, so a fractional Z, e or set-point keeps its
mean. The integer part goes to every segment, and the top two fraction bits add one LSB to one, two or three
segments in rank order. Each segment code (integer, fraction LSB and trim offset) saturates at 0 and 15, and the
integrator is clamped at both ends.

Start-up
--------

The sequencer runs these states. Readings of a block are taken only when no output changed on the two edges
before them, so every block drops the readings measured while the mux, the codes or the ring changed. Each reading
also carries a block tag, which toggles when a block ends and when the trim solver hands back, so a reading still
in the pipeline at that edge joins no block.

===== =========== ======================================================================================
state name        action
===== =========== ======================================================================================
0     wait        16 cycles after reset, or until the control register is written
1     zero        Z from 2^L zero-mode readings (sel 7)
2     tail        F from 2^L zero-mode readings with bypass high
12    seek        coarse 0, integrator at 7.5 codes, trim offsets, e and set-point cleared
3     search      4 lock-mode readings a coarse code, upward from 0
4     fine        loop tracking until lock is declared
5     orient lock 32 lock-mode readings, codes held
6     orient swap 32 lock swapped readings (sel 1), codes held; e is half the difference of the two blocks
13    lsb         32 segment-1 readings (sel 2) at the held codes and 32 with segment 1 four LSBs towards the
                  middle of its codes; the fine LSB is their difference over four
7     trim        segments 1 to 4 (sel 2 to 5), 16 readings each, until the moves are single LSBs; a last
                  pass of 32 readings each adds the gap (sel 6), and the set-point becomes the gap less the
                  mean segment and e
8     settle      loop tracking until lock is declared again, after the last pass, after a failed trim and
                  after the correction
9     correct     64 gap and 64 segment-4 readings; their difference is added to the set-point
10    track       loop tracking with lock detection and the background orientation blocks
11    failed      search failed, codes held until reset or restart
===== =========== ======================================================================================

The search keeps whichever of the last two coarse codes gave the smaller reading at the first sign change, the
earlier one on a tie. The
integrator sits at 7.5 codes while it runs, the middle of the codes that trim keeps free, so the coarse code it
keeps is the one that leaves trim the most room. A line that is late at coarse 0, or still early at coarse 7,
goes to fine lock at that code, and search_failed is raised only if a fine code then reaches either end. Start in
tracking skips the search and loads the preset coarse code and integrator after calibration.

The integrator and the ranks are held from fine lock until trim is done, so every pass compares the same codes.
On the edge after trim starts, the fraction LSBs that the segments hold move into their offsets and the top two
fraction bits of the integrator are cleared, with the codes held through that edge. Each pass then moves each
segment's offset by the nearest whole number of LSBs against its deviation from the mean of the four, with a
deadband of 3/4 LSB and at most four LSBs a pass. The LSB is the one measured in the lsb state, held within 1/8
to 3/4 step. It lies between 0.22 and 0.41 step over the corners, because the ring's step and the line's fine
step do not scale alike. A pass whose moves are all three LSBs or fewer goes on to the last pass, which checks
them with its own readings. With the LSB measured, a move of three LSBs lands within about 0.3 LSB of its due, so
a further early pass would move nothing. The last pass moves the offsets once more and sets the ranks from its residues, so that the
segment furthest below the mean takes the first fraction LSB. Its set-point is the gap less the mean segment and less e, because the loop last settled before e was known.

An offset stays within -8 to 7 and keeps its segment code within 2 to 13 at the integer part of the time. A move
that these limits cut short is taken as far as they allow. A segment whose deviation exceeds its move by more than
one LSB is short: after the pass it would lie 3/4 of that excess from the new mean, outside the deadband, with no
room left. The first time a segment is short or has no room at all, the coarse code steps once towards the room it
needs (up when a segment must rise), the offsets and ranks are cleared, and the loop locks again in fine and trims
again there, with e and the LSB kept. A coarse step is 8 to 10 fine codes at every corner, so the integrator
starts 8 codes from where it was, held within 2.5 to 12.5 codes. When that code has no lock point (a fine code reaches an end in fine lock), the loop returns to
the first coarse code untrimmed. When a segment has no room at the second coarse code, or six early passes have
not converged, trim_failed is raised, the offsets and ranks return to their untrimmed values, and the loop
settles again before tracking. A segment code that reaches either end while
the loop settles after the last pass gives the trim up in the same way, with the set-point cleared.

The trim solver works one segment a cycle through three registered stages and a single adder. The four segment
sums shift into it as their blocks end and rotate as they are worked, so the segment at work is always in the
same register. A pass takes the total in four cycles. Then each segment's deviation is formed on one edge and
replaces its sum, judged on the next, and moved on the one after, so the four moves take six cycles. The judgement
shifts the deviation's magnitude right by the block length, keeps a flag for the bits shifted out, and compares
the result with multiples of the LSB (1, 3, 5 and 7 half LSBs for the move, 3/4 LSB for the deadband and one to
five LSBs for a short move), which are fixed through a pass. In the last pass each residue (the deviation less
its move times the LSB) replaces the deviation, the gap deviation is taken once the gap block has ended, and six
comparisons of pairs set the ranks. The last pass starts the solver after segment 4, so it works while the gap
is measured. An early pass takes 12 cycles, during which the readings wait, and the last about 26.

Lock detection takes each loop update one edge after the integrator, from a registered copy of the reading.
Lock is declared after a run of 16 lock-mode tracking updates within 5/4 step that holds at least four sign
reversals, or 16 updates within 1/16 step, while a running mean of the readings (an eighth of each new reading
added to seven eighths of the old mean) lies within 1/8 step. Lock is lost after four tracking updates beyond
eight steps or a segment code at either end, and the sequencer then seeks again. Lock detection is held in every
state but fine, settle and track. The locked output is asserted in track and in the background orientation blocks that interrupt it.

Ports
-----

============== ========= =====================================================================
port           direction function
============== ========= =====================================================================
clk            in        clk_logic
rst            in        asynchronous reset; the ring is held until the second edge after release
reg_address    in        register address, 8 bits
reg_write_data in        register write data, 8 bits
reg_write      in        write strobe, sampled on the rising edge of clk
reg_read_data  out       read data of the address one cycle earlier
tdc_q          in        21 state latches of the readout
tdc_n, tdc_m   in        the two 4-bit ripple counts
tdc_sign       in        high when the delayed stop came first
coarse         out       coarse code of every segment, 3 bits
fine0 to fine3 out       fine codes of segments 1 to 4, 4 bits each
sel            out       tap_mux mode, 3 bits
bypass         out       enable_gen toff bypass, high during the tail calibration
ring_rst       out       ring and readout reset
locked         out       lock, in tracking
lost           out       set at a loss of lock, cleared at the next lock
search_failed  out       search failed, held until reset or restart
trim_failed    out       trim did not converge within its pass limit
state          out       sequencer state, 4 bits
acc            out       integrator, 4 integer and 8 fraction bits
============== ========= =====================================================================

Registers
---------

Writes take effect on the rising edge of clk. Presets and controls written in the wait after reset govern the
start-up that follows, and a write to the control register ends that wait, so it is written last. A restart
applies whatever was written later. Z, F, e and the set-point are in 1/64
step, e and the set-point in two's complement.

======= ================= ====== ========= ================================================================
address name              access default   content
======= ================= ====== ========= ================================================================
0x00    status            R                [0] locked, [1] lost, [2] search_failed, [3] trim_failed,
                                           [7:4] state
0x01    control           R/W    0x0e      [0] start in tracking, [1] orientation blocks, [2] trim,
                                           [3] background orientation blocks, [7] restart (write only)
0x02    calibration       R/W    5         [2:0] log2 of the readings for Z and for F, 0 to 6
0x03    background        R/W    10        [3:0] log2 of the tracking updates between background blocks
0x04    preset coarse     R/W    0         [2:0] coarse code for a start in tracking
0x05    preset acc low    R/W    0x00      integrator preset, bits 7:0
0x06    preset acc high   R/W    0x08      integrator preset, bits 11:8
0x07    coarse            R                [2:0] coarse code
0x08    acc low           R                integrator, bits 7:0
0x09    acc high          R                integrator, bits 11:8
0x0a    fine low          R                [3:0] segment 1, [7:4] segment 2
0x0b    fine high         R                [3:0] segment 3, [7:4] segment 4
0x0c    trim low          R                offsets of segments 1 and 2, 4 bits each, two's complement
0x0d    trim high         R                offsets of segments 3 and 4
0x0e    zero low          R                Z, bits 7:0
0x0f    zero high         R                Z, bits 13:8
0x10    tail low          R                F, bits 7:0
0x11    tail high         R                F, bits 13:8
0x12    set-point low     R                set-point, bits 7:0
0x13    set-point high    R                set-point, bits 13:8, sign extended
0x14    orientation low   R                e, bits 7:0
0x15    orientation high  R                e, bits 13:8, sign extended
0x16    rank              R                fraction LSB rank of segments 1 to 4, 2 bits each
0x17    passes            R                [3:0] early trim passes made
0x18    fine LSB          R                [5:0] fine LSB measured by trim, 1/64 step
======= ================= ====== ========= ================================================================

Logic bench
-----------

The command bench ``logic`` runs the reset test, then closes dll_ctrl around the real-number plant (model/) in
59 cases, each a run of tests/logic/logic_bench.sv with the plant figures of a corner from tests/cases/logic/.
Those files are the model bench's plant files (tests/cases/model/) with the segment departures left out, so the
four segments agree; ``python3 scripts/logic.py --cases`` writes them. The bench writes the controls through the
register port and checks the plant's assertions, lock within 10 us, no loss flag at any time (trim included), the
lock flag at the end, and the checks of each case below. A line error is taken against the lock point that the
plant's mux skew and the logic's own set-point give.

========================== ============================================================ ==================
case                       plant and check                                              result
========================== ============================================================ ==================
cold, 9 cases              each corner at 400, 500 and 600 MHz from reset, trim must    met
                           not fail, 16-update means within 0.25 step
short segment, 4 cases     fast at 400, 445, 500 and 570 MHz with segment 1 10.7 ps     met
                           shorter than the others (about three fine codes): trim must
                           not fail, 16-update means within 0.25 step
fine LSB, 4 cases          slow at 515, 540, 545 and 550 MHz on the plant that the      met
                           model bench fitted after the ring change (step 24.5 ps,
                           fine LSB about 0.4 step, segment departures fitted): trim
                           must not fail, 16-update means within 0.25 step
out of range               fast at 300 MHz: search_failed and no lock                   met
mismatch                   slow at 600 MHz, segments 2.4% apart: trim and lock hold     met
trim ends                  typ at 500 MHz, segment 2 30% long: trim_failed, untrimmed   met
zero one step off          slow, toff one step longer: Z within 0.1 step                met
late start                 slow, tracking from 80 ps late: lock rises within a step     met
residue, 32 cases          slow, zero width over a step in 1/32 steps, 2.9 steps late:  met
                           16-update means within 0.1 step from 64 updates after lock
trim residue, 5 cases      slow at 600 MHz, ring starts across a state, gap a step      met
                           long: set-point correction within 1 ps, lock point held
                           over the background orientation blocks within 0.25 step
========================== ============================================================ ==================

Results are from a run of ``python3 scripts/logic.py`` on the logic of commit d239335 (logic.failures 0,
logic.cases 59, logic.unknown_outputs 0), which took 0.75 CPU minutes. The cold starts and the short-segment and
fine-LSB cases locked in 4.8 to 8.0 us (counted from the updates of each state before tracking), the longest
short_segment_fast_400. The logic of commit 5ccc2d1 took 4.8 to 9.2 us there. With the planted fault
logic_setpoint_before_negation applied to a copy of commit f97c673, the five trim residue cases fail on the lock
point held over the background blocks (1.04 steps moved over six blocks).

The bench reads the corrected set-point two edges after the correction blocks end, because the logic holds the
correction for an edge before it adds it.

Lock time on the model
----------------------

The model bench's cold start (model_bench.sv compiled with rtl/ as scripts/model.py does, 400 to 600 MHz in
5 MHz steps) was run by hand on the plant files that the model bench fitted in the verification run of commit
94155b0, with the fitted segment departures, and with the control logic before and after the trim room was
widened to codes 2 to 13. The fits were not run again. A frequency fails when it does not lock or its trim fails,
and the lock time is the worst over the frequencies.

=======================================  ==============  ==============  ================
figure                                   typ             slow            fast
=======================================  ==============  ==============  ================
trim room 3 to 12, trim failed (of 41)   0               0               2 (410, 450 MHz)
trim room 2 to 13, trim failed           0               0               0
trim room 2 to 13, worst lock time       6.37 us         6.21 us         7.65 us
frequency of that worst start            405 MHz         450 MHz         400 MHz
=======================================  ==============  ==============  ================

With the LSB measured and the step to the neighbouring coarse code, the model bench run through ``signoff sim``
on the circuits after the ring change (model notes, section Results) gave no failed trim at any corner and lock
times of 7.16 us (typ), 6.86 us (slow) and 9.12 us (fast, 405 MHz).

The worst starts with agreeing segments (plant files of tests/cases/model, commit dc16215) spend their updates
as follows.

========================================  =====  =====  =====
phase                                     typ    slow   fast
========================================  =====  =====  =====
wait for the control write                5      5      4
Z and F                                   66     66     66
seek and search                           32     20     50
fine lock                                 47     39     58
orientation blocks                        66     66     66
trim, one early pass and the last         243    243    242
settle after the last pass                24     29     44
correction blocks                         132    132    132
settle after the correction               44     20     19
========================================  =====  =====  =====

The model bench at fast (``signoff sim``, commit 5ccc2d1, the plant fitted in that run) locked at every frequency
from 400 to 600 MHz without a failed trim, but at 410 MHz only after 11.9 us, and a run on commit 859e71b (step
16.8 ps at fast) gave 12.3 us there. The search's two last codes lie equally far from the middle of the trim room
(fine lock at codes 12 on coarse 6 or 3 on coarse 7, 55 ps either side of the lock point), and the four-reading
search blocks kept coarse 6. Segment 1 runs about three codes short there, so trim found no room for it, stepped
to coarse 7 and trimmed again. Each of the five early passes cost 25 to 45 updates of the serial solver.

The cold start was rerun by hand (model_bench.sv compiled with rtl/ as scripts/model.py does, 400 to 600 MHz in
5 MHz steps) on that fast plant file, on the typ plant of the same run and on the slow plant of commit d89c31f, with
each change in turn. The fits were not run again.

=================================================== ============= ============= =============
logic                                               fast, 410 MHz typ, worst    slow, worst
=================================================== ============= ============= =============
commit 859e71b                                      12.32 us      7.80 us
solver one segment a cycle                          11.33 us      7.71 us
a move cut more than an LSB short retries at once   10.48 us      7.71 us
retry starts 8 codes away                           10.06 us      7.71 us
moves of three LSBs or fewer go to the last pass    9.26 us       7.71 us       7.11 us
=================================================== ============= ============= =============

At 410 MHz the first trim at coarse 6 now ends after one pass, in which segment 1 needs about 2.3 LSBs and has room
for one, and the retry at coarse 7 needs one early pass and the last. The model bench run through ``signoff sim``
on commit 624e28d (circuits as they stood at 11:00 UTC, fits made in the run) gave these lock times. There the
search kept coarse 7 at 410 MHz, so no start retried, and 9.26 us on the plant of commit 859e71b is the longest
start seen with the present logic. On commit 4738e35, after the segment latch was made faster, the bench gave
7.66 us at typ, 7.06 us at slow and 8.05 us at fast (model notes, section Results).

==================================  =============  =============  =============
figure                              typ            slow           fast
==================================  =============  =============  =============
model.lock_time_us                  7.66           7.13           7.90
frequency of the worst start (MHz)  400            405            410
frequencies whose trim failed       0              0              0
model.assertion_failures            0              0              0
==================================  =============  =============  =============

The worst start at fast (410 MHz) spends its updates as follows: 3 waiting for the control write, 69 for Z and F,
58 in seek and search, 81 in fine lock, 67 in the orientation blocks, 71 measuring the LSB, 275 in trim (one early
pass and the last), 31 settling, 134 in the correction blocks and 21 settling again.

Design failures
---------------

The presets were first loaded on the asynchronous reset branch (``if (rst) acc <= preset_acc``). Yosys
inferred asynchronous-load flip-flops for the integrator and, for the coarse code, which is not clocked
otherwise, latches. The presets are now registers of the port, and the sequencer loads them on a clock edge.
Yosys reports no latch.

A co-simulation wrapper with a 34-bit output port hung ngspice with Icarus (``simulation="ivlng"``) at the
first output change. The shim keeps one 32-bit word a port, and its bit mask overflows above 32 bits. The
wrapper now has two output ports, the status and integrator first, so that their nodes on the ``d_cosim``
instance follow one 40-bit vector ``dout[39:0]``.

ivlng maps the first node of a port's node list to its most significant bit. A check deck that listed the
nodes least significant bit first left every output at 0. The nodes are listed from ``din[31]`` and
``dout[39]`` down.

Icarus does not accept packed array parameters. The fraction LSB order is a constant assigned to a signal.
Icarus also prints a "constant selects in always_* processes" message for every part select inside
``always_comb``, so those expressions are continuous assignments.

The trim solver shifted its sums by ``length_log2 + 3'd6``, a 3-bit sum, so 16 readings shifted by 2 instead of 10
and every early pass moved four LSBs. The Icarus test of the solver at 4/16 step found it. The shift is now
counted as an integer.

Trim first kept each segment code two codes from either end. In the Icarus test with a gap a step long, the
set-point then moved the integer part up by a code during the settle after the last pass, a trimmed segment
reached code 15, and the sequencer lost lock and searched again on every start-up. Trim now keeps three codes
from either end.

A loss from a code at its end leaves the lock detector's flag set, and fine lock would take it on its first
cycle. The detector is restarted in seek and on entry to fine and settle, and its flag is ignored while the
restart is pending.

A failed trim first went straight to tracking with the lock flag held from fine lock. The codes return to their
untrimmed values in that cycle, so locked rose while the line end was still 81 ps from its lock point (logic bench,
cold start at 400 MHz on the typical plant). A failed trim now settles and declares lock afresh.

In the model bench at typ and 500 MHz the set-point of the last trim pass moved the integrator until a trimmed
segment reached code 15 in the settle that followed. That was a loss of lock, the search ran again, trim met the
same end, and lock took 11.3 us. A code end in a settle after trim now fails the trim instead.

Lock first counted only changes between negative and positive readings. On the slow plant with the zero width
swept in 1/32 steps, one width calibrated to exactly 14 steps, the loop settled within 0.05 step and read 0 and
+1 for over 400 updates while the integrator crept towards the next fine LSB, and lock was never declared. The
sign of a reading is now negative, zero or positive, and any change of it is a reversal. Readings of +1 and +2
steps still hold none.

With every segment equal, trim first failed at 6 of 41 frequencies at typ and 10 at slow in the model bench,
because each pass set the ranks afresh and the fraction LSB moved to another segment after every pass (600 MHz
at typ: fine codes 8 8 7 8, then 8 8 9 7, 8 7 8 9 and 8 9 8 7). The integrator and the ranks are now held through
trim, the fraction LSBs move into the offsets as trim starts, and the ranks are set once from the last pass.

The settle after the last pass then took 308 updates at typ and 465 MHz. The loop sat 1/64 step off its
set-point, read +1/64 step on every update and crept towards the next fraction LSB at a quarter of an integrator
LSB an update, with no reversal to count. A run of 16 readings within 1/16 step now locks without reversals.

In the Icarus test of trim with a lock path offset of half a step, lock was declared while the loop still walked
in from the new set-point, because readings of 0 and -1 step hold reversals on the way. The correction blocks that
followed took the remaining 0.4 step into the set-point. Lock now also needs the running mean within 1/8 step.

With that mean, the slow plant at 530 MHz never locked: the settled loop read -2/64 step and now and then -66/64,
which lay outside the one-step window and restarted the run. The window is now 5/4 step.

Lock was held from the settle before the correction blocks, so locked rose as soon as they ended, while the loop
still walked 16 ps to the corrected set-point (logic bench, cold start at 400 MHz on the slow plant). The loop now
settles and declares lock again after the correction.

A lock point at 11.75 codes (typ, 445 MHz, departures at a quarter of their fitted values) left a short segment
no room to rise, and the next coarse code would have put it at 3.75 codes. The search ran at 8 codes and kept the
coarse code nearer to that. It now runs at 7.5 codes, the middle of the trim room.

The logic bench took the correction due from the plant's edges at the first update of the correction blocks, on
the edge where the last loop update could still move a code, and flagged a correction 9.7 ps off in one trim
residue case. It now takes the due correction at the last update of the blocks.

At fast, trim failed at 410 and 450 MHz in the verification run's model bench. There segment 1 runs about
three fine codes shorter than the others at coarse 6 and 7, and the coarse step is about 8.6 fine codes against
a fine range of 15. With every trimmed code kept within 3 to 12, the lock point at 410 MHz needed segment 1 at
13.7 on coarse 6 and the others at 2.8 on coarse 7, so neither coarse code left room for the offsets. Trim now keeps
the codes within 2 to 13 at the integer part. That still leaves the fraction LSB and one code of set-point move
before a code end, and a settle that meets a code end still fails the trim. The logic bench holds four cold
starts at fast with segment 1 10.7 ps short. They failed on the trim flag with the room of 3 to 12 and pass with
the room of 2 to 13.

After the ring was resized for a step near 24 ps at slow, the model bench at slow failed trim at 515, 540, 545 and
550 MHz. The fine LSB there is 9.9 ps, about 0.4 step, while the solver took it as a quarter step, so every move
came out 1.6 times too large and the offsets of segments 1 and 3 swung between two values until the pass limit
(515 MHz: fine codes 6 8 9 8, then 7 8 7 8, and again). Trim now measures the LSB on segment 1 before its first
pass. Over two blocks of 32 readings the measurement is good to about 1/64 step (the tb plant with a quarter-step
LSB reads 15/64), which keeps each move within 1.1 times its due at every corner.

With the LSB measured, the cold start at fast and 570 MHz with segment 1 10.7 ps short locked at coarse 3 with
the integer part at 11, where segment 1 needed code 14. It had passed before only because the quarter-step moves
rounded it short of the room's end. Coarse 4 puts the other segments at about 2.3 and segment 1 at 5.2, so the
trim now steps to the neighbouring coarse code once when a segment has no room. That start locks in 1022 updates
(7.2 us), which would be 10.2 us at 400 MHz, so a second attempt at the lowest frequency would not meet the
lock-time row. No start of the model bench at the three corners needs it.

The first pipelined logic (count registered, every decision a cycle after its block, readings accepted only when
no output changed on the three edges before them) took each block two edges later than before and failed the
logic bench at short_segment_fast_500. There the first trim pass read segment 1 at 14464 against 14400 before (one
reading of 16 a ring state apart), which left segments 2 to 4 at 704 against a deadband of 720, so they stayed,
and the second pass found segment 1 one LSB short with no room. The step to coarse 5 and the second trim then
brought lock to 9.5 us, with no update left for the means after it. Decisions now act on the edge of the block's
last reading, the two-edge rule is kept and readings in flight are dropped by their block tag instead, and the last
pass solves the segments while the gap is measured. The case then trims at coarse 4 and locks in 903 updates (7.2 us). The
deadband decision itself still turns on one ring state in such a case.

The first pipelined solver formed each last-pass residue in one cycle: the segment's move, taken from the offsets
by the solver's count, times the LSB, added to the deviation and written back in place of the sum. In synthesis
that path had -0.63 ns at slow. The move and its product are now registered on the two edges before the residue.

The solver's phases first chose their sums in a case statement. Yosys built an adder for each branch, and the
solver came to 3,212 cells. With one adder and its two operands chosen ahead of it, it is 2,652 cells.

The retry first started the integrator 8 codes away with no floor. In the Icarus test of segments that do not
follow their codes, the integrator then started at code 0, where the end flag was raised at once, so the retry
failed for that reason and not for want of a lock point. The start is now held within 2.5 to 12.5 codes.

Timing
------

The logic is timed at 150 MHz (clk_logic from a 600 MHz input) with the constraints of the flow notes. Before the
first rework its longest path ran from the readout register through decode, count, reading, block sums and the
combinational trim solver to the rank registers, about 21 ns at slow. Synthesis in the flow's way (Kogge-Stone
adders, the flow's area script for ABC with its buffering, one flattened module) followed by OpenSTA on the netlist
with an ideal clock and no wires, the reset synchroniser's fan-out left out, gives these figures. The input path
from the readout through the state decode has 1.04 ns at slow in every commit below, so the register-to-register
slack is given apart.

=================================== ================================ ================================
figure                              commit a699da4                   commit a782221
=================================== ================================ ================================
cells                               8,021, 95,632 um2                8,357, 98,910 um2
flip-flops                          676                              674
register-to-register setup, slow    +1.07 ns (solver step to total)  +1.70 ns (solver count to value)
input setup, slow                   +1.04 ns                         +1.06 ns
setup, fast                         +3.48 ns                         +3.49 ns
hold, slow and fast                 +0.11 ns and +0.06 ns            +0.11 ns and +0.06 ns
=================================== ================================ ================================

ABC's choices move these figures by up to 0.2 ns and about 60 cells between syntheses of nearly the same logic
(commits d239335 and ae01084 gave +1.51 and +1.70 ns register to register, 8,660 and 8,722 cells). The solver's
pipeline, its comparisons and the carry-save block sum add about 600 cells to the logic of a699da4. Sharing one
subtractor for the search, the correction, e and the LSB took back about 280 of them. The wait after reset counts
on the background counter, and the count wraps by adding 672 to a negative difference, so the logic holds two
flip-flops fewer than before.

The routed run of commit 859e71b (flow notes, section Results) missed setup by 0.032 ns at slow, about 1.1 ns
below its register-to-register slack in this synthesis. The paths that limited a699da4 were the serial solver's
operand selection into its adder (+1.07 ns), the reading into the block sums (+1.19 ns) and the set-point
correction (+1.46 ns). The pipelined solver, the carry-save block sum and the correction held for an edge take
every path of the sequencer and the solver to +1.5 ns or more. In the synthesis of d239335 the next paths lay in
the lock detector (its running mean into the lock flag, +1.57 ns) and the loop filter (+1.60 ns). No routed run of
the reworked logic has been made.

The readout's count of ones is a tree of three-bit sums and is decoded before the readout register, inside the 1.333
ns input delay. The modular count adds the ring's 672 states to a negative difference of positions, which leaves 2.9
ns of setup slack at slow after the decoded register. Without the Kogge-Stone adders that the flow maps, the
solver's adder alone is a ripple of about 5 ns at slow.
