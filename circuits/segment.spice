.subckt segment in c0 c1 c2 f0 f1 f2 f3 upd out vdd vss

* two inverters, each code bit loads both nodes, and the output stage is twice the first, so both
* nodes carry half of the delay: every node finishes its swing at 600 MHz, and rise and fall stay
* matched as the code moves

* delay stages
xfirst_n middle in vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ with the banks, sets both steps
xfirst_p middle in vdd vdd sg13_lv_pmos w=4.8u l=0.13u ad=1.392p as=1.392p pd=10.18u ps=10.18u $ 2.4x nmos, as in the output stage
xsecond_n out middle vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ twice the first stage
xsecond_p out middle vdd vdd sg13_lv_pmos w=10.7u l=0.13u ad=3.103p as=3.103p pd=21.98u ps=21.98u $ 2.7x nmos, sets rise against fall at lock codes

* middle banks, switched to vss
xmiddle_cap_c0 middle middle_c0 cap_cmim w=3.85u l=3.85u $ one coarse step
xmiddle_cap_c1 middle middle_c1 cap_cmim w=5.45u l=5.45u $ two coarse steps
xmiddle_cap_c2 middle middle_c2 cap_cmim w=5.45u l=10.9u $ four coarse steps
xmiddle_cap_f0 middle middle_f0 cap_cmim w=1.32u l=1.32u $ one fine step
xmiddle_cap_f1 middle middle_f1 cap_cmim w=1.86u l=1.86u $ two fine steps
xmiddle_cap_f2 middle middle_f2 cap_cmim w=2.64u l=2.64u $ four fine steps
xmiddle_cap_f3 middle middle_f3 cap_cmim w=3.85u l=3.85u $ eight fine steps
xmiddle_switch_c0 middle_c0 on_c0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ scaled with its cap
xmiddle_switch_c1 middle_c1 on_c1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ scaled with its cap
xmiddle_switch_c2 middle_c2 on_c2 vss vss sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ scaled with its cap
xmiddle_switch_f0 middle_f0 on_f0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ scaled with its cap
xmiddle_switch_f1 middle_f1 on_f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ scaled with its cap
xmiddle_switch_f2 middle_f2 on_f2 vss vss sg13_lv_nmos w=0.44u l=0.13u ad=0.1276p as=0.1276p pd=1.46u ps=1.46u $ scaled with its cap
xmiddle_switch_f3 middle_f3 on_f3 vss vss sg13_lv_nmos w=0.88u l=0.13u ad=0.2552p as=0.2552p pd=2.34u ps=2.34u $ scaled with its cap

* output banks, switched to vdd
* the output is high when codes are applied, so its caps switch to the rail it sits on
xout_cap_c0 out out_c0 cap_cmim w=5.45u l=5.45u $ twice the middle cap
xout_cap_c1 out out_c1 cap_cmim w=5.45u l=10.9u $ twice the middle cap
xout_cap_c2 out out_c2 cap_cmim w=7.7u l=15.4u $ twice the middle cap
xout_cap_f0 out out_f0 cap_cmim w=1.86u l=1.86u $ twice the middle cap
xout_cap_f1 out out_f1 cap_cmim w=2.64u l=2.64u $ twice the middle cap
xout_cap_f2 out out_f2 cap_cmim w=3.72u l=3.72u $ twice the middle cap
xout_cap_f3 out out_f3 cap_cmim w=5.46u l=5.46u $ twice the middle cap
xout_switch_c0 out_c0 off_c0 vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.87p as=0.87p pd=6.58u ps=6.58u $ scaled with its cap
xout_switch_c1 out_c1 off_c1 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u $ scaled with its cap
xout_switch_c2 out_c2 off_c2 vdd vdd sg13_lv_pmos w=12u l=0.13u ad=3.48p as=3.48p pd=24.58u ps=24.58u $ scaled with its cap
xout_switch_f0 out_f0 off_f0 vdd vdd sg13_lv_pmos w=0.33u l=0.13u ad=0.0957p as=0.0957p pd=1.24u ps=1.24u $ scaled with its cap
xout_switch_f1 out_f1 off_f1 vdd vdd sg13_lv_pmos w=0.65u l=0.13u ad=0.1885p as=0.1885p pd=1.88u ps=1.88u $ scaled with its cap
xout_switch_f2 out_f2 off_f2 vdd vdd sg13_lv_pmos w=1.3u l=0.13u ad=0.377p as=0.377p pd=3.18u ps=3.18u $ scaled with its cap
xout_switch_f3 out_f3 off_f3 vdd vdd sg13_lv_pmos w=2.6u l=0.13u ad=0.754p as=0.754p pd=5.78u ps=5.78u $ scaled with its cap

