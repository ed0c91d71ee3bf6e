# Ottaro

Ottaro is a digital delay-locked loop for the receive side of a four-lane forwarded-clock link in IHP SG13G2
(sg13_lv devices, 1.2 V). It receives the 500 MHz forwarded clock (400 to 600 MHz), delays it through four
identical line segments locked to half a cycle, and sends eight phases 250 ps apart through a buffered spine to
four quarter-rate lane receivers at 2 Gb/s. Phases 0 to 135 degrees are the segment taps and phases 180 to 315
degrees their complements. The phase detector is a gated-ring-oscillator TDC with Vernier interpolation: seven
tri-state stages, each driving a three-cell sub-delay line, give 21 taps and 42 states a ring period, and the ring
holds its phase between measurements, which shapes the quantisation error to first order. The control logic is
synthesisable SystemVerilog clocked at a quarter of the input rate and is co-simulated in ngspice.

Every analog block is a hand-written transistor-level SPICE subcircuit on sg13_lv, cap_cmim and rppd.

```
 inp/inn ──► rx ──ck0──► seg1 ──t1──► seg2 ──t2──► seg3 ──t3──► seg4 ──t4 (end)
              │ck0b        │                                        │
              │            └──── t0..t3 ──► spine ──► 4 × lane_load (8 phases each)
              ▼                                                     ▼
            tap_mux ◄────────── t0..t4 ──────────────────────────────┘
              │ start, stop
              ▼
          enable_gen ──en/enb, sample, sign──► vernier_ring ──tap0..20──► tdc_readout
              ▲ req (retimed on t2)                                        │ q, n, m, sign
ck0 ──► div4 ─┴── clk_logic ──────────────────────► dll_ctrl (SystemVerilog) ◄┘
                                                     │ coarse, fine0..3, sel, ring_rst
                                                     └──► segments, tap_mux, vernier_ring
```

## Results

Every figure below comes from one whole `signoff run signoff/ottaro.toml` on a clean clone (the CI verification
run of 2026-12-20), on schematics with junction areas and estimated wire loads; no block is drawn yet, and no
figure comes from a model. The settling run has rx, tap_mux and enable_gen as transistors and the segments, TDC
and divider as behavioural blocks fitted at the corner; ref10 is the whole transistor deck with the logic
co-simulated. A dash marks a corner at which the specification holds no row. The line bench reads -1 where the
line lost an edge (slow, top codes), which fails those rows. Rows that are not met, and the rows, cells and
faults not built yet, are listed with their reasons in signoff/pending.

| row | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| delay_min | ≤ 0.83 ns | 0.4926 | 0.7037 | 0.3568 | line bench, schematic |
| delay_max | ≥ 1.25 ns | 1.937 | -1 | 1.378 | line bench, schematic |
| coarse_overlap | ≥ 1 ps | 136.9 | -1 | 115.1 | line bench, schematic |
| fine_monotonic | ≥ 0.5 ps | 4.69 | 6.039 | 2.929 | line bench, schematic |
| lock_typ | ≥ 1 | 1 | – | – | loop bench, settling run, schematic |
| lock_corners | ≥ 1 | 1 | not run (line fit stops) | 1 | loop bench, settling run, schematic |
| static_error | ≤ 20 ps | 29.5 | not run (line fit stops) | 21.1 | loop bench, settling run, schematic |
| ref_count | ≤ 1 steps | 0.23 | not run (line fit stops) | operating point failed | ref10 bench, whole transistor deck |
| ref_sign | ≥ 1 | 1 | not run (line fit stops) | operating point failed | ref10 bench, whole transistor deck |
| power | ≤ 5 mW | 2.781 | – | – | ref10 bench, whole transistor deck |
| duty | ≤ 0.75 % | 0.07865 | 0.05605 | 0.0663 | spine bench, schematic |
| duty_mismatch | ≤ 0.75 % | 0.1129 to 0.2125 (10 samples) | – | – | spine bench, schematic |
| tdc_step | ≤ 35 ps | – | 32.95 | – | tdc bench, schematic |
| tdc_inl | ≤ 1.5 steps | – | 2.731 | – | tdc bench, schematic |
| logic_reset | ≤ 0 | 0 | – | – | logic bench, Icarus |
| trim_room_low | ≤ 0.736 ns | – | 0.7037 | – | line bench, schematic |
| trim_room_high | ≥ 1.304 ns | – | – | 1.378 | line bench, schematic |
| line_edges | ≤ 0 | 0 | 1 | 0 | line bench, schematic |

The whole IP (dll_top) holds 958 transistors, 30 cap_cmim and 3 rppd (`python3 scripts/device_count.py`). At
typ and 500 MHz the ten-update run draws 2.78 mW from the analog supply, spine and lane loads included. CPU
minutes of the loop and ref10 runs at each corner are in runs/cpu.md.

doc/plots/line_tuning.png (line bench, typ) and doc/plots/lock_transient.png (loop bench settling run, typ)
were drawn by scripts/plots.py from the same verification run, on schematics. The lock transient shows the
line end settling 20 to 30 ps late: about a step either side of zero reads as a sign alone, and the half steps
walk that last stretch slowly.

## Blocks

| block | file | content |
|---|---|---|
| rx | circuits/rx.spice | 100 ohm rppd termination, self-biased differential receiver, true/complement splitter |
| segment | circuits/segment.spice | coarse buffer taps with selector, 4-bit switched cap_cmim load, output driver, code retiming on its own output |
| tap_mux | circuits/tap_mux.spice | six matched start/stop pairs: lock, four segments, gap |
| enable_gen | circuits/enable_gen.spice | armed PFD, cap at half a period, arbiter, enable driver |
| vernier_ring | circuits/vernier_ring.spice | 7 tri-state stages, each with a three-cell sub-delay line |
| tdc_readout | circuits/tdc_readout.spice | 21 state latches, two 4-bit ripple counters 21 states apart |
| div4 | circuits/div4.spice | TSPC divide-by-4, request retimed on t2 |
| spine | circuits/spine.spice | true/complement splitters, tapered inverters, wire RC to four lanes |
| lane_load | circuits/lane_load.spice | clock inputs of one lane's eight samplers |
| line, tdc, dll_top | circuits/line.spice, tdc.spice, dll_top.spice | levels above, included by the decks |
| dll_ctrl | rtl/ | TDC decode, loop filter, lock detection |

## Use

The project needs `signoff`, the sign-off command installed on the design machines; only its last line
SIGNOFF PASS means signed off. It also uses ngspice with XSPICE d_cosim and Icarus Verilog, Yosys, Python 3 with
NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

Run the loop at typical (the main job: block fits, then the closed-loop settling run):

    make loop CORNER=typ

Run the tests:

    make test

Each bench runs at one corner with `make BENCH CORNER=typ|slow|fast` (line, tdc, spine, loop, ref10). The whole
sign-off is `make signoff`, and CI runs `.ci/run`. `make plots` draws the line tuning curve and the lock
transient from the typical runs into doc/plots/ (generated files). `make loop-full` runs the whole transistor
loop at typical until settled, which takes hours, and records its result in runs/loop_full.md.

What is not met or not built yet is listed, with its reason, in signoff/pending.
