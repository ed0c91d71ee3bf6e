rx design notes
===============

Design
------

The receiver terminates the forwarded clock in a 100 ohm rppd and AC couples each leg through a 1 pF cap_cmim
onto the gates of an nmos pair (24 um by 0.5 um a side). The gates are biased through rppd from a common node that
follows the pair's gate-source voltage, so the tail keeps its headroom at ss, -40 C, 1.14 V and the input common
mode (0.5 to 0.7 V) does not enter.

The pair's drain currents reach two rppd loads (x and y) through four nmos switches. While ck0 is low the
switches pass the currents straight, and while ck0 is high they cross them, so that the loads always see a rising
y - x at the next input crossing. A comparator (an nmos pair with a pmos mirror) turns that crossing into a rising
edge, three inverters make the clocks of a master-slave toggle, and the toggle flips ck0 on every rising clock.
Both edges of ck0 therefore come from the same rising edge of the same comparator, and the offsets of the loads,
the comparator and the clock inverters delay them alike and leave the duty cycle alone. Only what lies ahead of
the switches (the input pair) and what lies after the toggle (its two sides, the output inverters and drivers)
can give the two edges different delays.

The slave is a pair of clocked inverters. Its pull-down stacks are clocked by clk and its pull-up stacks by pclk,
which falls one inverter earlier, so that the rising and falling slave outputs cross at the same time. The master
loads the complement of the output while clk is low. The slave outputs drive the switches directly, two inverters
with a weak cross-coupled pair, and the drivers of ck0 and ck0b with a pair across them at a quarter of the
driver's strength. ck0 drives segment 1, the spine's t0 input, the tap_mux t0 leaf and div4, while ck0b drives
only the tap_mux ck0b leaves, so ck0b carries a dummy inverter that stands for the difference.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - inp, inn
     - input
     - forwarded clock, 200 to 800 mVppd differential, terminated in 100 ohm
   * - ck0
     - output
     - true clock, the line input (t0)
   * - ck0b
     - output
     - complement clock, the detector's lock reference
   * - vdd, vss
     - supply
     - 1.2 V analog supply

The loads below were measured at typ by charge over swing, with each block driven alone through 50 ohm and
40 ps edges (hand deck, schematic). The dummy on ck0b (14 um nmos and 36.4 um pmos with about 35 fF behind it)
was then trimmed in the rx bench for equal ck0 and ck0b edges into the real blocks.

.. list-table:: Input loads of the clock outputs
   :header-rows: 1

   * - load
     - net
     - capacitance
   * - segment 1 input
     - ck0
     - 13.5 fF
   * - spine t0 input
     - ck0
     - 40.8 fF
   * - tap_mux t0 leaf
     - ck0
     - 16.8 fF
   * - div4 clock
     - ck0
     - 10 to 12 fF
   * - tap_mux ck0b leaves
     - ck0b
     - 16.8 fF
   * - wire estimate
     - ck0, ck0b
     - 20 fF, 10 fF

Results
-------

The rx bench drives the receiver into the transistor blocks that load it, from a 400 mVppd source at 0.6 V through
50 ohm a leg, and times the cycle that starts with the input crossing at 4.5 ns, the third rising crossing. The
skew is the rising edge of ck0b against the falling edge of ck0, and the lock offset is the rising edge of ck0b
against the rising edge of ck0 plus half a period, which is what the detector locks the line to. Two more
receivers in the same deck take 200 mVppd at 0.5 V and 800 mVppd at 0.7 V. They time only the duty of ck0, so
they drive the input loads of the blocks (82 fF on ck0 and 17 fF on ck0b) instead of the blocks, which brought a
run from 1.5 to 1.9 CPU minutes down to 0.4 to 0.6. The bench also gives the first rise of ck0 after the first
rising crossing and the number of input cycles that any receiver misses before its first rise (row rx_start).
The figures below are from signoff sim of the rx bench with the start-up circuit of the start-up section
(schematic, without mismatch, commit of the rx bench with that row).

