Vernier ring design notes
=========================

With the sub-delay cells at 0.13 um length and half the stage width, each cell ran at the stage delay
(56 ps against 61 ps at typ). A narrow tri-state cell is loaded mostly by its own junction perimeter, so a
smaller cell or a larger tap load hardly slowed it, and the taps fell in groups of three in reverse order.
The sub-delay cells now get their 4/3 ratio from length (0.16 to 0.2 um) at a fixed width.

Gate loads on minimum-width sub-delay cells gave a ratio of 1.28 at slow and 1.01 at fast. The delay of a
narrow, load-dominated cell rises with temperature faster than that of the wide, self-loaded stage. Length
tracks better but not fully: with 0.22/0.55 um cells the ratio is 1.33 at slow, 1.28 at typ and 1.25 at fast,
so a tap is off by up to 3 j times the ratio error in steps on the j-th cell of a line. The lengths are set
for slow, where the step and INL are held, and the error at typ and fast is listed as open.

With the sub-delay pmos at 2.5 times the nmos the rising output was 10 to 20 ps faster than the falling one
at slow, which put an alternating error of 0.25 steps on successive taps. The pmos is now 0.55 um against
0.22 um, balanced at slow.

The first cell of each line is driven by a stage, whose edge is faster than that of a sub-delay cell, and it
ran 8 ps short at slow. It is 0.195 um long, the second and third 0.166 and 0.161 um.

A 0.5 fF wire estimate on every tap slowed the sub-delay cells by 20%, so the lengths were set again with
the wire loads in place.

The reset pulls six of the seven stage nodes to alternate levels. The seventh, whatever it holds, then leaves
exactly one pending edge, which fits the reset in eight devices and keeps the ring at 120.

Enable pulses shorter than the edge of the enable driver reach the ring as runts. A runt moves a pending
stage part way and leaves it between the rails, and the next full enable completes it, so the phase is kept
but the taps of that moment are not a clean code. With 2x minimum drivers a 70 ps pulse did not cross half
supply at slow. The bench driver is now 12/24 um.

At slow the ring still reads 0 for enable widths up to 80 or 90 ps, and above 150 ps the readings follow a
line of 30.7 ps a step offset by 20 ps. Each enable loses that time while the tri-state enables turn on and
off, and short pulses lose more. Mirrored to negative widths this dead zone gives 2.4 to 2.7 steps of INL,
the largest deviation in the bench, and it is open. Above 150 ps the deviation still reaches 2.0 steps,
which is more than the quantisation of two positions, so the tap spacing of the full netlist at slow is
worse than the 0.16 steps of the ring bench that set the lengths.

The TDC bench now drives the ring through the lock pair of the mux and the enable generator, with both
signs simulated, and the logic's decode reads the readout. Every enable is at least the tail wide (about
206 ps at slow), so the dead zone of short pulses no longer enters. The remaining error is the ring's own.
At slow, zero-mode enables of equal width read 12 to 14 steps, where a ring that keeps its phase exactly
would read only two adjacent counts, so a position carries an error of up to about a step and a half. The
first readings after reset and after a change of mode were up to three steps out, and the decks now flush
those slots.

The spread comes from the stop. A stage edge spans about three taps, so when en falls the ring freezes
with up to three taps between the rails, and each latch passes its tap's level on to the logic's threshold.
A position is then read up to about a step and a half from the ring's phase. If the ring keeps that phase,
the next enable completes the frozen taps, and the error enters one reading with one sign and the next
reading with the other. In the TDC bench at slow after the readout fix, successive deviations from the fit
correlate at -0.37, where a pure position error would give -0.5, so only part of the spread telescopes.
The rest is a variation of the time each enable loses while the tri-state stages turn on and off. Its
cause was not found. Grouped by the state the ring started from, modulo one stage, the mean deviations
differ by less than 0.3 steps. The reading at -280 ps is the worst case (2.96 steps). It started in state 17 with tap 16
between the rails, moved only two states, stopped with taps 20 and 0 between the rails, and the reading
after it was in line, so that enable lost about 80 ps in the ring itself. The error of single readings sets
their INL, and it is open.

The TDC bench from commit ad65c73 (schematic) gave a step of 22.88, 31.47 and 16.42 ps and an INL of 2.91,
2.96 and 2.40 steps at typ, slow and fast.

With the ring and enable generator of commit 7191d90 the TDC bench at slow (schematic, signoff sim, 18.1 CPU
minutes) gave a step of 23.84 ps and an INL of 3.89 steps, with no sign error, Z of 17.75 and F of 6.13
steps. In picoseconds the INL is the same as before (93 ps), as the held readings below lead one to expect.
The largest deviations are -3.89 and +3.53 steps at -410 and -420 ps, one held position misplaced and read
back at the next reading. Without the folded readings (sign high) the largest deviation is 2.27 steps.
At typ the same bench gave a step of 17.53 ps and an INL of 4.30 steps (75 ps), and at fast 12.73 ps and
4.88 steps (62 ps), with no sign error (22.8 and 25.2 CPU minutes).

Stage speed and tap spacing
---------------------------

