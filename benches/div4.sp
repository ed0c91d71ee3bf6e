div4 bench: logic clock and request sequence at 400, 500 and 600 MHz

* clock and its quarter-period tap through 50 ohm, 40 ps edges; reset released half a cycle before edge 6
.subckt stimulus ck0 t2 rst vdd params: period=2n
vck sck 0 pulse(0 {vdd} {1n-20p} 40p 40p {period/2-40p} {period})
vt2 st2 0 pulse(0 {vdd} {1n+period/4-20p} 40p 40p {period/2-40p} {period})
vrst srst 0 pwl(0 {vdd} {1n+5.5*period-20p} {vdd} {1n+5.5*period+20p} 0)
rck sck ck0 50
rt2 st2 t2 50
rrst srst rst 50
.ends

* logic clock input and enable generator input, about 5 fF each
.subckt outload clk_logic req vdd vss
xclkn clkin clk_logic vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ 2.4 um of gate, about 5 fF
xclkp clkin clk_logic vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ 2x nmos
xreqn reqin req vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ 2.4 um of gate, about 5 fF
xreqp reqin req vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ 2x nmos
.ends

vsup vdd 0 {vdd}

* 400 MHz
xstim400 ck400 tap400 rst400 vdd stimulus period=2.5n
xdut400 ck400 tap400 rst400 clk400 req400 upd400 vdd 0 div4
cupd400 upd400 0 20f $ four segments and 200 um of wire
xload400 clk400 req400 vdd 0 outload

* 500 MHz
vsup500 vdd500 0 {vdd}
xstim500 ck500 tap500 rst500 vdd stimulus period=2n
xdut500 ck500 tap500 rst500 clk500 req500 upd500 vdd500 0 div4
cupd500 upd500 0 20f $ four segments and 200 um of wire
xload500 clk500 req500 vdd 0 outload

* 500 MHz, reset asserted again in the middle of a logic clock high phase
vck5h sck5h 0 pulse(0 {vdd} {1n-20p} 40p 40p {1n-40p} 2n)
vt25h st25h 0 pulse(0 {vdd} {1.5n-20p} 40p 40p {1n-40p} 2n)
vrst5h srst5h 0 pwl(0 {vdd} {12n-20p} {vdd} {12n+20p} 0 {24n-20p} 0 {24n+20p} {vdd})
rck5h sck5h ck5h 50
rt25h st25h tap5h 50
rrst5h srst5h rst5h 50
xdut5h ck5h tap5h rst5h clk5h req5h upd5h vdd 0 div4
cupd5h upd5h 0 20f $ four segments and 200 um of wire
xload5h clk5h req5h vdd 0 outload

* 600 MHz
xstim600 ck600 tap600 rst600 vdd stimulus period=1.66667n
xdut600 ck600 tap600 rst600 clk600 req600 upd600 vdd 0 div4
cupd600 upd600 0 20f $ four segments and 200 um of wire
xload600 clk600 req600 vdd 0 outload

.tran 2p 50n 0 5p

