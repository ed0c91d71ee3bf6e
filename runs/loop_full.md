# Whole transistor loop at typ (make loop-full)

Started 2026-12-20 18:31 UTC from commit e9dc4c9, every analog block as transistors and the logic co-simulated,
at typ, 80 ps from lock, for 900 ns. That commit still took the zero-difference count of the transistor TDC
from the enable width (7 counts, where the taps give 5), so its readings run about two steps low.

It had not finished when the session ended: at 19:45 UTC ngspice had used 61 CPU minutes. The ref10 run of the
same deck takes about 5.6 CPU seconds a simulated ns, so about 650 of the 900 ns were done (an estimate from
that rate; the run writes its waveforms only at its end). No lock or static-error figure comes from it. It is
to be run again from the current tree and left to finish.