.. list-table:: rx bench
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - ck0 duty error, 400 mVppd
     - 0.25 ps
     - -3.13 ps
     - 1.89 ps
   * - ck0 duty error, 200 mVppd
     - 0.99 ps
     - -1.74 ps
     - 2.33 ps
   * - ck0 duty error, 800 mVppd
     - 1.51 ps
     - -4.03 ps
     - 3.40 ps
   * - skew (rising ck0b against falling ck0)
     - 0.91 ps
     - 0.44 ps
     - -0.81 ps
   * - falling ck0b against rising ck0
     - 2.72 ps
     - 3.94 ps
     - 3.94 ps
   * - lock offset
     - 1.16 ps
     - -2.69 ps
     - 1.08 ps
   * - delay, input crossing to ck0
     - 490 ps
     - 683 ps
     - 360 ps
   * - first rise after the first crossing
     - 519 ps
     - 754 ps
     - 383 ps
   * - input cycles missed
     - 0
     - 0
     - 0
   * - power
     - 1.23 mW
     - 1.00 mW
     - 1.52 mW
   * - CPU minutes
     - 0.59
     - 0.43
     - 0.55

Before the start-up circuit, with every receiver into its real blocks, the bench gave skews of 1.75, 1.75 and
-0.15 ps, ck0 duty errors of 0.34, -3.76 and 1.98 ps and 1.21, 0.99 and 1.49 mW at typ, slow and fast.

The receiver draws 1.23 mW at typ, over the 0.8 mW that was planned. The input pair's tail (six reference
currents), the comparator's tail (eight), the reference and the common-mode replica take about 0.47 mW, and the
clocks, the toggle and the drivers the rest. The skew is the same within
0.01 ps from the third to the fifth cycle (hand deck, typ, slow and fast), but at slow the duty error of ck0 is
still settling there: in the hand deck at slow it moved from 10.5 ps in the third cycle to 3.0 ps in the fourth
and 2.5 ps in the fifth, with the earlier dummy. The largest time step is 8 ps, which moved
the skew by 0.03 ps and the duty error by 0.02 ps against 4 ps at typ.

.. list-table:: rx bench at the crossings of the ranges (signoff sim with the crossings configuration, schematic)
   :header-rows: 1

   * - figure
     - ss, -40 C, 1.14 V, wcs
     - ff, 125 C, 1.14 V, bcs
     - ff, -40 C, 1.26 V, wcs
     - ss, 125 C, 1.14 V, bcs
   * - skew (rising ck0b against falling ck0)
     - -2.34 ps
     - -2.07 ps
     - -0.85 ps
     - 0.66 ps
   * - ck0 duty error, 400 mVppd
     - -1.21 ps
     - 4.36 ps
     - 2.23 ps
     - -5.69 ps
   * - ck0 duty error, 200 mVppd
     - 1.37 ps
     - 5.07 ps
     - 2.42 ps
     - -4.69 ps
   * - ck0 duty error, 800 mVppd
     - -5.62 ps
     - 6.50 ps
     - 3.36 ps
     - -4.60 ps
   * - falling ck0b against rising ck0
     - 5.33 ps
     - 6.78 ps
     - 3.94 ps
     - 3.62 ps
   * - delay, input crossing to ck0
     - 621 ps
     - 482 ps
     - 379 ps
     - 682 ps
   * - first rise after the first crossing
     - 667 ps
     - 509 ps
     - 402 ps
     - 766 ps
   * - input cycles missed
     - 0
     - 0
     - 0
     - 0
   * - power
     - 1.01 mW
     - 1.18 mW
     - 1.42 mW
     - 1.06 mW
   * - CPU minutes
     - 0.38
     - 0.48
     - 1.02
     - 0.60

Every crossing found its operating point by gmin stepping except ff, -40 C, 1.26 V, which needed ngspice's
transient start and took 1.02 CPU minutes. The edge that the rows do not judge, falling ck0b against rising ck0,
reaches 6.8 ps at ff, 125 C, 1.14 V, and the duty error of ck0 reaches -5.7 ps at ss, 125 C, 1.14 V with bcs
passives.

Mismatch
--------

The figures below come from a hand deck with the kit's mismatch sections and seeds 1 to 10, the receiver driven
through 50 ohm a leg with 50 ps edges and loaded by 82 fF on ck0 and 17 fF on ck0b, timed on the cycle that
starts at the input crossing at 6.5 ns (schematic). The same deck and seeds gave the figures of the earlier
receivers below.

