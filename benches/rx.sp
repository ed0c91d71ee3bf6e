rx bench: duty distortion, true/complement skew and power of the input receiver

* differential source, 50 ohm a leg, 50 ps edges, first rising crossing at 1 ns
* The legs start at the common mode, so the coupling capacitors start charged as in steady state.
.subckt source inp inn params: swing=0.4 common=0.6 period=2n
vp sp 0 pwl(0 {common} {1n-25p} {common} {1n} {common+swing/4} {1n+25p} {common+swing/2}
+ {1n+period/2-25p} {common+swing/2} {1n+period/2+25p} {common-swing/2}
+ {1n+period-25p} {common-swing/2} {1n+period+25p} {common+swing/2}) r={1n+25p}
vn sn 0 pwl(0 {common} {1n-25p} {common} {1n} {common-swing/4} {1n+25p} {common-swing/2}
+ {1n+period/2-25p} {common-swing/2} {1n+period/2+25p} {common+swing/2}
+ {1n+period-25p} {common+swing/2} {1n+period+25p} {common-swing/2}) r={1n+25p}
rp sp inp 50
rn sn inn 50
.ends

* next stages of ck0 (segment, spine, tap_mux, div4) and ck0b (tap_mux)
.subckt load ck0 ck0b vdd vss
* 15 fF of gates on ck0
xn1 y0 ck0 vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.725p as=0.725p pd=5.58u ps=5.58u $ 7.5 um of gate at about 2 fF/um
xp1 y0 ck0 vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u $ 2x nmos
* 5 fF of gates on ck0b
xn2 y1 ck0b vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ 2.4 um of gate
xp2 y1 ck0b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ 2x nmos
cw0 ck0 vss 10f $ wire estimate, ck0 to four blocks
cw1 ck0b vss 5f $ wire estimate, ck0b to tap_mux
.ends

vsup vdd 0 {vdd}
vsupx vddx 0 {vdd}

* nominal input, 500 MHz
xsource inp inn source swing=0.4 common=0.6 period=2n
xdut inp inn ck0 ck0b vdd 0 rx
xload ck0 ck0b vdd 0 load

* input range corners, own supply
xsource1 inp1 inn1 source swing=0.2 common=0.5 period=2n
xdut1 inp1 inn1 ck1 ckb1 vddx 0 rx
xload1 ck1 ckb1 vddx 0 load
xsource2 inp2 inn2 source swing=0.2 common=0.7 period=2n
xdut2 inp2 inn2 ck2 ckb2 vddx 0 rx
xload2 ck2 ckb2 vddx 0 load
xsource3 inp3 inn3 source swing=0.8 common=0.5 period=2n
xdut3 inp3 inn3 ck3 ckb3 vddx 0 rx
xload3 ck3 ckb3 vddx 0 load
xsource4 inp4 inn4 source swing=0.8 common=0.7 period=2n
xdut4 inp4 inn4 ck4 ckb4 vddx 0 rx
xload4 ck4 ckb4 vddx 0 load
xsource5 inp5 inn5 source swing=0.4 common=0.6 period=2.5n
xdut5 inp5 inn5 ck5 ckb5 vddx 0 rx
xload5 ck5 ckb5 vddx 0 load
xsource6 inp6 inn6 source swing=0.4 common=0.6 period=1.6667n
xdut6 inp6 inn6 ck6 ckb6 vddx 0 rx
xload6 ck6 ckb6 vddx 0 load

.tran 2p 13.5n 0 4p

* nominal: rising input crossing at 11 ns, falling at 12 ns
.meas tran rise0 when v(ck0)='vdd/2' rise=1 td=11n
.meas tran fall0 when v(ck0)='vdd/2' fall=1 td=11n
.meas tran riseb0 when v(ck0b)='vdd/2' rise=1 td=11n
.meas tran fallb0 when v(ck0b)='vdd/2' fall=1 td=11n
.meas tran delay_ps param='(rise0-11n)*1e12'
.meas tran duty_error_ps param='abs(fall0-rise0-1n)*1e12'
.meas tran skew_ps param='abs(riseb0-fall0)*1e12'
.meas tran skew_other_ps param='abs(fallb0-rise0)*1e12'
.meas tran current avg i(vsup) from=7n to=13n
.meas tran power_mw param='-current*vdd*1e3'

* input range corners, rising input crossing at 11 ns
.meas tran rise1 when v(ck1)='vdd/2' rise=1 td=11n
.meas tran fall1 when v(ck1)='vdd/2' fall=1 td=11n
.meas tran riseb1 when v(ckb1)='vdd/2' rise=1 td=11n
.meas tran duty1 param='abs(fall1-rise1-1n)*1e12'
.meas tran skew1 param='abs(riseb1-fall1)*1e12'
.meas tran rise2 when v(ck2)='vdd/2' rise=1 td=11n
.meas tran fall2 when v(ck2)='vdd/2' fall=1 td=11n
.meas tran riseb2 when v(ckb2)='vdd/2' rise=1 td=11n
.meas tran duty2 param='abs(fall2-rise2-1n)*1e12'
.meas tran skew2 param='abs(riseb2-fall2)*1e12'
.meas tran rise3 when v(ck3)='vdd/2' rise=1 td=11n
.meas tran fall3 when v(ck3)='vdd/2' fall=1 td=11n
.meas tran riseb3 when v(ckb3)='vdd/2' rise=1 td=11n
.meas tran duty3 param='abs(fall3-rise3-1n)*1e12'
.meas tran skew3 param='abs(riseb3-fall3)*1e12'
.meas tran rise4 when v(ck4)='vdd/2' rise=1 td=11n
.meas tran fall4 when v(ck4)='vdd/2' fall=1 td=11n
.meas tran riseb4 when v(ckb4)='vdd/2' rise=1 td=11n
.meas tran duty4 param='abs(fall4-rise4-1n)*1e12'
.meas tran skew4 param='abs(riseb4-fall4)*1e12'
.meas tran rise5 when v(ck5)='vdd/2' rise=1 td=11n
.meas tran fall5 when v(ck5)='vdd/2' fall=1 td=11n
.meas tran riseb5 when v(ckb5)='vdd/2' rise=1 td=11n
.meas tran duty5 param='abs(fall5-rise5-1.25n)*1e12'
.meas tran skew5 param='abs(riseb5-fall5)*1e12'
.meas tran rise6 when v(ck6)='vdd/2' rise=1 td=11n
.meas tran fall6 when v(ck6)='vdd/2' fall=1 td=11n
.meas tran riseb6 when v(ckb6)='vdd/2' rise=1 td=11n
.meas tran duty6 param='abs(fall6-rise6-0.83335n)*1e12'
.meas tran skew6 param='abs(riseb6-fall6)*1e12'
.meas tran duty_error_worst_ps param='max(max(max(max(max(max(duty_error_ps,duty1),duty2),duty3),duty4),duty5),duty6)'
.meas tran skew_worst_ps param='max(max(max(max(max(max(skew_ps,skew1),skew2),skew3),skew4),skew5),skew6)'
.end
