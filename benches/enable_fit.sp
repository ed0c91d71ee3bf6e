enable generator fit: toff, tail, lock path offsets and the cap, with the real mux in front and the ring as load
.param per=2n tc=0.3n group=4n
.include circuits/tdc.spice

vsup vdd 0 {vdd}

* taps through 50 ohm with 40 ps edges; t4 is the line end at lock, t1 starts the capped enable and t2,
* its stop, never rises
vck0 ck0src 0 pulse(0 {vdd} {tc} 40p 40p {per/2-40p} {per})
vck0b ck0bsrc 0 pulse({vdd} 0 {tc} 40p 40p {per/2-40p} {per})
vt1 t1src 0 pulse(0 {vdd} {tc+per/4} 40p 40p {per/2-40p} {per})
vt4 t4src 0 pulse(0 {vdd} {tc+per/2} 40p 40p {per/2-40p} {per})
rck0 ck0src t0 50
rck0b ck0bsrc ck0b 50
rt1 t1src t1 50
rt2 0 t2 50
rt3 0 t3 50
rt4 t4src t4 50

* one measurement a group of two cycles: armed in the first cycle, measured in the second
vreq reqsrc 0 pulse(0 {vdd} {tc+per/4} 40p 40p {per-40p} {group})
rreq reqsrc req 50
vrst rst 0 pwl(0 {vdd} 0.15n {vdd} 0.19n 0)

* groups: flush, zero, zero with bypass, lock, lock swapped, segment 2 with no stop (cap); each select
* moves 1 ns into its group, after the previous enable has ended
vs0 s0 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 17n 0 17.05n {vdd})
vs1 s1 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 21n 0 21.05n {vdd})
vs2 s2 0 pwl(0 {vdd} 13n {vdd} 13.05n 0)
vbypass bypass 0 pwl(0 0 9n 0 9.05n {vdd} 13n {vdd} 13.05n 0)

xmux ck0b t0 t1 t2 t3 t4 s0 s1 s2 start stop vdd 0 tap_mux
cstart start 0 2f $ wire estimate, mux to enable generator
cstop stop 0 2f $ wire estimate, mux to enable generator
xgen start stop req rst bypass en enb sample sign vdd 0 enable_gen
cen en 0 10f $ wire estimate, ring enable route
cenb enb 0 10f $ wire estimate, ring enable route
xtdc en enb rst sample rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 n0 n1 n2 n3 m0 m1 m2 m3 vdd 0 tdc

.tran 2p 24.9n 0 25p

.meas tran zero_on when v(en)={vdd/2} rise=1 from=5n
.meas tran zero_off when v(en)={vdd/2} fall=1 from=5n
.meas tran bypass_on when v(en)={vdd/2} rise=1 from=9n
.meas tran bypass_off when v(en)={vdd/2} fall=1 from=9n
.meas tran lock_on when v(en)={vdd/2} rise=1 from=13n
.meas tran lock_off when v(en)={vdd/2} fall=1 from=13n
.meas tran swapped_on when v(en)={vdd/2} rise=1 from=17n
.meas tran swapped_off when v(en)={vdd/2} fall=1 from=17n
.meas tran cap_on when v(en)={vdd/2} rise=1 from=21n
.meas tran cap_off when v(en)={vdd/2} fall=1 from=21n
.meas tran en_zero_ps param='(zero_off - zero_on)*1e12'
.meas tran en_bypass_ps param='(bypass_off - bypass_on)*1e12'
.meas tran en_lock_ps param='(lock_off - lock_on)*1e12'
.meas tran en_swapped_ps param='(swapped_off - swapped_on)*1e12'
.meas tran en_cap_ps param='(cap_off - cap_on)*1e12'
.meas tran zero_start_ps param='zero_on*1e12'
.meas tran bypass_start_ps param='bypass_on*1e12'
.meas tran lock_start_ps param='lock_on*1e12'
.meas tran swapped_start_ps param='swapped_on*1e12'
.meas tran cap_start_ps param='cap_on*1e12'

* ring taps for the count of each enable
.control
set wr_singlescale
set wr_vecnames
run
wrdata enable_taps.txt v(en) v(xtdc.tap0) v(xtdc.tap1) v(xtdc.tap2) v(xtdc.tap3) v(xtdc.tap4) v(xtdc.tap5) v(xtdc.tap6) v(xtdc.tap7) v(xtdc.tap8) v(xtdc.tap9) v(xtdc.tap10) v(xtdc.tap11) v(xtdc.tap12) v(xtdc.tap13) v(xtdc.tap14) v(xtdc.tap15) v(xtdc.tap16) v(xtdc.tap17) v(xtdc.tap18) v(xtdc.tap19) v(xtdc.tap20)
.endc
.end
