enable width at zero time difference, with the real TDC as load
.param per=2n tc=0.3n
.include circuits/tdc.spice

vsup vdd 0 {vdd}

vck0 ck0src 0 PULSE(0 {vdd} {tc} 40p 40p {per/2-40p} {per})
vck0b ck0bsrc 0 PULSE({vdd} 0 {tc} 40p 40p {per/2-40p} {per})
vt1 t1src 0 PULSE(0 {vdd} {tc+per/8} 40p 40p {per/2-40p} {per})
vt2 t2src 0 PULSE(0 {vdd} {tc+per/4} 40p 40p {per/2-40p} {per})
vt3 t3src 0 PULSE(0 {vdd} {tc+3*per/8} 40p 40p {per/2-40p} {per})
vt4 t4src 0 PULSE(0 {vdd} {tc+per/2} 40p 40p {per/2-40p} {per})
rck0 ck0src t0 50
rck0b ck0bsrc ck0b 50
rt1 t1src t1 50
rt2 t2src t2 50
rt3 t3src t3 50
rt4 t4src t4 50
vreq reqsrc 0 PULSE(0 {vdd} {tc+per/4} 40p 40p {per-40p} {4*per})
rreq reqsrc req 50
vrst rst 0 PWL(0 {vdd} 0.15n {vdd} 0.19n 0)

xmux ck0b t0 t1 t2 t3 t4 0 0 0 start stop vdd 0 tap_mux
cstart start 0 2f $ wire estimate, mux to enable generator
cstop stop 0 2f $ wire estimate, mux to enable generator
vbypass bypass 0 0
xgen start stop req rst bypass en enb sample sign vdd 0 enable_gen
cen en 0 10f $ wire estimate, ring enable route
cenb enb 0 10f $ wire estimate, ring enable route
xtdc en enb rst sample rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 n0 n1 n2 n3 m0 m1 m2 m3 vdd 0 tdc

* line end exactly half a period after ck0, so start and stop rise together; the first enable after reset
* flushes the sub-delay lines, so the second is measured
.tran 2p 12.9n 0 10p
.meas tran ton when v(en)={vdd/2} rise=1 from=9.5n
.meas tran toff when v(en)={vdd/2} fall=1 from=9.5n
.meas tran en_zero_ps param='(toff - ton)*1e12'

* ring taps for the count of the same enable
.control
set wr_singlescale
set wr_vecnames
run
wrdata taps.txt v(en) v(xtdc.tap0) v(xtdc.tap1) v(xtdc.tap2) v(xtdc.tap3) v(xtdc.tap4) v(xtdc.tap5) v(xtdc.tap6) v(xtdc.tap7) v(xtdc.tap8) v(xtdc.tap9) v(xtdc.tap10) v(xtdc.tap11) v(xtdc.tap12) v(xtdc.tap13) v(xtdc.tap14) v(xtdc.tap15) v(xtdc.tap16) v(xtdc.tap17) v(xtdc.tap18) v(xtdc.tap19) v(xtdc.tap20)
.endc
.end
