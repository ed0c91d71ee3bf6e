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

* dummy first stage on the line end, so segment 4 carries the load of a next segment
xdummy_n dummy t4 vss vss sg13_lv_nmos w=2.55u l=0.13u ad=0.7395p as=0.7395p pd=5.68u ps=5.68u $ as xfirst_n
xdummy_p dummy t4 vdd vdd sg13_lv_pmos w=6.23u l=0.14u ad=1.807p as=1.807p pd=13.04u ps=13.04u $ as xfirst_p
cdummy dummy vss 20f $ stands for the bank parasitics and the output stage gates

.ends
