Ottaro datasheet
================

Ottaro is a digital delay-locked loop for the receive side of a four-lane forwarded-clock link in IHP SG13G2
(sg13_lv devices, 1.2 V). The forwarded clock (400 to 600 MHz, 500 MHz nominal) is received differentially and
delayed by four identical line segments, which the loop locks to half an input cycle. The four segment taps give
the phases 0, 45, 90 and 135 degrees, and their complements 180 to 315 degrees, so eight phases 250 ps apart at
500 MHz reach four quarter-rate lane receivers at 2 Gb/s through a buffered spine.

The phase detector is a gated-ring-oscillator TDC with Vernier interpolation. Seven tri-state stages, each driving
a three-cell sub-delay line, give 21 taps and 42 states a ring period. The ring holds its phase between enables,
so its quantisation error is shaped to first order. The enable generator compares the inverted input (ck0b) with
the line end through the tap mux. The stop is delayed by a fixed toff and a short tail runs past the second edge,
so near lock the reading is a linear function of the time difference through zero. The control logic runs on
clk_logic, a quarter of the input rate, calibrates its own zero counts, searches the coarse code, locks, trims the
four segments against each other and the gap to the complement phases, and then tracks.

Pins
----

====================== ========= ================================================================================
pin                    direction function
====================== ========= ================================================================================
inp, inn               in        forwarded clock, differential, 100 ohm termination inside, AC coupled
l0p0 to l3p7           out       eight phases at each of the four lane receivers (lane, phase), loads inside
rst                    in        asynchronous reset of the logic, active high
reg_address            in        register address, 8 bits, clk_logic domain
reg_write_data         in        register write data, 8 bits
reg_write              in        write strobe, sampled on the rising edge of clk_logic
reg_read_data          out       read data of the address one cycle earlier
clk_logic              out       logic clock, input divided by four
locked, lost           out       lock in tracking; loss of lock since the last lock
search_failed          out       no coarse code brings the line to half a cycle
trim_failed            out       trim did not converge, or an offset had no room at either coarse code tried
vdd, vss               supply    1.2 V plus or minus 5%
====================== ========= ================================================================================

Operating conditions
--------------------

============================ ==================================================
condition                    range
============================ ==================================================
supply                       1.14 to 1.26 V
temperature                  -40 to 125 C
input frequency              400 to 600 MHz
input swing                  200 to 800 mVppd, 50% duty cycle
logic clock                  100 to 150 MHz (input divided by four)
============================ ==================================================

The sign-off corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, resistors and capacitors wcs) and fast
(ff, 1.26 V, -40 C, bcs). Each block's shortest bench was also run at the four crossings of these ranges
(slow and cold, fast and hot at low supply, and the passives against the transistors), recorded with the project
in runs/crossings.md.

Blocks and area
---------------

Every analog block is a hand-written transistor-level subcircuit on sg13_lv devices, cap_cmim and rppd. The
Vernier ring is drawn in Magic from the kit's device generators (layout/vernier_ring.tcl), passes the kit's DRC
decks and LVS, and its extracted netlist (capacitance only) stands in every bench of the sign-off. The other
analog blocks are schematics with junction areas and estimated wire loads, so their areas are estimates: each
transistor at the drawn ring's area per transistor (9.3 um2 with its wiring), and each capacitor and resistor at
its body area with room for spacing (`python3 scripts/area.py 1116.4 BLOCK`). The logic's area is that of the
routed cells of the OpenROAD flow (flow bench).

============== =========== ====================== =========================================================
block          transistors area (um2)             content
============== =========== ====================== =========================================================
rx             69          2,718 (estimate)       100 ohm termination, AC-coupled input pair with switched
                                                  rppd loads steered by ck0, master-slave toggle, start-up
                                                  node, drivers
segment (x4)   87 each     1,299 each (estimate)  inverter pair, coarse and fine switched cap_cmim bank on
                                                  the inner node, restoring output, code capture on upd
tap_mux        88          819 (estimate)         eight matched start/stop modes, select-line drivers
enable_gen     114         1,061 (estimate)       request latch, toff delay with bypass, edge flops, tail,
                                                  half-period cap, arbiter, enable driver
vernier_ring   120         1,116 (drawn)          seven tri-state stages with three-cell sub-delay lines
tdc_readout    250         2,326 (estimate)       21 state latches and two 4-bit ripple counters
div4           50          465 (estimate)         TSPC divide-by-4, request retimed on t2, update strobe
spine          70          651 (estimate)         restoring input, true and complement splitters, tapered
                                                  drivers; its routes to the lanes are not counted
