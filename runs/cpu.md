# CPU minutes of the sign-off run

From the verification run of 2026-12-21 (a whole `signoff run signoff/ottaro.toml` by `.ci/run` on a clean clone
of commit 94155b0, 8 cores, one thread an ngspice run). Command benches print their own CPU minutes (fits and
main runs, ngspice children of the bench). The line deck gives ngspice's elapsed time, and decks that print no time the wall minutes of their run,
which on a machine with a run for every core is close to their CPU time.

| bench | corner or sample | CPU minutes | how it was read |
|---|---|---|---|
| line | fast | 4.6 | ngspice's total elapsed time |
| line | slow | 2.8 | ngspice's total elapsed time |
| line | typ | 3.7 | ngspice's total elapsed time |
| code_step | fast | 1.7 | wall minutes of the one-thread run |
| code_step | slow | 1.1 | wall minutes of the one-thread run |
| code_step | typ | 1.6 | wall minutes of the one-thread run |
| tdc | slow | 17.8 | wall minutes of the one-thread run |
| detector_offset | fast | 4.7 | wall minutes of the one-thread run |
| detector_offset | slow | 4.1 | wall minutes of the one-thread run |
| detector_offset | typ | 4.7 | wall minutes of the one-thread run |
| rx | fast | 2.2 | wall minutes of the one-thread run |
| rx | slow | 2.7 | wall minutes of the one-thread run |
| rx | typ | 3.2 | wall minutes of the one-thread run |
| spine | fast | 2.9 | wall minutes of the one-thread run |
| spine | slow | 2.7 | wall minutes of the one-thread run |
| spine | typ | 3.4 | wall minutes of the one-thread run |
| spine | typ_sample_1 | 2.4 | wall minutes of the one-thread run |
| spine | typ_sample_10 | 2.4 | wall minutes of the one-thread run |
| spine | typ_sample_2 | 7.5 | wall minutes of the one-thread run |
| spine | typ_sample_3 | 6.7 | wall minutes of the one-thread run |
| spine | typ_sample_4 | 2.6 | wall minutes of the one-thread run |
| spine | typ_sample_5 | 2.5 | wall minutes of the one-thread run |
| spine | typ_sample_6 | 5.7 | wall minutes of the one-thread run |
| spine | typ_sample_7 | 2.3 | wall minutes of the one-thread run |
| spine | typ_sample_8 | 2.4 | wall minutes of the one-thread run |
| spine | typ_sample_9 | 2.3 | wall minutes of the one-thread run |
| spacing | fast | 4.0 | as the bench prints it |
| spacing | slow | 3.9 | as the bench prints it |
| spacing | typ | 4.2 | as the bench prints it |
| spacing | typ_sample_1 | 4.0 | as the bench prints it |
| spacing | typ_sample_2 | 5.0 | as the bench prints it |
| spacing | typ_sample_3 | 4.7 | as the bench prints it |
| spacing | typ_sample_4 | 4.1 | as the bench prints it |
| spacing | typ_sample_5 | 4.1 | as the bench prints it |
| spacing | typ_sample_6 | 4.1 | as the bench prints it |
| model | fast | 7.5 | as the bench prints it |
| model | slow | 5.8 | as the bench prints it |
| model | typ | 6.7 | as the bench prints it |
| loop | fast | about 45 | fits, then the settling run stopped by its 40-minute limit |
| loop | slow | 17.1 | as the bench prints it |
| loop | typ | 25.3 | as the bench prints it |
| ref10 | fast | 47.6 | as the bench prints it |
| ref10 | slow | 34.3 | as the bench prints it |
| ref10 | typ | 40.5 | as the bench prints it |
| logic | typ | about 0.7 | Icarus, no corner |

The spec runs took about 369 CPU minutes, and the planted faults rerun the duty row (spine bench at three
corners), the model_assertions row (model bench at three corners) and the logic bench, about 30 more. The whole
run is therefore near 400 CPU minutes, twice the 200 that CI may spend on a 2-core machine (listed as ci_cpu in
signoff/pending). The spec check took 3097 s of wall time on 8 cores. The long poles are ref10 (34 to 48 CPU
minutes a corner: tracking starts 196 ns after reset, and the whole deck costs about 6 CPU seconds a simulated ns
at a truncation-error tolerance of 1), the settling run (17 to 25, and over 40 at fast), the tdc bench (18 at slow)
and the spine and spacing samples (2.3 to 7.5 each).

## Earlier runs by hand

| bench | corner | run | trtol | fits | main run | result |
|---|---|---|---|---|---|---|
| loop | typ | by hand, bench decks | 7 | 3.75 | 22.9 (settling, 700 ns) | locked at 546 ns, static error -3.5 ps |
| ref10 | typ | by hand, bench decks | 7 | 5.01 | 30.1 (whole deck, 300 ns) | count error 1.23 steps, sign right, 3.25 mW |
| loop-full | typ | make loop-full, commit 145e4ef | 7 | | about 80 (whole deck, 700 ns) | locked at 567 ns, 63 ps early |

At the default tolerance the enable generator's lock and zero-mode enables were seen to differ by up to 20 ps, so
every deck with the detector in it now runs at a tolerance of 1, which takes about 1.9 times the iterations.
