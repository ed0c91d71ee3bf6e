.subckt segment in c0 c1 c2 f0 f1 f2 f3 out vdd vss

* a disabled chain idles at its level after a rising edge, and codes change only then,
* so a select change finds both inputs of a switch pair equal and never glitches

* stage of one cell
xgate0_n1 gate0 in vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor pull-down
xgate0_n2 gate0 sel_c0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor pull-down
xgate0_p1 gate0_stack sel_c0_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ 4x series pmos for equal edges
xgate0_p2 gate0 in gate0_stack vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ 4x series pmos for equal edges
xlong0_n long0 gate0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ drives the stage output
xlong0_p long0 gate0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x nmos for equal edges
xshort0_n in sel_c0_b mid0 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ bypass switch
xshort0_p in sel_c0 mid0 vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x nmos, even edges
xpass0_n long0 sel_c0 mid0 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matches the bypass switch
xpass0_p long0 sel_c0_b mid0 vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x nmos, even edges

* stage of two cells
xgate1_n1 gate1 mid0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor pull-down
xgate1_n2 gate1 sel_c1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor pull-down
xgate1_p1 gate1_stack sel_c1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ 4x series pmos for equal edges
xgate1_p2 gate1 mid0 gate1_stack vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ 4x series pmos for equal edges
xlong1_n long1 gate1 vss vss sg13_lv_nmos w=1u l=0.35u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ long channel, sets the stage delay
xlong1_p long1 gate1 vdd vdd sg13_lv_pmos w=4u l=0.35u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 4x nmos for equal edges
xshort1_n mid0 sel_c1_b mid1 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ bypass switch
xshort1_p mid0 sel_c1 mid1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x nmos, even edges
xpass1_n long1 sel_c1 mid1 vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matches the bypass switch
xpass1_p long1 sel_c1_b mid1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2x nmos, even edges

* trim driver
xdrive_n drive mid1 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ sets the fine step with the switch below
xdrive_p drive mid1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ad=1.044p as=1.044p pd=7.78u ps=7.78u $ 2.4x nmos for equal edges

* stage of four cells
xgate2_n1 gate2_stack sel_c2 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x series nmos
xgate2_n2 gate2 drive gate2_stack vss sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x series nmos
xgate2_p1 gate2 sel_c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ nand pull-up
xgate2_p2 gate2 drive vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ nand pull-up
xchain2_1_n chain2_1 gate2 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long channel, sets the cell delay
xchain2_1_p chain2_1 gate2 vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 3.3x nmos for equal edges
xchain2_2_n chain2_2 chain2_1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long channel, sets the cell delay
xchain2_2_p chain2_2 chain2_1 vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 3.3x nmos for equal edges
xlong2_n long2 chain2_2 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ about the drive of the trim driver
xlong2_p long2 chain2_2 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ 2x nmos for equal edges
xshort2_n drive sel_c2_b trim vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ bypass switch, part of the trim drive
xshort2_p drive sel_c2 trim vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.696p as=0.696p pd=5.38u ps=5.38u $ 2.4x nmos, even edges
xpass2_n long2 sel_c2 trim vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matches the bypass switch
xpass2_p long2 sel_c2_b trim vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.696p as=0.696p pd=5.38u ps=5.38u $ 2.4x nmos, even edges

* binary trim load
xtrim0 trim load0 cap_cmim w=1.15u l=3.1u $ unit step
xtrim1 trim load1 cap_cmim w=2.3u l=3.1u $ 2x the unit
xtrim2 trim load2 cap_cmim w=3.1u l=4.6u $ 4x the unit
xtrim3 trim load3 cap_cmim w=4.6u l=6.2u $ 8x the unit
xswitch0 load0 sel_f0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch time constant well below the edge
xswitch1 load1 sel_f1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2x, scaled with its cap
xswitch2 load2 sel_f2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 4x, scaled with its cap
xswitch3 load3 sel_f3 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 8x, scaled with its cap

* output driver
xout_n out trim vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ next segment, taps and wire
xout_p out trim vdd vdd sg13_lv_pmos w=4.6u l=0.13u ad=1.334p as=1.334p pd=9.78u ps=9.78u $ 2.3x nmos for equal edges

* load pulse after the output rises
xsense_n sense out vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ small load on the output
xsense_p sense out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xsense_delayed_n sense_delayed sense vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ long channel sets the pulse width
xsense_delayed_p sense_delayed sense vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long channel sets the pulse width
xpulse_n1 pulse sense vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor pull-down, min
xpulse_n2 pulse sense_delayed vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor pull-down, min
xpulse_p1 pulse_stack sense_delayed vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ 4x series pmos
xpulse_p2 pulse sense pulse_stack vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ 4x series pmos
xpulse_b_n pulse_b pulse vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ drives seven latch gates
xpulse_b_p pulse_b pulse vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2x nmos for equal edges

* code latches, open during the pulse
* the held node is dynamic and drives one gate only
xlatch_c0_n c0 pulse hold_c0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_c0_p c0 pulse_b hold_c0 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xsel_c0_b_n sel_c0_b hold_c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xsel_c0_b_p sel_c0_b hold_c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xsel_c0_n sel_c0 sel_c0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the switch gates
xsel_c0_p sel_c0 sel_c0_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xlatch_c1_n c1 pulse hold_c1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_c1_p c1 pulse_b hold_c1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xsel_c1_b_n sel_c1_b hold_c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xsel_c1_b_p sel_c1_b hold_c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xsel_c1_n sel_c1 sel_c1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the switch gates
xsel_c1_p sel_c1 sel_c1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xlatch_c2_n c2 pulse hold_c2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_c2_p c2 pulse_b hold_c2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xsel_c2_b_n sel_c2_b hold_c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xsel_c2_b_p sel_c2_b hold_c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xsel_c2_n sel_c2 sel_c2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the switch gates
xsel_c2_p sel_c2 sel_c2_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xlatch_f0_n f0 pulse hold_f0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_f0_p f0 pulse_b hold_f0 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xsel_f0_b_n sel_f0_b hold_f0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xsel_f0_b_p sel_f0_b hold_f0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xsel_f0_n sel_f0 sel_f0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the switch gates
xsel_f0_p sel_f0 sel_f0_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xlatch_f1_n f1 pulse hold_f1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_f1_p f1 pulse_b hold_f1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xsel_f1_b_n sel_f1_b hold_f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xsel_f1_b_p sel_f1_b hold_f1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xsel_f1_n sel_f1 sel_f1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the switch gates
xsel_f1_p sel_f1 sel_f1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xlatch_f2_n f2 pulse hold_f2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_f2_p f2 pulse_b hold_f2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xsel_f2_b_n sel_f2_b hold_f2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xsel_f2_b_p sel_f2_b hold_f2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xsel_f2_n sel_f2 sel_f2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the switch gates
xsel_f2_p sel_f2 sel_f2_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xlatch_f3_n f3 pulse hold_f3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_f3_p f3 pulse_b hold_f3 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xsel_f3_b_n sel_f3_b hold_f3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xsel_f3_b_p sel_f3_b hold_f3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges
xsel_f3_n sel_f3 sel_f3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the switch gates
xsel_f3_p sel_f3 sel_f3_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos for equal edges

.ends