lane_load (x4) 20 each     186 each (estimate)    sampler clock inputs of one lane
analog total   1,191       15,116 (estimate)      dll_top
logic          8,047 cells 105,489 (routed cells) dll_ctrl, flow bench of the logic of commit 37eacd2
============== =========== ====================== =========================================================

The logic takes about seven times the area of the analog blocks, mostly in its 674 flip-flops (segment and block
sums and register-visible values).

Start-up
--------

After reset the logic runs the sequence below by itself. The table gives the time at which each state is entered,
from the release of reset, for a 500 MHz input on the model with the plant fitted at typ (model bench of the logic
of commit 859e71b, one run at 500 MHz with its update trace). One logic cycle is 8 ns there. The register writes
of the start-up (calibration, then control) end the wait after four cycles.

=========== ============ ==============================================================================
state       entered (ns) action
=========== ============ ==============================================================================
wait        0            ended by the write of the control register, or after 16 cycles
zero        32           Z from 32 zero-mode readings (tap_mux mode 7)
tail        296          F from 32 zero-mode readings with toff bypassed
seek        576          coarse 0, integrator at 7.5 codes, offsets cleared
search      584          4 lock-mode readings a coarse code, upward from 0 (here to coarse 2)
fine        760          loop tracking until lock is declared
orient      968          32 lock readings, then 32 swapped readings, codes held
lsb         1,504        fine LSB measured on segment 1 (2 blocks of 32 readings)
trim        2,072        segments 1 to 4 in passes of 16 readings each, a last pass of 32 with the gap
settle      4,368        loop tracking until lock is declared again
correct     4,584        64 gap and 64 segment-4 readings correct the set-point
settle      5,656        loop tracking until lock is declared again
track       5,824        locked is asserted; background orientation blocks every 1024 updates
=========== ============ ==============================================================================

The trim solver has since been rebuilt to work one segment a cycle, so the trim and the states after it come
earlier in the present logic. The lock time from reset over 400 to 600 MHz in 5 MHz steps, the row of the
specification, is given with the other rows below for the present logic.

Performance
-----------

