# CPU minutes of the closed-loop benches

CPU minutes as the loop and ref10 benches print them (ngspice children of the bench, one thread a run). The
runs below were made on the shared 8-core design machine while other simulations kept its load at 9 to 12, so
they read high: the same 80 ns of the settling deck took 1.9 and 2.5 CPU minutes in two runs with an equal
iteration count (50,400). Fits are the input loads of the behavioural blocks, the short line fit, and the enable
fit (loop) or the free-running ring (ref10).

| bench | corner | run | trtol | loads | line fit | step fit | main run | result |
|---|---|---|---|---|---|---|---|---|
| loop | typ | by hand, bench decks | 7 | 0.37 | 2.14 | 1.24 (ring) | 22.9 (settling, 700 ns) | locked at 546 ns, static error -3.5 ps, settling 102 ns against 106 ns on the model |
| ref10 | typ | by hand, bench decks | 7 | 0.49 | 2.86 | 1.66 (ring) | 30.1 (whole deck, 300 ns) | count error 1.23 steps, sign right, 3.25 mW |
| ref10 | typ | `signoff sim`, commit 586268b | 1 | 4.05 (loads, line fit and ring together) | | | 31.7 (whole deck, 300 ns) | count error 0.157 steps, sign right, 3.60 mW |
| enable fit | typ | by hand | 7 | | | 1.89 | | step 22.6 ps, toff 216 ps, tail 149 ps |
| loop | typ | `signoff sim`, commit 9bc28f9 | 1 | 4.74 (loads, line fit and enable fit together) | | | 20.9 (settling, stopped 136 ns after lock at 509 ns) | locked, static error +28.7 ps, model ratio 1.088 (96 ns over 88 ns) |
| loop-full | typ | make loop-full, commit 145e4ef | 7 | | | | about 80 (whole deck, 700 ns) | locked at 567 ns, 63 ps early |

The whole deck runs at about 6 CPU seconds a simulated ns at either tolerance on this loaded machine, and the
settling deck at about 2. The logic starts tracking 24 logic cycles (196 ns) after reset, so ref10 simulates
300 ns and a settling run about 700 ns to lock and 16 updates past it. Both benches therefore exceed their budget
of 15 CPU minutes a corner, ref10 by a factor of about 2.4 and the loop bench by about 2. The decks run at a
truncation-error tolerance of 1, as the detector decks do.