.. list-table:: ck0 duty error under mismatch, hand deck, ten samples, present receiver
   :header-rows: 1

   * - corner
     - input
     - range
     - mean
     - rms
   * - typ
     - 400 mVppd at 0.6 V
     - 0.0 to 3.9 ps
     - 2.1 ps
     - 2.6 ps
   * - typ
     - 200 mVppd at 0.5 V
     - -1.6 to 6.3 ps
     - 3.0 ps
     - 3.8 ps
   * - typ
     - 800 mVppd at 0.7 V
     - -4.6 to 4.2 ps
     - 1.0 ps
     - 2.7 ps
   * - ss, -40 C, 1.14 V
     - 400 mVppd at 0.6 V
     - -6.8 to 4.3 ps
     - 0.3 ps
     - 3.6 ps
   * - ss, -40 C, 1.14 V
     - 200 mVppd at 0.5 V
     - 0.2 to 7.9 ps
     - 3.3 ps
     - 4.4 ps
   * - ss, -40 C, 1.14 V
     - 800 mVppd at 0.7 V
     - -18.8 to 2.6 ps
     - -4.3 ps
     - 8.1 ps

The receiver does not meet the 0.6 ps rms that the duty budget asks for. The duty error of each stage, timed at the
crossing of its two sides in the two halves of a cycle, shows where the rest comes from (typ, 400 mVppd, seeds 11
to 18 of the same deck, run before the comparator's x-side device was widened). The switched loads carry -1.5 to
2.8 ps, which is the input pair's offset (about 2 mV for 12 um2 a side) acting on an edge that the pair and its
loads take 50 to 80 ps to follow. The comparator and the clock inverters add -0.3 to 1.3 ps although their offsets
cancel, because the two halves of a cycle do not start from quite the same state. The toggle and the output
inverters add -1.6 to 1.2 ps, and the drivers -0.8 to 4.1 ps, because each of these stages has a rising device for
one edge of ck0 and a falling one for the other. In the first version of this receiver, doubling the widths of the
slave, of the output inverters or of the drivers, one at a time, left the spread over 30 samples at 2.6 to 2.9 ps,
and a pair of 48 um by 1 um made it 4.9 ps, because the slower pair lets its offset move the crossing further.

At ss, -40 C, 1.14 V and 800 mVppd the pair switches fully, and the drain of its off side rises to the gate voltage
of its switch less that switch's threshold. The two switches on each side differ by their threshold mismatch, so
the charge that the next crossing must remove from that drain differs between the two halves of the cycle, which
gives the -18.8 ps of sample 4. A bleed current of one and of three reference currents into each drain brought that
sample from -16.7 ps (before the comparator change) to -10.8 and -4.2 ps, but the receiver then stopped toggling at
600 MHz at ss, 125 C, 1.14 V (200 mVppd), because the loaded drains slow the path from a crossing to the swap.

.. list-table:: Receivers tried, ck0 duty error under mismatch (hand deck, ten samples, rms)
   :header-rows: 1

   * - receiver
     - typ, 400 mVppd
     - typ, 200 mVppd
     - ss, -40 C, 1.14 V, 400 mVppd
     - ss, -40 C, 1.14 V, 200 mVppd
     - power at typ
   * - Bazes pair, inverter, weak cross-coupled pair, drivers
     - not run (10 ps without mismatch)
     - not run
     - not run
     - stopped at 0.7 V common mode
     - not recorded
   * - AC-coupled inverters biased by a replica
     - 15.9 ps
     - not run
     - 46 ps
     - ck0 stopped in 5 of 10
     - not recorded
   * - two resistor-loaded differential stages, cross-coupled converters
     - 7.2 ps
     - 12.7 ps
     - 7.0 ps
     - 9.2 ps
     - 1.06 mW
   * - switched loads, comparator, toggle (present)
     - 2.6 ps
     - 3.8 ps
     - 3.6 ps
     - 4.4 ps
     - 1.21 mW

With the start-up circuit, a hand deck with the source of the spacing bench and 82 fF and 17 fF on ck0 and ck0b
gave ck0 high times in the fourth cycle of -0.1 to 4.2 ps over half a period in seeds 1 to 10 at typ (2.8 ps rms,
1.6 ps standard deviation about a mean of 2.2 ps, against 1.7 ps without mismatch). Two variants were run on the
same seeds to see where the spread comes from. Input devices of twice the width (48 um) gave a standard
deviation of 2.4 ps, so the input pair is not the main share. Slave stacks and q and qb inverters of twice the
width gave 1.25 ps, but moved the duty error without mismatch from 1.7 to 15.1 ps with the clock inverters
left at their size, which was not traced further. Neither was kept, and the spread
against the plan's 0.6 ps rms stays open.

Timing
------

The swap must settle before the next input crossing, so the path from a crossing through the comparator, the
clocks and the slave to the switches must stay well inside half a period. It takes about 570 ps at ss, 125 C,
1.14 V and 200 mVppd, against 833 ps at 600 MHz. In the hand deck at 600 MHz and 200 mVppd the receiver toggles
at ss, 125 C, 1.14 V and at ss, -40 C, 1.14 V, with ck0 duty errors of 4.2 and 1.4 ps without mismatch. An
earlier version that clocked the slave from the first inverter after the comparator stopped at 600 MHz at ss,
125 C.

Start-up
--------

The coupling capacitors settle with the bias resistors in about 4 ns, so every bench starts its source at the
common mode, where the capacitors hold their steady-state charge, and steps it to the low level at once.

The toggle starts from a state that a start-up circuit sets. Node active is pulled down by a long nmos of about
1 uA and held to ground by 13 fF, so it is low at the operating point, through a supply ramp and after a pause of
the input. While active is low, a pmos holds sb high (s and ck0 low, switches straight) against the slave's
keeper, and a second pmos lifts x by 39 to 69 mV, several times the comparator's mismatch offset, which keeps the
comparator low at zero input. The operating point then has one solution, and ck0 rises on the first rising input
crossing. The comparator's first edge charges active through a pmos stack gated by c1 and clk, which are both
low only in the three stages after c0 rises, so active is never charged at DC. The slave's pull-down stack
overcomes the hold on sb during that first edge, which makes the first rise of ck0 35 to 90 ps later than the
following ones. Between edges active stays within 0.3 V of the supply at 500 MHz, where the pmos it drives are
off. The stack's turn-off lifts active by up to 0.15 V above the supply (0.11, 0.13 and 0.15 V at slow, typ and
fast), which the gates of the two pmos see against their drains. The devices on sb and x have copies that are
held off on s and y, so the loads stay matched.

