# Whole transistor loop at typ (make loop-full)

Started 2026-12-20 23:51 UTC from commit 145e4ef, every analog block as transistors (schematic) and the logic
co-simulated, at typ and 500 MHz. The logic calibrated its own zero counts (two readings each for Z and F), then
started tracking from coarse 2 and integrator 2672, about 81 ps late, and the run stopped 136 ns after lock. It
used about 80 CPU minutes (read from the process table). The script failed after the run while writing this
record (a variable name reused, since fixed), so the figures below were taken from the run's waveforms with the
script's own functions (loop.judge, loop.tracking_record and the model's settling time constant).

| figure | value |
|---|---|
| locked | 1 |
| lock_time_ns | 566.5 |
| updates_after_lock | 16 |
| static_error_signed_ps | -62.71 |
| static_error_ps | 62.71 |
| settling_ns | 91.87 |

The line end settled 63 ps early against ck0. The loop bench's settling run at typ (behavioural segments, TDC,
divider and spine, the same receiver) settled 3.5 ps early, so the two disagree by 59 ps, far outside 5 ps. This
run came before two changes: the receiver drivers sized for the real ck0 loads with a ck0b dummy of the
difference (commit e6c7ca7), and the decks' truncation-error tolerance of 1, without which the enable
generator's lock and zero-mode enables were seen to differ by up to 20 ps. It used the simulator's default
tolerance. A run from the current tree at a tolerance of 1 takes about twice as long and has not been made.
