# Ottaro

Ottaro is a digital delay-locked loop for the receive side of a four-lane forwarded-clock link in IHP SG13G2
(sg13_lv devices, 1.2 V). It receives the 500 MHz forwarded clock (400 to 600 MHz), delays it through four
identical line segments locked to half a cycle, and sends eight phases 250 ps apart through a buffered spine to
four quarter-rate lane receivers at 2 Gb/s. Phases 0 to 135 degrees are the segment taps and phases 180 to 315
degrees their complements. The phase detector is a gated-ring-oscillator TDC with Vernier interpolation: seven
tri-state stages, each driving a three-cell sub-delay line, give 21 taps and 42 states a ring period, and the ring
holds its phase between measurements, which shapes the quantisation error to first order. The enable generator
compares its start with the stop delayed by a fixed toff and runs a short tail past the second edge, so near lock
the reading is a linear function of the time difference through zero and the arbiter decides only far from the
lock point. The control logic is synthesisable SystemVerilog clocked at a quarter of the input rate, calibrates its
own zero counts, searches, trims the four segments and the gap, and is co-simulated in ngspice.

Every analog block is a hand-written transistor-level SPICE subcircuit on sg13_lv, cap_cmim and rppd.

```
 inp/inn ──► rx ──ck0──► seg1 ──t1──► seg2 ──t2──► seg3 ──t3──► seg4 ──t4 (end)
              │ck0b        │                                        │
              │            └──── t0..t3 ──► spine ──► 4 × lane_load (8 phases each)
              ▼                                                     ▼
            tap_mux ◄────────── t0..t4 ──────────────────────────────┘
              │ start, stop (8 modes)
              ▼
          enable_gen ──en/enb, sample, sign──► vernier_ring ──tap0..20──► tdc_readout
              ▲ req, bypass                                                │ q, n, m, sign
ck0 ──► div4 ─┴── clk_logic, upd ─────────────────► dll_ctrl (SystemVerilog) ◄┘
                                                     │ coarse, fine0..3, sel, bypass, ring_rst
                                                     └──► segments, tap_mux, enable_gen, vernier_ring
```

## Results

Every figure below comes from one whole run of `.ci/run` on a clean clone with a copy of the shared lock beside it
(the verification run of 2026-12-22 at commit 796d2a6), unless its row says otherwise. The Vernier ring is drawn,
and its extracted netlist (capacitance only) stands in every bench that holds it (tdc, detector offset, ref10, and
the fits of the loop, model and spacing benches); every other block is a schematic with junction areas and
estimated wire loads. The loop bench's settling run has rx, tap_mux and enable_gen as transistors and the
segments, TDC, divider and spine as behavioural blocks fitted at the corner, with their transistor input loads and
the line end's edge time; ref10 is the whole transistor deck with the logic co-simulated; the model rows come from
the real-number model with its parameters fitted by block benches in the same run. A dash marks a corner at which
the specification holds no row. Rows that are not met are listed with their reasons in signoff/pending.

| row | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| delay_min | ≤ 0.83 ns | 0.491 | 0.695 | 0.361 | line bench, schematic |
| delay_max | ≥ 1.25 ns | 2.143 | 3.369 | 1.427 | line bench, schematic |
| coarse_overlap | ≥ 1 ps | 145.7 | 172.5 | 94.7 | line bench, schematic |
| fine_monotonic | ≥ 0.5 ps | 4.61 | 4.95 | 2.41 | line bench, schematic |
| lock_typ | ≥ 1 | 1 | – | – | loop bench, settling run, schematic |
| lock_corners | ≥ 1 | 1 | 1 | 1 | loop bench, settling run, schematic |
| static_error | ≤ 20 ps | 16.80 | 32.51 | 3.97 | loop bench, settling run, schematic |
| model_agreement | 0.8 to 1.2 | 1.044 | 0.910 | 0.947 | loop bench, model over settling run |
| ref_count | ≤ 1 step | 0.419 | 0.576 | 0.598 | ref10, whole transistor deck, drawn ring |
| ref_sign | ≥ 1 | 1 | 1 | 1 | ref10, whole transistor deck, drawn ring |
| power | ≤ 5 mW | 4.36 | – | – | ref10, whole transistor deck, drawn ring |
| duty | ≤ 0.75 % | 0.623 | 0.295 | 0.570 | spine bench from the input pins at 500 MHz, schematic |
| duty_fast_hot | ≤ 0.75 % | – | – | 0.557 (ff, 1.26 V, 125 C, bcs) | spine bench from the input pins at 500 MHz, schematic |
| duty_mismatch | ≤ 0.75 % | 0.33 to 1.49 (10 samples, 5 over) | – | – | spine bench, schematic |
| spacing | ≤ 25 ps | 18.3 | 27.2 | 12.8 | spacing bench, schematic, drawn ring, trim by the logic on the model |
| spacing_mismatch | ≤ 25 ps | 6.6 to 39.6 (6 samples, 1 over) | – | – | spacing bench, schematic |
| tdc_step | ≤ 35 ps | – | 30.97 | – | tdc bench, drawn ring, schematic readout |
| tdc_inl | ≤ 1.5 steps | – | 2.85 | – | tdc bench, drawn ring, schematic readout |
| lock_time | ≤ 10 us | 7.60 | 7.15 | 7.85 | model bench, model |
| model_assertions | ≤ 0 | 0 | 0 | 0 | model bench, model |
| jitter | ≤ 1.5 ps | 0.330 | 0.524 | 0.214 | jitter bench, estimate from device noise and sensitivities, schematic |
| logic_bench | ≤ 0 | 0 | – | – | logic bench, Icarus around the model |
| logic_cases | ≥ 5 | 59 | – | – | logic bench, Icarus around the model |
| logic_reset | ≤ 0 | 0 | – | – | logic bench, Icarus |
| flow_violations | ≤ 0 | 0 | – | – | flow bench, routed logic (8,047 cells) |
| flow_setup_slow | ≥ 0 ns | 0.110 | – | – | flow bench, slow Liberty, 5% derate, extracted routes |
| flow_hold_slow | ≥ 0 ns | 0.208 | – | – | flow bench, slow Liberty, 5% derate, extracted routes |
| flow_setup_fast | ≥ 0 ns | 3.109 | – | – | flow bench, fast Liberty, 5% derate, extracted routes |
| flow_hold_fast | ≥ 0 ns | 0.058 | – | – | flow bench, fast Liberty, 5% derate, extracted routes |