.. list-table:: First rise of ck0 after the operating point (hand deck, source as in the spacing bench, 82 fF and
   17 fF on ck0 and ck0b, schematic)
   :header-rows: 1

   * - corner
     - state at the operating point
     - first rise after the crossing
     - later rises
   * - typ
     - active 0.2 mV, s and ck0 low
     - 524 ps
     - 479 ps
   * - slow
     - active 0.7 mV, s and ck0 low
     - 762 ps
     - 674 ps
   * - fast
     - active 0.3 mV, s and ck0 low
     - 385 ps
     - 352 ps

The same deck gave the same state at ss, -40 C, 1.14 V (first rise 675 ps), at ff, 125 C, 1.14 V (512 ps) and in
ten mismatch samples at typ (514 to 536 ps). At 600 MHz (slow, ss at -40 C and typ) and at 400 MHz (fast, ff at
125 C, slow and typ) ck0 also rose first on the first rising crossing, and active stayed within 0.31 V of the
supply after the first two cycles, the most at fast and 400 MHz. Over those ten samples the high time of ck0 in the fourth cycle
less half a period was -0.1 to 4.2 ps, 0.6 ps more on average than without the start-up circuit. The rx bench
reports the first rise of the nominal receiver as first_delay_ps and counts the input cycles that any of its
three receivers misses before its first rise as missed_cycles.

Without the start-up circuit the operating point could come up with ck0 high. The receiver then toggled on the
source's first step to the low level, and where the path from a crossing to the swap is longer than that first
low half (475 ps in the spacing bench), the swap was still in flight at the first rising crossing, which was
missed. In the spacing bench's readings deck at slow ck0 first rose at 3.2 ns instead of about 1.2 ns, and the
same hand deck gave ck0 high at the operating point at slow and fast. A symmetric slave latch can also come up at
its metastable point, and with symmetric keepers the receiver first toggled only after about 3 ns at typ and 6 ns
at ss, 125 C (hand deck, 400 mVppd). A wider keeper on sb and a wider comparator device on x moved the
operating point at typ but left ck0 high at slow and fast, and a node set of ck0 and s low in the spacing decks
fixed fast but stopped three of six mismatch samples.

