# Detector across its fold

`make tdc-fold`: benches/tdc_fold.sp at slow, the lock pair swept from -300 to -100 ps in 2 ps steps through
tap_mux, enable_gen, vernier_ring and tdc_readout (schematics, trtol of 1), decoded by rtl/tdc_decode.sv with the
zero counts Z and F from the same run. Run once from commit e9f4a8f, about 17 CPU minutes.

| figure | value |
|---|---|
| fold_step_ps | 32.50 |
| fold_inl_steps | 3.02 |
| fold_jump_steps (largest step between neighbours, less the fitted slope) | 4.94 |
| zero_steps (Z) | 13.25 |
| tail_steps (F) | 4.625 |

The INL of 3.02 steps misses the specification's 1.5. The make target ends with an error because the TDC rows
find no step_ps or inl_steps in a fold run; the figures above are those of its post-processing.