The figures come from the verification run of 2026-12-22 (a whole `.ci/run` on a clean clone of commit 796d2a6).
The last column names the bench and says whether the figure comes from the model, the schematic or the extracted
layout. The Vernier ring is the drawn and extracted one wherever a bench holds it. Rows that miss their limit are
listed with their causes in the project's pending list.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - row
     - limit
     - typ
     - slow
     - fast
     - run
   * - delay_min
     - ≤ 0.83 ns
     - 0.491
     - 0.695
     - 0.361
     - line bench, schematic
   * - delay_max
     - ≥ 1.25 ns
     - 2.143
     - 3.369
     - 1.427
     - line bench, schematic
   * - coarse_overlap
     - ≥ 1 ps
     - 145.7
     - 172.5
     - 94.7
     - line bench, schematic
   * - fine_monotonic
     - ≥ 0.5 ps
     - 4.61
     - 4.95
     - 2.41
     - line bench, schematic
   * - lock_typ
     - ≥ 1
     - 1
     - –
     - –
     - loop bench, settling run, schematic
   * - lock_corners
     - ≥ 1
     - 1
     - 1
     - 1
     - loop bench, settling run, schematic
   * - static_error
     - ≤ 20 ps
     - 16.80
     - 32.51
     - 3.97
     - loop bench, settling run, schematic
   * - model_agreement
     - 0.8 to 1.2
     - 1.044
     - 0.910
     - 0.947
     - loop bench, model over settling run
   * - ref_count
     - ≤ 1 step
     - 0.419
     - 0.576
     - 0.598
     - ref10, whole transistor deck, drawn ring
   * - ref_sign
     - ≥ 1
     - 1
     - 1
     - 1
     - ref10, whole transistor deck, drawn ring
   * - power
     - ≤ 5 mW
     - 4.36
     - –
     - –
     - ref10, whole transistor deck, drawn ring
   * - duty
     - ≤ 0.75 %
     - 0.623
     - 0.295
     - 0.570
     - spine bench from the input pins at 500 MHz, schematic
   * - duty_fast_hot
     - ≤ 0.75 %
     - –
     - –
     - 0.557 (ff, 1.26 V, 125 C, bcs)
     - spine bench from the input pins at 500 MHz, schematic
   * - duty_mismatch
     - ≤ 0.75 %
     - 0.33 to 1.49 (10 samples, 5 over)
     - –
     - –
     - spine bench, schematic
   * - spacing
     - ≤ 25 ps
     - 18.3
     - 27.2
     - 12.8
     - spacing bench, schematic, drawn ring, trim by the logic on the model
   * - spacing_mismatch
     - ≤ 25 ps
     - 6.6 to 39.6 (6 samples, 1 over)
     - –
     - –
     - spacing bench, schematic
   * - tdc_step
     - ≤ 35 ps
     - –
     - 30.97
     - –
     - tdc bench, drawn ring, schematic readout
   * - tdc_inl
     - ≤ 1.5 steps
     - –
     - 2.85
     - –
     - tdc bench, drawn ring, schematic readout
   * - lock_time
     - ≤ 10 us
     - 7.60
     - 7.15
     - 7.85
     - model bench, model
   * - model_assertions
     - ≤ 0
     - 0
     - 0
     - 0
     - model bench, model
   * - jitter
     - ≤ 1.5 ps
     - 0.330
     - 0.524
     - 0.214
     - jitter bench, estimate from device noise and sensitivities, schematic
   * - logic_bench
     - ≤ 0
     - 0
     - –
     - –
     - logic bench, Icarus around the model
   * - logic_cases
     - ≥ 5
     - 59
     - –
     - –
     - logic bench, Icarus around the model
   * - logic_reset
     - ≤ 0
     - 0
     - –
     - –
     - logic bench, Icarus
   * - flow_violations
     - ≤ 0
     - 0
     - –
     - –
     - flow bench, routed logic (8,047 cells)
   * - flow_setup_slow
     - ≥ 0 ns
     - 0.110
     - –
     - –
     - flow bench, slow Liberty, 5% derate, extracted routes
   * - flow_hold_slow
     - ≥ 0 ns
     - 0.208
     - –
     - –
     - flow bench, slow Liberty, 5% derate, extracted routes
   * - flow_setup_fast
     - ≥ 0 ns
     - 3.109
     - –
     - –
     - flow bench, fast Liberty, 5% derate, extracted routes
   * - flow_hold_fast
     - ≥ 0 ns
     - 0.058
     - –
     - –
     - flow bench, fast Liberty, 5% derate, extracted routes

The duty rows are at 500 MHz; at 600 MHz the lane-end duty error at typ is over the 0.75% limit.

.. list-table:: Rows of the design
   :header-rows: 1

   * - row
     - limit
     - typ
     - slow
     - fast
     - run
   * - ring_step (signoff/ring.toml)
     - ≤ 35 ps
     - –
     - 32.67
     - –
     - ring bench, drawn and extracted ring
   * - detector_offset
     - ≤ 5 ps
     - 1.89
     - 3.33
     - 0.38
     - detector offset bench, drawn ring
   * - rx_skew
     - ≤ 3 ps
     - 0.68
     - 0.11
     - 0.98
     - rx bench, schematic
   * - rx_start
     - ≤ 0
     - 0
     - 0
     - 0
     - rx bench, schematic
   * - code_step_edges
     - ≤ 0
     - 0
     - 0
     - 0
     - code-step bench, schematic
   * - line_edges
     - ≤ 0
     - 0
     - 0
     - 0
     - line bench, schematic
   * - trim_room_low
     - ≤ 0.736 ns
     - –
     - 0.695
     - –
     - line bench, schematic
   * - trim_room_high
     - ≥ 1.304 ns
     - –
     - –
     - 1.427
     - line bench, schematic

Power is 4.36 mW at typ and 500 MHz for every analog block with the spine and the lane loads (ref10, whole
transistor deck), within the 5 mW row; the receiver takes 1.23 mW of it (rx bench). The logic draws a further
14.2 mW at 150 MHz with every net switching 0.1 times a cycle (flow bench, typ Liberty), most of it in the clock
tree and the flip-flops. The input must lie within 400 to 600 MHz: the line covers 0.36 to 1.43 ns at fast and
0.69 to 3.37 ns at slow (line bench), and a clock outside the range raises search_failed.