Two earlier start-up circuits used a node idle that was high at DC, pulled up by a long pmos of about 0.5 uA,
with nmos devices that held s low and pulled y down, and a discharge stack gated by c2 and clkb. The first had no
capacitor on idle. In the rx bench deck, whose operating point needs ngspice's transient start after gmin and
source stepping fail, idle then had to charge through the 0.5 uA pmos, and the start ran for over 3 CPU minutes
or failed with a time step too small. The second coupled idle to the supply by 13 fF, and the start finished in
under a minute in a hand deck of the rx bench netlist at typ, but gmin stepping still failed for the receiver
alone at typ and slow, where it succeeds without a start-up circuit. The weak pull-up of idle is outweighed by
ngspice's stepped conductance to ground until late in the stepping, so the solution jumps when idle comes up. The
spacing bench at fast then gave 8.06 ps, but its spacing deck at slow found no operating point, with and without
a node set of idle and s. A node that is low at DC agrees with that conductance, and with the present circuit
gmin stepping succeeds for the receiver alone at every corner (dynamic stepping at slow and fast, true stepping
at typ). The rx bench and the spacing decks give ngspice a node set with active and s low, the state that the
circuit sets.

The keeper on sb and the x-side comparator device were left wider than their partners. With both made equal, the
duty error of ck0 in the hand deck at slow went from -3.3 to +1.6 ps in the fourth cycle, but the operating point
failed to converge in two of ten mismatch samples at typ, and with only the keepers equal in one of ten.

Duty path
---------

The runs in this section were made with the previous receiver (two resistor-loaded stages and cross-coupled
converters) and have not been repeated with the present one.

The spine bench drives the IP's input pins from the same kind of source, through rx and the four segments into
the spine and its four lanes, with the tap mux in lock mode, the enable generator's inputs and div4 on their
nets. upd is a strobe over the first clock cycle, so each segment captures the codes once. The lock codes are
found in the run itself: a binary search over coarse at fine 8 and then over fine, which keeps a trial while
the line end rises in the 600 ps before the ck0b edge that the detector pairs it with. A trial reads the level
of t4 at both ends of that window rather than timing its edge, because at slow the top codes lose the edge. The
lanes are then timed on the second clock cycle. Figures are from signoff sim of the spine bench on the schematic.

.. list-table:: spine bench
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - lock codes (coarse, fine)
     - 1, 13
     - 0, 6
     - 4, 10
   * - line end against ck0b
     - -9.2 ps
     - -3.7 ps
     - -9.9 ps
   * - ck0 duty error
     - -1.4 ps
     - -1.2 ps
     - 1.4 ps
   * - ck0 skew (rising ck0b against falling ck0)
     - 0.2 ps
     - 0.0 ps
     - -2.2 ps
   * - worst tap duty error (t0 to t3)
     - 0.07 %
     - 2.74 %
     - 0.70 %
   * - worst lane-end duty error
     - 0.30 %
     - 3.04 %
     - 0.75 %

The ck0 duty error is under 1.5 ps at all three corners, which is below 0.08 % of the period. At slow and
fast the lane-end figure is carried by the taps, whose rise and fall delays part in the segments, and it misses
the 0.75 % limit at slow (3.04 %) and by a hair at fast (0.754 %). A run takes 3.3 CPU minutes at typ and about
2.7 at slow and fast, over the 1.5 minutes planned, because the eight trials and the measurement run each carry
the whole spine and its lanes.

With that receiver and the strobe, the spine bench's ten mismatch draws at typ gave no row figure.
Samples 1, 4 and 5 locked at coarse 1 and fine 12 or 13 with 0.42 %, 0.45 % and 0.40 % at the lane ends. In
samples 2, 3, 7, 8, 9 and 10 the line delay did not move with the codes (t4 read the same levels whatever the
code), so the search ran to the top codes and the lanes read 62 to 65 %. The same signature was seen with upd
held high in earlier runs, so it points at the segments' code capture under mismatch and not at the strobe. In
sample 6 the deck's operating point failed. Over the nine samples that ran, the ck0 duty error ranged from -8.3
to 16.8 ps, with a mean of 1.4 ps and 6.9 ps rms, in line with the hand deck. The run took 30 CPU minutes for
the nominal deck and ten samples.

