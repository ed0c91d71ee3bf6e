Closed-loop notes
=================

The behavioural segments were first planned as Verilog delays inside the co-simulated logic. The ivlng shim
only advances Icarus when ngspice calls it on an input event, so a delayed assignment came out at the next
input edge instead (a 250 ps delay read as 1 ns in a two-node check deck, with and without irreversible=1).
The behavioural segments are B-source circuits in SPICE instead, and the Verilog models (TDC, divider) change
their outputs only on input events.

The first behavioural segment switched its ramp and output through limits a millivolt wide. The settling run
then took 17 Newton iterations a time point, and 10 ns of it took 150 s. Limits of 50 mV (tanh) on the ramp
current and a 40 per volt output slope brought it to about 3.5 iterations a point and 12 s, with the delay
within 1 ps of its formula at a 10 ps step and within 4 ps at 20 ps.

A 400 ns settling run at typ, with stand-in line fits and the first enable generator, declared lock at 172 ns
with the line end still 68 ps late, and ended 47 ps late. The enable generator gave no en pulse for |dt| below
about 60 ps, so every reading there was zero and only the sign-only half step (0.6 ps an update at typ) moved
the line, while the lock detector counted the zero readings as good ones. The enable now ends a fixed time
after the second edge, so no pulse is ever narrow.

The first segment could not reach a 1.0 ns line at typ (1.04 ns with every code lowest), so the loop had no
lock point at 500 MHz. Its bypass multiplexers cost 40 to 180 ps a stage. The segment was redrawn with both
code banks as switched capacitors on one node between two inverters.

Loads of the behavioural blocks
-------------------------------

The settling run once drove behavioural segments with no input capacitance and had no spine, so ck0 and the
taps were lighter than in the IP. It settled 29.5 ps late where the whole transistor loop settled 31 ps early.
Every behavioural block now presents the input load of the transistor block it stands for. The segment carries
its own input capacitance. The spine (model/spine_behav.spice), the ring and readout (en, enb, sample) and the
divider (ck0, t2) are loaded by capacitors that the loop bench measures at the corner, from the source charge of
each pin over both edges with the transistor block and its own loads behind it. At typ the spine takes 44 fF on
each of t0 to t3 and 22 fF on t4, whose splitter drives no line.

Operating point at the cold corner
----------------------------------

The whole transistor deck had no operating point at fast (-40 C), so ref10 printed nothing there. With the
receiver replaced by two sources the same deck converged in 0.7 CPU minutes, and the receiver alone converged,
but at its metastable point: its inputs are AC coupled and biased at their trip points, so at DC both legs sit
at the trip point and ck0 and ck0b both sit near 0.83 V. Every clocked node downstream (TSPC divider, code
latches, ring, enable flops) then has no defined state, and Newton fails. The whole deck and the settling deck
now power up: the supply ramps from 0 V in 1 ns with rst rising beside it, which is the state a real power-up
reaches, and the receiver's outputs are full-swing clocks before reset ends.

Calibration and start
---------------------

The logic calibrates its zero counts Z and F itself, so no bench passes a count into it. The decks write the
logic's registers through the co-simulation wrapper: start in tracking from the preset codes, no orientation
block, no trim, no background calibration, and the short calibration setting (two readings for Z and two for
F). Tracking starts 24 logic cycles after reset (196 ns at 500 MHz), of which 16 are the wait for the register
writes. The integrator is preset so that the line end starts about 80 ps late (loop) or five steps early (ref10).
A run that must settle stops 136 ns after lock is declared, which holds the 16 updates of the static error.

Block fits
----------

The loop and ref10 benches first ran the whole line bench (about 14 CPU minutes) for a delay table of which the
settling run uses one coarse code. They now run a short line fit: the transistor line with its real loads
through the sixteen states of every coarse code at fine codes 0 and 15, one logic cycle each, with the update
strobe from a source timed as the divider's (about 2 CPU minutes at typ). The loop bench takes the TDC step from
the enable fit that the model needs anyway, and ref10 from the free-running ring.

Model agreement
---------------

The model runs from the same register settings and preset codes as the settling run. Both records start where
the error leaves its plateau at the preset codes, and the time constant is the time to fall to 1/e of the
starting distance from the settled value. In a settling run at typ made by hand with the bench's decks
(schematic, before the settled stop), the line end started 74 ps late, fell with a time constant of 102 ns,
lock was declared at 546 ns and the mean error of the 19 updates after lock was -3.5 ps. The model on the same
start gave 106 ns, a ratio of 1.04.

Truncation-error tolerance
--------------------------

A ref10 run at typ with the simulator's default truncation-error tolerance (trtol of 7) read 1.23 steps less
than the measured error on average, and the whole transistor loop settled 63 ps early. The same tolerance had
let the time step grow across the slow edges of the enable generator's toff chain in the detector decks, where a
lock enable and a zero-mode enable then differed by up to 20 ps. The settling and whole decks now run at trtol
of 1. ref10 at typ then read within 0.16 steps of the measured error, with the sign right and 3.60 mW (signoff
sim at commit 586268b, schematic). The whole transistor loop has not been run again at that tolerance, so its
63 ps against the settling run's 3.5 ps is still open, and so is the part that the receiver change of that time
(ck0b dummy sized for the real ck0 loads) accounts for.

The loop bench at typ through signoff sim (commit 9bc28f9, with the receiver as two resistor-loaded differential
stages, trtol of 1, schematic) locked at 509 ns and settled 28.7 ps late, over the 20 ps limit. The line end
started 79.6 ps late and settled with a time constant of 88 ns, against 96 ns on the model (ratio 1.09). The
detector aligns t4 with ck0b, while the static error is taken against ck0 plus half a period, so a receiver skew
or duty error enters it whole. ck0b was not recorded in that run, and the split between receiver and detector has
not been measured.