* 400 MHz: cycle 0 is ck0 edge 6, req spans the t2 edges of cycles 1 and 2 of each logic cycle
.meas tran resetclk400 max v(clk400) from=0 to=14.75n
.meas tran resetreq400 max v(req400) from=0 to=14.75n
.meas tran cr400_1 when v(clk400)='vdd/2' rise=1
.meas tran cr400_2 when v(clk400)='vdd/2' rise=2
.meas tran cr400_3 when v(clk400)='vdd/2' rise=3
.meas tran cr400_4 when v(clk400)='vdd/2' rise=4
.meas tran cf400_1 when v(clk400)='vdd/2' fall=1
.meas tran rr400_1 when v(req400)='vdd/2' rise=1
.meas tran rf400_1 when v(req400)='vdd/2' fall=1
.meas tran cf400_2 when v(clk400)='vdd/2' fall=2
.meas tran rr400_2 when v(req400)='vdd/2' rise=2
.meas tran rf400_2 when v(req400)='vdd/2' fall=2
.meas tran cf400_3 when v(clk400)='vdd/2' fall=3
.meas tran rr400_3 when v(req400)='vdd/2' rise=3
.meas tran rf400_3 when v(req400)='vdd/2' fall=3
.meas tran clkrise400_1 param='(cr400_1-16n)*1e12'
.meas tran clkfall400_1 param='(cf400_1-21n)*1e12'
.meas tran reqrise400_1 param='(rr400_1-19.125n)*1e12'
.meas tran reqfall400_1 param='(rf400_1-21.625n)*1e12'
.meas tran clkhigh400_1 min v(clk400) from=16.625n to=21n
.meas tran clklow400_1 max v(clk400) from=21.625n to=26n
.meas tran reqhigh400_1 min v(req400) from=19.75n to=21.625n
.meas tran reqlow400_1 max v(req400) from=22.25n to=29.125n
.meas tran clkrise400_2 param='(cr400_2-26n)*1e12'
.meas tran clkfall400_2 param='(cf400_2-31n)*1e12'
.meas tran reqrise400_2 param='(rr400_2-29.125n)*1e12'
.meas tran reqfall400_2 param='(rf400_2-31.625n)*1e12'
.meas tran clkhigh400_2 min v(clk400) from=26.625n to=31n
.meas tran clklow400_2 max v(clk400) from=31.625n to=36n
.meas tran reqhigh400_2 min v(req400) from=29.75n to=31.625n
.meas tran reqlow400_2 max v(req400) from=32.25n to=39.125n
.meas tran clkrise400_3 param='(cr400_3-36n)*1e12'
.meas tran clkfall400_3 param='(cf400_3-41n)*1e12'
.meas tran reqrise400_3 param='(rr400_3-39.125n)*1e12'
.meas tran reqfall400_3 param='(rf400_3-41.625n)*1e12'
.meas tran clkhigh400_3 min v(clk400) from=36.625n to=41n
.meas tran clklow400_3 max v(clk400) from=41.625n to=46n
.meas tran reqhigh400_3 min v(req400) from=39.75n to=41.625n
.meas tran reqlow400_3 max v(req400) from=42.25n to=49.125n
.meas tran period400_ns param='(cr400_4-cr400_1)/3*1e9'
.meas tran ok400 param='(resetclk400<0.1*vdd)*(resetreq400<0.1*vdd)*(clkrise400_1>0)*(clkrise400_1<625)*(clkfall400_1>0)*(clkfall400_1<625)*(reqrise400_1>0)*(reqrise400_1<625)*(reqfall400_1>0)*(reqfall400_1<625)*(clkhigh400_1>0.9*vdd)*(clklow400_1<0.1*vdd)*(reqhigh400_1>0.9*vdd)*(reqlow400_1<0.1*vdd)*(clkrise400_2>0)*(clkrise400_2<625)*(clkfall400_2>0)*(clkfall400_2<625)'
.meas tran okb400 param='ok400*(reqrise400_2>0)*(reqrise400_2<625)*(reqfall400_2>0)*(reqfall400_2<625)*(clkhigh400_2>0.9*vdd)*(clklow400_2<0.1*vdd)*(reqhigh400_2>0.9*vdd)*(reqlow400_2<0.1*vdd)*(clkrise400_3>0)*(clkrise400_3<625)*(clkfall400_3>0)*(clkfall400_3<625)*(reqrise400_3>0)*(reqrise400_3<625)*(reqfall400_3>0)*(reqfall400_3<625)*(clkhigh400_3>0.9*vdd)*(clklow400_3<0.1*vdd)'
.meas tran okc400 param='okb400*(reqhigh400_3>0.9*vdd)*(reqlow400_3<0.1*vdd)*(abs(period400_ns-10)<0.002)'