Design failures
---------------

The first termination was drawn as rppd 2 um by 1 um, and the pin swing in the bench implied about 160 ohm,
because the model adds a head resistance of 35 ohm um over the width at each end. It was resized to 8 um by
2.8 um, which also keeps the current density low at 800 mVppd.

The first receiver was a Bazes pair followed by an inverter, a weak cross-coupled pair and the drivers. Its
ck0 duty error was 10 ps at typ and up to 45 ps over the input range at slow, because the single-ended stages
pass on the difference of their rising and falling delays. Making the cross-coupled pair as strong as the stage
that drives it, adding a second pair across ck0 and ck0b and a dummy gate load on ck0b brought it to about
2 ps at the three corners.

The Bazes pair stopped amplifying at ss, -40 C and 1.14 V with a 0.7 V common mode and 200 mVppd (both
outputs settled near mid-rail and ck0 stopped). The threshold voltage is about 0.52 V there, so the stacked
nmos and pmos pairs and their two tails need more than the supply. The receiver was changed to two inverters,
each AC coupled through cap_cmim and biased at its trip point by a replica inverter through rppd.

The AC-coupled receiver first showed a duty error of 150 ps at 11 ns, because the bench legs started at their
low level and the coupling capacitors were still charging with a time constant of 7.5 ns. The bias resistor was
cut to 15 kohm (about 2 ns) and the bench legs start at the common mode.

The drivers were first sized for estimated loads of 25 fF on ck0 and 10 fF on ck0b. The measured blocks put
about 82 fF on ck0 and 17 fF on ck0b, so ck0 ran slower than ck0b, and the detector, which sees ck0b, locked the
line early against ck0. The drivers and the pair across the outputs were widened to 4 um nmos and 9.2 um pmos,
and the dummy on ck0b was sized against the measured loads. With the pair at 2.5 um the two edges of ck0b sat
-2.9 ps and 3.3 ps from those of ck0 at fast (hand deck), and the pair was widened to match the driver, which
gave -2.3 ps and 2.6 ps. The wire estimates added afterwards took the fast skew back to -2.8 ps.

Input inverters of 4 um by 0.5 um cut the mismatch spread only to -10 to 18 ps in ten samples, and a restore
stage and pair of 3 um by 0.3 um made it several times worse, because the slower middle nodes turn a trip-point
offset into more time.

A duty-cycle correction loop was simulated by hand at typ and dropped. It sensed the average of ck0 against ck0b
through two rppd and cap_cmim sections, integrated the difference in a five-transistor amplifier on a cap_cmim,
and steered the bias of the two input inverters. Four versions failed, in this order:

- Sensing ck0 against ck0b with the trim on one leg moved the duty of ck0b three times as much as that of ck0,
  and the loop settled with both outputs high 20 to 50 ps too long, because that average measures the difference
  of the two duty cycles and not the duty of ck0.
- Trim current sources biased from the amplifier's own mirror moved the common mode of both bias points with the
  amplifier state, and 20 mV at the amplifier output stopped the clock.
- With a single low-pass section, about 0.3 V of ripple reached the amplifier and was rectified into an offset of
  about 75 mV, so the loop settled 50 ps away from a 50% duty.
- With two low-pass sections, fixed trim sources and the trim on both legs, the loop settled within 2 ps at typ
  without mismatch, but only after about 150 ns, and it rang with a period of about 60 ns. At start-up it
  integrated the filters' first half cycle and moved the duty by 15 to 25 ps, and under mismatch its operating
  point was not unique (the cross-coupled pairs are bistable at DC) and it ran into a 40 to 70 ps limit cycle.

A loop of this kind needs an error amplifier whose input sees little ripple, a start state that the benches
reach, and a settling time within the benches' run. None of the versions above met all three, and the
receiver was redesigned as a differential chain instead.

