.subckt dll_top inp inn c0 c1 c2 f00 f01 f02 f03 f10 f11 f12 f13 f20 f21 f22 f23 f30 f31 f32 f33 s0 s1 s2 rst bypass ring_rst clk_logic q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 n0 n1 n2 n3 m0 m1 m2 m3 sign l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7 l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7 l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7 l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 vdd vss

* receiver
xrx inp inn ck0 ck0b vdd vss rx

* delay line
xline ck0 c0 c1 c2 f00 f01 f02 f03 f10 f11 f12 f13 f20 f21 f22 f23 f30 f31 f32 f33 upd t1 t2 t3 t4 vdd vss line

* detector
xmux ck0b ck0 t1 t2 t3 t4 s0 s1 s2 start stop vdd vss tap_mux
xenable start stop req rst bypass en enb sample sign vdd vss enable_gen
xring en enb ring_rst tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 vdd vss vernier_ring
xreadout tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 sample ring_rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 n0 n1 n2 n3 m0 m1 m2 m3 vdd vss tdc_readout
xdivider ck0 t2 rst clk_logic req upd vdd vss div4

* clock spine and lanes
xspine ck0 t1 t2 t3 t4 l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7 l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7 l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7 l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 vdd vss spine
xlane0 l0p0 l0p1 l0p2 l0p3 l0p4 l0p5 l0p6 l0p7 vdd vss lane_load
xlane1 l1p0 l1p1 l1p2 l1p3 l1p4 l1p5 l1p6 l1p7 vdd vss lane_load
xlane2 l2p0 l2p1 l2p2 l2p3 l2p4 l2p5 l2p6 l2p7 vdd vss lane_load
xlane3 l3p0 l3p1 l3p2 l3p3 l3p4 l3p5 l3p6 l3p7 vdd vss lane_load

.ends
