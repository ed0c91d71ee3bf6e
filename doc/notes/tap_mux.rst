Tap mux design notes
====================

The first cut was an nmos pass tree behind one inverter on each tap. The pass devices left the line's falling
edge about a threshold short, at 0.6 V at typ, and the output inverter never switched cleanly. A keeper large
enough to restore the level fought the rising edge, which then took about 350 ps through the tree. The taps now
drive the foot of nmos stacks directly, and each tree output has a pmos pull-up.

With shared tap buffers, an unselected leaf on the same buffer as the selected one carried a partial path that
switched with the tap, so the start and stop buffers of some codes saw different loads (found by working
through the eight codes). With the tap device at the foot of each stack, only the path to the pull-up is ever
charged, and unselected leaves stay discharged.
Every leaf still has its own tap device, so the two stacks of a pair are identical for every code.

A 0.25 um pull-up made the line's falling edge reach start about 280 ps later than the rising edge at typ,
which delayed arming and stretched the cap. A 1.0 um pull-up against 4 um stack devices brings the two within
about 15 ps. The price is static current while the selected tap is high (mux_power_uw in the enable bench).

With minimum select inverters, an edge in one tree kicked the shared select lines through the switch overlap
capacitance and moved the other tree's edge. In code 0 the start and stop delays differed by 13 ps with the
edges 100 ps apart, against 2 ps with them 300 ps apart. Stiff select inverters and a 6 um gate capacitor on
each of the six select lines keep the difference within about 1.5 ps for every code at typ.

The enable generator clocks its arm flop from start, which left stop about 7 fF lighter. The matching gate area on
stop is placed here, because the enable generator has no devices to spare.

The mux now has eight modes on its select code (s2 s1 s0): lock, lock swapped, segments 1 to 4, gap and
zero. Each tree has eight leaves, and every leaf is a four-high nmos stack with its own tap device at the
foot, so a path through the tree is the same for every code and the modes differ only by device mismatch.
The zero mode feeds ck0b to both trees through leaves built as the lock leaves, so the zero count differs
from a lock reading at zero difference only by that mismatch. ck0b drives five leaves and the other taps
fewer, and each tap is topped up with dummy tap devices to five, so every tap sees the same mux load.

====  ============  =====  ====
code  mode          start  stop
====  ============  =====  ====
0     lock          ck0b   t4
1     lock swapped  t4     ck0b
2     segment 1     t0     t1
3     segment 2     t1     t2
4     segment 3     t2     t3
5     segment 4     t3     t4
6     gap           t3     ck0b
7     zero          ck0b   ck0b
====  ============  =====  ====

The pull-up was split into a 0.5 um pmos that is always on and a 1 um keeper gated by the output, to cut
the static current while the selected tap is high. The rising edge was unchanged, but the output then fell
660 ps after the tap at slow, against about 390 ps before. The enable generator latches its request on that
falling edge, and at 600 MHz the request changes a quarter period after the lock-mode start falls, so the
block missed its request. The 1 um pull-up is kept, and the static current is as before.

The dummy load for the enable generator's arm clock on stop has moved into the enable generator, next to
the clock it matches.

Mismatch and power
------------------

Six mismatch samples at typ (mos_tt_mismatch, seeds 1 to 6) were run by hand on a check deck of the
schematic: ck0b and t4 with equal 40 ps edges from 50 ohm sources at 500 MHz, t0 to t3 held low through
50 ohm, the enable generator as the load on start and stop, six cycles in the lock mode and then six in the
zero mode, trtol of 1. The skew is the rising stop less the rising start at the mux outputs, taken at half
supply, and the lock-mode skew less the zero-mode skew is what the detector sees after its zero count.

=====  ==============  ==============  =========  ==========
seed   lock skew (ps)  zero skew (ps)  lock less  power (uW)
                                       zero (ps)
=====  ==============  ==============  =========  ==========
1      0.81            -1.18           1.99       301
2      -3.76           -3.16           -0.60      301
3      -5.32           -3.60           -1.72      304
4      2.83            2.44            0.39       309
5      2.46            -1.15           3.61       298
6      0.05            -0.46           0.51       304
=====  ==============  ==============  =========  ==========

The lock skew is 3.1 ps rms, and after the zero count 1.9 ps rms with a mean of 0.7 ps, within the 4 ps
budget in these six samples. The skew repeated within 0.03 ps from cycle to cycle in every sample. The power is
the mux supply averaged over cycles two to five, in the lock mode, and it is 0.30 mW at typ in every sample.

Static mux attempt
------------------

A mux without static current was built with a pmos tree that mirrors the nmos tree (opposite select
polarity, one tap device at the top of each four-high pmos stack) in place of the pull-ups, and with pmos
tap dummies so that every tap kept five equal inputs. A check deck at slow and 600 MHz (lock mode, dt of 0,
the enable generator, ring and readout as load, 50 ohm sources with 40 ps edges) gave these figures, where
rise and fall are the start output's delays from ck0b at half supply and the power is the mux supply over
four cycles.

===================================  =========  =========  ==========  ========
mux                                  rise (ps)  fall (ps)  power (uW)  arms
===================================  =========  =========  ==========  ========
pull-ups (kept)                      210        240        219         yes
nmos 3/1.2 um, pmos 4/1.6 um         284        502        110         no
nmos 3/1.2 um, pmos 7/2.4 um         397        410        131         no
nmos 2.5/1.0 um, pmos 6/3 um         426        355        118         no
===================================  =========  =========  ==========  ========

None of them armed, because the start fall was too slow (see the enable generator notes). The four-high
pmos stacks and their junctions on startmux make the fall slower than the single 1 um pull-up, which has
no stack in its way, and wider stacks add their junctions again. The pull-ups are kept, and the mux still
draws about 0.3 mW at typ. A static mux needs its start fall within about 250 ps at slow, or an arm path
that does not depend on it.

Select line drivers
-------------------

The complement select lines were driven by the mux's own inverters, while the true lines came straight
from the logic. When a selected stack discharges, its switch gates are pulled down through the channel
capacitance. A complement line dropped by about 80 mV at slow and took some 150 ps to recover, whereas a
true line held by a stiff source hardly moved. Lock mode (code 0) runs on the complement lines and zero
mode (code 7) on the true lines, so in a check deck at slow (detector offset deck cut to four zero-mode
readings and lock readings at -40, 0 and +40 ps, drawn ring, trtol of 1) ck0b reached the start output
196.5 ps after its own crossing in zero mode and 217.5 ps after it in lock mode. The stop path from t4 was
slower by the same amount, so the lock enable at zero difference was only 2.6 ps wider than the zero-mode
enable in that deck, but every code ran at a delay set by how many of its lines were true lines and how
stiff the logic's outputs were. The loop bench drives s0 to s2 from ideal bridges and saw the start path
9 to 17 ps slower in lock mode than in zero mode.

Each select now has two matched inverters, one driving the complement line from the pin and one driving
the true line from a minimum inverter on the pin, and the 6 um gate capacitor sits on each of the six
internal lines. The logic's output only drives two inverter inputs. In the same check deck the start
path took 216.3 ps in zero mode and 217.5 ps in lock mode, and the lock enable at zero difference was
459.8 ps against 460.3 ps for the zero-mode mean (1 ps is the spread of repeated runs at this
tolerance). The mux has 12 more devices, and its static current is unchanged.
