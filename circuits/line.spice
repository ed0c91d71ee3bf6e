.subckt line in c0 c1 c2 f00 f01 f02 f03 f10 f11 f12 f13 f20 f21 f22 f23 f30 f31 f32 f33 upd t1 t2 t3 t4 vdd vss

* four segments in series, coarse code shared
xsegment1 in c0 c1 c2 f00 f01 f02 f03 upd t1 vdd vss segment
xsegment2 t1 c0 c1 c2 f10 f11 f12 f13 upd t2 vdd vss segment
xsegment3 t2 c0 c1 c2 f20 f21 f22 f23 upd t3 vdd vss segment
xsegment4 t3 c0 c1 c2 f30 f31 f32 f33 upd t4 vdd vss segment

* wire estimates, 50 um of metal 2 from a segment to the next and to its spine and mux taps
cwire1 t1 vss 10f $ wire estimate
cwire2 t2 vss 10f $ wire estimate
cwire3 t3 vss 10f $ wire estimate
cwire4 t4 vss 10f $ wire estimate
cwire_upd upd vss 20f $ wire estimate, 200 um along the four segments

.ends
