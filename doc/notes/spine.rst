Spine design notes
==================

The first bench run failed on its own measures. Each lane end was timed from the second rising and falling
edges after 2.6 ns, and at 7 ns the run had ended before the last of them. The falling edge is now timed from
the measured rising edge, the window opens at 2.1 ns, and the run stops at 6.4 ns.

With the line driver pmos at 1.8 times the nmos, both outputs of every splitter lost 2 to 9 ps of high time at
every corner. The line driver rose more slowly than it fell under the wire and lane load, and it is common to
the phase and the antiphase path, so no other stage cancels it. The driver pmos is now 2.45 times the nmos.

With the pass gate as wide as the first inverter, antiphase arrived 4 to 10 ps after phase, most at slow. The
pass gate was faster than the inverter it stands in for. It was narrowed, with its pmos set for equal delay on
the rising edge and its nmos for the duty of phase on the falling edge.

A cross-coupled pair between the splitter outputs moved the phase to antiphase skew by 0.04 ps at typ, because
the stages it sits between are far stronger. It was removed, which saves 20 devices and some power.

At 0.13 um length the lane-end skew reached 7.4 ps in ten mismatch samples, and 6.3 ps with the splitter
devices twice as wide. The kit's length mismatch is 2 nm sigma whatever the device area, so a 0.13 um device keeps
a 1.5% length spread however wide it is. Every splitter and driver device is now 0.16 um long, which
brings the worst of ten samples to 4.6 ps at 0.2 mW more. The longer devices shifted the pass gate balance,
which was trimmed again.

Fed from an inverter sized like the segment output driver (2 um nmos, 4 um pmos) in place of the 50 ohm
source, the tap edge is 90 ps from 10 to 90% at typ, and the lane-end skew rose to 15 ps at typ, 19 ps at
slow and 7 ps at fast. The lane-end duty error rose to 0.52% at typ, of which 0.24% is the driver's own. The
pass gate path has no stage that restores a slow input edge, while the inverter path restores it in its
first stage, so the two delays part as the tap edge slows. The spine input (44 fF, charge over swing at typ)
slows that edge further. This problem is open.

Two cures were simulated and dropped. A two-inverter buffer ahead of the splitter made the pass gate balance
depend on the buffer's drive, and no sizing found held the skew within 5 ps at every corner. A splitter
without a pass gate (one slow inverter against two fast ones) left 8.7 ps of skew at slow with the 50 ohm
source and 17.5 ps with the inverter driver.
