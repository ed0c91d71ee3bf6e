# CPU minutes of the sign-off run

The whole `.ci/run` on a clean clone of commit b0d6a15, with a copy of the shared lock beside it, an empty HOME and
CI=true, took 141.4 CPU minutes (8427.1 s user and 59.5 s system, as `/usr/bin/time -v` reports them for the run
and its waited-for children) and 22 minutes 11 s of wall time on 8 cores with nothing else running, one thread an
ngspice run. It ended SIGNOFF PASS for the drawn ring and SIGNOFF OPEN for ottaro (exit 0).

The same work costs more CPU on a loaded machine. The run of commit 62fb51a, whose benches are the same, took 152.0
CPU minutes (27 minutes 55 s of wall time) with the whole transistor loop on one more core for its first 10
minutes, and a run of commit dc09118, whose benches differ only in ref10's stop limit, took 195.6 CPU minutes (34
minutes 35 s) while two loop bench runs, make loop-full and hand decks shared the 8 cores. On a machine with 2
cores the run has no other load, and 141 CPU minutes give about 71 minutes of wall time.

Each bench's share in the run of b0d6a15, read as stated:

| bench | typ | slow | fast | samples at typ | total | how it was read |
|---|---|---|---|---|---|---|
| loop | 13.82 | 11.98 | 16.55 | – | 42.4 | as the bench prints it (fits, settling run, model) |
| ref10 | 12.11 | 9.54 | 14.40 | – | 36.1 | as the bench prints it (fits, whole deck) |
| spacing | 1.44 | 1.34 | 1.62 | 8.97 (6) | 13.4 | as the bench prints it |
| flow | 8.48 | – | – | – | 8.5 | as the bench prints it (two threads) |
| spine | 0.61 | 0.50 | 0.60 | 6.27 (10) | 8.0 | ngspice's total elapsed time |
| tdc | – | 6.24 | – | – | 6.2 | wall minutes of the one-thread run |
| detector_offset | 1.99 | 1.67 | 2.17 | – | 5.8 | wall minutes of the one-thread run |
| model | 1.38 | 1.25 | 1.58 | – | 4.2 | as the bench prints it (line fit, enable fit, model) |
| line | 1.32 | 0.99 | 1.58 | – | 3.9 | ngspice's total elapsed time |
| jitter | 1.11 | 1.13 | 1.14 | – | 3.4 | as the bench prints it |
| code_step | 0.30 | 0.29 | 0.37 | – | 1.0 | wall minutes of the one-thread run |
| rx | 0.30 | 0.23 | 0.28 | – | 0.8 | wall minutes of the one-thread run |

The spec check took 1120 s of wall time and the three planted faults 177 s (the model bench and the spine bench at
three corners each, and the logic bench). The benches' own figures add up to about 134 CPU minutes, and the faults,
the tests, the drawn ring's configuration and the layout make up the rest.

The loop bench and ref10 take 78 of the 141 minutes, their fits included. Both runs are held at ngspice's
truncation-error tolerance of 1, which the co-simulation forces, and the settling run's step is set by the charge
tolerance on the transistor blocks' femtofarad nodes (loop notes, time points of the settling run). What changed
against the run of commit 37eacd2, which took 279 CPU minutes:

| change | effect |
|---|---|
| settling run held 16 updates after lock in place of 300 ns | about 5 CPU minutes a corner less |
| settling run's zero counts from 32 readings in place of 8 | about 7 CPU minutes a corner more (loop notes, calibration readings) |
| ref10 register settings by a backdoor load at reset | no simulated time saved, the first reading comes on the same logic edge |
| jitter bench's receiver reference of 16 cycles, since taken out again (below) | 0.85 CPU minutes less over three corners |
| spine and spacing decks without the failing Newton attempt | about 5 s a run |

The run of dc09118 measured the same benches at 1.4 to 1.5 times the CPU of the run of b0d6a15 (the loop bench at
typ 20.1 against 13.8, ref10 at typ 18.5 against 12.1, spacing at typ 2.20 against 1.44), so part of the difference
against 279 is load. How much cannot be told from the run of 37eacd2, which recorded wall minutes by bench and
shared its machine with the whole transistor loop.

After this run the jitter bench's receiver reference went back to the full length of its kicked run, because the
short reference was continued by repeating its own last period (jitter notes, bench cost). The whole `.ci/run` of
that tree, commit c8cba6b, on a clean clone of an otherwise idle machine took 144.1 CPU minutes (8586.5 s user,
58.8 s system) and 22 minutes 43 s of wall time, with the same verdicts and figures; the jitter bench took 1.45,
1.38 and 1.38 CPU minutes at typ, slow and fast.

The whole `.ci/run` of commit 796d2a6 (the segment and spine of the lane-end duty repair, the duty_fast_hot row that
runs the spine bench once more at ff, 1.26 V, 125 C, the code-step bench at a 10 ps maximum step and the jitter
bench's line kicks a cycle later) on a clean clone of an otherwise idle machine took 149.7 CPU minutes (8918.3 s user,
61.8 s system) and 23 minutes 27 s of wall time, ending SIGNOFF PASS for the ring and SIGNOFF OPEN for ottaro. The
spine run at ff, 1.26 V, 125 C took 66 s of ngspice time. The run of commit 24ef38f before it, the same but for the
jitter bench, took 177.2 CPU minutes and failed the jitter bench at slow (jitter notes). Its benches printed 10 to
25% more CPU than the same decks in the run of 796d2a6 (the loop bench 50.4 against 44.0 CPU minutes over three
corners, the spine bench 11.5 against 8.9 minutes of ngspice time), with no other job on the machine, so the CPU of
a whole run moves by that much from one run to the next.

The next cuts, in order of size, are the settling run's zero calibration from 8 readings once the static error at
slow meets its limit with it (about 15 to 20 CPU minutes over three corners), and a settling deck with fewer transistor
nodes whose charge sets the step.
