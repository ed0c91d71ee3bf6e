.subckt div4 ck0 t2 rst clk_logic req upd vdd vss

* The three flip-flops are true single-phase and their outputs float while their clock is low, so ck0 and t2
* must keep running for the state to hold.

* clock buffer
* the flip-flops' clock load changes with their state, which moved segment 1 by up to 2 ps through its
* input slope, so ck0 sees one inverter of about the same mean load instead
xclock_b_n clock_b ck0 vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.725p as=0.725p pd=5.58u ps=5.58u $ the old mean ck0 load
xclock_b_p clock_b ck0 vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.45p as=1.45p pd=10.58u ps=10.58u $ 2x nmos
xclock_n clock clock_b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ eight flip-flop gates
xclock_p clock clock_b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 2x nmos

* first stage, next state nor(second, rst), a Johnson pair so every state is in the count
xfirstp1 firstup1 second vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ three in series
xfirstp2 firstup2 rst firstup1 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ three in series
xfirstp3 firstx clock firstup2 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ three in series
xfirstn1 firstx second vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ min size, parallel
xfirstn2 firstx rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ min size, parallel
xfirstp4 firsty clock vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ precharge
xfirstn3 firsty firstx firstmid vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ fast evaluate against the output glitch
xfirstn4 firstmid clock vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ fast evaluate against the output glitch
xfirstp5 first firsty vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ output stage
xfirstn5 first clock firstlow vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ weak, limits the glitch
xfirstn6 firstlow firsty vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ weak, limits the glitch
xfirstreset first rst vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ clears the state at once, outruns the output pmos

* second stage, next state first
xsecondp1 secondup firstb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ two in series
xsecondp2 secondx clock secondup vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ two in series
xsecondn1 secondx firstb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ min size
xsecondp3 secondy clock vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ precharge
xsecondn2 secondy secondx secondmid vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ fast evaluate against the output glitch
xsecondn3 secondmid clock vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ fast evaluate against the output glitch
xsecondp4 second secondy vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ output stage
xsecondn4 second clock secondlow vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ weak, limits the glitch
xsecondn5 secondlow secondy vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ weak, limits the glitch

* logic clock
xfirstbn firstb first vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ min size
xfirstbp firstb first vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2x nmos
xclockn clk_logic firstb vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ 5 fF load
xclockp clk_logic firstb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ 2x nmos for equal edges

* request, retimed on t2, high after the state with both stages set
xreqp1 requp first vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ parallel pair
xreqp2 requp second vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ parallel pair
xreqp3 reqx t2 requp vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ clock gate
xreqn1 reqx first reqstack vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ series pair, 2x
xreqn2 reqstack second vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ series pair, 2x
xreqp4 reqy t2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ precharge
xreqn3 reqy reqx reqmid vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ fast evaluate against the output glitch
xreqn4 reqmid t2 vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ fast evaluate against the output glitch
xreqp5 reqn reqy vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ output stage
xreqn5 reqn t2 reqlow vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ weak, limits the glitch
xreqn6 reqlow reqy vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ weak, limits the glitch
xoutp1 outup reqn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ series pair, 4x nmos
xoutp2 req rst outup vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ series pair, 4x nmos
xoutn1 req reqn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ 5 fF load
xoutn2 req rst vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ holds low in reset

* code update strobe, high in the second and third input cycles of each logic cycle and all through reset
* a segment may capture twice in that window, always the same settled code, so a pulse cut short at
* either end of the window never decides the held value
xupdp1 updup second vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ series pair, 4x nmos
xupdp2 updx rst updup vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ series pair, 4x nmos
xupdn1 updx second vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ min size, parallel
xupdn2 updx rst vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ min size, parallel
xupdn3 upd updx vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ four segments and 200 um of wire
xupdp3 upd updx vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x nmos
.ends
