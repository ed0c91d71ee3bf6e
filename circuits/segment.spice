.subckt segment in c0 c1 c2 f0 f1 f2 f3 out vdd vss

* two inverters; both banks load the node between them, so the fine step scales with the
* coarse step at every code and corner, and the output stage sees only the next stages

* delay stage
xcoarse_n coarse in vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ with the banks, sets both steps
xcoarse_p coarse in vdd vdd sg13_lv_pmos w=4.4u l=0.13u ad=1.276p as=1.276p pd=9.38u ps=9.38u $ 2.2x nmos for equal edges
xcoarse_cap0 coarse coarse_load0 cap_cmim w=5.45u l=5.45u $ one coarse step
xcoarse_cap1 coarse coarse_load1 cap_cmim w=5.45u l=10.9u $ two coarse steps
xcoarse_cap2 coarse coarse_load2 cap_cmim w=10.9u l=10.9u $ four coarse steps
xcoarse_switch0 coarse_load0 sel_c0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ small drain, the open cap barely loads
xcoarse_switch1 coarse_load1 sel_c1 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 2x, scaled with its cap
xcoarse_switch2 coarse_load2 sel_c2 vss vss sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u $ 4x, scaled with its cap

xfine_cap0 coarse fine_load0 cap_cmim w=2.05u l=2.05u $ one fine step
xfine_cap1 coarse fine_load1 cap_cmim w=2.05u l=4.1u $ two fine steps
xfine_cap2 coarse fine_load2 cap_cmim w=4.1u l=4.1u $ four fine steps
xfine_cap3 coarse fine_load3 cap_cmim w=4.1u l=8.2u $ eight fine steps
xfine_switch0 fine_load0 sel_f0 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u $ small drain, the open cap barely loads
xfine_switch1 fine_load1 sel_f1 vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u $ 2x, scaled with its cap
xfine_switch2 fine_load2 sel_f2 vss vss sg13_lv_nmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ 4x, scaled with its cap
xfine_switch3 fine_load3 sel_f3 vss vss sg13_lv_nmos w=3.2u l=0.13u ad=0.928p as=0.928p pd=6.98u ps=6.98u $ 8x, scaled with its cap

* output stage
xout_n out coarse vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ next segment, spine, tap mux and wire
xout_p out coarse vdd vdd sg13_lv_pmos w=9.6u l=0.13u ad=2.784p as=2.784p pd=19.78u ps=19.78u $ 2.4x nmos for equal edges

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