The loop bench's settling run locks at every corner and holds 16 updates after lock. Its line end rests 16.8 ps
late at typ, 32.5 ps at slow and 4.0 ps at fast. At slow ck0b reaches the tap mux with a 125 ps edge against the
line end's 63 ps, and the mux trips away from mid-supply, so the lock point moves late. The spacing at slow follows
it (27.2 ps). The settling time constants of the model and of the settling run, both fitted on the approach, agree
within 10 % at every corner. With the segment before the lane-end duty repair the whole
transistor loop at typ rested 9.2 to 9.5 ps late, within 0.4 ps of the settling run of that time, but did not declare
lock in 1500 ns, because its single lock readings carry the drawn ring's held-read error (whole-loop record,
schematic, commit 6549b09).

The receiver's ck0 is made by a toggle from one rising comparator edge a half cycle, so its duty error under
mismatch is 2.8 ps rms at typ and 400 mVppd (receiver notes, hand deck of ten samples). A start-up node, low at
power-up and charged by the first comparator edge, holds the toggle with ck0 low until then, so ck0 rises on the
first rising input crossing (rx_start row at every corner). The logic is clocked from ck0 through div4.

Random jitter at a lane end is an estimate from device noise (.noise at the bias points of each edge) and
sensitivities (charge kicks in one transient), never the jitter of a noiseless transient: 0.33, 0.52 and 0.21 ps
rms at typ, slow and fast from 10 kHz to 250 MHz (jitter bench). The receiver takes about a third of the variance
at typ (32.7%), the segments 41% and the spine with its lane load a quarter (25.8%).

Registers
---------

The register port is synchronous to clk_logic. Writes take effect on its rising edge. The controls written in the
wait after reset govern the start-up that follows, and a write to the control register ends that wait, so it is
written last. Z, F, e and the set-point are in 1/64 TDC step, e and the set-point in two's complement.

==========  ===============  ======  =======  ====================================================================================================================
address     name             access  default  content
==========  ===============  ======  =======  ====================================================================================================================
0x00        status           R                [0] locked, [1] lost, [2] search_failed, [3] trim_failed, [7:4] state
0x01        control          R/W     0x0e     [0] start in tracking, [1] orientation blocks, [2] trim, [3] background orientation blocks, [7] restart (write only)
0x02        calibration      R/W     5        [2:0] log2 of the readings for Z and for F, 0 to 6
0x03        background       R/W     10       [3:0] log2 of the tracking updates between background blocks
0x04        preset coarse    R/W     0        [2:0] coarse code for a start in tracking
0x05        preset acc low   R/W     0x00     integrator preset, bits 7:0
0x06        preset acc high  R/W     0x08     integrator preset, bits 11:8
0x07        coarse           R                [2:0] coarse code
0x08, 0x09  acc              R                integrator, bits 7:0 and 11:8 (4 integer and 8 fraction bits)
0x0a, 0x0b  fine             R                fine codes of segments 1 and 2, and 3 and 4, 4 bits each
0x0c, 0x0d  trim             R                trim offsets of segments 1 and 2, and 3 and 4, two's complement
0x0e, 0x0f  zero             R                Z, bits 7:0 and 13:8
0x10, 0x11  tail             R                F, bits 7:0 and 13:8
0x12, 0x13  set-point        R                set-point, bits 7:0 and 13:8, sign extended
0x14, 0x15  orientation      R                e, bits 7:0 and 13:8, sign extended
0x16        rank             R                fraction LSB rank of segments 1 to 4, 2 bits each
0x17        passes           R                [3:0] early trim passes made
0x18        fine LSB         R                [5:0] fine LSB measured by trim, 1/64 step
==========  ===============  ======  =======  ====================================================================================================================


Plots
-----

=================================== ==============================================================================
file                                content
=================================== ==============================================================================
doc/plots/phase_noise.png           lane-end phase noise by source at typ (jitter bench, verification run of
                                    commit 796d2a6, schematic, `make jitter-plot`)
doc/plots/ring_layout.png           the drawn Vernier ring (`make layout-plot`)
doc/plots/line_tuning.png           line delay against code at typ (line bench, verification run of commit
                                    796d2a6, schematic)
doc/plots/lock_transient.png        integrator and line end against ck0 in the loop bench's settling run at typ
                                    (verification run of commit 796d2a6; behavioural segments, rx, tap_mux and
                                    enable_gen schematic); the codes hold their reset values through the 32 + 32
                                    calibration readings, up to 580 ns
=================================== ==============================================================================
