# CPU minutes of the sign-off run

From the verification run of 2026-12-21 (a whole `.ci/run` on a clean clone of commit 37eacd2 with a copy of the
shared lock beside it, 8 cores, one thread an ngspice run, two for the flow). The run took 4389 s of wall time:
3782 s for the spec check, 490 s for the planted faults and the rest for the tests, the drawn ring's configuration
and the layout. A whole-loop run (make loop-full) used one more core until about 13:32 UTC. Command benches print
their own CPU minutes (fits and main runs). The line deck gives ngspice's elapsed time, and decks that print no
time the wall minutes of their run, which on a machine with a run for every core is close to their CPU time.

| bench | corner or sample | CPU minutes | how it was read |
|---|---|---|---|
| code_step | fast | 1.4 | wall minutes of the one-thread run |
| code_step | slow | 1.0 | wall minutes of the one-thread run |
| code_step | typ | 1.1 | wall minutes of the one-thread run |
| detector_offset | fast | 6.9 | wall minutes of the one-thread run |
| detector_offset | slow | 5.5 | wall minutes of the one-thread run |
| detector_offset | typ | 6.5 | wall minutes of the one-thread run |
| flow | typ | 26.6 | as the bench prints it (two threads) |
| jitter | fast | 4.2 | as the bench prints it |
| jitter | slow | 4.2 | as the bench prints it |
| jitter | typ | 4.2 | as the bench prints it |
| line | fast | 6.2 | ngspice's total elapsed time |
| line | slow | 3.9 | ngspice's total elapsed time |
| line | typ | 5.0 | ngspice's total elapsed time |
| logic | typ | about 0.8 | Icarus, no corner |
| loop | fast | 39.8 | as the bench prints it |
| loop | slow | 25.6 | as the bench prints it |
| loop | typ | 30.5 | as the bench prints it |
| model | fast | 5.2 | as the bench prints it |
| model | slow | 4.2 | as the bench prints it |
| model | typ | 4.5 | as the bench prints it |
| ref10 | fast | 41.8 | as the bench prints it |
| ref10 | slow | 27.6 | as the bench prints it |
| ref10 | typ | 35.0 | as the bench prints it |
| rx | fast | 0.9 | wall minutes of the one-thread run |
| rx | slow | 0.7 | wall minutes of the one-thread run |
| rx | typ | 1.0 | wall minutes of the one-thread run |
| spacing | fast | 5.1 | as the bench prints it |
| spacing | slow | 4.0 | as the bench prints it |
| spacing | typ | 4.2 | as the bench prints it |
| spacing | typ_sample_1 | 4.5 | as the bench prints it |
| spacing | typ_sample_2 | 4.6 | as the bench prints it |
| spacing | typ_sample_3 | 4.4 | as the bench prints it |
| spacing | typ_sample_4 | 4.5 | as the bench prints it |
| spacing | typ_sample_5 | 4.6 | as the bench prints it |
| spacing | typ_sample_6 | 4.6 | as the bench prints it |
| spine | fast | 2.7 | as the bench prints it |
| spine | slow | 2.3 | as the bench prints it |
| spine | typ | 2.6 | as the bench prints it |
| spine | typ_sample_1 | 3.6 | as the bench prints it |
| spine | typ_sample_10 | 2.4 | as the bench prints it |
| spine | typ_sample_2 | 2.5 | as the bench prints it |
| spine | typ_sample_3 | 2.5 | as the bench prints it |
| spine | typ_sample_4 | 2.4 | as the bench prints it |
| spine | typ_sample_5 | 3.4 | as the bench prints it |
| spine | typ_sample_6 | 2.2 | as the bench prints it |
| spine | typ_sample_7 | 2.5 | as the bench prints it |
| spine | typ_sample_8 | 2.2 | as the bench prints it |
| spine | typ_sample_9 | 2.9 | as the bench prints it |
| tdc | slow | 21.7 | wall minutes of the one-thread run |

The spec runs took about 390 CPU minutes. The drawn ring's configuration (signoff/ring.toml: DRC, LVS, extraction
and the ring bench) took about 2, and the planted faults rerun the duty row (spine bench at three corners), the
model_assertions row (model bench at three corners) and the logic bench, about 22 more. The whole run is therefore
near 415 CPU minutes, twice the 200 that CI may spend on a 2-core machine (listed as ci_cpu in signoff/pending).

The long poles are the loop bench's settling run (20 to 34 CPU minutes a corner) and ref10 (22 to 36 for its run,
with about 5.5 for its fits), both held at ngspice's fixed truncation tolerance of 1, which XSPICE devices force;
then the flow bench (27, of which detailed routing is about half), the tdc bench (22) and nine spacing runs of 4 to
5. The cuts made before this run (a KLU solver, a relative tolerance of 2e-3 in the settling run, saved vectors
only, ref10 stopped on its tenth update, the flow's pin-access spacing and routing layers, the spine bench's search
in one run, the line bench's shorter states) each saved minutes when measured alone, but CPU minutes under the load
of a whole run run higher (the flow bench took 17.4 on a machine at a load of 3 and 26.6 here), so the totals are
close to the previous run's.

The settling run has held 300 ns after lock since commit c541c1b, after this run, which adds about 5 CPU minutes
a corner to the loop bench (29.6 at typ and 24.4 at slow for the settling run in signoff sim runs).
