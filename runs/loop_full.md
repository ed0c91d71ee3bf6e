# Whole transistor loop at typ (make loop-full)

Started 2026-12-21 10:13 UTC from commit ba20273 in a clean clone, every analog block as transistors (schematic,
with the Vernier ring as its schematic, not the extracted layout) and the logic co-simulated, at typ and 500 MHz.
The logic calibrated its own zero counts and then tracked from coarse 2 and integrator 476, about 60 ps from half a
period. The run went to its 1500 ns stop in 180 CPU minutes. The script's own record was:

| figure | value |
|---|---|
| locked | 0 |
| settling_ns | 65.4682 |

The lock flag never rose, so the script printed no static error. The line end against ck0 was read from the run's
waveforms (rising t4 less falling ck0, each cycle):

| time (ns) | 55 | 205 | 305 | 405 | 505 | 705 | 1005 | 1255 | 1455 |
|---|---|---|---|---|---|---|---|---|---|
| t4 less ck0 (ps) | -330.3 | -12.9 | -24.9 | 3.3 | 9.2 | 9.2 | 9.0 | 9.3 | 9.3 |

From 500 ns on the line end rested 8.7 to 9.3 ps late, with the low twelve bits of the integrator moving between 1540
and 1580 and the mux in lock mode throughout. The loop bench's settling run at typ in
the verification run of commit 37eacd2 rested 11.9 ps late, so the two agree within 3 ps, inside the 5 ps that the
two runs must agree by. The loop bench declares lock with its behavioural TDC, but the whole transistor loop did
not within 1000 ns of resting. The logic's readings were not recorded, so the cause is not traced. The drawn ring's
held readings are misplaced by about 0.65 step rms (vernier ring notes), which the behavioural TDC does not have,
and the lock rule asks for 16 updates within one step. The run was made before the tap mux's select-line drivers
(commit 7f8a1d8), the receiver's start-up circuit and the faster segment latches. It is listed in the pending list
as loop_full.
