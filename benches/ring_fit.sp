free-running ring period for the TDC step
vsupply vdd 0 {vdd}

* enable and reset through kit inverters
vrun run_source 0 pwl(0 0 2n 0 2.04n {vdd})
vrst rst_source 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
xdrive_enb run_source enb vdd 0 driver
xdrive_en enb en vdd 0 driver
xdrive_rst_b rst_source rst_b vdd 0 driver
xdrive_rst rst_b rst vdd 0 driver
vsample sample 0 0

xring en enb rst tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 vdd 0 vernier_ring
xreadout tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 sample rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 n0 n1 n2 n3 m0 m1 m2 m3 vdd 0 tdc_readout

.subckt driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xn out in vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends

.tran 2p 14n
.meas tran ring_period trig v(tap0) val={vdd/2} rise=3 targ v(tap0) val={vdd/2} rise=7
.meas tran ring_period_ps param='ring_period/4*1e12'
.end