An extracted ring runs at 0.45 to 0.8 of its schematic speed, and the first drawn ring gave 64.4 ps against
28.9 ps for the schematic in the ring configuration's step bench, so the schematic step at slow is brought
down to about 24 ps. Doubling the stage enable devices removes most of the stack's share of the stage delay.
The sub-delay enable devices are at minimum length and as wide as the data devices. With every enable
device 2.5 times as wide and the sub-delay ones at the data length, the held taps read 0.97 steps rms in the
deck below (20 ohm enable sources), against 0.78 with these sizes.

The tap times were set with the ring running freely at slow (en held high, readout as load, crossings at half
supply, 5 ns after reset). Each tap's error is its crossing time less a straight line through all crossings,
in steps. The rise and fall of each cell were balanced through its pmos width, which moves the split between
rising and falling taps by about 0.06 steps for 0.01 um. The lengths then centre each cell on 4/3 of the
stage delay.

===========================================  =========  ================================
ring                                         step (ps)  worst tap error (steps)
===========================================  =========  ================================
previous sizes                               31.4       0.33
enables 2.5 times, long-L sub-delay enables  23.2       0.34
same, lengths and pmos set again             23.8       0.14
enables 2 times, sub-delay enables 0.13 um   24.5       0.19 (0.48 at typ, 0.53 at fast)
===========================================  =========  ================================

The last row is the ring as committed. The lengths are set at slow, and at typ and fast the taps are off
by up to half a step.

Errors of held readings
-----------------------

A hand deck at slow drove the ring and the readout with 40 enables of 200 to 800 ps, 1.5 ns apart, from the
enable generator's output stage behind a 50 ohm source, and decoded them with rtl/tdc_decode.sv. A count is
the difference of two positions, and its deviation from a line fitted against the enable width is the
figure below (rms and largest, in steps, first three readings dropped). The taps were also read directly
at half supply, which leaves out the readout latches. A ring that keeps its phase and is read without error
gives about 0.41 steps rms and 1 step at most from quantisation alone.

========================================  ===========  ==============
case                                      latches      taps at 0.57 V
========================================  ===========  ==============
previous ring and drivers                 0.96 / 2.40  0.46 / 1.03
previous ring, drivers three times wider  1.03 / 2.47  0.61 / 1.22
enables 2.5 times, drivers 2.5 times      1.06 / 2.86  0.76 / 1.84
========================================  ===========  ==============

Wider enable drivers changed nothing, and en and enb from 20 ohm sources with equal 40 ps edges gave the
same spread (0.56 steps rms on the taps for the previous ring, 0.78 for the committed one). To find where
the error is made, the taps were also read 10 ps before en falls, while the ring still runs, and 60 ps after.

=============================  ===================  ===================
ring                           running (rms / max)  held (rms / max)
=============================  ===================  ===================
previous                       0.38 / 0.74          0.60 / 1.64
committed                      0.52 / 1.09          0.83 / 1.66
committed, latches held shut   0.89 / 3.03          1.08 / 3.51
=============================  ===================  ===================

In the first two runs the running snapshot is close to quantisation alone and the error is made while the
stages stop. The third run, with sample held low so that no latch switches onto a held tap, shows that the
latches are not the cause, but its running snapshot is as poor as the held one. Forty readings are too few
to separate the two reliably, and runs that differ only in the readout clocking differ by more than that. The
errors telescope (successive deviations correlate at -0.4 to -0.6), so the phase is kept and only the read
position is wrong. They come to about 20 ps rms of count in both rings, so a faster ring shows more steps
of them. The held levels drift by less than 0.1 V in 7 ns at 125 C, which is not the cause either.

Readouts that would take the running taps were tried. A latch that is transparent while the ring runs
and regenerates while it is held gave clean levels, but its 0.3/0.15 um input stage followed the taps about
8 steps (200 ps) late at slow. The state was then out of step with the counters near their edges, and
readings went a period out. A latch opened for a delay after the stop and then regenerating needed a delay
chain that passes the shortest enable, and its soft clock left levels between the rails at the read.
Clocking the two counters from the latch outputs of tap20 and tap17 instead of the taps keeps state and
count in step whatever the lag, but with the same 0.3/0.15 um input stage the latches did not follow
enables shorter than about 260 ps at slow and held the previous state, which is a reading short by the
whole count. The previous readout is kept. A readout that takes the taps as the ring stops, with an input stage fast enough
not to fall behind the counters, is the open item for the INL.


The sub-delay lengths of 0.163 and 0.166 um lay off the kit's 5 nm grid, so the drawn cells came out 1.2% long and
LVS refused them. Both are now 0.165 um. With them `make layout` matches in LVS, and the ring configuration at
slow gave a drawn step of 32.67 ps (signoff run of signoff/ring.toml, extraction).

With the mux's matched select drivers (commit 7f8a1d8) the TDC bench at slow (drawn ring, signoff sim, 18.0
CPU minutes) gave a step of 30.97 ps and an INL of 2.85 steps, with Z of 12.63 and F of 3.63 steps. The
largest deviation is -2.85 steps at -500 ps, a folded reading, and the other deviations over 2 steps lie
between -200 and -60 ps. The reading at -60 ps came out at +0.38 steps, a wrong sign from a position read
2.7 steps high, which the bench counts as its one sign error. The INL is the spread of single held
positions as before.