The AC-coupled receiver had a ck0 duty error under mismatch of 17.9 ps rms over the spine bench's samples at
typ, 15.9 ps rms in the hand deck at typ and 46 ps rms at ss, -40 C, 1.14 V, and at 200 mVppd there ck0 stopped
in five of ten samples. The trip points of its two input inverters differ from the shared replica's by several
millivolts, the input edge crosses them at about 4 mV/ps a leg, and at ss, -40 C, 1.14 V the inverters' gain
could not make up the offset at 200 mVppd.

Two more attempts at the mismatch were simulated by hand before the differential chain, at typ and seeds 1 to 10.
An nmos pair with current-mirror stages gave -4.5 to 15 ps, because the mirror nodes are slow, and the same
pair DC coupled into inverters gave -11.3 to -0.3 ps, because each inverter's trip point still set its leg's
edges.

The differential chain was first built with converters of 1 um and 5 um at 0.2 um, a restore stage of 1 um
and 2 um, and tails of eight and six times the reference. It gave 8.8 ps rms at typ and 400 mVppd and drew
1.15 mW. The first three variants below were applied in turn. The fourth changed the second and the others
changed the third. All were run on the same ten samples (hand deck, typ, 400 mVppd).

.. list-table:: Variants of the differential chain
   :header-rows: 1

   * - change
     - rms duty error
     - power
   * - converters 2 um and 8 um at 0.3 um, restore stage 2.5 um at 0.2 um
     - 7.2 ps
     - 1.22 mW
   * - tails of six and five times the reference
     - 7.1 ps
     - 1.11 mW
   * - restore pmos 2.9 times its nmos, for zero skew into capacitor loads
     - 5.0 ps
     - 1.14 mW
   * - converters 1 um and 12 um, trip point in the middle of the swing
     - 12.1 ps
     - 1.12 mW
   * - weak pair across the converters at 0.8 um
     - 6.8 ps
     - 1.15 mW
   * - second stage at twice the current and half the load, converters 1.5 um and 6 um at 0.25 um
     - 7.6 ps
     - 1.30 mW
   * - first stage at 1.8 kohm and eight times the reference, with junction areas
     - 6.2 ps
     - 1.22 mW

These runs used netlists without junction areas unless marked. The third variant with its junction areas gives
6.0 ps on the same samples, but in the rx bench its skew was 1.62 ps at typ, 4.06 ps at slow and -2.74 ps at
fast, over the 3 ps limit at slow. The restore stage and cross-coupled pair of the earlier receiver (1 um and 2
um at 0.13 um) keep the skew flat over the corners, so they were put back, which gives 7.2 ps rms and 1.06 mW. A
second stage at twice the current did not reduce the error, so the second stage's slew alone does not explain
the converters' share, and the cause is not settled. That receiver drew 1.06 mW at typ in the rx bench, over the
0.8 mW that was planned, of which the reference currents account for about 0.39 mW in the gain stages and their
bias.

The present receiver was reached in these steps, each simulated by hand at typ and 400 mVppd:

- A comparator of an nmos pair with a pmos mirror at two reference currents rose so slowly that it tripped when
  y - x had reached 0.3 V, where the two halves of a cycle differ by several millivolts, and the clock's duty
  error grew to 5 to 7 ps in some samples although the comparator's own offset cancels. At eight reference
  currents and minimum length it trips near the crossing.
- A slave of cross-coupled pull-downs let its rising node follow the weak keeper 60 to 100 ps after the falling
  one, and ck0 was high 26 to 36 ps too short. Clocked inverters with their pull-ups clocked one stage early
  cross within a few picoseconds.
- The output stage of the previous receiver (a restore stage of 1 um and 2 um with a latch and a pair as strong as
  the stages that drive them), driven alone by ideal complementary edges through 50 ohm, spread the duty error by
  3.3 ps over ten samples, and 1.1 ps with the latch and pair at a quarter of the driver. The strong pairs switch
  only when the driver overcomes them, so that point follows every device's mismatch.
- A slave large enough to drive ck0 and ck0b directly (stacks of 12 um nmos and 20 to 40 um pmos) made the rising
  edge of ck0 30 to 60 ps later than the falling edge of ck0b, because the wide pmos stacks slowed their own clock.
- A single high-impedance load (the switched currents into a pmos mirror) slewed at under 2 mV/ps with the
  input pair's drains hanging on it, and put the clock 300 ps behind the input.
