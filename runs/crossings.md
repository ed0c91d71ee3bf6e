# Blocks at the crossings of the specification's ranges

Each block's shortest bench is run once, outside CI, at four corners that the three sign-off corners do not cover
(runs/crossings.toml, `make crossings`). All figures are from the schematics, with the drawn ring's extracted netlist in
the benches that hold the ring.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs |
| fast_wcs | ff | 1.26 V | -40 C | wcs |
| slow_bcs | ss | 1.14 V | 125 C | bcs |

## Present circuits

Run on 2026-12-22 on the circuits of commit 24ef38f (the segment and spine repair for the lane-end duty at ff and
125 C), before it was committed, one `signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0`
a bench and corner into build/crossings/BENCH-CORNER, as `make crossings` runs them. The ring is the drawn,
extracted one that the configuration reads.

| figure | limit | slow_cold | fast_hot_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|
| delay_min (ns) | at most 0.83 | 0.650 | 0.466 | 0.363 | 0.690 |
| delay_max (ns) | at least 1.25 | 3.247 | 1.872 | 1.644 | 2.919 |
| coarse_overlap (ps) | at least 1 | 204.3 | 125.3 | 112.6 | 174.9 |
| fine_step_min (ps) | at least 0.5 | 5.85 | 3.87 | 3.27 | 5.54 |
| trim_room_low (ns) | at most 0.736 | 0.650 | 0.466 | 0.363 | 0.690 |
| trim_room_high (ns) | at least 1.304 | 3.247 | 1.872 | 1.644 | 2.919 |
| lost edges | 0 | 0 | 0 | 0 | 0 |
| rise less fall at lock codes (ps) | 1 (plan) | 7.24 | 7.35 | 9.08 | 3.86 |
| segment spread at lock codes (ps) | | 15.3 | 3.64 | 6.63 | 11.9 |
| code_step_bad_edges | 0 | 0 | 0 | 0 | 0 |
| rx skew (ps) | at most 3 | -2.60 | -2.33 | -1.03 | 0.33 |
| rx missed input cycles | 0 | 0 | 0 | 0 | 0 |
| rx ck0 duty error (ps) | | -1.57 | 4.21 | 2.08 | -6.00 |
| detector offset (ps) | at most 5 | 0.61 | 1.18 | 0.38 | 3.33 |
| lane-end duty error (%) | at most 0.75 | 0.5775 | 0.4365 | 0.548 | 0.3905 |
| lane-end duty lock codes | | 0, 8 | 2, 9 | 3, 9 | 0, 8 |

Every row holds at the four crossings. The lane-end duty at ff, 125 C, 1.14 V, 1.431% with the segment before the
repair, is now 0.4365%. At ff, 1.26 V, 125 C with bcs passives, the corner of the duty_fast_hot row, the spine bench
gives 0.5565% (verification run of commit 796d2a6). The rise and fall difference stays over the plan's 1 ps and
is listed as rise_fall in the pending list.

## Earlier runs

The sections below record the runs of the circuits of their time, which the present circuits have replaced.

### Line and segment (line bench, code-step bench)

Run on 2026-12-21 from the tree at commit a86ad6f (segment 624d190, div4 69f8d13), one `signoff sim` a bench and
corner.

| figure | limit | slow_cold | fast_hot_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|
| delay_min (ns) | at most 0.83 | 0.617 | 0.429 | 0.335 | 0.648 |
| delay_max (ns) | at least 1.25 | 3.214 | 1.789 | 1.589 | 2.851 |
| coarse_overlap (ps) | at least 1 | 204.8 | 121.6 | 110.7 | 178.2 |
| fine_step_min (ps) | at least 0.5 | 6.17 | 3.64 | 3.44 | 5.47 |
| trim_room_low (ns) | at most 0.736 | 0.617 | 0.429 | 0.335 | 0.648 |
| trim_room_high (ns) | at least 1.304 | 3.214 | 1.789 | 1.589 | 2.851 |
| lost edges | 0 | 0 | 0 | 0 | 0 |
| rise less fall at lock codes (ps) | 1 (plan) | 2.89 | 16.5 | 7.15 | 3.68 |
| segment spread at lock codes (ps) | | 15.7 | 6.64 | 8.72 | 12.4 |
| code_step_bad_edges | 0 | 1 | 0 | 0 | 0 |

Every line row holds at the four crossings. The code-step bench misses at slow_cold by one edge, for the cause that
it shows at slow (the plates of caps that were off since the operating point). The rise and fall difference is
worst at ff, 125 C and 1.14 V (16.5 ps).

### Receiver, detector and spine (rx, detector_offset and spine benches)

Run on 2026-12-21, one `signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0` a bench and corner.
The receiver is the switched-load receiver of commit 7387d52 (fast_hot_low with the bench's node set of b7591c4),
the ring that of commit 7191d90 as a schematic, and the spine bench that of commit ef570e8.

| figure | limit | slow_cold | fast_hot_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|
| rx skew, rising ck0b against falling ck0 (ps) | at most 3 | 1.16 | 1.18 | 0.19 | 2.07 |
| rx ck0 duty error (ps) | | -1.51 | 4.63 | 2.27 | -0.17 |
| detector offset (ps) | at most 5 | 4.30 | 2.07 | 2.88 | 1.61 |
| lane-end duty error (%) | at most 0.75 | 0.223 | 1.423 | 0.412 | 0.492 |

The receiver and the detector hold their rows at the four crossings, the detector at slow_cold with 0.7 ps to
spare. Without the node set the rx deck found no operating point at fast_hot_low, and the bench now carries one.
The fast_wcs and slow_bcs detector figures repeat fast and slow exactly, because the mux, enable generator, ring
and readout hold no kit resistor or capacitor. The lane-end duty misses at ff, 125 C, 1.14 V (1.42%), where the
segments' rise and fall differed most (10.5 ps a segment in a hand bench).

### Reruns after the design changes of 2026-12-21

Run on 2026-12-21 with one `signoff sim` a bench and corner, after the changes of the receiver (start-up circuit,
commit ee8e8a1), the tap mux (matched select-line drivers, commit 7f8a1d8) and the segment latches (commit
67e7bdb). The detector offset deck is that of commit b5c6a53 with the drawn, extracted ring. A dash marks a run
that was not made.

| figure | limit | slow_cold | fast_hot_low | fast_wcs | slow_bcs |
|---|---|---|---|---|---|
| delay_min (ns) | at most 0.83 | 0.614 | – | – | – |
| delay_max (ns) | at least 1.25 | 3.206 | – | – | – |
| coarse_overlap (ps) | at least 1 | 204.3 | – | – | – |
| fine_step_min (ps) | at least 0.5 | 6.21 | – | – | – |
| code_step_bad_edges | 0 | 0 | – | – | – |
| rx skew (ps) | at most 3 | -2.34 | -2.07 | -0.85 | 0.66 |
| rx missed input cycles | 0 | 0 | 0 | 0 | 0 |
| detector offset (ps) | at most 5 | 0.61 | 1.18 | – | – |
| lane-end duty error (%) | at most 0.75 | – | 1.431 | – | – |

The faster segment latch clears the code-step bench at slow_cold. The receiver starts on its first input cycle and
holds its skew at the four crossings, drawing 1.01 to 1.42 mW. The detector offset holds at the two crossings that were rerun; the other two
hold no kit resistor or capacitor in the detector, so they repeat fast and slow. The lane-end duty still missed at
ff, 125 C, 1.14 V.
