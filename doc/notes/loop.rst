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
about 60 ps, so every reading there was zero and only the sign-only half step (0.6 ps a update at typ) moved
the line, while the lock detector counted the zero readings as good ones. The enable drivers had been sized for
160 fF, where the ring puts about 20 fF on en and enb. Smaller drivers alone still lost pulses under about
90 ps, so the enable now ends a fixed time after the second edge (about 140 ps at typ, 200 ps at slow), and
no pulse is ever narrow. An enable at zero difference then counts about 6 to 8 steps, and the logic subtracts
that count (zero_count) from every reading before the sign is applied. The loop and ref10 benches fit it at
the corner from the enable width at zero difference over the step (benches/detector_fit.sp); a calibration of
it by the logic itself comes with trim.

The first segment could not reach a 1.0 ns line at typ (1.04 ns with every code lowest), so the loop had no
lock point at 500 MHz. Its bypass multiplexers cost 40 to 180 ps a stage. The segment was redrawn with both
code banks as switched capacitors on one node between two inverters, and the line now spans 0.49 to 1.94 ns
at typ.
