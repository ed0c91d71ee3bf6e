# CPU minutes of the sign-off run

The whole `.ci/run` on a clean clone of commit 62fb51a, with a copy of the shared lock beside it, an empty HOME and
CI=true, took 152.0 CPU minutes (9057.7 s user and 63.5 s system, as `/usr/bin/time -v` reports them for the
run and its waited-for children) and 27 minutes 55 s of wall time on 8 cores, one thread an ngspice run. It ended
SIGNOFF PASS for the drawn ring and SIGNOFF OPEN for ottaro (exit 0). The whole transistor loop (make loop-full)
ran on one more core for the first 10 minutes of it.

A run of commit dc09118, whose benches differ only in the ref10 stop limit, took 195.6 CPU minutes (11656.9 s user,
76.4 s system, 34 minutes 35 s of wall time) while two loop bench runs, make loop-full and hand decks shared the
8 cores. The same work costs more CPU on a loaded machine, so the figure depends on the load. On a machine with 2
cores the run has no other load, and 152 CPU minutes give about 76 minutes of wall time.

Each bench's share in the run of 62fb51a, read as stated:

| bench | typ | slow | fast | samples at typ | total | how it was read |
|---|---|---|---|---|---|---|
| loop | 15.08 | 12.97 | 17.59 | – | 45.6 | as the bench prints it (fits, settling run, model) |
| ref10 | 13.50 | 10.60 | 15.80 | – | 39.9 | as the bench prints it (fits, whole deck) |
| spacing | 1.48 | 1.35 | 1.99 | 9.98 (6) | 14.8 | as the bench prints it |
| spine | 0.74 | 0.65 | 0.79 | 8.23 (10) | 10.4 | ngspice's total elapsed time |
| flow | 8.39 | – | – | – | 8.4 | as the bench prints it (two threads) |
| tdc | – | 7.06 | – | – | 7.1 | wall minutes of the one-thread run |
| detector_offset | 2.13 | 1.82 | 2.29 | – | 6.2 | wall minutes of the one-thread run |
| line | 1.84 | 1.33 | 2.08 | – | 5.3 | ngspice's total elapsed time |
| model | 1.45 | 1.34 | 1.69 | – | 4.5 | as the bench prints it (line fit, enable fit, model) |
| jitter | 1.20 | 1.16 | 1.15 | – | 3.5 | as the bench prints it |
| code_step | 0.35 | 0.32 | 0.47 | – | 1.1 | wall minutes of the one-thread run |
| rx | 0.28 | 0.20 | 0.29 | – | 0.8 | wall minutes of the one-thread run |

The spec check took 1448 s of wall time and the three planted faults 190 s (the model bench and the spine bench at
three corners each, and the logic bench). The benches' own figures add up to about 148 CPU minutes, the faults to
about 7, and the tests, the drawn ring's configuration and the layout to about 3. Elapsed and wall minutes
overstate the CPU of a run a little, so the sum is above the measured 152.

The loop bench's settling run and ref10 take 86 of the 152 minutes. Both are held at ngspice's truncation-error
tolerance of 1, which the co-simulation forces, and the settling run's step is set by the charge tolerance on the
transistor blocks' femtofarad nodes (loop notes, time points of the settling run). What changed against the run
of commit 37eacd2, which took 279 CPU minutes:

| change | effect |
|---|---|
| settling run held 16 updates after lock in place of 300 ns | about 5 CPU minutes a corner less |
| settling run's zero counts from 32 readings in place of 8 | about 7 CPU minutes a corner more (loop notes, calibration readings) |
| ref10 register settings by a backdoor load at reset | no simulated time saved, the first reading comes on the same logic edge |
| jitter bench's receiver reference of 16 cycles | 0.85 CPU minutes less over three corners |
| spine and spacing decks without the failing Newton attempt | about 5 s a run |

The run of dc09118 measured the same benches at 1.3 to 1.5 times the CPU of the run of 62fb51a (the loop bench at
typ 20.1 against 15.1, ref10 at typ 18.5 against 13.5, spacing at typ 2.20 against 1.48), so part of the difference
against 279 is load. How much cannot be told from the run of 37eacd2, which recorded wall minutes by bench and
shared its machine with the whole transistor loop.

The next cuts, in order of size, are the settling run's zero calibration from 8 readings once the static error at
slow meets its limit with it (about 15 to 20 CPU minutes over three corners), and a settling deck with fewer transistor
nodes whose charge sets the step.
