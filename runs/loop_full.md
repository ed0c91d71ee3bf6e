# Whole transistor loop at typ (make loop-full)

Started 2026-12-21 19:58 UTC from commit 6549b09 in a clean clone, every analog block as transistors (schematic,
with the Vernier ring as its schematic, not the extracted layout) and the logic co-simulated, at typ and 500 MHz.
The circuits, the logic and the co-simulation wrapper of that commit are those of the final tree of this record.
The logic calibrated its own zero counts from 32 readings each and then tracked from coarse 2 and integrator 475,
about 60 ps from half a period. The run went to its 1500 ns stop in 103.6 CPU minutes (user plus system time of
`make loop-full`). Its analysis stopped on a call that the settling fit's new argument had broken, and the figures
below were taken again from the finished run's log and waves by `make loop-full-record` with the script of commit
76e4edf, whose deck is the same as the run's:

| figure | value |
|---|---|
| locked | 0 |
| rested_from_ns | 820.5 |
| readings | 85 |
| reading_mean_steps | -0.045 |
| reading_rms_steps | 1.059 |
| reading_min_steps | -3.56 |
| reading_max_steps | 2.44 |
| outside_window_share | 0.235 |
| longest_run_in_window | 12 |
| settling_ns | 59.9 |

The readings are the logic's lock-mode readings (count less Z, in TDC steps) from the end of the approach, where
the line end first came within one fine LSB of its settled mean, to the end of the run. The line end against ck0
(rising t4 less falling ck0, each cycle, read from the run's waveforms):

| time (ns) | 505 | 605 | 705 | 805 | 905 | 1005 | 1105 | 1205 | 1305 | 1405 | 1495 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| t4 less ck0 (ps) | -330.2 | -87.0 | -13.3 | 3.5 | 9.4 | 9.3 | 9.5 | 9.2 | 9.4 | 9.2 | 9.5 |

Until the presets load at about 590 ns the line holds its reset codes, 330 ps early. From 900 ns on the line end
rests 9.2 to 9.5 ps late. The loop bench's settling run at typ in the verification run of commit 62fb51a rests
9.57 ps late, so the two agree within 0.4 ps, inside the 5 ps that the two runs must agree by.

The lock flag never rose. After the approach the single lock readings spread by 1.06 steps rms about a mean of
-0.04 step, and 24% of them fall outside the lock window of 1.25 steps, so the 16 updates in a row that the lock
rule asks for never come (12 at most). The loop itself is settled, within a quarter of a fine LSB, so the miss is
the lock rule's: it judges single readings, which carry the drawn ring's held-read error, where a rule on averaged
quantities (the running mean of 16 readings, and the integer code over 32 updates) would see a settled loop. That
rule is not built yet.

The whole loop's settling time constant, 59.9 ns by the same fit on the approach, is shorter than the settling
run's 104 ns at typ. Its first lock readings differ too (-15.4, -1.6 and -6.6 steps against +2.4 and -3.6 in the
settling run, with Z at 17.6 steps against 13.6). The cause has not been traced.