* 500 MHz: cycle 0 is ck0 edge 6, req spans the t2 edges of cycles 1 and 2 of each logic cycle
.meas tran resetclk500 max v(clk500) from=0 to=12n
.meas tran resetreq500 max v(req500) from=0 to=12n
.meas tran cr500_1 when v(clk500)='vdd/2' rise=1
.meas tran cr500_2 when v(clk500)='vdd/2' rise=2
.meas tran cr500_3 when v(clk500)='vdd/2' rise=3
.meas tran cr500_4 when v(clk500)='vdd/2' rise=4
.meas tran cf500_1 when v(clk500)='vdd/2' fall=1
.meas tran rr500_1 when v(req500)='vdd/2' rise=1
.meas tran rf500_1 when v(req500)='vdd/2' fall=1
.meas tran cf500_2 when v(clk500)='vdd/2' fall=2
.meas tran rr500_2 when v(req500)='vdd/2' rise=2
.meas tran rf500_2 when v(req500)='vdd/2' fall=2
.meas tran cf500_3 when v(clk500)='vdd/2' fall=3
.meas tran rr500_3 when v(req500)='vdd/2' rise=3
.meas tran rf500_3 when v(req500)='vdd/2' fall=3
.meas tran clkrise500_1 param='(cr500_1-13n)*1e12'
.meas tran clkfall500_1 param='(cf500_1-17n)*1e12'
.meas tran reqrise500_1 param='(rr500_1-15.5n)*1e12'
.meas tran reqfall500_1 param='(rf500_1-17.5n)*1e12'
.meas tran clkhigh500_1 min v(clk500) from=13.5n to=17n
.meas tran clklow500_1 max v(clk500) from=17.5n to=21n
.meas tran reqhigh500_1 min v(req500) from=16n to=17.5n
.meas tran reqlow500_1 max v(req500) from=18n to=23.5n
.meas tran clkrise500_2 param='(cr500_2-21n)*1e12'
.meas tran clkfall500_2 param='(cf500_2-25n)*1e12'
.meas tran reqrise500_2 param='(rr500_2-23.5n)*1e12'
.meas tran reqfall500_2 param='(rf500_2-25.5n)*1e12'
.meas tran clkhigh500_2 min v(clk500) from=21.5n to=25n
.meas tran clklow500_2 max v(clk500) from=25.5n to=29n
.meas tran reqhigh500_2 min v(req500) from=24n to=25.5n
.meas tran reqlow500_2 max v(req500) from=26n to=31.5n
.meas tran clkrise500_3 param='(cr500_3-29n)*1e12'
.meas tran clkfall500_3 param='(cf500_3-33n)*1e12'
.meas tran reqrise500_3 param='(rr500_3-31.5n)*1e12'
.meas tran reqfall500_3 param='(rf500_3-33.5n)*1e12'
.meas tran clkhigh500_3 min v(clk500) from=29.5n to=33n
.meas tran clklow500_3 max v(clk500) from=33.5n to=37n
.meas tran reqhigh500_3 min v(req500) from=32n to=33.5n
.meas tran reqlow500_3 max v(req500) from=34n to=39.5n
.meas tran period500_ns param='(cr500_4-cr500_1)/3*1e9'
.meas tran ok500 param='(resetclk500<0.1*vdd)*(resetreq500<0.1*vdd)*(clkrise500_1>0)*(clkrise500_1<500)*(clkfall500_1>0)*(clkfall500_1<500)*(reqrise500_1>0)*(reqrise500_1<500)*(reqfall500_1>0)*(reqfall500_1<500)*(clkhigh500_1>0.9*vdd)*(clklow500_1<0.1*vdd)*(reqhigh500_1>0.9*vdd)*(reqlow500_1<0.1*vdd)*(clkrise500_2>0)*(clkrise500_2<500)*(clkfall500_2>0)*(clkfall500_2<500)'
.meas tran okb500 param='ok500*(reqrise500_2>0)*(reqrise500_2<500)*(reqfall500_2>0)*(reqfall500_2<500)*(clkhigh500_2>0.9*vdd)*(clklow500_2<0.1*vdd)*(reqhigh500_2>0.9*vdd)*(reqlow500_2<0.1*vdd)*(clkrise500_3>0)*(clkrise500_3<500)*(clkfall500_3>0)*(clkfall500_3<500)*(reqrise500_3>0)*(reqrise500_3<500)*(reqfall500_3>0)*(reqfall500_3<500)*(clkhigh500_3>0.9*vdd)*(clklow500_3<0.1*vdd)'
.meas tran okc500 param='okb500*(reqhigh500_3>0.9*vdd)*(reqlow500_3<0.1*vdd)*(abs(period500_ns-8)<0.002)'

