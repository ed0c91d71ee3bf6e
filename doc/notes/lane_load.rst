Lane load design notes
======================

A local buffer and one sampler tail device for each of the eight phases came to 24 devices, over the 20 allowed
a lane. Only the four data samplers (even phases) now carry a tail device. A variant with all eight tails,
simulated with the spine bench at typ, drew 1.482 mW against 1.443 mW and moved the lane-end skew by 0.01 ps,
with the same duty figure.
