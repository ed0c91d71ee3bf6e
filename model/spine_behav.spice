.subckt spine_behav t0 t1 t2 t3 t4 vdd vss params: c_t0=44f c_t1=44f c_t2=44f c_t3=44f c_t4=22f

* input load of the transistor spine, measured at the corner by the loop bench
ct0 t0 vss {c_t0}
ct1 t1 vss {c_t1}
ct2 t2 vss {c_t2}
ct3 t3 vss {c_t3}
ct4 t4 vss {c_t4}
.ends
