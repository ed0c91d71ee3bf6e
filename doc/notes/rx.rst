rx design notes
===============

Design
------

The receiver terminates the forwarded clock in a 100 ohm rppd and AC couples each leg through cap_cmim onto an
inverter biased at its own trip point by a replica inverter through rppd. A restore stage with a cross-coupled
pair follows each leg, and the drivers of ck0 and ck0b are held together by a second cross-coupled pair of the
same strength. ck0 drives segment 1, the spine's t0 input, the tap_mux t0 leaf and div4, while ck0b drives only
the tap_mux ck0b leaves, so ck0b carries a dummy inverter that stands for the difference.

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
40 ps edges (hand deck, schematic). The dummy on ck0b (12 um nmos and 31.2 um pmos with about 35 fF behind it)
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

The rx bench drives the receiver into the transistor blocks that load it, from a 400 mVppd source at 0.6 V
through 50 ohm a leg, and times the cycle that starts with the input crossing at 10.5 ns. The skew is the rising
edge of ck0b against the falling edge of ck0, and the lock offset is the rising edge of ck0b against the rising
edge of ck0 plus half a period, which is what the detector locks the line to. Two more receivers in the same deck
take 200 mVppd at 0.5 V and 800 mVppd at 0.7 V. Figures are from signoff sim of the rx bench on the schematic,
without mismatch.

.. list-table:: rx bench
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - ck0 duty error, 400 mVppd
     - 0.45 ps
     - 1.28 ps
     - 2.79 ps
   * - ck0 duty error, 200 mVppd
     - 1.41 ps
     - -0.46 ps
     - 4.87 ps
   * - ck0 duty error, 800 mVppd
     - 0.40 ps
     - 1.80 ps
     - 2.40 ps
   * - skew (rising ck0b against falling ck0)
     - -0.56 ps
     - -1.22 ps
     - -2.83 ps
   * - lock offset
     - -0.11 ps
     - 0.06 ps
     - -0.04 ps
   * - delay, input crossing to ck0
     - 336 ps
     - 469 ps
     - 242 ps
   * - power
     - 0.51 mW
     - 0.44 mW
     - 0.62 mW

At fast both ck0 and ck0b stay high a few picoseconds too long, because the pmos to nmos ratio that balances
them at typ is too strong there. Their lock offset stays within 0.1 ps at all three corners, since the long
high time of ck0 and the early rise of ck0b cancel.

Mismatch
--------

Under mismatch the receiver is far from the limit, which asks for 0.6 ps rms of ck0 duty error. The trip points
of the two input inverters differ from the shared replica by several millivolts, and the input edge crosses them
at about 4 mV/ps a leg at 400 mVppd. The spine bench samples are signoff's mismatch draws at typ. The hand
samples use the kit's mismatch sections with seeds 1 to 10 and capacitors for the measured loads, timed in the
sixth cycle.

.. list-table:: ck0 duty error under mismatch, schematic
   :header-rows: 1

   * - run
     - samples
     - range
     - mean
     - rms
   * - spine bench, typ, 400 mVppd
     - 9
     - 0.9 to 38.5 ps
     - 13.7 ps
     - 17.9 ps
   * - hand deck, typ, 400 mVppd
     - 10
     - -1.5 to 34.4 ps
     - 11.7 ps
     - 15.9 ps
   * - hand deck, ss, -40 C, 1.14 V, 400 mVppd
     - 10
     - -67 to 87 ps
     - 17.7 ps
     - 46 ps

At ss, -40 C, 1.14 V and 200 mVppd at 0.5 V the receiver fails outright: the unmatched deck has -36 ps of duty
error, and in five of ten samples ck0 stops, because the input inverters' gain there cannot make up the offset
between their trip points and the replica's.

Duty path
---------

The spine bench drives the IP's input pins from the same kind of source, through rx and the four segments into
the spine and its four lanes, with the tap mux in lock mode, the enable generator's inputs and div4 on their
nets. The lock codes are found in the run itself: a binary search over coarse at fine 8 and then over fine,
which keeps a trial while the line end still rises before the ck0b edge that the detector pairs it with. The
lanes are then timed on the second clock cycle. Figures are from signoff sim of the spine bench on the schematic.

.. list-table:: spine bench
   :header-rows: 1

   * - figure
     - typ
     - slow
   * - lock codes (coarse, fine)
     - 1, 13
     - 0, 0
   * - line end against ck0b
     - -10 ps
     - 26 ps
   * - ck0 duty error
     - 3.4 ps
     - 4.5 ps
   * - ck0 skew (rising ck0b against falling ck0)
     - -1.0 ps
     - -1.9 ps
   * - worst tap duty error (t0 to t3)
     - 0.17 %
     - 7.8 %
   * - worst lane-end duty error
     - 0.35 %
     - 9.2 %

In the spine bench's own mismatch draws at typ the lane-end duty error ranged from 0.51 % to 66 %. Besides the
receiver's share, two causes came from the line. In four samples (4, 6, 8 and 9) the line delay did not move with
the codes at all (t1 rose 121 ps after ck0 whatever the code), so the search ran to the top codes and the taps
were meaningless, which points at the segments' code capture with upd held high. In sample 1, segment 3 rose
160 ps after t2 but fell 292 ps after it, so t3 was high for 1129 ps.

At slow the line is still 26 ps late with every code lowest (1.03 ns from ck0 to t4 in this run), and t3 is
high for only 843 ps, because the segments' rise and fall delays part there. Both come from the line, and the
ck0 duty error adds less than 0.25 % to the lane-end figure. The fast corner was run only with an earlier
version of the search, which left the spine unpowered while searching: 1.23 % at the lane ends, of which the taps
carried 1.06 %.

Start-up
--------

The coupling capacitors settle with the bias resistors in about 2 ns, but a clock that starts from the common
mode with a whole first half period leaves the gate charge off its steady state, and the ck0 duty error then
decays from about -21 ps over the first 8 ns (typ, hand deck). A first high phase of a quarter period starts the
gates on their steady-state charge, so that ck0 is within about 3 ps of its settled duty from the second cycle.
The rx and spine benches start their sources that way.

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
reach, and a settling time within the benches' run. None of the versions above met all three, so the receiver
carries no duty loop yet.