The duty rows are at 500 MHz; at 600 MHz the lane-end duty error at typ is over the 0.75% limit.

The loop bench's settling run holds 16 updates after lock, and its comparison with the model fits both settling
time constants on the approach, so a loop that dithers by a fine code after lock is compared rather than refused.
A comparison that fails prints a note and leaves model_agreement alone without a figure. The spacing at slow
follows the static error at slow: the trim codes are the model's after its hold, while the loop dithers about a
point late by the static error at slow, and since the model's plant captures codes in input cycle 1 (commit e02a3f5) that update holds
the later of the two fine codes (design review, case 61).

Project rows of the same run:

| row | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| ring_step (signoff/ring.toml) | ≤ 35 ps | – | 32.67 | – | ring bench, drawn and extracted ring |
| detector_offset | ≤ 5 ps | 1.89 | 3.33 | 0.38 | detector offset bench, drawn ring |
| rx_skew | ≤ 3 ps | 0.68 | 0.11 | 0.98 | rx bench, schematic |
| rx_start | ≤ 0 | 0 | 0 | 0 | rx bench, schematic |
| code_step_edges | ≤ 0 | 0 | 0 | 0 | code-step bench, schematic |
| line_edges | ≤ 0 | 0 | 0 | 0 | line bench, schematic |
| trim_room_low | ≤ 0.736 ns | – | 0.695 | – | line bench, schematic |
| trim_room_high | ≥ 1.304 ns | – | – | 1.427 | line bench, schematic |

The whole transistor loop at typ (make loop-full, from commit 6549b09, with the segment before the lane-end duty
repair and the schematic ring) rested 9.2 to 9.5 ps late, within 0.4 ps of the loop bench of that time, but did not declare lock within 1500 ns: its single lock readings spread by 1.06
steps rms, and the lock rule asks for 16 in a row within 1.25 steps (runs/loop_full.md).

The drawn ring passes the kit's DRC decks and LVS and takes 26.1 by 42.7 um (1116 um2). The whole analog IP
(dll_top) holds 1191 transistors, 32 cap_cmim and 8 rppd (`python3 scripts/device_count.py`). CPU minutes of the
whole run are in runs/cpu.md (149.7 for the verification run above), with each bench's share in a run of commit
b0d6a15. The reference manual with the pins,
areas, registers, start-up timing and every row is doc/datasheet.rst.

## Blocks

