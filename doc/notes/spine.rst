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

The slow-edge skew was cured by an input inverter ahead of both paths. The antiphase pass gate and the phase
inverter chain now start from the same restored edge, so a slow tap edge delays both alike, and each tap sees
one inverter (5 um nmos, 13 um pmos) in place of the first stages of both paths. The pass gate had to be
widened (2 um nmos, 4 um pmos) because the restored edge is slower than the 50 ohm source it was trimmed
against, and the restore pmos ratio of 2.6 sets the duty of both paths. With the 50 ohm taps of the spine
bench (signoff sim, schematic) the lane-end duty error is 0.20% at typ, 0.33% at slow and 0.14% at fast, and
the worst adjacent spacing error is 3.5 ps, 7.6 ps and 3.5 ps. In ten mismatch samples at typ the duty error
lies between 0.20% and 0.34% and the spacing error between 3.6 and 7.0 ps. Fed at typ from a segment-like
driver (2 um and 4.8 um first stage, 80 fF on its middle node, 4 um and 10.8 um output stage), the duty error is 0.13% and
the spacing error 5.0 ps, of which about 2 ps is the driver's own duty. At slow that driver gives lane-end
duty errors of 7.5% with the old splitter and 8.0% with the new one, which points at the driver's 80 fF middle
node rather than the splitter, so that case is not counted yet.
The spacing error at slow and under mismatch is over the 5 ps budget. At slow the pass gate slows more than
the inverter chain, and under mismatch the restore inverter's trip point moves the phase and antiphase edges
apart. Both are open.
