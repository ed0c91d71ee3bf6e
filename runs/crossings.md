# Blocks at the crossings of the specification's ranges

Each block's shortest bench is run once, outside CI, at four corners that the three sign-off corners do not cover
(runs/crossings.toml, `make crossings`). All figures are from the schematics.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 125 C | bcs |
| fast_wcs | ff | 1.26 V | -40 C | wcs |
| slow_bcs | ss | 1.14 V | 125 C | bcs |

## Line and segment (line bench, code-step bench)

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
worst at ff, 125 C and 1.14 V (16.5 ps) and is listed with review case 18 in the pending list.

## Receiver, detector and spine (rx, detector_offset and spine benches)

Not run at the crossings yet. The runs were started at low priority beside the verification run and had not
finished when this record was written, so no figure is given. The receiver's mismatch was run by hand at ss,
-40 C, 1.14 V (doc/notes/rx.rst), and the detector's check deck ran from power-up at ss, -40 C, 1.14 V and at ff,
125 C, 1.14 V (doc/notes/enable_gen.rst).