| block | file | content |
|---|---|---|
| rx | circuits/rx.spice | 100 ohm rppd termination, AC-coupled input pair whose currents reach two rppd loads through switches steered by ck0, so that the comparator always trips on a rising edge, a master-slave toggle, ck0 drivers for the measured loads and a matched ck0b dummy |
| segment | circuits/segment.spice | two inverters, an 8-code coarse and 4-bit fine bank of switched cap_cmim on the inner node, a restoring output stage, codes captured on upd from the settled inner node, keepers on held nodes |
| tap_mux | circuits/tap_mux.spice | eight matched start/stop modes: lock, lock swapped, segments 1 to 4, gap, zero |
| enable_gen | circuits/enable_gen.spice | request latch on start, stop delayed by toff (bypass input), edge flops, tail past the second edge, half-period cap, arbiter, enable driver |
| vernier_ring | circuits/vernier_ring.spice, layout/vernier_ring.tcl | 7 tri-state stages, each with a three-cell sub-delay line; drawn in Magic from the kit's device generators (26.1 by 42.7 um, 1116 um2) |
| tdc_readout | circuits/tdc_readout.spice | 21 state latches, a 4-bit ripple counter and its latch copy 21 states apart |
| div4 | circuits/div4.spice | TSPC divide-by-4 behind a clock buffer, request retimed on t2, update strobe upd |
| spine | circuits/spine.spice | restoring input inverter ahead of true/complement splitters, tapered inverters, wire RC to four lanes |
| lane_load | circuits/lane_load.spice | clock inputs of one lane's eight samplers |
| line, tdc, dll_top | circuits/line.spice, tdc.spice, dll_top.spice | levels above, included by the decks |
| dll_ctrl | rtl/ | sequencer, TDC decode with fold, zero calibration, coarse search, loop filter, orientation offset, trim, lock detection, register block |

## Registers

The logic has a synchronous 8-bit register port in the clk_logic domain (reg_address, reg_write_data, reg_write,
reg_read_data). Writes take effect on the rising edge of clk_logic. The controls written in the wait after reset
govern the start-up that follows, and a write to the control register ends that wait, so it is written last. Z,
F, e and the set-point are in 1/64 TDC step, e and the set-point in two's complement.

| address | name | access | default | content |
|---|---|---|---|---|
| 0x00 | status | R | | [0] locked, [1] lost, [2] search_failed, [3] trim_failed, [7:4] state |
| 0x01 | control | R/W | 0x0e | [0] start in tracking, [1] orientation blocks, [2] trim, [3] background orientation blocks, [7] restart (write only) |
| 0x02 | calibration | R/W | 5 | [2:0] log2 of the readings for Z and for F, 0 to 6 |
| 0x03 | background | R/W | 10 | [3:0] log2 of the tracking updates between background blocks |
| 0x04 | preset coarse | R/W | 0 | [2:0] coarse code for a start in tracking |
| 0x05 | preset acc low | R/W | 0x00 | integrator preset, bits 7:0 |
| 0x06 | preset acc high | R/W | 0x08 | integrator preset, bits 11:8 |
| 0x07 | coarse | R | | [2:0] coarse code |
| 0x08, 0x09 | acc | R | | integrator, bits 7:0 and 11:8 (4 integer and 8 fraction bits) |
| 0x0a, 0x0b | fine | R | | fine codes of segments 1 and 2, and 3 and 4, 4 bits each |
| 0x0c, 0x0d | trim | R | | trim offsets of segments 1 and 2, and 3 and 4, two's complement |
| 0x0e, 0x0f | zero | R | | Z, bits 7:0 and 13:8 |
| 0x10, 0x11 | tail | R | | F, bits 7:0 and 13:8 |
| 0x12, 0x13 | set-point | R | | set-point, bits 7:0 and 13:8, sign extended |
| 0x14, 0x15 | orientation | R | | e, bits 7:0 and 13:8, sign extended |
| 0x16 | rank | R | | fraction LSB rank of segments 1 to 4, 2 bits each |
| 0x17 | passes | R | | [3:0] early trim passes made |
| 0x18 | fine LSB | R | | [5:0] fine LSB measured by trim, 1/64 step |

The start-up states, the trim and the lock rule are described in doc/notes/dll_ctrl.rst.

## Use

The project needs `signoff`, the sign-off command installed on the design machines; only its last line
SIGNOFF PASS means signed off. It also uses ngspice with XSPICE d_cosim, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts, Magic, netgen and KLayout, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under
`$PDK_ROOT`.

Run the loop at typical (the main job: block fits, then the closed-loop settling run):

    make loop CORNER=typ

Run the tests:

    make test

Each bench runs at one corner with `make BENCH CORNER=typ|slow|fast` (line, code_step, tdc, detector_offset, rx,
spine, spacing, model, loop, ref10, logic, jitter). `make layout` draws the Vernier ring from layout/vernier_ring.tcl
into build/layout and runs DRC, LVS and extraction; the sign-off configurations read the ring from there, and
every bench target builds it first. `make flow` takes the logic through the OpenROAD flow. The whole sign-off is
`make signoff` with signoff/ring.toml and signoff/ottaro.toml, and CI runs `.ci/run`. `make plots`,
`make jitter-plot` and `make layout-plot` draw the PNG files in doc/plots/ (generated files). Longer runs are make
targets whose results are recorded: `make loop-full` (the whole transistor loop at typ, runs/loop_full.md;
`make loop-full-record` takes its figures again from the finished run),
`make tdc-fold` (the detector across its fold at slow, runs/tdc_fold.md) and `make crossings` (each block's
shortest bench at the crossings of the ranges, runs/crossings.md).

What is not met or not built yet is listed, with its reason, in signoff/pending.
