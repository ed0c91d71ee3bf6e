# CPU minutes of the closed-loop benches

From the CI verification run of 2026-12-20 (a whole `signoff run signoff/ottaro.toml` on a clean clone, 8 cores,
one thread an ngspice run), as the loop and ref10 benches print them. Fits are the line bench, the free-running
ring and the detector at zero difference, run inside each bench at its corner.

| bench | corner | fits (CPU min) | main run (CPU min) | result |
|---|---|---|---|---|
| loop | typ | 14.4 | 15.4 (settling, 900 ns) | locked, static error 29.5 ps |
| loop | fast | 15.2 | 15.2 (settling, 900 ns) | locked, static error 21.1 ps |
| loop | slow | stopped | not run | the line fit saw lost edges at the top codes |
| ref10 | typ | 14.5 | 12.6 (whole deck, 134 ns) | count error 0.23 steps, sign right, 2.78 mW |
| ref10 | fast | not printed | failed | the whole deck's operating point failed at -40 C, before the figures were printed |
| ref10 | slow | stopped | not run | the line fit saw lost edges at the top codes |

The whole sign-off took about 33 minutes of wall time (spec check 1961 s, faults 20 s).