* 600 MHz: cycle 0 is ck0 edge 6, req spans the t2 edges of cycles 1 and 2 of each logic cycle
.meas tran resetclk600 max v(clk600) from=0 to=10.1667n
.meas tran resetreq600 max v(req600) from=0 to=10.1667n
.meas tran cr600_1 when v(clk600)='vdd/2' rise=1
.meas tran cr600_2 when v(clk600)='vdd/2' rise=2
.meas tran cr600_3 when v(clk600)='vdd/2' rise=3
.meas tran cr600_4 when v(clk600)='vdd/2' rise=4
.meas tran cf600_1 when v(clk600)='vdd/2' fall=1
.meas tran rr600_1 when v(req600)='vdd/2' rise=1
.meas tran rf600_1 when v(req600)='vdd/2' fall=1
.meas tran cf600_2 when v(clk600)='vdd/2' fall=2
.meas tran rr600_2 when v(req600)='vdd/2' rise=2
.meas tran rf600_2 when v(req600)='vdd/2' fall=2
.meas tran cf600_3 when v(clk600)='vdd/2' fall=3
.meas tran rr600_3 when v(req600)='vdd/2' rise=3
.meas tran rf600_3 when v(req600)='vdd/2' fall=3
.meas tran clkrise600_1 param='(cr600_1-11n)*1e12'
.meas tran clkfall600_1 param='(cf600_1-14.3333n)*1e12'
.meas tran reqrise600_1 param='(rr600_1-13.0833n)*1e12'
.meas tran reqfall600_1 param='(rf600_1-14.75n)*1e12'
.meas tran clkhigh600_1 min v(clk600) from=11.4167n to=14.3333n
.meas tran clklow600_1 max v(clk600) from=14.75n to=17.6667n
.meas tran reqhigh600_1 min v(req600) from=13.5n to=14.75n
.meas tran reqlow600_1 max v(req600) from=15.1667n to=19.75n
.meas tran clkrise600_2 param='(cr600_2-17.6667n)*1e12'
.meas tran clkfall600_2 param='(cf600_2-21n)*1e12'
.meas tran reqrise600_2 param='(rr600_2-19.75n)*1e12'
.meas tran reqfall600_2 param='(rf600_2-21.4167n)*1e12'
.meas tran clkhigh600_2 min v(clk600) from=18.0833n to=21n
.meas tran clklow600_2 max v(clk600) from=21.4167n to=24.3333n
.meas tran reqhigh600_2 min v(req600) from=20.1667n to=21.4167n
.meas tran reqlow600_2 max v(req600) from=21.8333n to=26.4167n
.meas tran clkrise600_3 param='(cr600_3-24.3333n)*1e12'
.meas tran clkfall600_3 param='(cf600_3-27.6667n)*1e12'
.meas tran reqrise600_3 param='(rr600_3-26.4167n)*1e12'
.meas tran reqfall600_3 param='(rf600_3-28.0833n)*1e12'
.meas tran clkhigh600_3 min v(clk600) from=24.75n to=27.6667n
.meas tran clklow600_3 max v(clk600) from=28.0833n to=31n
.meas tran reqhigh600_3 min v(req600) from=26.8333n to=28.0833n
.meas tran reqlow600_3 max v(req600) from=28.5n to=33.0833n
.meas tran period600_ns param='(cr600_4-cr600_1)/3*1e9'
.meas tran ok600 param='(resetclk600<0.1*vdd)*(resetreq600<0.1*vdd)*(clkrise600_1>0)*(clkrise600_1<416.667)*(clkfall600_1>0)*(clkfall600_1<416.667)*(reqrise600_1>0)*(reqrise600_1<416.667)*(reqfall600_1>0)*(reqfall600_1<416.667)*(clkhigh600_1>0.9*vdd)*(clklow600_1<0.1*vdd)*(reqhigh600_1>0.9*vdd)*(reqlow600_1<0.1*vdd)*(clkrise600_2>0)*(clkrise600_2<416.667)*(clkfall600_2>0)*(clkfall600_2<416.667)'
.meas tran okb600 param='ok600*(reqrise600_2>0)*(reqrise600_2<416.667)*(reqfall600_2>0)*(reqfall600_2<416.667)*(clkhigh600_2>0.9*vdd)*(clklow600_2<0.1*vdd)*(reqhigh600_2>0.9*vdd)*(reqlow600_2<0.1*vdd)*(clkrise600_3>0)*(clkrise600_3<416.667)*(clkfall600_3>0)*(clkfall600_3<416.667)*(reqrise600_3>0)*(reqrise600_3<416.667)*(reqfall600_3>0)*(reqfall600_3<416.667)*(clkhigh600_3>0.9*vdd)*(clklow600_3<0.1*vdd)'
.meas tran okc600 param='okb600*(reqhigh600_3>0.9*vdd)*(reqlow600_3<0.1*vdd)*(abs(period600_ns-6.66667)<0.002)'

* second reset at 24 ns: the logic clock, high since 21 ns, must fall at once and both outputs stay low
.meas tran tholdclk when v(clk5h)='vdd/2' fall=1 td=23n
.meas tran hold_clk_fall_ps param='(tholdclk-24n)*1e12'
.meas tran holdclk max v(clk5h) from=24.5n to=50n
.meas tran holdreq max v(req5h) from=24.5n to=50n
.meas tran okhold param='(hold_clk_fall_ps>0)*(hold_clk_fall_ps<300)*(holdclk<0.1*vdd)*(holdreq<0.1*vdd)'
.meas tran current500 avg i(vsup500) from=15n to=47n
.meas tran power_mw param='-current500*vdd*1e3'

* update strobe at 500 MHz: high through reset, then for the second and third cycles of the logic cycle
.meas tran updreset500 min v(upd500) from=1n to=11n
.meas tran ur500 when v(upd500)='vdd/2' rise=1 td=13n
.meas tran uf500 when v(upd500)='vdd/2' fall=1 td=16n
.meas tran upd_rise_ps param='(ur500-15n)*1e12'
.meas tran upd_fall_ps param='(uf500-19n)*1e12'
.meas tran okupd param='(updreset500>0.9*vdd)*(upd_rise_ps>0)*(upd_rise_ps<500)*(upd_fall_ps>0)*(upd_fall_ps<500)'

* figures at 500 MHz, flag over all three rates
.meas tran clk_logic_period_ns param='period500_ns'
.meas tran clk_logic_delay_ps param='clkrise500_1'
.meas tran req_rise_after_t2_ps param='reqrise500_1'
.meas tran req_fall_after_t2_ps param='reqfall500_1'
.meas tran div4_ok param='okc400*okc500*okc600*okhold*okupd'
.end