* capture pulse once the middle node has settled low, while upd is high
* a cap switched onto a node that is still moving shifts the edge after it, so the pulse waits for the
* middle node to pass about 0.3 V, and at loads that leave no time before the next edge it does not fire
xsettled_p settled middle vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ strong pull-up, low threshold
xsettled_n settled middle vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak pull-down, low threshold
xsettled_b_n settled_b settled vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xsettled_b_p settled_b settled vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xlater_n later settled_b vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ long channel sets the pulse width
xlater_p later settled_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long channel sets the pulse width

* upd passes while the middle node is high and is held while it is low, so upd never cuts a pulse short
xupd_latch_n upd settled_b upd_held vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch
xupd_latch_p upd settled upd_held vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch
xupd_b_n upd_b upd_held vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min
xupd_b_p upd_b upd_held vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos

xpulse_n1 pulse settled_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor pull-down, min
xpulse_n2 pulse later vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor pull-down, min
xpulse_n3 pulse upd_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ nor pull-down, min
xpulse_p1 pulse_stack1 upd_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ three in series
xpulse_p2 pulse_stack2 later pulse_stack1 vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ three in series
xpulse_p3 pulse settled_b pulse_stack2 vdd sg13_lv_pmos w=1.6u l=0.13u ad=0.464p as=0.464p pd=3.78u ps=3.78u $ three in series
xpulse_b_n pulse_b pulse vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ drives seven latch gates
xpulse_b_p pulse_b pulse vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2x nmos

* code latches
* the held node is dynamic and refreshed every logic cycle, and through reset on every cycle
xlatch_c0_n c0 pulse hold_c0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_c0_p c0 pulse_b hold_c0 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_c0_n off_c0 hold_c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the output switch
xoff_c0_p off_c0 hold_c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_c0_n on_c0 off_c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the middle switch
xon_c0_p on_c0 off_c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xlatch_c1_n c1 pulse hold_c1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_c1_p c1 pulse_b hold_c1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_c1_n off_c1 hold_c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the output switch
xoff_c1_p off_c1 hold_c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_c1_n on_c1 off_c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the middle switch
xon_c1_p on_c1 off_c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xlatch_c2_n c2 pulse hold_c2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_c2_p c2 pulse_b hold_c2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_c2_n off_c2 hold_c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the output switch
xoff_c2_p off_c2 hold_c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_c2_n on_c2 off_c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the middle switch
xon_c2_p on_c2 off_c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xlatch_f0_n f0 pulse hold_f0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_f0_p f0 pulse_b hold_f0 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_f0_n off_f0 hold_f0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the output switch
xoff_f0_p off_f0 hold_f0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_f0_n on_f0 off_f0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the middle switch
xon_f0_p on_f0 off_f0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xlatch_f1_n f1 pulse hold_f1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_f1_p f1 pulse_b hold_f1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_f1_n off_f1 hold_f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the output switch
xoff_f1_p off_f1 hold_f1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_f1_n on_f1 off_f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the middle switch
xon_f1_p on_f1 off_f1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xlatch_f2_n f2 pulse hold_f2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_f2_p f2 pulse_b hold_f2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_f2_n off_f2 hold_f2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the output switch
xoff_f2_p off_f2 hold_f2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_f2_n on_f2 off_f2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the middle switch
xon_f2_p on_f2 off_f2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xlatch_f3_n f3 pulse hold_f3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xlatch_f3_p f3 pulse_b hold_f3 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ min switch, little feedthrough
xoff_f3_n off_f3 hold_f3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the output switch
xoff_f3_p off_f3 hold_f3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos
xon_f3_n on_f3 off_f3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ drives the middle switch
xon_f3_p on_f3 off_f3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 2x nmos

.ends
